# ------------------------------------------------------------------------
# delay.tcl   Miller factors of the coupled stage in ngspice
# ------------------------------------------------------------------------

namespace eval wuxcor::delay {
    variable modes {earliest early nominal late latest}

    # Aggressor on the wire at the pin end: edge against the victim's, driver input ramp
    # against the victim driver's, and what is placed on the victim's quiet last threshold
    # crossing t50 (its threshold crossing, or its extrapolated end at the rail)
    #   mode      edge      ramp  placement
    variable placements {
        earliest  {same      0.5   end}
        early     {same      1.0   crossing}
        nominal   {quiet     0     none}
        late      {opposite  1.0   crossing}
        latest    {opposite  0.5   end}
    }

    # Ordering: alpha may step down by this much from one mode to the next and still count
    # as non-decreasing; it is the resolution of the charge measurement
    variable resolution 0.01

    # The victim edge starts this long after time zero, so that an aggressor placed ahead
    # of it still starts after zero
    variable lead_time 1.5e-9

    variable victim_driver sky130_fd_sc_hd__inv_1
    variable sink sky130_fd_sc_hd__inv_1

    # End of the launch-path recording's transient (decks/edge_record.sp)
    variable record_stop 12e-9
}

# ------------------------------------------------------------------------
# Recorded victim driver edges
# ------------------------------------------------------------------------

# nand3_2 edges of the launch path for every command of a work folder at a corner, from one
# recording held under its own lock step.
proc wuxcor::delay::launch_edges {path work corner models} {
    set step [wuxcor::lock::step $work $corner edges]
    return [record_edges $path $wuxcor::bench::launch_name $corner [file join $step nand_y] $models]
}

# Run the launch path once and keep both nand3_2 output edges as PWL points. An earlier
# recording in the folder is reused while its deck, the content of every file that the
# deck reads and its waveform are as they were when it was recorded.
proc wuxcor::delay::record_edges {path cell corner folder models} {
    variable record_stop
    set vdd [dict get [wuxcor::kit::corner $corner] vdd]
    set folder [file normalize $folder]
    set data [file join $folder nand_y.txt]
    set deck [wuxcor::ngspice::render edge_record.sp [dict create TITLE "launch path edges" \
        CORNER_NAME $corner MODELS $models PATH [file normalize $path] CELL $cell RAMP 50p DATA $data]]

    # Inputs are stamped before the run, so a netlist rewritten while ngspice reads it does
    # not match next time and is recorded again.
    set stamps [wuxcor::ngspice::content_stamps $deck $folder]
    if {![recorded $folder $deck $stamps $data]} {
        wuxcor::ngspice::prepare $folder $deck
        wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
    }
    wuxcor::ngspice::results $folder {}
    if {![file readable $data]} {
        error "$folder: ngspice wrote no waveform"
    }
    set samples [read_samples $data]
    set end [lindex $samples end-1]
    if {$end < $record_stop * (1 - 1e-9)} {
        error [format "%s: the waveform ends at %.6g s, before the run's %.6g s" $data $end $record_stop]
    }

    # nand3_2 falls after the clock edge at 5 ns and rises after the one at 9 ns
    set edges [dict create \
        fall [cut_edge $samples 5e-9 9e-9 $vdd $folder] \
        rise [cut_edge $samples 9e-9 $record_stop $vdd $folder]]

    # the stamps go last, once the edges are cut
    set channel [open [file join $folder recorded.txt] w]
    puts $channel [list inputs $stamps waveform [wuxcor::ngspice::digests [list $data]]]
    close $channel
    return $edges
}

# A finished recording of this very deck whose inputs and waveform match their stamps.
proc wuxcor::delay::recorded {folder deck stamps data} {
    foreach name {deck.sp recorded.txt} {
        set path [file join $folder $name]
        if {![file readable $path]} {
            return 0
        }
        set channel [open $path]
        set text($name) [read $channel]
        close $channel
    }
    if {$text(deck.sp) ne "$deck\n"} {
        return 0
    }
    if {[catch {dict get $text(recorded.txt) inputs} inputs] || $inputs ne $stamps} {
        return 0
    }
    if {![file readable $data] || [catch {dict get $text(recorded.txt) waveform} waveform]
        || $waveform ne [wuxcor::ngspice::digests [list $data]]} {
        return 0
    }
    return [expr {![catch {wuxcor::ngspice::results $folder {}}]}]
}

proc wuxcor::delay::read_samples {path} {
    set channel [open $path]
    set samples {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        lassign $words time value
        if {[llength $words] != 2 || ![string is double -strict $time] || ![string is double -strict $value]} {
            close $channel
            error "$path:$number: garbled waveform line: $line"
        }
        lappend samples $time $value
    }
    close $channel
    if {[llength $samples] < 4} {
        error "$path: no waveform"
    }
    return $samples
}

