# ------------------------------------------------------------------------
# spice.tcl   SPICE netlist reading
# ------------------------------------------------------------------------

namespace eval wuxcor::spice {}

# Logical lines of a netlist, continuations joined, as {number text} pairs.
proc wuxcor::spice::lines {path} {
    if {![file readable $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path]
    set found {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $found]} {
                close $channel
                error "$path:$number: continuation line with nothing to continue"
            }
            lset found end 1 "[lindex $found end 1] [string range $line 1 end]"
            continue
        }
        lappend found [list $number $line]
    }
    close $channel
    return $found
}

# Port list of one subcircuit.
proc wuxcor::spice::ports {path cell} {
    foreach entry [lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            if {![llength $ports]} {
                error "$path:$number: subcircuit $cell has no ports"
            }
            return $ports
        }
    }
    error "$path: no subcircuit $cell"
}
