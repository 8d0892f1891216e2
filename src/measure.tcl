# ------------------------------------------------------------------------
# measure.tcl   threshold measurements and input ramps
# ------------------------------------------------------------------------

namespace eval wuxcor::measure {}

proc wuxcor::measure::check_edge {edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
}

proc wuxcor::measure::level {header key edge vdd} {
    check_edge $edge
    return [expr {[dict get $header ${key}_threshold_pct_$edge] / 100.0 * $vdd}]
}

# Delay from the input's crossing of its threshold to the output's crossing of its own.
proc wuxcor::measure::delay {name input input_edge output output_edge header vdd {from 0}} {
    set trigger [level $header input $input_edge $vdd]
    set target [level $header output $output_edge $vdd]
    return [format "meas tran %s trig v(%s) val=%.6g %s=1 td=%.6g targ v(%s) val=%.6g %s=1 td=%.6g" \
                $name $input $trigger $input_edge $from $output $target $output_edge $from]
}

# Time between the slew thresholds, in the order the edge crosses them.
proc wuxcor::measure::slew {name output edge header vdd {from 0}} {
    set lower [level $header slew_lower $edge $vdd]
    set upper [level $header slew_upper $edge $vdd]
    if {$edge eq "rise"} {
        set first $lower
        set second $upper
    } else {
        set first $upper
        set second $lower
    }
    return [format "meas tran %s trig v(%s) val=%.6g %s=1 td=%.6g targ v(%s) val=%.6g %s=1 td=%.6g" \
                $name $output $first $edge $from $output $second $edge $from]
}

# Liberty transition from a measured threshold-to-threshold time.
proc wuxcor::measure::transition {measured header} {
    return [expr {$measured / [dict get $header slew_derate_from_library]}]
}

# Full swing time of a straight ramp whose transition, as Liberty states it, is slew.
proc wuxcor::measure::ramp {slew edge header} {
    check_edge $edge
    set span [expr {([dict get $header slew_upper_threshold_pct_$edge]
                     - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
    if {$span <= 0} {
        error "slew thresholds for $edge leave no span"
    }
    return [expr {$slew * [dict get $header slew_derate_from_library] / $span}]
}
