# ------------------------------------------------------------------------
# circuit.tcl   flat device lists and circuit comparison
# ------------------------------------------------------------------------

namespace eval wuxcor::circuit {
    # Terminal roles: a transistor's drain and source are interchangeable, and so are the
    # two ends of a capacitor or resistor
    variable roles {
        fet {d channel g gate s channel b body}
        c   {channel channel}
        r   {channel channel}
    }

    variable scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 mil 25.4e-6}
}

# ------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------

# Devices of a subcircuit with every instance expanded: a list of {label terminals}, where
# label holds the kind, model and every parameter but none of the names, and terminals is
# {role net ...}. The subcircuit's ports keep their own names, node 0 stays 0, and every
# other net is named by its instance path after a leading dot.
proc wuxcor::circuit::flatten {netlist name} {
    set cell [wuxcor::spice::cell $netlist $name]
    set map [dict create 0 0]
    foreach port [dict get $cell ports] {
        dict set map $port $port
    }
    set devices {}
    flatten_into $netlist $cell $map . devices 0
    if {![llength $devices]} {
        error "[dict get $netlist file]: subcircuit $name holds no device"
    }
    return $devices
}

proc wuxcor::circuit::flatten_into {netlist cell map prefix varname depth} {
    upvar 1 $varname devices
    if {$depth > 50} {
        error "[dict get $netlist file]: subcircuit [dict get $cell name] nests more than 50 levels"
    }
    foreach element [dict get $cell elements] {
        set nets [lmap node [dict get $element nodes] {net_of $map $prefix $node}]
        switch -- [dict get $element kind] {
            x {
                set child [wuxcor::spice::child $netlist $element]
                set inner [dict create 0 0]
                foreach port [dict get $child ports] net $nets {
                    dict set inner $port $net
                }
                flatten_into $netlist $child $inner $prefix[string tolower [dict get $element name]]. devices \
                    [expr {$depth + 1}]
            }
            fet {
                set label [list fet [string tolower [dict get $element model]] {*}[parameters $element]]
                lappend devices [list $label [terminals fet $nets]]
            }
            default {
                set kind [string tolower [string index [dict get $element name] 0]]
                if {$kind ni {c r}} {
                    error "[dict get $netlist file]:[dict get $element line]: element [dict get $element name]\
                           is neither a transistor, a capacitor, a resistor nor an instance"
                }
                set words [regexp -all -inline {\S+} [dict get $element text]]
                set value [lindex $words 3]
                if {$value eq "" || [catch {number $value} number]} {
                    error "[dict get $netlist file]:[dict get $element line]: [dict get $element name] has no value"
                }
                lappend devices [list [list $kind [format %.6g $number]] [terminals $kind $nets]]
            }
        }
    }
}

# A SPICE number with its scale suffix (1.5u, 2meg, 3e-15); any other text fails
proc wuxcor::circuit::number {text} {
    variable scales
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[fpnumkgt]?)[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    return [expr {double($mantissa) * [dict get $scales $suffix]}]
}

proc wuxcor::circuit::net_of {map prefix node} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return $prefix$node
}

proc wuxcor::circuit::terminals {kind nets} {
    variable roles
    set found {}
    foreach {terminal role} [dict get $roles $kind] net $nets {
        lappend found $role $net
    }
    return $found
}

# Parameters of a transistor as sorted name=value pairs, numbers to 6 digits, so that
# w=1 and W=1.0 are the same
proc wuxcor::circuit::parameters {element} {
    set pairs {}
    foreach parameter [dict get $element params] {
        lassign [split $parameter =] key value
        set key [string tolower $key]
        if {[catch {number $value} number]} {
            lappend pairs $key=[string tolower $value]
        } else {
            lappend pairs $key=[format %.6g $number]
        }
    }
    return [lsort $pairs]
}

# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

