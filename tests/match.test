# ------------------------------------------------------------------------
# match.test   delay-matched stage pin capacitance
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::match {
    variable root [wuxcor::path build tests match]
    variable stage sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage

    proc near {found expected {tolerance 1e-9}} {
        expr {abs($found - $expected) <= $tolerance ? "ok" : "$found against $expected"}
    }

    proc pin_capacitance {edge} {
        variable stage
        set library [wuxcor::liberty::read [wuxcor::path lib pins sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib]]
        set group [lindex [wuxcor::liberty::subgroups $library cell $stage] 0]
        set pin [lindex [wuxcor::liberty::subgroups $group pin D] 0]
        return [dict get $pin attributes ${edge}_capacitance]
    }

    # PWL points of one recorded shape at a slew in ns, starting at 0.5 ns
    proc shaped_pwl {shape edge slew header vdd} {
        set ramp [expr {[wuxcor::measure::ramp $slew $edge $header] * 1e-9}]
        set first [expr {$edge eq "rise" ? 0.0 : $vdd}]
        set points [list 0 $first]
        foreach {time level} $shape {
            set volts [expr {$edge eq "rise" ? $level * $vdd : (1.0 - $level) * $vdd}]
            lappend points [format %.6g [expr {0.5e-9 + $time * $ramp}]] [format %.6g $volts]
        }
        return [join $points]
    }
}

# ------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------

test match-inside {a delay between two loads gives the straight-line capacitance} -body {
    ::test::match::near [wuxcor::characterize::matched_capacitance {1 2 4} {10 20 30} 25] 3.0
} -result ok

test match-first-interval {a delay in the first interval} -body {
    ::test::match::near [wuxcor::characterize::matched_capacitance {1 2 4} {10 20 30} 12] 1.2
} -result ok

test match-ends {delays at the first and last load give those loads} -body {
    list [::test::match::near [wuxcor::characterize::matched_capacitance {1 2 4} {10 20 30} 10] 1] \
        [::test::match::near [wuxcor::characterize::matched_capacitance {1 2 4} {10 20 30} 30] 4]
} -result {ok ok}

test match-below {a delay just under the first load's is refused} -body {
    wuxcor::characterize::matched_capacitance {1 2 4} {10 20 30} 9.999
} -returnCodes error -result {delay 9.999 lies outside the matched range 10 to 30}

test match-above {a delay just over the last load's is refused} -body {
    wuxcor::characterize::matched_capacitance {1 2 4} {10 20 30} 30.001
} -returnCodes error -result {delay 30.001 lies outside the matched range 10 to 30}

test match-delay-dip {delays that fall with load are refused} -body {
    wuxcor::characterize::matched_capacitance {1 2 4} {10 30 20} 25
} -returnCodes error -result {delay does not rise with load between 2 and 4}

test match-delay-dip-first {a dip in the first interval is refused too} -body {
    wuxcor::characterize::matched_capacitance {1 2 4} {20 10 30} 25
} -returnCodes error -result {delay does not rise with load between 1 and 2}

test match-loads-order {loads out of order are refused} -body {
    wuxcor::characterize::matched_capacitance {2 1 4} {10 20 30} 25
} -returnCodes error -result {delay does not rise with load between 2 and 1}

test match-garbled {a delay that is no number is refused} -body {
    wuxcor::characterize::matched_capacitance {1 2 4} {10 2O 30} 25
} -returnCodes error -result {'2O' is not a number}

test match-count {loads and delays of different counts are refused} -body {
    wuxcor::characterize::matched_capacitance {1 2 4} {10 20} 15
} -returnCodes error -result {3 loads against 2 delays}

# ------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------

# The committed din0[3] capacitances are matched through the whole launch path. Here inv_1
# is driven by an ideal source with the library's recorded shapes at 26 ps, about the slew
# of nand3_2 in the path, into the stage pin and into a capacitor of the library's value.
# The two delays must agree within 2 %, while 1.3 times the capacitor must not.
test match-second-simulation {inv_1 into the pin and into the library's capacitor within 2 %} -body {
    namespace eval ::test::match {
        set header [wuxcor::liberty::corner_header tt]
        set vdd [dict get [wuxcor::kit::corner tt] vdd]
        set shapes [wuxcor::waveform::shapes sky130_fd_sc_hd__inv_1 tt [file join $root edges] $header]
        set measures {}
        foreach edge {rise fall} {
            set in_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
            foreach load {pin cap more} {
                lappend measures [wuxcor::measure::delay ${load}_$edge in_$edge $in_edge ${load}_$edge $edge $header $vdd]
            }
        }
        set deck [wuxcor::ngspice::render [wuxcor::path tests cases match_second.sp] [dict create \
            TITLE {second calculation of the din0[3] pin capacitance} CORNER [wuxcor::ngspice::corner_lines tt] \
            NETLIST [wuxcor::kit::cell_netlist] STAGE [wuxcor::path build stages tt $stage.sp] STAGE_CELL $stage \
            RISING [shaped_pwl [dict get $shapes rise] rise 0.026 $header $vdd] \
            FALLING [shaped_pwl [dict get $shapes fall] fall 0.026 $header $vdd] \
            RISE_CAP [format %.6gp [pin_capacitance rise]] FALL_CAP [format %.6gp [pin_capacitance fall]] \
            MEASURES [join $measures \n]]]
        set folder [wuxcor::ngspice::prepare [file join $root second] $deck]
        wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
        set names [list pin_rise cap_rise more_rise pin_fall cap_fall more_fall]
        set values [wuxcor::ngspice::results $folder $names]
        set found {}
        foreach edge {rise fall} {
            set pin [dict get $values pin_$edge]
            set close [expr {abs([dict get $values cap_$edge] - $pin) / $pin <= 0.02}]
            set far [expr {abs([dict get $values more_$edge] - $pin) / $pin > 0.02}]
            lappend found $edge $close $far
        }
        set found
    }
} -result {rise 1 1 fall 1 1}
