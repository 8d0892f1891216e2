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

# Neighbour brackets at the same point: dfxtp_1 setup, data rising
namespace eval ::test::sequential {
    variable full {}

    # full search at the point, run once for the tests below
    proc full_search {} {
        variable full
        variable flop
        variable header
        variable root
        if {![llength $full]} {
            set full [wuxcor::characterize::constraint_search $flop $header setup rise 0.005 0.0866 0.004 \
                          [file join $root full]]
        }
        return [lindex $full 0]
    }

    # final bracket width of the full search, 2 reach / 2^14
    proc resolution {} {
        variable header
        set reach [expr {([wuxcor::measure::ramp 0.005 rise $header] + [wuxcor::measure::ramp 0.0866 rise $header]) * 1e-9
                         + 0.5e-9}]
        return [expr {2 * $reach / 2**$wuxcor::characterize::bisection_steps}]
    }

    # search around value + shift; returns how its bracket was proved and its distance
    # from the full search in final steps
    proc neighbour_search {shift name} {
        variable flop
        variable header
        variable root
        set value [full_search]
        lassign [wuxcor::characterize::constraint_search $flop $header setup rise 0.005 0.0866 0.004 \
                     [file join $root $name] {} "" [expr {$value + $shift}]] found - widened fallback
        set steps [expr {abs($found - $value) / [resolution]}]
        return [list $widened $fallback [expr {$steps <= 1 ? "within" : "off by [format %.2f $steps] steps"}]]
    }
}

test search-neighbour {a bracket 3 ps off the result holds and ends within the full search's resolution} -body {
    ::test::sequential::neighbour_search 3e-12 neighbour
} -result {0 0 within}

test search-neighbour-widened {brackets that do not hold are widened or fall back to the full search} -body {
    list [::test::sequential::neighbour_search 20e-12 widened] [::test::sequential::neighbour_search 400e-12 fallback]
} -result {{1 0 within} {2 1 within}}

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
