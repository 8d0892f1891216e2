# ------------------------------------------------------------------------
# mux_states.test   mux2_1 data arcs in each state of the other data input
# ------------------------------------------------------------------------

namespace import ::tcltest::*

# Points of a random draw on the earlier library whose single A0 and A1 tables held only
# for the other data input high. The three given here are those that the repair issue
# names with their state; mux2_1 inputs are A0 A1 S, so A0's state is {A1 S}.
set points {
    {pin A0 state {0 0} edge fall slew 0.00642 load 0.000616}
    {pin A0 state {0 0} edge rise slew 1.17658 load 0.001803}
    {pin A1 state {0 1} edge fall slew 0.98013 load 0.001657}
}

proc row {table ngspice} {
    dict create kind cell_rise when A1&!S slew 0.1 load 0.01 table $table ngspice $ngspice \
        error [expr {($table - $ngspice) / abs($ngspice)}]
}

test either-percent {5.1 % off a 100 ps delay misses 5 % or 2 ps} -body {
    wuxcor::characterize::within_either [row 0.1051 0.1] 0.05 0.002
} -match glob -result {cell_rise when A1&!S: 5.10 % *}

test either-floor {2.1 ps off a 20 ps delay misses 5 % or 2 ps} -body {
    wuxcor::characterize::within_either [row 0.0179 0.02] 0.05 0.002
} -match glob -result {cell_rise when A1&!S: -10.50 % (-2.10 ps)*}

test either-inside {1.9 ps off a 20 ps delay is within 5 % or 2 ps} -body {
    wuxcor::characterize::within_either [row 0.0219 0.02] 0.05 0.002
} -result ok

test either-percent-inside {4.9 % off a 100 ps delay is within 5 % or 2 ps} -body {
    wuxcor::characterize::within_either [row 0.0951 0.1] 0.05 0.002
} -result ok

# Fresh runs at the named points against the committed whole library. The sample's 3 x 3
# tables are interpolated across intervals far too wide to hold 5 % between their points.
set rows [wuxcor::characterize::points_against $::env(WUXCOR_LIB) sky130_fd_sc_hd__mux2_1 tt $points \
              [wuxcor::path build tests mux_states]]

test points-count {every named point gave a delay and a transition} -body {
    llength $rows
} -result 6

set index 0
foreach entry $rows {
    test point-$index "mux2_1 [dict get $entry kind] when [dict get $entry when] within 5 % or 2 ps" -body {
        wuxcor::characterize::within_either $entry 0.05 0.002
    } -result ok
    incr index
}

# OpenSTA picks the arc by case analysis on A1
namespace eval ::test::mux {
    proc arrivals {level {slew 0.1} {load 0.01}} {
        wuxcor::ngspice::require sta
        set environment [list WUXCOR_HD_LIB=$::env(WUXCOR_SAMPLE) \
            WUXCOR_VERILOG=[wuxcor::path tests cases mux_case.v] WUXCOR_A1=$level \
            WUXCOR_SLEW=$slew WUXCOR_LOAD=$load]
        if {[catch {exec env {*}$environment sta -no_init -exit [wuxcor::path sta mux_case.tcl] 2>@1} output]} {
            error "sta failed: [string range $output 0 400]"
        }
        if {[regexp -line {^.*(Warning|Error).*$} $output line]} {
            error "sta complained: $line"
        }
        set found [dict create]
        foreach {- name value} [regexp -all -inline -line {^(arrival_\w+) = (\S+)$} $output] {
            dict set found $name $value
        }
        return $found
    }

    # A0 to X delay in ns from the library's table of the arc with this when
    proc table_delay {when edge} {
        set library [wuxcor::liberty::read $::env(WUXCOR_SAMPLE)]
        set arc [dict create pin A0 sense positive_unate when $when]
        set timing [wuxcor::characterize::timing_group $library sky130_fd_sc_hd__mux2_1 $arc]
        set table [wuxcor::characterize::table_of $library $timing cell_$edge]
        return [wuxcor::table::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table rows] 0.1 0.01]
    }

    proc near {a b} {
        expr {abs($a - $b) < 0.0005 ? "ok" : "$a against $b"}
    }
}

foreach {level when} {0 !A1&!S 1 A1&!S} {
    test sta-case-$level "with A1 at $level OpenSTA times A0 to X on the arc when $when" -body {
        set found [::test::mux::arrivals $level]
        list [::test::mux::near [dict get $found arrival_max_rise] [::test::mux::table_delay $when rise]] \
             [::test::mux::near [dict get $found arrival_max_fall] [::test::mux::table_delay $when fall]]
    } -result {ok ok}
}