# One edge between two times: points from just before it leaves its level to just after
# it settles, on a 1 ps step, with times from the first point.
proc wuxcor::delay::cut_edge {samples from to vdd source} {
    set window {}
    foreach {time value} $samples {
        if {$time >= $from && $time <= $to} {
            lappend window $time $value
        }
    }
    if {[llength $window] < 4} {
        error "$source: no samples between $from and $to s"
    }
    set first [lindex $window 1]
    set last [lindex $window end]
    if {abs($last - $first) < 0.9 * $vdd} {
        error "$source: the edge between $from and $to s swings only [format %.3f [expr {$last - $first}]] V"
    }
    # from the last sample on the first level to the first sample on the last level, so that
    # an edge sampled only at its ends still gives a ramp
    set band [expr {0.002 * $vdd}]
    set times [lmap {time value} $window {set time}]
    set values [lmap {time value} $window {set value}]
    set departure [lsearch -exact -not [lmap value $values {expr {abs($value - $first) > $band}}] 0]
    set arrival [lsearch -exact -not -all [lmap value $values {expr {abs($value - $last) > $band}}] 0]
    set start [lindex $times [expr {max($departure - 1, 0)}]]
    set stop [lindex $times [expr {min([lindex $arrival end] + 1, [llength $times] - 1)}]]
    set start [expr {$start - 10e-12}]
    set stop [expr {$stop + 10e-12}]
    set points {}
    set count [expr {int(ceil(($stop - $start) / 1e-12))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$start + $k * 1e-12}]
        lappend points [expr {$k * 1e-12}] [interpolate $window $time]
    }
    lset points 1 $first
    lset points end $last
    return [dict create points $points edge [expr {$last > $first ? "rise" : "fall"}]]
}

proc wuxcor::delay::interpolate {samples time} {
    set previous_time ""
    foreach {sample value} $samples {
        if {$sample >= $time} {
            if {$previous_time eq "" || $sample == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($sample - $previous_time)}]
        }
        set previous_time $sample
        set previous_value $value
    }
    return $previous_value
}

# PWL text of an edge whose points move by the deck parameter shift.
proc wuxcor::delay::edge_text {edge} {
    set points [dict get $edge points]
    set words [list 0 [lindex $points 1]]
    foreach {time value} $points {
        lappend words [format "'%.6g+shift'" $time] [format %.6g $value]
    }
    return [join $words]
}

# ------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------

# Control lines of one session: a quiet run, the aggressor alone for each edge and ramp
# the modes need, then each mode placed on the quiet run. circuit gives the nodes
# (drive, pin, far: the aggressor at the pin end), the couplings as {farads victim_node
# aggressor_node}, the victim edge (rise or fall at the pin), the victim driver's input
# edge and its equivalent full ramp, and the aggressor driver's logic (buffer or inverter).
proc wuxcor::delay::session_runs {circuit header vdd modes stop} {
    variable placements
    set derate [dict get $header slew_derate_from_library]
    set lines [quiet_run $circuit $header $vdd $stop]
    if {"nominal" in $modes} {
        lappend lines "let delay_nominal = tpin_quiet_m - tin" \
            [format "let slew_nominal = abs(upper_quiet - lower_quiet) / %.6g" $derate] \
            "let alpha_nominal = alpha_quiet" "let placed_nominal = 0" \
            "print delay_nominal slew_nominal alpha_nominal placed_nominal"
        if {[dict exists $circuit probes]} {
            set names [lmap probe [dict get $circuit probes] {string cat [lindex $probe 0] _nominal}]
            foreach probe [dict get $circuit probes] {
                lappend lines "let [lindex $probe 0]_nominal = [lindex $probe 0]_quiet"
            }
            lappend lines "print [join $names]"
        }
    }
    foreach pair [aggressors_of $modes] {
        lappend lines {*}[aggressor_alone $circuit $header $vdd $stop {*}$pair]
    }
    foreach mode $modes {
        lassign [dict get $placements $mode] relation ratio placement
        if {$relation ne "quiet"} {
            lappend lines {*}[placed_run $circuit $header $vdd $stop $mode $relation $ratio $placement]
        }
    }
    lappend lines "print widened"
    return $lines
}

# Time before which the victim's input crossing is not looked for: a launch path settles
# its first clock edge there.
proc wuxcor::delay::after_of {circuit} {
    return [expr {[dict exists $circuit after] ? [dict get $circuit after] : 0}]
}

# Edge and ramp pairs of the aggressors that some mode needs, in mode order.
proc wuxcor::delay::aggressors_of {modes} {
    variable placements
    set used {}
    foreach mode $modes {
        lassign [dict get $placements $mode] relation ratio
        if {$relation ne "quiet" && [list $relation $ratio] ni $used} {
            lappend used [list $relation $ratio]
        }
    }
    return $used
}

proc wuxcor::delay::tran_line {stop} {
    set step [expr {$stop / 2000.0}]
    return [format "tran %.6gn %.6gn 0 %.6gn" [expr {$step * 1e9}] [expr {$stop * 1e9}] [expr {$step * 1e9}]]
}

# ngspice expression of the later of two times
proc wuxcor::delay::later {a b} {
    return "(($a) gt ($b)) * ($a) + (($a) le ($b)) * ($b)"
}

