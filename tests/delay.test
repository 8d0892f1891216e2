# ------------------------------------------------------------------------
# delay.test   Miller factors: second calculation, ordering, errors
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::delay {
    variable root [wuxcor::path build tests delay]
    variable pair [wuxcor::path tests cases ideal_pair.sp]

    # a 100 ps ramp on the victim, the aggressor on the far plate of one capacitor
    proc circuit {edge} {
        dict create drive pin pin pin far far edge $edge input_edge $edge aggressor buffer \
            ramp 100e-12 couplings {{10e-15 pin far}}
    }
    proc points {edge} {
        expr {$edge eq "rise" ? {0 0 100e-12 1.8} : {0 1.8 100e-12 0}}
    }
}

# Lecture's table on ideal sources
foreach edge {rise fall} {
    test ideal-$edge "ideal ramps give -1, 0, 1, 2, 3 within 0.02 (victim $edge)" -body {
        set alphas [wuxcor::delay::ideal_alphas $::test::delay::pair [::test::delay::circuit $edge] \
                        [::test::delay::points $edge] [file join $::test::delay::root ideal_$edge]]
        wuxcor::delay::against_table $alphas
    } -result ok
}

test ideal-swapped-edge {a victim edge named the wrong way misses the table} -body {
    set alphas [wuxcor::delay::ideal_alphas $::test::delay::pair [::test::delay::circuit fall] \
                    [::test::delay::points rise] [file join $::test::delay::root ideal_swapped]]
    expr {[wuxcor::delay::against_table $alphas] ne "ok"}
} -result 1

test table-just-past {0.021 off the table misses} -body {
    wuxcor::delay::against_table {earliest -1 early 0.021 nominal 1 late 2 latest 3}
} -result {early 0.0210 against 0}

test table-inside {0.019 off the table passes} -body {
    wuxcor::delay::against_table {earliest -1 early -0.019 nominal 1 late 2 latest 3}
} -result ok

test table-missing {a missing mode is refused} -body {
    wuxcor::delay::against_table {earliest -1 early 0 nominal 1 late 2}
} -returnCodes error -result {no alpha for mode latest}

# Ordering
test ordering-just-past {a step down just past the resolution is found} -body {
    wuxcor::delay::steps_down {earliest -0.5 early 0.8 nominal 0.95 late 2.9 latest 2.8899}
} -result {{late latest 2.9 2.8899}}

test ordering-just-inside {a step down just inside the resolution passes} -body {
    wuxcor::delay::steps_down {earliest -0.5 early 0.8 nominal 0.95 late 2.9 latest 2.8901}
} -result {}

test ordering-equal {equal late and latest factors pass} -body {
    wuxcor::delay::steps_down {earliest -0.48 early 0.62 nominal 0.89 late 2.891 latest 2.891}
} -result {}

test ordering-first-pair {a step down between the first two modes is found too} -body {
    llength [wuxcor::delay::steps_down {earliest 0.2 early 0.1 nominal 1 late 2 latest 3}]
} -result 1

test ordering-garbled {an alpha that is not a number is refused} -body {
    wuxcor::delay::steps_down {earliest -1 early x nominal 1 late 2 latest 3}
} -returnCodes error -match glob -result {alpha of earliest or early is not a number*}

# Negative factors keep their sign
test negative-alpha {a negative early factor is printed as measured} -body {
    set result [dict create modes {early} rows [list [dict create edge rise alphas {early -0.0512} steps 0]]]
    lindex [wuxcor::delay::figures $result] 0
} -result {alpha_early_rise = -0.0512}

# Errors
test corner-nokit {the corner nokit stops the command} -body {
    wuxcor::delay::command {-corner nokit -length 600 -spacing 0.21}
} -returnCodes error -result {unknown corner 'nokit' (known: tt, ss, ff)}

test unknown-mode {an unknown mode stops the command} -body {
    wuxcor::delay::command {-mode {early sideways} -length 600 -spacing 0.21}
} -returnCodes error -match glob -result {unknown mode 'sideways'*}

