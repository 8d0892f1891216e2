# ------------------------------------------------------------------------
# glitch.test   crosstalk pulse model, peak bound and unity-gain margins:
#               second calculations, limits and bad input
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::glitch {
    variable root [wuxcor::path build tests glitch]
    variable cases [wuxcor::path tests cases glitch]
    variable vdd 1.8

    # Stand-in circuit of tests/cases/glitch: a 10 kohm inverter with 1 fF at its output
    # and a 5 fF pin with a tanh transfer curve
    proc circuit {} {
        variable cases
        dict create models [wuxcor::ngspice::corner_lines tt] cells [file join $cases cells.sp] \
            stage [file join $cases stage.sp] stage_cell test_stage driver test_driver sink test_sink \
            aggressor test_buffer logic buffer corner tt
    }

    # Stand-in routes by name: route_test, a lumped route of 20 fF coupling and 15 fF
    # victim ground capacitance, and route_long of twice that
    proc routes {args} {
        variable cases
        set routes [dict create]
        foreach name $args {
            dict set routes $name [wuxcor::glitch::route_parts [file join $cases [dict get {
                route_test route.sp route_long route_long.sp route_open open_route.sp} $name]]]
        }
        return $routes
    }

    # Pulse run of stand-in routes in one deck: route name -> values; a 200 ps ramp at
    # the buffer's input
    proc pulse_run {folder args} {
        variable vdd
        set deck [wuxcor::glitch::pulse_deck [circuit] [routes {*}$args] [wuxcor::liberty::corner_header tt] \
                      $vdd {rise 200e-12 fall 200e-12} "glitch test pulse over [join $args {, }]"]
        run_deck $folder $deck [wuxcor::glitch::deck_names [llength $args]]
        return [wuxcor::glitch::deck_values $folder $args "the test pulse run"]
    }

    proc run_deck {folder deck names} {
        if {![wuxcor::ngspice::finished $folder $deck $names]} {
            wuxcor::ngspice::prepare $folder $deck
            wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
        }
        return [wuxcor::ngspice::results $folder $names]
    }

    # Static run of the stand-ins, once
    proc static {} {
        variable root
        variable cases
        variable vdd
        variable static_values
        if {![info exists static_values]} {
            set folder [file join $root static]
            set devices [wuxcor::glitch::pin_devices [file join $cases stage.sp] test_stage]
            set deck [wuxcor::glitch::static_deck [circuit] $vdd $devices [file join $folder curve.txt] "glitch test static"]
            run_deck $folder $deck [wuxcor::glitch::static_names]
            set static_values [wuxcor::glitch::static_values $folder $vdd]
        }
        return $static_values
    }

    # Pulse run of route_test alone, once
    proc pulse {} {
        variable root
        variable pulse_values
        if {![info exists pulse_values]} {
            set pulse_values [dict get [pulse_run [file join $root alone_route_test] route_test] route_test]
        }
        return $pulse_values
    }

    proc row {level} {
        variable cases
        variable vdd
        wuxcor::glitch::route_row test route_test $level [wuxcor::glitch::route_parts [file join $cases route.sp]] \
            [static] [pulse] $vdd [file join $cases route.sp]
    }

    # Values of a route beside another route that moved from its own run past the bar of
    # their kind: volts for levels and peaks, seconds for times, farads for the pin's
    # charge per volt. The stand-ins moved by at most 3.6 uV, 0.014 ps and 1.2e-4 fF.
    variable grouped_bar {10 uV, 0.05 ps and 0.001 fF}
    proc largest_move {alone grouped} {
        set bars {peak 1e-5 base 1e-5 end 1e-5 at 5e-14 tr 5e-14 hw 5e-14 cq 1e-18}
        set moved {}
        dict for {name value} $alone {
            set kind [lindex [split $name _] 0]
            set move [expr {abs([dict get $grouped $name] - $value)}]
            if {$move > [dict get $bars $kind]} {
                lappend moved [format "%s %.6g against %.6g" $name [dict get $grouped $name] $value]
            }
        }
        expr {[llength $moved] ? $moved : "ok"}
    }

    proc within {value expected share} {
        expr {abs($value / $expected - 1.0) <= $share ? "ok" : "$value against $expected"}
    }

    proc marker {folder} {
        file mkdir $folder
        set channel [open [file join $folder earlier.txt] w]
        puts $channel "earlier result"
        close $channel
        return [file join $folder earlier.txt]
    }

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }
}

