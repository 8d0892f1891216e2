#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# all.tcl   runs every test file and counts the results
# ------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2

set home [file dirname [file dirname [file normalize [info script]]]]
source [file join $home src main.tcl]

# Libraries under test. The library tests (mapping, mux2_1 states) read the sample that
# make sample has just characterised; a missing sample fails them. Tests that need cells or
# table grids outside the sample (inv_1 and nand3_2 between grid points) read the
# committed library.
foreach {name default} [list WUXCOR_SAMPLE [file join $home build lib hd sample tt.lib] \
                            WUXCOR_LIB [file join $home lib hd tt.lib]] {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        set ::env($name) $default
    }
}
puts "fresh sample under test: $::env(WUXCOR_SAMPLE)"
puts "committed library, for cells and grids outside the sample: $::env(WUXCOR_LIB)"

# Tests that fail and stand as listed misses in signoff/pending, each row holding the figure
# that the miss measured and the case's resolution:
#   wuxcor:test:NAME   figure VALUE UNIT within RESOLUTION; why it misses
# Returns {name {value unit resolution} ...}; a row without its figure fails the run.
proc listed_misses {path} {
    if {![file readable $path]} {
        error "$path not found"
    }
    set channel [open $path]
    set listed [dict create]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {![regexp {^wuxcor:test:(\S+)} $line -> name]} {
            continue
        }
        set real {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
        if {![regexp "^wuxcor:test:\\S+\\s+figure ($real) (\\S+) within ($real);" $line -> value unit resolution]} {
            close $channel
            error "$path:$number: listed miss $name gives no 'figure VALUE UNIT within RESOLUTION;'"
        }
        dict set listed $name [list $value $unit $resolution]
    }
    close $channel
    return $listed
}

# The runner's own state lives in a namespace, because a test body that sets a global
# name such as misses would otherwise overwrite it
namespace eval ::runner {
    variable passed {}
    variable failed {}
    variable misses {}
    variable figures {}
}

# A test that can stand as a listed miss records the figure it measured under its own name
proc ::runner::figure {name value} {
    variable figures
    dict set figures $name $value
    return $value
}

# Record each test's outcome by the change in tcltest's failure count
rename ::tcltest::test ::tcltest::test_counted
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set total $::tcltest::numTests(Total)
    uplevel 1 [list ::tcltest::test_counted $name {*}$args]
    if {$::tcltest::numTests(Total) == $total} {
        return
    }
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::runner::failed $name
    } else {
        lappend ::runner::passed $name
    }
}

set ::runner::misses [listed_misses [file join $home signoff pending]]
::tcltest::configure -verbose {body error}

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
# Test bodies run at global level, so the runner keeps its own names in a procedure
proc run_file {file} {
    puts "== [file tail $file]"
    set start [clock milliseconds]
    set ::tcltest::numTests(Skipped) 0
    if {[catch {namespace eval ::test [list source $file]} message]} {
        puts "[file tail $file] stopped: $message"
        lappend ::runner::failed [file tail $file]
    }
    if {$::tcltest::numTests(Skipped) > 0} {
        puts "[file tail $file]: $::tcltest::numTests(Skipped) test(s) skipped"
        lappend ::runner::failed "[file tail $file]:skipped"
    }
    puts [format "== %s took %.1f s" [file tail $file] [expr {([clock milliseconds] - $start) / 1000.0}]]
}

foreach file [lsort [glob -directory [file join $home tests] $pattern]] {
    run_file $file
}

# Listed misses are reported; any other failure, a listed test that passes, or one whose figure
# moved from the listed one by more than its resolution fails the run
set status 0
foreach name $::runner::failed {
    if {![dict exists $::runner::misses $name]} {
        puts "FAILED: $name"
        set status 1
        continue
    }
    lassign [dict get $::runner::misses $name] value unit resolution
    if {![dict exists $::runner::figures $name]} {
        puts "FAILED: listed miss $name recorded no figure"
        set status 1
    } elseif {![string is double -strict [dict get $::runner::figures $name]]} {
        puts "FAILED: listed miss $name recorded '[dict get $::runner::figures $name]', not a number"
        set status 1
    } elseif {abs([dict get $::runner::figures $name] - $value) > $resolution} {
        puts "FAILED: listed miss $name moved: [dict get $::runner::figures $name] $unit against the listed $value $unit (resolution $resolution)"
        set status 1
    } else {
        puts "listed miss: $name at [dict get $::runner::figures $name] $unit (listed $value $unit)"
    }
}
foreach name [dict keys $::runner::misses] {
    if {$name in $::runner::passed} {
        puts "FAILED: $name passes but stands in signoff/pending; remove its row"
        set status 1
    } elseif {$name ni $::runner::failed && $pattern eq "*.test"} {
        puts "FAILED: listed miss $name was not run"
        set status 1
    }
}
puts "[llength $::runner::passed] passed, [llength $::runner::failed] failed"
exit $status