test outside-range {a route outside the training range stops the command} -body {
    wuxcor::delay::command {-length 900 -spacing 0.21}
} -returnCodes error -match glob -result {length 900 um is outside the training range*}

test missing-route {a route not yet drawn stops the command with the step to run} -body {
    wuxcor::delay::command [list -length 600 -spacing 0.21 -route_dir [file join $::test::delay::root none]]
} -returnCodes error -match glob -result {*route.sp not found (run wuxcor route -length 600 -spacing 0.21 -corner tt first)}

test garbled-coupling {a garbled capacitor line in a route subcircuit stops the command} -body {
    file mkdir $::test::delay::root
    set path [file join $::test::delay::root garbled_route.sp]
    set channel [open $path w]
    puts $channel ".subckt route_x victim_in victim_out aggressor_in aggressor_out VSS\nCcoupling_0 victim_in aggressor_in 1.2ff\n.ends"
    close $channel
    wuxcor::delay::couplings_of $path
} -returnCodes error -match glob -result {*garbled_route.sp:2: garbled capacitor line*}

test garbled-waveform {a garbled waveform line stops the edge recording} -body {
    set path [file join $::test::delay::root garbled_wave.txt]
    set channel [open $path w]
    puts $channel "1e-12 0.0\n2e-12 0.x1"
    close $channel
    wuxcor::delay::read_samples $path
} -returnCodes error -match glob -result {*garbled_wave.txt:2: garbled waveform line*}

test buffer-logic {the aggressor driver's direction comes from its Liberty function} -body {
    set library [wuxcor::liberty::read $::env(WUXCOR_LIB)]
    list [wuxcor::delay::logic_of $library sky130_fd_sc_hd__clkbuf_8] [wuxcor::delay::logic_of $library sky130_fd_sc_hd__inv_1]
} -result {buffer inverter}

# Delay-matched factor on linear RC cases with known answers
namespace eval ::test::delay {
    variable ramp {0 0 50e-12 1.8}

    proc coupled {aggressor folder} {
        variable ramp
        set deck [wuxcor::ngspice::render [wuxcor::path tests cases rc_coupled.sp] [dict create \
            EDGE [wuxcor::delay::edge_text [dict create points $ramp]] AGGRESSOR $aggressor]]
        wuxcor::ngspice::prepare $folder $deck
        wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
        return [dict get [wuxcor::ngspice::results $folder coupled] coupled]
    }

    proc matched {delay low high folder} {
        variable ramp
        set circuit [dict create drive drive pin pin edge rise input_edge rise]
        set targets [dict create one [list $delay 1.0 $low $high]]
        set runs [wuxcor::delay::matched_runs $circuit [wuxcor::liberty::corner_header tt] 1.8 $targets 3e-9]
        set deck [wuxcor::ngspice::render [wuxcor::path tests cases rc_grounded.sp] [dict create \
            EDGE [wuxcor::delay::edge_text [dict create points $ramp]] RUNS [join $runs \n]]]
        wuxcor::ngspice::prepare $folder $deck
        wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
        set values [wuxcor::ngspice::results $folder [wuxcor::delay::matched_names one]]
        return [wuxcor::delay::matched_value $values one [dict get $targets one] $folder]
    }

    # within one bisection step of the bracket
    proc near {found expected low high} {
        set step [expr {($high - $low) / pow(2, $wuxcor::delay::matched_steps)}]
        expr {abs($found - $expected) <= $step ? "ok" : "$found against $expected"}
    }
}

test matched-held {aggressor held at ground: k is 1} -body {
    set delay [::test::delay::coupled "vfar far 0 0" [file join $::test::delay::root rc_held]]
    lassign [::test::delay::matched $delay -0.5 2.5 [file join $::test::delay::root rc_held_matched]] status k
    list $status [::test::delay::near $k 1.0 -0.5 2.5]
} -result {ok ok}