# ------------------------------------------------------------------------
# Rv, Cv and the transfer curve against the stand-ins' known values
# ------------------------------------------------------------------------

foreach level {low high} {
    test rv-resistor-$level "Rv of a 10 kohm resistor driver within 1 % (held $level)" -body {
        ::test::glitch::within [dict get [::test::glitch::static] rv_$level] 10e3 0.01
    } -result ok

    test cv-capacitor-$level "a 5 fF pin and a 1 fF driver output by the small-signal run within 1 % (held $level)" -body {
        set static [::test::glitch::static]
        list [::test::glitch::within [dict get $static c_pin_$level] 5e-15 0.01] \
            [::test::glitch::within [dict get $static c_driver_$level] 1e-15 0.01]
    } -result {ok ok}
}

test cv-swing-linear {the driver's capacitance over a swing of a linear 1 fF output is 1 fF within 1 %} -body {
    set table [dict get [::test::glitch::static] driver_low]
    ::test::glitch::within [wuxcor::glitch::swing_capacitance $table 0 0.83] 1e-15 0.01
} -result ok

test vt-devices {V_T of both pin-gate devices is a threshold of a 1.8 V device, and differs by type} -body {
    set static [::test::glitch::static]
    list [expr {[dict get $static vt_low] > 0.2 && [dict get $static vt_low] < 1.2}] \
        [expr {[dict get $static vt_high] > 0.2 && [dict get $static vt_high] < 1.2}] \
        [expr {[dict get $static vt_low] != [dict get $static vt_high]}]
} -result {1 1 1}

test unm-behavioural {the unity-gain points of a tanh curve within 1 mV of the hand calculation} -body {
    ::test::glitch::static
    set folder [file join $::test::glitch::root static]
    set margins [wuxcor::glitch::unity_margins [wuxcor::delay::read_samples [file join $folder curve.txt]] curve]
    set offset [expr {log(sqrt(3.6) + sqrt(2.6)) / 4.0}]
    set iul [expr {0.9 - $offset}]
    set iuh [expr {0.9 + $offset}]
    set ouh [expr {0.9 - 0.9 * tanh(4 * ($iul - 0.9))}]
    set oul [expr {0.9 - 0.9 * tanh(4 * ($iuh - 0.9))}]
    list [expr {abs([dict get $margins iul] - $iul) < 1e-3}] [expr {abs([dict get $margins iuh] - $iuh) < 1e-3}] \
        [expr {abs([dict get $margins unm_l] - ($iul - $oul)) < 1e-3}] \
        [expr {abs([dict get $margins unm_h] - ($ouh - $iuh)) < 1e-3}]
} -result {1 1 1 1}

# Curves of slope -0.5 and -2 pieces: none reaches -1, or three crossings of it
test unm-none {a transfer curve with no unity-gain point fails} -body {
    wuxcor::glitch::unity_margins {0 1.8 0.5 1.55 1.0 1.3 1.5 1.05 1.8 0.9} sweep
} -returnCodes error -result {sweep: the transfer curve has no unity-gain point}

test unm-three {a transfer curve with three unity-gain points fails} -body {
    wuxcor::glitch::unity_margins {0 1.8 0.2 1.7 0.4 1.3 0.6 1.2 0.8 0.8} sweep
} -returnCodes error -result {sweep: the transfer curve has 3 unity-gain points (0.1667, 0.4333, 0.5667 V); two are needed}

test unm-one {a transfer curve with one unity-gain point fails} -body {
    wuxcor::glitch::unity_margins {0 1.8 0.2 1.7 0.4 1.3 0.6 0.9} sweep
} -returnCodes error -result {sweep: the transfer curve has one unity-gain point (0.1667 V); two are needed}

