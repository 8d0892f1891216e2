# ------------------------------------------------------------------------
# ngspice.tcl   run folders, job lists and result parsing
# ------------------------------------------------------------------------

namespace eval wuxcor::ngspice {
    # Lines of a log that make every value in it worthless
    variable fatal {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {^\s*error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such command}
        {Unable to open}
        {^\s*Undefined parameter}
        {^\s*Too (few|many) parameters}
        {doAnalyses: }
        {could not find a valid modelname}
        {unknown subckt}
        {^retry failed:}
    }

    # Lines of a transient that stopped with too small a timestep. They count as fatal unless
    # the deck ran that transient again at a finer step and echoed one retried line for it
    # (the constraint check's trials), so every such line needs a retried line of its own.
    variable recoverable {{Timestep too small} {simulation\(s\) aborted}}
    variable retried {^retried at a finer step: \S+\s*$}
}

proc wuxcor::ngspice::require {program} {
    if {[auto_execok $program] eq ""} {
        error "$program is not on PATH"
    }
}

# Run lists need both; checked before a command touches any run folder.
proc wuxcor::ngspice::require_tools {} {
    require ngspice
    require parallel
}

# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

# A template by name under decks/, or by absolute path.
proc wuxcor::ngspice::template {name} {
    set path [wuxcor::path decks $name]
    if {[file pathtype $name] eq "absolute"} {
        set path $name
    }
    if {![file readable $path]} {
        error "deck template not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Fill @KEY@ fields of a deck template; a field left over is an error. @OPTIONS@ takes the
# simulator options of the deck's kind from src/tolerance.tcl: the kind named by
# OPTIONS_KIND, or else the one kind that the template serves.
proc wuxcor::ngspice::render {name values} {
    set text [template $name]
    if {[dict exists $values OPTIONS]} {
        error "deck template $name: OPTIONS come from src/tolerance.tcl, by OPTIONS_KIND"
    }
    if {[string first @OPTIONS@ $text] >= 0} {
        if {[dict exists $values OPTIONS_KIND]} {
            set kind [dict get $values OPTIONS_KIND]
        } else {
            set kind [wuxcor::tolerance::kind_of $name]
        }
        dict set values OPTIONS [wuxcor::tolerance::lines $kind]
    }
    dict unset values OPTIONS_KIND
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text field]} {
        error "deck template $name: field $field has no value"
    }
    return $text
}

# Model and corner lines that head every deck.
proc wuxcor::ngspice::corner_lines {corner} {
    set corner [wuxcor::kit::corner $corner]
    return [join [list \
        ".lib \"[wuxcor::kit::models]\" [dict get $corner models]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"] \n]
}

# The model lines of a deck: the kit's corner lines, or an include of the file that a
# command's -models names in their place (signoff's header), which must be readable.
proc wuxcor::ngspice::model_lines {corner models} {
    if {$models eq ""} {
        return [corner_lines $corner]
    }
    if {![file readable $models]} {
        error "models file not found: $models"
    }
    return ".include \"[file normalize $models]\""
}

# A fresh run folder holding the deck, the start-up file ngspice reads from its working
# folder, and the size and time of every file the deck includes.
proc wuxcor::ngspice::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    stamp $folder $deck
    return $folder
}

proc wuxcor::ngspice::stamp {folder deck} {
    set channel [open [file join $folder includes.txt] w]
    puts $channel [include_stamps $deck]
    close $channel
}

