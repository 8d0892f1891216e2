# ------------------------------------------------------------------------
# table.test   grids and bilinear table lookup
# ------------------------------------------------------------------------

namespace import ::tcltest::*

# f = 1 + 2x + 3y + 5xy is bilinear, so lookup must reproduce it in every cell;
# its corners all differ
set index1 {0.1 0.2 0.4 0.8}
set index2 {1.0 2.0 4.0}
proc surface {x y} { expr {1 + 2 * $x + 3 * $y + 5 * $x * $y} }
set rows [lmap x $index1 {lmap y $index2 {surface $x $y}}]

proc near {a b} { expr {abs($a - $b) < 1e-9 ? "ok" : "$a != $b"} }

test lookup-on-grid {a grid point returns its own entry} -body {
    near [wuxcor::table::lookup $index1 $index2 $rows 0.2 4.0] [surface 0.2 4.0]
} -result ok

test lookup-off-both {off the grid in both axes} -body {
    near [wuxcor::table::lookup $index1 $index2 $rows 0.15 1.5] [surface 0.15 1.5]
} -result ok

test lookup-last-interval {inside the last interval of both axes} -body {
    near [wuxcor::table::lookup $index1 $index2 $rows 0.7 3.5] [surface 0.7 3.5]
} -result ok

test lookup-beyond {past the last point, the last interval extrapolates} -body {
    near [wuxcor::table::lookup $index1 $index2 $rows 1.0 5.0] [surface 1.0 5.0]
} -result ok

test lookup-hand {one point by hand: (0.3, 3) lies midway in both axes} -body {
    # f(0.2,2) = 9.4, f(0.2,4) = 17.4,
    # f(0.4,2) = 11.8, f(0.4,4) = 21.8; their mean is 15.1
    near [wuxcor::table::lookup $index1 $index2 $rows 0.3 3.0] 15.1
} -result ok

test lookup-axes-swapped {swapping the axes gives a different value} -body {
    expr {abs([wuxcor::table::lookup $index1 $index2 $rows 0.15 1.5]
              - [surface 1.5 0.15]) > 0.1}
} -result 1

test lookup-short-row {a row shorter than index_2 is refused} -body {
    wuxcor::table::lookup $index1 $index2 [lreplace $rows 2 2 {1 2}] 0.3 3.0
} -returnCodes error -result {table row has 2 values for 3 index_2 points}

test lookup-missing-row {a table with a row missing is refused} -body {
    wuxcor::table::lookup $index1 $index2 [lrange $rows 0 2] 0.3 3.0
} -returnCodes error -result {table has 3 rows for 4 index_1 points}

test geometric-ends {a geometric grid holds both ends exactly} -body {
    set grid [wuxcor::table::geometric 0.005 1.5 12]
    list [llength $grid] [lindex $grid 0] [lindex $grid end]
} -result {12 0.005 1.5}

test geometric-ratio {a geometric grid has one ratio throughout} -body {
    set grid [wuxcor::table::geometric 1 1000 4]
    lmap value $grid {format %.6g $value}
} -result {1 10 100 1000}

test geometric-bad {a grid whose ends are reversed is refused} -body {
    wuxcor::table::geometric 1.5 0.005 12
} -returnCodes error -match glob -result {a geometric grid needs *}

test middles {middles are geometric means of neighbours} -body {
    lmap value [wuxcor::table::middles {1 4 16}] {format %.6g $value}
} -result {2 8}

test refine-split {an interval wider than the step is split evenly} -body {
    lmap value [wuxcor::table::refine {0.1 0.2 0.5} 0.15] {format %.6g $value}
} -result {0.1 0.2 0.35 0.5}

test refine-exact {an interval of exactly the step stays whole} -body {
    lmap value [wuxcor::table::refine {0.25 0.5} 0.25] {format %.6g $value}
} -result {0.25 0.5}

test refine-just-past {an interval just past the step gains one point} -body {
    llength [wuxcor::table::refine {0.25 0.5001} 0.25]
} -result 3

test refine-falling {an index that does not rise is refused} -body {
    wuxcor::table::refine {0.5 0.2} 0.1
} -returnCodes error -result {an index must rise (got 0.5 then 0.2)}

test refine-step {a step of zero is refused} -body {
    wuxcor::table::refine {0.1 0.2} 0
} -returnCodes error -result {a refining step must be positive (got 0)}