test unm-falling-sweep {a sweep whose input does not rise fails} -body {
    wuxcor::glitch::unity_margins {0 1.8 0.5 1.5 0.4 1.0} sweep
} -returnCodes error -result {sweep: the sweep does not rise at 0.4 V}

# ------------------------------------------------------------------------
# Pulse models against ngspice on linear stand-ins
# ------------------------------------------------------------------------

foreach level {low high} {
    test step-peak-$level "ideal step on the resistor victim: ngspice peak within 1 % of k_c*Vdd (held $level)" -body {
        set row [::test::glitch::row $level]
        # the hand calculation: k_c = 20/(20+15+5+1) fF
        list [::test::glitch::within [dict get $row step_model] [expr {20.0 / 41.0 * 1.8}] 1e-3] \
            [::test::glitch::within [dict get $row s peak] [dict get $row step_model] 0.01]
    } -result {ok ok}

    test ramp-peak-$level "a 200 ps ramp: the closed form against ngspice within 1 % (held $level)" -body {
        set row [::test::glitch::row $level]
        list [::test::glitch::within [dict get $row c tr] 200e-12 0.02] \
            [::test::glitch::within [dict get $row c peak] [dict get $row c ramp_model] 0.01]
    } -result {ok ok}

    test charge-linear-$level "the run's charge of a linear 5 fF pin over its swing is 5 fF within 1 % (held $level)" -body {
        set row [::test::glitch::row $level]
        list [::test::glitch::within [dict get $row s cq] 5e-15 0.01] [::test::glitch::within [dict get $row c cq] 5e-15 0.01]
    } -result {ok ok}

    test bound-linear-$level "with linear capacitors every peak stays below its bound (held $level)" -body {
        set row [::test::glitch::row $level]
        list [expr {[dict get $row s share] < 1}] [expr {[dict get $row c share] < 1}]
    } -result {1 1}
}

# ------------------------------------------------------------------------
# Routes side by side in one pulse deck
# ------------------------------------------------------------------------

proc ::test::glitch::networks {args} {
    set networks [dict create]
    foreach {name total} $args {
        dict set networks $name [dict create total $total]
    }
    return $networks
}

test groups-by-capacitance {routes go into decks by capacitance, whatever their order, sizes within one} -setup {
    set saved $wuxcor::glitch::group_size
    set wuxcor::glitch::group_size 2
} -body {
    set forward [::test::glitch::networks a 5e-15 b 1e-15 c 4e-15 d 2e-15 e 3e-15]
    set backward [::test::glitch::networks e 3e-15 d 2e-15 c 4e-15 b 1e-15 a 5e-15]
    list [wuxcor::glitch::route_groups $forward] [wuxcor::glitch::route_groups $backward]
} -cleanup {
    set wuxcor::glitch::group_size $saved
} -result {{b {d e} {c a}} {b {d e} {c a}}}

test groups-equal-capacitance {routes of equal capacitance are ordered by name} -setup {
    set saved $wuxcor::glitch::group_size
    set wuxcor::glitch::group_size 2
} -body {
    list [wuxcor::glitch::route_groups [::test::glitch::networks y 1e-15 x 1e-15]] \
        [wuxcor::glitch::route_groups [::test::glitch::networks x 1e-15 y 1e-15]]
} -cleanup {
    set wuxcor::glitch::group_size $saved
} -result {{{x y}} {{x y}}}

test groups-folder {a deck of one route runs in the route's own folder, a larger one is named by its ends} -body {
    list [wuxcor::glitch::group_folder {L50_S0.14}] [wuxcor::glitch::group_folder {L50_S0.56 L50_S0.28 L50_S0.14}]
} -result {L50_S0.14 L50_S0.56_to_L50_S0.14}

