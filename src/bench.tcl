# ------------------------------------------------------------------------
# bench.tcl   pin stages cut from an SRAM macro
# ------------------------------------------------------------------------

namespace eval wuxcor::bench {
    variable default_macro sky130_sram_1kbyte_1rw1r_32x256_8
    variable default_pins {din0[3] addr0[2] csb0}

    # Master latch node of each flop cell, brought out as the stage's PROBE port so that the
    # DC sweep finds unity-gain points on an edge-triggered flop (design review R7)
    variable probe_nodes {sky130_fd_bd_sram__openram_dff a_11_624#}

    # Supply nets of a macro, by name
    variable supply_patterns {VDD {vdd* vcc* vpwr vpb} VSS {vss* gnd* vgnd vnb}}
}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

proc wuxcor::bench::command {words} {
    variable default_macro
    variable default_pins
    set options [wuxcor::options $words [list [list macro $default_macro] \
        [list pins $default_pins text "macro input pins whose stages are cut"] \
        {corner tt} {work build/wuxcor} \
        {out build/stages text "folder the stage netlists are written to, by corner"} \
        {path build/bench text "folder the launch-path netlists are written to, by corner"} \
        {victim "" text "pin whose stage ends the launch path; '' takes the first of -pins"} \
        {jobs 0} \
        {lib "" text "stage Liberty file to write; '' writes <work>/lib/pins/<macro>_<corner>.lib"} \
        {characterize * text "pins whose stages are characterised: * every one of -pins, '' none"} \
        {curves "" text "noise immunity curve file (wuxcor immunity) whose curves go into the stage Liberty; '' none"}]]
    # the curve file is read before any run folder is touched
    set curves {}
    if {[dict get $options curves] ne ""} {
        set curves [wuxcor::immunity::read_curves [dict get $options curves]]
    }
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
    set macro_pins [dict create]
    foreach pin $chosen {
        if {![dict exists $result stages $pin]} {
            error "pin '$pin' to characterise is not among the pins ([join [dict get $options pins] {, }])"
        }
        set stage [dict get $result stages $pin]
        dict set stages [dict get $stage cell] [dict get $stage file]
        dict set macro_pins [dict get $stage cell] $pin
    }
    foreach key [dict keys $curves] {
        if {[lindex $key 0] ni $chosen} {
            error "[dict get $options curves]: curve of [lindex $key 0] held [lindex $key 1], a pin not characterised here ([join $chosen {, }])"
        }
    }
    set lib [dict get $options lib]
    if {$lib eq ""} {
        set lib [file join [dict get $options work] lib pins ${macro}_$corner.lib]
    }
    set command "wuxcor bench -macro $macro -pins {[dict get $options pins]} -corner $corner"
    if {[dict get $options characterize] ne "*"} {
        append command " -characterize {$chosen}"
    }
    if {[dict get $options curves] ne ""} {
        append command " -curves [file tail [dict get $options curves]]"
    }
    wuxcor::characterize::stage_library $stages $corner [dict get $options work] $lib \
        wuxcor_${macro}_pins_$corner $command [dict get $options jobs] $curves $macro_pins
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
    set root [wuxcor::lock::step [dict get $options work] [dict get $corner name] bench]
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

# Directions of a macro's pins, from the kit's LEF of the macro.
proc wuxcor::bench::directions {macro} {
    set path [wuxcor::kit::file_of libs.ref sky130_sram_macros lef $macro.lef]
    return [dict get [wuxcor::kit::lef_cell $macro $path] pins]
}

# A pin must be a signal pin of the netlist that the LEF gives as an input.
proc wuxcor::bench::check_pin {netlist top pin supplies directions} {
    set inputs {}
    set kinds [dict create]
    foreach name [pins $netlist $top $supplies] {
        set direction [expr {[dict exists $directions $name] ? [dict get $directions $name] : "missing"}]
        dict set kinds [string tolower $name] $direction
        if {$direction eq "input"} {
            lappend inputs $name
        }
    }
    set key [string tolower $pin]
    if {![dict exists $kinds $key]} {
        error "unknown pin '$pin' of $top (valid inputs: [pin_ranges $inputs])"
    }
    if {[dict get $kinds $key] ne "input"} {
        set kind [dict get $kinds $key]
        set text [expr {$kind eq "missing" ? "has no direction in the LEF" : "is an $kind"}]
        error "pin '$pin' of $top $text, not an input (valid inputs: [pin_ranges $inputs])"
    }
}

# Pins of a macro read from its netlist and LEF, each checked before any run folder is
# touched; returns the netlist's file, the read netlist and its supplies. Every command
# that takes a pin checks it here.
proc wuxcor::bench::check_pins {macro pins} {
    set file [macro_netlist $macro]
    set netlist [wuxcor::spice::read $file]
    if {![wuxcor::spice::has_cell $netlist $macro]} {
        error "$file: no subcircuit $macro"
    }
    set supplies [supplies $netlist $macro]
    set directions [directions $macro]
    foreach pin $pins {
        check_pin $netlist $macro $pin $supplies $directions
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
