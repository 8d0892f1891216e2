# ------------------------------------------------------------------------
# between.test   inv_1 and nand3_2 tables between grid points
# ------------------------------------------------------------------------

namespace import ::tcltest::*

proc row {error} {
    dict create cell c pin A kind cell_rise slew 0.1 load 0.01 table [expr {1.0 + $error}] ngspice 1.0 error $error
}

# Worst pick and bound
test worst-later {the larger error is the worst when it comes second} -body {
    dict get [wuxcor::characterize::worst [list [row 0.002] [row -0.004]]] error
} -result -0.004

test worst-earlier {the larger error is the worst when it comes first} -body {
    dict get [wuxcor::characterize::worst [list [row -0.004] [row 0.002]]] error
} -result -0.004

test worst-none {no rows is refused} -body {
    wuxcor::characterize::worst {}
} -returnCodes error -result {no rows to take the worst of}

test bound-just-inside {0.99 % passes the 1 % bound} -body {
    wuxcor::characterize::within [list [row 0.0099]] 0.01
} -result ok

test bound-just-past {1.01 % misses the 1 % bound} -body {
    wuxcor::characterize::within [list [row -0.0101]] 0.01
} -match glob -result {-1.010 % *}

# Fresh ngspice runs at the geometric middle of every table interval: inv_1 of the fresh
# sample, nand3_2 of the committed library, which the sample leaves out
set rows [concat \
    [wuxcor::characterize::between $::env(WUXCOR_SAMPLE) sky130_fd_sc_hd__inv_1 tt [wuxcor::path build tests between sample]] \
    [wuxcor::characterize::between $::env(WUXCOR_LIB) sky130_fd_sc_hd__nand3_2 tt [wuxcor::path build tests between committed]]]
set groups [dict create]
foreach entry $rows {
    set cell [string map {sky130_fd_sc_hd__ ""} [dict get $entry cell]]
    dict lappend groups "$cell-[dict get $entry pin]-[dict get $entry kind]" $entry
}

test between-tables {every arc of inv_1 and nand3_2 was checked} -body {
    dict size $groups
} -result 16

dict for {name group} $groups {
    test between-$name "$name within 1 % of ngspice between grid points" -body {
        wuxcor::characterize::within $group 0.01
    } -result ok
}