# Every value of a route in a deck beside another route against the same route alone.
# The routes share the transient's time points, and the longer route's stop sets the
# maximum step, so the values move slightly.
# At the earlier step over the whole bound, the grouping alone is seen
foreach name {route_test route_long} {
    test grouped-equals-alone-$name "$name's values beside another route equal its own run's within $::test::glitch::grouped_bar at the earlier step and window" -setup {
        set saved $wuxcor::tolerance::timing_override
        dict set wuxcor::tolerance::timing_override glitch {0 0}
    } -body {
        set root $::test::glitch::root
        set grouped [dict get [::test::glitch::pulse_run [file join $root grouped_bound] route_test route_long] $name]
        set alone [dict get [::test::glitch::pulse_run [file join $root alone_bound_$name] $name] $name]
        ::test::glitch::largest_move $alone $grouped
    } -cleanup {
        set wuxcor::tolerance::timing_override $saved
    } -result ok
}

# At the kind's own window and step, within the convergence study's bar
foreach name {route_test route_long} {
    test grouped-alone-study-bar-$name "$name's values beside another route stay within the study's bar of its own run's" -body {
        set root $::test::glitch::root
        set grouped [dict get [::test::glitch::pulse_run [file join $root grouped] route_test route_long] $name]
        set alone [dict get [::test::glitch::pulse_run [file join $root alone_$name] $name] $name]
        set moved {}
        dict for {key value} $alone {
            set move [expr {abs([dict get $grouped $key] - $value)}]
            switch -- [lindex [split $key _] 0] {
                peak { set fails [expr {$move > $wuxcor::tolerance::volt_bar}] }
                at - tr - hw { set fails [expr {$move > $wuxcor::tolerance::time_bar && $move > $wuxcor::tolerance::share_bar * abs($value)}] }
                cq { set fails [expr {$move > $wuxcor::tolerance::share_bar * abs($value)}] }
                default { set fails 0 }
            }
            if {$fails} {
                lappend moved [format "%s %.6g against %.6g" $key [dict get $grouped $key] $value]
            }
        }
        expr {[llength $moved] ? $moved : "ok"}
    } -result ok
}

test grouped-garbled {a garbled value of the second route of a deck fails naming that route only} -setup {
    set source [file join $::test::glitch::root grouped]
    ::test::glitch::pulse_run $source route_test route_long
    set folder [file join $::test::glitch::root bad grouped_garbled]
    file delete -force $folder
    file mkdir $folder
    set text [::test::glitch::read_text [file join $source ngspice.log]]
    set channel [open [file join $folder ngspice.log] w]
    puts -nonewline $channel [regsub -line {^(peak_c_high_2 = ).*$} $text {\1-nan}]
    close $channel
} -body {
    wuxcor::glitch::deck_values $folder {route_test route_long} "the test pulse run"
} -returnCodes error -match glob -result {the test pulse run over route_long: *grouped_garbled/ngspice.log: peak_c_high_2 is not a number: '-nan'}

test grouped-missing {a missing value of the first route of a deck fails naming that route only} -setup {
    set source [file join $::test::glitch::root grouped]
    ::test::glitch::pulse_run $source route_test route_long
    set folder [file join $::test::glitch::root bad grouped_missing]
    file delete -force $folder
    file mkdir $folder
    set text [::test::glitch::read_text [file join $source ngspice.log]]
    set channel [open [file join $folder ngspice.log] w]
    puts -nonewline $channel [regsub -line {^hw_s_low_1 = .*$} $text {}]
    close $channel
} -body {
    wuxcor::glitch::deck_values $folder {route_test route_long} "the test pulse run"
} -returnCodes error -match glob -result {the test pulse run over route_test: *grouped_missing/ngspice.log: no value printed for hw_s_low_1}

test grouped-failed-run {a log that ngspice cut short names every route of its deck} -setup {
    set folder [file join $::test::glitch::root bad grouped_failed]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder ngspice.log] w]
    puts $channel "doAnalyses: TRAN:  Timestep too small; time = 5.01e-10, timestep = 1.25e-22: trouble with node \"pin_s_2\""
    close $channel
} -body {
    wuxcor::glitch::deck_values $folder {route_test route_long} "the test pulse run"
} -returnCodes error -match glob -result {the test pulse run over route_test, route_long: *ngspice reported: doAnalyses:*}

