# ------------------------------------------------------------------------
# commands.test   bad input, help and progress of the commands
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::commands {
    variable root [wuxcor::path build tests commands]
    variable launcher [wuxcor::path bin wuxcor]

    # auto_execok keeps what it found, so the cache goes with every change of PATH
    proc without_tools {script} {
        variable root
        set saved $::env(PATH)
        file mkdir [file join $root empty_path]
        set ::env(PATH) [file join $root empty_path]
        array unset ::auto_execs
        set code [catch {uplevel 1 $script} result options]
        set ::env(PATH) $saved
        array unset ::auto_execs
        return -options $options $result
    }

    proc marker {folder} {
        file mkdir $folder
        set channel [open [file join $folder earlier.txt] w]
        puts $channel "earlier result"
        close $channel
        return [file join $folder earlier.txt]
    }

    # Every file under a folder with its content, for before-and-after comparison
    proc snapshot {folder} {
        set found {}
        foreach path [lsort [glob -nocomplain -directory $folder *]] {
            if {[file isdirectory $path]} {
                lappend found {*}[snapshot $path]
            } else {
                set channel [open $path]
                lappend found $path [read $channel]
                close $channel
            }
        }
        return $found
    }

    # Exit status and everything printed, stderr included
    proc run_launcher {args} {
        variable launcher
        set code [catch {exec tclsh $launcher {*}$args 2>@1} output options]
        if {$code} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            set code [lindex $status 2]
            set output [string trimright [regsub {\n?child process exited abnormally$} $output ""]]
        }
        return [list $code $output]
    }
}

# ------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------

test delay-empty-modes {an empty mode list stops delay with the known modes} -body {
    wuxcor::delay::command {-mode {} -length 600 -spacing 0.21}
} -returnCodes error -result {no aggressor mode given (known: earliest, early, nominal, late, latest)}

test delay-empty-net {an empty net stops delay with the valid pins} -body {
    wuxcor::delay::command {-net {} -length 600 -spacing 0.21}
} -returnCodes error -match glob -result {unknown pin '' of sky130_sram_1kbyte_1rw1r_32x256_8 (valid inputs: *din0\[0\] to din0\[31\]*)}

test delay-unknown-net {a pin the macro lacks stops delay with the valid pins} -body {
    wuxcor::delay::command {-net din0[99] -length 600 -spacing 0.21}
} -returnCodes error -match glob -result {unknown pin 'din0\[99\]' of sky130_sram_1kbyte_1rw1r_32x256_8 (valid inputs: *csb0*)}

test net-folder {run folders of two nets differ} -body {
    list [wuxcor::delay::net_folder din0\[3\]] [wuxcor::delay::net_folder addr0\[2\]] [wuxcor::delay::net_folder csb0]
} -result {din0_3 addr0_2 csb0}

# ------------------------------------------------------------------------
# Tools missing
# ------------------------------------------------------------------------

test liberty-no-ngspice {liberty without ngspice fails before it touches earlier run folders} -body {
    set work [file join $::test::commands::root liberty_work]
    file delete -force $work
    set earlier [::test::commands::marker [file join $work tt liberty sky130_fd_sc_hd__inv_1 states]]
    set code [catch {::test::commands::without_tools {
        wuxcor::characterize::command [list -cells inv_1 -work $work -out [file join $work out.lib]]
    }} message]
    list $code $message [file exists $earlier]
} -result {1 {ngspice is not on PATH} 1}

test delay-no-ngspice {delay without ngspice fails before it touches the edges or run folders} -body {
    set work [file join $::test::commands::root delay_work]
    file delete -force $work
    set edges [::test::commands::marker [file join $work tt edges nand_y]]
    set run [::test::commands::marker [file join $work tt delay din0_3 L600_S0.21 rise]]
    set code [catch {::test::commands::without_tools {
        wuxcor::delay::command [list -length 600 -spacing 0.21 -work $work]
    }} message]
    list $code $message [file exists $edges] [file exists $run]
} -result {1 {ngspice is not on PATH} 1 1}

