# ------------------------------------------------------------------------
# sequential.test   setup and hold search, stage pin capacitance
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::sequential {
    variable header [wuxcor::liberty::corner_header tt]
    variable root [wuxcor::path build tests sequential]
    variable flop [wuxcor::characterize::flop_setup sky130_fd_sc_hd__dfxtp_1 tt [file join $root dfxtp_1]]
}

# Bracket of a search
test bracket-holds {far end passing and near end failing gives the searched value} -body {
    wuxcor::characterize::constraint_value {pass_high_t 1 pass_low_t 0 c_t 6.1e-11} t run
} -result 6.1e-11

test bracket-near-passes {a near end that also passes is refused} -body {
    wuxcor::characterize::constraint_value {pass_high_t 1 pass_low_t 1 c_t 6.1e-11} t run
} -returnCodes error -result {run: constraint search t has no bracket (far end passes: 1, near end passes: 1)}

test bracket-far-fails {a far end that fails is refused} -body {
    wuxcor::characterize::constraint_value {pass_high_t 0 pass_low_t 0 c_t 6.1e-11} t run
} -returnCodes error -match glob -result {*has no bracket (far end passes: 0*, near end passes: 0*)}

test constraint-kind {a constraint kind other than setup or hold is refused} -body {
    wuxcor::characterize::constraint_runs $::test::sequential::flop $::test::sequential::header \
        recovery rise 0.005 0.08 0.004 t
} -returnCodes error -result {constraint kind must be setup or hold, not 'recovery'}

# dfxtp_1 setup, data rising: the search, then a bracket of 1 ps on each side of its result
# with no steps, which must pass at the far end and fail just past the push-out limit
foreach {kind edge} {setup rise hold fall} {
    test search-$kind-$edge "dfxtp_1 $kind ($edge) sits within 1 ps of the push-out limit" -body {
        namespace eval ::test::sequential [list set kind $kind]
        namespace eval ::test::sequential [list set edge $edge]
        namespace eval ::test::sequential {
            lassign [wuxcor::characterize::constraint_search $flop $header $kind $edge 0.005 0.0866 0.004 \
                         [file join $root $kind-$edge]] value
            set check [catch {wuxcor::characterize::constraint_search $flop $header $kind $edge 0.005 0.0866 0.004 \
                          [file join $root $kind-$edge-check] [list [expr {$value - 1e-12}] [expr {$value + 1e-12}]] 0} message]
            expr {$check ? $message : "ok"}
        }
    } -result ok
}

test search-past-limit {a bracket wholly past the limit is refused} -body {
    namespace eval ::test::sequential {
        lassign [wuxcor::characterize::constraint_search $flop $header setup rise 0.005 0.0866 0.004 \
                     [file join $root past]] value
        wuxcor::characterize::constraint_search $flop $header setup rise 0.005 0.0866 0.004 \
            [file join $root past-check] [list [expr {$value - 3e-12}] [expr {$value - 1e-12}]] 0
    }
} -returnCodes error -match glob -result {*has no bracket (far end passes: 0*, near end passes: 0*)}

# Stage D capacitance against a small-signal run
test stage-capacitance-ac {din0[3] stage D capacitance within 10 % of a small-signal run} -body {
    namespace eval ::test::sequential {
        set cell sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage
        set library [wuxcor::liberty::read [wuxcor::path lib pins sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib]]
        set group [lindex [wuxcor::liberty::subgroups $library cell $cell] 0]
        set pin [lindex [wuxcor::liberty::subgroups $group pin D] 0]
        set table [dict get $pin attributes capacitance]
        set small [wuxcor::characterize::ac_capacitance [wuxcor::path build stages tt $cell.sp] $cell D \
                       {CLK 0} tt [file join $root ac]]
        set error [expr {($table - $small) / $small}]
        expr {abs($error) <= 0.10 ? "ok" : "table [format %.4g $table] pF, small-signal [format %.4g $small] pF"}
    }
} -result ok

# dfxtp_1 keeps charge over swing for its pins, so the same small-signal check stands on it
test flop-capacitance-ac {dfxtp_1 D capacitance within 10 % of a small-signal run} -body {
    namespace eval ::test::sequential {
        set cell sky130_fd_sc_hd__dfxtp_1
        set library [wuxcor::liberty::read $::env(WUXCOR_LIB)]
        set group [lindex [wuxcor::liberty::subgroups $library cell $cell] 0]
        set pin [lindex [wuxcor::liberty::subgroups $group pin D] 0]
        set table [dict get $pin attributes capacitance]
        set small [wuxcor::characterize::ac_capacitance [wuxcor::kit::cell_netlist] $cell D \
                       {CLK 0} tt [file join $root flop_ac]]
        set error [expr {($table - $small) / $small}]
        expr {abs($error) <= 0.10 ? "ok" : "table [format %.4g $table] pF, small-signal [format %.4g $small] pF"}
    }
} -result ok