test matched-copy {aggressor a copy of the victim switching with it: k is 0} -body {
    set copy "vcopy copy 0 pwl([wuxcor::delay::edge_text [dict create points $::test::delay::ramp]])\nrcopy copy far 1k\nccopy far 0 20f"
    set delay [::test::delay::coupled $copy [file join $::test::delay::root rc_copy]]
    lassign [::test::delay::matched $delay -0.5 2.5 [file join $::test::delay::root rc_copy_matched]] status k
    list $status [::test::delay::near $k 0.0 -0.5 2.5]
} -result {ok ok}

test matched-bracket-misses {a bracket that does not hold the coupled delay fails the point} -body {
    set delay [::test::delay::coupled "vfar far 0 0" [file join $::test::delay::root rc_miss]]
    lindex [::test::delay::matched $delay 1.5 2.5 [file join $::test::delay::root rc_miss_matched]] 0
} -result failed

test matched-reversed {a bracket given high end first still finds k} -body {
    set delay [::test::delay::coupled "vfar far 0 0" [file join $::test::delay::root rc_reversed]]
    lassign [::test::delay::matched $delay 2.5 -0.5 [file join $::test::delay::root rc_reversed_matched]] status k
    list $status [::test::delay::near $k 1.0 -0.5 2.5]
} -result {ok ok}

# Error judge: 5 % or 2 ps, whichever is larger
test judge-past-percent {5.1 % on a 50 ps delay misses} -body {
    wuxcor::delay::judge 50e-12 52.55e-12
} -result {5.10 % (2.55 ps)}

test judge-floor-inside {1.9 ps on a 20 ps delay passes} -body {
    wuxcor::delay::judge 20e-12 21.9e-12
} -result ok

test judge-floor-past {2.1 ps on a 20 ps delay misses} -body {
    wuxcor::delay::judge 20e-12 17.9e-12
} -result {-10.50 % (-2.10 ps)}

test judge-percent-inside {4.9 % on a 100 ps delay passes, above and below} -body {
    lmap grounded {104.9e-12 95.1e-12} {wuxcor::delay::judge 100e-12 $grounded}
} -result {ok ok}

test judge-percent-past {5.1 % on a 100 ps delay misses, above and below} -body {
    lmap grounded {105.1e-12 94.9e-12} {wuxcor::delay::judge 100e-12 $grounded}
} -result {{5.10 % (5.10 ps)} {-5.10 % (-5.10 ps)}}

# Worst point of the report
namespace eval ::test::delay {
    proc report_row {route length spacing coupled grounded} {
        dict create route $route length $length spacing $spacing edge rise \
            values [dict create delay_nominal $coupled] grounded [dict create nominal $grounded]
    }
}

test worst-point-order {the larger share of the bound is the worst, in either row order} -body {
    set smaller [::test::delay::report_row L400_S0.14 400 0.14 100e-12 103e-12]
    set larger [::test::delay::report_row L800_S0.28 800 0.28 100e-12 96e-12]
    lmap rows [list [list $smaller $larger] [list $larger $smaller]] {
        lassign [wuxcor::delay::worst_point $rows nominal training] share row
        list [format %.2f $share] [dict get $row route]
    }
} -result {{0.80 L800_S0.28} {0.80 L800_S0.28}}

test worst-point-set {each set takes its worst from its own routes only} -body {
    set rows [list [::test::delay::report_row L400_S0.14 400 0.14 100e-12 103e-12] \
                   [::test::delay::report_row L300_S0.21 300 0.21 100e-12 110e-12]]
    list [dict get [lindex [wuxcor::delay::worst_point $rows nominal training] 1] route] \
         [dict get [lindex [wuxcor::delay::worst_point $rows nominal unseen] 1] route] \
         [wuxcor::delay::worst_point [lrange $rows 0 0] nominal unseen]
} -result {L400_S0.14 L300_S0.21 {}}

