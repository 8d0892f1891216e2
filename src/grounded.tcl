# ------------------------------------------------------------------------
# grounded.tcl   grounded coupling, matched factor and method error
# ------------------------------------------------------------------------

namespace eval wuxcor::delay {
    variable matched_steps 12
}

# Least grounded factor a route holds: below -Cg/C12 at any victim node that node would
# carry a negative capacitance and the run grows without bound, so 90 % of the least
# node's ratio is the floor.
proc wuxcor::delay::least_factor {path} {
    set ground [dict create]
    set coupling [dict create]
    foreach capacitor [lindex [route_capacitors $path] 1] {
        lassign $capacitor name first second value
        set pair [coupling_pair $first $second]
        if {[llength $pair]} {
            add_to coupling [lindex $pair 0] $value
        } elseif {[string match victim* $first]} {
            add_to ground $first $value
        }
    }
    set ratios {}
    dict for {node value} $coupling {
        if {$value > 0} {
            lappend ratios [expr {([dict exists $ground $node] ? [dict get $ground $node] : 0.0) / $value}]
        }
    }
    if {![llength $ratios]} {
        error "$path: no coupling capacitance"
    }
    return [expr {-0.9 * [tcl::mathfunc::min {*}$ratios]}]
}

proc wuxcor::delay::add_to {name key value} {
    upvar 1 $name sums
    if {[dict exists $sums $key]} {
        set value [expr {[dict get $sums $key] + $value}]
    }
    dict set sums $key $value
}

# The grounded session of every row: targets are the coupled delays, brackets alpha +- 1.5
# above the route's least factor.
proc wuxcor::delay::matched_rows {rows modes header vdd root fields jobs} {
    set folders {}
    set plans {}
    foreach row $rows {
        set setting [dict get $row setting]
        set floor [least_factor [dict get $setting file]]
        set targets [dict create]
        foreach mode $modes {
            set alpha [dict get $row alphas $mode]
            dict set targets $mode [list [dict get $row values delay_$mode] [expr {max($alpha, $floor)}] \
                                        [expr {max($alpha - 1.5, $floor)}] [expr {$alpha + 1.5}]]
        }
        dict set row floor $floor
        set folder [file join $root [dict get $row route] [dict get $row edge]_matched]
        set route [file join $folder route.sp]
        set cell [grounded_route [dict get $setting file] $route]
        set circuit [dict get $setting circuit]
        set held [driver_level $circuit [expr {[dict get $row edge] eq "rise" ? 0.0 : $vdd}] $vdd]
        set runs [matched_runs $circuit $header $vdd $targets [dict get $setting stop]]
        set deck [wuxcor::ngspice::render grounded.sp [dict merge $fields [dict create \
            TITLE "grounded coupling, [dict get $row route], victim [dict get $row edge]" \
            ROUTE [file normalize $route] ROUTE_CELL $cell EDGE [edge_text [dict get $setting recorded]] \
            AGGRESSOR_SOURCE [aggressor_source push $held $held] RUNS [join $runs \n]]]]
        if {![wuxcor::ngspice::finished $folder $deck [matched_names $modes]]} {
            # the route copy lives in the run folder, so write it again after the folder is made
            wuxcor::ngspice::prepare $folder $deck
            grounded_route [dict get $setting file] $route
            wuxcor::ngspice::stamp $folder $deck
            lappend folders $folder
        }
        lappend plans [list $folder $targets $floor]
    }
    if {[llength $folders]} {
        wuxcor::ngspice::run_all $folders [file join $root matched.jobs] $jobs
    }
    set found {}
    foreach row $rows plan $plans {
        lassign $plan folder targets floor
        set values [wuxcor::ngspice::results $folder [matched_names $modes]]
        dict set row floor $floor
        foreach mode $modes {
            set coupled [dict get $row values delay_$mode]
            set grounded [dict get $values at_alpha_$mode]
            dict set row grounded $mode $grounded
            dict set row error $mode [expr {($grounded - $coupled) / abs($coupled)}]
            if {[dict get $row alphas $mode] < $floor} {
                dict set row judged $mode [format "alpha below %.3f, which the grounded network cannot hold" $floor]
            } else {
                dict set row judged $mode [judge $coupled $grounded]
            }
            dict set row matched $mode [matched_value $values $mode [dict get $targets $mode] $folder]
        }
        lappend found $row
    }
    return $found
}