# ------------------------------------------------------------------------
# Noise current: equation 6 against the quadrature of equation 4
# ------------------------------------------------------------------------

test noise-above {just above V_T and well above it, equation 6 agrees with the quadrature within 0.1 %} -body {
    set results {}
    foreach amplitude {0.7707 1.2} {
        set noise [wuxcor::glitch::noise_current $amplitude 0.77 100e-12]
        lappend results [expr {[dict get $noise closed] > 0}] \
            [::test::glitch::within [dict get $noise quadrature] [dict get $noise closed] 1e-3]
    }
    set results
} -result {1 ok 1 ok}

test noise-hand {equation 6 by hand: tau*(A - V_T*(1 + ln(A/V_T))) at A = 2 V_T} -body {
    set noise [wuxcor::glitch::noise_current 1.4 0.7 100e-12]
    ::test::glitch::within [dict get $noise closed] [expr {100e-12 * (1.4 - 0.7 * (1 + log(2)))}] 1e-9
} -result ok

test noise-below {just below V_T and at it the noise current is zero} -body {
    list [dict get [wuxcor::glitch::noise_current 0.7693 0.77 100e-12] closed] \
        [dict get [wuxcor::glitch::noise_current 0.77 0.77 100e-12] closed]
} -result {0.0 0.0}

test noise-disagree {a quadrature that misses equation 6 stops the command} -setup {
    set saved $wuxcor::glitch::intervals
    set wuxcor::glitch::intervals 2
} -body {
    wuxcor::glitch::noise_current 1.8 0.2 100e-12
} -cleanup {
    set wuxcor::glitch::intervals $saved
} -returnCodes error -match glob -result {equation 6 gives * V*ns and the quadrature of equation 4 * V*ns}

# ------------------------------------------------------------------------
# Peak bound and the largest share
# ------------------------------------------------------------------------

proc ::test::glitch::share {value} {
    dict create pin csb0 route L50_S0.14 level low run step peak [expr {0.8 * $value}] bound 0.8 share $value
}

test bound-just-past {a peak just past its bound fails} -body {
    wuxcor::glitch::check_bound [::test::glitch::share 1.0001]
} -returnCodes error -result {the step run of csb0, L50_S0.14 held low, peaked at 0.8001 V, 1.0001 of its bound 0.8000 V}

test bound-just-inside {a peak just inside its bound passes} -body {
    wuxcor::glitch::check_bound [::test::glitch::share 0.9999]
} -result ok

test largest-both-orders {the largest share is found in either order} -body {
    set a [dict create route a share 0.93]
    set b [dict create route b share 0.97]
    list [dict get [wuxcor::glitch::largest [list $a $b] share] route] \
        [dict get [wuxcor::glitch::largest [list $b $a] share] route]
} -result {b b}

test bound-formula {the bound is Vdd*Cc/(Cc + Cg + Cq + Cd) by hand} -body {
    ::test::glitch::within [wuxcor::glitch::peak_bound 20e-15 15e-15 5e-15 1e-15 1.8] [expr {1.8 * 20 / 41.0}] 1e-12
} -result ok

# ------------------------------------------------------------------------
# Swing capacitance: a table whose values all differ, off the grid and in the last interval
# ------------------------------------------------------------------------

test swing-linear-exact {C(v) = 2 + 3v on a grid: the mean over 0.25 to 1.7 V is 2 + 3*(0.25+1.7)/2} -body {
    set table {0 2.0 0.5 3.5 1.0 5.0 1.5 6.5 1.8 7.4}
    ::test::glitch::within [wuxcor::glitch::swing_capacitance $table 0.25 1.7] [expr {2 + 3 * 0.975}] 1e-12
} -result ok

test swing-last-interval {a swing inside the last interval of a table of unequal steps, both ways} -body {
    set table {0 1.0 0.5 4.0 1.0 2.0 1.5 3.0 1.8 6.0}
    # C = 3 + 10*(v - 1.5) on the last interval: mean over 1.6 to 1.7 is C(1.65) = 4.5
    list [::test::glitch::within [wuxcor::glitch::swing_capacitance $table 1.6 1.7] 4.5 1e-12] \
        [::test::glitch::within [wuxcor::glitch::swing_capacitance $table 1.7 1.6] 4.5 1e-12]
} -result {ok ok}

