# ------------------------------------------------------------------------
# spef.tcl   Magic extraction reading, SPEF writing and reading
# ------------------------------------------------------------------------

namespace eval wuxcor::spef {
    # Units read, in fF and ohm
    variable c_units {FF 1.0 PF 1000.0}
    variable r_units {OHM 1.0 KOHM 1000.0}

    # Header lines after *SPEF, *DESIGN and *DATE
    variable header [list \
        {*VENDOR "wuxcor"} \
        {*PROGRAM "wuxcor route"} \
        {*VERSION "0.1"} \
        {*DESIGN_FLOW "NAME_SCOPE LOCAL"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} \
        {*C_UNIT 1 FF} \
        {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY}]
}

# ------------------------------------------------------------------------
# Magic extraction
# ------------------------------------------------------------------------

# Magic .ext reading, in fF and ohm
proc wuxcor::spef::read_extraction {path} {
    if {![file readable $path]} {
        error "extraction file not found: $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set found [dict create file $path style "" tech "" nodes [dict create] couplings {} substrate ""]
    set scale {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            error "$path:$number: garbled extraction line: $line"
        }
        set words $line
        set keyword [lindex $words 0]
        if {$keyword in {node cap} && ![llength $scale]} {
            error "$path:$number: $keyword line before the scale line"
        }
        switch -- $keyword {
            timestamp - version - resistclasses {}
            tech - style {
                dict set found $keyword [lindex $words 1]
            }
            scale {
                set scale [lrange $words 1 3]
                if {[llength $scale] != 3 || ![numbers $scale]} {
                    error "$path:$number: garbled scale line: $line"
                }
            }
            node {
                lassign $words - name resistance capacitance x y
                set shapes [lrange $words 7 end]
                if {[llength $words] < 7 || [llength $shapes] % 2
                    || ![numbers [list $resistance $capacitance $x $y {*}$shapes]]} {
                    error "$path:$number: garbled node line: $line"
                }
                if {[dict exists $found nodes $name]} {
                    error "$path:$number: node $name given twice"
                }
                set area 0.0
                set perimeter 0.0
                foreach {class_area class_perimeter} $shapes {
                    set area [expr {$area + $class_area}]
                    set perimeter [expr {$perimeter + $class_perimeter}]
                }
                dict set found nodes $name [dict create \
                    resistance [expr {$resistance * [lindex $scale 0] / 1000.0}] \
                    capacitance [expr {$capacitance * [lindex $scale 1] / 1000.0}] \
                    names [list $name] x $x y $y area $area perimeter $perimeter]
            }
            equiv {
                if {[llength $words] != 3} {
                    error "$path:$number: garbled equiv line: $line"
                }
                lassign $words - first second
                set owner ""
                dict for {name node} [dict get $found nodes] {
                    if {$first in [dict get $node names] || $second in [dict get $node names]} {
                        set owner $name
                    }
                }
                if {$owner eq ""} {
                    error "$path:$number: equiv names no node read so far: $line"
                }
                set names [lsort -unique [list {*}[dict get $found nodes $owner names] $first $second]]
                dict set found nodes $owner names $names
            }
            substrate {
                dict set found substrate [lindex $words 1]
            }
            cap {
                lassign $words - first second capacitance
                if {[llength $words] != 4 || ![numbers [list $capacitance]]} {
                    error "$path:$number: garbled cap line: $line"
                }
                dict lappend found couplings [list $first $second [expr {$capacitance * [lindex $scale 1] / 1000.0}]]
            }
            default {
                error "$path:$number: extraction line not understood: $line"
            }
        }
    }
    if {![llength $scale]} {
        error "$path: no scale line"
    }
    if {[dict get $found style] eq ""} {
        error "$path: no style line"
    }
    if {![dict size [dict get $found nodes]]} {
        error "$path: no nodes"
    }
    foreach coupling [dict get $found couplings] {
        foreach name [lrange $coupling 0 1] {
            if {![dict exists $found nodes $name]} {
                error "$path: coupling capacitor to unknown node $name"
            }
        }
    }
    return $found
}