# Paths of the files a deck includes, by .include, .inc or .lib.
proc wuxcor::ngspice::includes {deck} {
    return [lmap {- path} [regexp -all -inline -line -nocase {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $deck] {set path}]
}

# Included files as {path size mtime}; a file that is missing stamps as such.
proc wuxcor::ngspice::include_stamps {deck} {
    set stamps {}
    foreach path [includes $deck] {
        if {[file exists $path]} {
            lappend stamps [list $path [file size $path] [file mtime $path]]
        } else {
            lappend stamps [list $path missing]
        }
    }
    return $stamps
}

# A run folder that already holds this very deck, with its included files unchanged since,
# and every value asked for can be reused.
proc wuxcor::ngspice::finished {folder deck expected} {
    foreach name {deck.sp includes.txt} {
        if {![file readable [file join $folder $name]]} {
            return 0
        }
        set channel [open [file join $folder $name]]
        set text($name) [read $channel]
        close $channel
    }
    if {$text(deck.sp) ne "$deck\n" || $text(includes.txt) ne "[include_stamps $deck]\n"} {
        return 0
    }
    return [expr {![catch {results $folder $expected}]}]
}

# ------------------------------------------------------------------------
# Content stamps
# ------------------------------------------------------------------------

# Every file that ngspice reads for a deck run in folder, in reading order, as {path how}:
# read (followed and hashed), kit or missing. A relative path is taken from the folder of
# the file that names it. Kit files are neither read nor followed, because the model tree
# is large and is installed read-only.
proc wuxcor::ngspice::include_tree {deck folder} {
    set kit ""
    if {![catch {wuxcor::kit::root} root]} {
        set kit [file normalize $root]/
    }
    set found {}
    set seen [dict create]
    include_walk $deck [file normalize $folder] $kit found seen
    return $found
}

# Files named in text, each followed where it is named, as ngspice reads them in place.
proc wuxcor::ngspice::include_walk {text base kit found_name seen_name} {
    upvar 1 $found_name found $seen_name seen
    foreach line [split $text \n] {
        set path [include_of $line]
        if {$path eq ""} {
            continue
        }
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $base $path]
        }
        set path [file normalize $path]
        if {[dict exists $seen $path]} {
            continue
        }
        dict set seen $path 1
        if {![file isfile $path] || ![file readable $path]} {
            lappend found [list $path missing]
        } elseif {$kit ne "" && [string first $kit $path] == 0} {
            lappend found [list $path kit]
        } else {
            lappend found [list $path read]
            set channel [open $path]
            set body [read $channel]
            close $channel
            include_walk $body [file dirname $path] $kit found seen
        }
    }
}

# The file named by an .include, .inc or .lib line, or "". A .lib line with one word opens
# a section of a library file and names none.
proc wuxcor::ngspice::include_of {line} {
    if {![regexp -nocase {^\s*\.(include|inc|lib)\s+(.*)$} $line -> keyword rest]} {
        return ""
    }
    set rest [string trim $rest]
    if {[regexp {^"([^"]*)"\s*(.*)$} $rest -> path after] || [regexp {^'([^']*)'\s*(.*)$} $rest -> path after]
        || [regexp {^(\S+)\s*(.*)$} $rest -> path after]} {
        if {[string tolower $keyword] eq "lib" && [string trim $after] eq ""} {
            return ""
        }
        return $path
    }
    return ""
}

# Stamps of every file a deck reads, one line each: the SHA-256 of a read file, the size
# and time of a kit file, or missing.
proc wuxcor::ngspice::content_stamps {deck folder} {
    set tree [include_tree $deck $folder]
    set hashed [lmap entry $tree {expr {[lindex $entry 1] eq "read" ? [lindex $entry 0] : [continue]}}]
    set sums [digests $hashed]
    set lines {}
    foreach entry $tree {
        lassign $entry path how
        switch -- $how {
            read {
                set sums [lassign $sums sum]
                lappend lines [list sha256 $sum $path]
            }
            kit {
                lappend lines [list stat [file size $path] [file mtime $path] $path]
            }
            missing {
                lappend lines [list missing $path]
            }
        }
    }
    return [join $lines \n]
}

# SHA-256 of each file, in order, by one sha256sum run.
proc wuxcor::ngspice::digests {paths} {
    if {![llength $paths]} {
        return {}
    }
    require sha256sum
    set lines [split [string trim [exec sha256sum -- {*}$paths]] \n]
    if {[llength $lines] != [llength $paths]} {
        error "sha256sum gave [llength $lines] sums for [llength $paths] files"
    }
    return [lmap line $lines {
        if {![regexp {^\\?([0-9a-f]{64}) } $line -> sum]} {
            error "sha256sum gave a garbled line: $line"
        }
        set sum
    }]
}

# ------------------------------------------------------------------------
# Job lists
# ------------------------------------------------------------------------

proc wuxcor::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc did not give a core count"
    }
    return $count
}

