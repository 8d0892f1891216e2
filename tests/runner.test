# ------------------------------------------------------------------------
# runner.test   listed misses of the test runner
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::runner {
    variable root [wuxcor::path build tests runner]

    # A project copy holding the runner, one pending row and one test file
    proc project {body {row "wuxcor:test:listed   figure 2 % within 0.5; a case that fails and stands listed"} {whole 0}} {
        variable root
        file delete -force $root
        file mkdir [file join $root tests] [file join $root signoff]
        file link -symbolic [file join $root src] [wuxcor::path src]
        file copy [wuxcor::path tests all.tcl] [file join $root tests all.tcl]
        set channel [open [file join $root signoff pending] w]
        puts $channel $row
        close $channel
        set channel [open [file join $root tests case.test] w]
        puts $channel "namespace import ::tcltest::*\n$body"
        close $channel
        set code [catch {exec tclsh [file join $root tests all.tcl] 2>@1} output]
        set output [regsub {\n?child process exited abnormally$} $output ""]
        if {$whole} {
            return [list $code $output]
        }
        return [list $code [lindex [split [string trim $output] \n] end] \
                    [regexp -line {^listed miss: listed\M} $output]]
    }
}

test runner-listed-miss {a failing case that stands in pending is a listed miss and the run passes} -body {
    ::test::runner::project {test listed {fails} -body {::runner::figure listed 2; expr 1} -result 2}
} -result {0 {0 passed, 1 failed} 1}

test runner-clobber {a test body that sets misses, passed and failed leaves the runner's lists alone} -body {
    ::test::runner::project {
        test clobber {sets the runner's names} -body {set misses {}; set passed {}; set failed {}; set figures {}; expr 1} -result 1
        test listed {fails} -body {::runner::figure listed 2; expr 1} -result 2
    }
} -result {0 {1 passed, 1 failed} 1}

test runner-unlisted {a failing case that does not stand in pending fails the run} -body {
    ::test::runner::project {
        test listed {fails} -body {::runner::figure listed 2; expr 1} -result 2
        test other {fails} -body {expr 1} -result 2
    }
} -result {1 {0 passed, 2 failed} 1}

# Listed figures: a miss keeps its figure within the case's resolution
test runner-figure-inside {a listed miss 0.49 off its figure, inside a resolution of 0.5, passes the run} -body {
    ::test::runner::project {test listed {fails} -body {::runner::figure listed 2.49; expr 1} -result 2}
} -result {0 {0 passed, 1 failed} 1}

test runner-figure-moved-up {a listed miss 0.51 above its figure, past a resolution of 0.5, fails the run} -body {
    lrange [::test::runner::project {test listed {fails} -body {::runner::figure listed 2.51; expr 1} -result 2}] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-figure-moved-down {a listed miss 0.51 below its figure fails the run too} -body {
    lrange [::test::runner::project {test listed {fails} -body {::runner::figure listed 1.49; expr 1} -result 2}] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-figure-none {a listed miss that records no figure fails the run} -body {
    lrange [::test::runner::project {test listed {fails} -body {expr 1} -result 2}] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-figure-garbled {a listed miss that records a word in place of a number fails the run} -body {
    lrange [::test::runner::project {test listed {fails} -body {::runner::figure listed two; expr 1} -result 2}] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-row-no-figure {a pending row of a listed miss without its figure stops the run} -body {
    set outcome [::test::runner::project {test listed {fails} -body {::runner::figure listed 2; expr 1} -result 2} \
                     "wuxcor:test:listed   a case that fails and stands listed" 1]
    list [lindex $outcome 0] [string match {*listed miss listed gives no 'figure VALUE UNIT within RESOLUTION;'*} [lindex $outcome 1]]
} -result {1 1}

