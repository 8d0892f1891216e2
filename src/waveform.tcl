# ------------------------------------------------------------------------
# waveform.tcl   driver waveforms of characterisation inputs
# ------------------------------------------------------------------------

namespace eval wuxcor::waveform {
    # Progress of an edge, from its first rail to its last, at which its shape is kept
    variable levels {0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99}

    # Cells whose input edges are those of a launch-path net rather than straight ramps.
    # inv_1 is the victim driver: nand3_2's falling output approaches ground slowly, and a
    # ramp of the same transition drives inv_1 about 6 % faster than that edge does.
    #   cell                       instance whose input it is
    variable followers {
        sky130_fd_sc_hd__inv_1     {xvictim_driver A}
    }

    # Launch path up to the victim driver, and the victim net's load: that of the 75 um
    # routes at the quiet aggressor, where the victim driver's tables decide the stage
    variable chain {xlaunch_ff xpath_buf xpath_mux xpath_nand xvictim_driver}
    variable load 0.013e-12

    # The victim driver's input falls after the clock edge at 5 ns and rises after the
    # one at 9 ns (decks/launch_stimulus.sp); each edge must settle inside its window
    variable windows {fall {5e-9 9e-9} rise {9e-9 12e-9}}
}

# ------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------

# A shape is {time progress ...} from progress 0 to 1, with time in units of the straight
# ramp of the same transition: its slew thresholds lie as far apart as a ramp's would.
proc wuxcor::waveform::ramp_shape {} {
    return {0 0 1 1}
}

proc wuxcor::waveform::is_ramp {shape} {
    if {[llength $shape] != 4} {
        return 0
    }
    foreach value $shape expected [ramp_shape] {
        if {![string is double -strict $value] || $value != $expected} {
            return 0
        }
    }
    return 1
}

# Progress of an edge at its lower and upper slew thresholds, in the order it crosses them.
proc wuxcor::waveform::slew_progress {header edge} {
    wuxcor::measure::check_edge $edge
    set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    if {$edge eq "rise"} {
        return [list $lower $upper]
    }
    return [list [expr {1.0 - $upper}] [expr {1.0 - $lower}]]
}

# Shape from the times at which an edge reached each progress level; the rails are put
# one level step beyond the first and last levels.
proc wuxcor::waveform::shape {times header edge} {
    variable levels
    if {[llength $times] != [llength $levels]} {
        error "[llength $times] crossing times for [llength $levels] levels"
    }
    foreach time $times {
        if {![string is double -strict $time] || $time != $time || abs($time) > 1e300} {
            error "crossing time '$time' is not a finite number"
        }
    }
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] <= [lindex $times [expr {$k - 1}]]} {
            error "the $edge edge reaches [lindex $levels $k] no later than [lindex $levels [expr {$k - 1}]]"
        }
    }
    set first [expr {2 * [lindex $times 0] - [lindex $times 1]}]
    set last [expr {2 * [lindex $times end] - [lindex $times end-1]}]
    set points [list 0.0 0.0]
    foreach time $times level $levels {
        lappend points [expr {$time - $first}] $level
    }
    lappend points [expr {$last - $first}] 1.0

    lassign [slew_progress $header $edge] from to
    set span [expr {$to - $from}]
    if {$span <= 0} {
        error "slew thresholds for $edge leave no span"
    }
    set scale [expr {$span / ([time_at $points $to] - [time_at $points $from])}]
    set scaled {}
    foreach {time level} $points {
        lappend scaled [expr {$time * $scale}] $level
    }
    return $scaled
}

# Time at which a shape reaches a progress level, by linear interpolation.
proc wuxcor::waveform::time_at {shape progress} {
    if {$progress < 0 || $progress > 1} {
        error "progress $progress is outside 0 to 1"
    }
    set previous ""
    foreach {time level} $shape {
        if {$level >= $progress} {
            if {$previous eq "" || $level == [lindex $previous 1]} {
                return $time
            }
            lassign $previous last_time last_level
            return [expr {$last_time + ($time - $last_time) * ($progress - $last_level) / ($level - $last_level)}]
        }
        set previous [list $time $level]
    }
    error "the shape never reaches progress $progress"
}

# Last time of a shape, in ramp units.
proc wuxcor::waveform::length {shape} {
    return [lindex $shape end-1]
}

# ------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------

# PWL points after time zero of an input n that starts at start_n at t0, ends at end_n, is
# scaled by ramp and takes the rising shape where rise_n is 1 and the falling one where 0.
proc wuxcor::waveform::pwl_text {shapes n} {
    set rise [dict get $shapes rise]
    set fall [dict get $shapes fall]
    if {[is_ramp $rise] && [is_ramp $fall]} {
        return "'t0' 'start_$n' 't0+ramp' 'end_$n'"
    }
    if {[llength $rise] != [llength $fall]} {
        error "rising and falling shapes differ in length"
    }
    set points {}
    foreach {rise_time level} $rise {fall_time fall_level} $fall {
        if {$level != $fall_level} {
            error "rising and falling shapes differ in their levels"
        }
        lappend points [format "'t0+ramp*(rise_$n*%.6g+(1-rise_$n)*%.6g)'" $rise_time $fall_time] \
            [format "'start_$n+(end_$n-start_$n)*%.6g'" $level]
    }
    return [join $points]
}