# ------------------------------------------------------------------------
# Messages of the launcher
# ------------------------------------------------------------------------

# A plain file in the work folder's path stands in for a folder without write permission,
# which root could still write
test work-not-writable {a work folder that cannot be made gives one line and no trace} -body {
    set blocker [file join $::test::commands::root blocker]
    file mkdir $::test::commands::root
    set channel [open $blocker w]
    close $channel
    lassign [::test::commands::run_launcher liberty -cells inv_1 -work [file join $blocker work] \
                 -out [file join $::test::commands::root never.lib]] code output
    list $code [llength [split [string trim $output] \n]] [string match "wuxcor liberty: can't create directory \"*/blocker\": file already exists" $output]
} -result {1 1 1}

test help-command {delay -help lists every flag the parser knows, with its default and meaning} -body {
    lassign [::test::commands::run_launcher delay -help] code output
    set listed [regexp -all -inline -line {^\s+-(\w+)} $output]
    set listed [lmap {- name} $listed {set name}]
    catch {wuxcor::delay::command {-no_such_flag 1}} message
    regexp {known: (.*)\)$} $message -> known
    set known [lmap name [split $known ,] {string trimleft [string trim $name] -}]
    list $code [expr {$listed eq $known}] [regexp -line {^\s+-net\s+'din0\[3\]'\s+macro input pin} $output] \
        [regexp -line {^\s+-corner\s+tt\s+process corner: tt, ss or ff$} $output] \
        [regexp -line {^\s+-matched\s+0\s+0 or 1; 1 also runs} $output]
} -result {0 1 1 1 1}

test help-glob-quoted {a default that bash would expand is shown in quotes} -body {
    lassign [::test::commands::run_launcher bench -help] code output
    list $code [regexp -line {^\s+-characterize\s+'\*'\s} $output]
} -result {0 1}

test help-all {help lists every command, each flag with a default and a meaning} -body {
    lassign [::test::commands::run_launcher help] code output
    set missing {}
    foreach name [dict keys $wuxcor::commands] {
        if {![regexp -line "^wuxcor $name\$" $output]} {
            lappend missing $name
        }
    }
    set bare {}
    foreach line [split $output \n] {
        if {[regexp {^\s+-(\w+)\s+(\S+)(\s+(.*))?$} $line -> flag default - meaning] && [string trim $meaning] eq ""} {
            lappend bare $flag
        }
    }
    list $code $missing $bare [regexp -line {^\s+-jobs\s+0\s+runs at once; 0 is one per core$} $output] \
        [regexp {'' is the empty value} $output]
} -result {0 {} {} 1 1}

# Each command that takes one route shows the same default route
test help-default-route {route, delay and correlate show 600 um at 0.21 um as their default route} -body {
    set found {}
    foreach name {route delay correlate delay_speed} {
        lassign [::test::commands::run_launcher $name -help] code output
        regexp -line {^\s+-length\s+(\S+)} $output -> length
        regexp -line {^\s+-spacing\s+(\S+)} $output -> spacing
        lappend found $name $code $length $spacing
    }
    set found
} -result {route 0 600 0.21 delay 0 600 0.21 correlate 0 600 0.21 delay_speed 0 600 0.21}

# ------------------------------------------------------------------------
# Flag kinds
# ------------------------------------------------------------------------

namespace eval ::test::commands {
    variable table {{matched 0 bool "a switch"} {jobs 0} {name x text "anything"}}
}

test flag-bool {a boolean flag takes 0 and 1} -body {
    list [dict get [wuxcor::options {-matched 1} $::test::commands::table] matched] \
         [dict get [wuxcor::options {-matched 0} $::test::commands::table] matched]
} -result {1 0}

foreach {value} {yes 2 -1 true {}} {
    test flag-bool-$value "a boolean flag refuses '$value'" -body {
        wuxcor::options [list -matched $value] $::test::commands::table
    } -returnCodes error -result "flag '-matched' takes 0 or 1, not '$value'"
}

