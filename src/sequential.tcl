# ------------------------------------------------------------------------
# sequential.tcl   flip-flop characterisation in ngspice
# ------------------------------------------------------------------------

namespace eval wuxcor::characterize {
    # Kit flip-flops: data, clock (rising edge) and output pins
    variable flops {
        sky130_fd_sc_hd__dfxtp_1 {data D clock CLK output Q}
    }

    # Constraint tables: clock slew by data slew, in ns. Setup and hold bend with both slews
    # up to about 1 ns and cross zero there, where the bound between points is 2 ps, so the
    # steps grow only from 25 ps to 0.35 ns; make between_constraints checks every interval.
    variable constraint_slews {0.005 0.03 0.08 0.16 0.27 0.4 0.58 0.82 1.15 1.5}

    # Setup and hold: a capture counts while the clock-to-output delay is pushed out by no
    # more than this share of its value with data long settled
    variable push_out 0.10
    variable bisection_steps 14

    # Neighbour brackets, in bisection steps: the first bracket is 2^7 final steps wide, and
    # one that does not hold is widened fourfold past its failing end, at most twice
    variable neighbour_steps 7
    variable widen_steps     2
    variable widenings       2

    # Data slew of clock-to-output runs, in ns; data settles long before the clock
    variable data_slew 0.08

    # Stage data pins: capacitors of the delay match, in pF
    variable match_loads {0.0005 0.001 0.002 0.003 0.004 0.005 0.006 0.008 0.01 0.014 0.02}
}

# ------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------

proc wuxcor::characterize::is_flop {cell} {
    variable flops
    return [dict exists $flops $cell]
}

# A kit flip-flop, described from its netlist and LEF as combinational cells are.
proc wuxcor::characterize::flop_setup {cell corner folder} {
    variable flops
    set data [cell_setup $cell $corner $folder]
    return [dict merge $data [dict get $flops $cell] [dict create open {}]]
}

# Control lines that set parameters and run one transient.
proc wuxcor::characterize::flop_transient {values stop {step 0}} {
    set lines {}
    dict for {name value} $values {
        lappend lines [format "alterparam %s=%.9g" $name $value]
    }
    lappend lines reset
    if {$step > 0} {
        lappend lines [format "tran %.6gn %.6gn" [expr {$step * 1e9}] [expr {$stop * 1e9}]]
    } else {
        set step [expr {$stop / 600.0}]
        lappend lines [format "tran %.6gn %.6gn 0 %.6gn" [expr {$step * 1e9}] [expr {$stop * 1e9}] [expr {$step * 1e9}]]
    }
    return $lines
}

# kind names the deck's simulator options in src/tolerance.tcl: flop_clock, constraint,
# flop_pins or flop_states. A data key models names a file included in place of the kit's
# corner models (signoff's header).
proc wuxcor::characterize::flop_deck {data title runs kind} {
    set models [expr {[dict exists $data models] ? [dict get $data models] : ""}]
    set values [dict create TITLE $title CORNER_NAME [dict get $data corner] \
                    CORNER [wuxcor::ngspice::model_lines [dict get $data corner] $models] \
                    NETLIST [dict get $data netlist] OPTIONS_KIND $kind \
                    CLOCK [node [dict get $data clock]] DATA [node [dict get $data data]] \
                    PORTS [ports_text $data] CELL [dict get $data cell] \
                    OUTPUT [node [dict get $data output]] RUNS [join $runs \n]]
    return [wuxcor::ngspice::render flop.sp $values]
}

# ------------------------------------------------------------------------
# Timeline
# ------------------------------------------------------------------------

# Clock and data times of one run, in s: the first clock edge stores the opposite of the
# value under test, and the third edge (the second rise) is the one measured.
# span is how far data may move on either side of that edge, and settle is the time
# the output needs to reach its rail after the first edge.
proc wuxcor::characterize::timeline {header clock_slew data_slew span {settle 0}} {
    set rc [expr {[wuxcor::measure::ramp $clock_slew rise $header] * 1e-9}]
    set rd [expr {[wuxcor::measure::ramp $data_slew rise $header] * 1e-9}]
    set tc1 50e-12
    set tc2 [expr {$tc1 + $rc + 0.5e-9 + $settle}]
    set tc3 [expr {max($tc2 + $rc + 0.5e-9, $tc1 + $rc + 1e-9 + $rd + $span)}]
    set crossing [expr {$tc3 + $rc * [dict get $header input_threshold_pct_rise] / 100.0}]
    return [dict create rc $rc rd $rd tc1 $tc1 tc2 $tc2 tc3 $tc3 crossing $crossing]
}

# Start of a data ramp whose threshold crossing lies at time, for a data edge.
proc wuxcor::characterize::data_start {header time rd edge} {
    return [expr {$time - $rd * [dict get $header input_threshold_pct_$edge] / 100.0}]
}

