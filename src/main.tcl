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
        between_constraints wuxcor::characterize::constraints_command
        bench    wuxcor::bench::command
        route    wuxcor::route::command
        delay    wuxcor::delay::command
        delay_speed wuxcor::delay::speed_command
        fit      wuxcor::fit::command
        correlate wuxcor::correlate::command
        tolerance wuxcor::tolerance::command
        glitch   wuxcor::glitch::command
        immunity wuxcor::immunity::command
        playback wuxcor::immunity::playback_command
        placements wuxcor::immunity::placements_command
    }
}

foreach module {lock tolerance kit table liberty spice circuit ngspice measure waveform characterize sequential constraints mapping bench clock_load
        stage_netlist launch spef route delay sweep grounded delay_report delay_speed fit correlate glitch immunity} {
    source [file join [file dirname [info script]] $module.tcl]
}

# ------------------------------------------------------------------------
# Flags
# ------------------------------------------------------------------------

# Flags shared by several commands: kind and meaning. A row of a command's table that
# gives only a name and a default takes its kind and meaning from here.
namespace eval wuxcor {
    variable shared_flags {
        corner    {text  "process corner: tt, ss or ff"}
        macro     {text  "SRAM macro of the kit"}
        net       {text  "macro input pin whose stage loads the victim net"}
        length    {text  "route length in um, inside the training range 50 to 800"}
        spacing   {text  "edge spacing of the two wires in um, inside 0.14 to 0.56"}
        routes    {text  "route grid instead of one route: training, unseen or all"}
        work      {text  "work folder for run folders and default outputs"}
        route_dir {text  "folder of drawn routes, by corner and route"}
        stages    {text  "folder of the stage netlists that bench writes"}
        path      {text  "folder of the launch-path netlists that bench writes"}
        stage     {text  "stage netlist in place of the one under -stages; '' takes that one"}
        models    {text  "SPICE file included in place of the kit's corner models; '' takes the kit's"}
        report    {text  "report file to write; '' writes none"}
        jobs      {count "runs at once; 0 is one per core"}
    }
}

# Flags follow OpenSTA: -key value, with every key known in advance. A table row is
# {name default} or {name default kind meaning}; kind bool takes 0 or 1, count a whole
# number from 0, text anything. -help alone lists the table. The names of the flags that
# were given go into the variable named by given.
proc wuxcor::options {words table {given ""}} {
    set flags [flag_table $table]
    if {$words in {-help help}} {
        return -code error -errorcode {WUXCOR HELP} [flag_lines $flags]
    }
    if {$given ne ""} {
        upvar 1 $given named
    }
    set named {}
    set values [dict map {name flag} $flags {dict get $flag default}]
    while {[llength $words]} {
        set words [lassign $words key]
        set name [string range $key 1 end]
        if {![string match -* $key] || ![dict exists $flags $name]} {
            set known [lmap name [dict keys $flags] {string cat - $name}]
            error "unknown flag '$key' (known: [join $known {, }])"
        }
        if {![llength $words]} {
            error "flag '$key' needs a value"
        }
        set words [lassign $words value]
        switch -- [dict get $flags $name kind] {
            bool {
                if {$value ni {0 1}} {
                    error "flag '$key' takes 0 or 1, not '$value'"
                }
            }
            count {
                if {![string is integer -strict $value] || $value < 0} {
                    error "flag '$key' takes a whole number from 0, not '$value'"
                }
            }
        }
        dict set values $name $value
        lappend named $name
    }
    return $values
}

proc wuxcor::flag_table {table} {
    variable shared_flags
    set flags [dict create]
    foreach row $table {
        switch -- [llength $row] {
            2 {
                lassign $row name default
                if {![dict exists $shared_flags $name]} {
                    error "flag -$name has no meaning in the shared table"
                }
                lassign [dict get $shared_flags $name] kind meaning
            }
            4 {
                lassign $row name default kind meaning
            }
            default {
                error "flag table row is neither {name default} nor {name default kind meaning}: $row"
            }
        }
        if {$kind ni {bool count text}} {
            error "flag -$name has an unknown kind '$kind'"
        }
        dict set flags $name [dict create default $default kind $kind meaning $meaning]
    }
    return $flags
}

proc wuxcor::flag_lines {flags} {
    set shown [dict map {name flag} $flags {
        set value [dict get $flag default]
        if {$value eq ""} {
            set value {''}
        } elseif {[llength $value] != 1 || [regexp {[\s\[\]$*?]} $value]} {
            set value '$value'
        }
        set value
    }]
    set name_width [tcl::mathfunc::max 4 {*}[lmap name [dict keys $flags] {string length $name}]]
    set value_width [tcl::mathfunc::max 7 {*}[lmap value [dict values $shown] {string length $value}]]
    set lines {}
    dict for {name flag} $flags {
        lappend lines [format "  -%-*s  %-*s  %s" $name_width $name $value_width [dict get $shown $name] \
                           [dict get $flag meaning]]
    }
    return [join $lines \n]
}

# One route by -length and -spacing, whose defaults are the route that couples most, or a
# grid by -routes; a grid given together with a length or spacing is refused.
proc wuxcor::route_flags {options given} {
    if {"routes" ni $given || [dict get $options routes] eq ""} {
        return $options
    }
    if {"length" in $given || "spacing" in $given} {
        error "give either -routes or -length and -spacing, not both"
    }
    return [dict merge $options {length "" spacing ""}]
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
    set wuxcor::lock::holder "wuxcor $name [join $words]"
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
        puts "Each flag takes one value; a list goes in quotes (-mode 'early late') and '' is the empty value."
        puts "Lengths and spacings are in um. A command run by hand writes under build/ unless a flag names"
        puts "another file, and never into the committed lib/ or reports/."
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
