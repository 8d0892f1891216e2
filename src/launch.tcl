# ------------------------------------------------------------------------
# launch.tcl   launch-path netlists, logic checks and path nodes
# ------------------------------------------------------------------------

namespace eval wuxcor::bench {
    # Launch path: instance, hd cell, pin -> net; 0 and 1 tie a pin to a rail
    variable launch_cells {
        xlaunch_ff        dfxtp_1  {CLK clk D launch_d Q launch_q}
        xpath_buf         buf_2    {A launch_q X buf_x}
        xpath_mux         mux2_1   {A0 buf_x A1 0 S 0 X mux_x}
        xpath_nand        nand3_2  {A mux_x B 1 C 1 Y nand_y}
        xvictim_driver    inv_1    {A nand_y Y victim}
        xaggressor_driver clkbuf_8 {A aggressor_in X aggressor}
        xaggressor_sink   inv_1    {A aggressor Y aggressor_sink_y}
    }
    variable launch_stage {xpin_stage {D victim CLK clk Q q}}
    variable launch_ports {inputs {clk launch_d aggressor_in} outputs {q}}
    variable launch_name launch_path

    # The same path with the two routed nets cut open for a route subcircuit: each net
    # becomes a driver-end and a load-end port, named as the route's own ports
    variable routed_name launch_path_routed
    variable routed_nets {
        victim    {driver victim_in    load victim_out}
        aggressor {driver aggressor_in load aggressor_out}
    }
    variable routed_ports {clk launch_d push q victim_in victim_out aggressor_in aggressor_out vdd vss}
}

# ------------------------------------------------------------------------
# Launch path
# ------------------------------------------------------------------------

# Every launch-path cell exists in the kit's hd netlist with every pin wired.
proc wuxcor::bench::launch_check {hd} {
    variable launch_cells
    foreach {instance name pins} $launch_cells {
        set cell [wuxcor::spice::cell $hd [wuxcor::kit::cell_name $name]]
        foreach port [dict get $cell port_names] {
            if {$port ni $wuxcor::kit::supplies && ![dict exists $pins $port]} {
                error "launch path: pin $port of [dict get $cell name] ($instance) is not wired"
            }
        }
        dict for {pin net} $pins {
            if {$pin ni [dict get $cell port_names]} {
                error "launch path: [dict get $cell name] has no pin $pin ($instance)"
            }
        }
    }
}