proc wuxcor::characterize::opposite {edge} {
    wuxcor::measure::check_edge $edge
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# ------------------------------------------------------------------------
# Clock to output
# ------------------------------------------------------------------------

# One clock-to-output transient for an output edge; returns {lines stop}.
proc wuxcor::characterize::clock_run {data header edge clock_slew load tag} {
    variable data_slew
    set vdd [dict get $data vdd]
    set times [timeline $header $clock_slew $data_slew 1e-9 [expr {50e-9 * $load}]]
    set value [expr {$edge eq "rise" ? $vdd : 0.0}]
    set start [data_start $header [expr {[dict get $times crossing] - 1e-9}] [dict get $times rd] $edge]
    set stop [expr {[dict get $times tc3] + [dict get $times rc] + 1e-9 + 50e-9 * $load}]
    set values [dict create rc [dict get $times rc] tc1 [dict get $times tc1] tc2 [dict get $times tc2] \
        tc3 [dict get $times tc3] rd [dict get $times rd] td1 $start td2 [expr {$stop + 1e-9}] \
        d0 [expr {$vdd - $value}] d1 $value d2 $value load [expr {$load * 1e-12}]]
    set lines [flop_transient $values $stop]

    # after the falling clock edge, the next clock rise is the measured one
    set from [expr {[dict get $times tc2] * 1e9}]
    set clock [node [dict get $data clock]]
    set out [node [dict get $data output]]
    lappend lines [wuxcor::measure::delay d_$tag $clock rise $out $edge $header $vdd ${from}e-9]
    lappend lines [wuxcor::measure::slew s_$tag $out $edge $header $vdd ${from}e-9]
    set window [format "from=%.6gn to=%.6gn" [expr {[dict get $times tc3] * 1e9}] [expr {$stop * 1e9}]]
    lappend lines "meas tran q_$tag integ i(vpwr) $window"
    lappend lines "meas tran qclk_$tag integ i(vclk) $window"
    return [list $lines [expr {$stop - [dict get $times tc3]}]]
}

# ------------------------------------------------------------------------
# Setup and hold
# ------------------------------------------------------------------------

# Control lines of one constraint search. kind is setup or hold, and edge is the data
# transition nearest the clock edge, as in Liberty's rise_constraint and fall_constraint:
# a setup run stores the value that edge brings, a hold run the value it takes away.
# The reference run gives the settled clock-to-output delay, both ends of the bracket must
# disagree, then a fixed count of bisection steps follows.
# A bracket {low high} in s replaces the default one, and steps the default step count.
# Its ends may be ngspice expressions, such as an earlier search's c_ vector plus a margin.
# around, an ngspice expression in s (a neighbour's c_ vector), starts the search from a
# neighbour bracket instead (see neighbour_bracket).
# With retry 1 a trial whose transient stops short (ngspice's "Timestep too small") runs
# again once at a quarter of the maximum step and echoes a retried line for the parser;
# a second stop echoes "retry failed", which the parser refuses.
proc wuxcor::characterize::constraint_runs {data header kind edge clock_slew data_slew load tag {bracket {}} {steps ""} {around ""} {retry 0}} {
    variable push_out
    variable bisection_steps
    if {$steps eq ""} {
        set steps $bisection_steps
    }
    if {$kind ni {setup hold}} {
        error "constraint kind must be setup or hold, not '$kind'"
    }
    if {[llength $bracket] && $around ne ""} {
        error "a constraint search takes a bracket or a neighbour, not both"
    }
    set stored [expr {$kind eq "setup" ? $edge : [opposite $edge]}]
    set vdd [dict get $data vdd]
    set clock [node [dict get $data clock]]
    set out [node [dict get $data output]]

    # data may sit this far on either side of the clock crossing
    set reach [expr {([wuxcor::measure::ramp $clock_slew rise $header]
                      + [wuxcor::measure::ramp $data_slew $edge $header]) * 1e-9 + 0.5e-9}]
    set times [timeline $header $clock_slew $data_slew [expr {$reach + [wuxcor::measure::ramp $data_slew rise $header] * 1e-9 + 1e-9}] \
                   [expr {50e-9 * $load}]]
    set crossing [dict get $times crossing]
    set rd [dict get $times rd]
    set stop [expr {$crossing + $reach + $rd + 2e-9 + 50e-9 * $load}]
    set value [expr {$stored eq "rise" ? $vdd : 0.0}]
    set other [expr {$vdd - $value}]
    set sign [expr {$stored eq "rise" ? 1 : -1}]
    set half [expr {[dict get $header output_threshold_pct_$stored] / 100.0 * $vdd}]
    set early [data_start $header [expr {$crossing - $reach - $rd - 1e-9}] $rd $stored]

    # reference: data settled long before and held long after the edge
    set base [dict create rc [dict get $times rc] tc1 [dict get $times tc1] tc2 [dict get $times tc2] \
        tc3 [dict get $times tc3] rd $rd load [expr {$load * 1e-12}] d0 $other d1 $value]
    set reference [dict merge $base [dict create td1 $early td2 [expr {$stop + 1e-9}] d2 $value]]
    set lines [flop_transient $reference $stop]
    set from [expr {[dict get $times tc2] * 1e9}]
    lappend lines [wuxcor::measure::delay r_$tag $clock rise $out $stored $header $vdd ${from}e-9]
    lappend lines [format "let deadline = %.9g + %.6g * r_%s" $crossing [expr {1 + $push_out}] $tag]

    # Every run's plot is thrown away once what the search carries is in the const plot;
    # otherwise a session keeps all of them, and a 10 x 10 table's runs fill memory.
    lappend lines "destroy all"

    # search variable: setup time before, or hold time after, the clock crossing
    if {$kind eq "setup"} {
        set moving td1
        set place [format "let position = %.9g - offset - %.9g" $crossing \
                       [expr {$rd * [dict get $header input_threshold_pct_$edge] / 100.0}]]
        set fixed [dict create td2 [expr {$stop + 1e-9}] d2 $value]
    } else {
        set moving td2
        set place [format "let position = %.9g + offset - %.9g" $crossing \
                       [expr {$rd * [dict get $header input_threshold_pct_$edge] / 100.0}]]
        set fixed [dict create td1 $early d2 $other]
    }
    dict for {name setting} $fixed {
        lappend lines [format "alterparam %s=%.9g" $name $setting]
    }

    # one trial at the offset held in 'offset'; sets 'pass'
    set step [expr {$stop / 600}]
    set trial [list \
        $place \
        "alterparam $moving = \$&position" \
        reset \
        [format "tran %.6gn %.6gn 0 %.6gn" [expr {$step * 1e9}] [expr {$stop * 1e9}] [expr {$step * 1e9}]]]
    if {$retry} {
        # against the stop as the tran line prints it, to six digits
        set reached [format "if tend lt %.9g" [expr {[format %.6g [expr {$stop * 1e9}]] * 1e-9 * (1 - 1e-6)}]]
        lappend trial "let tend = vecmax(time)" $reached \
            "echo retried at a finer step: $tag" "destroy all" "let tend = 0" reset \
            [format "tran %.6gn %.6gn 0 %.6gn" [expr {$step / 4 * 1e9}] [expr {$stop * 1e9}] [expr {$step / 4 * 1e9}]] \
            "let tend = vecmax(time)" $reached "echo retry failed: $tag" "end" "end"
    }
    lappend trial \
        "meas tran at_deadline find v($out) at=\$&deadline" \
        [format "meas tran at_end find v($out) at=%.9g" [expr {$stop - 1e-12}]] \
        [format "let pass = (%d * (at_deadline - %.6g) gt 0) * (%d * (at_end - %.6g) gt 0)" \
             $sign $half $sign $half] \
        "destroy all"

    # bracket
    if {$around ne ""} {
        lappend lines {*}[neighbour_bracket $trial $tag $around $reach $steps]
    } else {
        set high [expr {$reach}]
        set low [expr {-$reach}]
        if {[llength $bracket]} {
            lassign $bracket low high
        }
        lappend lines "let offset = $high" {*}$trial "let pass_high_$tag = pass"
        lappend lines "let offset = $low" {*}$trial "let pass_low_$tag = pass"
        lappend lines "let high = $high" "let low = $low" "let steps = $steps"
        lappend lines "let widened_$tag = 0" "let fallback_$tag = 0"
    }

    # bisection
    lappend lines "let count = 0"
    lappend lines "while count lt steps"
    lappend lines "let offset = (high + low) / 2" {*}$trial
    lappend lines "if pass gt 0.5" "let high = offset" "else" "let low = offset" "end"
    lappend lines "let count = count + 1" "end"
    lappend lines "let c_$tag = high" "print [lrange [constraint_names $tag] 1 end]"

    # The bracket counts are echoed, not printed, so that the tolerance study does not take
    # them for figures: a count may change between settings while the result does not.
    lappend lines "echo bracket $tag widened \$&widened_$tag fallback \$&fallback_$tag"
    return $lines
}

# Bracket lines of a search that starts near a neighbour's result. Every end lies on the
# grid that the full search bisects, steps of 2 reach / 2^steps from -reach, and every width
# is a power of two of those steps. Bisection then visits the full search's own points and
# ends on the same final bracket wherever the pass boundary is single.
# A bracket that does not hold is replaced by a wider one past its failing end, whose near
# end is the old failing end and so is already proved. A bracket that still does not hold,
# or one that would leave {-reach reach}, falls back to the full default bracket.
proc wuxcor::characterize::neighbour_bracket {trial tag around reach steps} {
    variable neighbour_steps
    variable widen_steps
    variable widenings
    set unit [expr {2.0 * $reach / 2**$steps}]
    set first [expr {min($neighbour_steps, $steps)}]
    set width [expr {$unit * 2**$first}]
    set factor [expr {2**$widen_steps}]
    set edge [format %.17g $reach]
    set limit [format %.17g [expr {$reach + 0.5 * $unit}]]
    set unit [format %.17g $unit]

    # first bracket, centred on the neighbour and shifted inside the default one
    set lines [list \
        [format "let low = -%s + %s * floor((%s + %s) / %s - %.17g + 0.5)" \
             $edge $unit $around $edge $unit [expr {$width / $unit / 2.0}]] \
        "if low lt -$limit" "let low = -$edge" "end" \
        [format "let high = low + %.17g" $width] \
        "if high gt $limit" "let high = $edge" [format "let low = %.17g" [expr {$reach - $width}]] "end" \
        [format "let width = %.17g" $width] "let steps = $first"]
    lappend lines "let offset = high" {*}$trial "let pass_high_$tag = pass"
    lappend lines "let offset = low" {*}$trial "let pass_low_$tag = pass"

    # widening
    lappend lines "let widened_$tag = 0" "let count = 0" "while count lt $widenings"
    lappend lines "if pass_high_$tag lt 0.5"
    lappend lines "if high + $factor * width le $limit"
    lappend lines "let width = $factor * width" "let steps = steps + $widen_steps"
    lappend lines "let low = high" "let pass_low_$tag = 0" "let high = low + width"
    lappend lines "let offset = high" {*}$trial "let pass_high_$tag = pass" "let widened_$tag = widened_$tag + 1"
    lappend lines "end" "else" "if pass_low_$tag gt 0.5"
    lappend lines "if low - $factor * width ge -$limit"
    lappend lines "let width = $factor * width" "let steps = steps + $widen_steps"
    lappend lines "let high = low" "let pass_high_$tag = 1" "let low = high - width"
    lappend lines "let offset = low" {*}$trial "let pass_low_$tag = pass" "let widened_$tag = widened_$tag + 1"
    lappend lines "end" "end" "end" "let count = count + 1" "end"

    # fallback
    lappend lines "let fallback_$tag = 0" "if (pass_high_$tag lt 0.5) | (pass_low_$tag gt 0.5)"
    lappend lines "let fallback_$tag = 1" "let high = $edge" "let low = -$edge" "let steps = $steps"
    lappend lines "let offset = high" {*}$trial "let pass_high_$tag = pass"
    lappend lines "let offset = low" {*}$trial "let pass_low_$tag = pass"
    lappend lines "end"
    return $lines
}

# The searched value of a constraint run, once its bracket is proved.
proc wuxcor::characterize::constraint_value {values tag folder} {
    set high [dict get $values pass_high_$tag]
    set low [dict get $values pass_low_$tag]
    if {$high < 0.5 || $low > 0.5} {
        error "$folder: constraint search $tag has no bracket (far end passes: $high, near end passes: $low)"
    }
    return [dict get $values c_$tag]
}

proc wuxcor::characterize::constraint_names {tag} {
    return [list r_$tag pass_high_$tag pass_low_$tag c_$tag]
}

# Lines that make the vectors a search carries from run to run, before the first run.
proc wuxcor::characterize::constraint_keep {tags {retry 0}} {
    set names {deadline position offset pass high low count steps width}
    if {$retry} {
        lappend names tend
    }
    foreach tag $tags {
        lappend names {*}[lrange [constraint_names $tag] 1 end] widened_$tag fallback_$tag
    }
    return [lmap name $names {string cat "let $name = 0"}]
}

# Deck of constraint searches in one session. Each search is {tag kind edge clock_slew
# data_slew load bracket steps around}, in constraint_runs' terms, and may start from the
# c_ vector of a search before it. retry is constraint_runs' own.
proc wuxcor::characterize::constraint_deck {data header title searches {retry 0}} {
    set runs {}
    set tags {}
    foreach search $searches {
        lassign $search tag kind edge clock_slew data_slew load bracket steps around
        lappend runs {*}[constraint_runs $data $header $kind $edge $clock_slew $data_slew $load $tag \
                             $bracket $steps $around $retry]
        lappend tags $tag
    }
    return [flop_deck $data $title [list {*}[constraint_keep $tags $retry] {*}$runs] constraint]
}

# Run folder of a constraint session, prepared and not run.
proc wuxcor::characterize::constraint_session {data header title searches folder} {
    return [wuxcor::ngspice::prepare $folder [constraint_deck $data $header $title $searches]]
}

# One search of a finished session: {value reference_delay widened fallback}, times in s,
# with the count of widenings and 1 where the default bracket was taken.
proc wuxcor::characterize::constraint_result {folder tag} {
    set values [wuxcor::ngspice::results $folder [constraint_names $tag]]
    return [list [constraint_value $values $tag $folder] [dict get $values r_$tag] {*}[bracket_proof $folder $tag]]
}

# {widened fallback} of one search as its session echoed them.
proc wuxcor::characterize::bracket_proof {folder tag} {
    set channel [open [file join $folder ngspice.log]]
    set text [read $channel]
    close $channel
    if {![regexp -line [format {^bracket %s widened (\d+) fallback (\d+)\s*$} $tag] $text -> widened fallback]} {
        error "$folder: no bracket line for search $tag"
    }
    return [list $widened $fallback]
}

# ------------------------------------------------------------------------
# Leakage and pins
# ------------------------------------------------------------------------

# Stored states as {data clock stored}: every level of data and clock with either stored value.
proc wuxcor::characterize::flop_states {} {
    return [vectors 3]
}

# Supply current once the flop has stored a value and its inputs have settled. Some inner
# nodes settle through leakage alone: the supply current still fell 200-fold from 5 ns to
# 100 us in a probe on dfxtp_1, and moved by 0.5 % from 100 us to 1 ms, so each state runs
# for 100 us.
proc wuxcor::characterize::leakage_runs {data header} {
    set vdd [dict get $data vdd]
    set times [timeline $header 0.02 0.02 0]
    set stop 100e-6
    set lines {}
    set index 0
    foreach state [flop_states] {
        lassign $state level clock stored
        set values [dict create rc [dict get $times rc] rd [dict get $times rd] load 1e-15 \
            tc1 [dict get $times tc1] d0 [expr {$stored * $vdd}] d1 [expr {$level * $vdd}] d2 [expr {$level * $vdd}] \
            td1 [expr {[dict get $times tc1] + [dict get $times rc] + 1.5e-9}] td2 [expr {$stop + 1e-9}]]
        # the clock ends low after a fall, or stays high after the storing edge
        if {$clock} {
            dict set values tc2 [expr {$stop + 1e-9}]
            dict set values tc3 [expr {$stop + 3e-9}]
        } else {
            dict set values tc2 [dict get $times tc2]
            dict set values tc3 [expr {$stop + 3e-9}]
        }
        lappend lines {*}[flop_transient $values $stop 10e-9]
        lappend lines [format "meas tran leak_%d avg i(vpwr) from=%.6gn to=%.6gn" $index \
                           [expr {0.9 * $stop * 1e9}] [expr {$stop * 1e9}]]
        lappend lines [format "meas tran level_%d find v(%s) at=%.6gn" $index \
                           [node [dict get $data output]] [expr {($stop - 1e-12) * 1e9}]]
        incr index
    }
    return $lines
}

# Data pin: a rise then a fall with the clock held low, so the first latch is open.
# Clock pin: a fall then a rise with data equal to the stored value, so the output holds.
proc wuxcor::characterize::pin_runs {data header slew tag} {
    set vdd [dict get $data vdd]
    set lines {}

    # data pin
    set times [timeline $header $slew $slew 0]
    set rd [dict get $times rd]
    set first 0.2e-9
    set second [expr {$first + $rd + 1.5e-9}]
    set stop [expr {$second + $rd + 1.5e-9}]
    set values [dict create rc [dict get $times rc] tc1 [expr {$stop + 1e-9}] tc2 [expr {$stop + 3e-9}] \
        tc3 [expr {$stop + 5e-9}] rd $rd td1 $first td2 $second d0 0 d1 $vdd d2 0 load 1e-15]
    lappend lines {*}[flop_transient $values $stop]
    foreach {name from to} [list rise [expr {$first - 0.1e-9}] [expr {$second - 0.1e-9}] \
                                 fall [expr {$second - 0.1e-9}] $stop] {
        set window [format "from=%.6gn to=%.6gn" [expr {$from * 1e9}] [expr {$to * 1e9}]]
        lappend lines "meas tran qd_${name}_$tag integ i(vdata) $window"
        lappend lines "meas tran ed_${name}_$tag integ i(vpwr) $window"
        lappend lines [format "let wd_${name}_$tag = %.9g" [expr {$to - $from}]]
        lappend lines "print wd_${name}_$tag"
    }

    # clock pin, output holding a stored 1
    set times [timeline $header $slew $slew 0]
    set rc [dict get $times rc]
    set stop [expr {[dict get $times tc3] + $rc + 1.5e-9}]
    set values [dict create rc $rc tc1 [dict get $times tc1] tc2 [dict get $times tc2] tc3 [dict get $times tc3] \
        rd $rd td1 [expr {$stop + 1e-9}] td2 [expr {$stop + 3e-9}] d0 $vdd d1 $vdd d2 $vdd load 1e-15]
    lappend lines {*}[flop_transient $values $stop]
    foreach {name from to} [list fall [expr {[dict get $times tc2] - 0.1e-9}] [expr {[dict get $times tc3] - 0.1e-9}] \
                                 rise [expr {[dict get $times tc3] - 0.1e-9}] $stop] {
        set window [format "from=%.6gn to=%.6gn" [expr {$from * 1e9}] [expr {$to * 1e9}]]
        lappend lines "meas tran qc_${name}_$tag integ i(vclk) $window"
        lappend lines "meas tran ec_${name}_$tag integ i(vpwr) $window"
        lappend lines [format "let wc_${name}_$tag = %.9g" [expr {$to - $from}]]
        lappend lines "print wc_${name}_$tag"
    }
    lappend lines [format "meas tran held_$tag find v(%s) at=%.6gn" [node [dict get $data output]] [expr {($stop - 1e-12) * 1e9}]]
    return $lines
}

proc wuxcor::characterize::pin_names {tag} {
    set names {}
    foreach edge {rise fall} {
        lappend names qd_${edge}_$tag ed_${edge}_$tag wd_${edge}_$tag qc_${edge}_$tag ec_${edge}_$tag wc_${edge}_$tag
    }
    lappend names held_$tag
    return $names
}

# ------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------

# Run folders of one flop: states, pins, clock to output, and one per constraint kind and edge.
# With sample 1 the clock-to-output sessions run the sample's points only.
proc wuxcor::characterize::flop_decks {data header {sample 0}} {
    variable constraint_slews
    set cell [dict get $data cell]
    set root [dict get $data folder]
    lassign [grid_of $cell] slews loads
    set folders {}

    set deck [flop_deck $data "$cell stored states" [leakage_runs $data $header] flop_states]
    lappend folders [wuxcor::ngspice::prepare [file join $root states] $deck]

    set runs [pin_runs $data $header [reference_slew $cell] ref]
    lappend folders [wuxcor::ngspice::prepare [file join $root pins] [flop_deck $data "$cell pins" $runs flop_pins]]

    # clock to output, one session per output edge
    foreach edge {rise fall} {
        set runs {}
        foreach point [grid_points $slews $loads $sample] {
            lassign $point point_edge i j slew load
            if {$point_edge eq $edge} {
                lassign [clock_run $data $header $edge $slew $load ${edge}_${i}_$j] lines
                lappend runs {*}$lines
            }
        }
        set title "$cell [dict get $data clock] to [dict get $data output], output $edge"
        lappend folders [wuxcor::ngspice::prepare [file join $root [sample_folder clock_$edge $sample]] \
                             [flop_deck $data $title $runs flop_clock]]
    }

    # Vectors made by let after a transient belong to that run's plot and vanish with the
    # next one, so every vector the search carries over is made first, in the const plot.
    # The first point of a table runs the full search and every later one starts from its
    # neighbour of the previous clock slew, or along the first row from the previous data slew.
    lassign [reference_point $cell] - load
    set indices [axis_indices [llength $constraint_slews] $sample]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set searches {}
            foreach i $indices {
                foreach j $indices {
                    set around [constraint_neighbour $i $j $indices]
                    if {$around ne ""} {
                        set around c_$around
                    }
                    lappend searches [list ${i}_$j $kind $edge [lindex $constraint_slews $i] \
                                          [lindex $constraint_slews $j] $load {} "" $around]
                }
            }
            lappend folders [constraint_session $data $header "$cell $kind, data $edge" $searches \
                                 [file join $root [sample_folder ${kind}_$edge $sample]]]
        }
    }
    return $folders
}

