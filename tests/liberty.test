# ------------------------------------------------------------------------
# liberty.test   kit header reader and Liberty reader
# ------------------------------------------------------------------------

namespace import ::tcltest::*

set cases [wuxcor::path tests cases]

# Kit headers
foreach corner {tt ss ff} {
    test header-$corner "thresholds of the $corner header" -body {
        set header [wuxcor::liberty::corner_header $corner]
        lmap key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
                  output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall
                  slew_derate_from_library} {expr {double([dict get $header $key])}}
    } -result {50.0 50.0 50.0 50.0 20.0 80.0 1.0}
}

test header-voltage {each header carries its own corner's supply} -body {
    lmap corner {tt ss ff} {expr {double([dict get [wuxcor::liberty::corner_header $corner] nom_voltage])}}
} -result {1.8 1.6 1.95}

# Broken headers
test header-missing {a header without slew_derate_from_library is refused} -body {
    wuxcor::liberty::read_header [file join $cases header_no_derate.lib]
} -returnCodes error -match glob -result {*header_no_derate.lib: the header has no slew_derate_from_library}

test header-garbled {a threshold that is not a number is refused} -body {
    wuxcor::liberty::read_header [file join $cases header_garbled.lib]
} -returnCodes error -match glob -result {*slew_upper_threshold_pct_fall is not a number: 'eighty'}

test header-past-range {a threshold just past 100 % is refused} -body {
    wuxcor::liberty::read_header [file join $cases header_past_range.lib]
} -returnCodes error -match glob -result {*slew_upper_threshold_pct_rise = 100.5 lies outside 0 to 100 %}

test header-at-zero {a threshold of 0 % is refused} -body {
    wuxcor::liberty::read_header [file join $cases header_at_zero.lib]
} -returnCodes error -match glob -result {*header_at_zero.lib: slew_lower_threshold_pct_fall = 0 lies outside 0 to 100 %}

test header-below-range {a threshold just below 0 % is refused} -body {
    wuxcor::liberty::read_header [file join $cases header_below_range.lib]
} -returnCodes error -match glob -result {*header_below_range.lib: slew_lower_threshold_pct_fall = -0.5 lies outside 0 to 100 %}

test header-inside-range {thresholds just inside 0 and 100 % are read} -body {
    set header [wuxcor::liberty::read_header [file join $cases header_inside_range.lib]]
    list [dict get $header slew_lower_threshold_pct_fall] [dict get $header slew_upper_threshold_pct_rise]
} -result {0.5 99.5}

test header-absent {a header file that does not exist is refused} -body {
    wuxcor::liberty::read_header [file join $cases no_such_header.lib]
} -returnCodes error -match glob -result {Liberty header not found: *}

test corner-nokit {an unknown corner name is refused with the known ones} -body {
    wuxcor::liberty::corner_header nokit
} -returnCodes error -result {unknown corner 'nokit' (known: tt, ss, ff)}

# Liberty reader
test reader-table {a table reads back with its template's indices} -body {
    set library [wuxcor::liberty::parse {library (x) {
        lu_table_template (t) { variable_1 : input_net_transition; index_1 ("0.1, 0.2"); index_2 ("1, 2, 3"); }
        cell (c) { pin (Y) { timing () { cell_rise (t) { values ("1, 2, 3", "4, 5, 6"); } } } }
    }}]
    set timing [lindex [wuxcor::liberty::subgroups [lindex [wuxcor::liberty::subgroups \
        [lindex [wuxcor::liberty::subgroups $library cell] 0] pin] 0] timing] 0]
    wuxcor::liberty::table $library [lindex [wuxcor::liberty::subgroups $timing cell_rise] 0]
} -result {index_1 {0.1 0.2} index_2 {1 2 3} rows {{1 2 3} {4 5 6}}}

test reader-unclosed {a group that is never closed is refused} -body {
    wuxcor::liberty::parse "library (x) \{ cell (c) \{ area : 1; \}"
} -returnCodes error -result {text: group library is not closed}

test reader-garbled-value {a table value that is not a number is refused} -body {
    wuxcor::liberty::numbers {"1, 2x, 3"}
} -returnCodes error -result {not a number in a Liberty table: '2x'}
