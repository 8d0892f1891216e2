# ------------------------------------------------------------------------
# waveform.test   driver shapes, PWL text and Liberty rows
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::waveform {
    variable header [wuxcor::liberty::corner_header tt]

    # Rise 10 to 70 %, fall 10 to 70 %, derate 0.5
    variable skewed [dict create \
        input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
        output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
        slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 70 \
        slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 70 \
        slew_derate_from_library 0.5]

    proc near {found expected {tolerance 1e-9}} {
        expr {abs($found - $expected) <= $tolerance ? "ok" : "$found against $expected"}
    }

    # Crossing times of a 2 ns straight ramp that starts at 1 ns
    proc ramp_times {} {
        lmap level $wuxcor::waveform::levels {expr {1e-9 + 2e-9 * $level}}
    }

    # Crossing times of an RC edge, in units of RC
    proc rc_times {} {
        lmap level $wuxcor::waveform::levels {expr {-log(1.0 - $level)}}
    }

    # Largest gap between a shape's times and its progress levels
    proc ramp_error {shape} {
        set worst 0.0
        foreach {time level} $shape {
            set worst [expr {max($worst, abs($time - $level))}]
        }
        return $worst
    }
}

# ------------------------------------------------------------------------
# Shapes against hand calculations
# ------------------------------------------------------------------------

test shape-ramp {a straight ramp gives time equal to progress} -body {
    set shape [wuxcor::waveform::shape [::test::waveform::ramp_times] $::test::waveform::header rise]
    ::test::waveform::near [::test::waveform::ramp_error $shape] 0
} -result ok

test shape-ramp-span {a straight ramp spans 0.6 between 20 and 80 %} -body {
    set shape [wuxcor::waveform::shape [::test::waveform::ramp_times] $::test::waveform::header fall]
    ::test::waveform::near [expr {[wuxcor::waveform::time_at $shape 0.8] - [wuxcor::waveform::time_at $shape 0.2]}] 0.6
} -result ok

# The rail lies one step before 1 %, at 2 t(0.01) - t(0.02) = -2 ln 0.99 + ln 0.98 in RC,
# so 50 % is reached (ln 2 + 2 ln 0.99 - ln 0.98) x 0.6 / ln 4 = 0.300044 after it
test shape-rc-middle {an RC edge reaches 50 % at the hand value} -body {
    set shape [wuxcor::waveform::shape [::test::waveform::rc_times] $::test::waveform::header rise]
    set hand [expr {(log(2) + 2 * log(0.99) - log(0.98)) * 0.6 / log(4)}]
    ::test::waveform::near [wuxcor::waveform::time_at $shape 0.5] $hand
} -result ok

test shape-rc-fall-span {an RC fall spans 0.6 between its own 70 and 10 % levels} -body {
    set shape [wuxcor::waveform::shape [::test::waveform::rc_times] $::test::waveform::skewed fall]
    ::test::waveform::near [expr {[wuxcor::waveform::time_at $shape 0.9] - [wuxcor::waveform::time_at $shape 0.3]}] 0.6
} -result ok

# ------------------------------------------------------------------------
# Thresholds and interpolation
# ------------------------------------------------------------------------

test slew-progress-rise {a rise crosses its lower threshold first} -body {
    wuxcor::waveform::slew_progress $::test::waveform::skewed rise
} -result {0.1 0.7}

test slew-progress-fall {a fall crosses its upper threshold first} -body {
    lmap value [wuxcor::waveform::slew_progress $::test::waveform::skewed fall] {format %.3f $value}
} -result {0.300 0.900}

# Intervals all differ: 0.1/0.2, 0.4/0.3, 0.9/0.4 and 0.6/0.1 in time/progress
set ::test::waveform::uneven {0 0 0.1 0.2 0.5 0.5 1.4 0.9 2.0 1}

test time-first-interval {progress 0.05 lies a quarter into the first interval} -body {
    ::test::waveform::near [wuxcor::waveform::time_at $::test::waveform::uneven 0.05] 0.025
} -result ok

test time-middle-interval {progress 0.7 lies half into the third interval} -body {
    ::test::waveform::near [wuxcor::waveform::time_at $::test::waveform::uneven 0.7] 0.95
} -result ok

test time-last-interval {progress 0.95 lies half into the last interval} -body {
    ::test::waveform::near [wuxcor::waveform::time_at $::test::waveform::uneven 0.95] 1.7
} -result ok