# Run folder of a flop session; a sample keeps its own.
proc wuxcor::characterize::sample_folder {name sample} {
    check_sample $sample
    return [expr {$sample ? "${name}_sample" : $name}]
}

# Tag of the point a constraint search at row i, column j starts from; '' for the first.
# indices are those of both axes that the table holds.
proc wuxcor::characterize::constraint_neighbour {i j indices} {
    set row [lsearch -exact $indices $i]
    set column [lsearch -exact $indices $j]
    if {$row < 0 || $column < 0} {
        error "constraint point ${i}_$j is not among the indices {$indices}"
    }
    if {$row > 0} {
        return [lindex $indices $row-1]_$j
    }
    if {$column > 0} {
        return ${i}_[lindex $indices $column-1]
    }
    return ""
}

proc wuxcor::characterize::reference_slew {cell} {
    return [lindex [reference_point $cell] 0]
}

# ------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------

proc wuxcor::characterize::flop_model {data header {sample 0}} {
    variable constraint_slews
    set cell [dict get $data cell]
    set root [dict get $data folder]
    set vdd [dict get $data vdd]
    set clock [dict get $data clock]
    set input [dict get $data data]
    set output [dict get $data output]
    lassign [grid_of $cell] slews loads

    # leakage, checking that each state holds its stored value
    set names {}
    set count [llength [flop_states]]
    for {set index 0} {$index < $count} {incr index} {
        lappend names leak_$index level_$index
    }
    set values [wuxcor::ngspice::results [file join $root states] $names]
    set leakage {}
    set total 0.0
    set index 0
    foreach state [flop_states] {
        lassign $state level clock_level stored
        set seen [expr {[dict get $values level_$index] / $vdd}]
        if {($stored && $seen < 0.9) || (!$stored && $seen > 0.1)} {
            error "[file join $root states]: $output is [format %.3f [dict get $values level_$index]] V\
                   where it should hold $stored"
        }
        set power [expr {-[dict get $values leak_$index] * $vdd * 1e9}]
        set when [join [list [expr {$level ? $input : "!$input"}] [expr {$clock_level ? $clock : "!$clock"}] \
                             [expr {$stored ? $output : "!$output"}]] &]
        lappend leakage [dict create when $when value $power]
        set total [expr {$total + $power}]
        incr index
    }
    set mean_leakage [expr {$total / $count * 1e-9}]

    # pins: charge over swing, energy less leakage over its window
    set values [wuxcor::ngspice::results [file join $root pins] [pin_names ref]]
    if {[dict get $values held_ref] / $vdd < 0.9} {
        error "[file join $root pins]: $output did not hold its stored 1 through the clock-pin run"
    }
    set pins [dict create]
    set data_pin [dict create direction input]
    set clock_pin [dict create direction input clock true]
    foreach edge {rise fall} sign {-1 1} {
        dict set data_pin ${edge}_capacitance [expr {$sign * [dict get $values qd_${edge}_ref] / $vdd * 1e12}]
        dict set clock_pin ${edge}_capacitance [expr {$sign * [dict get $values qc_${edge}_ref] / $vdd * 1e12}]
        dict set data_pin ${edge}_energy [expr {(-[dict get $values ed_${edge}_ref] * $vdd
            - $mean_leakage * [dict get $values wd_${edge}_ref]) * 1e12}]
        dict set clock_pin ${edge}_energy [expr {(-[dict get $values ec_${edge}_ref] * $vdd
            - $mean_leakage * [dict get $values wc_${edge}_ref]) * 1e12}]
    }
    foreach pin {data_pin clock_pin} {
        set entry [set $pin]
        if {[dict get $entry rise_capacitance] <= 0 || [dict get $entry fall_capacitance] <= 0} {
            error "$cell: pin charge has the wrong sign ([dict get $entry rise_capacitance],\
                   [dict get $entry fall_capacitance] pF)"
        }
        dict set entry capacitance [expr {0.5 * ([dict get $entry rise_capacitance] + [dict get $entry fall_capacitance])}]
        set $pin $entry
    }

    # clock to output
    set points [grid_points $slews $loads $sample]
    set names {rise {} fall {}}
    foreach point $points {
        lassign $point edge i j
        dict lappend names $edge d_${edge}_${i}_$j s_${edge}_${i}_$j q_${edge}_${i}_$j qclk_${edge}_${i}_$j
    }
    set values [dict create]
    dict for {edge wanted} $names {
        set values [dict merge $values [wuxcor::ngspice::results [file join $root [sample_folder clock_$edge $sample]] $wanted]]
    }
    set tables [dict create]
    foreach point $points {
        lassign $point edge i j slew load
        set tag ${edge}_${i}_$j
        lassign [clock_run $data $header $edge $slew $load $tag] - window
        lassign [timing_at $values $point $header] delay transition
        set energy [expr {-[dict get $values q_$tag] * $vdd - $mean_leakage * $window}]
        if {$edge eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        dict set tables cell_$edge $i $j $delay
        dict set tables ${edge}_transition $i $j $transition
        dict set tables ${edge}_power $i $j [expr {$energy * 1e12}]
    }
    set arc [dict create pin $clock sense non_unate type rising_edge when "" output $output]
    foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set arc $kind [table_rows $tables $kind [axis_indices [llength $slews] $sample] \
                                [axis_indices [llength $loads] $sample]]
    }

    # setup and hold
    set constraints {}
    set indices [axis_indices [llength $constraint_slews] $sample]
    foreach kind {setup hold} {
        set group [dict create pin $clock type ${kind}_rising]
        foreach edge {rise fall} {
            set folder [file join $root [sample_folder ${kind}_$edge $sample]]
            set names {}
            foreach i $indices {
                foreach j $indices {
                    lappend names {*}[constraint_names ${i}_$j]
                }
            }
            set values [wuxcor::ngspice::results $folder $names]
            set rows {}
            foreach i $indices {
                set row {}
                foreach j $indices {
                    lappend row [expr {[constraint_value $values ${i}_$j $folder] * 1e9}]
                }
                lappend rows $row
            }
            dict set group ${edge}_constraint $rows
        }
        lappend constraints $group
    }
    dict set data_pin constraints $constraints

    dict set pins $input $data_pin
    dict set pins $clock $clock_pin
    dict set pins $output [dict create direction output function IQ]
    set model [dict create name $cell area [dict get $data area] pins $pins arcs [list $arc] \
                   slews [axis_values $slews $sample] loads [axis_values $loads $sample] \
                   constraint_slews [axis_values $constraint_slews $sample] \
                   ff [dict create clocked_on $clock next_state $input] \
                   leakage $leakage cell_leakage_power [expr {$mean_leakage * 1e9}] \
                   supplies [dict get $data supplies]]
    if {$sample} {
        dict set model sampled_from "[llength $slews]x[llength $loads]"
    }
    return $model
}