# Least factor. The floor is -0.9 Cg/Cc from the victim's ground and coupling totals, and
# the aggressor's ground takes no part. It holds at every node only where both are spread
# alike along the wire, as route writes them.
namespace eval ::test::delay {
    proc least_route {name ground coupling} {
        variable root
        file mkdir $root
        set path [file join $root $name.sp]
        set channel [open $path w]
        puts $channel [join [list \
            ".subckt route_least victim_in victim_out aggressor_in aggressor_out VSS" \
            "Rvictim_1 victim_in victim_out 100" \
            "Raggressor_1 aggressor_in aggressor_out 100" \
            [format "Cvictim_0 victim_in VSS %.6e" [expr {$ground / 2}]] \
            [format "Cvictim_1 victim_out VSS %.6e" [expr {$ground / 2}]] \
            "Caggressor_0 aggressor_in VSS 5e-15" \
            "Caggressor_1 aggressor_out VSS 5e-15" \
            [format "Ccoupling_0 victim_in aggressor_in %.6e" [expr {$coupling / 2}]] \
            [format "Ccoupling_1 victim_out aggressor_out %.6e" [expr {$coupling / 2}]] \
            ".ends route_least"] \n]
        close $channel
        return $path
    }
}

test least-factor-order {ground over coupling sets the floor, with either one the larger} -body {
    lmap {name ground coupling} {least_ground 2e-15 1e-15 least_coupling 1e-15 2e-15} {
        format %.3f [wuxcor::delay::least_factor [::test::delay::least_route $name $ground $coupling]]
    }
} -result {-1.800 -0.450}

test least-factor-no-coupling {a route without coupling capacitance is refused} -body {
    wuxcor::delay::least_factor [::test::delay::least_route least_none 1e-15 0]
} -returnCodes error -match glob -result {*least_none.sp: no coupling capacitance}

test least-factor-missing {a route file that does not exist is refused} -body {
    wuxcor::delay::least_factor [file join $::test::delay::root no_such_route.sp]
} -returnCodes error -match glob -result {netlist not found: */build/tests/delay/no_such_route.sp}

# Edge swing of a recorded edge
namespace eval ::test::delay {
    # level held to 1 ns, a 100 ps ramp sampled at its middle, then the new level held to 2 ns
    proc step {from to} {
        list 0 $from 1e-9 $from 1.05e-9 [expr {($from + $to) / 2.0}] 1.1e-9 $to 2e-9 $to
    }
}

test edge-swing-short {an edge 1 mV short of 0.9 Vdd is refused, rising and falling} -body {
    lmap {from to} {0 1.619 1.8 0.181} {
        catch {wuxcor::delay::cut_edge [::test::delay::step $from $to] 0 2e-9 1.8 short} message
        set message
    }
} -result {{short: the edge between 0 and 2e-9 s swings only 1.619 V} {short: the edge between 0 and 2e-9 s swings only -1.619 V}}

test edge-swing-full {an edge 1 mV past 0.9 Vdd is cut, rising and falling} -body {
    lmap {from to} {0 1.621 1.8 0.179} {
        set edge [wuxcor::delay::cut_edge [::test::delay::step $from $to] 0 2e-9 1.8 full]
        list [dict get $edge edge] [lindex [dict get $edge points] 1] [lindex [dict get $edge points] end]
    }
} -result {{rise 0 1.621} {fall 1.8 0.179}}

test edge-no-samples {a window the waveform does not reach is refused} -body {
    wuxcor::delay::cut_edge [::test::delay::step 0 1.8] 3e-9 4e-9 1.8 late
} -returnCodes error -result {late: no samples between 3e-9 and 4e-9 s}

test edge-ends-only {an edge sampled only at its two levels still gives a ramp between them} -body {
    set edge [wuxcor::delay::cut_edge {0 0 1e-9 0 1.1e-9 1.8 2e-9 1.8} 0 2e-9 1.8 coarse]
    set points [dict get $edge points]
    list [dict get $edge edge] [lindex $points 1] [lindex $points end] \
        [format %.3f [wuxcor::delay::interpolate $points 60e-12]]
} -result {rise 0 1.8 0.900}

# Least factor node by node, and couplings written either way round
namespace eval ::test::delay {
    proc route_lines {name lines} {
        variable root
        file mkdir $root
        set path [file join $root $name.sp]
        set channel [open $path w]
        puts $channel [join [list ".subckt $name victim_in victim_out aggressor_in aggressor_out VSS" {*}$lines ".ends $name"] \n]
        close $channel
        return $path
    }
}

