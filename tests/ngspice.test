# ------------------------------------------------------------------------
# ngspice.test   ngspice log parsing and run lists
# ------------------------------------------------------------------------

namespace import ::tcltest::*

proc log_of {name} {
    set channel [open [wuxcor::path tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test parse-good {both values of a clean log} -body {
    wuxcor::ngspice::parse [log_of ngspice_good.log] {d_rise s_rise} good
} -result {d_rise 6.931455e-10 s_rise 1.386294e-09}

test parse-upper-case {names asked in upper case match ngspice's lower case} -body {
    wuxcor::ngspice::parse [log_of ngspice_good.log] {D_RISE} good
} -result {D_RISE 6.931455e-10}

test parse-garbled {a garbled number is refused} -body {
    wuxcor::ngspice::parse [log_of ngspice_garbled.log] {d_rise s_rise} garbled
} -returnCodes error -result {garbled: d_rise is not a number: '6.93#455e-10'}

test parse-not-finite {nan and inf, which Tcl takes as doubles, are refused} -body {
    list [catch {wuxcor::ngspice::parse "d_rise = -nan\n" d_rise log} first] $first \
        [catch {wuxcor::ngspice::parse "d_rise = inf\n" d_rise log} second] $second
} -result {1 {log: d_rise is not a number: '-nan'} 1 {log: d_rise is not a number: 'inf'}}

test parse-missing {a measure that printed nothing is refused} -body {
    wuxcor::ngspice::parse [log_of ngspice_good.log] {d_rise s_rise q_rise} good
} -returnCodes error -result {good: no value printed for q_rise}

test parse-failed {a measure printed as failed is refused} -body {
    wuxcor::ngspice::parse [log_of ngspice_failed.log] {d_rise s_rise} failed
} -returnCodes error -match glob -result {failed: *s_rise*}

test parse-timestep {an aborted transient spoils every value in the log} -body {
    wuxcor::ngspice::parse [log_of ngspice_timestep.log] {d_rise s_rise} timestep
} -returnCodes error -match glob -result {timestep: ngspice reported: *Timestep too small*}

# A transient that stopped and was run again at a finer step, as the constraint check's
# trials do: each stop needs a retried line of its own
namespace eval ::test::ngspice {
    variable stop "Reference value :  4.05900e-09doAnalyses: TRAN:  Timestep too small; time = 4.09235e-09\n\ntran simulation(s) aborted\n"
    variable retried "retried at a finer step: p21\n"
    variable values "c_p21 = -2.039120e-10\n"
}

test parse-retried {a stopped transient that was retried leaves the values good} -body {
    wuxcor::ngspice::parse "$::test::ngspice::stop$::test::ngspice::retried$::test::ngspice::values" c_p21 retried
} -result {c_p21 -2.039120e-10}

test parse-retried-twice-once {two stopped transients with one retried line are refused, naming the second} -body {
    wuxcor::ngspice::parse [string cat $::test::ngspice::stop $::test::ngspice::retried \
        [string map {4.09235e-09 5.1e-09} $::test::ngspice::stop] $::test::ngspice::values] c_p21 twice
} -returnCodes error -match glob -result {twice: ngspice reported: *time = 5.1e-09}

test parse-retried-none-stopped {a retried line with no stopped transient is refused} -body {
    wuxcor::ngspice::parse "$::test::ngspice::retried$::test::ngspice::values" c_p21 none
} -returnCodes error -result {none: 1 transients retried at a finer step, but 0 stopped with 'Timestep too small'}

test parse-retry-failed {a retry that stopped again is refused} -body {
    wuxcor::ngspice::parse [string cat $::test::ngspice::stop $::test::ngspice::retried $::test::ngspice::stop \
        "retry failed: p21\n" $::test::ngspice::values] c_p21 again
} -returnCodes error -match glob -result {again: ngspice reported: *Timestep too small*}

test parse-twice {a value printed twice is refused} -body {
    wuxcor::ngspice::parse "[log_of ngspice_good.log]\n[log_of ngspice_good.log]" {d_rise} twice
} -returnCodes error -result {twice: d_rise printed 2 times}

test parse-empty {an empty log is refused} -body {
    wuxcor::ngspice::parse "" {d_rise} empty
} -returnCodes error -result {empty: no value printed for d_rise}

test results-no-log {a run folder without a log is refused} -body {
    wuxcor::ngspice::results [wuxcor::path build tests no_such_run] {d_rise}
} -returnCodes error -match glob -result {*no_such_run: no ngspice.log}

# A deck that ngspice rejects stops the run list with the folder named
test run-bad-deck {a deck that ngspice rejects fails the run list, naming its folder} -body {
    set folder [wuxcor::ngspice::prepare [wuxcor::path build tests ngspice bad] \
        "* bad deck\nr1 a 0 1k\n.control\nsource no_such_file.sp\ntran 1n 10n\nquit\n.endc\n.end"]
    wuxcor::ngspice::run_all [list $folder] [wuxcor::path build tests ngspice bad.jobs] 1
} -returnCodes error -match glob \
  -result {ngspice failed in */build/tests/ngspice/bad (see ngspice.log there; 1 run folder(s) failed)}

test run-bad-deck-log {the rejected deck's log holds ngspice's own complaint} -body {
    set folder [wuxcor::ngspice::prepare [wuxcor::path build tests ngspice bad_log] \
        "* bad deck\nr1 a 0 1k\n.control\nsource no_such_file.sp\ntran 1n 10n\nquit\n.endc\n.end"]
    catch {wuxcor::ngspice::run_all [list $folder] [wuxcor::path build tests ngspice bad_log.jobs] 1}
    set channel [open [file join $folder ngspice.log]]
    set text [read $channel]
    close $channel
    regexp -all -line {^no_such_file\.sp: No such file or directory$|^ERROR: fatal error in ngspice, exit\(1\)$} $text
} -result 2

test parse-fatal {values printed ahead of ngspice's fatal error are refused} -body {
    wuxcor::ngspice::parse "[log_of ngspice_good.log]\nERROR: fatal error in ngspice, exit(1)" {d_rise} fatal
} -returnCodes error -result {fatal: ngspice reported: ERROR: fatal error in ngspice, exit(1)}

test render-leftover {a deck field left without a value is refused} -body {
    wuxcor::ngspice::render arc.sp {TITLE t}
} -returnCodes error -match glob -result {deck template arc.sp: field @*@ has no value}