test time-rails {progress 0 and 1 give the first and last times} -body {
    list [wuxcor::waveform::time_at $::test::waveform::uneven 0] [wuxcor::waveform::time_at $::test::waveform::uneven 1]
} -result {0 2.0}

test time-below {progress -0.001 is refused} -body {
    wuxcor::waveform::time_at $::test::waveform::uneven -0.001
} -returnCodes error -result {progress -0.001 is outside 0 to 1}

test time-above {progress 1.001 is refused} -body {
    wuxcor::waveform::time_at $::test::waveform::uneven 1.001
} -returnCodes error -result {progress 1.001 is outside 0 to 1}

# ------------------------------------------------------------------------
# Refused crossing times
# ------------------------------------------------------------------------

test shape-equal-times {equal times at 20 and 30 % are refused} -body {
    set times [::test::waveform::ramp_times]
    wuxcor::waveform::shape [lreplace $times 5 5 [lindex $times 4]] $::test::waveform::header rise
} -returnCodes error -result {the rise edge reaches 0.3 no later than 0.2}

test shape-14-times {14 crossing times are refused} -body {
    wuxcor::waveform::shape [lrange [::test::waveform::ramp_times] 1 end] $::test::waveform::header rise
} -returnCodes error -result {14 crossing times for 15 levels}

test shape-16-times {16 crossing times are refused} -body {
    wuxcor::waveform::shape [list {*}[::test::waveform::ramp_times] 4e-9] $::test::waveform::header rise
} -returnCodes error -result {16 crossing times for 15 levels}

test shape-garbled {a crossing time that is no number is refused} -body {
    wuxcor::waveform::shape [lreplace [::test::waveform::ramp_times] 7 7 1.5n] $::test::waveform::header rise
} -returnCodes error -result {crossing time '1.5n' is not a finite number}

test shape-edge-name {an edge other than rise or fall is refused} -body {
    wuxcor::waveform::shape [::test::waveform::ramp_times] $::test::waveform::header up
} -returnCodes error -result {edge must be rise or fall, not 'up'}

# Inf and NaN pass string is double
test shape-infinite {an infinite crossing time is refused} -body {
    wuxcor::waveform::shape [lreplace [::test::waveform::rc_times] end end Inf] $::test::waveform::header rise
} -returnCodes error -match glob -result {*not a finite number*}

test shape-no-span {equal slew thresholds are refused by name} -body {
    set flat [dict replace $::test::waveform::header slew_upper_threshold_pct_rise 20]
    wuxcor::waveform::shape [::test::waveform::rc_times] $flat rise
} -returnCodes error -match glob -result {*no span*}

# ------------------------------------------------------------------------
# PWL text
# ------------------------------------------------------------------------

test pwl-ramp {ramp shapes give the straight-ramp text} -body {
    wuxcor::waveform::pwl_text [dict create rise {0 0 1 1} fall {0 0 1 1}] 3
} -result {'t0' 'start_3' 't0+ramp' 'end_3'}

test pwl-ramp-reals {a ramp written with reals gives the straight-ramp text} -body {
    wuxcor::waveform::pwl_text [dict create rise {0.0 0.0 1.0 1.0} fall {0.0 0.0 1.0 1.0}] 3
} -result {'t0' 'start_3' 't0+ramp' 'end_3'}

test pwl-shaped {each point selects its rising or falling time by rise_n} -body {
    wuxcor::waveform::pwl_text [dict create rise {0 0 0.4 0.5 1 1} fall {0 0 0.6 0.5 1.2 1}] 2
} -result [join {
    't0+ramp*(rise_2*0+(1-rise_2)*0)' 'start_2+(end_2-start_2)*0'
    't0+ramp*(rise_2*0.4+(1-rise_2)*0.6)' 'start_2+(end_2-start_2)*0.5'
    't0+ramp*(rise_2*1+(1-rise_2)*1.2)' 'start_2+(end_2-start_2)*1'}]

test pwl-lengths {shapes of different lengths are refused} -body {
    wuxcor::waveform::pwl_text [dict create rise {0 0 0.4 0.5 1 1} fall {0 0 1.2 1}] 2
} -returnCodes error -result {rising and falling shapes differ in length}

test pwl-levels {shapes with different levels are refused} -body {
    wuxcor::waveform::pwl_text [dict create rise {0 0 0.4 0.5 1 1} fall {0 0 0.6 0.6 1.2 1}] 2
} -returnCodes error -result {rising and falling shapes differ in their levels}