# One transient of a timed session (wuxcor::tolerance::timing_lines). The maximum step is
# the run's fastest edge (in s, or a vector that holds it) over edge_steps. The run stops
# window_margin after known, the latest event that earlier runs measured or that this run
# places, but never past the bound. checks holds {node edge} pairs: at the stop each node must lie past the last slew
# threshold of its edge, after which no measured threshold is crossed again, or, for
# {node pulse from}, back within a quarter of the pulse's height over its level at from. A
# run that has not settled so runs again over the bound, and widened counts it.
proc wuxcor::delay::timed_tran {fastest known bound checks header vdd} {
    if {[string is double -strict $fastest]} {
        set fastest [format %.9g $fastest]
    }
    set lines [list [format "let step_at = %.9g" [expr {$bound / 2000.0}]] \
        "if edge_steps gt 0" "let step_at = $fastest / edge_steps" "end" \
        [format "let stop_at = %.9g" $bound]]
    if {$known ne ""} {
        lappend lines "if window_margin gt 0" "let stop_at = $known + window_margin" "end" \
            [format "if stop_at gt %.9g" $bound] [format "let stop_at = %.9g" $bound] "end"
    }
    lappend lines "tran \$&step_at \$&stop_at 0 \$&step_at"
    if {$known eq "" || ![llength $checks]} {
        return $lines
    }

    # settled at the stop, or the bound window once more
    lappend lines "let settled = 1" "let settle_at = 0.9999 * stop_at"
    set index 0
    foreach check $checks {
        lassign $check node edge from
        if {$edge eq "pulse"} {
            # a pulse from a held level: back within a quarter of its height
            lappend lines "meas tran settle_base_$index find v($node) at=$from" \
                "meas tran settle_top_$index max v($node) from=$from to=\$&settle_at" \
                "meas tran settle_bottom_$index min v($node) from=$from to=\$&settle_at" \
                "meas tran settle_$index find v($node) at=\$&settle_at" \
                "let settle_height = [later "abs(settle_top_$index - settle_base_$index)" "abs(settle_bottom_$index - settle_base_$index)"]" \
                "let settled = settled * (abs(settle_$index - settle_base_$index) lt 0.25 * settle_height)"
            incr index
            continue
        }
        if {$edge eq "rise"} {
            set past [format "gt %.6g" [expr {[dict get $header slew_upper_threshold_pct_rise] / 100.0 * $vdd}]]
        } else {
            set past [format "lt %.6g" [expr {[dict get $header slew_lower_threshold_pct_fall] / 100.0 * $vdd}]]
        }
        lappend lines "meas tran settle_$index find v($node) at=\$&settle_at" \
            "let settled = settled * (settle_$index $past)"
        incr index
    }
    lappend lines "if settled lt 0.5" "let widened = widened + 1" [format "let stop_at = %.9g" $bound] \
        "tran \$&step_at \$&stop_at 0 \$&step_at" "end"
    return $lines
}