test sta-no-case {without case analysis OpenSTA takes the larger arc for max and the smaller for min} -body {
    set found [::test::mux::arrivals none]
    set low [::test::mux::table_delay !A1&!S fall]
    set high [::test::mux::table_delay A1&!S fall]
    list [::test::mux::near [dict get $found arrival_max_fall] [expr {max($low, $high)}]] \
         [::test::mux::near [dict get $found arrival_min_fall] [expr {min($low, $high)}]]
} -result {ok ok}

# The sample's own interpolation, off the grid in both axes and inside the last interval of
# each, against a hand bilinear calculation from the interval's four corner entries
namespace eval ::test::mux {
    variable slew 0.5
    variable load 0.1

    proc sample_table {when edge} {
        set library [wuxcor::liberty::read $::env(WUXCOR_SAMPLE)]
        set arc [dict create pin A0 sense positive_unate when $when]
        set timing [wuxcor::characterize::timing_group $library sky130_fd_sc_hd__mux2_1 $arc]
        return [wuxcor::characterize::table_of $library $timing cell_$edge]
    }

    # bilinear by hand in the last interval of both axes; refuses a point outside it
    proc by_hand {table x y} {
        set slews [dict get $table index_1]
        set loads [dict get $table index_2]
        set rows [dict get $table rows]
        lassign [lrange $slews end-1 end] x1 x2
        lassign [lrange $loads end-1 end] y1 y2
        if {!($x > $x1 && $x < $x2 && $y > $y1 && $y < $y2)} {
            error "($x, $y) is not inside the last interval of both axes"
        }
        set corners [list [lindex $rows end-1 end-1] [lindex $rows end-1 end] \
                          [lindex $rows end end-1] [lindex $rows end end]]
        if {[llength [lsort -unique -real $corners]] != 4} {
            error "the interval's corners do not all differ: $corners"
        }
        lassign $corners v11 v12 v21 v22
        set u [expr {($x - $x1) / ($x2 - $x1)}]
        set v [expr {($y - $y1) / ($y2 - $y1)}]
        return [expr {$v11 * (1 - $u) * (1 - $v) + $v12 * (1 - $u) * $v + $v21 * $u * (1 - $v) + $v22 * $u * $v}]
    }
}

test sample-corners-differ {the sample's A0 tables when A1&!S have four different corners and are 3 x 3} -body {
    lmap edge {rise fall} {
        set table [::test::mux::sample_table A1&!S $edge]
        set rows [dict get $table rows]
        list [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
            [llength [lsort -unique -real [list [lindex $rows 0 0] [lindex $rows 0 end] \
                                                [lindex $rows end 0] [lindex $rows end end]]]]
    }
} -result {{3 3 4} {3 3 4}}

test sample-between-lookup {table lookup in the sample's last interval equals the hand bilinear value} -body {
    lmap edge {rise fall} {
        set table [::test::mux::sample_table A1&!S $edge]
        set hand [::test::mux::by_hand $table $::test::mux::slew $::test::mux::load]
        set looked [wuxcor::table::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table rows] \
                        $::test::mux::slew $::test::mux::load]
        expr {abs($looked - $hand) <= 1e-12 ? "ok" : "$looked against $hand"}
    }
} -result {ok ok}

# OpenSTA keeps its tables in single precision and prints 6 decimals, hence 1e-5 ns
test sample-between-sta {OpenSTA on the sample in its last interval gives the hand bilinear delay} -body {
    set found [::test::mux::arrivals 1 $::test::mux::slew $::test::mux::load]
    lmap edge {rise fall} {
        set hand [::test::mux::by_hand [::test::mux::sample_table A1&!S $edge] $::test::mux::slew $::test::mux::load]
        set arrival [dict get $found arrival_max_$edge]
        expr {abs($arrival - $hand) <= 1e-5 ? "ok" : "$arrival against $hand"}
    }
} -result {ok ok}

test sample-between-outside {a point on a grid value is refused by the hand calculation} -body {
    set table [::test::mux::sample_table A1&!S rise]
    ::test::mux::by_hand $table [lindex [dict get $table index_1] 1] $::test::mux::load
} -returnCodes error -match glob -result {* is not inside the last interval of both axes}