# Rows of one kind of table at the slew indices rows and load indices columns.
proc wuxcor::characterize::table_rows {tables kind rows columns} {
    set found {}
    foreach i $rows {
        set row {}
        foreach j $columns {
            if {![dict exists $tables $kind $i $j]} {
                error "no $kind value at slew index $i, load index $j"
            }
            lappend row [dict get $tables $kind $i $j]
        }
        lappend found $row
    }
    return $found
}

# Definition of setup and hold, for the header comment of a library.
proc wuxcor::characterize::constraint_notes {} {
    variable push_out
    variable bisection_steps
    set percent [format %g [expr {100 * $push_out}]]
    return [list \
        "Setup and hold: the least data-to-clock separation, at the delay thresholds, at which the" \
        "flip-flop stores the new value with its clock-to-output delay pushed out by at most $percent %" \
        "over the delay with data long settled; found by bisection to 1/2^$bisection_steps of the full bracket," \
        "each search after the first of a table starting from a bracket around its neighbour's result."]
}

# ------------------------------------------------------------------------
# SRAM pin stages
# ------------------------------------------------------------------------

# A stage cut by bench: ports D (the macro pin), CLK (clk0), Q, VDD, VSS and PROBE. ports,
# when given, are those already read from a netlist that includes the stage's.
proc wuxcor::characterize::stage_setup {cell netlist corner folder {ports {}}} {
    if {![llength $ports]} {
        set ports [wuxcor::spice::ports $netlist $cell]
    }
    foreach port {D CLK Q VDD VSS} {
        if {$port ni $ports} {
            error "$netlist: stage $cell has no port $port"
        }
    }
    return [dict create cell $cell corner $corner folder $folder netlist [file normalize $netlist] \
                ports $ports inputs {D CLK} output Q data D clock CLK area "" open {PROBE} \
                vdd [dict get [wuxcor::kit::corner $corner] vdd] supplies {VDD primary_power VSS primary_ground}]
}

