# ------------------------------------------------------------------------
# spice.tcl   SPICE netlist reading
# ------------------------------------------------------------------------

namespace eval wuxcor::spice {}

# Logical lines of a netlist, continuations joined, comments dropped, as {number text} pairs.
proc wuxcor::spice::lines {path} {
    return [logical_lines $path]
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

# ------------------------------------------------------------------------
# Hierarchical reading
# ------------------------------------------------------------------------

# A read netlist is a dict:
#   file   the path it was read from
#   cells  lower-case subcircuit name -> cell dict
#   order  lower-case subcircuit names in file order
# and a cell dict:
#   name   the name as written        line   number of its .subckt line
#   ports  lower-case port names       port_names  ports as written
#   params parameter words of the .subckt line
#   elements  list of element dicts in file order
#   index  lower-case element name -> position in elements
# An element dict has kind (fet, x or other), name, nodes (lower case), node_names (as
# written), line and text; fet adds model and terminals {d g s b}, x adds cell (lower
# case), cell_name and params. Kit transistors are X instances of sky130_fd_pr__*fet*
# subcircuits, nodes in the order drain gate source body; M lines are read the same way.
# SPICE names are case-insensitive, so all matching is done in lower case.

namespace eval wuxcor::spice {
    variable parsed [dict create]
    variable kinds [dict create]
    variable fet_pattern {sky130_fd_pr__*fet*}
}

proc wuxcor::spice::is_fet {model} {
    variable fet_pattern
    return [string match -nocase $fet_pattern $model]
}

# Logical lines with continuations joined, comments and blank lines dropped, as {number text}.
proc wuxcor::spice::logical_lines {path} {
    if {![file readable $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path]
    set found {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $found]} {
                close $channel
                error "$path:$number: continuation line with nothing to continue"
            }
            lset found end 1 "[lindex $found end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend found [list $number $trimmed]
    }
    close $channel
    return $found
}

# A netlist's text with the text of every file that it includes, in place, as ngspice reads
# it (signoff hands a bench a file that includes the stage netlist).
proc wuxcor::spice::expanded_text {path {depth 0}} {
    if {$depth > 4} {
        error "$path: includes nest deeper than 4 files"
    }
    if {![file readable $path]} {
        error "$path not found"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(?:include|inc)\s+"?([^"\s]+)"?} $line -> included]} {
            if {[file pathtype $included] eq "relative"} {
                set included [file join [file dirname $path] $included]
            }
            lappend lines [expanded_text $included [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Read a netlist once per file version; later calls return the same dict.
proc wuxcor::spice::read {path} {
    variable parsed
    set path [file normalize $path]
    if {![file readable $path]} {
        error "netlist not found: $path"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $parsed $path] && [dict get $parsed $path stamp] eq $stamp} {
        return [dict get $parsed $path netlist]
    }
    set netlist [parse $path]
    dict set parsed $path [dict create stamp $stamp netlist $netlist]
    return $netlist
}

proc wuxcor::spice::parse {path} {
    set cells [dict create]
    set order {}
    set open ""
    foreach entry [logical_lines $path] {
        lassign $entry number text
        # "w = 1" and "w=1" are the same parameter
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {$open ne ""} {
                error "$path:$number: garbled subcircuit line: .subckt inside subcircuit\
                       [dict get $cell name] (opened on line [dict get $cell line]) before its .ends"
            }
            set cell [subckt_line $path $number $words]
            set open [string tolower [dict get $cell name]]
            if {[dict exists $cells $open]} {
                error "$path:$number: garbled subcircuit line: subcircuit [dict get $cell name] is\
                       defined a second time (first on line [dict get $cells $open line])"
            }
            continue
        }
        if {$key eq ".ends"} {
            if {$open eq ""} {
                error "$path:$number: garbled subcircuit line: .ends with no open subcircuit"
            }
            if {[llength $words] > 1 && [string tolower [lindex $words 1]] ne $open} {
                error "$path:$number: garbled subcircuit line: .ends [lindex $words 1] closes\
                       subcircuit [dict get $cell name] (line [dict get $cell line])"
            }
            dict set cells $open $cell
            lappend order $open
            set open ""
            continue
        }
        if {$open eq "" || [string index $key 0] eq "."} {
            # top-level elements and control lines are not part of any subcircuit
            continue
        }
        set element [element_line $path $number $words $text]
        set name [string tolower [dict get $element name]]
        if {[dict exists $cell index $name]} {
            error "$path:$number: element [dict get $element name] appears twice in subcircuit [dict get $cell name]"
        }
        dict set cell index $name [llength [dict get $cell elements]]
        dict lappend cell elements $element
    }
    if {$open ne ""} {
        error "$path:[dict get $cell line]: garbled subcircuit line: subcircuit [dict get $cell name] has no .ends"
    }
    return [dict create file $path cells $cells order $order]
}