test least-factor-by-node {the node with the least ground over coupling sets the floor} -body {
    set path [::test::delay::route_lines least_uneven {
        "Rvictim_1 victim_in victim_out 100"
        "Cvictim_0 victim_in VSS 1e-15"
        "Cvictim_1 victim_out VSS 3e-15"
        "Ccoupling_0 victim_in aggressor_in 1e-15"
        "Ccoupling_1 victim_out aggressor_out 1e-15"
    }]
    format %.3f [wuxcor::delay::least_factor $path]
} -result -0.900

test least-factor-by-node-reversed {the same floor when the uneven nodes come the other way round} -body {
    set path [::test::delay::route_lines least_uneven_reversed {
        "Rvictim_1 victim_in victim_out 100"
        "Cvictim_0 victim_in VSS 3e-15"
        "Cvictim_1 victim_out VSS 1e-15"
        "Ccoupling_0 victim_in aggressor_in 1e-15"
        "Ccoupling_1 victim_out aggressor_out 1e-15"
    }]
    format %.3f [wuxcor::delay::least_factor $path]
} -result -0.900

test coupling-aggressor-first {a coupling capacitor written aggressor first counts at its victim node} -body {
    set path [::test::delay::route_lines coupling_reversed {
        "Rvictim_1 victim_in victim_out 100"
        "Cvictim_0 victim_in VSS 2e-15"
        "Cvictim_1 victim_out VSS 2e-15"
        "Ccoupling_0 aggressor_in victim_in 1e-15"
        "Ccoupling_1 victim_out aggressor_out 1e-15"
    }]
    list [format %.3f [wuxcor::delay::least_factor $path]] [lindex [wuxcor::delay::couplings_of $path] 1]
} -result {-1.800 {{1e-15 victim_in aggressor_in} {1e-15 pin aggressor_out}}}

# ------------------------------------------------------------------------
# Placement of the extreme modes
# ------------------------------------------------------------------------

namespace eval ::test::delay {
    # 1k and 200 fF driven by a 100 ps ramp: from the ramp's start, 0.5 vdd is reached at
    # tau ln(2 tau (exp(Tr/tau) - 1) / Tr) = 190.7 ps, so 140.7 ps after the input crossing
    variable rc_delay 140.7e-12

    # The aggressor's pin end follows its ideal source through 1 ohm, so its extrapolated
    # end is the source ramp's end, a_start plus the ramp: half the victim's 100 ps
    proc placement {edge folder} {
        variable rc_delay
        set points [expr {$edge eq "rise" ? {0 0 100e-12 1.8} : {0 1.8 100e-12 0}}]
        set circuit [dict create drive drive pin pin far far edge $edge input_edge $edge aggressor buffer \
            ramp 100e-12 couplings {{1e-15 pin far}}]
        set stop 4e-9
        set runs [wuxcor::delay::session_runs $circuit [wuxcor::liberty::corner_header tt] 1.8 \
                      {earliest nominal latest} $stop]
        set deck [wuxcor::ngspice::render [wuxcor::path tests cases rc_placement.sp] [dict create OPTIONS_KIND coupled \
            EDGE [wuxcor::delay::edge_text [dict create points $points]] \
            AGGRESSOR_SOURCE [wuxcor::delay::aggressor_source push 0 0] RUNS [join $runs \n]]]
        wuxcor::ngspice::prepare $folder $deck
        wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
        set values [wuxcor::ngspice::results $folder [list {*}[wuxcor::delay::mode_names {earliest nominal latest}] \
                                                          start_earliest start_latest]]
        set step [expr {$stop / 2000.0}]
        set t50 [expr {$wuxcor::delay::lead_time + 50e-12 + [dict get $values delay_nominal]}]
        return [list [format %.3f [expr {[dict get $values delay_nominal] / $rc_delay}]] \
                    [expr {abs([dict get $values start_earliest] + 50e-12 - $t50) <= $step}] \
                    [expr {abs([dict get $values start_latest] + 50e-12 - $t50) <= $step}]]
    }
}