# 1 where two flat device lists are the same circuit: the same devices with the same
# labels, wired alike, with the port nets of names in both. Colours are refined from the
# ports inwards, ties are broken one vertex at a time, and the mapping that results is then
# checked device by device. A mapping that fails the check counts as different, so a
# match is never claimed that was not shown.
proc wuxcor::circuit::same {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    set graphs [list [graph $first] [graph $second]]
    set names [dict create]
    set colours [refine $graphs names]
    while 1 {
        if {![balanced $colours]} {
            return 0
        }
        set tie [first_tie [lindex $colours 0]]
        if {$tie eq ""} {
            break
        }
        set chosen {}
        foreach colour $colours {
            foreach {vertex value} $colour {
                if {$value == $tie} {
                    lappend chosen $vertex
                    break
                }
            }
        }
        set fresh [dict size $names]
        dict set names "tie $fresh" $fresh
        set colours [lmap colour $colours vertex $chosen {dict replace $colour $vertex $fresh}]
        set colours [refine $graphs names $colours]
    }
    return [check $graphs $colours]
}

# Vertices and edges: devices are d0 d1 ..., nets n:<name>; each edge carries its role.
proc wuxcor::circuit::graph {devices} {
    set labels [dict create]
    set edges [dict create]
    set index 0
    foreach device $devices {
        lassign $device label terminals
        set vertex d$index
        dict set labels $vertex [list device $label]
        foreach {role net} $terminals {
            set node n:$net
            if {![dict exists $labels $node]} {
                dict set labels $node [list net [expr {[string match *.* $net] ? "inner" : $net}]]
            }
            dict lappend edges $vertex $role $node
            dict lappend edges $node $role $vertex
        }
        incr index
    }
    return [dict create labels $labels edges $edges]
}

# Colour refinement over both graphs at once, so that equal colours mean the same thing in
# each; names maps a colour's description to its number.
proc wuxcor::circuit::refine {graphs namesname {colours {}}} {
    upvar 1 $namesname names
    if {![llength $colours]} {
        set colours [lmap graph $graphs {
            dict map {vertex label} [dict get $graph labels] {colour_number names $label}
        }]
    }
    set count [distinct $colours]
    while 1 {
        set next {}
        foreach graph $graphs colour $colours {
            lappend next [dict map {vertex value} $colour {
                set around [lsort [lmap {role neighbour} [dict get $graph edges $vertex] {
                    list $role [dict get $colour $neighbour]
                }]]
                colour_number names [list $value $around]
            }]
        }
        set colours $next
        set now [distinct $colours]
        if {$now == $count} {
            return $colours
        }
        set count $now
    }
}

proc wuxcor::circuit::colour_number {namesname description} {
    upvar 1 $namesname names
    if {![dict exists $names $description]} {
        dict set names $description [dict size $names]
    }
    return [dict get $names $description]
}

proc wuxcor::circuit::distinct {colours} {
    set all {}
    foreach colour $colours {
        lappend all {*}[dict values $colour]
    }
    return [llength [lsort -unique -integer $all]]
}

# 1 where both graphs hold each colour equally often
proc wuxcor::circuit::balanced {colours} {
    lassign [lmap colour $colours {lsort -integer [dict values $colour]}] first second
    return [expr {$first eq $second}]
}

# Least colour held by more than one vertex; '' when every colour is unique
proc wuxcor::circuit::first_tie {colour} {
    set sorted [lsort -integer [dict values $colour]]
    set previous ""
    foreach value $sorted {
        if {$value eq $previous} {
            return $value
        }
        set previous $value
    }
    return ""
}

# Every vertex has its own colour in each graph: map by colour and compare every device's
# label and wiring through the mapping.
proc wuxcor::circuit::check {graphs colours} {
    lassign $graphs first second
    lassign $colours first_colour second_colour
    set by_colour [dict create]
    dict for {vertex value} $second_colour {
        dict set by_colour $value $vertex
    }
    set map [dict create]
    dict for {vertex value} $first_colour {
        if {![dict exists $by_colour $value]} {
            return 0
        }
        dict set map $vertex [dict get $by_colour $value]
    }
    if {[llength [lsort -unique [dict values $map]]] != [dict size $map]} {
        return 0
    }
    dict for {vertex label} [dict get $first labels] {
        set image [dict get $map $vertex]
        if {[dict get $second labels $image] ne $label} {
            return 0
        }
        set mapped [lsort [lmap {role neighbour} [dict get $first edges $vertex] {list $role [dict get $map $neighbour]}]]
        set found [lsort [lmap {role neighbour} [dict get $second edges $image] {list $role $neighbour}]]
        if {$mapped ne $found} {
            return 0
        }
    }
    return 1
}
