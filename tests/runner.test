# ------------------------------------------------------------------------
# runner.test   listed misses of the test runner
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::runner {
    variable root [wuxcor::path build tests runner]

    # A project copy holding the runner, one pending row and one test file
    proc project {body} {
        variable root
        file delete -force $root
        file mkdir [file join $root tests] [file join $root signoff]
        file link -symbolic [file join $root src] [wuxcor::path src]
        file copy [wuxcor::path tests all.tcl] [file join $root tests all.tcl]
        set channel [open [file join $root signoff pending] w]
        puts $channel "wuxcor:test:listed   a case that fails and stands listed"
        close $channel
        set channel [open [file join $root tests case.test] w]
        puts $channel "namespace import ::tcltest::*\n$body"
        close $channel
        set code [catch {exec tclsh [file join $root tests all.tcl] 2>@1} output]
        set output [regsub {\n?child process exited abnormally$} $output ""]
        return [list $code [lindex [split [string trim $output] \n] end] \
                    [regexp -line {^listed miss: listed$} $output]]
    }
}

test runner-listed-miss {a failing case that stands in pending is a listed miss and the run passes} -body {
    ::test::runner::project {test listed {fails} -body {expr 1} -result 2}
} -result {0 {0 passed, 1 failed} 1}

test runner-clobber {a test body that sets misses, passed and failed leaves the runner's lists alone} -body {
    ::test::runner::project {
        test clobber {sets the runner's names} -body {set misses {}; set passed {}; set failed {}; expr 1} -result 1
        test listed {fails} -body {expr 1} -result 2
    }
} -result {0 {1 passed, 1 failed} 1}

test runner-unlisted {a failing case that does not stand in pending fails the run} -body {
    ::test::runner::project {
        test listed {fails} -body {expr 1} -result 2
        test other {fails} -body {expr 1} -result 2
    }
} -result {1 {0 passed, 2 failed} 1}
