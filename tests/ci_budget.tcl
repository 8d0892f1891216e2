#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# ci_budget.tcl   CI step times from a .ci/run log
# ------------------------------------------------------------------------
# usage: tclsh tests/ci_budget.tcl LOG "DESCRIPTION OF THE RUN" ?EARLIER? > reports/ci_budget.txt
# EARLIER is a budget written by this script, whose seconds go beside the new ones.

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: ci_budget.tcl LOG DESCRIPTION ?EARLIER?"
    exit 1
}
lassign $argv log description earlier

# A row is matched by its section, its label without a verdict, and how many rows before
# it in the section share that label; a row whose label changed has no earlier figure
set seen [dict create]
proc row_key {section label} {
    global seen
    regsub {\s*\((PASS|FAIL|OPEN|N/A)\)$} $label "" label
    set words [join [regexp -all -inline {\S+} $label]]
    set key "$section|$words"
    dict incr seen $key
    return "$key|[dict get $seen $key]"
}

# Seconds of an earlier budget by section and row
set before [dict create]
set before_run ""
if {$earlier ne ""} {
    if {[catch {open $earlier} channel]} {
        puts stderr "ci_budget: $channel"
        exit 1
    }
    set section ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^Run: (.*)$} $line -> before_run]} {
            continue
        }
        if {[regexp {^(\S.*?)\s+s(?:\s+before)?$} $line -> name] && $name ne "Run:"} {
            set section [string trim $name]
        } elseif {[regexp {^  (.*?)\s+([0-9.]+)(?:\s+(?:[0-9.]+|-))?$} $line -> name seconds]} {
            dict set before [row_key $section [string trim $name]] $seconds
        } elseif {[regexp {^(whole run, as .ci/run timed it|minutes)\s+([0-9.]+)(?:\s+(?:[0-9.]+|-))?$} $line -> name seconds]} {
            dict set before "|$name" $seconds
        }
    }
    close $channel
    set seen [dict create]
    if {![dict size $before]} {
        puts stderr "ci_budget: $earlier holds no budget rows"
        exit 1
    }
}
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
        # the start and the end of a long command, where the flags that tell runs apart are
        if {[string length $rest] > 62} {
            set rest "[string range $rest 0 21] ... [string range $rest end-35 end]"
        }
        set command "$name$rest"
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

# One row: label, seconds, and the earlier seconds of the same row where a budget was given
proc row {section label seconds {format %8.1f}} {
    global before earlier
    set line [format "  %-70s $format" $label $seconds]
    if {$earlier ne ""} {
        set key [row_key $section $label]
        if {[dict exists $before $key]} {
            append line [format " %8.1f" [dict get $before $key]]
        } else {
            append line [format " %8s" -]
        }
    }
    puts $line
}

proc heading {name} {
    global earlier
    puts [format "%-72s %8s%s" $name "s" [expr {$earlier eq "" ? "" : [format " %8s" before]}]]
}

puts "CI time by step, read from a .ci/run log by tests/ci_budget.tcl"
puts ""
puts "Run: $description"
puts "Cores seen by the run: $cores"
if {$earlier ne ""} {
    puts "Before: $before_run"
}
puts ""
heading "make sample"
foreach item $sample {
    row "make sample" [lindex $item 0] [lindex $item 1]
}
row "make sample" sum [sum $sample]
puts ""
heading "tcltest suite"
foreach item $tests {
    row "tcltest suite" [lindex $item 0] [lindex $item 1]
}
row "tcltest suite" sum [sum $tests]
puts ""
heading "signoff checks"
foreach item $checks {
    row "signoff checks" "[lindex $item 0] ([lindex $item 2])" [lindex $item 1]
}
row "signoff checks" sum [sum $checks]
puts ""
set whole [format "%-72s %8d" "whole run, as .ci/run timed it" $total]
set minutes [format "%-72s %8.1f" "minutes" [expr {$total / 60.0}]]
if {$earlier ne ""} {
    foreach name {whole minutes} key {{|whole run, as .ci/run timed it} |minutes} {
        if {[dict exists $before $key]} {
            append $name [format " %8s" [dict get $before $key]]
        } else {
            append $name [format " %8s" -]
        }
    }
}
puts $whole
puts $minutes