proc wuxcor::spice::subckt_line {path number words} {
    set name [lindex $words 1]
    if {$name eq "" || [string first = $name] >= 0 || ![regexp {^[A-Za-z_]} $name]} {
        error "$path:$number: garbled subcircuit line: no subcircuit name after [lindex $words 0]"
    }
    set ports {}
    set params {}
    foreach word [lrange $words 2 end] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            lappend params $word
            continue
        }
        if {[llength $params]} {
            error "$path:$number: garbled subcircuit line: port '$word' of $name follows its parameters"
        }
        if {[string tolower $word] in [lmap port $ports {string tolower $port}]} {
            error "$path:$number: garbled subcircuit line: port '$word' of $name appears twice"
        }
        lappend ports $word
    }
    return [dict create name $name line $number port_names $ports \
                ports [lmap port $ports {string tolower $port}] params $params elements {} index {}]
}

proc wuxcor::spice::element_line {path number words text} {
    set bare {}
    set params {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            lappend params $word
        } else {
            lappend bare $word
        }
    }
    set name [lindex $bare 0]
    set first [string tolower [string index $name 0]]
    set element [dict create name $name line $number text $text params $params]
    if {$first eq "x"} {
        if {[llength $bare] < 2} {
            error "$path:$number: instance $name names no subcircuit"
        }
        set cell [lindex $bare end]
        set nodes [lrange $bare 1 end-1]
        if {[is_fet $cell]} {
            if {[llength $nodes] != 4} {
                error "$path:$number: transistor $name has [llength $nodes] nodes, not drain gate source body"
            }
            return [fet $element $nodes $cell]
        }
        return [dict merge $element [dict create kind x nodes [lmap node $nodes {string tolower $node}] \
                    node_names $nodes cell [string tolower $cell] cell_name $cell]]
    }
    if {$first eq "m"} {
        if {[llength $bare] < 6} {
            error "$path:$number: transistor $name needs drain gate source body and a model"
        }
        return [fet $element [lrange $bare 1 4] [lindex $bare 5]]
    }
    set nodes [lrange $bare 1 2]
    return [dict merge $element [dict create kind other nodes [lmap node $nodes {string tolower $node}] \
                node_names $nodes]]
}

proc wuxcor::spice::fet {element nodes model} {
    set lower [lmap node $nodes {string tolower $node}]
    return [dict merge $element [dict create kind fet model $model nodes $lower node_names $nodes \
                terminals [dict create d [lindex $lower 0] g [lindex $lower 1] s [lindex $lower 2] b [lindex $lower 3]]]]
}

# ------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------

proc wuxcor::spice::has_cell {netlist name} {
    return [dict exists $netlist cells [string tolower $name]]
}

proc wuxcor::spice::cell {netlist name} {
    set key [string tolower $name]
    if {![dict exists $netlist cells $key]} {
        error "[dict get $netlist file]: no subcircuit $name"
    }
    return [dict get $netlist cells $key]
}

# Subcircuit of an instance, with its node count checked against the ports.
proc wuxcor::spice::child {netlist element} {
    set key [dict get $element cell]
    if {![dict exists $netlist cells $key]} {
        error "[dict get $netlist file]:[dict get $element line]: instance [dict get $element name]\
               of unknown subcircuit [dict get $element cell_name]"
    }
    set cell [dict get $netlist cells $key]
    if {[llength [dict get $element nodes]] != [llength [dict get $cell ports]]} {
        error "[dict get $netlist file]:[dict get $element line]: instance [dict get $element name] has\
               [llength [dict get $element nodes]] nodes, subcircuit [dict get $cell name] has\
               [llength [dict get $cell ports]] ports"
    }
    return $cell
}