# Quiet run: the victim's input and pin crossings, its full transition at the pin and its
# charge, with the vectors that later runs read declared in the const plot first.
proc wuxcor::delay::quiet_run {circuit header vdd stop} {
    variable lead_time
    set edge [dict get $circuit edge]
    set span [expr {([dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
    set derate [dict get $header slew_derate_from_library]
    set kind [expr {[dict exists $circuit kind] ? [dict get $circuit kind] : "coupled"}]
    set lines [wuxcor::tolerance::timing_lines $kind]
    set keep {tin tpin_quiet full_quiet a_begin last_quiet}
    foreach name {same_1.0 same_0.5 opposite_1.0 opposite_0.5} {
        lappend keep delay_[string map {. p} $name] tail_[string map {. p} $name]
    }
    foreach name $keep {
        lappend lines "let $name = 0"
    }
    set held [driver_level $circuit [expr {$edge eq "rise" ? 0.0 : $vdd}] $vdd]
    lappend lines [format "alterparam shift=%.6g" $lead_time] \
        [format "alterparam a_from=%.6g" $held] [format "alterparam a_to=%.6g" $held] reset \
        {*}[timed_tran [dict get $circuit ramp] "" $stop {} $header $vdd]
    lappend lines {*}[crossings $header $vdd [dict get $circuit drive] [dict get $circuit input_edge] \
                          [dict get $circuit pin] $edge quiet [after_of $circuit]]
    lappend lines {*}[probe_lines $circuit quiet]
    lappend lines "let last_quiet = [later tpin_quiet_m [later lower_quiet upper_quiet]]"
    lappend lines "let tin = tin_quiet" "let tpin_quiet = tpin_quiet_m" \
        [format "let full_quiet = abs(upper_quiet - lower_quiet) * %.6g / %.6g" $derate $span]
    lappend lines {*}[charge_lines $circuit $lead_time tpin_quiet_m quiet $edge $vdd]
    return $lines
}

# Aggressor alone, victim held: from its driver input's start, the delay to its pin-end
# threshold crossing and the tail to its pin-end extrapolated end.
proc wuxcor::delay::aggressor_alone {circuit header vdd stop relation ratio} {
    lassign [aggressor_setting $circuit $header $vdd $relation $ratio] tag wire from to length threshold
    set derate [dict get $header slew_derate_from_library]
    set far [dict get $circuit far]
    set begin 1e-9
    # the aggressor answers no slower than the victim did from its own input crossing
    set known [format "%.9g + last_quiet - tin" [expr {$begin + $length * $threshold}]]
    set lines [list [format "alterparam shift=%.6g" [expr {10 * $stop}]] \
        [format "alterparam a_start=%.6g" $begin] [format "alterparam a_ramp=%.6g" $length] \
        [format "alterparam a_from=%.6g" [driver_level $circuit $from $vdd]] \
        [format "alterparam a_to=%.6g" [driver_level $circuit $to $vdd]] reset \
        {*}[timed_tran $length $known $stop [list [list $far $wire]] $header $vdd]]
    lappend lines {*}[far_edge $header $vdd $far $wire far_$tag]
    lappend lines [format "let delay_%s = far_far_%s - %.9g" $tag $tag [expr {$begin + $length * $threshold}]]
    lappend lines [format "let tail_%s = end_far_%s - %.9g" $tag $tag $begin]
    lappend lines [format "let aggressor_slew_%s = abs(upper_far_%s - lower_far_%s) / %.6g" $tag $tag $tag $derate]
    lappend lines "print aggressor_slew_$tag"
    return $lines
}

# Pin-end edge of the aggressor: its last threshold crossing far_TAG and its extrapolated
# rail point end_TAG, where a straight ramp through its slew thresholds reaches the rail.
# With 20 and 80 % thresholds that is the far threshold plus a third of the 20 to 80 % time.
proc wuxcor::delay::far_edge {header vdd node wire tag} {
    set lower [expr {[dict get $header slew_lower_threshold_pct_$wire] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$wire] / 100.0}]
    set beyond [expr {($wire eq "rise" ? 1.0 - $upper : $lower) / ($upper - $lower)}]
    set lines [list [format "meas tran far_%s when v(%s)=%.6g cross=last" $tag $node \
                         [expr {[dict get $header output_threshold_pct_$wire] / 100.0 * $vdd}]]]
    lappend lines {*}[slew_lines $header $vdd $node $wire $tag]
    lappend lines [format "let end_%s = (upper_%s gt lower_%s) * upper_%s + (upper_%s le lower_%s) * lower_%s\
                           + %.9g * abs(upper_%s - lower_%s)" $tag $tag $tag $tag $tag $tag $tag $beyond $tag $tag]
    return $lines
}

# One run with the aggressor placed on the victim's quiet run: its pin-end threshold
# crossing on t50 (crossing), its extrapolated end on t50 (end), or its crossing at t50 plus
# offset times the victim's full quiet transition (offset). placed_TAG is where the
# aggressor's edge landed against that target, measured in this run.
proc wuxcor::delay::placed_run {circuit header vdd stop tag relation ratio placement {offset 0}} {
    variable lead_time
    lassign [aggressor_setting $circuit $header $vdd $relation $ratio] aggressor wire from to length threshold
    set edge [dict get $circuit edge]
    set derate [dict get $header slew_derate_from_library]
    switch -- $placement {
        crossing - offset {
            set target [format "tpin_quiet + %.6g * full_quiet" $offset]
            set lines [list [format "let a_begin = %s - delay_%s - %.9g" $target $aggressor [expr {$length * $threshold}]]]
            set landed far_a_$tag
        }
        end {
            set target tpin_quiet
            set lines [list "let a_begin = $target - tail_$aggressor"]
            set landed end_a_$tag
        }
        default {
            error "unknown placement '$placement'"
        }
    }

    # ngspice would take a negative start without complaint, so the run stops here
    lappend lines "if a_begin lt 0" "echo Error: aggressor of $tag placed at \$&a_begin s before time zero" \
        "quit" "end"
    set checks [list [list [dict get $circuit pin] $edge] [list [dict get $circuit far] $wire]]
    lappend lines [format "alterparam shift=%.6g" $lead_time] "alterparam a_start = \$&a_begin" \
        [format "alterparam a_ramp=%.6g" $length] \
        [format "alterparam a_from=%.6g" [driver_level $circuit $from $vdd]] \
        [format "alterparam a_to=%.6g" [driver_level $circuit $to $vdd]] reset \
        {*}[timed_tran [expr {min([dict get $circuit ramp], $length)}] \
                [later last_quiet "a_begin + tail_$aggressor"] $stop $checks $header $vdd]
    lappend lines {*}[crossings $header $vdd [dict get $circuit drive] [dict get $circuit input_edge] \
                          [dict get $circuit pin] $edge $tag [after_of $circuit]]
    lappend lines {*}[probe_lines $circuit $tag]
    lappend lines {*}[far_edge $header $vdd [dict get $circuit far] $wire a_$tag]
    lappend lines "let delay_$tag = tpin_${tag}_m - tin" \
        [format "let slew_%s = abs(upper_%s - lower_%s) / %.6g" $tag $tag $tag $derate] \
        "let placed_$tag = $landed - ($target)" "let start_$tag = a_begin"
    lappend lines {*}[charge_lines $circuit "min" tpin_${tag}_m $tag $edge $vdd]
    lappend lines "print delay_$tag slew_$tag alpha_$tag placed_$tag start_$tag"
    return $lines
}

# Aggressor of a relation (same or opposite) and ramp ratio: its run tag, wire edge, wire
# levels, driver input ramp and the input threshold as a share of the ramp.
proc wuxcor::delay::aggressor_setting {circuit header vdd relation ratio} {
    set edge [dict get $circuit edge]
    set wire [expr {$relation eq "same" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
    set from [expr {$wire eq "rise" ? 0.0 : $vdd}]
    set push [expr {[dict get $circuit aggressor] eq "buffer" ? $wire : ($wire eq "rise" ? "fall" : "rise")}]
    return [list [string map {. p} ${relation}_$ratio] $wire $from [expr {$vdd - $from}] \
                [expr {[dict get $circuit ramp] * $ratio}] [expr {[dict get $header input_threshold_pct_$push] / 100.0}]]
}

# The aggressor driver's input source, one piece for every deck that moves the aggressor.
proc wuxcor::delay::aggressor_source {node from to} {
    return [wuxcor::ngspice::render aggressor_source.sp [dict create NODE $node \
        FROM [format %.6g $from] TO [format %.6g $to]]]
}

# Input level of the aggressor driver that gives a wire level.
proc wuxcor::delay::driver_level {circuit level vdd} {
    if {[dict get $circuit aggressor] eq "buffer"} {
        return $level
    }
    return [expr {$vdd - $level}]
}

# Crossing of the driver input and the last crossing of the pin, and the pin's slew points.
proc wuxcor::delay::crossings {header vdd drive input_edge pin edge tag {after 0}} {
    set lines {}
    set delay [expr {$after > 0 ? [format " td=%.6g" $after] : ""}]
    lappend lines [format "meas tran tin_%s when v(%s)=%.6g%s cross=1" $tag $drive \
                       [expr {[dict get $header input_threshold_pct_$input_edge] / 100.0 * $vdd}] $delay]
    lappend lines [format "meas tran tpin_%s_m when v(%s)=%.6g cross=last" $tag $pin \
                       [expr {[dict get $header output_threshold_pct_$edge] / 100.0 * $vdd}]]
    lappend lines {*}[slew_lines $header $vdd $pin $edge $tag]
    return $lines
}

# Last crossing of every probe of the circuit ({name node level}), as NAME_TAG; meas prints
# each value itself.
proc wuxcor::delay::probe_lines {circuit tag} {
    set lines {}
    if {[dict exists $circuit probes]} {
        foreach probe [dict get $circuit probes] {
            lassign $probe name node level
            lappend lines [format "meas tran %s_%s when v(%s)=%.6g cross=last" $name $tag $node $level]
        }
    }
    return $lines
}

proc wuxcor::delay::slew_lines {header vdd node edge tag} {
    return [list \
        [format "meas tran lower_%s when v(%s)=%.6g cross=last" $tag $node \
             [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0 * $vdd}]] \
        [format "meas tran upper_%s when v(%s)=%.6g cross=last" $tag $node \
             [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0 * $vdd}]]]
}

# Charge through every coupling capacitor from the window's start to the pin's last
# crossing, as alpha = dQ / (0.5 C12 vdd), signed so that a quiet aggressor gives 1.
# The window starts at the first stimulus edge: the victim's, or the aggressor's where
# it is placed earlier ("min").
proc wuxcor::delay::charge_lines {circuit begin end tag edge vdd} {
    variable lead_time
    set lines {}
    if {$begin eq "min"} {
        lappend lines [format "let window = (a_begin lt %.9g) * a_begin + (a_begin ge %.9g) * %.9g" \
                           $lead_time $lead_time $lead_time]
    } else {
        lappend lines [format "let window = %.9g" $begin]
    }
    set total 0.0
    set terms {}
    set index 0
    foreach coupling [dict get $circuit couplings] {
        lassign $coupling farads victim aggressor
        set total [expr {$total + $farads}]
        foreach {name node} [list v $victim a $aggressor] {
            lappend lines "meas tran ${name}s_${index}_$tag find v($node) at=\$&window"
            lappend lines "meas tran ${name}e_${index}_$tag find v($node) at=\$&$end"
        }
        lappend terms [format "%.6g * (ve_%d_%s - ae_%d_%s - vs_%d_%s + as_%d_%s)" \
                           $farads $index $tag $index $tag $index $tag $index $tag]
        incr index
    }
    if {$total <= 0} {
        error "the circuit has no coupling capacitance"
    }
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    lappend lines "let charge_$tag = 0"
    foreach term $terms {
        lappend lines "let charge_$tag = charge_$tag + $term"
    }
    lappend lines [format "let alpha_%s = %d * charge_%s / (0.5 * %.9g * %.6g)" $tag $sign $tag $total $vdd]
    return $lines
}

proc wuxcor::delay::mode_names {modes} {
    set names {}
    foreach mode $modes {
        lappend names delay_$mode slew_$mode alpha_$mode placed_$mode
    }
    return $names
}

# ------------------------------------------------------------------------
# Ordering
# ------------------------------------------------------------------------

# Steps down from one mode to the next, earliest to latest, by more than a margin, as
# {from to value value} each; what names the figure in a message.
proc wuxcor::delay::descents {values margin what} {
    set found {}
    set modes [dict keys $values]
    foreach from [lrange $modes 0 end-1] to [lrange $modes 1 end] {
        set first [dict get $values $from]
        set second [dict get $values $to]
        if {![string is double -strict $first] || ![string is double -strict $second]} {
            error "$what of $from or $to is not a number ($first, $second)"
        }
        if {$second < $first - $margin} {
            lappend found [list $from $to $first $second]
        }
    }
    return $found
}

# Steps down of alpha beyond the resolution of the charge measurement.
proc wuxcor::delay::steps_down {alphas} {
    variable resolution
    return [descents $alphas $resolution alpha]
}

# Every step down of the victim delay. Information only: late and latest can swap by a few
# ps where the wire sets the aggressor's edge.
proc wuxcor::delay::delay_steps {delays} {
    return [descents $delays 0 delay]
}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

proc wuxcor::delay::command {words} {
    variable modes
    set route $wuxcor::route::default_route
    set options [wuxcor::options $words [list {net din0[3]} \
        [list mode $modes text "aggressor modes of the list shown, run from earliest to latest in any order given"] \
        [list length [dict get $route length]] [list spacing [dict get $route spacing]] {routes ""} \
        {corner tt} [list macro $wuxcor::bench::default_macro] \
        {aggressor sky130_fd_sc_hd__clkbuf_8 text "hd cell that drives the aggressor wire"} \
        {work build/wuxcor} {route_dir build/routes} {stages build/stages} {path build/bench} \
        {stage ""} {models ""} \
        {ordering stop text "stop: a step down of alpha stops the command; count: print steps_down"} \
        {sessions route text "route: one ngspice session per route and edge; mode: one per mode"} \
        {matched 0 bool "0 or 1; 1 also runs the grounded network for the method error and matched factor"} \
        {sweep none text "none, or the grid (training or unseen) whose routes get the placement sweep"} \
        {report ""} {jobs 0}] given]
    set result [run [wuxcor::route_flags $options $given]]
    foreach line [summary $result] {
        puts $line
    }
    if {[dict get $options ordering] eq "count"} {
        foreach line [figures $result] {
            puts $line
        }
    }
    if {[dict get $options report] ne ""} {
        if {![dict get $options matched]} {
            error "a report needs the grounded runs: give -matched 1"
        }
        set channel [open [dict get $options report] w]
        puts $channel [join [report_lines $result "bin/wuxcor delay [join $words]"] \n]
        close $channel
        puts "wrote [dict get $options report]"
    }
    return $result
}

proc wuxcor::delay::check_modes {chosen} {
    variable modes
    if {![llength $chosen]} {
        error "no aggressor mode given (known: [join $modes {, }])"
    }
    foreach mode $chosen {
        if {$mode ni $modes} {
            error "unknown mode '$mode' (known: [join $modes {, }])"
        }
    }
    # keep the table's order, earliest to latest
    return [lmap mode $modes {expr {$mode in $chosen ? $mode : [continue]}}]
}

# Buffer or inverter, from a one-input cell's Liberty function.
proc wuxcor::delay::logic_of {library cell} {
    foreach group [wuxcor::liberty::subgroups $library cell $cell] {
        foreach pin [wuxcor::liberty::subgroups $group pin] {
            set attributes [dict get $pin attributes]
            if {[dict exists $attributes function]} {
                set function [string map {" " ""} [dict get $attributes function]]
                if {[regexp {^\(?[A-Z][A-Z0-9_]*\)?$} $function]} {
                    return buffer
                }
                if {[regexp {^!\(?[A-Z][A-Z0-9_]*\)?$} $function]} {
                    return inverter
                }
                error "$cell: function '$function' is neither a buffer nor an inverter"
            }
        }
    }
    error "the hd library has no cell $cell with a function"
}

# Capacitors of a route subcircuit as {name node node farads}, and the subcircuit's name.
proc wuxcor::delay::route_capacitors {path} {
    set found {}
    set cell ""
    foreach entry [wuxcor::spice::lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set cell [lindex $words 1]
            continue
        }
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "$path:$number: garbled capacitor line: $line"
        }
        lappend found $words
    }
    if {$cell eq ""} {
        error "$path: no subcircuit"
    }
    return [list $cell $found]
}

# Victim and aggressor nodes of a coupling capacitor written in either order, or nothing.
proc wuxcor::delay::coupling_pair {first second} {
    if {[string match victim* $first] && [string match aggressor* $second]} {
        return [list $first $second]
    }
    if {[string match aggressor* $first] && [string match victim* $second]} {
        return [list $second $first]
    }
    return {}
}

# Coupling capacitors of a route subcircuit, with node names as the coupled deck sees them.
proc wuxcor::delay::couplings_of {path} {
    set ports {victim_in victim_in victim_out pin aggressor_in aggressor_in aggressor_out aggressor_out}
    lassign [route_capacitors $path] cell capacitors
    set found {}
    foreach capacitor $capacitors {
        lassign $capacitor name first second value
        set pair [coupling_pair $first $second]
        if {![llength $pair]} {
            continue
        }
        set nodes {}
        foreach node $pair {
            lappend nodes [expr {[dict exists $ports $node] ? [dict get $ports $node] : "xroute.$node"}]
        }
        lappend found [list $value {*}$nodes]
    }
    if {![llength $found]} {
        error "$path: no coupling capacitor between victim and aggressor nodes"
    }
    return [list $cell $found]
}

proc wuxcor::delay::total_capacitance {path} {
    set total 0.0
    foreach capacitor [lindex [route_capacitors $path] 1] {
        set total [expr {$total + [lindex $capacitor 3]}]
    }
    return $total
}

# Equivalent full ramp of an edge: its slew threshold times stretched to the whole swing.
proc wuxcor::delay::full_ramp {edge header vdd} {
    set points [dict get $edge points]
    set direction [dict get $edge edge]
    set lower [expr {[dict get $header slew_lower_threshold_pct_$direction] / 100.0 * $vdd}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$direction] / 100.0 * $vdd}]
    set times {}
    foreach level [list $lower $upper] {
        set previous_time ""
        foreach {time value} $points {
            if {$previous_time ne "" && ($previous_value - $level) * ($value - $level) <= 0 && $value != $previous_value} {
                lappend times [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                break
            }
            set previous_time $time
            set previous_value $value
        }
    }
    if {[llength $times] != 2} {
        error "the recorded $direction edge does not cross its slew thresholds"
    }
    return [expr {abs([lindex $times 1] - [lindex $times 0]) / (($upper - $lower) / $vdd)}]
}

