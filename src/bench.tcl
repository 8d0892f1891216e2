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
        {curves "" text "noise immunity curve file (wuxcor immunity) whose curves go into the stage Liberty; '' none"} \
        {sample 0 bool "0 or 1; 1 characterises the first, a middle and the last index of every table axis"}]]
    # the curve file is read before any run folder is touched
    set curves {}
    if {[dict get $options curves] ne ""} {
        set curves [wuxcor::immunity::read_curves [dict get $options curves]]
    }
    set chosen [lsearch -all -inline -not -exact [dict get $options characterize] ""]
    if {$chosen eq "*"} {
        set chosen [dict get $options pins]
    }
    foreach pin $chosen {
        if {$pin ni [dict get $options pins]} {
            error "pin '$pin' to characterise is not among the pins ([join [dict get $options pins] {, }])"
        }
    }
    foreach key [dict keys $curves] {
        if {[lindex $key 0] ni $chosen} {
            error "[dict get $options curves]: curve of [lindex $key 0] held [lindex $key 1], a pin not characterised here ([join $chosen {, }])"
        }
    }
    set result [run $options]
    foreach line [summary $result] {
        puts $line
    }
    if {![llength $chosen]} {
        return $result
    }

    # stage Liberty: one cell per distinct stage of the pins asked for, each answering for
    # every pin of the run that reaches it; its curves are those of the pin that names it
    set macro [dict get $result macro]
    set corner [dict get $result corner]
    set stages [dict create]
    foreach pin $chosen {
        set stage [dict get $result stages $pin]
        dict set stages [dict get $stage cell] [dict get $stage file]
    }
    set answering [dict create]
    dict for {pin stage} [dict get $result stages] {
        if {[dict exists $stages [dict get $stage cell]]} {
            dict lappend answering [dict get $stage cell] $pin
        }
    }
    foreach key [dict keys $curves] {
        lassign $key pin polarity
        set cell [dict get $result stages $pin cell]
        set first [lindex [dict get $answering $cell] 0]
        if {$pin ne $first} {
            error "[dict get $options curves]: curve of $pin held $polarity, whose stage is the cell of $first;\
                   the curve of that cell goes under $first"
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
    if {[dict get $options sample]} {
        append command " -sample 1"
    }
    if {[dict get $options curves] ne ""} {
        append command " -curves [file tail [dict get $options curves]]"
    }
    wuxcor::characterize::stage_library $stages $corner [dict get $options work] $lib \
        wuxcor_${macro}_pins_$corner $command [dict get $options jobs] $curves $answering [dict get $options sample]
    set table [pin_table_file [file dirname $lib] $macro]
    set pair [write_temp $table [pin_table_text $macro $corner [dict filter [dict get $result stages] script {pin stage} {
        dict exists $stages [dict get $stage cell]
    }] {}]]
    replace {*}$pair
    puts "wrote $lib ([dict size $stages] stage cells at $corner) and $table"
    dict set result lib $lib
    dict set result lib_pins $table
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
    # the earlier pin table is read before any run folder is touched
    set stage_folder [file join [dict get $options out] [dict get $corner name]]
    set earlier {}
    if {[file exists [pin_table_file $stage_folder $macro]]} {
        set earlier [read_pin_table [pin_table_file $stage_folder $macro]]
    }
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

    # written files, under temporary names first; a pin whose stage is the same circuit as
    # an earlier pin's shares that pin's cell and file
    set written {}
    set devices [dict create]
    set pairs [dict create]
    dict for {pin stage} $stages {
        set cell [stage_cell_name $macro $pin]
        set lump [dict get $runs [dict get $stage run]]
        dict set stage lump $lump
        set text [stage_text $netlist $macro [dict merge $stage [dict create cell $cell]] [dict get $corner name] \
                      [dict get $mult expand] [dict get $lump final]]
        set pair [write_temp [file join $stage_folder $cell.sp] $text]
        dict set devices $pin [wuxcor::circuit::flatten [wuxcor::spice::parse [lindex $pair 0]] $cell]
        dict set pairs $pin $pair
        dict set stages $pin $stage
    }
    dict for {pin cell} [share_cells $macro $devices] {
        if {$cell eq [stage_cell_name $macro $pin]} {
            lappend written [dict get $pairs $pin]
        } else {
            file delete [lindex [dict get $pairs $pin] 0]
        }
        dict set stages $pin cell $cell
        dict set stages $pin file [file join $stage_folder $cell.sp]
    }
    set table [pin_table_text $macro [dict get $corner name] $stages \
                   [pin_table_merged $earlier $stages $stage_folder]]
    lappend written [write_temp [pin_table_file $stage_folder $macro] $table]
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

    # a shared pin's own file from an earlier run would be read in place of its cell's
    dict for {pin stage} $stages {
        set own [file join $stage_folder [stage_cell_name $macro $pin].sp]
        if {[dict get $stage file] ne $own} {
            file delete $own
        }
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
                mult $mult verilog $verilog spice $spice routed $routed victim $victim \
                pin_table [pin_table_file $stage_folder $macro]]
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
        set cell [dict get $stage cell]
        if {$cell eq [stage_cell_name [dict get $result macro] $pin]} {
            lappend lines [format "%-9s wrote %s" "" [dict get $stage file]]
        } else {
            lappend lines [format "%-9s same circuit as an earlier pin: shares %s (%s)" "" $cell [dict get $stage file]]
        }
    }
    set mult [dict get $result mult]
    foreach device [dict get $mult devices] {
        lappend lines [format "m=%d on %s (w=%s l=%s): %.6f times the current of %d copies; %s" \
            [dict get $device m] [dict get $device model] [dict get $device w] [dict get $device l] \
            [dict get $device ratio] [dict get $device m] \
            [expr {[dict get $mult expand] ? "multipliers expanded into copies" : "m= kept as the kit writes it"}]]
    }
    lappend lines "pin table: wrote [dict get $result pin_table]"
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
# Pin table
# ------------------------------------------------------------------------

# Cell of each pin, given the flat devices of each pin's stage in pin order: a stage that
# is the same circuit as an earlier pin's takes that pin's cell, any other is named after
# its own pin.
proc wuxcor::bench::share_cells {macro devices} {
    set cells [dict create]
    set distinct [dict create]
    dict for {pin flat} $devices {
        set cell [stage_cell_name $macro $pin]
        dict for {other first} $distinct {
            if {[wuxcor::circuit::same $flat $first]} {
                set cell $other
                break
            }
        }
        if {![dict exists $distinct $cell]} {
            dict set distinct $cell $flat
        }
        dict set cells $pin $cell
    }
    return $cells
}

proc wuxcor::bench::pin_table_file {folder macro} {
    return [file join $folder $macro.pins]
}

# Rows {pin cell} of an earlier table that this run leaves standing: pins it did not cut,
# whose cell it did not write and whose stage file is still there.
proc wuxcor::bench::pin_table_merged {earlier stages folder} {
    set cells [lsort -unique [lmap {pin stage} $stages {dict get $stage cell}]]
    set kept {}
    dict for {pin cell} $earlier {
        if {![dict exists $stages $pin] && $cell ni $cells && [file readable [file join $folder $cell.sp]]} {
            lappend kept $pin $cell
        }
    }
    return $kept
}

proc wuxcor::bench::pin_table_lines {stages {earlier {}}} {
    set rows [list {*}[lmap {pin stage} $stages {list $pin [dict get $stage cell]}] \
                  {*}[lmap {pin cell} $earlier {list $pin $cell}]]
    set width [tcl::mathfunc::max 9 {*}[lmap row $rows {string length [lindex $row 0]}]]
    set lines [list [format "%-*s  %s" [expr {$width - 2}] pin cell]]
    foreach row $rows {
        lappend lines [format "%-*s  %s" $width {*}$row]
    }
    return $lines
}

proc wuxcor::bench::pin_table_text {macro corner stages earlier} {
    set rows [pin_table_lines $stages $earlier]
    set lines [list "# Stage cell of every input pin of $macro at $corner, written by wuxcor bench" \
                   "# (src/bench.tcl); pins whose cut stages are the same circuit share one cell." \
                   "# [lindex $rows 0]" {*}[lrange $rows 1 end]]
    return [join $lines \n]
}

# Pin to cell, in the table's order; a missing file or an unparsed line fails.
proc wuxcor::bench::read_pin_table {path} {
    if {![file readable $path]} {
        error "pin table not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+_stage)$} [string trim $line] -> pin cell]} {
            error "$path:$number: unparsed line: $line"
        }
        if {[dict exists $table $pin]} {
            error "$path:$number: pin $pin appears twice"
        }
        dict set table $pin $cell
    }
    if {![dict size $table]} {
        error "$path: no pin"
    }
    return $table
}