foreach edge {rise fall} {
    test end-placement-$edge "extreme modes end the aggressor on the known t50 within one step (victim $edge)" -body {
        set found [::test::delay::placement $edge [file join $::test::delay::root placement_$edge]]
        list [expr {abs([lindex $found 0] - 1.0) <= 0.01}] {*}[lrange $found 1 2]
    } -result {1 1 1}
}

test placement-before-zero {a placement before time zero stops the run with the offset} -setup {
    set saved $wuxcor::delay::lead_time
    set wuxcor::delay::lead_time 0
} -body {
    set circuit [dict replace [::test::delay::circuit rise] ramp 400e-12]
    wuxcor::delay::ideal_alphas $::test::delay::pair $circuit [::test::delay::points rise] \
        [file join $::test::delay::root before_zero]
} -cleanup {
    set wuxcor::delay::lead_time $saved
} -returnCodes error -match glob -result {*ngspice reported: Error: aggressor of earliest placed at -1.5*E-10 s before time zero}

# ------------------------------------------------------------------------
# Delay order and the placement sweep
# ------------------------------------------------------------------------

test delay-steps-falling {a later mode with the smaller delay is a step down} -body {
    wuxcor::delay::delay_steps {late 1.0e-9 latest 0.99e-9}
} -result {{late latest 1.0e-9 0.99e-9}}

test delay-steps-rising {the same two delays the other way round are no step down} -body {
    wuxcor::delay::delay_steps {late 0.99e-9 latest 1.0e-9}
} -result {}

test delay-steps-garbled {a delay that is not a number is refused} -body {
    wuxcor::delay::delay_steps {late 1e-9 latest x}
} -returnCodes error -result {delay of late or latest is not a number (1e-9, x)}

namespace eval ::test::delay {
    # A victim waveform in ngspice's wrdata form, written and read back as the sweep reads it
    proc recorded {name pairs} {
        variable root
        file mkdir $root
        set path [file join $root $name.txt]
        set channel [open $path w]
        foreach {time value} $pairs {
            puts $channel [format " %.6e  %.6e" $time $value]
        }
        close $channel
        return [wuxcor::delay::read_samples $path]
    }
}

test recross-flagged {a rising victim that settles and is pulled back over 0.9 V is flagged} -body {
    set samples [::test::delay::recorded recross {0 0 1e-9 0.5 2e-9 1.2 3e-9 1.75 4e-9 1.8 5e-9 0.6 6e-9 1.8}]
    expr {[wuxcor::delay::recrossing $samples rise 0.9 1.62] == 5e-9}
} -result 1

test recross-once {a rising victim that crosses once is not flagged} -body {
    set samples [::test::delay::recorded once {0 0 1e-9 0.5 2e-9 1.2 3e-9 1.75 4e-9 1.8 6e-9 1.8}]
    wuxcor::delay::recrossing $samples rise 0.9 1.62
} -result {}

test recross-before-settling {a victim pushed back before it settles is a delay, not a flip} -body {
    set samples [::test::delay::recorded pushed {0 0 1e-9 1.0 2e-9 0.7 3e-9 1.3 4e-9 1.8 6e-9 1.8}]
    wuxcor::delay::recrossing $samples rise 0.9 1.62
} -result {}

test recross-falling {a falling victim that settles and is pushed back over 0.9 V is flagged} -body {
    set samples [::test::delay::recorded falling {0 1.8 1e-9 1.3 2e-9 0.4 3e-9 0.05 4e-9 1.1 5e-9 0}]
    expr {[wuxcor::delay::recrossing $samples fall 0.9 0.18] == 4e-9}
} -result 1

test sweep-worst-order {the largest delay of the sweep is found in either order, re-crossing offsets left out} -body {
    set first {{0.1 1.0e-9 0 {}} {0.2 1.2e-9 0 {}} {0.3 5e-9 0 4e-9}}
    set second [lreverse $first]
    list [wuxcor::delay::sweep_worst $first] [wuxcor::delay::sweep_worst $second]
} -result {{0.2 1.2e-9} {0.2 1.2e-9}}
