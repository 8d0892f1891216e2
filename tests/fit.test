# ------------------------------------------------------------------------
# fit.test   Miller-factor fit: interpolation, table file, leave-one-out
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::fit {
    variable root [wuxcor::path build tests fit]

    proc near {found expected {tolerance 1e-9}} {
        expr {abs($found - $expected) <= $tolerance ? "ok" : "$found against $expected"}
    }

    # A full training table whose factor is a + b ln L + c ln S, with one point moved
    proc plane {{moved ""} {bump 0}} {
        set rows {}
        set grid [dict get $wuxcor::route::grids training]
        foreach length [dict get $grid lengths] {
            foreach spacing [dict get $grid spacings] {
                set route [wuxcor::route::route_name $length $spacing]
                foreach edge {rise fall} {
                    foreach mode $wuxcor::delay::modes {
                        set value [expr {0.5 + 0.3 * log($length) - 0.2 * log($spacing)}]
                        if {$route eq $moved} {
                            set value [expr {$value + $bump}]
                        }
                        lappend rows [dict create route $route length $length spacing $spacing edge $edge \
                                          mode $mode alpha $value matched [expr {$value + 0.1}]]
                    }
                }
            }
        }
        return $rows
    }

    proc written {name text} {
        variable root
        file mkdir $root
        set path [file join $root $name]
        set channel [open $path w]
        puts $channel $text
        close $channel
        return $path
    }
}

# ------------------------------------------------------------------------
# Interpolation against hand calculations
# ------------------------------------------------------------------------

# Four points whose corners all differ; in ln L and ln S, L 150 and S 0.21 lie at
# t = u = ln 1.5 / ln 4 = 0.29248 of their intervals, which gives 1.962989
test at-off-grid {a point off the grid in both axes against a hand calculation} -body {
    ::test::fit::near [wuxcor::fit::at {{100 400} {0.14 0.56} {{1.0 2.0} {3.0 5.0}}} 150 0.21] 1.9629890329 1e-9
} -result ok

test at-middle {the middle of both log intervals gives the mean of the four corners} -body {
    ::test::fit::near [wuxcor::fit::at {{100 400} {0.14 0.56} {{1.0 2.0} {3.0 5.0}}} 200 0.28] 2.75
} -result ok

# L 600 lies at ln 3 / ln 4 = 0.79248 of 200 to 800, S 0.42 at ln 1.5 / ln 2 = 0.58496 of
# 0.28 to 0.56, between 6, 9, 15 and 23: 17.205078
test at-last-interval {a point in the last interval of both axes against a hand calculation} -body {
    ::test::fit::near [wuxcor::fit::at {{50 200 800} {0.14 0.28 0.56} {{1 2 3} {4 6 9} {10 15 23}}} 600 0.42] \
        17.2050778253 1e-9
} -result ok

test at-grid-corner {the last grid point gives its own value} -body {
    ::test::fit::near [wuxcor::fit::at {{50 200 800} {0.14 0.28 0.56} {{1 2 3} {4 6 9} {10 15 23}}} 800 0.56] 23
} -result ok

