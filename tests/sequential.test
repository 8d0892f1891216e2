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

test deck-drops-plots {the reference run and every trial throw their plot away once the search has read it} -body {
    set lines [wuxcor::characterize::constraint_runs $::test::sequential::flop $::test::sequential::header \
                   setup rise 0.005 0.08 0.004 t]
    set trials 0
    set dropped 0
    set previous ""
    foreach line $lines {
        if {[string match "let pass = *" $line]} {
            incr trials
        }
        if {$line eq "destroy all" && ([string match "let pass = *" $previous] || [string match "let deadline = *" $previous])} {
            incr dropped
        }
        set previous $line
    }
    list [expr {$trials > 2}] [expr {$dropped == $trials + 1}]
} -result {1 1}

test deck-retry {only a deck with retry 1 runs a stopped trial again, at a quarter of the step} -body {
    set plain [wuxcor::characterize::constraint_runs $::test::sequential::flop $::test::sequential::header \
                   setup rise 0.005 0.08 0.004 t]
    set retried [wuxcor::characterize::constraint_runs $::test::sequential::flop $::test::sequential::header \
                     setup rise 0.005 0.08 0.004 t {} "" "" 1]
    set steps [lmap line $retried {expr {[regexp {^tran (\S+)n} $line -> step] ? $step : [continue]}}]
    # a transient that ran to its stop as printed must not count as stopped short
    regexp {^tran \S+ (\S+)n} [lindex [lsearch -all -inline $retried "tran *"] 1] -> stop
    regexp {^if tend lt (\S+)$} [lindex [lsearch -all -inline $retried "if tend lt *"] 0] -> reached
    list [llength [lsearch -all $plain "echo retried*"]] [llength [lsearch -all $retried "echo retried at a finer step: t"]] \
        [expr {abs([lindex $steps 1] / [lindex $steps 2] - 4) < 1e-3}] \
        [expr {$reached < $stop * 1e-9 && $reached > $stop * 1e-9 * (1 - 1e-5)}]
} -result {0 3 1 1}

# ------------------------------------------------------------------------
# Searches on the stand-in flop
# ------------------------------------------------------------------------

# The searches run on the ten-device flop of tests/cases/flop.sp in place of dfxtp_1,
# because their bracket and bisection rules are the same on any flip-flop and its transients
# cost a third of dfxtp_1's. The searches of one kind and edge share a session, the later
# ones starting from the full search's c_full vector, and both sessions share one job list
# with the small-signal runs below.
namespace eval ::test::sequential {
    variable stand_in [dict create cell test_flop corner tt folder [file join $root test_flop] \
        netlist [wuxcor::path tests cases flop.sp] ports {CLK D VGND VNB VPB VPWR Q} \
        vdd [dict get [wuxcor::kit::corner tt] vdd] data D clock CLK output Q]

    # search at clock slew 5 ps, data slew 86.6 ps, 4 fF
    proc search {tag kind edge {bracket {}} {steps ""} {around ""}} {
        return [list $tag $kind $edge 0.005 0.0866 0.004 $bracket $steps $around]
    }

    # setup with data rising: the full search, a bracket of 1 ps on each side of its result
    # with no steps, one wholly past the limit, and neighbour brackets 3, 20 and 400 ps off
    variable setup [file join $root setup_rise]
    variable hold [file join $root hold_fall]
    variable sessions [dict create \
        $setup [list setup rise [list \
            [search full setup rise] \
            [search check setup rise {{c_full - 1e-12} {c_full + 1e-12}} 0] \
            [search past setup rise {{c_full - 3e-12} {c_full - 1e-12}} 0] \
            [search neighbour setup rise {} "" {c_full + 3e-12}] \
            [search widened setup rise {} "" {c_full + 20e-12}] \
            [search fallback setup rise {} "" {c_full + 400e-12}]]] \
        $hold [list hold fall [list \
            [search full hold fall] \
            [search check hold fall {{c_full - 1e-12} {c_full + 1e-12}} 0]]]]

    # Stage D pin of din0[3] and dfxtp_1's D pin, with CLK held low
    variable stage_cell sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage
    variable stage_ac [file join $root ac]
    variable flop_ac [file join $root flop_ac]