# The stage of a pin that bench has cut: {cell file}, from the pin table of the corner.
proc wuxcor::bench::stage_of {stages corner macro pin} {
    set folder [file join $stages $corner]
    set path [pin_table_file $folder $macro]
    if {![file exists $path]} {
        error "$path not found (run wuxcor bench -corner $corner first)"
    }
    set table [read_pin_table $path]
    if {![dict exists $table $pin]} {
        error "$path has no stage of pin $pin (its pins: [join [dict keys $table] {, }]); run wuxcor bench\
               -pins '[join [list {*}[dict keys $table] $pin]]' -corner $corner"
    }
    set file [file join $folder [dict get $table $pin].sp]
    if {![file readable $file]} {
        error "$file not found (run wuxcor bench -corner $corner first)"
    }
    return [dict create cell [dict get $table $pin] file $file]
}

# The stage of a pin as a command takes it: {cell file}, from the stage file given (-stage)
# or else from the pin table of the corner.
proc wuxcor::bench::pin_stage {stages corner macro pin given} {
    if {$given eq ""} {
        return [stage_of $stages $corner $macro $pin]
    }
    if {![file readable $given]} {
        error "stage netlist not found: $given"
    }
    return [dict create cell [stage_in_file $given] file $given]
}

# The stage subcircuit of a stage file, or of a file that includes it: the one whose ports
# are D CLK Q VDD VSS PROBE.
proc wuxcor::bench::stage_in_file {file} {
    set found {}
    foreach {- name} [regexp -all -inline -line -nocase \
                          {^\s*\.subckt\s+(\S+)\s+D\s+CLK\s+Q\s+VDD\s+VSS\s+PROBE\s*$} [wuxcor::spice::expanded_text $file]] {
        lappend found $name
    }
    if {[llength $found] != 1} {
        error "$file holds [llength $found] subcircuits with ports D CLK Q VDD VSS PROBE, one expected"
    }
    return [lindex $found 0]
}

# Pins of each cell in table order, and the pin that names each cell.
proc wuxcor::bench::cell_pins {table} {
    set pins [dict create]
    dict for {pin cell} $table {
        dict lappend pins $cell $pin
    }
    return $pins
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