test at-outside-length {a length past the range is refused with the range} -body {
    wuxcor::fit::at {{50 200 800} {0.14 0.28 0.56} {{1 2 3} {4 6 9} {10 15 23}}} 808 0.28
} -returnCodes error -result {length 808 um is outside the fit's range 50 to 800 um}

test at-outside-spacing {a spacing under the range is refused with the range} -body {
    wuxcor::fit::at {{50 200 800} {0.14 0.28 0.56} {{1 2 3} {4 6 9} {10 15 23}}} 100 0.1386
} -returnCodes error -result {spacing 0.1386 um is outside the fit's range 0.14 to 0.56 um}

test at-garbled {a length that is no number is refused} -body {
    wuxcor::fit::at {{50 200 800} {0.14 0.28 0.56} {{1 2 3} {4 6 9} {10 15 23}}} 1o0 0.28
} -returnCodes error -result {length must be a positive number in um, got '1o0'}

test factor-plane {a factor linear in ln L and ln S is met exactly at an unseen route} -body {
    ::test::fit::near [wuxcor::fit::factor [::test::fit::plane] late rise 600 0.21] \
        [expr {0.5 + 0.3 * log(600) - 0.2 * log(0.21)}]
} -result ok

test surface-missing-point {a table without one training route is refused, naming it} -body {
    set rows [lmap row [::test::fit::plane] {expr {[dict get $row route] eq "L200_S0.28" ? [continue] : $row}}]
    wuxcor::fit::surface $rows late rise
} -returnCodes error -result {fit table has no late rise factor at L200_S0.28}

test surface-failed-matched {a matched factor that failed is refused for the matched surface} -body {
    set rows [lmap row [::test::fit::plane] {
        if {[dict get $row route] eq "L400_S0.56" && [dict get $row mode] eq "latest"} {
            dict set row matched failed
        }
        set row
    }]
    wuxcor::fit::surface $rows latest rise matched
} -returnCodes error -result {fit table has no matched number for latest rise at L400_S0.56 ('failed')}

# ------------------------------------------------------------------------
# Leave-one-out
# ------------------------------------------------------------------------

test loo-plane {a factor linear in the logarithms is predicted exactly at every interior point} -body {
    set worst 0
    foreach point [wuxcor::fit::leave_one_out [::test::fit::plane]] {
        lassign $point route edge mode axis predicted measured
        set worst [expr {max($worst, abs($predicted - $measured))}]
    }
    expr {$worst < 1e-12}
} -result 1

test loo-bump {a point moved by 0.2 shows an error of 0.2 along both of its interior axes} -body {
    set found {}
    foreach point [wuxcor::fit::leave_one_out [::test::fit::plane L200_S0.28 0.2]] {
        lassign $point route edge mode axis predicted measured
        if {$route eq "L200_S0.28" && $edge eq "rise" && $mode eq "early"} {
            lappend found $axis [format %.4f [expr {$predicted - $measured}]]
        }
    }
    set found
} -result {length -0.2000 spacing -0.2000}

test loo-count {fifteen training routes give nine points along length and five along spacing per mode and edge} -body {
    set counts [dict create length 0 spacing 0]
    foreach point [wuxcor::fit::leave_one_out [::test::fit::plane]] {
        lassign $point route edge mode axis
        if {$edge eq "fall" && $mode eq "nominal"} {
            dict incr counts $axis
        }
    }
    set counts
} -result {length 9 spacing 5}

test worst-error-order {the larger leave-one-out error is picked in either order} -body {
    set first {{L100_S0.28 rise late length 1.00 1.10} {L200_S0.28 rise late length 1.30 1.00}}
    list [lrange [wuxcor::fit::worst_error $first late rise] 0 1] \
         [lrange [wuxcor::fit::worst_error [lreverse $first] late rise] 0 1]
} -result {{0.30000000000000004 {L200_S0.28 along length}} {0.30000000000000004 {L200_S0.28 along length}}}

test worst-error-none {no point of the mode and edge is refused} -body {
    wuxcor::fit::worst_error {{L100_S0.28 rise late length 1.0 1.1}} early rise
} -returnCodes error -result {no leave-one-out point for early rise}

# ------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------

test table-round-trip {a written table reads back with its factors to four decimals} -body {
    set path [wuxcor::fit::write [file join $::test::fit::root round.txt] [::test::fit::plane] "test"]
    set rows [wuxcor::fit::read $path]
    list [llength $rows] [::test::fit::near [wuxcor::fit::factor $rows late rise 600 0.21] \
                              [expr {0.5 + 0.3 * log(600) - 0.2 * log(0.21)}] 1e-4]
} -result {150 ok}

test table-missing {a fit table that does not exist is refused with the step to run} -body {
    wuxcor::fit::read [file join $::test::fit::root no_such.txt]
} -returnCodes error -match glob -result {fit table not found: *no_such.txt (run wuxcor fit first)}

test table-garbled {a line with a column missing is refused with its number} -body {
    wuxcor::fit::read [::test::fit::written garbled.txt "# header\n  L50_S0.14 50 0.14 rise early 0.5000"]
} -returnCodes error -match glob -result {*garbled.txt:2: garbled fit line: L50_S0.14 50 0.14 rise early 0.5000}

test table-bad-number {a factor that is no number is refused} -body {
    wuxcor::fit::read [::test::fit::written badnumber.txt "  L50_S0.14 50 0.14 rise early 0.5x00 -"]
} -returnCodes error -match glob -result {*badnumber.txt:1: alpha is not a number: *}

test table-bad-mode {an unknown mode is refused} -body {
    wuxcor::fit::read [::test::fit::written badmode.txt "  L50_S0.14 50 0.14 rise sideways 0.5 -"]
} -returnCodes error -match glob -result {*badmode.txt:1: unknown edge or mode: *}

test table-empty {a table with no rows is refused} -body {
    wuxcor::fit::read [::test::fit::written empty.txt "# nothing here"]
} -returnCodes error -match glob -result {*empty.txt: no fit rows}