test flag-count {a count flag takes 0 and a whole number} -body {
    list [dict get [wuxcor::options {-jobs 0} $::test::commands::table] jobs] \
         [dict get [wuxcor::options {-jobs 12} $::test::commands::table] jobs]
} -result {0 12}

foreach {value} {-1 1.5 two} {
    test flag-count-$value "a count flag refuses '$value'" -body {
        wuxcor::options [list -jobs $value] $::test::commands::table
    } -returnCodes error -result "flag '-jobs' takes a whole number from 0, not '$value'"
}

test flag-given {the names of the flags given are returned, defaults are not} -body {
    wuxcor::options {-name y -jobs 2} $::test::commands::table given
    set given
} -result {name jobs}

test flag-table-garbled {a table row of three words is refused} -body {
    wuxcor::options {} {{matched 0 bool}}
} -returnCodes error -result {flag table row is neither {name default} nor {name default kind meaning}: matched 0 bool}

test flag-table-kind {a table row of an unknown kind is refused} -body {
    wuxcor::options {} {{matched 0 switch "a switch"}}
} -returnCodes error -result {flag -matched has an unknown kind 'switch'}

test delay-matched-yes {delay -matched yes stops at once} -body {
    lassign [::test::commands::run_launcher delay -matched yes] code output
    list $code $output
} -result {1 {wuxcor delay: flag '-matched' takes 0 or 1, not 'yes'}}

test fit-matched-two {fit -matched 2 stops at once} -body {
    lassign [::test::commands::run_launcher fit -matched 2] code output
    list $code $output
} -result {1 {wuxcor fit: flag '-matched' takes 0 or 1, not '2'}}

test route-grid-and-length {a grid and a length given together are refused, a grid alone takes no default route} -body {
    lassign [::test::commands::run_launcher route -routes unseen -length 600] code output
    list $code $output [wuxcor::route_flags {routes unseen length 600 spacing 0.21} routes]
} -result {1 {wuxcor route: give either -routes or -length and -spacing, not both} {routes unseen length {} spacing {}}}

test help-unknown {help on an unknown command fails} -body {
    lassign [::test::commands::run_launcher help sideways] code output
    list $code [string match "*unknown command 'sideways'*" $output]
} -result {1 1}

# route runs Magic, whose kit magicrc finds the tech file through PDK_ROOT; -length alone
# takes the default spacing
test pdk-default {with PDK_ROOT unset the kit is looked for under /opt/pdk, by Magic too} -setup {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    set work [file join $::test::commands::root pdk_default]
    file delete -force $work
    lassign [::test::commands::run_launcher route -length 600 -work $work -out [file join $work routes]] code output
    list [wuxcor::kit::root] $code [file exists [file join $work routes tt L600_S0.21 victim.spef]]
} -cleanup {
    if {$saved ne ""} {
        set ::env(PDK_ROOT) $saved
    }
} -result {/opt/pdk/sky130A 0 1}

# ------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------

test progress-line {a finished run prints its folder, the count and the time on stderr} -body {
    set folder [wuxcor::ngspice::prepare [file join $::test::commands::root progress good] \
        "* progress deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\nquit\n.endc\n.end"]
    wuxcor::ngspice::run_all [list $folder] [file join $::test::commands::root progress good.jobs] 1
} -match regexp -errorOutput {^wuxcor: good\s+1 of 1\s+runs\s+[0-9.]+ s\n$} -result {}

# ------------------------------------------------------------------------
# Run folders by net
# ------------------------------------------------------------------------

# Nominal mode alone keeps the two sessions short; it needs the route and stages of make sample.
test delay-second-net {delay on a second net leaves the first net's run folders as they were} -body {
    set work [file join $::test::commands::root nets]
    file delete -force $work
    set options [list -mode nominal -length 600 -spacing 0.21 -work $work -jobs 2]
    wuxcor::delay::command [list -net din0\[3\] {*}$options]
    set first [file join $work tt delay din0_3]
    set before [::test::commands::snapshot $first]
    wuxcor::delay::command [list -net addr0\[2\] {*}$options]
    list [expr {[llength $before] > 0}] [expr {[::test::commands::snapshot $first] eq $before}] \
        [file isdirectory [file join $work tt delay addr0_2 L600_S0.21 rise]]
} -result {1 1 1}