proc wuxcor::spef::numbers {values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------

# Node names
proc wuxcor::spef::node_name {network net index} {
    set segments [dict get $network segments]
    if {$index == 0} {
        return [join [dict get $network nets $net driver] :]
    }
    if {$index == $segments} {
        return [join [dict get $network nets $net load] :]
    }
    return $net:$index
}

# SPEF text of one net
proc wuxcor::spef::net_text {network net design} {
    variable header
    set nets [dict keys [dict get $network nets]]
    if {$net ni $nets} {
        error "net $net is not in the network ([join $nets {, }])"
    }
    set other [lindex [lsearch -inline -all -exact -not $nets $net] 0]
    set data [dict get $network nets $net]
    set segments [dict get $network segments]

    # capacitors, ground then coupling
    set caps {}
    set total 0.0
    for {set index 0} {$index <= $segments} {incr index} {
        set value [lindex [dict get $data ground] $index]
        lappend caps [format "%s %.6g" [node_name $network $net $index] $value]
        set total [expr {$total + $value}]
    }
    for {set index 0} {$index <= $segments} {incr index} {
        set value [lindex [dict get $network coupling] $index]
        lappend caps [format "%s %s %.6g" [node_name $network $net $index] \
                          [node_name $network $other $index] $value]
        set total [expr {$total + $value}]
    }
    set resistors {}
    for {set index 0} {$index < $segments} {incr index} {
        lappend resistors [format "%s %s %.6g" [node_name $network $net $index] \
                               [node_name $network $net [expr {$index + 1}]] \
                               [lindex [dict get $data resistance] $index]]
    }

    set lines [list {*SPEF "IEEE 1481-1998"} "*DESIGN \"$design\"" \
                   "*DATE \"[clock format [clock seconds] -format {%a %b %d %H:%M:%S %Y}]\""]
    lappend lines {*}$header
    lappend lines "" [format "*D_NET %s %.6g" $net $total] "" *CONN
    lappend lines "*I [join [dict get $data driver] :] O *D [dict get $data driver_cell]"
    lappend lines "*I [join [dict get $data load] :] I *D [dict get $data load_cell]"
    lappend lines "" *CAP
    set count 0
    foreach cap $caps {
        lappend lines "[incr count] $cap"
    }
    lappend lines "" *RES
    set count 0
    foreach resistor $resistors {
        lappend lines "[incr count] $resistor"
    }
    lappend lines *END
    return [join $lines \n]
}

proc wuxcor::spef::write {path network net design} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [net_text $network $net $design]
    close $channel
    return $path
}

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

# SPEF reading, in fF and ohm
proc wuxcor::spef::read {path} {
    variable c_units
    variable r_units
    if {![file readable $path]} {
        error "SPEF file not found: $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set c_scale ""
    set r_scale ""
    set names [dict create]
    set nets [dict create]
    set section header
    set net ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {//.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        switch -glob -- $keyword {
            *C_UNIT - *R_UNIT {
                lassign $words - multiplier unit
                set table [expr {$keyword eq "*C_UNIT" ? $c_units : $r_units}]
                if {![string is double -strict $multiplier] || ![dict exists $table [string toupper $unit]]} {
                    error "$path:$number: unit not understood: $line"
                }
                set scale [expr {$multiplier * [dict get $table [string toupper $unit]]}]
                if {$keyword eq "*C_UNIT"} {
                    set c_scale $scale
                } else {
                    set r_scale $scale
                }
            }
            *NAME_MAP {
                set section names
            }
            *D_NET {
                if {$c_scale eq "" || $r_scale eq ""} {
                    error "$path:$number: *D_NET before *C_UNIT and *R_UNIT"
                }
                lassign $words - net total
                set net [resolve $names $net]
                if {[llength $words] != 3 || ![string is double -strict $total]} {
                    error "$path:$number: garbled *D_NET line: $line"
                }
                dict set nets $net [dict create total [expr {$total * $c_scale}] \
                    connections {} ground {} coupling {} resistors {}]
                set section net
            }
            *CONN - *CAP - *RES {
                if {$net eq ""} {
                    error "$path:$number: $keyword outside a *D_NET"
                }
                set section [string tolower [string range $keyword 1 end]]
            }
            *END {
                set net ""
                set section end
            }
            default {
                switch -- $section {
                    names {
                        if {[llength $words] != 2 || ![string match {\**} $keyword]} {
                            error "$path:$number: garbled *NAME_MAP line: $line"
                        }
                        dict set names $keyword [lindex $words 1]
                    }
                    conn {
                        if {$keyword ni {*I *P} || [llength $words] < 3} {
                            error "$path:$number: garbled *CONN line: $line"
                        }
                        add nets $net connections [list [resolve $names [lindex $words 1]] [lindex $words 2]]
                    }
                    cap {
                        set value [lindex $words end]
                        if {[llength $words] ni {3 4} || ![string is double -strict $value]} {
                            error "$path:$number: garbled *CAP line: $line"
                        }
                        set nodes [lmap node [lrange $words 1 end-1] {resolve $names $node}]
                        set value [expr {$value * $c_scale}]
                        add nets $net [expr {[llength $nodes] == 1 ? "ground" : "coupling"}] [list {*}$nodes $value]
                    }
                    res {
                        set value [lindex $words end]
                        if {[llength $words] != 4 || ![string is double -strict $value]} {
                            error "$path:$number: garbled *RES line: $line"
                        }
                        set nodes [lmap node [lrange $words 1 2] {resolve $names $node}]
                        add nets $net resistors [list {*}$nodes [expr {$value * $r_scale}]]
                    }
                    header - end {
                        if {![string match {\**} $keyword]} {
                            error "$path:$number: SPEF line not understood: $line"
                        }
                    }
                    default {
                        error "$path:$number: SPEF line not understood: $line"
                    }
                }
            }
        }
    }
    if {$net ne ""} {
        error "$path: *D_NET $net has no *END"
    }
    if {![dict size $nets]} {
        error "$path: no *D_NET"
    }
    return $nets
}