# ------------------------------------------------------------------------
# Recorded edges
# ------------------------------------------------------------------------

# {rise shape fall shape} of a cell's inputs: straight ramps, or the recorded edges of
# the launch-path net that the cell's inputs follow.
proc wuxcor::waveform::shapes {cell corner folder header} {
    variable followers
    if {![dict exists $followers $cell]} {
        return [dict create rise [ramp_shape] fall [ramp_shape]]
    }
    return [record {*}[dict get $followers $cell] $corner $folder $header]
}

# Instance lines of the launch path up to the victim driver, on the kit's cell netlist.
# A copy takes a suffix on every instance and inner net; clock and data stay shared.
proc wuxcor::waveform::chain_text {{suffix ""}} {
    variable chain
    set netlist [wuxcor::kit::cell_netlist]
    set lines {}
    foreach {instance name pins} $wuxcor::bench::launch_cells {
        if {$instance ni $chain} {
            continue
        }
        set cell [wuxcor::kit::cell_name $name]
        set nodes [lmap port [wuxcor::spice::ports $netlist $cell] {
            switch -- $port {
                VPWR - VPB { string cat vpwr }
                VGND - VNB { string cat vgnd }
                default {
                    set net [dict get $pins $port]
                    switch -- $net {
                        0 { string cat vgnd }
                        1 { string cat vpwr }
                        clk - launch_d { set net }
                        default { string cat $net $suffix }
                    }
                }
            }
        }]
        lappend lines [join [list $instance$suffix {*}$nodes $cell]]
    }
    return [join $lines \n]
}

proc wuxcor::waveform::stimulus_text {} {
    return [wuxcor::ngspice::template launch_stimulus.sp]
}

# Start of the window in which the victim driver's input takes one edge.
proc wuxcor::waveform::window_start {edge} {
    variable windows
    wuxcor::measure::check_edge $edge
    return [lindex [dict get $windows $edge] 0]
}

proc wuxcor::waveform::net_of {instance pin} {
    foreach {name cell pins} $wuxcor::bench::launch_cells {
        if {$name eq $instance} {
            return [dict get $pins $pin]
        }
    }
    error "the launch path has no instance $instance"
}

proc wuxcor::waveform::measure_names {} {
    variable levels
    set names {}
    foreach edge {rise fall} {
        for {set k 0} {$k < [llength $levels]} {incr k} {
            lappend names ${edge}_$k
        }
    }
    return $names
}

# Run the launch path once and keep the edges at one instance pin as shapes. The run
# folder is reused while its deck and includes are unchanged.
proc wuxcor::waveform::record {instance pin corner folder header} {
    variable levels
    variable windows
    variable load
    set vdd [dict get [wuxcor::kit::corner $corner] vdd]
    set node [net_of $instance $pin]
    set loaded [net_of [lindex $wuxcor::waveform::chain end] Y]
    set measures {}
    foreach edge {rise fall} {
        set start [window_start $edge]
        set k 0
        foreach level $levels {
            set volts [expr {$edge eq "rise" ? $level * $vdd : (1.0 - $level) * $vdd}]
            lappend measures [format "meas tran %s_%d when v(%s)=%.6g %s=1 td=%.6g" \
                                  $edge $k $node $volts $edge $start]
            incr k
        }
    }
    set deck [wuxcor::ngspice::render driver_edges.sp [dict create \
        TITLE "edges at $instance $pin" CORNER_NAME $corner CORNER [wuxcor::ngspice::corner_lines $corner] \
        NETLIST [wuxcor::kit::cell_netlist] STIMULUS [stimulus_text] INSTANCES [chain_text] LOADED $loaded \
        LOAD [format %.6g $load] MEASURES [join $measures \n]]]
    set expected [measure_names]
    if {![wuxcor::ngspice::finished $folder $deck $expected]} {
        wuxcor::ngspice::prepare $folder $deck
        wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
    }
    set values [wuxcor::ngspice::results $folder $expected]

    set shapes [dict create]
    foreach edge {rise fall} {
        set times {}
        for {set k 0} {$k < [llength $levels]} {incr k} {
            lappend times [dict get $values ${edge}_$k]
        }
        lassign [dict get $windows $edge] from to
        if {[lindex $times 0] < $from || [lindex $times end] > $to} {
            error "$folder: the $edge edge at $instance $pin does not settle between $from and $to s"
        }
        dict set shapes $edge [shape $times $header $edge]
    }
    return $shapes
}

# ------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------

# normalized_driver_waveform of one shape, for slews from first to last in ns: each row
# is the shape's times scaled to the ramp of that transition.
proc wuxcor::waveform::liberty_rows {shape edge header slews} {
    set rows {}
    foreach slew $slews {
        set ramp [wuxcor::measure::ramp $slew $edge $header]
        lappend rows [lmap {time level} $shape {expr {$time * $ramp}}]
    }
    return $rows
}