# ------------------------------------------------------------------------
# Delay-matched data pin capacitance
# ------------------------------------------------------------------------

# The stage's data pin takes, for each edge, the capacitor that gives the victim driver the
# same delay as the pin itself, with both driven through the launch path. Charge over the
# whole swing also counts what flows after the pin has crossed its threshold, which the
# driver's delay never sees: 4.74 fF against 3.85 fF for din0[3] falling at tt.
proc wuxcor::characterize::match_deck {data header} {
    variable match_loads
    set vdd [dict get $data vdd]
    set cell [dict get $data cell]
    set victim [wuxcor::waveform::net_of xvictim_driver Y]
    set input [wuxcor::waveform::net_of xvictim_driver A]
    set nodes [lmap port [dict get $data ports] {
        switch -- $port {
            D { set victim }
            CLK { string cat clk }
            VDD { string cat vpwr }
            VSS { string cat vgnd }
            default { string tolower $port }
        }
    }]
    # the pin copy first, then one copy per capacitor, each with both edges
    set chains {}
    set measures {}
    set copies [list pin ""]
    set k 0
    foreach load $match_loads {
        lappend chains [wuxcor::waveform::chain_text _$k] [format "cmatch_%d ${victim}_%d 0 %.6g" $k $k [expr {$load * 1e-12}]]
        lappend copies $k _$k
        incr k
    }
    foreach {tag suffix} $copies {
        foreach edge {rise fall} {
            set in_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
            set name [expr {$tag eq "pin" ? "pin_$edge" : "${edge}_$tag"}]
            lappend measures [wuxcor::measure::delay $name $input$suffix $in_edge $victim$suffix $edge $header $vdd \
                                  [wuxcor::waveform::window_start $in_edge]]
        }
    }
    set deck [wuxcor::ngspice::render pin_match.sp [dict create TITLE "$cell [dict get $data data] delay match" \
        CORNER_NAME [dict get $data corner] CORNER [wuxcor::ngspice::corner_lines [dict get $data corner]] \
        NETLIST [wuxcor::kit::cell_netlist] STAGE [dict get $data netlist] STIMULUS [wuxcor::waveform::stimulus_text] \
        PIN_CHAIN [wuxcor::waveform::chain_text] \
        STAGE_NODES [join $nodes] STAGE_CELL $cell CAP_CHAINS [join $chains \n] MEASURES [join $measures \n]]]
    return [wuxcor::ngspice::prepare [file join [dict get $data folder] match] $deck]
}

