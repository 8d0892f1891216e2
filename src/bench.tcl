# ------------------------------------------------------------------------
# bench.tcl   pin stages cut from an SRAM macro and the launch-path netlists
# ------------------------------------------------------------------------

namespace eval wuxcor::bench {
    variable default_macro sky130_sram_1kbyte_1rw1r_32x256_8
    variable default_pins {din0[3] addr0[2] csb0}

    # Master latch node of each flop cell, brought out as the stage's PROBE port so that the
    # DC sweep finds unity-gain points on an edge-triggered flop (design review R7)
    variable probe_nodes {sky130_fd_bd_sram__openram_dff a_11_624#}

    # Supply nets of a macro, by name
    variable supply_patterns {VDD {vdd* vcc* vpwr vpb} VSS {vss* gnd* vgnd vnb}}

    # Clock-load measurement: ideal ramps of 100 ps, half period 1 ns, two cycles; the
    # second rise and fall are integrated. Fixed step 10 ps: against a 1 ps step the charge
    # moved by under 0.1 % in a probe.
    variable load_timing {start 0.2e-9 ramp 100e-12 half 1e-9 step 10e-12}

    # Second calculation of the clock load: small-signal capacitance at 1 MHz on 37 levels
    variable ac_levels 36
    variable ac_frequency 1e6

    # m= is taken as applied when N copies carry this share of the m=N device's current
    variable mult_tolerance 1e-4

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
# Command
# ------------------------------------------------------------------------

proc wuxcor::bench::command {words} {
    variable default_macro
    variable default_pins
    set options [wuxcor::options $words [dict create macro $default_macro pins $default_pins \
        corner tt work build/wuxcor out build/stages path build/bench victim "" jobs 0 \
        lib "" characterize *]]
    set result [run $options]
    foreach line [summary $result] {
        puts $line
    }

    # stage Liberty of the pins asked for, all by default
    set chosen [lsearch -all -inline -not -exact [dict get $options characterize] ""]
    if {$chosen eq "*"} {
        set chosen [dict get $options pins]
    }
    if {![llength $chosen]} {
        return $result
    }
    set macro [dict get $result macro]
    set corner [dict get $result corner]
    set stages [dict create]
    foreach pin $chosen {
        if {![dict exists $result stages $pin]} {
            error "pin '$pin' to characterise is not among the pins ([join [dict get $options pins] {, }])"
        }
        set stage [dict get $result stages $pin]
        dict set stages [dict get $stage cell] [dict get $stage file]
    }
    set lib [dict get $options lib]
    if {$lib eq ""} {
        set lib [file join build lib pins ${macro}_$corner.lib]
    }
    set command "wuxcor bench -macro $macro -pins {[dict get $options pins]} -corner $corner"
    if {[dict get $options characterize] ne "*"} {
        append command " -characterize {$chosen}"
    }
    wuxcor::characterize::stage_library $stages $corner [dict get $options work] $lib \
        wuxcor_${macro}_pins_$corner $command [dict get $options jobs]
    puts "wrote $lib ([dict size $stages] stage cells at $corner)"
    dict set result lib $lib
    return $result
}

# Cut every pin's stage, measure the clock load, write stages and the launch path.
# Every input is checked before any run folder or output file is touched; outputs are
# written under temporary names and renamed once all of them are complete.
proc wuxcor::bench::run {options} {
    wuxcor::ngspice::require_tools
    set corner [wuxcor::kit::corner [dict get $options corner]]
    set macro [dict get $options macro]
    set pins [dict get $options pins]
    if {![llength $pins]} {
        error "no pins given"
    }
    set victim [dict get $options victim]
    if {$victim eq ""} {
        set victim [lindex $pins 0]
    }
    if {$victim ni $pins} {
        error "victim pin '$victim' is not among the pins ([join $pins {, }])"
    }
    lassign [check_pins $macro $pins] file netlist supplies

    # stages and their clocks
    set stages [dict create]
    foreach pin $pins {
        set stage [cut $netlist $macro $pin $supplies]
        dict set stage clock [clock_of $netlist $macro $stage $supplies]
        dict set stage probe [probe_node $netlist [dict get $stage owner_cell]]
        dict set stages $pin $stage
    }
    set hd [wuxcor::spice::read [wuxcor::kit::cell_netlist]]
    launch_check $hd

    # one clock-load run per distinct set of other loads, and the m= check, in one job list
    set root [file join [dict get $options work] [dict get $corner name] bench]
    set runs [dict create]
    set folders {}
    dict for {pin stage} $stages {
        set groups [load_groups [dict get $stage clock loads]]
        # loads that differ only in where they sit share one run
        set key [list [dict get $stage clock net] [lmap group $groups {lrange $group 0 2}]]
        if {![dict exists $runs $key]} {
            set name clock_load_[expr {[dict size $runs] + 1}]
            set folder [load_deck [file join $root $name.new] $file $corner $groups \
                "other loads of [dict get $stage clock net] in $macro"]
            dict set runs $key [dict create name $name folder $folder groups $groups]
            lappend folders $folder
        }
        dict set stages $pin run $key
    }
    set devices [mult_devices $netlist [dict values $stages]]
    if {[llength $devices]} {
        set mult_folder [mult_deck [file join $root mult.new] $corner $devices]
        lappend folders $mult_folder
    }
    wuxcor::ngspice::run_all $folders [file join $root bench.jobs] [dict get $options jobs]

    set vdd [dict get $corner vdd]
    dict for {key data} $runs {
        set final [file join $root [dict get $data name]]
        dict set runs $key [dict merge $data [load_read [dict get $data folder] $vdd] \
                                [dict create final $final]]
    }
    set mult [dict create devices {} expand 0 final ""]
    if {[llength $devices]} {
        set mult [mult_read $mult_folder $devices]
        dict set mult final [file join $root mult]
    }

    # written files, under temporary names first
    set written {}
    dict for {pin stage} $stages {
        set cell [stage_cell_name $macro $pin]
        set lump [dict get $runs [dict get $stage run]]
        dict set stage lump $lump
        dict set stage cell $cell
        dict set stage file [file join [dict get $options out] [dict get $corner name] $cell.sp]
        set text [stage_text $netlist $macro $stage [dict get $corner name] [dict get $mult expand] \
                      [dict get $lump final]]
        lappend written [write_temp [dict get $stage file] $text]
        dict set stages $pin $stage
    }
    set stage [dict get $stages $victim]
    set folder [file join [dict get $options path] [dict get $corner name]]
    set verilog [file join $folder launch_path.v]
    set spice [file join $folder launch_path.sp]
    set routed [file join $folder launch_path_routed.sp]
    lappend written [write_temp $verilog [launch_verilog $macro $victim [dict get $stage cell]]]
    lappend written [write_temp $spice [launch_spice $hd $macro $victim [dict get $stage cell] \
                                            [file normalize [dict get $stage file]]]]
    lappend written [write_temp $routed [routed_spice $hd $macro $victim [dict get $stage cell]]]
    foreach pair $written {
        lassign $pair temp final
        replace $temp $final
    }
    dict for {key data} $runs {
        file delete -force [dict get $data final]
        file rename [dict get $data folder] [dict get $data final]
    }
    if {[llength $devices]} {
        file delete -force [dict get $mult final]
        file rename $mult_folder [dict get $mult final]
    }
    return [dict create macro $macro corner [dict get $corner name] netlist $file stages $stages \
                mult $mult verilog $verilog spice $spice routed $routed victim $victim]
}

# A file that would not change is left as it is, so that run folders which include it stay
# reusable.
proc wuxcor::bench::replace {temp final} {
    if {[file exists $final] && [file size $final] == [file size $temp]} {
        set texts {}
        foreach path [list $temp $final] {
            set channel [open $path]
            lappend texts [read $channel]
            close $channel
        }
        if {[lindex $texts 0] eq [lindex $texts 1]} {
            file delete $temp
            return
        }
    }
    file rename -force $temp $final
}

proc wuxcor::bench::write_temp {path text} {
    file mkdir [file dirname $path]
    set temp $path.new
    set channel [open $temp w]
    puts $channel $text
    close $channel
    return [list $temp $path]
}

# Lines the command prints.
proc wuxcor::bench::summary {result} {
    set lines [list "[dict get $result macro] at [dict get $result corner] ([dict get $result netlist])"]
    set clocks {}
    dict for {pin stage} [dict get $result stages] {
        lappend lines [format "%-9s reaches %s of %s (%s); stage %s (%s), Q = %s" $pin \
            [join [dict get $stage gates] " "] [path_text [dict get $stage owner_path]] [dict get $stage owner_cell] \
            [path_text [dict get $stage stage_path]] [dict get $stage stage_cell] [dict get $stage q_port]]
        set clock [dict get $stage clock]
        set lump [dict get $stage lump]
        lappend lines [format "%-9s clock %s -> %s (%s) -> %s: %d flops on %s; %s lumped as %.2f fF\
                               (rise %.2f fF, fall %.2f fF; %s)" "" \
            [dict get $clock pin] [path_text [dict get $clock path]] [dict get $clock cell] [dict get $clock net] \
            [dict get $clock flops] [dict get $clock net] [loads_text [dict get $lump groups]] \
            [expr {[dict get $lump c] * 1e15}] [expr {[dict get $lump c_rise] * 1e15}] \
            [expr {[dict get $lump c_fall] * 1e15}] [dict get $lump final]]
        lappend lines [format "%-9s wrote %s" "" [dict get $stage file]]
    }
    set mult [dict get $result mult]
    foreach device [dict get $mult devices] {
        lappend lines [format "m=%d on %s (w=%s l=%s): %.6f times the current of %d copies; %s" \
            [dict get $device m] [dict get $device model] [dict get $device w] [dict get $device l] \
            [dict get $device ratio] [dict get $device m] \
            [expr {[dict get $mult expand] ? "multipliers expanded into copies" : "m= kept as the kit writes it"}]]
    }
    lappend lines "launch path to [dict get $result victim]: wrote [dict get $result verilog], [dict get $result spice], [dict get $result routed]"
    return $lines
}

# ------------------------------------------------------------------------
# Macro and pins
# ------------------------------------------------------------------------

proc wuxcor::bench::macro_folder {} {
    return [wuxcor::kit::file_of libs.ref sky130_sram_macros spice]
}

proc wuxcor::bench::macros {} {
    return [lsort [lmap path [glob -nocomplain -directory [macro_folder] *.spice] {file rootname [file tail $path]}]]
}

proc wuxcor::bench::macro_netlist {macro} {
    set path [file join [macro_folder] $macro.spice]
    if {$macro ni [macros] || ![file readable $path]} {
        error "unknown macro '$macro' (valid, from [macro_folder]: [join [macros] {, }])"
    }
    return $path
}

# The two supply ports of a macro: {VDD net VSS net}, lower case.
proc wuxcor::bench::supplies {netlist top} {
    variable supply_patterns
    set found [dict create]
    foreach port [dict get [wuxcor::spice::cell $netlist $top] ports] {
        dict for {rail patterns} $supply_patterns {
            foreach pattern $patterns {
                if {[string match $pattern $port]} {
                    dict lappend found $rail $port
                    break
                }
            }
        }
    }
    foreach rail {VDD VSS} {
        if {![dict exists $found $rail] || [llength [dict get $found $rail]] != 1} {
            set names [expr {[dict exists $found $rail] ? [join [dict get $found $rail] {, }] : "none"}]
            error "$top: one $rail supply port expected, found $names"
        }
        dict set found $rail [lindex [dict get $found $rail] 0]
    }
    return $found
}

proc wuxcor::bench::rail_of {net supplies} {
    dict for {rail supply} $supplies {
        if {$net eq $supply} {
            return $rail
        }
    }
    return ""
}

# Signal pins of the macro as written, supplies left out.
proc wuxcor::bench::pins {netlist top supplies} {
    set cell [wuxcor::spice::cell $netlist $top]
    set found {}
    foreach port [dict get $cell port_names] {
        if {[rail_of [string tolower $port] $supplies] eq ""} {
            lappend found $port
        }
    }
    return $found
}

# Pins listed with buses as ranges: din0[0] to din0[31], csb0, ...
proc wuxcor::bench::pin_ranges {names} {
    set order {}
    set buses [dict create]
    foreach name $names {
        if {[regexp {^(.*)\[(\d+)\]$} $name -> base bit]} {
            if {![dict exists $buses $base]} {
                lappend order [list bus $base]
            }
            dict lappend buses $base $bit
        } else {
            lappend order [list pin $name]
        }
    }
    set text {}
    foreach entry $order {
        lassign $entry kind name
        if {$kind eq "pin"} {
            lappend text $name
            continue
        }
        set bits [lsort -integer [dict get $buses $name]]
        if {[llength $bits] == 1} {
            lappend text "$name\[[lindex $bits 0]\]"
        } else {
            lappend text "$name\[[lindex $bits 0]\] to $name\[[lindex $bits end]\]"
        }
    }
    return [join $text {, }]
}

proc wuxcor::bench::check_pin {netlist top pin supplies} {
    set valid [pins $netlist $top $supplies]
    if {[string tolower $pin] ni [lmap name $valid {string tolower $name}]} {
        error "unknown pin '$pin' of $top (valid: [pin_ranges $valid])"
    }
}

# Pins of a macro read from its netlist, each checked before any run folder is touched;
# returns the netlist's file, the read netlist and its supplies.
proc wuxcor::bench::check_pins {macro pins} {
    set file [macro_netlist $macro]
    set netlist [wuxcor::spice::read $file]
    if {![wuxcor::spice::has_cell $netlist $macro]} {
        error "$file: no subcircuit $macro"
    }
    set supplies [supplies $netlist $macro]
    foreach pin $pins {
        check_pin $netlist $macro $pin $supplies
    }
    return [list $file $netlist $supplies]
}

proc wuxcor::bench::path_text {path} {
    return [join $path .]
}

# Cell name of a pin's stage: <macro>__<pin>_stage, each bracket an underscore.
proc wuxcor::bench::stage_cell_name {macro pin} {
    return [string map {[ _ ] _} "${macro}__${pin}_stage"]
}

# ------------------------------------------------------------------------
# Stage cut
# ------------------------------------------------------------------------

# Follow a pin to the first transistor gates it reaches. These must lie in one cell with a
# CLK port (the flop). The stage is that flop, or the highest cell around it that holds
# nothing but the flop and gates driven from its outputs (dff_buf_0 and its inverters).
proc wuxcor::bench::cut {netlist top pin supplies} {
    set net [string tolower $pin]
    set hits [wuxcor::spice::reach $netlist $top $net]
    set gates [lsearch -all -inline -exact -index 7 $hits g]
    if {![llength $gates]} {
        set others [lsort -unique [lmap hit $hits {
            string cat [path_text [list {*}[dict get $hit path] [dict get $hit element]]] " (" [dict get $hit terminal] ")"
        }]]
        set seen [expr {[llength $others] ? "only [join $others {, }]" : "nothing"}]
        error "pin $pin of $top reaches no transistor gate (it reaches $seen)"
    }
    set owners [dict create]
    foreach hit $gates {
        dict lappend owners [dict get $hit path] [dict get $hit element]
    }
    if {[dict size $owners] > 1} {
        set names [lmap path [dict keys $owners] {
            string cat [path_text $path] " (" [dict get [lindex [wuxcor::spice::descend $netlist $top $path] 0 end] name] ")"
        }]
        error "pin $pin of $top reaches transistor gates in [dict size $owners] cells ([join $names {, }]);\
               a stage is cut for a pin whose gates lie in one flop"
    }
    set owner_path [lindex [dict keys $owners] 0]
    set owner [lindex [wuxcor::spice::descend $netlist $top $owner_path] 0 end]
    set owner_text "[path_text $owner_path] ([dict get $owner name])"
    if {"clk" ni [dict get $owner ports]} {
        error "pin $pin of $top reaches gates of $owner_text, which has no CLK port; only flops are cut as stages"
    }
    set clock_net [wuxcor::spice::net_of $netlist $top $owner_path clk]
    if {$clock_net eq $net} {
        error "pin $pin of $top is the clock of $owner_text, not its data"
    }

    # climb while the parent holds only the flop and gates driven from it
    set stage_path $owner_path
    while {[llength $stage_path] > 1 && [wraps $netlist $top $stage_path [list $net $clock_net] $supplies]} {
        set stage_path [lrange $stage_path 0 end-1]
    }
    set stage [lindex [wuxcor::spice::descend $netlist $top $stage_path] 0 end]
    set roles [dict create]
    foreach port [dict get $stage ports] name [dict get $stage port_names] {
        set port_net [wuxcor::spice::net_of $netlist $top $stage_path $port]
        if {$port_net eq $net} {
            dict set roles $port D
        } elseif {$port_net eq $clock_net} {
            dict set roles $port CLK
        } elseif {[rail_of $port_net $supplies] ne ""} {
            dict set roles $port [rail_of $port_net $supplies]
        } elseif {$port eq "q"} {
            dict set roles $port Q
        } else {
            dict set roles $port [string cat n_ [string tolower [regsub -all {[^A-Za-z0-9_]} $name _]]]
        }
    }
    foreach role {D CLK Q VDD VSS} {
        if {$role ni [dict values $roles]} {
            error "stage [path_text $stage_path] ([dict get $stage name]) of pin $pin has no port for $role\
                   (ports: [join [dict get $stage port_names] { }])"
        }
    }
    return [dict create pin $pin net $net gates [lmap hit $gates {dict get $hit element}] \
                owner_path $owner_path owner_cell [dict get $owner name] \
                stage_path $stage_path stage_cell [dict get $stage name] roles $roles \
                q_port [lindex [dict get $stage port_names] [lsearch -exact [dict get $stage ports] q]] \
                clock_net $clock_net]
}

# Whether the parent of the instance at path holds only that instance and elements driven,
# directly or in a chain, from its outputs, with no port beyond the kept nets (data and
# clock), the supplies and those outputs.
proc wuxcor::bench::wraps {netlist top path kept supplies} {
    set parent_path [lrange $path 0 end-1]
    set parent [lindex [wuxcor::spice::descend $netlist $top $parent_path] 0 end]
    set fixed {}
    foreach node [dict keys [wuxcor::spice::node_uses $netlist [dict get $parent name]]] {
        set net [wuxcor::spice::net_of $netlist $top $parent_path $node]
        if {[rail_of $net $supplies] ne "" || $net in $kept} {
            lappend fixed $node
        }
    }
    set inner [string tolower [lindex $path end]]
    set driven {}
    set covered [list $inner]
    set changed 1
    while {$changed} {
        set changed 0
        foreach element [dict get $parent elements] {
            set name [string tolower [dict get $element name]]
            if {$name in $covered && $name ne $inner} {
                continue
            }
            lassign [element_sides $netlist $element] inputs outputs
            if {$name ne $inner} {
                set fed 0
                foreach node $inputs {
                    if {$node in $driven} {
                        set fed 1
                    }
                }
                if {!$fed} {
                    continue
                }
                lappend covered $name
                set changed 1
            } elseif {[llength $driven]} {
                continue
            }
            foreach node $outputs {
                if {$node ni $fixed && $node ni $driven} {
                    lappend driven $node
                    set changed 1
                }
            }
        }
    }
    if {[llength $covered] != [llength [dict get $parent elements]]} {
        return 0
    }
    foreach port [dict get $parent ports] {
        if {$port ni $fixed && $port ni $driven} {
            return 0
        }
    }
    return 1
}

# {inputs outputs} nodes of an element: gates and driven nodes.
proc wuxcor::bench::element_sides {netlist element} {
    switch -- [dict get $element kind] {
        fet {
            set terminals [dict get $element terminals]
            return [list [list [dict get $terminals g]] [list [dict get $terminals d] [dict get $terminals s]]]
        }
        x {
            set cell [wuxcor::spice::child $netlist $element]
            set inputs {}
            set outputs {}
            foreach node [dict get $element nodes] port [dict get $cell ports] {
                switch -- [wuxcor::spice::port_kind $netlist [dict get $cell name] $port] {
                    input { lappend inputs $node }
                    driven { lappend outputs $node }
                }
            }
            return [list $inputs $outputs]
        }
        default {
            return [list {} {}]
        }
    }
}

# ------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------

# The buffer that drives a stage's clock net from a macro pin, the flops on that net, and
# every other cell whose transistor gates sit on it (the loads to lump).
proc wuxcor::bench::clock_of {netlist top stage supplies} {
    set net [dict get $stage clock_net]
    set file [dict get $netlist file]
    set pins [lmap pin [pins $netlist $top $supplies] {string tolower $pin}]
    if {$net in $pins} {
        error "$file: the clock of [path_text [dict get $stage owner_path]] is the macro pin $net itself;\
               the expected clock buffer from a clock pin is missing"
    }
    set buffers [buffers $netlist $top [dict get [wuxcor::spice::cell $netlist $top] name] {} $net $pins]
    if {![llength $buffers]} {
        error "$file: no clock buffer drives $net (the clock of [path_text [dict get $stage owner_path]])\
               from a macro pin; the expected clock buffer is missing"
    }
    if {[llength $buffers] > 1} {
        error "$file: [llength $buffers] cells drive $net from macro pins\
               ([join [lmap buffer $buffers {path_text [dict get $buffer path]}] {, }]); one clock buffer expected"
    }
    set buffer [lindex $buffers 0]

    # gates on the clock net, one entry per cell that holds them
    set owners [dict create]
    foreach hit [wuxcor::spice::reach $netlist $top $net] {
        if {[dict get $hit terminal] eq "g"} {
            dict set owners [dict get $hit path] [dict get $hit cell]
        }
    }
    set flops 0
    set loads {}
    dict for {path name} $owners {
        set cell [wuxcor::spice::cell $netlist $name]
        if {"clk" in [dict get $cell ports] && [wuxcor::spice::net_of $netlist $top $path clk] eq $net} {
            incr flops
        }
        if {[within $path [dict get $stage stage_path]] || [within $path [dict get $buffer path]]} {
            continue
        }
        set binding {}
        foreach port [dict get $cell ports] {
            set port_net [wuxcor::spice::net_of $netlist $top $path $port]
            if {$port_net eq $net} {
                lappend binding CLK
            } elseif {[rail_of $port_net $supplies] ne ""} {
                lappend binding [rail_of $port_net $supplies]
            } elseif {[wuxcor::spice::port_kind $netlist $name $port] in {input open}} {
                # inputs other than the clock held low
                lappend binding VSS
            } else {
                lappend binding open
            }
        }
        lappend loads [dict create path $path cell [dict get $cell name] binding $binding]
    }
    return [dict merge $buffer [dict create net $net flops $flops loads $loads gate_cells [dict size $owners]]]
}

proc wuxcor::bench::within {path prefix} {
    return [expr {[llength $path] >= [llength $prefix]
                  && [string tolower [lrange $path 0 [llength $prefix]-1]] eq [string tolower $prefix]}]
}

# Deepest instances that drive net (a drain or source below them) and take a macro pin on
# a port that reaches only gates: the clock buffer. Returns dicts of path, cell, pin, and
# the buffer's ports as roles (CLK for the pin, NET for the clock net, VDD, VSS).
proc wuxcor::bench::buffers {netlist top name path net pins {netmap {}}} {
    set cell [wuxcor::spice::cell $netlist $name]
    set found {}
    foreach element [dict get $cell elements] {
        if {[dict get $element kind] ne "x"} {
            continue
        }
        set nets [lmap node [dict get $element nodes] {
            if {![llength $path]} {
                set node
            } elseif {[dict exists $netmap $node]} {
                dict get $netmap $node
            } else {
                string tolower [join [list {*}$path $node] .]
            }
        }]
        if {$net ni $nets} {
            continue
        }
        set child [wuxcor::spice::child $netlist $element]
        set drives 0
        set inputs {}
        set childmap [dict create]
        foreach port [dict get $child ports] port_net $nets {
            dict set childmap $port $port_net
            set kind [wuxcor::spice::port_kind $netlist [dict get $child name] $port]
            if {$port_net eq $net && $kind eq "driven"} {
                set drives 1
            }
            if {$port_net in $pins && $port_net ne $net && $kind eq "input"} {
                lappend inputs $port_net
            }
        }
        if {!$drives || ![llength $inputs]} {
            continue
        }
        set here [list {*}$path [dict get $element name]]
        set deeper [buffers $netlist $top [dict get $child name] $here $net $pins $childmap]
        if {[llength $deeper]} {
            lappend found {*}$deeper
        } else {
            lappend found [dict create path $here cell [dict get $child name] pin [lindex $inputs 0] \
                               ports [dict get $child ports] nets $nets]
        }
    }
    return $found
}

# Loads grouped by cell and port binding, in first-seen order: {cell binding count paths}.
proc wuxcor::bench::load_groups {loads} {
    set groups [dict create]
    foreach load $loads {
        set key [list [dict get $load cell] [dict get $load binding]]
        dict lappend groups $key [dict get $load path]
    }
    set found {}
    dict for {key paths} $groups {
        lappend found [list {*}$key [llength $paths] [lmap path $paths {path_text $path}]]
    }
    return $found
}

proc wuxcor::bench::loads_text {groups} {
    set total 0
    set parts {}
    foreach group $groups {
        lassign $group cell binding count
        incr total $count
        lappend parts "$count $cell"
    }
    return "$total other gate cells ([join $parts {, }])"
}

# ------------------------------------------------------------------------
# Clock-load decks
# ------------------------------------------------------------------------

# Clock ramps: {pwl text, rise window, fall window, stop}.
proc wuxcor::bench::load_wave {vdd} {
    variable load_timing
    dict with load_timing {}
    set points [list 0 0]
    set level 0
    set time $start
    for {set edge 0} {$edge < 4} {incr edge} {
        set next [expr {$level ? 0 : $vdd}]
        lappend points [format %.6g $time] $level [format %.6g [expr {$time + $ramp}]] $next
        set level $next
        set time [expr {$time + $half}]
    }
    # the second rise starts at start + 2 half periods, the second fall one half later
    set rise [list [expr {$start + 2 * $half - $ramp}] [expr {$start + 3 * $half - $ramp}]]
    set fall [list [lindex $rise 1] [expr {$start + 4 * $half - $ramp}]]
    return [list [join $points " "] $rise $fall [expr {$start + 4 * $half}]]
}

# Instance line of one load on a clock node.
proc wuxcor::bench::load_line {netlist group index copy clock} {
    lassign $group cell binding count paths
    set instance xload_${index}_$copy
    set ports [dict get [wuxcor::spice::cell [wuxcor::spice::read $netlist] $cell] ports]
    set nodes [lmap role $binding port $ports {
        switch -- $role {
            CLK { set clock }
            VDD { string cat vdd }
            VSS { string cat vss }
            default { string cat ${instance}_[regsub -all {[^A-Za-z0-9_]} $port _] }
        }
    }]
    return "$instance $nodes $cell"
}

proc wuxcor::bench::group_comment {group} {
    lassign $group cell binding count paths
    return "* $count x $cell, as [lindex $paths 0][expr {$count > 1 ? " and the others" : ""}]"
}

# Deck with every load on one clock source: charge over the second rise and fall.
proc wuxcor::bench::load_deck {folder netlist corner groups title} {
    variable load_timing
    set vdd [dict get $corner vdd]
    lassign [load_wave $vdd] pwl rise fall stop
    set loads {}
    set index 0
    foreach group $groups {
        incr index
        lappend loads [group_comment $group]
        for {set copy 1} {$copy <= [lindex $group 2]} {incr copy} {
            lappend loads [load_line $netlist $group $index $copy clk]
        }
    }
    set measures [list \
        [format "meas tran qrise integ i(vclk) from=%.6g to=%.6g" {*}$rise] \
        [format "meas tran qfall integ i(vclk) from=%.6g to=%.6g" {*}$fall]]
    set deck [wuxcor::ngspice::render bench_clock_load.sp [dict create \
        TITLE $title CORNER_NAME [dict get $corner name] \
        CORNER [wuxcor::ngspice::corner_lines [dict get $corner name]] NETLIST $netlist \
        SOURCES "vclk clk 0 pwl($pwl)" LOADS [join $loads \n] \
        STEP [format %.6g [dict get $load_timing step]] STOP [format %.6g $stop] \
        MEASURES [join $measures \n]]]
    return [wuxcor::ngspice::prepare $folder $deck]
}

# Capacitance from the charges: c_rise, c_fall and their mean c.
proc wuxcor::bench::load_read {folder vdd} {
    set values [wuxcor::ngspice::results $folder {qrise qfall}]
    # a source delivers charge into the loads on a rise: its current is negative
    set c_rise [expr {-[dict get $values qrise] / $vdd}]
    set c_fall [expr {[dict get $values qfall] / $vdd}]
    if {$c_rise <= 0 || $c_fall <= 0} {
        error "$folder: clock load charge has the wrong sign (rise [dict get $values qrise],\
               fall [dict get $values qfall])"
    }
    return [dict create c [expr {($c_rise + $c_fall) / 2}] c_rise $c_rise c_fall $c_fall]
}

# Second calculation: one load of each group on its own source, small-signal capacitance at
# ac_levels + 1 clock levels, averaged over the swing (trapezoid) and weighted by the counts.
proc wuxcor::bench::ac_deck {folder netlist corner groups} {
    variable ac_levels
    variable ac_frequency
    set vdd [dict get $corner vdd]
    set sources {}
    set loads {}
    set runs {}
    set index 0
    foreach group $groups {
        incr index
        lappend sources "vclk_$index clk_$index 0 dc 0 ac 1"
        lappend loads [group_comment $group] [load_line $netlist $group $index 1 clk_$index]
    }
    for {set level 0} {$level <= $ac_levels} {incr level} {
        set volts [format %.6g [expr {$vdd * $level / $ac_levels}]]
        for {set index 1} {$index <= [llength $groups]} {incr index} {
            lappend runs "alter vclk_$index dc = $volts"
        }
        lappend runs [format "ac lin 1 %.6g %.6g" $ac_frequency $ac_frequency]
        set names {}
        for {set index 1} {$index <= [llength $groups]} {incr index} {
            lappend runs [format "let cac_%d_%d = -imag(i(vclk_%d)) / (2 * pi * %.6g)" \
                              $index $level $index $ac_frequency]
            lappend names cac_${index}_$level
        }
        lappend runs "print [join $names]"
    }
    set deck [wuxcor::ngspice::render bench_clock_ac.sp [dict create \
        TITLE "small-signal capacitance of each kind of clock load" CORNER_NAME [dict get $corner name] \
        CORNER [wuxcor::ngspice::corner_lines [dict get $corner name]] NETLIST $netlist \
        SOURCES [join $sources \n] LOADS [join $loads \n] RUNS [join $runs \n]]]
    return [wuxcor::ngspice::prepare $folder $deck]
}

# {c total, parts {cell count c_each}} from an ac_deck run.
proc wuxcor::bench::ac_read {folder groups} {
    variable ac_levels
    set names {}
    for {set index 1} {$index <= [llength $groups]} {incr index} {
        for {set level 0} {$level <= $ac_levels} {incr level} {
            lappend names cac_${index}_$level
        }
    }
    set values [wuxcor::ngspice::results $folder $names]
    set total 0
    set parts {}
    set index 0
    foreach group $groups {
        incr index
        set sum 0
        for {set level 0} {$level <= $ac_levels} {incr level} {
            set weight [expr {$level == 0 || $level == $ac_levels ? 0.5 : 1.0}]
            set sum [expr {$sum + $weight * [dict get $values cac_${index}_$level]}]
        }
        set each [expr {$sum / $ac_levels}]
        set total [expr {$total + [lindex $group 2] * $each}]
        lappend parts [dict create cell [lindex $group 0] count [lindex $group 2] c_each $each]
    }
    return [dict create c $total parts $parts]
}

# ------------------------------------------------------------------------
# m= check
# ------------------------------------------------------------------------

# Per transistor model in the stages' cells, the device with the largest m=.
proc wuxcor::bench::mult_devices {netlist stages} {
    set names {}
    foreach stage $stages {
        lappend names [dict get $stage stage_cell] [dict get $stage clock cell]
    }
    set found [dict create]
    foreach name [wuxcor::spice::closure $netlist $names] {
        foreach element [dict get [wuxcor::spice::cell $netlist $name] elements] {
            if {[dict get $element kind] ne "fet"} {
                continue
            }
            set count [wuxcor::spice::multiplier $element]
            set model [string tolower [dict get $element model]]
            if {$count > 1 && (![dict exists $found $model] || [dict get $found $model m] < $count)} {
                set params [lsearch -all -inline -not -regexp [dict get $element params] {^[mM]=}]
                set size [dict create w ? l ?]
                foreach param $params {
                    if {[regexp -nocase {^([wl])=(.*)$} $param -> key value]} {
                        dict set size [string tolower $key] $value
                    }
                }
                dict set found $model [dict merge $size [dict create model [dict get $element model] m $count \
                                                          params $params source "$name [dict get $element name]"]]
            }
        }
    }
    return [dict values $found]
}

proc wuxcor::bench::mult_deck {folder corner devices} {
    set lines {}
    set runs {}
    set index 0
    foreach device $devices {
        incr index
        set model [dict get $device model]
        set params [dict get $device params]
        # on: an nfet with gate and drain at vdd over a grounded source, a pfet the mirror
        if {[string match -nocase *pfet* $model]} {
            set gate 0
            set rail vdd
            set drain_level 0
        } else {
            set gate vdd
            set rail 0
            set drain_level 'vdd'
        }
        lappend lines "* [dict get $device source]: m=[dict get $device m]"
        lappend lines "vmult_$index dmult_$index 0 $drain_level"
        lappend lines [join [list xmult_$index dmult_$index $gate $rail $rail $model m=[dict get $device m] {*}$params]]
        lappend lines "vcopies_$index dcopies_$index 0 $drain_level"
        for {set copy 1} {$copy <= [dict get $device m]} {incr copy} {
            lappend lines [join [list xcopy_${index}_$copy dcopies_$index $gate $rail $rail $model {*}$params]]
        }
        lappend runs "let mult_$index = i(vmult_$index)" "let copies_$index = i(vcopies_$index)" \
            "print mult_$index copies_$index"
    }
    set deck [wuxcor::ngspice::render bench_mult.sp [dict create TITLE "m= against copies" \
        CORNER_NAME [dict get $corner name] CORNER [wuxcor::ngspice::corner_lines [dict get $corner name]] \
        DEVICES [join $lines \n] RUNS [join $runs \n]]]
    return [wuxcor::ngspice::prepare $folder $deck]
}

# Ratio of the m=N device's current to that of N copies; expand is 1 when any differs.
proc wuxcor::bench::mult_read {folder devices} {
    variable mult_tolerance
    set names {}
    for {set index 1} {$index <= [llength $devices]} {incr index} {
        lappend names mult_$index copies_$index
    }
    set values [wuxcor::ngspice::results $folder $names]
    set expand 0
    set checked {}
    set index 0
    foreach device $devices {
        incr index
        set copies [dict get $values copies_$index]
        if {$copies == 0} {
            error "$folder: the copies of [dict get $device model] carry no current"
        }
        set ratio [expr {[dict get $values mult_$index] / $copies}]
        if {abs($ratio - 1) > $mult_tolerance} {
            set expand 1
        }
        lappend checked [dict merge $device [dict create ratio $ratio]]
    }
    return [dict create devices $checked expand $expand]
}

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
