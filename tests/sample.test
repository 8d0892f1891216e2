# ------------------------------------------------------------------------
# sample.test   sampled grids and the sample against the whole library
# ------------------------------------------------------------------------

namespace import ::tcltest::*

set work [wuxcor::path build tests sample]

# Index choice
test indices-counts {first, middle and last index for 2, 3, 4, 12, 26 and 29 points} -body {
    lmap count {2 3 4 12 26 29} {wuxcor::characterize::sample_indices $count}
} -result {{0 1} {0 1 2} {0 1 3} {0 5 11} {0 12 25} {0 14 28}}

foreach {name count} {one 1 zero 0 negative -3 fraction 2.5 word twelve empty {}} {
    test indices-garbled-$name "an axis of '$count' points is refused" -body {
        wuxcor::characterize::sample_indices $count
    } -returnCodes error -result "a table axis needs a whole number of at least 2 points, not '$count'"
}

test indices-whole {without the sample flag every index is held} -body {
    wuxcor::characterize::axis_indices 4 0
} -result {0 1 2 3}

foreach flag {2 yes {} -1} {
    test indices-flag-[expr {$flag eq "" ? "empty" : $flag}] "a sample flag of '$flag' is refused" -body {
        wuxcor::characterize::axis_indices 12 $flag
    } -returnCodes error -result "sample takes 0 or 1, not '$flag'"
}

test values-sampled {axis values at the sample's indices} -body {
    wuxcor::characterize::axis_values {0.1 0.2 0.4 0.8 1.6} 1
} -result {0.1 0.4 1.6}

# Points and tables
test points-sampled {a sample of a 4 x 2 grid runs whole-grid indices, both edges} -body {
    lmap point [wuxcor::characterize::grid_points {1 2 3 4} {10 20} 1] {lrange $point 0 2}
} -result {{rise 0 0} {rise 0 1} {rise 1 0} {rise 1 1} {rise 3 0} {rise 3 1} {fall 0 0} {fall 0 1} {fall 1 0} {fall 1 1} {fall 3 0} {fall 3 1}}

test points-reference-added {a mux2_1 sample runs the pin capacitance's reference point, which it leaves out} -body {
    set points [wuxcor::characterize::cell_points sky130_fd_sc_hd__mux2_1 1]
    list [llength $points] [lmap point [lrange $points end-1 end] {lrange $point 0 2}]
} -result {20 {{rise 5 4} {fall 5 4}}}

test points-whole-unchanged {the whole grid of inv_1 adds no point} -body {
    llength [wuxcor::characterize::cell_points sky130_fd_sc_hd__inv_1 0]
} -result 1508

test rows-sampled {table rows at sampled indices} -body {
    set tables [dict create cell_rise [dict create 0 {0 1.0 2 1.2} 3 {0 3.0 2 3.2}]]
    wuxcor::characterize::table_rows $tables cell_rise {0 3} {0 2}
} -result {{1.0 1.2} {3.0 3.2}}

test rows-missing {a table point that was not run is refused} -body {
    set tables [dict create cell_rise [dict create 0 {0 1.0 2 1.2}]]
    wuxcor::characterize::table_rows $tables cell_rise {0 3} {0 2}
} -returnCodes error -result {no cell_rise value at slew index 3, load index 0}

# Constraint searches start from the previous held index
test neighbour-sampled {neighbours over the held indices 0 1 3} -body {
    lmap pair {{0 0} {1 0} {3 0} {0 1} {0 3} {3 3}} {
        wuxcor::characterize::constraint_neighbour {*}$pair {0 1 3}
    }
} -result {{} 0_0 1_0 0_0 0_1 1_3}

test neighbour-outside {a point off the held indices is refused} -body {
    wuxcor::characterize::constraint_neighbour 2 0 {0 1 3}
} -returnCodes error -result {constraint point 2_0 is not among the indices {0 1 3}}

# Flags refused before any run
test flag-liberty {wuxcor liberty -sample takes 0 or 1} -body {
    wuxcor::characterize::command {-cells inv_1 -sample 2}
} -returnCodes error -result {flag '-sample' takes 0 or 1, not '2'}

test flag-library {library refuses a garbled sample before any run folder} -body {
    set folder [file join $work flag_library]
    file delete -force $folder
    list [catch {wuxcor::characterize::library sky130_fd_sc_hd__inv_1 tt $folder 0 arc yes} message] $message \
        [file exists $folder]
} -result {1 {sample takes 0 or 1, not 'yes'} 0}