# Run every folder's deck under GNU parallel, one thread per ngspice, one worker per core.
# Each finished run prints a progress line on stderr, because a grid can run for minutes.
proc wuxcor::ngspice::run_all {folders listfile {jobs 0}} {
    require_tools
    if {$jobs < 1} {
        set jobs [cores]
    }
    file mkdir [file dirname $listfile]
    set channel [open $listfile w]
    foreach folder $folders {
        set folder [file normalize $folder]
        if {[string first ' $folder] >= 0} {
            close $channel
            error "a run folder with a single quote cannot go into a job list: $folder"
        }
        puts $channel "cd '$folder' && ngspice -b deck.sp > ngspice.log 2>&1; status=\$?; echo 'finished $folder'; exit \$status"
    }
    close $channel
    set joblog $listfile.joblog
    file delete -force $joblog

    # progress as each run ends
    set base [file normalize [file dirname $listfile]]
    set start [clock milliseconds]
    set done 0
    set output {}
    set pipe [open [list | parallel --will-cite --jobs $jobs --joblog $joblog < $listfile 2>@1] r]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^finished (.*)$} $line -> folder]} {
            incr done
            progress [label_of $folder $base] $done [llength $folders] $start
        } else {
            lappend output $line
        }
    }
    set status [catch {close $pipe} message]
    set output [join [list {*}$output $message] \n]

    set failed {}
    foreach folder $folders {
        set log [file join $folder ngspice.log]
        if {![file exists $log]} {
            lappend failed $folder
        }
    }
    if {![file exists $joblog]} {
        error "GNU parallel wrote no job log for $listfile: $output"
    }
    set channel [open $joblog]
    gets $channel
    while {[gets $channel line] >= 0} {
        set fields [split $line \t]
        if {[lindex $fields 6] ne "0"} {
            regexp {cd '([^']*)'} [lindex $fields 8] -> folder
            lappend failed $folder
        }
    }
    close $channel
    if {[llength $failed]} {
        error "ngspice failed in [lindex $failed 0] (see ngspice.log there; [llength $failed] run folder(s) failed)"
    }
    if {$status} {
        error "GNU parallel failed on $listfile: $output"
    }
}

proc wuxcor::ngspice::label_of {folder base} {
    set prefix $base/
    if {[string first $prefix $folder] == 0} {
        return [string range $folder [string length $prefix] end]
    }
    return $folder
}

# One line per finished run: what ran, runs done of the total, time since the list started.
proc wuxcor::ngspice::progress {label done total start} {
    puts stderr [format "wuxcor: %-48s %4d of %-4d runs  %7.1f s" $label $done $total \
                     [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# ------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------

# Values printed as "name = number"; every expected name must be there exactly once.
proc wuxcor::ngspice::parse {text expected source} {
    variable fatal
    variable recoverable
    variable retried
    # ngspice prints names in lower case
    set wanted [dict create]
    foreach name $expected {
        dict set wanted [string tolower $name] $name
    }
    set values [dict create]
    set counts [dict create]
    set retries 0
    set stopped [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*\.?meas\S*\s+\S+\s+(\S+).*failed!} $line -> name]} {
            error "$source: measure $name failed"
        }
        if {[regexp $retried $line]} {
            incr retries
            continue
        }
        set held 0
        foreach pattern $recoverable {
            if {[regexp $pattern $line]} {
                dict lappend stopped $pattern [string trim $line]
                set held 1
            }
        }
        if {$held} {
            continue
        }
        foreach pattern $fatal {
            if {[regexp $pattern $line]} {
                # a transient stopped and not retried is the cause to name
                foreach held $recoverable {
                    if {[dict exists $stopped $held] && [llength [dict get $stopped $held]] > $retries} {
                        set line [lindex [dict get $stopped $held] $retries]
                        break
                    }
                }
                error "$source: ngspice reported: [string trim $line]"
            }
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $wanted $name]} {
                set name [dict get $wanted $name]
                dict incr counts $name
                # Tcl takes nan and inf as doubles, and ngspice prints them for a failed let
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "$source: $name is not a number: '$value'"
                }
                dict set values $name $value
            }
        }
    }
    foreach pattern $recoverable {
        set lines [expr {[dict exists $stopped $pattern] ? [dict get $stopped $pattern] : {}}]
        if {[llength $lines] != $retries} {
            if {[llength $lines] > $retries} {
                error "$source: ngspice reported: [lindex $lines $retries]"
            }
            error "$source: $retries transients retried at a finer step, but [llength $lines] stopped with '$pattern'"
        }
    }
    foreach name $expected {
        if {![dict exists $counts $name]} {
            error "$source: no value printed for $name"
        }
        if {[dict get $counts $name] > 1} {
            error "$source: $name printed [dict get $counts $name] times"
        }
    }
    return $values
}

proc wuxcor::ngspice::results {folder expected} {
    set log [file join $folder ngspice.log]
    if {![file readable $log]} {
        error "$folder: no ngspice.log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [parse $text $expected $log]
}
