#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# ci_budget.tcl   CI step times from a .ci/run log
# ------------------------------------------------------------------------
# usage: tclsh tests/ci_budget.tcl LOG "DESCRIPTION OF THE RUN" > reports/ci_budget.txt

if {[llength $argv] != 2} {
    puts stderr "usage: ci_budget.tcl LOG DESCRIPTION"
    exit 1
}
lassign $argv log description
if {[catch {open $log} channel]} {
    puts stderr "ci_budget: $channel"
    exit 1
}
set lines [split [read $channel] \n]
close $channel

# make sample: each command's echoed line, then its own time
set sample {}
set command ""
set tests {}
set checks {}
set config ""
set total ""
set cores ""
foreach line $lines {
    if {[regexp {^bin/wuxcor (\S+)(.*)$} [string trim $line] -> name rest]} {
        set command "$name[string range $rest 0 60]"
    } elseif {[regexp {^wuxcor (\S+): done in ([0-9.]+) s$} $line -> name seconds]} {
        lappend sample [list [expr {$command eq "" ? $name : $command}] $seconds]
        set command ""
    } elseif {[regexp {^== (\S+) took ([0-9.]+) s$} $line -> file seconds]} {
        lappend tests [list $file $seconds]
    } elseif {[regexp {^signoff \S+: (\S+) \(} $line -> name]} {
        set config $name
    } elseif {[regexp {^(PASS|FAIL|OPEN|N/A)\s+(\S+)\s+.*, ([0-9.]+) s$} $line -> verdict check seconds]} {
        lappend checks [list "$config $check" $seconds $verdict]
    } elseif {[regexp {^CI took ([0-9]+) s$} $line -> seconds]} {
        set total $seconds
    } elseif {[regexp {^cores: ([0-9]+)$} $line -> count]} {
        set cores $count
    }
}
if {$total eq "" || ![llength $sample] || ![llength $tests] || ![llength $checks]} {
    puts stderr "ci_budget: $log lacks the CI total, the sample, the tests or the signoff checks"
    exit 1
}

proc sum {rows} {
    set total 0.0
    foreach row $rows {
        set total [expr {$total + [lindex $row 1]}]
    }
    return $total
}

puts "CI time by step, read from a .ci/run log by tests/ci_budget.tcl"
puts ""
puts "Run: $description"
puts "Cores seen by the run: $cores"
puts ""
puts [format "%-72s %8s" "make sample" "s"]
foreach row $sample {
    puts [format "  %-70s %8.1f" [lindex $row 0] [lindex $row 1]]
}
puts [format "  %-70s %8.1f" "sum" [sum $sample]]
puts ""
puts [format "%-72s %8s" "tcltest suite" "s"]
foreach row $tests {
    puts [format "  %-70s %8.1f" [lindex $row 0] [lindex $row 1]]
}
puts [format "  %-70s %8.1f" "sum" [sum $tests]]
puts ""
puts [format "%-72s %8s" "signoff checks" "s"]
foreach row $checks {
    puts [format "  %-70s %8.1f" "[lindex $row 0] ([lindex $row 2])" [lindex $row 1]]
}
puts [format "  %-70s %8.1f" "sum" [sum $checks]]
puts ""
puts [format "%-72s %8d" "whole run, as .ci/run timed it" $total]
puts [format "%-72s %8.1f" "minutes" [expr {$total / 60.0}]]