proc wuxcor::characterize::match_names {} {
    variable match_loads
    set names {pin_rise pin_fall}
    for {set k 0} {$k < [llength $match_loads]} {incr k} {
        lappend names rise_$k fall_$k
    }
    return $names
}

# Capacitance, in the loads' unit, at which delays rising with load reach target.
proc wuxcor::characterize::matched_capacitance {loads delays target} {
    if {[llength $loads] != [llength $delays] || [llength $loads] < 2} {
        error "[llength $loads] loads against [llength $delays] delays"
    }
    foreach value [list {*}$loads {*}$delays $target] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    for {set k 1} {$k < [llength $loads]} {incr k} {
        if {[lindex $loads $k] <= [lindex $loads $k-1] || [lindex $delays $k] <= [lindex $delays $k-1]} {
            error "delay does not rise with load between [lindex $loads $k-1] and [lindex $loads $k]"
        }
    }
    if {$target < [lindex $delays 0] || $target > [lindex $delays end]} {
        error "delay $target lies outside the matched range [lindex $delays 0] to [lindex $delays end]"
    }
    for {set k 1} {$k < [llength $loads]} {incr k} {
        set high [lindex $delays $k]
        if {$target <= $high} {
            set low [lindex $delays $k-1]
            set from [lindex $loads $k-1]
            return [expr {$from + ([lindex $loads $k] - $from) * double($target - $low) / ($high - $low)}]
        }
    }
}

