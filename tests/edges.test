# ------------------------------------------------------------------------
# edges.test   launch-path edge recording: reuse and content stamps
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::edges {
    variable root [wuxcor::path build tests edges]
    variable runs 0

    # ngspice runs are counted where the run list starts
    proc count {args} {
        variable runs
        incr runs
    }
    trace add execution ::wuxcor::ngspice::run_all enter ::test::edges::count

    # A folder with its own copy of the small launch path and its load
    proc fresh {name} {
        variable root
        set folder [file join $root $name]
        file delete -force $folder
        file mkdir $folder
        foreach file {edge_path.sp edge_load.sp} {
            file copy [wuxcor::path tests cases $file] $folder
        }
        return $folder
    }

    # Edges of the small path in folder/run, and the ngspice runs that took
    proc record {folder} {
        variable runs
        set runs 0
        set edges [wuxcor::delay::record_edges [file join $folder edge_path.sp] launch_path tt \
                       [file join $folder run] ".param vdd=1.8"]
        return [list $runs $edges]
    }

    # Swap text of the same length in a file and put its time back: {size kept, time kept}
    proc edit {path from to} {
        set size [file size $path]
        set time [file mtime $path]
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[string length $from] != [string length $to] || [string first $from $text] < 0} {
            error "$path: cannot swap '$from' for '$to'"
        }
        set channel [open $path w]
        puts -nonewline $channel [string map [list $from $to] $text]
        close $channel
        exec touch -d @$time $path
        return [list [expr {[file size $path] == $size}] [expr {[file mtime $path] == $time}]]
    }

    proc points {edges edge} {
        llength [dict get $edges $edge points]
    }

    # Keep the first count lines of a file
    proc truncate {path count} {
        set channel [open $path]
        set lines [lrange [split [read $channel] \n] 0 [expr {$count - 1}]]
        close $channel
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }
}

# ------------------------------------------------------------------------
# Reuse and a new recording
# ------------------------------------------------------------------------

test edges-reuse {an unchanged recording is read again without an ngspice run} -body {
    set folder [::test::edges::fresh reuse]
    lassign [::test::edges::record $folder] first edges
    lassign [::test::edges::record $folder] second again
    list $first $second [expr {$edges eq $again}]
} -result {1 0 1}

test edges-netlist-content {a launch path netlist changed at the same size and time is recorded again} -body {
    set folder [::test::edges::fresh netlist]
    lassign [::test::edges::record $folder] - edges
    set kept [::test::edges::edit [file join $folder edge_path.sp] "rnand drive nand_y 1k" "rnand drive nand_y 2k"]
    lassign [::test::edges::record $folder] runs again
    list {*}$kept $runs [expr {[::test::edges::points $again fall] > [::test::edges::points $edges fall]}]
} -result {1 1 1 1}

test edges-include-content {a file the netlist includes, changed at the same size and time, is recorded again} -body {
    set folder [::test::edges::fresh include]
    lassign [::test::edges::record $folder] - edges
    set kept [::test::edges::edit [file join $folder edge_load.sp] "cload in vss 20f" "cload in vss 40f"]
    lassign [::test::edges::record $folder] runs again
    list {*}$kept $runs [expr {[::test::edges::points $again rise] > [::test::edges::points $edges rise]}]
} -result {1 1 1 1}

test edges-models {other model lines are a new recording} -body {
    set folder [::test::edges::fresh models]
    ::test::edges::record $folder
    set ::test::edges::runs 0
    wuxcor::delay::record_edges [file join $folder edge_path.sp] launch_path tt [file join $folder run] \
        ".param vdd=1.8\n.temp 27"
    set ::test::edges::runs
} -result 1

# ------------------------------------------------------------------------
# Damaged earlier recordings
# ------------------------------------------------------------------------

# Cut at 10 ns the waveform still holds a whole rising edge, so it would be read as good
test edges-truncated-waveform {a truncated waveform is recorded again and gives the first edges} -body {
    set folder [::test::edges::fresh truncated]
    lassign [::test::edges::record $folder] - edges
    set data [file join $folder run nand_y.txt]
    ::test::edges::truncate $data 10000
    set short [lindex [wuxcor::delay::read_samples $data] end-1]
    lassign [::test::edges::record $folder] runs again
    list [expr {$short > 9.5e-9 && $short < 10.5e-9}] $runs [expr {$edges eq $again}]
} -result {1 1 1}

test edges-missing-waveform {a recording without its waveform is recorded again} -body {
    set folder [::test::edges::fresh no_waveform]
    ::test::edges::record $folder
    file delete [file join $folder run nand_y.txt]
    lindex [::test::edges::record $folder] 0
} -result 1

test edges-missing-stamps {a recording without its stamps is recorded again} -body {
    set folder [::test::edges::fresh no_stamps]
    ::test::edges::record $folder
    file delete [file join $folder run recorded.txt]
    lindex [::test::edges::record $folder] 0
} -result 1

test edges-garbled-stamps {a garbled stamps file is recorded again} -body {
    set folder [::test::edges::fresh garbled_stamps]
    ::test::edges::record $folder
    set channel [open [file join $folder run recorded.txt] w]
    puts $channel "inputs \{sha256 0a"
    close $channel
    lindex [::test::edges::record $folder] 0
} -result 1

