# ------------------------------------------------------------------------
# delay_report.tcl   report of the Miller-factor method error
# ------------------------------------------------------------------------

proc wuxcor::delay::grid_of {length spacing} {
    foreach {name grid} $wuxcor::route::grids {
        if {[lsearch -real [dict get $grid lengths] $length] >= 0 && [lsearch -real [dict get $grid spacings] $spacing] >= 0} {
            return $name
        }
    }
    return other
}

# Share of the 5 % or 2 ps bound that an error uses, for ordering points.
proc wuxcor::delay::bound_share {coupled grounded} {
    return [expr {abs($grounded - $coupled) / max(0.05 * abs($coupled), 2e-12)}]
}

# Row of one set whose error in one mode takes the largest share of the bound, as
# {share row}; empty when the set has no row.
proc wuxcor::delay::worst_point {rows mode set} {
    set worst ""
    foreach row $rows {
        if {[grid_of [dict get $row length] [dict get $row spacing]] ne $set} {
            continue
        }
        set share [bound_share [dict get $row values delay_$mode] [dict get $row grounded $mode]]
        if {$worst eq "" || $share > [lindex $worst 0]} {
            set worst [list $share $row]
        }
    }
    return $worst
}

proc wuxcor::delay::histogram_bin {row mode} {
    if {[string match "alpha below*" [dict get $row judged $mode]]} {
        return "not held"
    }
    set percent [expr {100 * abs([dict get $row error $mode])}]
    foreach edge {1 2 5 10 20 50} {
        if {$percent < $edge} {
            return "< $edge %"
        }
    }
    return ">= 50 %"
}

# Sweep section of the report: the largest delay of each swept route and edge, and every
# offset at which the victim crosses again after it settled.
proc wuxcor::delay::sweep_lines {rows} {
    set swept [lmap row $rows {expr {[dict exists $row sweep] ? $row : [continue]}}]
    if {![llength $swept]} {
        return {}
    }
    set lines [list "" "Placement sweep of the opposite aggressor (equal ramp): its pin-end crossing at t50 + x T," \
        "x from [lindex $wuxcor::delay::sweep_offsets 0] to [lindex $wuxcor::delay::sweep_offsets end],\
         T the victim's full quiet transition. The largest delay is over offsets without a second crossing." ""]
    lappend lines [format "%-12s %-4s %10s %6s %10s  %s" Route Edge "Late ps" x "Largest ps" "Crosses again after settling at x"]
    set failures {}
    foreach row $swept {
        set worst [sweep_worst [dict get $row sweep]]
        set again [lmap point [dict get $row sweep] {expr {[lindex $point 3] ne "" ? [lindex $point 0] : [continue]}}]
        if {[llength $again]} {
            lappend failures "[dict get $row route] [dict get $row edge]"
        }
        set late [expr {[dict exists $row values delay_late] ? [format %.2f [expr {[dict get $row values delay_late] * 1e12}]] : "-"}]
        lappend lines [format "%-12s %-4s %10s %6s %10s  %s" [dict get $row route] [dict get $row edge] $late \
            [expr {$worst eq "" ? "-" : [lindex $worst 0]}] \
            [expr {$worst eq "" ? "-" : [format %.2f [expr {[lindex $worst 1] * 1e12}]]}] \
            [expr {[llength $again] ? [join $again {, }] : "none"}]]
    }
    lappend lines "" "Noise failures handed to glitch (the victim flips again): [expr {[llength $failures] ? [join $failures {, }] : "none"}]"
    return $lines
}

