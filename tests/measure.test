# ------------------------------------------------------------------------
# measure.test   threshold measurements against an RC hand calculation
# ------------------------------------------------------------------------

namespace import ::tcltest::*

set header [wuxcor::liberty::corner_header tt]
set vdd 1.8
set resistance 10e3
set capacitance 100e-15
set rc [expr {$resistance * $capacitance}]

# RC step deck
proc rc_run {name lines} {
    variable resistance
    variable capacitance
    set deck [join [list "* RC step response for the measurement tests" \
        "vin in 0 pwl(0 0 100p 0 100.1p 1.8 20n 1.8 40n 1.8 40.0001n 0)" \
        "r1 in out $resistance" "c1 out 0 $capacitance" \
        ".option reltol=1e-6" ".control" "tran 1p 60n 0 5p" {*}$lines quit ".endc" ".end"] \n]
    set folder [wuxcor::ngspice::prepare [wuxcor::path build tests measure $name] $deck]
    wuxcor::ngspice::run_all [list $folder] [file join [file dirname $folder] $name.jobs] 1
    return $folder
}

# Within 1 % of the hand value, else an error naming both
proc hand_check {measured hand} {
    if {abs($measured - $hand) > 0.01 * abs($hand)} {
        error "measured [format %.4g $measured] s against [format %.4g $hand] s by hand"
    }
    return ok
}

# rising input at 100 ps, falling input at 40 ns
set good [rc_run good [list \
    [wuxcor::measure::delay d_rise in rise out rise $header $vdd] \
    [wuxcor::measure::delay d_fall in fall out fall $header $vdd 30e-9] \
    [wuxcor::measure::slew s_rise out rise $header $vdd] \
    [wuxcor::measure::slew s_fall out fall $header $vdd 30e-9]]]
set values [wuxcor::ngspice::results $good {d_rise d_fall s_rise s_fall}]

test rc-delay-rise {rising t50 is RC ln 2} -body {
    hand_check [dict get $values d_rise] [expr {$rc * log(2)}]
} -result ok

test rc-delay-fall {falling t50 is RC ln 2} -body {
    hand_check [dict get $values d_fall] [expr {$rc * log(2)}]
} -result ok

test rc-slew-rise {rising 20 to 80 % time is RC ln 4} -body {
    hand_check [dict get $values s_rise] [expr {$rc * log(4)}]
} -result ok

test rc-slew-fall {falling 80 to 20 % time is RC ln 4} -body {
    hand_check [dict get $values s_fall] [expr {$rc * log(4)}]
} -result ok

# Swapped threshold: slew's lower level where the delay threshold belongs
test rc-swapped-threshold {a delay taken at the 20 % level misses the hand value} -body {
    set swapped [dict replace $header output_threshold_pct_rise [dict get $header slew_lower_threshold_pct_rise]]
    set folder [rc_run threshold [list [wuxcor::measure::delay d_rise in rise out rise $swapped $vdd]]]
    hand_check [dict get [wuxcor::ngspice::results $folder d_rise] d_rise] [expr {$rc * log(2)}]
} -returnCodes error -match glob -result {measured * by hand}

# Swapped edge: the output falls only at 40 ns, so the measure spans the wrong edges
test rc-swapped-edge {a delay to the falling output edge misses the hand value} -body {
    set folder [rc_run edge [list [wuxcor::measure::delay d_rise in rise out fall $header $vdd]]]
    hand_check [dict get [wuxcor::ngspice::results $folder d_rise] d_rise] [expr {$rc * log(2)}]
} -returnCodes error -match glob -result {measured * by hand}

test rc-just-past {a value 1.1 % off fails the 1 % check} -body {
    hand_check [expr {1.011 * $rc * log(2)}] [expr {$rc * log(2)}]
} -returnCodes error -match glob -result {measured *}

test rc-just-inside {a value 0.9 % off passes the 1 % check} -body {
    hand_check [expr {0.991 * $rc * log(2)}] [expr {$rc * log(2)}]
} -result ok

test ramp-span {a 20 to 80 % slew of 0.6 ns is a 1 ns full ramp at derate 1} -body {
    format %.6f [wuxcor::measure::ramp 0.6 rise $header]
} -result [format %.6f [expr {0.6 * [dict get $header slew_derate_from_library] / 0.6}]]

test edge-name {an edge other than rise or fall is refused} -body {
    wuxcor::measure::slew s out up $header $vdd
} -returnCodes error -result {edge must be rise or fall, not 'up'}