test edges-garbled-log {a log that reports an error is recorded again} -body {
    set folder [::test::edges::fresh garbled_log]
    ::test::edges::record $folder
    set channel [open [file join $folder run ngspice.log] a]
    puts $channel "Error: no such vector"
    close $channel
    lindex [::test::edges::record $folder] 0
} -result 1

test edges-short-run {a fresh waveform that stops 1 ps short of the run's end fails} -setup {
    set saved $wuxcor::delay::record_stop
    set wuxcor::delay::record_stop 12.001e-9
} -body {
    set folder [::test::edges::fresh short_run]
    set code [catch {::test::edges::record $folder} message]
    list $code $message [file exists [file join $folder run recorded.txt]]
} -cleanup {
    set wuxcor::delay::record_stop $saved
} -match glob -result {1 {*nand_y.txt: the waveform ends at 1.2e-08 s, before the run's 1.2001e-08 s} 0}

test edges-missing-include {a netlist whose included file is gone fails and leaves no stamps} -body {
    set folder [::test::edges::fresh missing_include]
    ::test::edges::record $folder
    file delete [file join $folder edge_load.sp]
    set code [catch {::test::edges::record $folder} message]
    list $code [string match "ngspice failed in *missing_include/run *" $message] \
        [file exists [file join $folder run recorded.txt]]
} -result {1 1 0}

# ------------------------------------------------------------------------
# Stamps
# ------------------------------------------------------------------------

# A kit under its own PDK_ROOT: the model library is stamped by size and time and not
# followed, so its missing corner file never shows
test edges-stamps-kinds {project files are hashed, kit files stamped, missing files named, kit or not} -setup {
    set saved $::env(PDK_ROOT)
} -body {
    set folder [::test::edges::fresh stamps]
    set kit [file join $folder pdk sky130A]
    file mkdir $kit
    set channel [open [file join $kit models.lib] w]
    puts $channel ".lib tt\n.include corners/tt.spice\n.endl tt"
    close $channel
    set ::env(PDK_ROOT) [file join $folder pdk]
    set deck ".lib \"[file join $kit models.lib]\" tt\n.include \"[file join $folder edge_path.sp]\"\n.inc gone.sp\n.lib \"[file join $kit absent.lib]\" tt"
    set lines [split [wuxcor::ngspice::content_stamps $deck [file join $folder run]] \n]
    lmap line $lines {
        lassign $line how
        list $how [file tail [lindex $line end]]
    }
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {{stat models.lib} {sha256 edge_path.sp} {sha256 edge_load.sp} {missing gone.sp} {missing absent.lib}}

test edges-stamps-content {a stamp follows content, not size or time} -body {
    set folder [::test::edges::fresh stamps_content]
    set deck ".include \"[file join $folder edge_path.sp]\""
    set before [wuxcor::ngspice::content_stamps $deck $folder]
    set stamped [wuxcor::ngspice::include_stamps $deck]
    ::test::edges::edit [file join $folder edge_load.sp] "rout in out 1meg" "rout in out 2meg"
    list [expr {$stamped eq [wuxcor::ngspice::include_stamps $deck]}] \
        [expr {$before eq [wuxcor::ngspice::content_stamps $deck $folder]}]
} -result {1 0}

test edges-library-section {a one-word .lib opens a section and names no file} -body {
    lmap line {{.lib tt} {.LIB "/a/models.lib" ss} {.inc 'load.sp'} {.endl tt} {* .include x.sp}} {
        wuxcor::ngspice::include_of $line
    }
} -result {{} /a/models.lib load.sp {} {}}

# ------------------------------------------------------------------------
# One recording per work folder
# ------------------------------------------------------------------------

test edges-shared {a second command of the work folder reads the first one's recording} -body {
    set folder [::test::edges::fresh shared]
    set work [file join $folder work]
    set ::test::edges::runs 0
    wuxcor::delay::launch_edges [file join $folder edge_path.sp] $work tt ".param vdd=1.8"
    set first $::test::edges::runs
    set ::test::edges::runs 0
    wuxcor::delay::launch_edges [file join $folder edge_path.sp] $work tt ".param vdd=1.8"
    list $first $::test::edges::runs [file exists [file join $work tt edges nand_y recorded.txt]]
} -result {1 0 1}

test edges-lock-held {the recording stops at once while another process holds the edges step} -body {
    set folder [::test::edges::fresh held]
    set work [file join $folder work]
    set script [file join $folder holder.tcl]
    set channel [open $script w]
    puts $channel "source [list [wuxcor::path src main.tcl]]; wuxcor::lock::step [list $work] tt edges; puts held; flush stdout; gets stdin"
    close $channel
    set holder [open |[list tclsh $script] r+]
    fconfigure $holder -buffering line
    gets $holder line
    set code [catch {wuxcor::delay::launch_edges [file join $folder edge_path.sp] $work tt ".param vdd=1.8"} message]
    puts $holder done
    close $holder
    list $line $code [string match "*held/work/tt/edges is in use by *" $message] \
        [file exists [file join $work tt edges nand_y]]
} -result {held 1 1 0}
