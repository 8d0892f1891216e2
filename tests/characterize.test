# ------------------------------------------------------------------------
# characterize.test   logic function, arcs and side-state choice
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::cells {
    proc table_of {pins body} {
        set table {}
        foreach vector [wuxcor::characterize::vectors [llength $pins]] {
            lassign $vector {*}$pins
            lappend table [expr $body]
        }
        return $table
    }
    variable mux [table_of {A0 A1 S} {$S ? $A1 : $A0}]
    variable nand3 [table_of {A B C} {!($A && $B && $C)}]
}

# Logic function
test function-mux2 {mux2 function from its truth table} -body {
    wuxcor::characterize::function_text {A0 A1 S} $::test::cells::mux
} -result {(A0&!S) | (A1&S)}

test function-nand3 {nand3 function from its truth table} -body {
    wuxcor::characterize::function_text {A B C} $::test::cells::nand3
} -result {!A | !B | !C}

test function-constant {an output that never changes is refused} -body {
    wuxcor::characterize::function_text {A B} {1 1 1 1}
} -returnCodes error -result {output is constant over every input vector}

# Arcs
test arcs-nand3 {each nand3 input has one negative arc, side inputs high, no when} -body {
    lmap arc [wuxcor::characterize::arcs_of {A B C} $::test::cells::nand3] {
        list [dict get $arc pin] [dict get $arc sense] [dict get $arc state] [dict get $arc when]
    }
} -result {{A negative_unate {1 1} {}} {B negative_unate {1 1} {}} {C negative_unate {1 1} {}}}

test arcs-mux2-data {a mux2 data input gets one arc per sensitising state} -body {
    lmap arc [lrange [wuxcor::characterize::arcs_of {A0 A1 S} $::test::cells::mux] 0 1] {
        list [dict get $arc pin] [dict get $arc sense] [dict get $arc when] [dict get $arc sdf_cond]
    }
} -result {{A0 positive_unate !A1&!S {A1 == 1'b0 && S == 1'b0}} {A0 positive_unate A1&!S {A1 == 1'b1 && S == 1'b0}}}

test arcs-mux2-select {the mux2 select is non-unate, one arc per sense with its when} -body {
    lmap arc [lrange [wuxcor::characterize::arcs_of {A0 A1 S} $::test::cells::mux] 4 end] {
        list [dict get $arc pin] [dict get $arc sense] [dict get $arc when]
    }
} -result {{S positive_unate !A0&A1} {S negative_unate A0&!A1}}

test arcs-mux2-count {mux2 has six arcs: two per data input, two for the select} -body {
    llength [wuxcor::characterize::arcs_of {A0 A1 S} $::test::cells::mux]
} -result 6

test arcs-state-held {each arc holds its side inputs at its own state on both edges} -body {
    lmap arc [wuxcor::characterize::arcs_of {A0 A1 S} $::test::cells::mux] {
        expr {[dict get $arc side_rise] eq [dict get $arc state] && [dict get $arc side_fall] eq [dict get $arc state]}
    }
} -result {1 1 1 1 1 1}

test arcs-keys {arc keys are unique within a cell} -body {
    set keys [lmap arc [wuxcor::characterize::arcs_of {A0 A1 S} $::test::cells::mux] {wuxcor::characterize::arc_key $arc}]
    list [llength $keys] [llength [lsort -unique $keys]] [lindex $keys 0]
} -result {6 6 A0_pos_00}

# Reference point. Grid points are compared on a log scale, so 0.145 lies nearer 0.2 than 0.1.
test nearest-order {the nearest grid point on a log scale is found in either order} -body {
    lmap values {{0.05 0.1 0.2} {0.2 0.1 0.05}} {
        list [wuxcor::characterize::nearest $values 0.14] [wuxcor::characterize::nearest $values 0.145]
    }
} -result {{0.1 0.2} {0.1 0.2}}

test nearest-empty {an empty grid is refused} -body {
    wuxcor::characterize::nearest {} 0.1
} -returnCodes error -result {no grid values to pick the nearest of 0.1 from}
