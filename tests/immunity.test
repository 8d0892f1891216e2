# ------------------------------------------------------------------------
# immunity.test   noise immunity curves, ANTE, the curve file, the noise
#                 tables and their playback: hand calculations, second
#                 simulations, limits and bad input
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::immunity {
    variable root [wuxcor::path build tests immunity]
    variable vdd 1.8
    variable macro sky130_sram_1kbyte_1rw1r_32x256_8

    # Stand-ins of tests/cases/stuck_stage.sp hold no kit device, so their decks take the
    # corner's temperature and supply without the model library, which takes seconds to load
    variable stuck [wuxcor::path tests cases stuck_stage.sp]
    variable corner_params [join [lsearch -all -inline -not -glob [split [wuxcor::ngspice::corner_lines tt] \n] .lib*] \n]

    proc run_deck {folder deck names} {
        if {![wuxcor::ngspice::finished $folder $deck $names]} {
            wuxcor::ngspice::prepare $folder $deck
            wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
        }
        return [wuxcor::ngspice::results $folder $names]
    }

    proc write {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    # The CI sample curve, as make sample writes it
    proc sample {} {
        variable macro
        wuxcor::immunity::read_curves [wuxcor::path build lib pins sample ${macro}_tt.curves]
    }

    # Values of a whole curve session where every width and offset reads as given, held low:
    # each search found a flip where qb flipped
    proc values {qa qb} {
        set values [dict create best 1.0 boff [lindex $wuxcor::immunity::offsets 0]]
        foreach name [wuxcor::immunity::curve_names] {
            switch -glob -- $name {
                qa_* { dict set values $name $qa }
                qb_* { dict set values $name $qb }
                qba_* { dict set values $name 1.8 }
                found_* { dict set values $name [expr {$qb > 0.9}] }
                lo_* { dict set values $name 0.9 }
                hi_* { dict set values $name 0.9018 }
                worst_* - bj_* - bound_* - near_* { dict set values $name 0 }
                dly_* - off_* { dict set values $name 1e-10 }
            }
        }
        return $values
    }
}

# ------------------------------------------------------------------------
# ANTE, the width list, interpolation
# ------------------------------------------------------------------------

test ante-hand {ANTE of three points by hand: (1*1 + 0.25*2 + 0.0625*4)/3 V^2*ns} -body {
    set ante [wuxcor::immunity::ante {1e-9 1.0 2e-9 0.5 4e-9 0.25}]
    expr {abs($ante * 1e9 - (1.0 + 0.5 + 0.25) / 3.0) < 1e-9}
} -result 1

test ante-garbled {ANTE of no point is refused} -body {
    wuxcor::immunity::ante {}
} -returnCodes error -result {ANTE needs one point at least, as width and amplitude pairs}

test widths-ratio {adjacent listed widths are at most 1.3 apart} -body {
    set worst 0
    set previous ""
    foreach width $wuxcor::immunity::widths {
        if {$previous ne ""} {
            set worst [expr {max($worst, $width / $previous)}]
        }
        set previous $width
    }
    expr {$worst <= 1.3 && $worst > 1.2}
} -result 1

# A table whose heights all differ and whose steps are unequal
namespace eval ::test::immunity {
    variable table {1e-10 1.7 2e-10 1.3 5e-10 1.1 1.1e-9 0.95}
}

test interpolate-on-grid {a listed width gives its height} -body {
    wuxcor::immunity::interpolate $::test::immunity::table 2e-10
} -result 1.3

test interpolate-off-grid {between the first two points by hand} -body {
    expr {abs([wuxcor::immunity::interpolate $::test::immunity::table 1.25e-10] - (1.7 - 0.4 * 0.25)) < 1e-12}
} -result 1

test interpolate-last-interval {in the last interval by hand} -body {
    expr {abs([wuxcor::immunity::interpolate $::test::immunity::table 8e-10] - (1.1 - 0.15 * 0.5)) < 1e-12}
} -result 1

test interpolate-below {a width below the first point is refused} -body {
    wuxcor::immunity::interpolate $::test::immunity::table 0.99e-10
} -returnCodes error -result {width 99 ps is outside the noise table's 100 to 1100 ps; it is not extrapolated}

test interpolate-above {a width above the last point is refused} -body {
    wuxcor::immunity::interpolate $::test::immunity::table 1.11e-9
} -returnCodes error -result {width 1110 ps is outside the noise table's 100 to 1100 ps; it is not extrapolated}

test unseen-widths {four unseen widths: the first interval, a third, two thirds and the last} -body {
    set points {}
    foreach width {1 2 4 8 16 32 64} {
        lappend points [expr {$width * 1e-10}] 1.0
    }
    wuxcor::immunity::unseen_widths $points
} -result [list [format %.6g [expr {sqrt(2) * 1e-10}]] [format %.6g [expr {sqrt(32) * 1e-10}]] \
               [format %.6g [expr {sqrt(512) * 1e-10}]] [format %.6g [expr {sqrt(2048) * 1e-10}]]]

# ------------------------------------------------------------------------
# Least, worst, and the bracket rules
# ------------------------------------------------------------------------

test least-both-orders {the least amplitude is found in either order} -body {
    set a [dict create offset 1 amplitude 1.21]
    set b [dict create offset 2 amplitude 1.19]
    list [dict get [wuxcor::immunity::least [list $a $b] amplitude] offset] \
        [dict get [wuxcor::immunity::least [list $b $a] amplitude] offset]
} -result {2 2}

test worst-both-orders {the worst playback error by size is found in either order, negative ones too} -body {
    set a [dict create width 1 error 0.004]
    set b [dict create width 2 error -0.006]
    list [dict get [wuxcor::immunity::worst_error [list $a $b]] width] \
        [dict get [wuxcor::immunity::worst_error [list $b $a]] width]
} -result {2 2}

test bracket-zero-flips {a 0 V pulse that flips the captured value fails with both captured values} -body {
    wuxcor::immunity::bisection {qa_w0 1.8 qb_w0 1.8 lo_w0 0 hi_w0 1.8 worst_w0 0} w0 low 1.8 "width 40 ps"
} -returnCodes error -result {width 40 ps: a 0 V pulse flips the captured value (captured Q 1.8000 V with a 0 V pulse and 1.8000 V with a 1.8 V pulse)}

test bracket-vdd-keeps {a Vdd pulse that keeps the value is an immune width, with no point} -body {
    dict get [wuxcor::immunity::bisection {qa_w0 0 qb_w0 0 lo_w0 0 hi_w0 1.8 worst_w0 0} w0 low 1.8 "width 40 ps"] kind
} -result immune

test bracket-unsettled {a Q reading between 10 % and 90 % of Vdd has not settled} -body {
    wuxcor::immunity::bisection {qa_w0 0 qb_w0 0.9 lo_w0 0 hi_w0 1.8 worst_w0 0} w0 low 1.8 "width 40 ps"
} -returnCodes error -result {width 40 ps, 1.8 V pulse: Q at 0.9000 V has not settled}

test curve-never-flips {a stage that never flips at Vdd fails with both captured values} -body {
    wuxcor::immunity::curve_of [::test::immunity::values 0 0] low 1.8 session
} -returnCodes error -result {session: no listed width flips the captured value at 1.8 V (widest: captured Q 0.0000 V with a 0 V pulse and 0.0000 V with a 1.8 V pulse)}

test curve-wider-keeps {a width above w1 whose Vdd pulse keeps the value fails} -body {
    set values [::test::immunity::values 0 1.8]
    dict set values qb_w5 0
    dict set values found_w5 0
    wuxcor::immunity::curve_of $values low 1.8 session
} -returnCodes error -match glob -result {session: width * ps keeps the captured value at 1.8 V although the narrower 40 ps flips it; immunity must fall with width (captured Q 0.0000 V with a 0 V pulse and 0.0000 V with a 1.8 V pulse)}

# ngspice: the stand-ins of tests/cases/stuck_stage.sp, whose Q never moves
foreach {name cell qa} {never stuck_low 0 zero stuck_high 1.8} {
    test curve-ngspice-$name "a curve session on a stand-in whose Q stays at $qa V fails with both captured values" -body {
        set folder [file join $::test::immunity::root stand_in_$name]
        set deck [wuxcor::immunity::deck $::test::immunity::stuck $cell $::test::immunity::corner_params tt \
                      [wuxcor::immunity::curve_runs low 1.8] "stand-in $name"]
        set values [::test::immunity::run_deck $folder $deck [wuxcor::immunity::curve_names]]
        wuxcor::immunity::curve_of $values low 1.8 stand-in
    } -returnCodes error -match glob -result [expr {$name eq "never"
        ? {stand-in: no listed width flips the captured value at 1.8 V (widest: captured Q * V with a 0 V pulse and * V with a 1.8 V pulse)}
        : {stand-in: width 40 ps: a 0 V pulse flips the captured value (captured Q 1.8000 V with a 0 V pulse and 1.8000 V with a 1.8 V pulse)}}]
}

# ------------------------------------------------------------------------
# The pulse in ngspice
# ------------------------------------------------------------------------

foreach width {60e-12 1.2e-9} {
    test pulse-width-[format %g [expr {$width * 1e12}]] "the triangular pulse is [format %g [expr {$width * 1e12}]] ps wide at half height within 1 %" -body {
        set folder [file join $::test::immunity::root pulse_[format %g [expr {$width * 1e12}]]]
        set peak [expr {2 * $width + 0.2e-9}]
        set runs [list "alterparam pw = $width" "alterparam amp = 0.6" "alterparam tpk = $peak" "alterparam tclk = 1" reset \
                      [wuxcor::delay::tran_line [expr {$peak + 2 * $width}]] \
                      "meas tran pulse_width trig v(pin) val=0.3 rise=1 targ v(pin) val=0.3 fall=1"]
        set deck [wuxcor::immunity::deck $::test::immunity::stuck stuck_low $::test::immunity::corner_params tt \
                      $runs "pulse width"]
        set values [::test::immunity::run_deck $folder $deck pulse_width]
        expr {abs([dict get $values pulse_width] / $width - 1) <= 0.01 ? "ok" : [dict get $values pulse_width]}
    } -result ok
}

# ------------------------------------------------------------------------
# Playback bracket around the table value
# ------------------------------------------------------------------------

test near-bracket-middle {a table value of 1 V gives 0.96 to 1.04 V in 6 halvings (1.25 mV)} -body {
    wuxcor::immunity::near_bracket 1.0 1.8
} -result {0.96 1.04 6}

test near-bracket-clamped {the bracket is clamped at 0 and at Vdd, and the narrower one takes 5 halvings} -body {
    list [wuxcor::immunity::near_bracket 0.01 1.8] [wuxcor::immunity::near_bracket 1.79 1.8]
} -result {{0 0.05 5} {1.75 1.8 5}}

test near-bracket-resolution {every bracket ends no wider than the full one's 1.8 V / 2^10, with no halving to spare} -body {
    set misses {}
    foreach value {0 0.02 0.04 0.3 0.9 1.2345 1.76 1.8} {
        lassign [wuxcor::immunity::near_bracket $value 1.8] low high count
        set final [expr {($high - $low) / 2 ** $count}]
        set previous [expr {($high - $low) / 2 ** ($count - 1)}]
        if {$final > 1.8 / 1024 || $previous <= 1.8 / 1024} {
            lappend misses "$value: $low to $high in $count"
        }
    }
    set misses
} -result {}

test near-bracket-refused {a table value above Vdd, below 0 or not a number is refused} -body {
    lmap value {1.81 -0.001 x} {
        catch {wuxcor::immunity::near_bracket $value 1.8} message
        set message
    }
} -result {{table value '1.81' V is not between 0 and 1.8 V} {table value '-0.001' V is not between 0 and 1.8 V} {table value 'x' V is not between 0 and 1.8 V}}

test playback-vdd-keeps {a playback width whose search finds no flip at Vdd is refused} -body {
    set values {dly_p0 0 qa_p0 0 qb_p0 0 qba_p0 1.8 found_p0 0 lo_p0 1.8 hi_p0 1.8 off_p0 0 worst_p0 0 bj_p0 0 bound_p0 0 near_p0 0}
    wuxcor::immunity::playback_rows $values low 1.8 1e-10 {5e-11 1.0 2e-10 1.0} session
} -returnCodes error -result {session: width 100 ps keeps the captured value at 1.8 V inside the curve's range}

# ngspice: stand-ins of tests/cases/threshold_stage.sp that flip at a pulse height of 1.0 V
# whatever the width and placement. A full bisection at each width gives the reference, and
# the playback then runs from tables 30 mV and 60 mV above and below it. The tables are
# offset from the reference and not from 1.0 V itself, because 30 and 60 mV are whole
# numbers of 1.25 mV halvings, so one halving would land on the threshold and leave Q at
# mid-rail.
namespace eval ::test::immunity {
    variable threshold [wuxcor::path tests cases threshold_stage.sp]
    variable near_widths {60e-12 200e-12 700e-12 2.4e-9}
    variable near_offsets {0.030 -0.030 0.060 -0.060}

    # Full bisections at each width, at the curve offset's placement: {width amplitude ...}
    proc reference {cell polarity} {
        variable threshold
        variable corner_params
        variable near_widths
        variable root
        set lines [list {*}[wuxcor::immunity::preamble] [wuxcor::immunity::held_line $polarity 1.8]]
        set names {}
        set i 0
        foreach width $near_widths {
            lassign [wuxcor::immunity::timing $width] tclk tread stop
            lappend lines "alterparam pw = $width" [wuxcor::immunity::edge_line $width] "alterparam tclk = $tclk" "alterparam tpk = [expr {$tclk + 0.2e-9}]" \
                {*}[wuxcor::immunity::bisect_lines r$i $polarity 1.8 $tread $stop]
            lappend names {*}[wuxcor::immunity::bisect_names r$i]
            incr i
        }
        set deck [wuxcor::immunity::deck $threshold $cell $corner_params tt $lines "reference of $cell"]
        set values [run_deck [file join $root near_reference_$polarity] $deck $names]
        set points {}
        set i 0
        foreach width $near_widths {
            lappend points $width [dict get [wuxcor::immunity::bisection $values r$i $polarity 1.8 reference] amplitude]
            incr i
        }
        return $points
    }

    # A table flat around each width at the reference plus that width's offset
    proc offset_table {reference} {
        variable near_offsets
        set table {}
        foreach {width amplitude} $reference offset $near_offsets {
            set value [format %.6g [expr {$amplitude + $offset}]]
            lappend table [expr {0.9 * $width}] $value [expr {1.1 * $width}] $value
        }
        return $table
    }

    # Playback rows of a stand-in, each width's placement searched
    proc near_rows {cell polarity table} {
        variable threshold
        variable corner_params
        variable near_widths
        variable root
        set curve [dict create offset 0.2e-9 middle_delay 0]
        set deck [wuxcor::immunity::deck $threshold $cell $corner_params tt \
                      [wuxcor::immunity::playback_runs $polarity 1.8 $curve $table $near_widths] "playback of $cell"]
        set values [run_deck [file join $root near_playback_$polarity] $deck \
                        [wuxcor::immunity::playback_names $near_widths]]
        return [wuxcor::immunity::playback_rows $values $polarity 1.8 $near_widths $table $cell]
    }
}

foreach {cell polarity} {threshold_rising low threshold_falling high} {
    test near-exact-$polarity "held $polarity: tables 30 mV off hold the bracket and 60 mV off fall back, above and below, each with the full bisection's error within 1.8 V / 2^10" -body {
        set reference [::test::immunity::reference $cell $polarity]
        set table [::test::immunity::offset_table $reference]
        set rows [::test::immunity::near_rows $cell $polarity $table]
        set misses {}
        foreach row $rows {width amplitude} $reference {
            set full [expr {$amplitude - [dict get $row table]}]
            if {abs([dict get $row error] - $full) > 1.8 / 1024} {
                lappend misses [format "%.4g ps: %+.3f mV against %+.3f mV" [expr {$width * 1e12}] \
                                    [expr {[dict get $row error] * 1e3}] [expr {$full * 1e3}]]
            }
        }
        list [lmap row $rows {dict get $row bracket}] $misses
    } -result {{held held fell_back fell_back} {}}
}

test near-threshold {a bracket that held lies within half its last halving (0.625 mV) of the stand-in's 1.0 V} -body {
    set reference [::test::immunity::reference threshold_rising low]
    set rows [::test::immunity::near_rows threshold_rising low [::test::immunity::offset_table $reference]]
    lmap row [lrange $rows 0 1] {
        expr {abs([dict get $row amplitude] - 1.0) <= 0.000625 ? "ok" : [dict get $row amplitude]}
    }
} -result {ok ok}

foreach {name cell message} {
    never stuck_low {session: width 200 ps keeps the captured value at 1.8 V inside the curve's range}
    zero stuck_high {session: width 200 ps: a 0 V pulse flips the captured value (captured Q 1.8000 V with a 0 V pulse and 1.8000 V with a 1.8 V pulse)}
} {
    test near-stuck-$name "the playback on the stand-in $cell fails as the curve does" -body {
        set table {1e-10 1.0 4e-10 1.0}
        set deck [wuxcor::immunity::deck $::test::immunity::stuck $cell $::test::immunity::corner_params tt \
                      [wuxcor::immunity::playback_runs low 1.8 [dict create offset 0.2e-9 middle_delay 0] $table 2e-10] \
                      "playback of $cell"]
        set values [::test::immunity::run_deck [file join $::test::immunity::root near_$name] $deck \
                        [wuxcor::immunity::playback_names 2e-10]]
        wuxcor::immunity::playback_rows $values low 1.8 2e-10 $table session
    } -returnCodes error -result $message
}

# ------------------------------------------------------------------------
# Placement search: limits, rules, and stand-ins whose least lies at a placement
# ------------------------------------------------------------------------

test placement-offsets {100 to 400 ps in 5 ps steps are 61 placements, both ends among them} -body {
    set offsets [wuxcor::immunity::placement_offsets 100e-12 400e-12 5e-12]
    list [llength $offsets] [lindex $offsets 0] [lindex $offsets end]
} -result {61 1e-10 4e-10}

test placement-offsets-step-past {a step just past 5 ps is refused} -body {
    wuxcor::immunity::placement_offsets 100e-12 400.6e-12 5.01e-12
} -returnCodes error -result {-step must be above 0 and at most 5 ps, not 5.01 ps}

test placement-offsets-count {200 placements are taken and 201 refused} -body {
    list [llength [wuxcor::immunity::placement_offsets 0 199e-12 1e-12]] \
        [catch {wuxcor::immunity::placement_offsets 0 200e-12 1e-12} message] $message
} -result {200 1 {201 placements are more than the 200 that a command takes}}

foreach {name from to step message} {
    zero-step 100e-12 400e-12 0 {-step must be above 0 and at most 5 ps, not 0 ps}
    backwards 400e-12 100e-12 5e-12 {-to must lie after -from}
    not-whole 100e-12 402e-12 5e-12 {-to is not a whole number of steps after -from (302 ps in steps of 5 ps)}
    garbled 100e-12 4x0e-12 5e-12 {-to takes a time in s, not '4x0e-12'}
} {
    test placement-offsets-$name "placements $name are refused" -body {
        wuxcor::immunity::placement_offsets $from $to $step
    } -returnCodes error -result $message
}

test halvings {halvings to Vdd/2^10 or below: 6 for 80 mV, 5 for 40 mV, 10 for Vdd, 0 for 1 mV} -body {
    lmap span {0.080 0.040 1.8 0.001} {wuxcor::immunity::halvings $span 1.8}
} -result {6 5 10 0}

# Values of one search: a point at 1.0 V, found at scan step 3 of 4
namespace eval ::test::immunity {
    variable searched {qa_s 0 qb_s 1.8 qba_s 1.8 found_s 1 lo_s 0.999 hi_s 1.0005 off_s 1.2e-9 worst_s 0 bj_s 3 bound_s 0 near_s 0}
}

test searched-point {a search that found a flip gives the middle of its last bracket and its peak time} -body {
    set result [wuxcor::immunity::searched $::test::immunity::searched s low 1.8 w]
    list [dict get $result kind] [format %.5f [dict get $result amplitude]] [dict get $result peak] [dict get $result near]
} -result {point 0.99975 1.2e-9 fell_back}

foreach {name change message} {
    zero-flips {qa_s 1.8} {w: a 0 V pulse flips the captured value (captured Q 1.8000 V with a 0 V pulse and 1.8000 V with a 1.8 V pulse)}
    unsettled {worst_s 0.2917} {w: Q did not settle within 10 % of a rail in the placement search}
    still-gaining {bound_s 1} {w: a placement step still lowered the amplitude at the last step of its count, so the search did not end}
    flag-garbled {found_s 0.5} {w: the session's found flag is 0.5, not 0 or 1}
    immune-flipped {found_s 0} {w: the session found no flip, but Q read 1.8000 V at its last 1.8 V pulse}
} {
    test searched-$name "a search with $change fails" -body {
        wuxcor::immunity::searched [dict merge $::test::immunity::searched $change] s low 1.8 w
    } -returnCodes error -result $message
}

test searched-settled-edge {a search whose worst reading lies just inside 10 % of a rail is read} -body {
    dict get [wuxcor::immunity::searched [dict merge $::test::immunity::searched {worst_s 0.2915}] s low 1.8 w] kind
} -result point

test searched-immune {a search with no flip and Q kept at its last Vdd pulse is an immune width} -body {
    dict get [wuxcor::immunity::searched [dict merge $::test::immunity::searched {found_s 0 qb_s 0}] s low 1.8 w] kind
} -result immune

foreach {name change message} {
    first {qe_first 1.8} {log: width 162.3 ps: a 1.8 V pulse at 100 ps after the clk0 edge flips the captured value (Q 1.8000 V), so the steps do not span the flipping window}
    last {qe_last 1.8} {log: width 162.3 ps: a 1.8 V pulse at 400 ps after the clk0 edge flips the captured value (Q 1.8000 V), so the steps do not span the flipping window}
    none {found_s 0 qb_s 0} {log: width 162.3 ps: no placement from 100 to 400 ps flips the captured value at 1.8 V}
} {
    test placements-$name "stepped placements with $change fail" -body {
        set values [dict merge $::test::immunity::searched {qe_first 0 qe_last 0} $change]
        wuxcor::immunity::placements_result $values low 1.8 162.3e-12 [wuxcor::immunity::placement_offsets 100e-12 400e-12 5e-12] log
    } -returnCodes error -result $message
}

# The placements command refuses its input before any run folder is made
namespace eval ::test::immunity {
    proc placements_options {changes} {
        variable macro
        variable root
        return [dict merge [dict create pins {din0[3]} polarity high corner tt macro $macro \
                                work [file join $root placements_refused] stages [wuxcor::path build stages] \
                                stage "" models "" lib "" width "" from 100e-12 to 400e-12 step 5e-12 report "" jobs 1] $changes]
    }
}

foreach {name changes pattern} {
    two-pins {pins {din0[3] csb0}} {give one pin and one polarity}
    both-polarities {polarity {low high}} {give one pin and one polarity}
    lib-missing {lib /nonexistent/stages.lib} {*/nonexistent/stages.lib*}
    width-garbled {width 16x2e-12} {-width takes a width in s above 0, not '16x2e-12'}
    width-outside {width 30e-12} {width 30 ps is outside the noise table's 110.8 to 3034 ps; it is not extrapolated}
} {
    test placements-refused-$name "the placements command with $changes fails before any run folder is made" -body {
        set options [::test::immunity::placements_options $changes]
        set code [catch {wuxcor::immunity::placements $options} message]
        list $code [string match $pattern $message] [file exists [file join [dict get $options work] tt placements din0_3]]
    } -result {1 1 0}
}

# ngspice: the stand-in threshold_window of tests/cases/threshold_stage.sp, which flips from
# 1.0 V plus 1 mV per ps that the peak lies from 1.232 ns, at a width of 200 ps (clk0 at 1 ns)
namespace eval ::test::immunity {
    variable window_width 200e-12

    proc window_run {name lines names} {
        variable threshold
        variable corner_params
        variable root
        set deck [wuxcor::immunity::deck $threshold threshold_window $corner_params tt \
                      [list {*}[wuxcor::immunity::preamble] [wuxcor::immunity::held_line low 1.8] \
                           "alterparam pw = 200e-12" [wuxcor::immunity::edge_line 200e-12] "alterparam tclk = 1e-9" {*}$lines] \
                      "placements of the stand-in"]
        return [run_deck [file join $root $name] $deck $names]
    }

    # Stepped placements in the order given: the least's amplitude and its peak after 1 ns
    proc window_stepped {name offsets} {
        lassign [wuxcor::immunity::timing 200e-12] tclk tread stop
        set placements [lmap offset $offsets {expr {$tclk + $offset}}]
        set values [window_run $name [wuxcor::immunity::stepped_lines s low 1.8 $tread $stop $placements {}] \
                        [wuxcor::immunity::search_names s]]
        set result [wuxcor::immunity::searched $values s low 1.8 $name]
        return [list [dict get $result amplitude] [format %.4g [expr {([dict get $result peak] - $tclk) * 1e12}]]]
    }

    # The search around a predicted peak time
    proc window_search {name predicted} {
        lassign [wuxcor::immunity::timing 200e-12] tclk tread stop
        set values [window_run $name [list "let base = $predicted" \
                                          {*}[wuxcor::immunity::search_lines s low 1.8 $tread $stop {} 200e-12]] \
                        [wuxcor::immunity::search_names s]]
        return [wuxcor::immunity::searched $values s low 1.8 $name]
    }
}

test placements-both-orders {stepped placements pick the least, at 230 ps (1.002 V) and not 235 ps (1.003 V), in either order, within 1.8 V / 2^10} -body {
    set offsets [wuxcor::immunity::placement_offsets 200e-12 260e-12 5e-12]
    set rising [::test::immunity::window_stepped stepped_rising $offsets]
    set falling [::test::immunity::window_stepped stepped_falling [lreverse $offsets]]
    lmap pair [list $rising $falling] {
        lassign $pair amplitude offset
        expr {abs($amplitude - 1.002) <= 1.8 / 1024 ? $offset : [format "%.4f V at %s ps" $amplitude $offset]}
    }
} -result {230 230}

test search-finds-least {the search from a prediction 23 ps late ends within 2.5 ps and 1.8 V / 2^10 + 2.5 mV of the stand-in's least, 1.0 V at 232 ps} -body {
    set result [::test::immunity::window_search search_late 1.255e-9]
    set miss [expr {[dict get $result amplitude] - 1.0}]
    set off [expr {([dict get $result peak] - 1.232e-9) * 1e12}]
    expr {$miss >= -1.8 / 2048 && $miss <= 1.8 / 1024 + 0.0025 && abs($off) <= 2.5 ? "ok" : [format "%+.2f mV at %+.2f ps" [expr {$miss * 1e3}] $off]}
} -result ok

test search-extends {from a prediction 65 ps late, past the scan's 40 ps, the extension reaches the least: within 2.5 ps and 1.8 V / 2^10 + 2.5 mV} -body {
    set result [::test::immunity::window_search search_far 1.297e-9]
    set miss [expr {[dict get $result amplitude] - 1.0}]
    set off [expr {([dict get $result peak] - 1.232e-9) * 1e12}]
    expr {$miss >= -1.8 / 2048 && $miss <= 1.8 / 1024 + 0.0025 && abs($off) <= 2.5 ? "ok" : [format "%+.2f mV at %+.2f ps" [expr {$miss * 1e3}] $off]}
} -result ok

test search-bound {from a prediction 95 ps late the extension still gains at its fourth step, which fails} -body {
    ::test::immunity::window_search search_farther 1.327e-9
} -returnCodes error -result {search_farther: a placement step still lowered the amplitude at the last step of its count, so the search did not end}

test scan-step {the scan's step is 10 ps up to a width of 400 ps and a 40th of the width above} -body {
    lmap width {40e-12 400e-12 1.096e-9 3.034e-9} {wuxcor::immunity::scan_step_of $width}
} -result {1e-11 1e-11 2.74e-11 7.585e-11}

# ------------------------------------------------------------------------
# The sample curve that make sample builds (din0[3] held low)
# ------------------------------------------------------------------------

# The static run and the second bisection on the din0[3] stage share one job list. A
# failure to prepare or run either fails both tests.
namespace eval ::test::immunity {
    variable stage_cell ${macro}__din0_3__stage
    variable stage [wuxcor::path build stages tt $stage_cell.sp]
    variable static [file join $root static]
    variable second [file join $root second]

    # The row of a curve at the list's middle width, which the sample keeps
    proc middle_row {curve} {
        set middle [lindex $wuxcor::immunity::widths [wuxcor::immunity::middle]]
        foreach row [dict get $curve rows] {
            if {[dict get $row width] == $middle} {
                return $row
            }
        }
        error "the curve has no row at the middle width $middle"
    }
    variable failure ""
    if {[catch {
        # static level: the DC transfer curve at the master node
        set circuit [dict create models [wuxcor::ngspice::corner_lines tt] cells [wuxcor::kit::cell_netlist] \
                         stage $stage stage_cell $stage_cell driver sky130_fd_sc_hd__inv_1 corner tt]
        set static_deck [wuxcor::glitch::static_deck $circuit 1.8 [wuxcor::glitch::pin_devices $stage $stage_cell] \
                             [file join $static curve.txt] "static level"]

        # second bisection at the sample curve's middle width, with its own bracket
        set row [middle_row [dict get [sample] [list {din0[3]} low]]]
        set width [dict get $row width]
        lassign [wuxcor::immunity::timing $width] tclk tread stop
        set runs [list {*}[wuxcor::immunity::preamble] [wuxcor::immunity::held_line low 1.8] "alterparam pw = $width" \
                      [wuxcor::immunity::edge_line $width] \
                      "alterparam tclk = $tclk" "alterparam tpk = [dict get $row peak]" \
                      {*}[wuxcor::immunity::bisect_lines s low 1.8 $tread $stop 0.5 1.8]]
        set second_deck [wuxcor::immunity::deck $stage $stage_cell [wuxcor::ngspice::corner_lines tt] tt $runs \
                             "second bisection"]

        set folders {}
        foreach {folder deck names} [list $static $static_deck [wuxcor::glitch::static_names] \
                                         $second $second_deck [wuxcor::immunity::bisect_names s]] {
            if {![wuxcor::ngspice::finished $folder $deck $names]} {
                lappend folders [wuxcor::ngspice::prepare $folder $deck]
            }
        }
        if {[llength $folders]} {
            wuxcor::ngspice::run_all $folders [file join $root stage.jobs]
        }
    } message]} {
        set failure $message
    }

    proc stage_values {folder names} {
        variable failure
        if {$failure ne ""} {
            error $failure
        }
        return [wuxcor::ngspice::results $folder $names]
    }
}

test widest-static-level {at the widest width the curve is within 20 mV of the stage's static switching level} -body {
    set curve [dict get [::test::immunity::sample] [list {din0[3]} low]]
    set points [wuxcor::immunity::points $curve]
    # the static level: where the DC transfer curve at the master node crosses Vdd/2
    set folder $::test::immunity::static
    ::test::immunity::stage_values $folder [wuxcor::glitch::static_names]
    set level ""
    foreach {x y} [wuxcor::delay::read_samples [file join $folder curve.txt]] {
        if {$y < 0.9} {
            set level $x
            break
        }
    }
    set miss [expr {([lindex $points end] - $level) * 1e3}]
    ::runner::figure widest-static-level [format %.1f $miss]
    expr {abs($miss) <= 20 ? "ok" : [format "widest %.1f ps at %.4f V, static level %.4f V: %+.1f mV" \
                                          [expr {[lindex $points end-1] * 1e12}] [lindex $points end] $level $miss]}
} -result ok

test second-bisection {a second bisection with its own bracket at the middle width agrees within 1.8 mV} -body {
    set curve [dict get [::test::immunity::sample] [list {din0[3]} low]]
    set row [::test::immunity::middle_row $curve]
    set values [::test::immunity::stage_values $::test::immunity::second [wuxcor::immunity::bisect_names s]]
    set result [wuxcor::immunity::bisection $values s low 1.8 second]
    set difference [expr {abs([dict get $result amplitude] - [dict get $row amplitude]) * 1e3}]
    expr {$difference <= 1.8 ? "ok" : [format "%.2f mV" $difference]}
} -result ok

test sample-indices {the CI sample bisects four widths of the list, the middle among them; a flag of 2 is refused} -body {
    set chosen [wuxcor::immunity::indices 1]
    list [llength $chosen] [expr {[wuxcor::immunity::middle] in $chosen}] [llength [wuxcor::immunity::indices 0]] \
        [catch {wuxcor::immunity::indices 2}]
} -result {4 1 18 1}

test sample-against-curve {the sample's points are the committed curve's at the same widths, within 0.1 mV} -body {
    set sample [dict get [::test::immunity::sample] [list {din0[3]} low]]
    set curves [wuxcor::immunity::read_curves [wuxcor::path lib pins ${::test::immunity::macro}_tt.curves]]
    set full [wuxcor::immunity::points [dict get $curves [list {din0[3]} low]]]
    set misses {}
    foreach {width amplitude} [wuxcor::immunity::points $sample] {
        set found [lsearch -real -exact [lmap {w a} $full {set w}] $width]
        if {$found < 0} {
            lappend misses "no full point at $width"
        } elseif {abs([lindex $full [expr {2 * $found + 1}]] - $amplitude) > 1e-4} {
            lappend misses "$width: $amplitude against [lindex $full [expr {2 * $found + 1}]]"
        }
    }
    list [llength [wuxcor::immunity::points $sample]] $misses
} -result {8 {}}

# ------------------------------------------------------------------------
# Curve file and noise tables: round trip and bad input
# ------------------------------------------------------------------------

namespace eval ::test::immunity {
    variable curve_text {# a curve file
curve din0[3] low offset 2e-10 middle 3.957e-10 middle_delay 1.27e-10 w1 8.59e-11
width 6.66e-11 immune 0 0 delay 6.7e-11
width 8.59e-11 point 1.7323 1.7314 1.7332 0 1.8 delay 8.6e-11 peak 1.3e-09
width 1.108e-10 point 1.5706 1.5697 1.5715 0 1.8 delay 9.8e-11 peak 1.35e-09
end
}
}

test curves-round-trip {a curve file reads back as written} -body {
    set path [::test::immunity::write [file join $::test::immunity::root curves.txt] $::test::immunity::curve_text]
    set curves [wuxcor::immunity::read_curves $path]
    set again [file join $::test::immunity::root again.txt]
    wuxcor::immunity::write_curves $again $curves test
    list [wuxcor::immunity::points [dict get $curves [list {din0[3]} low]]] \
        [expr {[wuxcor::immunity::read_curves $again] eq $curves}]
} -result {{8.59e-11 1.7323 1.108e-10 1.5706} 1}

test curves-unparsed {a curve file with an unparsed line fails and names it} -body {
    set text [string map {"width 8.59e-11 point" "width 8.59e-11 pont"} $::test::immunity::curve_text]
    wuxcor::immunity::read_curves [::test::immunity::write [file join $::test::immunity::root garbled.txt] $text]
} -returnCodes error -match glob -result {*garbled.txt:4: unparsed line: width 8.59e-11 pont 1.7323*}

test curves-no-end {a curve file without its end line fails} -body {
    set text [string map {"end\n" ""} $::test::immunity::curve_text]
    wuxcor::immunity::read_curves [::test::immunity::write [file join $::test::immunity::root noend.txt] $text]
} -returnCodes error -match glob -result {*noend.txt: curve din0\[3\] low has no end line}

test curves-missing {a missing curve file fails} -body {
    wuxcor::immunity::read_curves [file join $::test::immunity::root none.txt]
} -returnCodes error -match glob -result {curve file not found: *none.txt}

namespace eval ::test::immunity {
    proc library {noise} {
        return "library (\"t\") \{
    noise_lut_template (\"noise_widths_1\") \{
        variable_1 : input_noise_width;
        index_1 (\"0.1, 0.2, 0.5\");
    \}
    cell (\"stage\") \{
        pin (\"D\") \{
            direction : \"input\";
            timing () \{
                related_pin : \"CLK\";
                timing_type : \"setup_rising\";
                $noise
            \}
        \}
    \}
\}
"
    }
}

test table-read {a noise table of the stage library reads as widths in s and heights in V} -body {
    set library [wuxcor::liberty::parse [::test::immunity::library \
        {noise_immunity_low ("noise_widths_1") { index_1 ("0.1, 0.2, 0.5"); values ("1.7, 1.3, 1.1"); }}] lib]
    wuxcor::immunity::library_table $library lib stage low
} -result {1e-10 1.7 2e-10 1.3 5e-10 1.1}

test table-missing {a stage library without the noise table fails} -body {
    set library [wuxcor::liberty::parse [::test::immunity::library {}] lib]
    wuxcor::immunity::library_table $library lib stage high
} -returnCodes error -result {lib: stage has 0 noise_immunity_high tables, one expected}

test table-garbled {a noise table with a garbled value fails} -body {
    set library [wuxcor::liberty::parse [::test::immunity::library \
        {noise_immunity_low ("noise_widths_1") { index_1 ("0.1, 0.2, 0.5"); values ("1.7, x, 1.1"); }}] lib]
    wuxcor::immunity::library_table $library lib stage low
} -returnCodes error -result {lib: the noise_immunity_low table of stage: not a number in a Liberty table: 'x'}

test table-short {a noise table with fewer values than widths fails} -body {
    set library [wuxcor::liberty::parse [::test::immunity::library \
        {noise_immunity_low ("noise_widths_1") { index_1 ("0.1, 0.2, 0.5"); values ("1.7, 1.3"); }}] lib]
    wuxcor::immunity::library_table $library lib stage low
} -returnCodes error -result {lib: the noise_immunity_low table of stage has 3 widths and 2 values}

test table-written {the committed stage library holds both tables of every cell of the pin table, and they are the committed curves of the pin that names it} -body {
    set lib [wuxcor::path lib pins ${::test::immunity::macro}_tt.lib]
    set library [wuxcor::liberty::read $lib]
    set curves [wuxcor::immunity::read_curves [wuxcor::path lib pins ${::test::immunity::macro}_tt.curves]]
    set cells [wuxcor::bench::cell_pins [wuxcor::bench::read_pin_table [wuxcor::path lib pins ${::test::immunity::macro}.pins]]]
    set misses {}
    dict for {cell pins} $cells {
        set pin [lindex $pins 0]
        foreach polarity {low high} {
            set table [wuxcor::immunity::library_table $library $lib $cell $polarity]
            set points [wuxcor::immunity::points [dict get $curves [list $pin $polarity]]]
            foreach {w a} $table {cw ca} $points {
                if {abs($w - $cw) > 1e-15 || abs($a - $ca) > 1e-6} {
                    lappend misses "$pin $polarity $w"
                }
            }
        }
    }
    list [dict size $cells] $misses
} -result {2 {}}

cleanupTests