# ------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------

foreach {name words expected} {
    route-unknown-pin     {route -victim din0[99]}   {wuxcor route: unknown pin 'din0\[99\]' of *(valid inputs: din0\[0\] to din0\[31\], *csb0*}
    fit-unknown-pin       {fit -net din0[99]}        {wuxcor fit: unknown pin 'din0\[99\]' of *(valid inputs: din0\[0\] to din0\[31\], *csb0*}
    correlate-output-pin  {correlate -net dout0[1]}  {wuxcor correlate: pin 'dout0\[1\]' of * is an output, not an input (valid inputs: din0\[0\] to *wmask0\[3\])}
    delay-output-pin      {delay -net dout0[1]}      {wuxcor delay: pin 'dout0\[1\]' of * is an output, not an input (valid inputs: *}
} {
    test $name "[lindex $words 0] checks its pin as bench does, listing the input pins" -body {
        lassign [::test::commands::run_launcher {*}$words] code output
        list $code [string match $expected $output] [llength [split [string trim $output] \n]]
    } -result {1 1 1}
}

namespace eval ::test::commands {
    proc macro_pin {pin directions} {
        set macro $wuxcor::bench::default_macro
        set netlist [wuxcor::spice::read [wuxcor::bench::macro_netlist $macro]]
        set supplies [wuxcor::bench::supplies $netlist $macro]
        wuxcor::bench::check_pin $netlist $macro $pin $supplies $directions
    }
}

test pin-input {an input pin of the LEF passes} -body {
    ::test::commands::macro_pin din0\[3\] [wuxcor::bench::directions $wuxcor::bench::default_macro]
} -result {}

test pin-no-direction {a netlist pin that the LEF leaves out is refused} -body {
    set directions [dict remove [wuxcor::bench::directions $wuxcor::bench::default_macro] csb0]
    ::test::commands::macro_pin csb0 $directions
} -returnCodes error -match glob -result {pin 'csb0' of * has no direction in the LEF, not an input (valid inputs: *}

test pin-inout {a pin that the LEF gives as inout is refused} -body {
    set directions [dict set [wuxcor::bench::directions $wuxcor::bench::default_macro] web0 inout]
    ::test::commands::macro_pin web0 $directions
} -returnCodes error -match glob -result {pin 'web0' of * is an inout, not an input (valid inputs: *}

# ------------------------------------------------------------------------
# Default outputs and bad input, on what make sample wrote
# ------------------------------------------------------------------------

# The same one-route fit as make sample's, so every delay run folder is reused
test fit-default-out {fit with no -out writes under the work folder and leaves lib/fit as it was} -setup {
    set committed [wuxcor::path lib fit din0_3_tt.txt]
    set channel [open $committed]
    set before [read $channel]
    close $channel
} -body {
    set out [wuxcor::path build wuxcor lib fit din0_3_tt.txt]
    file delete $out
    wuxcor::fit::command {-length 100 -spacing 0.28 -matched 0}
    set channel [open $committed]
    set after [read $channel]
    close $channel
    list [expr {$after eq $before}] [llength [wuxcor::fit::read $out]]
} -cleanup {
    set channel [open $committed w]
    puts -nonewline $channel $before
    close $channel
} -result {1 10}

namespace eval ::test::commands {
    variable route [wuxcor::path build routes tt L600_S0.21]

    # A work folder holding an earlier correlate run's logs, and a route folder copy
    proc earlier_correlate {name} {
        variable root
        variable route
        set work [file join $root $name work]
        file delete -force [file join $root $name]
        set logs [list [marker [file join $work tt correlate din0_3 L600_S0.21 sta_early_rise]] \
                      [marker [file join $work tt correlate]]]
        set routes [file join $root $name routes]
        file mkdir [file join $routes tt]
        file copy $route [file join $routes tt L600_S0.21]
        return [list $work $routes $logs]
    }

    proc cut {path bytes} {
        set channel [open $path]
        set text [read $channel $bytes]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
}

test correlate-cut-spef {a SPEF cut to 1200 bytes stops correlate before any earlier log is replaced} -body {
    lassign [::test::commands::earlier_correlate cut_spef] work routes logs
    ::test::commands::cut [file join $routes tt L600_S0.21 victim.spef] 1200
    set code [catch {wuxcor::correlate::command [list -work $work -route_dir $routes]} message]
    list $code [string match "*victim.spef*" $message] [lmap log $logs {file exists $log}] \
        [file exists [file join $work tt correlate sta.jobs.joblog]]
} -result {1 1 {1 1} 0}

test correlate-garbled-fit {a garbled fit table stops correlate before any earlier log is replaced} -body {
    lassign [::test::commands::earlier_correlate garbled_fit] work routes logs
    set fit [file join $::test::commands::root garbled_fit din0_3_tt.txt]
    file copy -force [wuxcor::path lib fit din0_3_tt.txt] $fit
    ::test::commands::cut $fit 3000
    set code [catch {wuxcor::correlate::command [list -work $work -route_dir $routes -fit $fit]} message]
    list $code [string match "*garbled fit line*" $message] [lmap log $logs {file exists $log}]
} -result {1 1 {1 1}}

test correlate-cut-liberty {a Liberty file cut short stops correlate before any earlier log is replaced} -body {
    lassign [::test::commands::earlier_correlate cut_liberty] work routes logs
    set lib [file join $::test::commands::root cut_liberty tt.lib]
    file copy -force [wuxcor::path lib hd tt.lib] $lib
    ::test::commands::cut $lib 200000
    set code [catch {wuxcor::correlate::command [list -work $work -route_dir $routes -hd_lib $lib]} message]
    list $code [string match "*tt.lib*" $message] [lmap log $logs {file exists $log}]
} -result {1 1 {1 1}}

test correlate-stage-cell {a stage Liberty without the pin's stage cell stops correlate} -body {
    lassign [::test::commands::earlier_correlate stage_cell] work routes logs
    set code [catch {wuxcor::correlate::command [list -work $work -route_dir $routes \
        -stage_lib [wuxcor::path lib hd tt.lib]]} message]
    list $code $message [lmap log $logs {file exists $log}]
} -match glob -result {1 {*tt.lib: no cell sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage} {1 1}}

# ------------------------------------------------------------------------
# Locks
# ------------------------------------------------------------------------

test lock-second-command {a second correlate on a step that is held stops at once and names the holder} -setup {
    set saved $wuxcor::lock::holder
    set wuxcor::lock::holder "wuxcor correlate (test holder)"
} -body {
    set work [file join $::test::commands::root locked]
    file delete -force $work
    wuxcor::lock::step $work tt correlate
    set start [clock milliseconds]
    lassign [::test::commands::run_launcher correlate -work $work] code output
    list $code [string match "wuxcor correlate: */locked/tt/correlate is in use by wuxcor correlate (test holder) (pid [pid], since *); wait for it to finish or give another -work" $output] \
        [expr {[clock milliseconds] - $start < 20000}] [file exists [file join $work tt correlate sta.jobs]]
} -cleanup {
    set wuxcor::lock::holder $saved
} -result {1 1 1 0}

test lock-same-process {a step this process holds is taken again without waiting} -body {
    set work [file join $::test::commands::root locked_twice]
    file delete -force $work
    list [wuxcor::lock::step $work tt delay] [wuxcor::lock::step $work tt delay]
} -match glob -result {*/locked_twice/tt/delay */locked_twice/tt/delay}

test lock-freed {a lock goes with the process that held it} -body {
    set work [file join $::test::commands::root freed]
    file delete -force $work
    set script "source [list [wuxcor::path src main.tcl]]; wuxcor::lock::step [list $work] tt route; puts held"
    set printed [exec tclsh << $script]
    list $printed [file tail [wuxcor::lock::step $work tt route]]
} -result {held route}

test lock-no-flock {without flock on PATH the lock is refused before the folder is made} -body {
    set work [file join $::test::commands::root no_flock]
    file delete -force $work
    set code [catch {::test::commands::without_tools {wuxcor::lock::step $work tt route}} message]
    list $code $message [file exists $work]
} -result {1 {flock is not on PATH} 0}

test delay-garbled-route {a garbled route subcircuit of a grid stops delay before the edges or any route's run folder is touched} -body {
    set base [file join $::test::commands::root garbled_route]
    file delete -force $base
    set work [file join $base work]
    set routes [file join $base routes]
    file mkdir [file join $routes tt]
    foreach route [wuxcor::route::routes_of {routes unseen length "" spacing ""}] {
        file copy [wuxcor::path build routes tt [lindex $route 0]] [file join $routes tt [lindex $route 0]]
    }
    set channel [open [file join $routes tt L600_S0.42 route.sp] a]
    puts $channel "Cbroken victim_3 VSS 1.2ff"
    close $channel
    set markers [list [::test::commands::marker [file join $work tt edges nand_y]] \
                     [::test::commands::marker [file join $work tt delay din0_3 L75_S0.21 rise]]]
    set code [catch {wuxcor::delay::command [list -routes unseen -work $work -route_dir $routes]} message]
    list $code [string match "*L600_S0.42/route.sp:*: garbled capacitor line*" $message] [lmap path $markers {file exists $path}]
} -result {1 1 {1 1}}

test lock-delay-holds-route {delay stops at once while the route step of its work folder is held} -setup {
    set saved $wuxcor::lock::holder
    set wuxcor::lock::holder "wuxcor route (test holder)"
} -body {
    set work [file join $::test::commands::root route_held]
    file delete -force $work
    wuxcor::lock::step $work tt route
    lassign [::test::commands::run_launcher delay -mode nominal -work $work] code output
    list $code [string match "wuxcor delay: */route_held/tt/route is in use by wuxcor route (test holder) *" $output] \
        [file exists [file join $work tt edges]]
} -cleanup {
    set wuxcor::lock::holder $saved
} -result {1 1 0}

# ------------------------------------------------------------------------
# Corner of a written library
# ------------------------------------------------------------------------

namespace eval ::test::commands {
    proc library_at {voltage temperature} {
        set text "library (x) {\n"
        if {$voltage ne ""} {
            append text "  nom_voltage : $voltage;\n"
        }
        append text "  nom_temperature : $temperature;\n}"
        return [wuxcor::liberty::parse $text case]
    }
}

test corner-match {a library at 1.8 V and 25 C is of corner tt, 0.5 uV off too} -body {
    wuxcor::liberty::check_corner [::test::commands::library_at 1.8000005 25] tt case
} -result {}

test corner-voltage-past {2 uV off the corner's supply is refused} -body {
    wuxcor::liberty::check_corner [::test::commands::library_at 1.800002 25] tt case
} -returnCodes error -result {case: nom_voltage 1.800002 V is not corner tt's 1.80 V}

test corner-other {the tt library at corner ss is refused by its temperature or voltage} -body {
    wuxcor::liberty::check_corner [::test::commands::library_at 1.60 25] ss case
} -returnCodes error -result {case: nom_temperature 25 C is not corner ss's 100 C}

test corner-missing {a library without nom_voltage is refused} -body {
    wuxcor::liberty::check_corner [::test::commands::library_at "" 25] tt case
} -returnCodes error -result {case: no number for nom_voltage in the library group}

test corner-garbled {a nom_voltage that is no number is refused} -body {
    wuxcor::liberty::check_corner [::test::commands::library_at 1.8V 25] tt case
} -returnCodes error -result {case: no number for nom_voltage in the library group}

test between-other-corner {between at ss on the tt library stops before any run} -body {
    set work [file join $::test::commands::root between_ss]
    file delete -force $work
    set code [catch {wuxcor::characterize::between_command [list -corner ss -work $work]} message]
    list $code $message [file exists $work]
} -result {1 {lib/hd/tt.lib: nom_voltage 1.8 V is not corner ss's 1.60 V} 0}