    # A failure to prepare or run any of them fails every test that reads a result.
    variable failure ""
    if {[catch {
        set folders {}
        dict for {folder session} $sessions {
            lassign $session kind edge searches
            lappend folders [wuxcor::characterize::constraint_session $stand_in $header \
                                 "test_flop $kind, data $edge" $searches $folder]
        }
        lappend folders [wuxcor::characterize::ac_folder [wuxcor::path build stages tt $stage_cell.sp] $stage_cell D \
                             {CLK 0} tt $stage_ac]
        lappend folders [wuxcor::characterize::ac_folder [wuxcor::kit::cell_netlist] sky130_fd_sc_hd__dfxtp_1 D \
                             {CLK 0} tt $flop_ac]
        wuxcor::ngspice::run_all $folders [file join $root runs.jobs]
    } message]} {
        set failure $message
    }

    proc result {folder tag} {
        variable failure
        if {$failure ne ""} {
            error $failure
        }
        return [wuxcor::characterize::constraint_result $folder $tag]
    }

    proc capacitance {folder} {
        variable failure
        if {$failure ne ""} {
            error $failure
        }
        return [wuxcor::characterize::ac_read $folder]
    }
}

# The check bracket must pass at the far end and fail just past the push-out limit
foreach {kind edge} {setup rise hold fall} {
    test search-$kind-$edge "stand-in flop $kind ($edge) sits within 1 ps of the push-out limit" -body {
        set folder [file join $::test::sequential::root ${kind}_$edge]
        ::test::sequential::result $folder full
        set check [catch {::test::sequential::result $folder check} message]
        expr {$check ? $message : "ok"}
    } -result ok
}

test search-past-limit {a bracket wholly past the limit is refused} -body {
    ::test::sequential::result $::test::sequential::setup full
    ::test::sequential::result $::test::sequential::setup past
} -returnCodes error -match glob -result {*has no bracket (far end passes: 0*, near end passes: 0*)}

# Neighbour brackets at the same point: stand-in flop setup, data rising
namespace eval ::test::sequential {
    proc full_search {} {
        variable setup
        return [lindex [result $setup full] 0]
    }

    # final bracket width of the full search, 2 reach / 2^14
    proc resolution {} {
        variable header
        set reach [expr {([wuxcor::measure::ramp 0.005 rise $header] + [wuxcor::measure::ramp 0.0866 rise $header]) * 1e-9
                         + 0.5e-9}]
        return [expr {2 * $reach / 2**$wuxcor::characterize::bisection_steps}]
    }

    # search around the full search's result plus a shift; returns how its bracket was proved
    # and its distance from the full search in final steps
    proc neighbour_search {name} {
        variable setup
        set value [full_search]
        lassign [result $setup $name] found - widened fallback
        set steps [expr {abs($found - $value) / [resolution]}]
        return [list $widened $fallback [expr {$steps <= 1 ? "within" : "off by [format %.2f $steps] steps"}]]
    }
}

test search-neighbour {a bracket 3 ps off the result holds and ends within the full search's resolution} -body {
    ::test::sequential::neighbour_search neighbour
} -result {0 0 within}

test search-neighbour-widened {brackets that do not hold are widened or fall back to the full search} -body {
    list [::test::sequential::neighbour_search widened] [::test::sequential::neighbour_search fallback]
} -result {{1 0 within} {2 1 within}}

# Stage D capacitance against a small-signal run
test stage-capacitance-ac {din0[3] stage D capacitance within 10 % of a small-signal run} -body {
    namespace eval ::test::sequential {
        set cell $stage_cell
        set library [wuxcor::liberty::read [wuxcor::path lib pins sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib]]
        set group [lindex [wuxcor::liberty::subgroups $library cell $cell] 0]
        set pin [lindex [wuxcor::liberty::subgroups $group pin D] 0]
        set table [dict get $pin attributes capacitance]
        set small [capacitance $stage_ac]
        set error [expr {($table - $small) / $small}]
        ::runner::figure stage-capacitance-ac [format %.1f [expr {100 * $error}]]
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
        set small [capacitance $flop_ac]
        set error [expr {($table - $small) / $small}]
        expr {abs($error) <= 0.10 ? "ok" : "table [format %.4g $table] pF, small-signal [format %.4g $small] pF"}
    }
} -result ok
