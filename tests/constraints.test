# ------------------------------------------------------------------------
# constraints.test   setup and hold tables against fresh searches between grid points
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::constraints {
    variable root [wuxcor::path build tests constraints]
    variable fixture [wuxcor::path tests cases constraint_flop.lib]

    proc fixture_text {} {
        variable fixture
        set channel [open $fixture]
        set text [read $channel]
        close $channel
        return $text
    }

    # The fixture with one piece of text replaced, written to a file of its own
    proc altered {name from to} {
        variable root
        set text [fixture_text]
        if {[string first $from $text] < 0} {
            error "the fixture holds no '$from'"
        }
        file mkdir $root
        set path [file join $root $name.lib]
        set channel [open $path w]
        puts -nonewline $channel [string map [list $from $to] $text]
        close $channel
        return $path
    }

    proc tables_of {path} {
        return [wuxcor::characterize::constraint_tables [wuxcor::liberty::read $path] $path sky130_fd_sc_hd__dfxtp_1]
    }
}

# ------------------------------------------------------------------------
# Figures of one point
# ------------------------------------------------------------------------

test share-percent-inside {4.9 % off a 100 ps value is inside the 5 ps bound} -body {
    format %.3f [dict get [wuxcor::characterize::constraint_row 104.9 100] share]
} -result 0.980

test share-percent-past {5.1 % off a 100 ps value is past the 5 ps bound} -body {
    format %.3f [dict get [wuxcor::characterize::constraint_row 105.1 100] share]
} -result 1.020

test share-ps-inside {1.9 ps off a 10 ps value is inside the 2 ps floor} -body {
    format %.3f [dict get [wuxcor::characterize::constraint_row 11.9 10] share]
} -result 0.950

test share-ps-past {2.1 ps off a negative 10 ps value is past the 2 ps floor, and optimistic below it} -body {
    set row [wuxcor::characterize::constraint_row -12.1 -10]
    list [format %.3f [dict get $row share]] [dict get $row optimistic] [format %.2f [dict get $row error]]
} -result {1.050 1 -2.10}

test share-sense {a table above ngspice is pessimistic, below it optimistic} -body {
    list [dict get [wuxcor::characterize::constraint_row 110 100] optimistic] \
         [dict get [wuxcor::characterize::constraint_row 90 100] optimistic]
} -result {0 1}

test share-garbled {a value that is not a number is refused} -body {
    wuxcor::characterize::constraint_row 10 abc
} -returnCodes error -result {'abc' is not a number}

test share-nan {nan, which Tcl takes for a double, is refused} -body {
    wuxcor::characterize::constraint_row nan 10
} -returnCodes error -result {'nan' is not a number}

test worst-both-orders {the larger share is the worst in either order} -body {
    set small [wuxcor::characterize::constraint_row 101 100]
    set large [wuxcor::characterize::constraint_row 10 100]
    list [dict get [wuxcor::characterize::worst_share [list $small $large]] table] \
         [dict get [wuxcor::characterize::worst_share [list $large $small]] table]
} -result {10.0 10.0}

test worst-none {no rows have no worst} -body {
    wuxcor::characterize::worst_share {}
} -returnCodes error -result {no rows to take the worst of}

# ------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------

test points-ends {the last interval of each axis against the first of the other} -body {
    lmap point [wuxcor::characterize::constraint_points {0.01 0.04 1.0} {0.02 0.08 2.0} ends] {
        lmap value $point {format %.4g $value}
    }
} -result {{0.2 0.04} {0.02 0.4}}

test points-ends-one-interval {an axis of one interval gives its one middle once} -body {
    llength [wuxcor::characterize::constraint_points {0.01 1.0} {0.02 2.0} ends]
} -result 1

test points-all {every interval of both axes} -body {
    llength [wuxcor::characterize::constraint_points {0.01 0.04 1.0 2.0} {0.02 0.08 2.0} all]
} -result 6

test points-unknown {a points choice other than ends or all is refused} -body {
    wuxcor::characterize::constraint_points {0.01 1.0} {0.02 2.0} middle
} -returnCodes error -result {points takes ends or all, not 'middle'}

# ------------------------------------------------------------------------
# Tables read from Liberty
# ------------------------------------------------------------------------

test tables-read {all four tables, clock on index_1 and data on index_2} -body {
    set tables [::test::constraints::tables_of $::test::constraints::fixture]
    list [lsort [dict keys $tables]] [dict get $tables {setup fall} index_1] [dict get $tables {setup fall} index_2] \
        [dict get $tables {hold fall} rows] [dict get $tables {setup rise} pin] [dict get $tables {setup rise} related]
} -result {{{hold fall} {hold rise} {setup fall} {setup rise}} {0.005 1.5} {0.01 0.4} {{-0.04 -0.2} {0.035 -0.13}} D CLK}