test flag-stage {stage_library refuses a garbled sample before any run folder} -body {
    set folder [file join $work flag_stage]
    file delete -force $folder
    list [catch {wuxcor::characterize::stage_library {} tt $folder [file join $folder x.lib] x x 0 {} {} 2} message] \
        $message [file exists $folder]
} -result {1 {sample takes 0 or 1, not '2'} 0}

# Sample against a whole library, on small libraries written here
namespace eval ::test::sample {
    variable whole {library (w) {
        lu_table_template (t4) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
            index_1 ("0.1, 0.2, 0.4, 0.8"); index_2 ("1, 2, 4, 8"); }
        cell (c) { area : 2; pin (Y) { capacitance : 0.5;
            timing () { related_pin : "A"; timing_sense : "negative_unate";
                cell_rise (t4) { values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 11, 12", "13, 14, 15, 16"); } } } }
    }}
    variable sample {library (s) {
        lu_table_template (t3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
            index_1 ("0.1, 0.2, 0.8"); index_2 ("1, 2, 8"); }
        cell (c) { area : 2; pin (Y) { capacitance : 0.5;
            timing () { related_pin : "A"; timing_sense : "negative_unate";
                cell_rise (t3) { values ("1, 2, 4", "5, 6, 8", "13, 14, 16"); } } } }
    }}

    proc write {name text} {
        set path [file join $::test::work $name.lib]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel $text
        close $channel
        return $path
    }

    proc against {sample whole} {
        wuxcor::characterize::sample_against [write sample $sample] [write whole $whole]
    }
}

test against-positions {a sample's table entries meet the whole table at indices 0 1 3} -body {
    set rows [::test::sample::against $::test::sample::sample $::test::sample::whole]
    lmap row $rows {list [dict get $row entry] [dict get $row sample] [dict get $row whole]}
} -result {{area 2 2} {capacitance 0.5 0.5} {{0 0} 1 1} {{0 1} 2 2} {{0 3} 4 4} {{1 0} 5 5} {{1 1} 6 6} {{1 3} 8 8} {{3 0} 13 13} {{3 1} 14 14} {{3 3} 16 16}}

test against-shifted-index {a sample index point off its expected position is refused} -body {
    ::test::sample::against [string map {{"0.1, 0.2, 0.8"} {"0.1, 0.4, 0.8"}} $::test::sample::sample] \
        $::test::sample::whole
} -returnCodes error -match glob -result {*index_1: index point 0.4 is not the whole index's 0.2 at position 1}

test against-whole-grid {a table of the whole grid is not a sample and is refused} -body {
    ::test::sample::against $::test::sample::whole $::test::sample::whole
} -returnCodes error -match glob -result {*index_1: 4 index points where a sample of 4 holds 3}

test against-missing-table {a sample table that the whole library lacks is refused} -body {
    ::test::sample::against $::test::sample::sample [string map {cell_rise cell_fall} $::test::sample::whole]
} -returnCodes error -match glob -result {*whole.lib has no cell(c) / pin(Y) / timing() related_pin=A timing_sense=negative_unate / cell_rise}

test against-missing-in-sample {a sampled cell without one of its whole attributes is refused} -body {
    ::test::sample::against [string map {{capacitance : 0.5;} {}} $::test::sample::sample] $::test::sample::whole
} -returnCodes error -match glob -result {*sample.lib has no cell(c) / pin(Y) / capacitance}

test against-no-tables {a sample without tables is refused} -body {
    ::test::sample::against {library (s) { cell (c) { area : 2; } }} $::test::sample::whole
} -returnCodes error -match glob -result {*sample.lib holds no tables}

test against-missing-file {a missing sample is refused} -body {
    wuxcor::characterize::sample_against [file join $work no_such.lib] [::test::sample::write whole $::test::sample::whole]
} -returnCodes error -match glob -result {Liberty file not found: *no_such.lib}

test against-garbled {a sample table value that is not a number is refused} -body {
    ::test::sample::against [string map {{"5, 6, 8"} {"5, 6x, 8"}} $::test::sample::sample] $::test::sample::whole
} -returnCodes error -result {not a number in a Liberty table: '6x'}

# Largest difference, in both orders
namespace eval ::test::sample {
    proc row {name sample whole} {
        dict create key $name entry {0 0} sample $sample whole $whole
    }
}

test worst-order {the larger share of the bound is taken in either order} -body {
    set small [::test::sample::row small 1.00001 1.0]
    set large [::test::sample::row large 2.0001 2.0]
    lmap rows [list [list $small $large] [list $large $small]] {
        set row [wuxcor::characterize::sample_worst $rows 1e-5 1e-6]
        list [dict get $row key] [format %.2f [dict get $row share]]
    }
} -result {{large 5.00} {large 5.00}}

test worst-floor {a difference near zero is held to the absolute bound} -body {
    format %.2f [dict get [wuxcor::characterize::sample_worst [list [::test::sample::row zero 2e-6 0.0]] 1e-5 1e-6] share]
} -result 2.00

test worst-empty {no rows is refused} -body {
    wuxcor::characterize::sample_worst {} 1e-5 1e-6
} -returnCodes error -result {no sample rows to take the largest difference of}

# ------------------------------------------------------------------------
# The fresh sample against the committed whole library
# ------------------------------------------------------------------------

namespace eval ::test::sample {
    proc cell_rise {path name} {
        set library [wuxcor::liberty::read $path]
        set cell [lindex [wuxcor::liberty::subgroups $library cell $name] 0]
        foreach pin [wuxcor::liberty::subgroups $cell pin] {
            foreach timing [wuxcor::liberty::subgroups $pin timing] {
                foreach table [wuxcor::liberty::subgroups $timing cell_rise] {
                    return [wuxcor::liberty::table $library $table]
                }
            }
        }
        error "$path: $name has no cell_rise table"
    }

    proc header {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return [string range $text 0 [string first */ $text]]
    }
}

test fresh-header {the fresh sample's header names the sample, its indices and its command} -body {
    set header [::test::sample::header $::env(WUXCOR_SAMPLE)]
    lmap pattern {
        {*Command: wuxcor liberty -cells * -sample 1*}
        {*Sample: every table holds the first, middle and last index*}
        {*sky130_fd_sc_hd__inv_1 * slew indices 0 14 28 of 29, load indices 0 12 25 of 26*}
        {*sky130_fd_sc_hd__mux2_1 * slew indices 0 5 11 of 12, load indices 0 6 13 of 14*}
        {*sky130_fd_sc_hd__dfxtp_1 * constraint clock and data slew indices 0 4 9 of 10*}
    } {string match $pattern $header}
} -result {1 1 1 1 1}

test fresh-templates {the sampled grids of inv_1 and the 12 x 14 cells get templates of their own} -body {
    set library [wuxcor::liberty::read $::env(WUXCOR_SAMPLE)]
    lsort [lmap group [wuxcor::liberty::subgroups $library lu_table_template delay_*] {lindex [dict get $group args] 0}]
} -result {delay_3x3_of_12x14 delay_3x3_of_29x26}

# Each index point of the sample found by value in the committed index
foreach {cell expected} {inv_1 {{0 14 28} {0 12 25}} mux2_1 {{0 5 11} {0 6 13}} dfxtp_1 {{0 5 11} {0 6 13}}} {
    test fresh-grid-$cell "$cell's sampled index points stand at $expected of the committed index" -body {
        set sample [::test::sample::cell_rise $::env(WUXCOR_SAMPLE) sky130_fd_sc_hd__$cell]
        set whole [::test::sample::cell_rise $::env(WUXCOR_LIB) sky130_fd_sc_hd__$cell]
        lmap axis {index_1 index_2} {
            lmap value [dict get $sample $axis] {lsearch -exact [dict get $whole $axis] $value}
        }
    } -result $expected
}

# Every table entry and numeric attribute of the sample, at its grid point of the committed
# whole library. A rebuild of both on the same decks and settings agreed in all 792 values to
# the six digits written, so the bound is one unit in that sixth digit (1e-5) with a floor
# of 1e-6 in the library's units for values near zero. A changed deck or setting moves
# delays by 0.1 ps or more, well past it.
test fresh-against-whole {the fresh sample holds the committed whole library's values at its points} -body {
    set rows [wuxcor::characterize::sample_against $::env(WUXCOR_SAMPLE) $::env(WUXCOR_LIB)]
    set row [wuxcor::characterize::sample_worst $rows 1e-5 1e-6]
    if {[dict get $row share] > 1} {
        return "[join [dict get $row key] { / }] [dict get $row entry]: sample [dict get $row sample],\
                whole [dict get $row whole]"
    }
    expr {[llength $rows] > 700 ? "ok" : "[llength $rows] values"}
} -result ok