# {rise C fall C} of a stage's data pin in pF, from its match run.
proc wuxcor::characterize::match_read {data} {
    variable match_loads
    set folder [file join [dict get $data folder] match]
    set values [wuxcor::ngspice::results $folder [match_names]]
    set found [dict create]
    foreach edge {rise fall} {
        set delays {}
        for {set k 0} {$k < [llength $match_loads]} {incr k} {
            lappend delays [dict get $values ${edge}_$k]
        }
        if {[catch {matched_capacitance $match_loads $delays [dict get $values pin_$edge]} capacitance]} {
            error "$folder: $edge: $capacitance"
        }
        dict set found $edge $capacitance
    }
    return $found
}

# Stage run folders in the order of their usual length, longest first. GNU parallel starts
# jobs in list order, and a long session started last leaves a core idle at the end.
proc wuxcor::characterize::longest_first {folders} {
    set ranks {setup_* 0 hold_* 0 match 1 clock_* 2 states 3 pins 4}
    set ranked {}
    foreach folder $folders {
        set rank [llength $ranks]
        foreach {pattern value} $ranks {
            if {[string match $pattern [file tail $folder]]} {
                set rank $value
                break
            }
        }
        lappend ranked [list $rank $folder]
    }
    return [lmap entry [lsort -integer -index 0 $ranked] {lindex $entry 1}]
}