proc wuxcor::delay::run {options} {
    set corner [dict get $options corner]
    set setting [wuxcor::kit::corner $corner]
    set header [wuxcor::liberty::corner_header $corner]
    set vdd [dict get $setting vdd]
    set modes [check_modes [dict get $options mode]]
    if {[dict get $options sessions] ni {route mode}} {
        error "sessions must be route or mode, not '[dict get $options sessions]'"
    }
    if {[dict get $options ordering] ni {stop count}} {
        error "ordering must be stop or count, not '[dict get $options ordering]'"
    }
    set routes [wuxcor::route::routes_of $options]
    set macro [dict get $options macro]
    wuxcor::bench::check_pins $macro [list [dict get $options net]]
    wuxcor::ngspice::require_tools
    set found [wuxcor::bench::pin_stage [dict get $options stages] $corner $macro [dict get $options net] \
                   [dict get $options stage]]
    set cell [dict get $found cell]
    set stage [dict get $found file]
    set path [file join [dict get $options path] $corner launch_path.sp]
    foreach {file step} [list $stage "wuxcor bench -corner $corner" $path "wuxcor bench -corner $corner"] {
        if {![file readable $file]} {
            error "$file not found (run $step first)"
        }
    }
    set models [wuxcor::ngspice::model_lines $corner [dict get $options models]]
    set library [wuxcor::liberty::read [wuxcor::path lib hd tt.lib]]
    variable victim_driver
    variable sink
    set aggressor [wuxcor::kit::cell_name [dict get $options aggressor]]
    set aggressor_logic [logic_of $library $aggressor]
    if {[logic_of $library $victim_driver] ne "inverter"} {
        error "$victim_driver is expected to invert"
    }

    # route subcircuits, every one read before a run folder is touched
    set networks [dict create]
    foreach route $routes {
        lassign $route name length spacing
        set file [file join [dict get $options route_dir] $corner $name route.sp]
        if {![file readable $file]} {
            error "$file not found (run wuxcor route -length $length -spacing $spacing -corner $corner first)"
        }
        dict set networks $name [list $file {*}[couplings_of $file] [total_capacitance $file]]
    }

    # The route step is held too, so that no route command of the same work folder redraws
    # a route that the sessions read.
    set base [wuxcor::lock::step [dict get $options work] $corner delay]
    wuxcor::lock::step [dict get $options work] $corner route
    set edges [launch_edges $path [dict get $options work] $corner $models]
    set root [file join $base [net_folder [dict get $options net]]]

    # one session per route and victim edge
    set sessions {}
    set folders {}
    foreach route $routes {
        lassign $route name length spacing
        lassign [dict get $networks $name] file route_cell couplings capacitance
        set stop [expr {$wuxcor::delay::lead_time + 2e-9 + 60e3 * $capacitance}]
        foreach edge {rise fall} {
            set input [expr {$edge eq "rise" ? "fall" : "rise"}]
            set recorded [dict get $edges $input]
            set circuit [dict create drive drive pin pin far aggressor_out edge $edge input_edge $input \
                aggressor $aggressor_logic ramp [full_ramp $recorded $header $vdd] couplings $couplings]
            # one session for all modes, or one process per mode for the speed benchmark
            set groups [list $modes]
            if {[dict get $options sessions] eq "mode"} {
                set groups [lmap mode $modes {list $mode}]
            }
            set fields [dict create CORNER_NAME $corner MODELS $models CELLS [wuxcor::kit::cell_netlist] \
                STAGE [file normalize $stage] ROUTE [file normalize $file] EDGE [edge_text $recorded] \
                DRIVER $victim_driver ROUTE_CELL $route_cell STAGE_CELL $cell AGGRESSOR $aggressor SINK $sink \
                AGGRESSOR_SOURCE [aggressor_source push 0 0]]
            set used {}
            foreach group $groups {
                set runs [session_runs $circuit $header $vdd $group $stop]
                set deck [wuxcor::ngspice::render coupled.sp [dict merge $fields [dict create \
                    TITLE "coupled stage of [dict get $options net], $name, victim $edge" RUNS [join $runs \n]]]]
                set folder [file join $root $name $edge]
                if {[llength $groups] > 1} {
                    set folder [file join $root $name ${edge}_[lindex $group 0]]
                }
                if {![wuxcor::ngspice::finished $folder $deck [wanted_names $group]]} {
                    lappend folders [wuxcor::ngspice::prepare $folder $deck]
                }
                lappend used $folder $group
            }
            lappend sessions [list $name $length $spacing $edge $used \
                [dict create circuit $circuit stop $stop file $file route_cell $route_cell recorded $recorded \
                     fields $fields]]
        }
    }
    if {[llength $folders]} {
        wuxcor::ngspice::run_all $folders [file join $root delay.jobs] [dict get $options jobs]
    }

    # results and the ordering check
    set rows {}
    set names [mode_names $modes]
    foreach session $sessions {
        lassign $session name length spacing edge used setting
        set values [dict create]
        foreach {folder group} $used {
            set values [dict merge $values [wuxcor::ngspice::results $folder [wanted_names $group]]]
        }
        set alphas [dict create]
        foreach mode $modes {
            dict set alphas $mode [dict get $values alpha_$mode]
        }
        set steps [steps_down $alphas]
        if {[llength $steps] && [dict get $options ordering] eq "stop"} {
            set text [join [lmap step $steps {
                lassign $step from to first second
                format "%s %.4f to %s %.4f" $from $first $to $second
            }] "; "]
            error "alpha steps down on route $name, victim $edge: $text (run folder $folder)"
        }
        set delays [dict create]
        foreach mode $modes {
            dict set delays $mode [dict get $values delay_$mode]
        }
        lappend rows [dict create route $name length $length spacing $spacing edge $edge values $values \
                          alphas $alphas steps [llength $steps] folder $folder setting $setting \
                          c12 [sum_of [dict get $setting circuit couplings]] delay_steps [delay_steps $delays]]
    }

    # placement sweep of the opposite aggressor
    if {[dict get $options sweep] ne "none"} {
        set rows [sweep_rows $rows [dict get $options sweep] $header $vdd $root [dict get $options jobs]]
    }

    # grounded runs: the method's error at alpha and the delay-matched factor
    if {[dict get $options matched]} {
        set rows [matched_rows $rows $modes $header $vdd $root [dict create MODELS $models \
            CELLS [wuxcor::kit::cell_netlist] STAGE [file normalize $stage] DRIVER $victim_driver \
            STAGE_CELL $cell AGGRESSOR $aggressor SINK $sink CORNER_NAME $corner] [dict get $options jobs]]
    }
    return [dict create corner $corner modes $modes rows $rows net [dict get $options net] \
                matched [dict get $options matched]]
}