proc wuxcor::bench::launch_verilog {macro victim stage_cell} {
    variable launch_cells
    variable launch_stage
    variable launch_ports
    variable launch_name
    set inputs [dict get $launch_ports inputs]
    set outputs [dict get $launch_ports outputs]
    set wires {}
    set instances {}
    foreach {instance name pins} $launch_cells {
        set connections {}
        dict for {pin net} $pins {
            switch -- $net {
                0 { set net 1'b0 }
                1 { set net 1'b1 }
                default {
                    if {$net ni $inputs && $net ni $outputs && $net ni $wires} {
                        lappend wires $net
                    }
                }
            }
            lappend connections ".$pin\($net\)"
        }
        lappend instances "  [wuxcor::kit::cell_name $name] $instance ([join $connections {, }]);"
    }
    lassign $launch_stage instance pins
    lappend instances "  $stage_cell $instance ([join [lmap {pin net} $pins {string cat .$pin ( $net )}] {, }]);"
    set lines [list \
        "// $launch_name: launch path into the stage of $macro pin $victim, written by wuxcor bench" \
        "// dfxtp_1 CLK to Q, buf_2, mux2_1 A0 to X (S, A1 low), nand3_2 A to Y (B, C high), inv_1 to the" \
        "// victim net at the stage's D; clkbuf_8 drives the aggressor net into an inv_1 input." \
        "module $launch_name ([join [list {*}$inputs {*}$outputs] {, }]);"]
    foreach net $inputs {
        lappend lines "  input $net;"
    }
    foreach net $outputs {
        lappend lines "  output $net;"
    }
    foreach net $wires {
        lappend lines "  wire $net;"
    }
    lappend lines {*}$instances endmodule
    return [join $lines \n]
}

# Instance lines of the launch path, the stage last, and copies of the hd cells they use.
proc wuxcor::bench::launch_instances {hd stage_cell} {
    variable launch_cells
    variable launch_stage
    set names {}
    set instances {}
    foreach {instance name pins} $launch_cells {
        set cell [wuxcor::spice::cell $hd [wuxcor::kit::cell_name $name]]
        lappend names [dict get $cell name]
        set nodes [lmap port [dict get $cell port_names] {
            switch -- $port {
                VPWR - VPB { string cat vdd }
                VGND - VNB { string cat vss }
                default {
                    set net [dict get $pins $port]
                    expr {$net eq "0" ? "vss" : $net eq "1" ? "vdd" : $net}
                }
            }
        }]
        lappend instances [join [list $instance {*}$nodes [dict get $cell name]]]
    }
    lassign $launch_stage instance pins
    lappend instances [join [list $instance [dict get $pins D] [dict get $pins CLK] [dict get $pins Q] \
                                 vdd vss stage_probe $stage_cell]]
    set texts [lmap name [wuxcor::spice::closure $hd [lsort -unique $names]] {
        wuxcor::spice::copy_text $hd $name
    }]
    return [list $instances $texts]
}

proc wuxcor::bench::launch_spice {hd macro victim stage_cell stage_file} {
    variable launch_ports
    variable launch_name
    lassign [launch_instances $hd $stage_cell] instances texts
    set ports [list {*}[dict get $launch_ports inputs] {*}[dict get $launch_ports outputs] vdd vss]
    set header [list \
        "* $launch_name: launch path into the stage of $macro pin $victim, written by wuxcor bench" \
        "* hd cells copied from [dict get $hd file]; the stage is included from its file." \
        "* Ports: [join $ports { }]; instance names as in the Verilog netlist; no models here." \
        ".include \"$stage_file\""]
    return [join [list [join $header \n] {*}$texts \
                      [join [list ".subckt $launch_name [join $ports]" {*}$instances ".ends $launch_name"] \n]] \n\n]
}

# The same path with the victim and aggressor nets cut open for a route subcircuit, for the
# transistor-level path runs. The deck that uses it includes the stage itself.
proc wuxcor::bench::routed_spice {hd macro victim stage_cell} {
    variable routed_name
    variable routed_ports
    lassign [launch_instances $hd $stage_cell] instances texts
    set header [list \
        "* $routed_name: launch path into the stage of $macro pin $victim with the routed nets cut open," \
        "* written by wuxcor bench. hd cells copied from [dict get $hd file]; the stage is not included." \
        "* Ports: [join $routed_ports { }]; push is the aggressor driver's input, and each routed net" \
        "* has a driver-end and a load-end port named as the route subcircuit's own."]
    return [join [list [join $header \n] {*}$texts \
                      [join [list ".subckt $routed_name [join $routed_ports]" {*}[routed_instances $hd $instances] \
                                 ".ends $routed_name"] \n]] \n\n]
}

# Instance lines of the launch path with each routed net split at its driver and its load,
# and the aggressor driver's input renamed push. A cell drives a net where the kit netlist
# has a drain or source on its pin; the stage only loads.
proc wuxcor::bench::routed_instances {hd instances} {
    variable launch_stage
    variable routed_nets
    set found {}
    foreach line $instances {
        set words [split $line]
        set instance [lindex $words 0]
        set cell [lindex $words end]
        set nodes [lmap node [lrange $words 1 end-1] {expr {$node eq "aggressor_in" ? "push" : $node}}]
        set ports [expr {$instance eq [lindex $launch_stage 0] ? {} : [dict get [wuxcor::spice::cell $hd $cell] port_names]}]
        dict for {net ends} $routed_nets {
            set position [lsearch -exact $nodes $net]
            if {$position < 0} {
                continue
            }
            set role load
            if {[llength $ports] && [wuxcor::spice::port_kind $hd $cell [lindex $ports $position]] eq "driven"} {
                set role driver
            }
            lset nodes $position [dict get $ends $role]
        }
        lappend found [join [list $instance {*}$nodes $cell]]
    }
    return $found
}

# ------------------------------------------------------------------------
# Checks against ngspice (used by the tests)
# ------------------------------------------------------------------------

# Logic check of a written stage: D low into a first edge, D high held across a second
# rising edge, D low into a third. Measures Q just before and after each edge.
proc wuxcor::bench::stage_check_deck {folder corner stage_file cell} {
    set vdd [dict get [wuxcor::kit::corner $corner] vdd]
    set deck [wuxcor::ngspice::render bench_stage.sp [dict create TITLE "logic check of $cell" \
        CORNER_NAME $corner CORNER [wuxcor::ngspice::corner_lines $corner] STAGE [file normalize $stage_file] \
        CELL $cell D_PWL "0 0 2n 0 2.1n $vdd 6n $vdd 6.1n 0" \
        CLK_PWL "0 0 1n 0 1.1n $vdd 3n $vdd 3.1n 0 5n 0 5.1n $vdd 7n $vdd 7.1n 0 9n 0 9.1n $vdd" \
        STEP 10p STOP 11n MEASURES [join [list \
            "meas tran q_first find v(q) at=2.5n" \
            "meas tran q_held_low find v(q) at=4.9n" \
            "meas tran q_high find v(q) at=6.5n" \
            "meas tran q_held_high find v(q) at=8.9n" \
            "meas tran q_low find v(q) at=10.5n"] \n]]]
    return [wuxcor::ngspice::prepare $folder $deck]
}

# Logic check of the launch path: the launch flop takes launch_d at each clock rise, the
# stage takes the victim net one cycle later.
proc wuxcor::bench::path_check_deck {folder corner path_file} {
    variable launch_name
    set vdd [dict get [wuxcor::kit::corner $corner] vdd]
    set deck [wuxcor::ngspice::render bench_path.sp [dict create TITLE "logic check of $launch_name" \
        CORNER_NAME $corner CORNER [wuxcor::ngspice::corner_lines $corner] PATH [file normalize $path_file] \
        CELL $launch_name D_PWL "0 0 2n 0 2.1n $vdd" \
        CLK_PWL "0 0 1n 0 1.1n $vdd 3n $vdd 3.1n 0 5n 0 5.1n $vdd 7n $vdd 7.1n 0 9n 0 9.1n $vdd" \
        AGGRESSOR_PWL "0 0 4n 0 4.1n $vdd" \
        STEP 10p STOP 11n MEASURES [join [list \
            "meas tran victim_low find v(xpath.victim) at=4.5n" \
            "meas tran q_low find v(q) at=8.5n" \
            "meas tran victim_high find v(xpath.victim) at=8.5n" \
            "meas tran q_high find v(q) at=10.5n" \
            "meas tran aggressor_high find v(xpath.aggressor) at=8.5n"] \n]]]
    return [wuxcor::ngspice::prepare $folder $deck]
}

# ------------------------------------------------------------------------
# Routed path nodes
# ------------------------------------------------------------------------

# Node of an instance pin in a deck that instantiates launch_path_routed as xpath beside
# the route, and whether the pin drives it: {node driven}. Port nets keep their names, the
# routed nets take the route's end nodes (the stage pin is the node pin) and inner nets are
# reached through xpath.
proc wuxcor::bench::path_node {hd instance pin} {
    variable launch_cells
    variable launch_stage
    variable routed_nets
    set pins ""
    if {$instance eq [lindex $launch_stage 0]} {
        set pins [lindex $launch_stage 1]
        set driven 0
    }
    foreach {name cell cell_pins} $launch_cells {
        if {$name eq $instance} {
            set pins $cell_pins
            set driven [expr {[wuxcor::spice::port_kind $hd [wuxcor::kit::cell_name $cell] $pin] eq "driven"}]
        }
    }
    if {$pins eq ""} {
        error "the launch path has no instance $instance"
    }
    if {![dict exists $pins $pin]} {
        error "the launch path's $instance has no pin $pin"
    }
    set net [dict get $pins $pin]
    if {[dict exists $routed_nets $net]} {
        set node [dict get $routed_nets $net [expr {$driven ? "driver" : "load"}]]
        if {$node eq "victim_out"} {
            set node pin
        }
        return [list $node $driven]
    }
    if {$net eq "aggressor_in"} {
        return [list push $driven]
    }
    if {$net in {clk launch_d q}} {
        return [list $net $driven]
    }
    return [list xpath.$net $driven]
}