proc wuxcor::spice::element {netlist cell name} {
    set key [string tolower $name]
    if {![dict exists $cell index $key]} {
        error "[dict get $netlist file]: subcircuit [dict get $cell name] has no element $name"
    }
    return [lindex [dict get $cell elements] [dict get $cell index $key]]
}

# Cells from the top cell down an instance path (list of instance names): {cells elements}.
proc wuxcor::spice::descend {netlist top path} {
    set cell [cell $netlist $top]
    set cells [list $cell]
    set elements {}
    foreach name $path {
        set element [element $netlist $cell $name]
        if {[dict get $element kind] ne "x"} {
            error "[dict get $netlist file]: [dict get $element name] in [dict get $cell name] is not a subcircuit instance"
        }
        set cell [child $netlist $element]
        lappend elements $element
        lappend cells $cell
    }
    return [list $cells $elements]
}

# Name of a node seen from the top cell: the top-level net it is wired to through ports,
# or the instance path and local name (X1.X2.node) of a net internal to a cell.
proc wuxcor::spice::net_of {netlist top path node} {
    lassign [descend $netlist $top $path] cells elements
    set node [string tolower $node]
    for {set depth [llength $path]} {$depth > 0} {incr depth -1} {
        set position [lsearch -exact [dict get [lindex $cells $depth] ports] $node]
        if {$position < 0} {
            return [string tolower [join [list {*}[lrange $path 0 $depth-1] $node] .]]
        }
        set node [lindex [dict get [lindex $elements $depth-1] nodes] $position]
    }
    return $node
}

# How each node of a cell is used, through the whole hierarchy below it: a dict of node ->
# list of uses among gate (a transistor gate), channel (drain or source) and other (any
# element that is not a transistor). Bodies are not counted.
proc wuxcor::spice::node_uses {netlist name} {
    variable kinds
    set key [list [dict get $netlist file] [string tolower $name]]
    if {[dict exists $kinds $key]} {
        return [dict get $kinds $key]
    }
    set cell [cell $netlist $name]
    set uses [dict create]
    foreach node [dict get $cell ports] {
        dict set uses $node {}
    }
    foreach element [dict get $cell elements] {
        switch -- [dict get $element kind] {
            fet {
                set terminals [dict get $element terminals]
                add_use uses [dict get $terminals g] gate
                add_use uses [dict get $terminals d] channel
                add_use uses [dict get $terminals s] channel
            }
            x {
                set below [node_uses $netlist [dict get [child $netlist $element] name]]
                foreach node [dict get $element nodes] port [dict get [child $netlist $element] ports] {
                    foreach use [dict get $below $port] {
                        add_use uses $node $use
                    }
                }
            }
            default {
                foreach node [dict get $element nodes] {
                    add_use uses $node other
                }
            }
        }
    }
    dict set kinds $key $uses
    return $uses
}

proc wuxcor::spice::add_use {varname node use} {
    upvar 1 $varname uses
    if {![dict exists $uses $node]} {
        dict set uses $node {}
    }
    if {$use ni [dict get $uses $node]} {
        dict lappend uses $node $use
    }
}

# Port of a cell as input (only transistor gates), driven (some drain or source), passive
# (other elements only) or open (nothing).
proc wuxcor::spice::port_kind {netlist name port} {
    set uses [dict get [node_uses $netlist $name] [string tolower $port]]
    if {"channel" in $uses} {
        return driven
    }
    if {"other" in $uses} {
        return passive
    }
    if {"gate" in $uses} {
        return input
    }
    return open
}