proc wuxcor::spef::add {variable net key item} {
    upvar 1 $variable nets
    set items [dict get $nets $net $key]
    lappend items $item
    dict set nets $net $key $items
}

proc wuxcor::spef::resolve {names name} {
    if {[regexp {^(\*\d+)(:.*)?$} $name -> index pin]} {
        if {![dict exists $names $index]} {
            error "name-map index $index is not in *NAME_MAP"
        }
        return [dict get $names $index]$pin
    }
    return $name
}

# Net sums
proc wuxcor::spef::sums {net} {
    set sums [dict create ground 0.0 coupling 0.0 resistance 0.0]
    foreach {key kind} {ground ground coupling coupling resistors resistance} {
        foreach item [dict get $net $key] {
            dict set sums $kind [expr {[dict get $sums $kind] + [lindex $item end]}]
        }
    }
    return $sums
}

# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

# Relative difference within a bound
proc wuxcor::spef::compare {what value reference bound} {
    if {![string is double -strict $value] || ![string is double -strict $reference]} {
        error "$what: not a number ($value against $reference)"
    }
    if {$reference == 0} {
        error "$what: reference is zero"
    }
    set difference [expr {($value - $reference) / double($reference)}]
    if {abs($difference) > $bound} {
        error [format "%s: %.6g against %.6g, %+.2f %% (bound %.2f %%)" $what $value $reference \
                   [expr {$difference * 100}] [expr {$bound * 100}]]
    }
    return $difference
}

# ------------------------------------------------------------------------
# Folded coupling
# ------------------------------------------------------------------------

# A copy of a SPEF file with its coupling folded into ground: each node's ground
# capacitance gains alpha times that node's own coupling and the coupling lines go, as
# OpenSTA's reduction factor would ground them. A node that would be left negative has no
# grounded equivalent, so the copy is refused.
proc wuxcor::spef::fold {path alpha target} {
    if {![string is double -strict $alpha]} {
        error "folding factor is not a number: '$alpha'"
    }
    read $path
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    # per net: ground and coupling by node, in the order nodes appear
    set nets [dict create]
    set net ""
    set section ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub {//.*$} $line ""]]
        switch -glob -- [lindex $words 0] {
            *D_NET { set net [lindex $words 1]; dict set nets $net [dict create order {} ground {} coupling {}] }
            *CAP   { set section cap; continue }
            *RES - *CONN - *END { set section "" }
        }
        if {$section ne "cap" || [llength $words] < 3} {
            continue
        }
        set node [lindex $words 1]
        set value [lindex $words end]
        set key [expr {[llength $words] == 3 ? "ground" : "coupling"}]
        if {$node ni [dict get $nets $net order]} {
            dict with nets $net {
                lappend order $node
            }
        }
        set sums [dict get $nets $net $key]
        dict set sums $node [expr {([dict exists $sums $node] ? [dict get $sums $node] : 0.0) + $value}]
        dict set nets $net $key $sums
    }

    # folded values, checked node by node
    set folded [dict create]
    dict for {net data} $nets {
        set values {}
        set total 0.0
        foreach node [dict get $data order] {
            set ground [expr {[dict exists $data ground $node] ? [dict get $data ground $node] : 0.0}]
            set coupling [expr {[dict exists $data coupling $node] ? [dict get $data coupling $node] : 0.0}]
            set value [expr {$ground + $alpha * $coupling}]
            if {$value < 0} {
                return -code error -errorcode {WUXCOR FOLD} [format \
                    "%s: folding alpha %.4g leaves node %s of %s at %.6g (ground %.6g, coupling %.6g)" \
                    $path $alpha $node $net $value $ground $coupling]
            }
            lappend values $node $value
            set total [expr {$total + $value}]
        }
        dict set folded $net [dict create values $values total $total]
    }

    # the copy: totals and capacitor sections rewritten, everything else kept
    set out {}
    set section ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub {//.*$} $line ""]]
        switch -glob -- [lindex $words 0] {
            *D_NET {
                set net [lindex $words 1]
                lappend out [format "*D_NET %s %.6g" $net [dict get $folded $net total]]
                continue
            }
            *CAP {
                set section cap
                lappend out $line
                set count 0
                foreach {node value} [dict get $folded $net values] {
                    lappend out [format "%d %s %.6g" [incr count] $node $value]
                }
                continue
            }
            *RES - *CONN - *END { set section "" }
        }
        if {$section eq "cap" && [llength $words] >= 3} {
            continue
        }
        lappend out $line
    }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel [join $out \n]
    close $channel
    return $target
}
