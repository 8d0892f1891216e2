# ------------------------------------------------------------------------
# main.tcl   package setup and subcommand dispatch
# ------------------------------------------------------------------------

package require Tcl 8.6

namespace eval wuxcor {
    variable home [file dirname [file dirname [file normalize [info script]]]]
    variable commands {
        liberty  wuxcor::characterize::command
        speed    wuxcor::characterize::speed_command
        between  wuxcor::characterize::between_command
        bench    wuxcor::bench::command
        route    wuxcor::route::command
        delay    wuxcor::delay::command
        delay_speed wuxcor::delay::speed_command
        fit      wuxcor::fit::command
        correlate wuxcor::correlate::command
    }
}

foreach module {kit table liberty spice ngspice measure waveform characterize sequential mapping bench clock_load
        stage_netlist launch spef route delay sweep grounded delay_report delay_speed fit correlate} {
    source [file join [file dirname [info script]] $module.tcl]
}

# ------------------------------------------------------------------------
# Flags
# ------------------------------------------------------------------------

# Flags follow OpenSTA: -key value, with every key known in advance. -help alone lists
# the flags and their defaults from the same table.
proc wuxcor::options {words defaults} {
    if {$words in {-help help}} {
        return -code error -errorcode {WUXCOR HELP} [flag_lines $defaults]
    }
    set values $defaults
    while {[llength $words]} {
        set words [lassign $words key]
        if {![string match -* $key] || ![dict exists $defaults [string range $key 1 end]]} {
            set known [lmap name [dict keys $defaults] {string cat - $name}]
            error "unknown flag '$key' (known: [join $known {, }])"
        }
        if {![llength $words]} {
            error "flag '$key' needs a value"
        }
        set words [lassign $words value]
        dict set values [string range $key 1 end] $value
    }
    return $values
}

proc wuxcor::flag_lines {defaults} {
    set width [tcl::mathfunc::max 4 {*}[lmap name [dict keys $defaults] {string length $name}]]
    set lines {}
    dict for {name value} $defaults {
        if {$value eq ""} {
            set value {''}
        } elseif {[llength $value] != 1 || [regexp {[\s\[\]$]} $value]} {
            set value '$value'
        }
        lappend lines [format "  -%-*s  %s" $width $name $value]
    }
    return [join $lines \n]
}

proc wuxcor::path {args} {
    variable home
    return [file join $home {*}$args]
}

# A path inside the project as it is seen from the project's root, for reports.
proc wuxcor::relative {path} {
    variable home
    set path [file normalize $path]
    if {[string first $home/ $path] == 0} {
        return [string range $path [string length $home/] end]
    }
    return $path
}

# ------------------------------------------------------------------------
# Dispatch
# ------------------------------------------------------------------------

proc wuxcor::main {argv} {
    variable commands
    set words [lassign $argv name]
    if {$name eq "" || $name in {help -help}} {
        return [help $words]
    }
    if {![dict exists $commands $name]} {
        puts stderr "wuxcor: unknown command '$name' (known: [join [dict keys $commands] {, }])"
        return 1
    }
    set start [clock milliseconds]
    if {[catch {[dict get $commands $name] $words} message options]} {
        set code [dict get $options -errorcode]
        if {$code eq {WUXCOR HELP}} {
            puts "usage: wuxcor $name -flag value ...  (defaults below)\n$message"
            return 0
        }
        # Input and file-system errors are one line; a fault in the program keeps its trace
        if {[lindex $code 0] in {NONE WUXCOR POSIX CHILDSTATUS CHILDKILLED ARITH}} {
            puts stderr "wuxcor $name: $message"
        } else {
            puts stderr "wuxcor $name: $message\n[dict get $options -errorinfo]"
        }
        return 1
    }
    puts stderr [format "wuxcor %s: done in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return 0
}

# Every command with its flags, or the commands named.
proc wuxcor::help {names} {
    variable commands
    if {![llength $names]} {
        set names [dict keys $commands]
        puts "usage: wuxcor COMMAND -flag value ...\ncommands: [join $names {, }]"
        puts "Each flag takes one value; a list goes in quotes (-mode 'early late')."
    }
    foreach name $names {
        if {![dict exists $commands $name]} {
            puts stderr "wuxcor: unknown command '$name' (known: [join [dict keys $commands] {, }])"
            return 1
        }
        if {[catch {[dict get $commands $name] -help} message options] && [dict get $options -errorcode] eq {WUXCOR HELP}} {
            puts "\nwuxcor $name\n$message"
            continue
        }
        puts stderr "wuxcor: $name gave no flag list"
        return 1
    }
    return 0
}

package provide wuxcor 0.1