proc wuxcor::delay::report_lines {result command} {
    set modes [dict get $result modes]
    set lines [list "Method error of the charge-based Miller factor, [dict get $result net] at [dict get $result corner]" "" \
        "Command: $command" \
        "Each point: the coupled stage in ngspice, then the same stage with every coupling capacitor" \
        "grounded at its victim node and scaled by alpha, as STA's reduction does. Error is the grounded" \
        "delay against the coupled one, judged against 5 % or 2 ps, whichever is larger. The delay-matched" \
        "factor k is the scale that gives the coupled delay, bisected in $wuxcor::delay::matched_steps steps." \
        "Aggressor and victim slews are at the pin end of their wires. Placed is where the aggressor's" \
        "edge landed in the coupled run against its target on the victim's quiet t50 (the target is set" \
        "from the aggressor's run alone, so the victim's own coupling moves it)." ""]

    # every point
    lappend lines [format "%-12s %-8s %-4s %-8s %8s %8s %10s %10s %8s %8s %9s %9s %9s  %s" Route Set Edge Mode \
        Alpha k "Coupled ps" "Ground ps" "Error %" "Error ps" "Victim ps" "Aggr. ps" "Placed ps" Judged]
    set rows [dict get $result rows]
    foreach row $rows {
        set values [dict get $row values]
        set set [grid_of [dict get $row length] [dict get $row spacing]]
        foreach mode $modes {
            lassign [dict get $row matched $mode] status k
            set k [expr {$status eq "ok" ? [format %.3f $k] : "failed"}]
            lassign [dict get $wuxcor::delay::placements $mode] relation ratio
            set aggressor "-"
            if {$relation ne "quiet"} {
                set aggressor [format %.1f [expr {[dict get $values aggressor_slew_[string map {. p} ${relation}_$ratio]] * 1e12}]]
            }
            set coupled [dict get $values delay_$mode]
            set grounded [dict get $row grounded $mode]
            set judged [dict get $row judged $mode]
            lappend lines [format "%-12s %-8s %-4s %-8s %8.3f %8s %10.2f %10.2f %8.2f %8.2f %9.1f %9s %9.1f  %s" \
                [dict get $row route] $set [dict get $row edge] $mode [dict get $row alphas $mode] $k \
                [expr {$coupled * 1e12}] [expr {$grounded * 1e12}] [expr {100 * [dict get $row error $mode]}] \
                [expr {($grounded - $coupled) * 1e12}] [expr {[dict get $values slew_$mode] * 1e12}] $aggressor \
                [expr {[dict get $values placed_$mode] * 1e12}] [expr {$judged eq "ok" ? "ok" : "miss"}]]
        }
    }

    # worst per mode and set
    lappend lines "" "Worst error per mode, as a share of the bound (1.00 is the bound):" ""
    lappend lines [format "%-8s %-8s %8s %8s %9s  %s" Mode Set Share "Error %" "Error ps" "Route, edge"]
    foreach set {unseen training other} {
        foreach mode $modes {
            set worst [worst_point $rows $mode $set]
            if {$worst eq ""} {
                continue
            }
            lassign $worst share row
            set coupled [dict get $row values delay_$mode]
            set grounded [dict get $row grounded $mode]
            lappend lines [format "%-8s %-8s %8.2f %8.2f %9.2f  %s %s" $mode $set $share \
                [expr {100 * [dict get $row error $mode]}] [expr {($grounded - $coupled) * 1e12}] \
                [dict get $row route] [dict get $row edge]]
        }
    }

    # histogram by mode
    set bins {"< 1 %" "< 2 %" "< 5 %" "< 10 %" "< 20 %" "< 50 %" ">= 50 %" "not held"}
    lappend lines "" "Error histogram by mode (all routes, both edges; 'not held': alpha below the least factor a grounded network holds):" ""
    foreach mode $modes {
        set counts [dict create]
        foreach bin $bins {
            dict set counts $bin 0
        }
        foreach row $rows {
            dict incr counts [histogram_bin $row $mode]
        }
        lappend lines $mode
        foreach bin $bins {
            lappend lines [format "  %-9s %4d %s" $bin [dict get $counts $bin] [string repeat # [dict get $counts $bin]]]
        }
    }

    # ordering
    set stepped [lmap row $rows {expr {[dict get $row steps] ? "[dict get $row route] [dict get $row edge]" : [continue]}}]
    lappend lines "" "Routes and edges whose alpha steps down from earliest to latest by more than $wuxcor::delay::resolution:\
        [expr {[llength $stepped] ? [join $stepped {, }] : "none"}]"

    # delay order
    lappend lines "" "Victim delay in ps from earliest to latest, with every step down (information, not a gate):" ""
    lappend lines [format "%-12s %-4s %s  %s" Route Edge [join [lmap mode $modes {format %9s $mode}]] "Steps down"]
    foreach row $rows {
        set steps [lmap step [dict get $row delay_steps] {
            lassign $step from to first second
            format "%s to %s %.2f ps" $from $to [expr {($second - $first) * 1e12}]
        }]
        lappend lines [format "%-12s %-4s %s  %s" [dict get $row route] [dict get $row edge] \
            [join [lmap mode $modes {format %9.2f [expr {[dict get $row values delay_$mode] * 1e12}]}]] \
            [expr {[llength $steps] ? [join $steps {, }] : "none"}]]
    }

    # placement sweep
    lappend lines {*}[sweep_lines $rows]

    # misses and what the delay-matched factor would change
    set misses {}
    foreach row $rows {
        foreach mode $modes {
            if {[dict get $row judged $mode] ne "ok"} {
                lassign [dict get $row matched $mode] status k
                lappend misses [format "%-12s %-8s %-4s %-8s %-40s k %s" [dict get $row route] \
                    [grid_of [dict get $row length] [dict get $row spacing]] [dict get $row edge] $mode \
                    [dict get $row judged $mode] [expr {$status eq "ok" ? [format %.3f $k] : "failed"}]]
            }
        }
    }
    lappend lines "" "Points beyond 5 % or 2 ps: [llength $misses] of [expr {[llength $rows] * [llength $modes]}]" ""
    lappend lines {*}$misses
    lappend lines "" "Delay-matched factor against alpha, by mode:" ""
    lappend lines [format "%-8s %6s %6s %10s %10s %8s" Mode Misses Failed "k-a least" "k-a most" "Matched"]
    foreach mode $modes {
        set count 0
        set failed 0
        set differences {}
        foreach row $rows {
            if {[dict get $row judged $mode] ne "ok"} {
                incr count
            }
            lassign [dict get $row matched $mode] status k
            if {$status eq "ok"} {
                lappend differences [expr {$k - [dict get $row alphas $mode]}]
            } else {
                incr failed
            }
        }
        set least [expr {[llength $differences] ? [format %.3f [tcl::mathfunc::min {*}$differences]] : "-"}]
        set most [expr {[llength $differences] ? [format %.3f [tcl::mathfunc::max {*}$differences]] : "-"}]
        lappend lines [format "%-8s %6d %6d %10s %10s %8d" $mode $count $failed $least $most [llength $differences]]
    }
    lappend lines "" "A matched k meets its point by construction, within one bisection step; a failed one could not" \
        "be bracketed above the least factor. Where a mode misses on many routes, the spread of k - alpha" \
        "above shows how far the factor that the fit carries would have to move."
    return $lines
}
