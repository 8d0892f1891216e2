# ------------------------------------------------------------------------
# stage_netlist.tcl   stage subcircuit text cut from the macro
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# Stage netlist
# ------------------------------------------------------------------------

# Text of a stage file: copies of every subcircuit the stage needs, each renamed with the
# stage cell as prefix so that several stage files can share a deck, the flop (and each
# cell between the stage and it) as a copy with one extra port on the master latch node,
# and the stage subcircuit D CLK Q VDD VSS PROBE.
proc wuxcor::bench::stage_text {netlist macro stage corner expand lump_folder} {
    variable load_timing
    set cell [dict get $stage cell]
    set prefix ${cell}__
    set top [dict get [wuxcor::spice::cell $netlist $macro] name]
    set stage_path [dict get $stage stage_path]
    set owner_path [dict get $stage owner_path]
    set owner [dict get $stage owner_cell]
    set probe_node [dict get $stage probe]

    # cells from the stage down to the flop, each taking the probe as an extra port
    lassign [wuxcor::spice::descend $netlist $top $owner_path] cells elements
    set chain [lrange $cells [llength $stage_path] end]
    set inner [lrange $elements [llength $stage_path] end]
    set plain [list [dict get $stage clock cell]]
    foreach chain_cell $chain item [list {*}$inner {}] {
        foreach element [dict get $chain_cell elements] {
            if {[dict get $element kind] eq "x" && ($item eq ""
                || [string tolower [dict get $element name]] ne [string tolower [dict get $item name]])} {
                lappend plain [dict get $element cell_name]
            }
        }
    }
    set rename [dict create]
    set plain [wuxcor::spice::closure $netlist $plain]
    foreach name $plain {
        dict set rename $name $prefix[dict get [wuxcor::spice::cell $netlist $name] name]
    }
    set texts {}
    foreach name $plain {
        lappend texts [wuxcor::spice::copy_text $netlist $name \
                           [dict create name [dict get $rename $name] rename $rename expand $expand]]
    }
    set probe_copies {}
    set child_copy ""
    for {set level [expr {[llength $chain] - 1}]} {$level >= 0} {incr level -1} {
        set chain_cell [lindex $chain $level]
        set copy $prefix[dict get $chain_cell name]_probe
        if {$level == [llength $chain] - 1} {
            set options [dict create name $copy rename $rename expand $expand ports [list $probe_node]]
        } else {
            set port [unique_node $netlist [dict get $chain_cell name] probe]
            set options [dict create name $copy rename $rename expand $expand ports [list $port] \
                             extend [dict create [string tolower [dict get [lindex $inner $level] name]] \
                                         [list [list $port] $child_copy]]]
        }
        set child_copy $copy
        lappend texts [wuxcor::spice::copy_text $netlist [dict get $chain_cell name] $options]
    }

    # the stage subcircuit
    set clock [dict get $stage clock]
    set clock_node [regsub -all {[^A-Za-z0-9_]} [dict get $clock net] _]
    set buffer_nodes [lmap port [dict get $clock ports] net [dict get $clock nets] {
        if {$net eq [dict get $clock pin]} {
            string cat CLK
        } elseif {$net eq [dict get $clock net]} {
            set clock_node
        } elseif {[set rail [rail_of $net [supplies $netlist $macro]]] ne ""} {
            set rail
        } else {
            error "clock buffer [path_text [dict get $clock path]] has port $port on $net;\
                   only its clock pin, clock net and supplies are handled"
        }
    }]
    set stage_nodes [lmap {port role} [dict get $stage roles] {
        expr {$role eq "CLK" ? $clock_node : $role}
    }]
    set buffer_instance [lindex [dict get $clock path] end]
    set stage_instance [lindex $stage_path end]
    if {[string tolower $buffer_instance] eq [string tolower $stage_instance]} {
        set stage_instance ${stage_instance}_stage
    }
    set lump [dict get $stage lump]
    set groups [dict get $lump groups]
    set lines [list ".subckt $cell D CLK Q VDD VSS PROBE" \
        "* clock buffer [path_text [dict get $clock path]] ([dict get $clock cell]) from [dict get $clock pin]" \
        [join [list $buffer_instance {*}$buffer_nodes [dict get $rename [string tolower [dict get $clock cell]]]]] \
        "* stage [path_text $stage_path] ([dict get $stage stage_cell]); PROBE is $probe_node of [path_text $owner_path]" \
        [join [list $stage_instance {*}$stage_nodes PROBE $child_copy]] \
        "* [loads_text $groups] on [dict get $clock net], lumped (see the header)" \
        [format "Cclock_load %s VSS %.6g" $clock_node [dict get $lump c]] \
        ".ends $cell"]

    set header [list \
        "* $cell" \
        "* Input stage of $macro pin [dict get $stage pin] at corner $corner, cut by wuxcor bench from" \
        "* [dict get $netlist file]" \
        "* Ports: D = [dict get $stage pin], CLK = [dict get $clock pin], Q = [dict get $stage q_port] of the stage," \
        "* VDD and VSS = the macro supplies, PROBE = master latch node $probe_node of the flop." \
        "* Pin gates: [join [dict get $stage gates] { }] of [path_text $owner_path] ($owner)." \
        "* Clock: [dict get $clock pin] -> [path_text [dict get $clock path]] ([dict get $clock cell])\
           -> [dict get $clock net], which clocks [dict get $clock flops] flops." \
        "* Clock load: every other cell with transistor gates on [dict get $clock net] is in one capacitor" \
        "* to VSS: [loads_text $groups]." \
        "* It was measured in one ngspice run with those cells instantiated" \
        "* from the kit netlist (inputs other than the clock held at VSS, outputs open) and driven by" \
        [format "* an ideal clock source ramping 0 to vdd in %.3g ps: charge delivered over the second rise" \
             [expr {[dict get $load_timing ramp] * 1e12}]] \
        [format "* and the second fall, each divided by vdd: %.4g F and %.4g F; the capacitor is their mean." \
             [dict get $lump c_rise] [dict get $lump c_fall]] \
        "* Run folder: $lump_folder" \
        "* Subcircuits are copies of the kit's, renamed with the prefix ${prefix}; no models here."]
    return [join [list [join $header \n] {*}$texts [join $lines \n]] \n\n]
}

# Master latch node of a flop cell, the stage's PROBE.
proc wuxcor::bench::probe_node {netlist owner} {
    variable probe_nodes
    set key [string tolower $owner]
    if {![dict exists $probe_nodes $key]} {
        error "no master latch node known for flop cell $owner (known: [join [dict keys $probe_nodes] {, }])"
    }
    set node [dict get $probe_nodes $key]
    if {![dict exists [wuxcor::spice::node_uses $netlist $owner] $node]} {
        error "[dict get $netlist file]: flop cell $owner has no node $node"
    }
    return $node
}

# A node name not yet used in a cell.
proc wuxcor::bench::unique_node {netlist name base} {
    set used [dict keys [wuxcor::spice::node_uses $netlist $name]]
    set node $base
    set index 0
    while {[string tolower $node] in $used} {
        set node ${base}_[incr index]
    }
    return $node
}