test tables-lookup-hand {the table column at the one middle point, by hand} -body {
    # clock sqrt(0.005 * 1.5), data sqrt(0.01 * 0.4) = 0.0632, bilinear in the index values
    set table [dict get [::test::constraints::tables_of $::test::constraints::fixture] {setup fall}]
    lassign [lindex [wuxcor::characterize::constraint_points [dict get $table index_1] [dict get $table index_2] ends] 0] x y
    set u [expr {($x - 0.005) / 1.495}]
    set v [expr {($y - 0.01) / 0.39}]
    set hand [expr {(1 - $u) * (1 - $v) * 0.08 + (1 - $u) * $v * 0.25 + $u * (1 - $v) * 0.003 + $u * $v * 0.17}]
    expr {abs([wuxcor::table::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table rows] $x $y]
              - $hand) < 1e-12 && abs($hand - 0.0990) < 0.0005}
} -result 1

test tables-axes-order {a template whose variables are swapped is refused} -body {
    ::test::constraints::tables_of [::test::constraints::altered swapped \
        "variable_1 : related_pin_transition;\n        variable_2 : constrained_pin_transition;" \
        "variable_1 : constrained_pin_transition;\n        variable_2 : related_pin_transition;"]
} -returnCodes error -match glob -result {*template constraint_2x2 has variables {constrained_pin_transition related_pin_transition}*}

test tables-no-fall {a check without its fall_constraint is refused} -body {
    ::test::constraints::tables_of [::test::constraints::altered nofall \
        "fall_constraint (\"constraint_2x2\") \{\n                    values ( \"0.08, 0.25\"" \
        "other_constraint (\"constraint_2x2\") \{\n                    values ( \"0.08, 0.25\""]
} -returnCodes error -match glob -result {*the setup_rising group of sky130_fd_sc_hd__dfxtp_1 has 0 fall_constraint tables, one expected}

test tables-no-hold {a cell without a hold group is refused} -body {
    ::test::constraints::tables_of [::test::constraints::altered nohold {"hold_rising"} {"recovery_rising"}]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dfxtp_1 has 0 hold_rising timing groups, one expected}

test tables-short-row {a row shorter than index_2 is refused} -body {
    ::test::constraints::tables_of [::test::constraints::altered short {"0.003, 0.17"} {"0.003"}]
} -returnCodes error -match glob -result {*setup_rising fall_constraint of sky130_fd_sc_hd__dfxtp_1: a row of 1 values for 2 index_2 points}

test tables-garbled {a value that is not a number is refused} -body {
    ::test::constraints::tables_of [::test::constraints::altered garbled {"0.003, 0.17"} {"0.003, x17"}]
} -returnCodes error -match glob -result {*not a number in a Liberty table: 'x17'}

test tables-falling-index {an index that does not rise is refused} -body {
    ::test::constraints::tables_of [::test::constraints::altered falling {index_2 ("0.01, 0.4")} {index_2 ("0.4, 0.01")}]
} -returnCodes error -match glob -result {*index_2 must rise from above zero: {0.4 0.01}}

test cells-default {with no cells named, every cell with a setup_rising group} -body {
    wuxcor::characterize::constrained_cells [wuxcor::liberty::read $::test::constraints::fixture] fixture
} -result sky130_fd_sc_hd__dfxtp_1

test cells-none {a library without a setup_rising group is refused} -body {
    set path [::test::constraints::altered nosetup {"setup_rising"} {"recovery_rising"}]
    wuxcor::characterize::constrained_cells [wuxcor::liberty::read $path] $path
} -returnCodes error -match glob -result {*nosetup.lib: no cell has a setup_rising group}

test tables-no-cell {a cell that the library lacks is refused} -body {
    wuxcor::characterize::constraint_tables [wuxcor::liberty::read $::test::constraints::fixture] fixture \
        sky130_fd_sc_hd__dfxtp_2
} -returnCodes error -result {fixture: no cell sky130_fd_sc_hd__dfxtp_2}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

test command-missing-lib {a Liberty file that is not there fails before any run} -body {
    wuxcor::characterize::constraints_command [list -cells dfxtp_1 -lib [file join $::test::constraints::root none.lib] \
        -work $::test::constraints::root]
} -returnCodes error -match glob -result {Liberty file not found: *none.lib}