test swing-refused {a level outside the table is refused, never extrapolated} -body {
    wuxcor::glitch::swing_capacitance {0 1.0 1.8 2.0} 0 1.9
} -returnCodes error -result {level 1.9 V is outside the swing table's 0 to 1.8 V}

# ------------------------------------------------------------------------
# Design review R26's case at ss: the 50 um route at 0.14 um, ideal step, held low
# ------------------------------------------------------------------------

test r26-ss {csb0 over L50_S0.14 at ss: every peak within the bound that counts the pin by its charge} -body {
    set folder [file join $::test::glitch::root r26]
    wuxcor::route::run [dict create victim din0\[3\] layer met2 aggressor sky130_fd_sc_hd__clkbuf_8 \
        length 50 spacing 0.14 routes "" corner ss macro sky130_sram_1kbyte_1rw1r_32x256_8 \
        work [file join $folder work] out [file join $folder routes] path [wuxcor::path build bench] \
        stages [wuxcor::path build stages] liberty "" jobs 0]
    set result [wuxcor::glitch::run [dict create pin csb0 length 50 spacing 0.14 routes "" corner ss \
        macro sky130_sram_1kbyte_1rw1r_32x256_8 aggressor sky130_fd_sc_hd__clkbuf_8 work [file join $folder work] \
        route_dir [file join $folder routes] stages [wuxcor::path build stages] path [wuxcor::path build bench] \
        stage "" models "" report "" jobs 0]]
    set row [lindex [dict get $result rows] 0]
    list [dict get $row level] [expr {[dict get $row s share] <= 1}] [wuxcor::glitch::check_bound [dict get $result worst]]
} -result {low 1 ok}

# A deck of two routes at ss, one of them with an open victim wire whose pulse never falls
# back through half height: the command fails naming that route. The edges and static
# runs of r26-ss are reused.
test grouped-command-open {a route whose measure fails in a shared deck fails the command, named} -setup {
    set saved_settings [list $wuxcor::route::grids $wuxcor::glitch::group_size]
    set folder [file join $::test::glitch::root r26]
    set routes [file join $::test::glitch::root grouped_open routes]
    file delete -force $routes
    wuxcor::route::run [dict create victim din0\[3\] layer met2 aggressor sky130_fd_sc_hd__clkbuf_8 \
        length 50 spacing 0.14 routes "" corner ss macro sky130_sram_1kbyte_1rw1r_32x256_8 \
        work [file join $folder work] out [file join $folder routes] path [wuxcor::path build bench] \
        stages [wuxcor::path build stages] liberty "" jobs 0]
    foreach {name source} [list L50_S0.14 [file join $folder routes ss L50_S0.14 route.sp] \
                               L50_S0.28 [file join $::test::glitch::cases open_route.sp]] {
        file mkdir [file join $routes ss $name]
        file copy -force $source [file join $routes ss $name route.sp]
    }
    set wuxcor::route::grids {training {lengths {50} spacings {0.14 0.28}}}
    set wuxcor::glitch::group_size 2
} -body {
    set code [catch {wuxcor::glitch::run [dict create pin csb0 length "" spacing "" routes training corner ss \
        macro sky130_sram_1kbyte_1rw1r_32x256_8 aggressor sky130_fd_sc_hd__clkbuf_8 work [file join $folder work] \
        route_dir $routes stages [wuxcor::path build stages] path [wuxcor::path build bench] \
        stage "" models "" report "" jobs 0]} message]
    list $code [string match "the pulse run of csb0 over L50_S0.28: *L50_S0.14_to_L50_S0.28/ngspice.log: *_s_low_2*" $message]
} -cleanup {
    lassign $saved_settings wuxcor::route::grids wuxcor::glitch::group_size
} -result {1 1}

# ------------------------------------------------------------------------
# Bad input: one line naming the input, earlier run folders left as they were
# ------------------------------------------------------------------------

proc ::test::glitch::options {args} {
    variable root
    dict merge [dict create pin csb0 length 50 spacing 0.14 routes "" corner tt \
        macro sky130_sram_1kbyte_1rw1r_32x256_8 aggressor sky130_fd_sc_hd__clkbuf_8 work [file join $root bad work] \
        route_dir [file join $root bad routes] stages [wuxcor::path build stages] path [wuxcor::path build bench] \
        stage "" models "" report "" jobs 0] $args
}

test bad-route-missing {a missing route subcircuit names its file and leaves earlier runs} -setup {
    set marker [::test::glitch::marker [file join $::test::glitch::root bad work tt glitch csb0 L50_S0.14]]
    file delete -force [file join $::test::glitch::root bad routes]
} -body {
    set code [catch {wuxcor::glitch::run [::test::glitch::options]} message]
    list $code [string match "*bad/routes/tt/L50_S0.14/route.sp not found*" $message] [file exists $marker] \
        [llength [split $message \n]]
} -result {1 1 1 1}

test bad-route-garbled {a garbled route subcircuit names its line and leaves earlier runs} -setup {
    set marker [::test::glitch::marker [file join $::test::glitch::root bad work tt glitch csb0 L50_S0.14]]
    set folder [file join $::test::glitch::root bad routes tt L50_S0.14]
    file mkdir $folder
    file copy -force [file join $::test::glitch::cases garbled_route.sp] [file join $folder route.sp]
} -body {
    set code [catch {wuxcor::glitch::run [::test::glitch::options]} message]
    list $code [string match "*route.sp:4: garbled capacitor line: Cvictim_0 victim_out VSS" $message] \
        [file exists $marker] [::test::glitch::read_text $marker]
} -result [list 1 1 1 "earlier result\n"]

test bad-pin {a pin the macro does not have is refused with the valid ones} -body {
    wuxcor::glitch::run [::test::glitch::options pin nopin]
} -returnCodes error -match glob -result {*nopin*}

test bad-ngspice {ngspice off PATH stops before any run folder is touched} -setup {
    set marker [::test::glitch::marker [file join $::test::glitch::root bad work tt glitch csb0 L50_S0.14]]
    set saved $::env(PATH)
    file mkdir [file join $::test::glitch::root empty_path]
    set ::env(PATH) [file join $::test::glitch::root empty_path]
    array unset ::auto_execs
} -body {
    set code [catch {wuxcor::glitch::run [::test::glitch::options]} message]
    list $code [string match "*ngspice*" $message] [file exists $marker]
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -result {1 1 1}

test bad-no-value {a run that prints no value for a measure names the log} -setup {
    set folder [file join $::test::glitch::root bad novalue]
    file mkdir $folder
    set channel [open [file join $folder ngspice.log] w]
    puts $channel "peak_s_low = 0.5\nNo. of Data Rows : 100"
    close $channel
} -body {
    wuxcor::ngspice::results $folder [wuxcor::glitch::pulse_names]
} -returnCodes error -match glob -result {*novalue/ngspice.log: no value printed for at_s_low}

test bad-pin-gates {a stage netlist that names no pin gates is refused} -setup {
    set path [file join $::test::glitch::root bad nogates.sp]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "* a stage without its header\n.subckt test_stage D CLK Q VDD VSS PROBE\n.ends test_stage"
    close $channel
} -body {
    wuxcor::glitch::pin_devices $path test_stage
} -returnCodes error -match glob -result {*nogates.sp: no 'Pin gates:' line in the header of test_stage}

test pin-gates-included {the pin gates are found through a file that includes the stage netlist, as signoff hands it} -setup {
    set path [file join $::test::glitch::root included.sp]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "* The cells of a bench\n.include \"[file join $::test::glitch::cases stage.sp]\""
    close $channel
} -body {
    set devices [wuxcor::glitch::pin_devices $path test_stage]
    list [dict get $devices nmos] [dict get $devices pmos]
} -result {{@m.xstage.xff.x1009.msky130_fd_pr__nfet_01v8[vth]} {@m.xstage.xff.x1010.msky130_fd_pr__pfet_01v8[vth]}}

# ------------------------------------------------------------------------
# Route verdict against a curve
# ------------------------------------------------------------------------

namespace eval ::test::glitch {
    # two immune widths, then points whose heights all differ
    variable curve [dict create rows [list \
        [dict create kind immune width 40e-12] [dict create kind immune width 51.6e-12] \
        [dict create kind point width 66.6e-12 amplitude 1.7] [dict create kind point width 85.9e-12 amplitude 1.5] \
        [dict create kind point width 110.8e-12 amplitude 1.4]]]
}

test verdict-margin-inside {a peak just below the curve keeps a margin of +0.1 mV} -body {
    set judged [wuxcor::glitch::verdict $::test::glitch::curve 1.4999 85.9e-12]
    format "%s %+.1f" [dict get $judged verdict] [expr {[dict get $judged margin] * 1e3}]
} -result {judged +0.1}

test verdict-margin-past {a peak just above the curve has a margin of -0.1 mV} -body {
    set judged [wuxcor::glitch::verdict $::test::glitch::curve 1.5001 85.9e-12]
    format "%s %+.1f" [dict get $judged verdict] [expr {[dict get $judged margin] * 1e3}]
} -result {judged -0.1}

test verdict-between {between two points the curve is interpolated in width by hand} -body {
    set judged [wuxcor::glitch::verdict $::test::glitch::curve 1.0 98.35e-12]
    expr {abs([dict get $judged against] - 1.45) < 1e-9}
} -result 1

test verdict-narrow-immune {a pulse no wider than the widest immune width is immune} -body {
    dict get [wuxcor::glitch::verdict $::test::glitch::curve 1.79 51.6e-12] verdict
} -result immune

test verdict-narrow-judged {a pulse between the widest immune width and w1 is judged at w1} -body {
    set judged [wuxcor::glitch::verdict $::test::glitch::curve 1.6 60e-12]
    list [dict get $judged verdict] [dict get $judged against] [dict get $judged at]
} -result {judged 1.7 66.6e-12}

test verdict-wide-refused {a pulse wider than the curve is refused, never extrapolated} -body {
    wuxcor::glitch::verdict $::test::glitch::curve 0.5 200e-12
} -returnCodes error -match glob -result {width 200 ps is outside the noise table's*}

# Sweep waveforms of a rising victim, threshold 0.9 V, settled band 0.18 V from 1.8 V
test kick-none {a victim that crosses once has no kick} -body {
    wuxcor::glitch::sweep_kick {0 0 1e-9 1.8 2e-9 1.7 3e-9 1.8} rise 1.8 0.9 wave
} -result {}

test kick-after-settling {a kick after settling is a glitch, its peak and half-height width by hand} -body {
    # settles at 1.8 V by 1 ns, last within the band at 2 ns, dips 1.2 V at 2.5 ns, back at 3 ns
    set kick [wuxcor::glitch::sweep_kick {0 0 1e-9 1.8 2e-9 1.8 2.5e-9 0.6 3e-9 1.8 4e-9 1.8} rise 1.8 0.9 wave]
    list [dict get $kick kind] [format %.4f [dict get $kick peak]] [format %.1f [expr {[dict get $kick width] * 1e12}]]
} -result {glitch 1.2000 500.0}

test kick-in-transition {a kick before the victim settles is a push-out} -body {
    dict get [wuxcor::glitch::sweep_kick {0 0 1e-9 1.2 1.5e-9 0.6 2.5e-9 1.8 4e-9 1.8} rise 1.8 0.9 wave] kind
} -result pushout

test verdict-least-both-orders {the least margin is found in either order} -body {
    set a [dict create route a margin 0.02]
    set b [dict create route b margin -0.01]
    list [dict get [wuxcor::immunity::least [list $a $b] margin] route] [dict get [wuxcor::immunity::least [list $b $a] margin] route]
} -result {b b}

cleanupTests