# Characterise stage netlists as flip-flops and write their library.
# curves: noise immunity curves by {pin polarity} from a curve file. pins: cell -> the macro
# pins it answers for, the first naming it and keying its curves; the header lists them.
# Each curve goes into the data pin's setup_rising group as noise_immunity_low (held low)
# or noise_immunity_high (held high), widths in ns and heights in V.
# With sample 1 every table holds the first, middle and last index of each axis of its grid.
# The data pin's delay match keeps all its capacitors, because its capacitance is
# interpolated between them.
proc wuxcor::characterize::stage_library {stages corner work out name command {jobs 0} {curves {}} {pins {}} {sample 0}} {
    check_sample $sample
    set header [wuxcor::liberty::corner_header $corner]
    set root [wuxcor::lock::step $work $corner stages]
    set descriptions {}
    set folders {}
    dict for {cell netlist} $stages {
        set data [stage_setup $cell $netlist $corner [file join $root $cell]]
        lappend descriptions $data
        lappend folders {*}[flop_decks $data $header $sample] [match_deck $data $header]
    }
    wuxcor::ngspice::run_all [longest_first $folders] [file join $root [sample_folder stages $sample].jobs] $jobs
    set written {}
    foreach data $descriptions {
        set model [flop_model $data $header $sample]
        set pin [dict get $data data]
        set matched [match_read $data]
        foreach edge {rise fall} {
            dict set model pins $pin ${edge}_capacitance [dict get $matched $edge]
        }
        dict set model pins $pin capacitance [expr {0.5 * ([dict get $matched rise] + [dict get $matched fall])}]
        if {[dict size $curves]} {
            set model [with_noise $model $pin $curves [lindex [dict get $pins [dict get $data cell]] 0]]
        }
        lappend written $model
    }
    set notes [list {*}[constraint_notes] \
        "Data pin capacitance: for each edge, the capacitor that gives the victim driver" \
        "(inv_1 in the launch path) the same delay as the pin."]
    if {[dict size $pins]} {
        lappend notes "Pins whose cut stages are the same circuit share a cell; each macro pin and its cell:"
        dict for {cell answering} $pins {
            foreach macro_pin $answering {
                lappend notes [format "  %-10s %s" $macro_pin $cell]
            }
        }
    }
    if {$sample} {
        lappend notes {*}[sample_notes [dict keys $stages]]
    }
    set library [dict create name $name corner [wuxcor::kit::corner $corner] header $header \
                     cells $written command $command notes $notes]
    wuxcor::liberty::write $out $library
    return $library
}

# The data pin's setup_rising group with the noise tables of the macro pin's curves.
proc wuxcor::characterize::with_noise {model pin curves macro_pin} {
    set noise {}
    foreach polarity {low high} {
        set key [list $macro_pin $polarity]
        if {![dict exists $curves $key]} {
            continue
        }
        set widths {}
        set heights {}
        foreach {width height} [wuxcor::immunity::points [dict get $curves $key]] {
            lappend widths [expr {$width * 1e9}]
            lappend heights $height
        }
        if {[llength $widths] < 2} {
            error "the curve of $macro_pin held $polarity has [llength $widths] point; a noise table needs two"
        }
        lappend noise noise_immunity_$polarity [list $widths $heights]
    }
    if {![llength $noise]} {
        return $model
    }
    set groups {}
    set placed 0
    foreach group [dict get $model pins $pin constraints] {
        if {[dict get $group type] eq "setup_rising"} {
            dict set group noise $noise
            set placed 1
        }
        lappend groups $group
    }
    if {!$placed} {
        error "[dict get $model name]: no setup_rising group on $pin for the noise tables"
    }
    dict set model pins $pin constraints $groups
    return $model
}

# ------------------------------------------------------------------------
# Small-signal pin capacitance
# ------------------------------------------------------------------------

# Mean small-signal capacitance of a pin over its swing, in pF, with other inputs held
# at the levels given (0 or 1). A second calculation beside charge over swing.
proc wuxcor::characterize::ac_capacitance {netlist cell pin held corner folder {levels 36} {frequency 1e6}} {
    ac_folder $netlist $cell $pin $held $corner $folder $levels $frequency
    wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
    return [ac_read $folder $levels]
}

# Run folder of the small-signal run, prepared and not run.
proc wuxcor::characterize::ac_folder {netlist cell pin held corner folder {levels 36} {frequency 1e6}} {
    set vdd [dict get [wuxcor::kit::corner $corner] vdd]
    set data [dict create ports [wuxcor::spice::ports $netlist $cell]]
    if {$pin ni [dict get $data ports]} {
        error "$netlist: $cell has no port $pin"
    }
    set sources {}
    dict for {name level} $held {
        lappend sources "vheld_[node $name] [node $name] 0 [expr {$level * $vdd}]"
    }
    set runs {}
    for {set k 0} {$k <= $levels} {incr k} {
        set level [expr {$vdd * $k / double($levels)}]
        lappend runs "alter vpin dc = $level" "ac lin 1 $frequency $frequency"
        lappend runs [format "let c_%d = imag(-i(vpin)) / (2 * pi * %g)" $k $frequency] "print c_$k"
    }
    set deck [wuxcor::ngspice::render pin_ac.sp [dict create TITLE "$cell $pin small-signal capacitance" \
        CORNER_NAME $corner CORNER [wuxcor::ngspice::corner_lines $corner] NETLIST [file normalize $netlist] \
        PIN [node $pin] HELD [join $sources \n] PORTS [ports_text $data] CELL $cell RUNS [join $runs \n]]]
    return [wuxcor::ngspice::prepare $folder $deck]
}

# Capacitance in pF of a finished small-signal run of levels + 1 points.
proc wuxcor::characterize::ac_read {folder {levels 36}} {
    set names {}
    for {set k 0} {$k <= $levels} {incr k} {
        lappend names c_$k
    }
    set values [wuxcor::ngspice::results $folder $names]

    # trapezoids over the swing, as charge over swing integrates it
    set total 0.0
    foreach name $names {
        set total [expr {$total + [dict get $values $name]}]
    }
    set total [expr {$total - 0.5 * ([dict get $values c_0] + [dict get $values c_$levels])}]
    return [expr {$total / $levels * 1e12}]
}
