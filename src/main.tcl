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
    }
}

foreach module {kit table liberty spice ngspice measure characterize sequential mapping bench spef route delay} {
    source [file join [file dirname [info script]] $module.tcl]
}

# ------------------------------------------------------------------------
# Flags
# ------------------------------------------------------------------------

# Flags follow OpenSTA: -key value, with every key known in advance.
proc wuxcor::options {words defaults} {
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

proc wuxcor::path {args} {
    variable home
    return [file join $home {*}$args]
}

# ------------------------------------------------------------------------
# Dispatch
# ------------------------------------------------------------------------

proc wuxcor::main {argv} {
    variable commands
    set words [lassign $argv name]
    if {$name eq "" || $name in {help -help}} {
        puts "usage: wuxcor COMMAND -flag value ...\ncommands: [join [dict keys $commands] {, }]"
        return 0
    }
    if {![dict exists $commands $name]} {
        puts stderr "wuxcor: unknown command '$name' (known: [join [dict keys $commands] {, }])"
        return 1
    }
    if {[catch {[dict get $commands $name] $words} message options]} {
        if {[dict get $options -errorcode] eq "NONE" || [lindex [dict get $options -errorcode] 0] eq "WUXCOR"} {
            puts stderr "wuxcor $name: $message"
        } else {
            puts stderr "wuxcor $name: $message\n[dict get $options -errorinfo]"
        }
        return 1
    }
    return 0
}

package provide wuxcor 0.1