# A route subcircuit with each coupling capacitor C replaced by kfac*C to ground at its
# victim node, as STA's coupling reduction does; written beside the run that uses it.
proc wuxcor::delay::grounded_route {path target} {
    set lines {}
    set cell ""
    foreach entry [wuxcor::spice::lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set cell [lindex $words 1]_grounded
            set words [lreplace $words 1 1 $cell]
            set ports [lrange $words 2 end]
            set ground [lindex $ports end]
            lappend lines [join $words]
            continue
        }
        if {[string match -nocase c* [lindex $words 0]]} {
            lassign $words name first second value
            if {[llength $words] != 4 || ![string is double -strict $value]} {
                error "$path:$number: garbled capacitor line: $line"
            }
            # The aggressor side keeps its plain capacitance: only the victim's delay is
            # matched, and a negative capacitance there made the aggressor's run unstable.
            set pair [coupling_pair $first $second]
            if {[llength $pair]} {
                lassign $pair victim aggressor
                lappend lines [format "%s_victim %s %s 'kfac*%s'" $name $victim $ground $value]
                lappend lines [format "%s_aggressor %s %s %s" $name $aggressor $ground $value]
                continue
            }
        }
        if {[string match {.ends*} [string tolower [lindex $words 0]]]} {
            lappend lines ".ends $cell"
            continue
        }
        lappend lines $line
    }
    if {$cell eq ""} {
        error "$path: no subcircuit"
    }
    # written only when it changes, so that a finished run that includes it stays reusable
    set text "* $cell: coupling of [file tail [file dirname $path]] grounded, scaled by kfac\n[join $lines \n]\n"
    if {[file readable $target]} {
        set channel [open $target]
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            return $cell
        }
    }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $cell
}

# Control lines that match each target delay with a grounded factor. For each tag, the run
# at the tag's alpha gives the method's error, both ends of the bracket are run, and a
# fixed count of bisection steps follows only where the ends hold the target.
proc wuxcor::delay::matched_runs {circuit header vdd targets stop {steps ""}} {
    variable matched_steps
    if {$steps eq ""} {
        set steps $matched_steps
    }
    set edge [dict get $circuit edge]
    set step [expr {$stop / 2000.0}]
    set tran [format "tran %.6gn %.6gn 0 %.6gn" [expr {$step * 1e9}] [expr {$stop * 1e9}] [expr {$step * 1e9}]]
    set in_level [expr {[dict get $header input_threshold_pct_[dict get $circuit input_edge]] / 100.0 * $vdd}]
    set out_level [expr {[dict get $header output_threshold_pct_$edge] / 100.0 * $vdd}]
    set trial [list reset $tran \
        [format "meas tran t_in when v(%s)=%.6g cross=1" [dict get $circuit drive] $in_level] \
        [format "meas tran t_pin when v(%s)=%.6g cross=last" [dict get $circuit pin] $out_level] \
        "let found = t_pin - t_in"]

    set lines {}
    foreach name {found low high low_delay high_delay middle count} {
        lappend lines "let $name = 0"
    }
    dict for {tag target} $targets {
        lassign $target delay alpha low high
        foreach name [list at_alpha_$tag low_delay_$tag high_delay_$tag matched_$tag held_$tag] {
            lappend lines "let $name = 0"
        }
    }
    dict for {tag target} $targets {
        lassign $target delay alpha low high
        lappend lines [format "alterparam kfac=%.9g" $alpha] {*}$trial "let at_alpha_$tag = found"
        lappend lines [format "alterparam kfac=%.9g" $low] {*}$trial "let low_delay = found" "let low_delay_$tag = found"
        lappend lines [format "alterparam kfac=%.9g" $high] {*}$trial "let high_delay = found" "let high_delay_$tag = found"
        lappend lines [format "let held_%s = ((low_delay - %.9g) * (high_delay - %.9g)) le 0" $tag $delay $delay]
        lappend lines [format "let low = %.9g" $low] [format "let high = %.9g" $high] "let count = 0"
        lappend lines "if held_$tag gt 0.5" "while count lt $steps" "let middle = (low + high) / 2" \
            "alterparam kfac = \$&middle" {*}$trial
        lappend lines [format "if ((found - %.9g) * (low_delay - %.9g)) gt 0" $delay $delay] \
            "let low = middle" "let low_delay = found" "else" "let high = middle" "let high_delay = found" "end"
        lappend lines "let count = count + 1" "end" "end"
        lappend lines "let matched_$tag = (low + high) / 2"
        lappend lines "print at_alpha_$tag low_delay_$tag high_delay_$tag held_$tag matched_$tag"
    }
    return $lines
}

proc wuxcor::delay::matched_names {tags} {
    set names {}
    foreach tag $tags {
        lappend names at_alpha_$tag low_delay_$tag high_delay_$tag held_$tag matched_$tag
    }
    return $names
}

# Matched factor of one tag, or the failed point with both bracket delays.
proc wuxcor::delay::matched_value {values tag target folder} {
    lassign $target delay alpha low high
    if {[dict get $values held_$tag] < 0.5} {
        return [list failed [format "bracket %.3g to %.3g does not hold the coupled delay %.4g ps: %.4g and %.4g ps (%s)" \
            $low $high [expr {$delay * 1e12}] [expr {[dict get $values low_delay_$tag] * 1e12}] \
            [expr {[dict get $values high_delay_$tag] * 1e12}] $folder]]
    }
    return [list ok [dict get $values matched_$tag]]
}

# Grounded delay at alpha against the coupled delay, within 5 % or 2 ps: ok, or the miss.
proc wuxcor::delay::judge {coupled grounded {bound 0.05} {floor 2e-12}} {
    set difference [expr {$grounded - $coupled}]
    if {abs($difference) <= max($bound * abs($coupled), $floor)} {
        return ok
    }
    return [format "%.2f %% (%.2f ps)" [expr {100 * $difference / abs($coupled)}] [expr {$difference * 1e12}]]
}