# Folder name of a net: din0[3] gives din0_3.
proc wuxcor::delay::net_folder {net} {
    return [string trimright [string map {[ _ ] ""} $net] _]
}

proc wuxcor::delay::wanted_names {group} {
    variable placements
    set wanted [mode_names $group]
    foreach mode $group {
        lassign [dict get $placements $mode] relation ratio
        if {$relation ne "quiet"} {
            lappend wanted aggressor_slew_[string map {. p} ${relation}_$ratio]
        }
    }
    return [lsort -unique $wanted]
}

proc wuxcor::delay::sum_of {couplings} {
    set total 0.0
    foreach coupling $couplings {
        set total [expr {$total + [lindex $coupling 0]}]
    }
    return $total
}

proc wuxcor::delay::summary {result} {
    set lines [list [format "Miller factors of %s at %s" [dict get $result net] [dict get $result corner]] ""]
    set header [format "%-14s %-5s %-9s %8s %10s %10s %10s" Route Edge Mode Alpha "Delay ps" "Slew ps" "Placed ps"]
    lappend lines $header
    foreach row [dict get $result rows] {
        foreach mode [dict get $result modes] {
            set values [dict get $row values]
            lappend lines [format "%-14s %-5s %-9s %8.4f %10.2f %10.2f %10.2f" [dict get $row route] [dict get $row edge] $mode \
                [dict get $values alpha_$mode] [expr {[dict get $values delay_$mode] * 1e12}] \
                [expr {[dict get $values slew_$mode] * 1e12}] [expr {[dict get $values placed_$mode] * 1e12}]]
        }
        lappend lines [format "%-14s %-5s C12 %.2f fF, ordering steps down: %d, delay steps down: %s" [dict get $row route] \
                           [dict get $row edge] [expr {[dict get $row c12] * 1e15}] [dict get $row steps] \
                           [expr {[llength [dict get $row delay_steps]] ? [join [lmap step [dict get $row delay_steps] {
                               lassign $step from to first second
                               format "%s to %s %.2f ps" $from $to [expr {($second - $first) * 1e12}]
                           }] {, }] : "none"}]]
    }
    return $lines
}

