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
test arcs-nand3 {each nand3 input has one negative arc, side inputs high} -body {
    lmap arc [wuxcor::characterize::arcs_of {A B C} $::test::cells::nand3] {
        list [dict get $arc pin] [dict get $arc sense] [dict get $arc states]
    }
} -result {{A negative_unate {{1 1}}} {B negative_unate {{1 1}}} {C negative_unate {{1 1}}}}

test arcs-mux2-data {a mux2 data input sensitises in two side states} -body {
    set arc [lindex [wuxcor::characterize::arcs_of {A0 A1 S} $::test::cells::mux] 0]
    list [dict get $arc pin] [dict get $arc sense] [dict get $arc states] [dict get $arc when]
} -result {A0 positive_unate {{0 0} {1 0}} {}}

test arcs-mux2-select {the mux2 select is non-unate, one arc per sense with its when} -body {
    lmap arc [lrange [wuxcor::characterize::arcs_of {A0 A1 S} $::test::cells::mux] 2 end] {
        list [dict get $arc sense] [dict get $arc when]
    }
} -result {{positive_unate !A0&A1} {negative_unate A0&!A1}}

# Slowest side state
test slowest-later {the slower state is picked when it comes second} -body {
    wuxcor::characterize::slowest {{0 0} 0.1 {1 0} 0.3}
} -result {1 0}

test slowest-earlier {the slower state is picked when it comes first} -body {
    wuxcor::characterize::slowest {{1 0} 0.3 {0 0} 0.1}
} -result {1 0}

test slowest-close {a state slower by 10 fs is still the slower} -body {
    wuxcor::characterize::slowest {{0 0} 1.0000e-10 {1 0} 1.0001e-10}
} -result {1 0}

test slowest-none {no candidate is refused} -body {
    wuxcor::characterize::slowest {}
} -returnCodes error -result {no side state to choose from}