# ------------------------------------------------------------------------
# Liberty rows
# ------------------------------------------------------------------------

# 0.4 x 0.3 ns x 1 / 0.6 = 0.2 ns and 0.4 x 0.9 ns x 1 / 0.6 = 0.6 ns
test liberty-two-slews {a shape time scales with each slew} -body {
    set rows [wuxcor::waveform::liberty_rows {0 0 0.4 0.5 1 1} rise $::test::waveform::header {0.3 0.9}]
    list [::test::waveform::near [lindex $rows 0 1] 0.2] [::test::waveform::near [lindex $rows 1 1] 0.6]
} -result {ok ok}

# 0.4 x 0.9 ns x 0.5 / 0.6 = 0.3 ns
test liberty-derate {the derate scales the row} -body {
    set rows [wuxcor::waveform::liberty_rows {0 0 0.4 0.5 1 1} fall $::test::waveform::skewed {0.9}]
    ::test::waveform::near [lindex $rows 0 1] 0.3
} -result ok

# Times 0, 0.2 and 1 of a 0.3 ns row are 0, 0.1 and 0.5 ns. A row written in reverse
# keeps its middle entry, so every entry is compared in order.
test liberty-row-order {a row holds every shape time in order, scaled to its slew} -body {
    set rows [wuxcor::waveform::liberty_rows {0 0 0.2 0.3 1 1} rise $::test::waveform::header {0.3}]
    set hand {0 0.1 0.5}
    set row [lindex $rows 0]
    if {[llength $row] != [llength $hand]} {
        return "[llength $row] entries against [llength $hand]"
    }
    lmap written $row expected $hand {::test::waveform::near $written $expected}
} -result {ok ok ok}

# ------------------------------------------------------------------------
# Recorded edges on the launch path
# ------------------------------------------------------------------------

test record-shapes {recorded edges rise monotonically to 1 and span 0.6 between 20 and 80 %} -body {
    set shapes [wuxcor::waveform::record xvictim_driver A tt \
                    [wuxcor::path build tests waveform record] $::test::waveform::header]
    set findings {}
    foreach edge {rise fall} {
        set shape [dict get $shapes $edge]
        set times [lmap {time level} $shape {set time}]
        set span [expr {[wuxcor::waveform::time_at $shape 0.8] - [wuxcor::waveform::time_at $shape 0.2]}]
        lappend findings $edge [expr {$times eq [lsort -real -unique $times]}] \
            [lindex $shape end] [::test::waveform::near $span 0.6]
    }
    return $findings
} -result {rise 1 1.0 ok fall 1 1.0 ok}

# ------------------------------------------------------------------------
# Against the launch path and in the written library
# ------------------------------------------------------------------------

# Second calculation: the launch path that bench writes, run whole by delay, gives its own
# nand3_2 edges. From the 50 % point, both must reach 90 % and 95 % of the swing within
# 0.1 ramp units of the recorded shapes (about a sixth of the 20 to 80 % time).
test shape-against-path {recorded shapes against the whole launch path's nand3_2 edges} -body {
    set header $::test::waveform::header
    set shapes [wuxcor::waveform::record xvictim_driver A tt \
                    [wuxcor::path build tests waveform record] $header]
    set edges [wuxcor::delay::record_edges [wuxcor::path build bench tt launch_path.sp] \
                   $wuxcor::bench::launch_name tt [wuxcor::path build tests waveform path] \
                   [wuxcor::ngspice::corner_lines tt]]
    set findings {}
    foreach edge {rise fall} {
        set points [dict get $edges $edge points]
        set first [lindex $points 1]
        set last [lindex $points end]
        set crossings [dict create]
        foreach level {0.2 0.5 0.8 0.9 0.95} {
            set volts [expr {$first + $level * ($last - $first)}]
            foreach {time value} $points {
                if {($value - $volts) * ($last - $first) >= 0} {
                    dict set crossings $level $time
                    break
                }
            }
        }
        set scale [expr {0.6 / ([dict get $crossings 0.8] - [dict get $crossings 0.2])}]
        set shape [dict get $shapes $edge]
        foreach level {0.9 0.95} {
            set path [expr {([dict get $crossings $level] - [dict get $crossings 0.5]) * $scale}]
            set recorded [expr {[wuxcor::waveform::time_at $shape $level] - [wuxcor::waveform::time_at $shape 0.5]}]
            lappend findings $edge $level [expr {abs($path - $recorded) <= 0.1 ? "ok" : "path $path, recorded $recorded"}]
        }
    }
    return $findings
} -result {rise 0.9 ok rise 0.95 ok fall 0.9 ok fall 0.95 ok}