# Every transistor terminal and other element a node of a cell reaches through the hierarchy,
# as dicts of path (instance names from that cell down), cell (the subcircuit holding the
# element), element (its name) and terminal (g, d, s or other).
proc wuxcor::spice::reach {netlist name node {path {}}} {
    set cell [cell $netlist $name]
    set node [string tolower $node]
    set hits {}
    foreach element [dict get $cell elements] {
        set nodes [dict get $element nodes]
        if {$node ni $nodes} {
            continue
        }
        switch -- [dict get $element kind] {
            fet {
                dict for {terminal net} [dict get $element terminals] {
                    if {$net eq $node && $terminal ne "b"} {
                        lappend hits [dict create path $path cell [dict get $cell name] \
                                          element [dict get $element name] terminal $terminal]
                    }
                }
            }
            x {
                set below [child $netlist $element]
                set seen {}
                foreach net $nodes port [dict get $below ports] {
                    if {$net eq $node && $port ni $seen} {
                        lappend seen $port
                        lappend hits {*}[reach $netlist [dict get $below name] $port \
                                             [list {*}$path [dict get $element name]]]
                    }
                }
            }
            default {
                lappend hits [dict create path $path cell [dict get $cell name] \
                                  element [dict get $element name] terminal other]
            }
        }
    }
    return $hits
}

# Subcircuits that the named cells instantiate, directly or below, the named cells included,
# each after every cell it uses.
proc wuxcor::spice::closure {netlist names} {
    set done {}
    foreach name $names {
        closure_visit $netlist [string tolower $name] done
    }
    return $done
}

proc wuxcor::spice::closure_visit {netlist name varname} {
    upvar 1 $varname done
    if {$name in $done} {
        return
    }
    foreach element [dict get [cell $netlist $name] elements] {
        if {[dict get $element kind] eq "x"} {
            closure_visit $netlist [string tolower [dict get [child $netlist $element] name]] done
        }
    }
    lappend done $name
}

# ------------------------------------------------------------------------
# Writing copies
# ------------------------------------------------------------------------

# Text of a copy of one subcircuit. options:
#   name     name of the copy (default the cell's own)
#   rename   lower-case cell name -> name to use for instances of it
#   ports    extra ports appended to the .subckt line (nodes of the cell)
#   extend   lower-case instance name -> {extra nodes, cell name} for instances that
#            take extra ports
#   expand   1 to write a transistor with m=N as N transistors
proc wuxcor::spice::copy_text {netlist name {options {}}} {
    set cell [cell $netlist $name]
    set options [dict merge {name "" rename {} ports {} extend {} expand 0} $options]
    set copy [expr {[dict get $options name] eq "" ? [dict get $cell name] : [dict get $options name]}]
    set rename [dict get $options rename]
    set header [list .subckt $copy {*}[dict get $cell port_names] {*}[dict get $options ports] {*}[dict get $cell params]]
    set lines [list [join $header]]
    foreach element [dict get $cell elements] {
        set key [string tolower [dict get $element name]]
        switch -- [dict get $element kind] {
            x {
                set target [dict get $element cell_name]
                if {[dict exists $rename [dict get $element cell]]} {
                    set target [dict get $rename [dict get $element cell]]
                }
                set nodes [dict get $element node_names]
                if {[dict exists $options extend $key]} {
                    lassign [dict get $options extend $key] extra target
                    lappend nodes {*}$extra
                }
                lappend lines [join [list [dict get $element name] {*}$nodes $target {*}[dict get $element params]]]
            }
            fet {
                lappend lines {*}[fet_lines $element [dict get $options expand]]
            }
            default {
                lappend lines [dict get $element text]
            }
        }
    }
    lappend lines ".ends $copy"
    return [join $lines \n]
}

# Multiplier of a transistor (1 without m=).
proc wuxcor::spice::multiplier {element} {
    foreach param [dict get $element params] {
        if {[regexp -nocase {^m=(.*)$} $param -> value]} {
            if {![string is integer -strict $value] || $value < 1} {
                error "transistor [dict get $element name] (line [dict get $element line]) has m=$value;\
                       only whole multipliers are read"
            }
            return $value
        }
    }
    return 1
}

proc wuxcor::spice::fet_lines {element expand} {
    set count [multiplier $element]
    if {!$expand || $count == 1} {
        return [list [dict get $element text]]
    }
    set params [lsearch -all -inline -not -regexp [dict get $element params] {^[mM]=}]
    set lines {}
    for {set copy 1} {$copy <= $count} {incr copy} {
        lappend lines [join [list [dict get $element name]_$copy {*}[dict get $element node_names] \
                                 [dict get $element model] {*}$params]]
    }
    return $lines
}
