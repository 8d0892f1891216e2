# ------------------------------------------------------------------------
# sweep.tcl   placement sweep of the opposite aggressor
# ------------------------------------------------------------------------

namespace eval wuxcor::delay {
    # Offsets x = (t_a50 - t50) / T of the opposite aggressor's pin-end crossing from the
    # victim's quiet crossing, in units of the victim's full quiet transition T
    variable sweep_offsets {-0.5 -0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
                            1.1 1.2 1.3 1.4 1.5}
}

# Control lines of a sweep session: the quiet run, the opposite aggressor with the equal
# ramp alone, then one run per offset with the pin waveform written to the run folder.
proc wuxcor::delay::sweep_runs {circuit header vdd stop folder} {
    variable sweep_offsets
    set lines [quiet_run $circuit $header $vdd $stop]
    lappend lines {*}[aggressor_alone $circuit $header $vdd $stop opposite 1.0]
    set index 0
    foreach offset $sweep_offsets {
        lappend lines {*}[placed_run $circuit $header $vdd $stop sweep$index opposite 1.0 offset $offset]
        lappend lines "wrdata [file join [file normalize $folder] sweep$index.txt] v([dict get $circuit pin])"
        incr index
    }
    lappend lines "print widened"
    return $lines
}

proc wuxcor::delay::sweep_names {} {
    variable sweep_offsets
    set names {}
    for {set index 0} {$index < [llength $sweep_offsets]} {incr index} {
        lappend names delay_sweep$index placed_sweep$index
    }
    return $names
}

# Time at which a victim that has crossed its threshold and settled within the logic level
# of its new rail crosses the threshold again, or nothing. A crossing back before it
# settles is a delay, not a flip.
proc wuxcor::delay::recrossing {samples edge threshold settled} {
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set state before
    foreach {time value} $samples {
        set past [expr {$sign * ($value - $threshold)}]
        switch -- $state {
            before {
                if {$past >= 0} {
                    set state crossed
                }
            }
            crossed {
                if {$sign * ($value - $settled) >= 0} {
                    set state settled
                }
            }
            settled {
                if {$past < 0} {
                    return $time
                }
            }
        }
    }
    return ""
}

# Sweep sessions for the rows whose route lies on the named grid; each row gains a sweep
# list of {offset delay placed recrossing}.
proc wuxcor::delay::sweep_rows {rows grid header vdd root jobs} {
    variable sweep_offsets
    if {![dict exists $wuxcor::route::grids $grid]} {
        error "unknown sweep grid '$grid' (known: none, [join [dict keys $wuxcor::route::grids] {, }])"
    }
    set folders {}
    set plans {}
    foreach row $rows {
        if {[grid_of [dict get $row length] [dict get $row spacing]] ne $grid} {
            lappend plans {}
            continue
        }
        set setting [dict get $row setting]
        set folder [file join $root [dict get $row route] [dict get $row edge]_sweep]
        set runs [sweep_runs [dict get $setting circuit] $header $vdd [dict get $setting stop] $folder]
        set deck [wuxcor::ngspice::render coupled.sp [dict merge [dict get $setting fields] [dict create \
            TITLE "placement sweep, [dict get $row route], victim [dict get $row edge]" RUNS [join $runs \n]]]]
        set complete [wuxcor::ngspice::finished $folder $deck [sweep_names]]
        for {set index 0} {$complete && $index < [llength $sweep_offsets]} {incr index} {
            set complete [file readable [file join $folder sweep$index.txt]]
        }
        if {!$complete} {
            lappend folders [wuxcor::ngspice::prepare $folder $deck]
        }
        lappend plans $folder
    }
    if {[llength $folders]} {
        wuxcor::ngspice::run_all $folders [file join $root sweep.jobs] $jobs
    }

    set found {}
    foreach row $rows folder $plans {
        if {$folder ne ""} {
            set edge [dict get $row edge]
            set threshold [expr {[dict get $header output_threshold_pct_$edge] / 100.0 * $vdd}]
            set settled [expr {$edge eq "rise" ? $wuxcor::characterize::logic_high * $vdd \
                                              : $wuxcor::characterize::logic_low * $vdd}]
            set values [wuxcor::ngspice::results $folder [sweep_names]]
            set sweep {}
            set index 0
            foreach offset $sweep_offsets {
                set samples [read_samples [file join $folder sweep$index.txt]]
                lappend sweep [list $offset [dict get $values delay_sweep$index] [dict get $values placed_sweep$index] \
                                   [recrossing $samples $edge $threshold $settled]]
                incr index
            }
            dict set row sweep $sweep
        }
        lappend found $row
    }
    return $found
}

# Largest delay over the offsets whose victim does not cross again, as {offset delay}.
proc wuxcor::delay::sweep_worst {sweep} {
    set worst ""
    foreach point $sweep {
        lassign $point offset delay placed again
        if {$again eq "" && ($worst eq "" || $delay > [lindex $worst 1])} {
            set worst [list $offset $delay]
        }
    }
    return $worst
}