# The fresh sample carries both shapes for inv_1 A, each row scaled to its slew
test liberty-driver-waveform {inv_1 A in the fresh sample names its shapes, rows as shape times ramp} -body {
    set header $::test::waveform::header
    set shapes [wuxcor::waveform::record xvictim_driver A tt \
                    [wuxcor::path build tests waveform record] $header]
    set library [wuxcor::liberty::read $::env(WUXCOR_SAMPLE)]
    set cell [lindex [wuxcor::liberty::subgroups $library cell sky130_fd_sc_hd__inv_1] 0]
    set pin [lindex [wuxcor::liberty::subgroups $cell pin A] 0]
    set findings {}
    foreach edge {rise fall} {
        set name [string trim [dict get $pin attributes driver_waveform_$edge] {"}]
        set found ""
        foreach group [wuxcor::liberty::subgroups $library normalized_driver_waveform] {
            if {[string trim [dict get $group attributes driver_waveform_name] {"}] eq $name} {
                set found [wuxcor::liberty::table $library $group]
            }
        }
        if {$found eq ""} {
            lappend findings $edge "no waveform $name"
            continue
        }
        # time at 50 % on the 1.5 ns row, by hand: shape time x 1.5 x derate / 0.6
        set written [lindex [dict get $found rows] end [lsearch -real [dict get $found index_2] 0.5]]
        set hand [expr {[wuxcor::waveform::time_at [dict get $shapes $edge] 0.5] * 1.5 / 0.6}]
        lappend findings $edge [::test::waveform::near $written $hand [expr {1e-5 * $hand}]]
    }
    return $findings
} -result {rise ok fall ok}

# Both rows of each shape, every entry in order: shape time x slew x derate / 0.6, each
# within 1e-5 of its hand value in proportion, because the writer keeps 6 digits
test liberty-driver-waveform-rows {inv_1 A in the fresh sample: every entry of both rows, in order, as shape times ramp} -body {
    set header $::test::waveform::header
    set shapes [wuxcor::waveform::record xvictim_driver A tt \
                    [wuxcor::path build tests waveform record] $header]
    set library [wuxcor::liberty::read $::env(WUXCOR_SAMPLE)]
    set cell [lindex [wuxcor::liberty::subgroups $library cell sky130_fd_sc_hd__inv_1] 0]
    set pin [lindex [wuxcor::liberty::subgroups $cell pin A] 0]
    set derate [dict get $header slew_derate_from_library]
    set findings {}
    foreach edge {rise fall} {
        set name [string trim [dict get $pin attributes driver_waveform_$edge] {"}]
        set found ""
        foreach group [wuxcor::liberty::subgroups $library normalized_driver_waveform] {
            if {[string trim [dict get $group attributes driver_waveform_name] {"}] eq $name} {
                set found [wuxcor::liberty::table $library $group]
            }
        }
        if {$found eq ""} {
            lappend findings $edge "no waveform $name"
            continue
        }
        set shape [dict get $shapes $edge]
        set levels [lmap {time level} $shape {expr {double($level)}}]
        set written_levels [lmap level [dict get $found index_2] {expr {double($level)}}]
        if {$written_levels ne $levels} {
            lappend findings $edge "levels $written_levels against $levels"
            continue
        }
        set slews [dict get $found index_1]
        set rows [dict get $found rows]
        if {[llength $rows] != 2 || [llength $slews] != 2} {
            lappend findings $edge "[llength $rows] rows for [llength $slews] slews"
            continue
        }
        foreach slew $slews row $rows {
            set wrong {}
            if {[llength $row] != [llength $levels]} {
                lappend wrong "[llength $row] entries for [llength $levels] levels"
            } else {
                foreach written $row {time level} $shape {
                    set hand [expr {$time * $slew * $derate / 0.6}]
                    if {abs($written - $hand) > 1e-5 * abs($hand)} {
                        lappend wrong "at $level: $written against $hand"
                    }
                }
            }
            lappend findings $edge $slew [expr {[llength $wrong] ? $wrong : "ok"}]
        }
    }
    return $findings
} -result {rise 0.005 ok rise 1.5 ok fall 0.005 ok fall 1.5 ok}
