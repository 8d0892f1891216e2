# ------------------------------------------------------------------------
# lock.tcl   one command at a time on a work folder's step
# ------------------------------------------------------------------------

namespace eval wuxcor::lock {
    # Step folders whose lock this process holds: folder -> pipe to the holding flock
    variable held [dict create]

    # What a holder writes into the lock file, set by the dispatcher
    variable holder ""
}

# Hold the lock of a step folder until the process ends. flock runs a cat that reads this
# process's pipe, so the lock goes when the process does, however it ends. A step that
# this process already holds is not locked twice, because a command calls others.
proc wuxcor::lock::take {folder} {
    variable held
    variable holder
    set folder [file normalize $folder]
    if {[dict exists $held $folder]} {
        return $folder
    }
    wuxcor::ngspice::require flock
    file mkdir $folder
    set path [file join $folder lock]
    set pipe [open |[list flock -n -E 75 $path sh -c {echo locked; exec cat}] r+]
    if {[gets $pipe line] < 0 || $line ne "locked"} {
        catch {close $pipe}
        set owner [holder_of $path]
        error "$folder is in use by $owner; wait for it to finish or give another -work"
    }
    dict set held $folder $pipe

    set text $holder
    if {$text eq ""} {
        set text "[file tail [info nameofexecutable]] [file tail $::argv0]"
    }
    set channel [open $path w]
    puts $channel "$text (pid [pid], since [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}])"
    close $channel
    return $folder
}

# The step folder of a work folder at a corner, locked, as the caller names it.
proc wuxcor::lock::step {work corner step} {
    set folder [file join $work $corner $step]
    take $folder
    return $folder
}

proc wuxcor::lock::holder_of {path} {
    if {[catch {open $path} channel]} {
        return "another command"
    }
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        return "another command that has not named itself yet"
    }
    return $text
}