test command-wrong-corner {a library of another corner is refused} -body {
    wuxcor::characterize::constraints_command [list -cells dfxtp_1 -lib $::test::constraints::fixture -corner ss \
        -work $::test::constraints::root]
} -returnCodes error -match glob -result {*nom_voltage 1.8 V is not corner ss's 1.60 V}

test command-not-flop {a cell that is neither a kit flip-flop nor a stage is refused} -body {
    wuxcor::characterize::constraint_cell sky130_fd_sc_hd__inv_1 tt build/stages "" "" [file join $::test::constraints::root inv]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 is neither a kit flip-flop nor a pin stage}

test command-netlist-two {one -netlist for two cells is refused} -body {
    wuxcor::characterize::constraints_command [list -cells {dfxtp_1 dfxtp_1} -lib $::test::constraints::fixture \
        -netlist [wuxcor::kit::cell_netlist] -work $::test::constraints::root]
} -returnCodes error -result {-netlist names one cell's netlist, so give one cell, not 2}

test command-missing-netlist {a -netlist that is not there fails} -body {
    wuxcor::characterize::constraints_command [list -cells dfxtp_1 -lib $::test::constraints::fixture \
        -netlist [file join $::test::constraints::root none.sp] -work $::test::constraints::root]
} -returnCodes error -match glob -result {netlist not found: *none.sp}

test stage-wrapper {a stage's ports are read through a file that includes its netlist, as signoff hands it} -body {
    set cell sky130_sram_1kbyte_1rw1r_32x256_8__csb0_stage
    file mkdir $::test::constraints::root
    set wrapper [file join $::test::constraints::root wrapper.spice]
    set channel [open $wrapper w]
    puts $channel "* wrapper\n.include \"[file normalize [wuxcor::path build stages tt $cell.sp]]\""
    close $channel
    dict get [wuxcor::characterize::constraint_cell $cell tt build/stages $wrapper "" \
                  [file join $::test::constraints::root wrapped]] ports
} -result {D CLK Q VDD VSS PROBE}

test stage-wrapper-other {a file that includes another stage's netlist is refused} -body {
    wuxcor::characterize::constraint_cell sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage tt build/stages \
        [file join $::test::constraints::root wrapper.spice] "" [file join $::test::constraints::root wrapped]
} -returnCodes error -match glob -result {*wrapper.spice: no subcircuit sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage}

# ------------------------------------------------------------------------
# The check on dfxtp_1 against a second simulation
# ------------------------------------------------------------------------

# The check's searches on the fixture, and the library's own full search of setup with
# data falling at the same point, in one job list. The check starts from a bracket around
# the table's 99.0 ps, so the two must end on the same final bracket.
namespace eval ::test::constraints {
    variable failure ""
    variable rows {}
    variable full ""
    if {[catch {
        variable work [file join $root check]
        variable rows [wuxcor::characterize::constraint_between $fixture sky130_fd_sc_hd__dfxtp_1 tt ends $work \
                           build/stages "" "" 0]
        set header [wuxcor::liberty::corner_header tt]
        set flop [wuxcor::characterize::flop_setup sky130_fd_sc_hd__dfxtp_1 tt [file join $root full]]
        lassign [wuxcor::characterize::reference_point sky130_fd_sc_hd__dfxtp_1] - load
        set folder [wuxcor::characterize::constraint_session $flop $header "dfxtp_1 setup, data fall, full search" \
                        [list [list full setup fall [expr {sqrt(0.005 * 1.5)}] [expr {sqrt(0.01 * 0.4)}] $load {} "" ""]] \
                        [file join $root full setup_fall]]
        wuxcor::ngspice::run_all [list $folder] [file join $root full.jobs]
        variable full [lindex [wuxcor::characterize::constraint_result $folder full] 0]
    } message]} {
        set failure $message
    }

    proc row {kind edge} {
        variable failure
        variable rows
        if {$failure ne ""} {
            error $failure
        }
        foreach row $rows {
            if {[dict get $row kind] eq $kind && [dict get $row edge] eq $edge} {
                return $row
            }
        }
        error "no $kind $edge row"
    }
}

test check-second-simulation {the check's search equals the library's full search at the same point} -body {
    set row [::test::constraints::row setup fall]
    expr {abs([dict get $row ngspice] - $::test::constraints::full * 1e12) < 0.01}
} -result 1

test check-table-column {the table column is the bilinear value of the fixture, in ps} -body {
    format %.1f [dict get [::test::constraints::row setup fall] table]
} -result 99.0

test check-share-hand {the share is the error over the larger of 5 % and 2 ps, by hand} -body {
    set row [::test::constraints::row setup fall]
    set hand [expr {abs([dict get $row table] - [dict get $row ngspice])
                    / max(0.05 * abs([dict get $row ngspice]), 2.0)}]
    expr {abs($hand - [dict get $row share]) < 1e-9}
} -result 1

test check-edges-differ {setup with data rising and falling are searched apart: their values differ by over 2 ps} -body {
    expr {abs([dict get [::test::constraints::row setup fall] ngspice] - [dict get [::test::constraints::row setup rise] ngspice]) > 2}
} -result 1

cleanupTests
