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

# CI sample of the table intervals
proc edge_intervals {slew_count load_count} {
    set found {}
    for {set i 0} {$i < $slew_count - 1} {incr i} {
        for {set j 0} {$j < $load_count - 1} {incr j} {
            if {$i == $slew_count - 2 || $j == $load_count - 2} {
                lappend found [list $i $j]
            }
        }
    }
    return $found
}

test sample-last-row-column {the sample holds every interval of the last row and column} -body {
    set missing {}
    foreach counts {{29 26} {29 24} {5 3} {2 2}} {
        set sample [wuxcor::characterize::intervals {*}$counts 1]
        foreach position [edge_intervals {*}$counts] {
            if {$position ni $sample} {
                lappend missing "$counts: $position"
            }
        }
    }
    set missing
} -result {}

test sample-small {a 5 by 4 index takes the lattice corner and the last row and column} -body {
    wuxcor::characterize::intervals 5 4 1
} -result {{0 0} {0 2} {1 2} {2 2} {3 0} {3 1} {3 2}}

test sample-repeat {the sample is the same on every call} -body {
    expr {[wuxcor::characterize::intervals 29 26 1] eq [wuxcor::characterize::intervals 29 26 1]}
} -result 1

test sample-size {the sample of inv_1 and nand3_2 is under a quarter of the full set} -body {
    lmap counts {{29 26} {29 24}} {
        list [llength [wuxcor::characterize::intervals {*}$counts 1]] [llength [wuxcor::characterize::intervals {*}$counts]]
    }
} -result {{124 700} {122 644}}

test sample-zero {an index of no points is refused} -body {
    wuxcor::characterize::intervals 0 26 1
} -returnCodes error -result {a slew index needs a whole number of at least 2 points, not '0'}

test sample-garbled {negative, single, fractional and empty counts and a sample flag of 2 are refused} -body {
    lmap arguments {{29 -3 1} {1 26 1} {29 2.5 1} {{} 26 0} {29 26 2}} {
        catch {wuxcor::characterize::intervals {*}$arguments}
    }
} -result {1 1 1 1 1}

test sample-default-full {every interval is the default of intervals and of the command} -body {
    catch {wuxcor::characterize::between_command -help} flags
    list [llength [wuxcor::characterize::intervals 29 26]] [regexp -line {^\s*-sample\s+0\s} $flags]
} -result {700 1}

test interval-off-grid {a worst point at no interval middle is refused} -body {
    wuxcor::characterize::interval_of {0.01 0.04 0.16} 0.03
} -returnCodes error -result {0.03 is the middle of no interval of the index {0.01 0.04 0.16}}

test report-worst {the committed full report gives the worst point of each of the 16 tables} -body {
    dict map {cell pairs} [wuxcor::characterize::report_worst [wuxcor::path reports between.txt]] {llength $pairs}
} -result {sky130_fd_sc_hd__inv_1 4 sky130_fd_sc_hd__nand3_2 12}

# Fresh ngspice runs at the CI sample of table intervals, on inv_1 and nand3_2 of the
# committed library, whose tables keep the whole grid. The interval of each table's worst
# point in the committed full report is run as well, so that every miss listed in
# signoff/pending is run where make between found it, whether or not the sample holds it.
# Both cells go into one call, so that their four arc sessions share one job list.
set worst [wuxcor::characterize::report_worst [wuxcor::path reports between.txt]]
set rows [wuxcor::characterize::between $::env(WUXCOR_LIB) {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_2} tt \
              [wuxcor::path build tests between] 0 1 $worst]
set groups [dict create]
foreach entry $rows {
    set cell [string map {sky130_fd_sc_hd__ ""} [dict get $entry cell]]
    dict lappend groups "$cell-[dict get $entry pin]-[dict get $entry kind]" $entry
}

test between-tables {every arc of inv_1 and nand3_2 was checked} -body {
    dict size $groups
} -result 16

test between-worst-held {every worst point of the committed full report was run again} -body {
    set missing {}
    dict for {cell pairs} $worst {
        foreach pair $pairs {
            lassign $pair slew load
            set found 0
            foreach entry $rows {
                if {[dict get $entry cell] eq $cell && abs([dict get $entry slew] / $slew - 1) < 0.005
                    && abs([dict get $entry load] / $load - 1) < 0.005} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                lappend missing "$cell $pair"
            }
        }
    }
    set missing
} -result {}

dict for {name group} $groups {
    test between-$name "$name within 1 % of ngspice between grid points" -body {
        ::runner::figure between-$name [format %.2f [expr {100 * [dict get [wuxcor::characterize::worst $group] error]}]]
        wuxcor::characterize::within $group 0.01
    } -result ok
}
