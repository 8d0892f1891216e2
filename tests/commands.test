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

    proc run_launcher {args} {
        variable launcher
        set code [catch {exec tclsh $launcher {*}$args} output options]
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
} -returnCodes error -match glob -result {unknown pin '' of sky130_sram_1kbyte_1rw1r_32x256_8 (valid: *din0\[0\] to din0\[31\]*)}

test delay-unknown-net {a pin the macro lacks stops delay with the valid pins} -body {
    wuxcor::delay::command {-net din0[99] -length 600 -spacing 0.21}
} -returnCodes error -match glob -result {unknown pin 'din0\[99\]' of sky130_sram_1kbyte_1rw1r_32x256_8 (valid: *csb0*)}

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
    set edges [::test::commands::marker [file join $work tt delay edges]]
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
    list $code [llength [split [string trim $output] \n]] [string match "wuxcor liberty: error deleting \"*/blocker/work/*\": not a directory" $output]
} -result {1 1 1}

test help-command {delay -help lists every flag the parser knows, with its default} -body {
    lassign [::test::commands::run_launcher delay -help] code output
    set listed [regexp -all -inline -line {^\s+-(\w+)} $output]
    set listed [lmap {- name} $listed {set name}]
    catch {wuxcor::delay::command {-no_such_flag 1}} message
    regexp {known: (.*)\)$} $message -> known
    set known [lmap name [split $known ,] {string trimleft [string trim $name] -}]
    list $code [expr {$listed eq $known}] [regexp -line {^\s+-net\s+'din0\[3\]'$} $output] \
        [regexp -line {^\s+-corner\s+tt$} $output]
} -result {0 1 1 1}

test help-all {help lists every command with its flags} -body {
    lassign [::test::commands::run_launcher help] code output
    set missing {}
    foreach name [dict keys $wuxcor::commands] {
        if {![regexp -line "^wuxcor $name\$" $output]} {
            lappend missing $name
        }
    }
    list $code $missing [regexp -line {^\s+-spacing\s+''$} $output]
} -result {0 {} 1}

test help-unknown {help on an unknown command fails} -body {
    lassign [::test::commands::run_launcher help sideways] code output
    list $code [string match "*unknown command 'sideways'*" $output]
} -result {1 1}

test pdk-default {with PDK_ROOT unset the kit is looked for under /opt/pdk} -setup {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    wuxcor::kit::root
} -cleanup {
    if {$saved ne ""} {
        set ::env(PDK_ROOT) $saved
    }
} -result /opt/pdk/sky130A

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