# Figures as name = number, for a signoff bench.
proc wuxcor::delay::figures {result} {
    set lines {}
    set steps 0
    foreach row [dict get $result rows] {
        foreach mode [dict get $result modes] {
            lappend lines [format "alpha_%s_%s = %.6g" $mode [dict get $row edge] [dict get $row alphas $mode]]
        }
        incr steps [dict get $row steps]
    }
    lappend lines "steps_down = $steps"
    return $lines
}

# ------------------------------------------------------------------------
# Second calculation
# ------------------------------------------------------------------------

# Alphas of ideal ramps on linear capacitors against the lecture's table: ok, or the misses.
proc wuxcor::delay::against_table {alphas {tolerance 0.02}} {
    set expected {earliest -1 early 0 nominal 1 late 2 latest 3}
    set misses {}
    dict for {mode value} $expected {
        if {![dict exists $alphas $mode]} {
            error "no alpha for mode $mode"
        }
        if {abs([dict get $alphas $mode] - $value) > $tolerance} {
            lappend misses [format "%s %.4f against %g" $mode [dict get $alphas $mode] $value]
        }
    }
    if {[llength $misses]} {
        return [join $misses "; "]
    }
    return ok
}

# One session on a deck of ideal sources; returns alphas by mode.
proc wuxcor::delay::ideal_alphas {template circuit points folder} {
    variable modes
    set header [wuxcor::liberty::corner_header tt]
    set runs [session_runs $circuit $header 1.8 $modes 4e-9]
    set deck [wuxcor::ngspice::render $template [dict create EDGE [edge_text [dict create points $points]] \
        AGGRESSOR_SOURCE [aggressor_source [dict get $circuit far] 0 0] RUNS [join $runs \n]]]
    wuxcor::ngspice::prepare $folder $deck
    wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
    set values [wuxcor::ngspice::results $folder [mode_names $modes]]
    set alphas [dict create]
    foreach mode $modes {
        dict set alphas $mode [dict get $values alpha_$mode]
    }
    return $alphas
}
