# ------------------------------------------------------------------------
# bench.test   stage cut rule, the cut stages of the SRAM macro and the launch path
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::bench {
    variable macro sky130_sram_1kbyte_1rw1r_32x256_8
    variable root [wuxcor::path build tests bench]
    variable outcome {}
    variable checked {}

    proc case {name} {
        return [wuxcor::spice::read [wuxcor::path tests cases $name]]
    }

    # Stage cut of one pin of the small case netlist, with its clock when asked.
    proc toy {pin {file stage_cut.sp} {clock 0}} {
        set netlist [case $file]
        set supplies [wuxcor::bench::supplies $netlist toy_macro]
        set stage [wuxcor::bench::cut $netlist toy_macro $pin $supplies]
        if {$clock} {
            dict set stage clock [wuxcor::bench::clock_of $netlist toy_macro $stage $supplies]
        }
        return $stage
    }

    proc options {args} {
        variable root
        return [list -corner tt -work $root/work -out $root/stages -path $root/path -jobs 4 -characterize {} {*}$args]
    }

    # The bench command on the default pins, run once; a failure fails every test that needs it.
    proc result {} {
        variable outcome
        if {![llength $outcome]} {
            set code [catch {wuxcor::bench::command [options -pins {din0[3] addr0[2] csb0}]} value]
            set outcome [list $code $value]
        }
        lassign $outcome code value
        if {$code} {
            error "bench run failed: $value"
        }
        return $value
    }

    proc stage {pin} {
        return [dict get [result] stages $pin]
    }

    proc text_of {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # Logic runs of two stages and the launch path, and the small-signal clock load, once.
    proc checks {} {
        variable root
        variable checked
        if {![llength $checked]} {
            set code [catch {
                set result [result]
                set folder $root/checks
                set din [stage din0\[3\]]
                set csb [stage csb0]
                set groups [wuxcor::bench::load_groups [dict get $din clock loads]]
                set runs [dict create \
                    din [wuxcor::bench::stage_check_deck $folder/stage_din tt [dict get $din file] [dict get $din cell]] \
                    csb [wuxcor::bench::stage_check_deck $folder/stage_csb tt [dict get $csb file] [dict get $csb cell]] \
                    path [wuxcor::bench::path_check_deck $folder/path tt [dict get $result spice]] \
                    ac [wuxcor::bench::ac_deck $folder/ac [dict get $result netlist] [wuxcor::kit::corner tt] $groups]]
                wuxcor::ngspice::run_all [dict values $runs] $folder/checks.jobs 4
                set stage_names {q_first q_held_low q_high q_held_high q_low}
                dict create \
                    din [wuxcor::ngspice::results [dict get $runs din] $stage_names] \
                    csb [wuxcor::ngspice::results [dict get $runs csb] $stage_names] \
                    path [wuxcor::ngspice::results [dict get $runs path] {victim_low q_low victim_high q_high aggressor_high}] \
                    ac [wuxcor::bench::ac_read [dict get $runs ac] $groups]
            } value]
            set checked [list $code $value]
        }
        lassign $checked code value
        if {$code} {
            error "check runs failed: $value"
        }
        return $value
    }

    # Logic level of a voltage at vdd 1.8: 0 or 1 within 10 % of a rail, else the voltage.
    proc level {volts} {
        if {$volts < 0.18} {
            return 0
        }
        if {$volts > 1.62} {
            return 1
        }
        return $volts
    }
}

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

test read-continuation {continued .SUBCKT line, either case of .subckt, comments skipped} -body {
    set netlist [::test::bench::case stage_cut.sp]
    list [join [dict get [wuxcor::spice::cell $netlist toy_macro] port_names]] \
         [dict get [wuxcor::spice::cell $netlist clk_driver] port_names] \
         [wuxcor::spice::ports [wuxcor::path tests cases stage_cut.sp] flop]
} -result {{din[0] din[1] en sel nc clk dout[0] dout[1] en_q vdd gnd} {A Z vdd gnd} {D Q CLK VDD GND}}

test read-transistor {a kit transistor is read drain gate source body, continued parameters kept} -body {
    set element [wuxcor::spice::element [::test::bench::case stage_cut.sp] \
                     [wuxcor::spice::cell [::test::bench::case stage_cut.sp] flop] X5]
    list [dict get $element kind] [dict get $element terminals] [dict get $element params]
} -result {fet {d q g s s gnd b gnd} {W=1 L=0.15}}

test read-garbled {a port after the parameters of a .SUBCKT line names file and line} -body {
    ::test::bench::case stage_cut_garbled.sp
} -returnCodes error -match glob -result {*tests/cases/stage_cut_garbled.sp:9: garbled subcircuit line: port 'VDD' of flop follows its parameters}

test read-no-name {a .subckt line without a name names file and line} -body {
    ::test::bench::case stage_cut_noname.sp
} -returnCodes error -match glob -result {*tests/cases/stage_cut_noname.sp:5: garbled subcircuit line: no subcircuit name after .subckt}

# ------------------------------------------------------------------------
# Cut rule on the small netlist
# ------------------------------------------------------------------------

test cut-bus-pin {a bus pin two levels down reaches the two D gates of one flop} -body {
    set stage [::test::bench::toy din\[1\]]
    list [dict get $stage owner_path] [dict get $stage owner_cell] [dict get $stage gates] \
         [dict get $stage stage_path] [dict get $stage roles]
} -result {{Xregs Xr1} flop {X1 X2} {Xregs Xr1} {d D q Q clk CLK vdd VDD gnd VSS}}

test cut-wrapper {the flop's wrapper with its output inverters is kept, its Q is the stage output} -body {
    set stage [::test::bench::toy en]
    list [dict get $stage owner_path] [dict get $stage stage_path] [dict get $stage stage_cell] \
         [dict get $stage q_port] [dict get $stage roles]
} -result {{Xctrl Xen Xff} {Xctrl Xen} flop_buf Q {d D q Q qb n_qb clk CLK vdd VDD gnd VSS}}

test cut-two-cells {a pin whose gates lie in two cells is refused, naming both} -body {
    ::test::bench::toy sel
} -returnCodes error -result {pin sel of toy_macro reaches transistor gates in 2 cells (Xsel_a (inv), Xsel_b (inv)); a stage is cut for a pin whose gates lie in one flop}

test cut-no-gate {a pin that reaches no transistor gate is refused} -body {
    ::test::bench::toy nc
} -returnCodes error -result {pin nc of toy_macro reaches no transistor gate (it reaches only R1 (other))}

test cut-clock {clock buffer, flop count and the other loads of the small netlist} -body {
    set clock [dict get [::test::bench::toy din\[1\] stage_cut.sp 1] clock]
    list [dict get $clock pin] [dict get $clock path] [dict get $clock cell] [dict get $clock net] \
         [dict get $clock flops] [lmap load [dict get $clock loads] {join [dict get $load path] .}]
} -result {clk {Xctrl Xbuf} clk_driver clk_buf 3 {Xctrl.Xen.Xff Xctrl.Xclk_bar Xregs.Xr0}}

test cut-clock-wrapper {the loads of a wrapped stage leave out the whole wrapper} -body {
    set clock [dict get [::test::bench::toy en stage_cut.sp 1] clock]
    lmap load [dict get $clock loads] {join [dict get $load path] .}
} -result {Xctrl.Xclk_bar Xregs.Xr0 Xregs.Xr1}

test cut-no-buffer {a flop clocked straight from the macro pin has no clock buffer} -body {
    ::test::bench::toy din stage_cut_noclock.sp 1
} -returnCodes error -match glob -result {*stage_cut_noclock.sp: the clock of Xr0 is the macro pin clk itself; the expected clock buffer from a clock pin is missing}

# ------------------------------------------------------------------------
# Bad input to the command
# ------------------------------------------------------------------------

test macro-unknown {an unknown macro is refused with the macros of the kit listed} -body {
    wuxcor::bench::command [::test::bench::options -macro nokit_sram]
} -returnCodes error -match glob -result {unknown macro 'nokit_sram' (valid, from */sky130_sram_macros/spice: *sky130_sram_1kbyte_1rw1r_32x256_8*)}

test pin-unknown {an unknown pin is refused with the input pins listed as ranges; earlier stages stay} -body {
    ::test::bench::result
    set file [dict get [::test::bench::stage din0\[3\]] file]
    set before [::test::bench::text_of $file]
    set code [catch {wuxcor::bench::command [::test::bench::options -pins {din0[3] din0[32]}]} message]
    list $code $message [expr {[::test::bench::text_of $file] eq $before}]
} -result {1 {unknown pin 'din0[32]' of sky130_sram_1kbyte_1rw1r_32x256_8 (valid inputs: din0[0] to din0[31], addr0[0] to addr0[7], addr1[0] to addr1[7], csb0, csb1, web0, clk0, clk1, wmask0[0] to wmask0[3])} 1}

test load-no-value {a clock-load run that printed no value stops with its run folder} -body {
    set folder [wuxcor::path build tests bench no_value]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder ngspice.log] w]
    puts $channel "qrise               =  -1.03508e-12 from=  2.10000e-09 to=  3.10000e-09"
    close $channel
    wuxcor::bench::load_read $folder 1.8
} -returnCodes error -match glob -result {*/build/tests/bench/no_value/ngspice.log: no value printed for qfall}

# ------------------------------------------------------------------------
# The real macro
# ------------------------------------------------------------------------

test macro-din0 {din0[3] reaches the D gates of one openram_dff in data_dff} -body {
    set stage [::test::bench::stage din0\[3\]]
    list [dict get $stage owner_path] [dict get $stage owner_cell] [dict get $stage gates] [dict get $stage stage_path]
} -result {{Xdata_dff0 Xdff_r0_c3} sky130_fd_bd_sram__openram_dff {X1009 X1010} {Xdata_dff0 Xdff_r0_c3}}

test macro-addr0 {addr0[2] reaches one openram_dff in row_addr_dff} -body {
    set stage [::test::bench::stage addr0\[2\]]
    list [dict get $stage owner_path] [dict get $stage owner_cell]
} -result {{Xrow_address0 Xdff_r1_c0} sky130_fd_bd_sram__openram_dff}

test macro-csb0 {csb0 reaches dff_buf_0 in the control logic, kept whole} -body {
    set stage [::test::bench::stage csb0]
    list [dict get $stage owner_path] [dict get $stage stage_path] [dict get $stage stage_cell] [dict get $stage q_port]
} -result {{Xcontrol0 Xctrl_dffs Xdff_r0_c0 Xdff_buf_dff} {Xcontrol0 Xctrl_dffs Xdff_r0_c0} dff_buf_0 Q}

test macro-clock {pdriver_1 drives clk_buf0 from clk0; 46 flops on it, 47 other gate cells lumped} -body {
    set clock [dict get [::test::bench::stage din0\[3\]] clock]
    list [dict get $clock pin] [dict get $clock path] [dict get $clock cell] [dict get $clock net] \
         [dict get $clock flops] [llength [dict get $clock loads]] \
         [lmap group [wuxcor::bench::load_groups [dict get $clock loads]] {list [lindex $group 0] [lindex $group 2]}]
} -result {clk0 {Xcontrol0 Xclkbuf} pdriver_1 clk_buf0 46 47 {{sky130_fd_bd_sram__openram_dff 45} {pinv_0 1} {pnand2_0 1}}}

test macro-one-run {the three stages share one clock-load run and one value} -body {
    set runs [lsort -unique [lmap pin {din0[3] addr0[2] csb0} {dict get [::test::bench::stage $pin] lump final}]]
    set values [lsort -unique [lmap pin {din0[3] addr0[2] csb0} {dict get [::test::bench::stage $pin] lump c}]]
    list [llength $runs] [llength $values] [expr {[lindex $values 0] > 0}]
} -result {1 1 1}

test macro-shared {din0[3] and addr0[2] reach the same circuit and share its cell; csb0 keeps its own} -body {
    set macro $::test::bench::macro
    list [string map [list ${macro}__ ""] [lmap pin {din0[3] addr0[2] csb0} {dict get [::test::bench::stage $pin] cell}]] \
         [lsort [lmap path [glob -directory $::test::bench::root/stages/tt *] {file tail $path}]]
} -result {{din0_3__stage din0_3__stage csb0_stage} {sky130_sram_1kbyte_1rw1r_32x256_8.pins sky130_sram_1kbyte_1rw1r_32x256_8__csb0_stage.sp sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage.sp}}

test macro-pin-table {the pin table gives every pin its cell, in the order of the pins} -body {
    set macro $::test::bench::macro
    set table [wuxcor::bench::read_pin_table [dict get [::test::bench::result] pin_table]]
    string map [list ${macro}__ ""] $table
} -result {{din0[3]} din0_3__stage {addr0[2]} din0_3__stage csb0 csb0_stage}

test macro-uncut-first {a pin whose stage cannot be cut is refused before any run folder or file is touched} -body {
    set folder [file join $::test::bench::root uncut]
    file delete -force $folder
    set code [catch {wuxcor::bench::command [list -corner tt -work $folder/work -out $folder/stages -path $folder/path \
                                                 -characterize {} -pins {din0[3] clk0}]} message]
    list $code [string match {*pin clk0 * has no CLK port; only flops are cut as stages} $message] [file exists $folder]
} -result {1 1 0}

test pin-table-garbled-first {a garbled earlier pin table stops bench before any run folder is touched} -body {
    set folder [file join $::test::bench::root table_first]
    file delete -force $folder
    file mkdir $folder/stages/tt
    set channel [open $folder/stages/tt/$::test::bench::macro.pins w]
    puts $channel "din0\[3\]"
    close $channel
    set code [catch {wuxcor::bench::command [list -corner tt -work $folder/work -out $folder/stages -path $folder/path \
                                                 -characterize {} -pins {din0[3]}]} message]
    list $code [string match {*.pins:1: unparsed line: din0\[3\]} $message] [file exists $folder/work]
} -result {1 1 0}

test curves-uncharacterised-first {a curve of a pin not characterised is refused before any run folder or file is touched} -body {
    set folder [file join $::test::bench::root curves_first]
    file delete -force $folder
    set code [catch {wuxcor::bench::command [list -corner tt -work $folder/work -out $folder/stages -path $folder/path \
                                                 -characterize csb0 -lib $folder/stages.lib \
                                                 -curves [wuxcor::path lib pins ${::test::bench::macro}_tt.curves]]} message]
    list $code [string match {*curve of din0\[3\] held low, a pin not characterised here (csb0)} $message] [file exists $folder]
} -result {1 1 0}

test stage-file {the stage file holds the stage subcircuit D CLK Q VDD VSS PROBE and no models} -body {
    set stage [::test::bench::stage din0\[3\]]
    set netlist [wuxcor::spice::read [dict get $stage file]]
    set cell [wuxcor::spice::cell $netlist [dict get $stage cell]]
    set text [::test::bench::text_of [dict get $stage file]]
    set model_lines [regexp -all -line -nocase {^\s*\.(lib|include|inc|model)\M} $text]
    # no m= on a subcircuit of the project's own
    set own_mult {}
    foreach name [dict get $netlist order] {
        foreach element [dict get [wuxcor::spice::cell $netlist $name] elements] {
            if {[dict get $element kind] eq "x" && [lsearch -regexp [dict get $element params] {^[mM]=}] >= 0} {
                lappend own_mult [dict get $element name]
            }
        }
    }
    list [file tail [dict get $stage file]] [dict get $cell port_names] $model_lines $own_mult
} -result {sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage.sp {D CLK Q VDD VSS PROBE} 0 {}}

test stage-probe {PROBE reaches the master latch node a_11_624# of the flop copy, for a wrapped stage too} -body {
    set found {}
    foreach pin {din0[3] csb0} {
        set stage [::test::bench::stage $pin]
        set netlist [wuxcor::spice::read [dict get $stage file]]
        set hits [wuxcor::spice::reach $netlist [dict get $stage cell] probe]
        lappend found [lsort -unique [lmap hit $hits {
            set element [wuxcor::spice::element $netlist [wuxcor::spice::cell $netlist [dict get $hit cell]] [dict get $hit element]]
            string cat [dict get $hit terminal] : [dict get $element terminals [dict get $hit terminal]]
        }]]
    }
    set found
} -result {{d:a_11_624# g:a_11_624# s:a_11_624#} {d:a_11_624# g:a_11_624# s:a_11_624#}}

test stage-file-csb0 {the csb0 stage file is named with the bracket rule and keeps both inverters} -body {
    set stage [::test::bench::stage csb0]
    set netlist [wuxcor::spice::read [dict get $stage file]]
    set wrapper [wuxcor::spice::cell $netlist [dict get $stage cell]__dff_buf_0_probe]
    list [file tail [dict get $stage file]] [lmap element [dict get $wrapper elements] {dict get $element name}]
} -result {sky130_sram_1kbyte_1rw1r_32x256_8__csb0_stage.sp {Xdff_buf_dff Xdff_buf_inv1 Xdff_buf_inv2}}

test mult-applied {ngspice gives an m=40 kit transistor the current of 40 copies} -body {
    set mult [dict get [::test::bench::result] mult]
    list [dict get $mult expand] [lsort [lmap device [dict get $mult devices] {
        list [dict get $device model] [dict get $device m] [expr {abs([dict get $device ratio] - 1) < 1e-4}]
    }]]
} -result {0 {{sky130_fd_pr__nfet_01v8 40 1} {sky130_fd_pr__pfet_01v8 40 1}}}

# ------------------------------------------------------------------------
# Launch path
# ------------------------------------------------------------------------

test path-instances {Verilog and SPICE name the same instances, the victim net ends at the stage's D} -body {
    set result [::test::bench::result]
    set verilog [::test::bench::text_of [dict get $result verilog]]
    set from_verilog [lsort [lmap {- name} [regexp -all -inline -line {^\s*\S+\s+(x\w+)\s*\(} $verilog] {set name}]]
    set netlist [wuxcor::spice::read [dict get $result spice]]
    set path [wuxcor::spice::cell $netlist launch_path]
    set from_spice [lsort [lmap element [dict get $path elements] {dict get $element name}]]
    set stage_line [lindex [regexp -inline -line {^.*xpin_stage.*$} $verilog] 0]
    list [expr {$from_verilog eq $from_spice}] $from_spice [string trim $stage_line] \
         [lrange [dict get [wuxcor::spice::element $netlist $path xpin_stage] node_names] 0 2]
} -result {1 {xaggressor_driver xaggressor_sink xlaunch_ff xpath_buf xpath_mux xpath_nand xpin_stage xvictim_driver} {sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage xpin_stage (.D(victim), .CLK(clk), .Q(q));} {victim clk q}}

test path-ties {side inputs are constants in Verilog and rails in SPICE} -body {
    set result [::test::bench::result]
    set verilog [::test::bench::text_of [dict get $result verilog]]
    set netlist [wuxcor::spice::read [dict get $result spice]]
    set path [wuxcor::spice::cell $netlist launch_path]
    set hd [wuxcor::spice::read [wuxcor::kit::cell_netlist]]
    set pins {}
    foreach {instance cell names} {xpath_mux sky130_fd_sc_hd__mux2_1 {A1 S} xpath_nand sky130_fd_sc_hd__nand3_2 {B C}} {
        set ports [dict get [wuxcor::spice::cell $hd $cell] port_names]
        set nodes [dict get [wuxcor::spice::element $netlist $path $instance] node_names]
        foreach name $names {
            lappend pins $name=[lindex $nodes [lsearch -exact $ports $name]]
        }
    }
    list [regexp -all {\.(A1|S)\(1'b0\)} $verilog] [regexp -all {\.(B|C)\(1'b1\)} $verilog] $pins
} -result {2 2 {A1=vss S=vss B=vdd C=vdd}}

test path-routed {the routed path opens the victim and aggressor nets at the route's own ports} -body {
    set result [::test::bench::result]
    set netlist [wuxcor::spice::read [dict get $result routed]]
    set path [wuxcor::spice::cell $netlist launch_path_routed]
    set found {}
    foreach {instance position} {xvictim_driver end xpin_stage 0 xaggressor_driver end xaggressor_sink 0 xaggressor_driver 0} {
        lappend found $instance=[lindex [dict get [wuxcor::spice::element $netlist $path $instance] node_names] $position]
    }
    list [dict get $path port_names] $found [wuxcor::spice::has_cell $netlist [dict get [::test::bench::stage din0\[3\]] cell]]
} -result {{clk launch_d push q victim_in victim_out aggressor_in aggressor_out vdd vss} {xvictim_driver=victim_in xpin_stage=victim_out xaggressor_driver=aggressor_in xaggressor_sink=aggressor_out xaggressor_driver=push} 0}

test path-nodes {each path pin is found at its node of the routed path deck, with its direction} -body {
    set hd [wuxcor::spice::read [wuxcor::kit::cell_netlist]]
    lmap {instance pin} {xlaunch_ff CLK xlaunch_ff Q xpath_nand Y xvictim_driver A xvictim_driver Y xpin_stage D} {
        wuxcor::bench::path_node $hd $instance $pin
    }
} -result {{clk 0} {xpath.launch_q 1} {xpath.nand_y 1} {xpath.nand_y 0} {victim_in 1} {pin 0}}

test path-node-unknown {a pin of an instance the path lacks is refused} -body {
    wuxcor::bench::path_node [wuxcor::spice::read [wuxcor::kit::cell_netlist]] xnowhere A
} -returnCodes error -result {the launch path has no instance xnowhere}

# ------------------------------------------------------------------------
# ngspice checks
# ------------------------------------------------------------------------

test stage-logic-din0 {din0[3] stage: D high before a rising CLK gives Q high after it, D low gives Q low} -body {
    lmap {name volts} [dict get [::test::bench::checks] din] {list $name [::test::bench::level $volts]}
} -result {{q_first 0} {q_held_low 0} {q_high 1} {q_held_high 1} {q_low 0}}

test stage-logic-csb0 {csb0 stage (dff_buf_0 and its inverters) follows D at the rising CLK edge} -body {
    lmap {name volts} [dict get [::test::bench::checks] csb] {list $name [::test::bench::level $volts]}
} -result {{q_first 0} {q_held_low 0} {q_high 1} {q_held_high 1} {q_low 0}}

test path-logic {the launch path carries a launched value over the victim net into the stage} -body {
    lmap {name volts} [dict get [::test::bench::checks] path] {list $name [::test::bench::level $volts]}
} -result {{victim_low 0} {q_low 0} {victim_high 1} {q_high 1} {aggressor_high 1}}

# Second calculation of the lumped clock load: one load of each kind alone, small-signal
# capacitance averaged over the swing, times the count of that kind. The small-signal runs
# miss the charge of the latches flipping inside the flops, about 3 % in a probe; a factor
# of 2 anywhere (count, swing, units) is far outside 5 %.
test clock-load-second {lumped clock capacitance against the small-signal sum of the cells within 5 %} -body {
    set lumped [dict get [::test::bench::stage din0\[3\]] lump c]
    set ac [dict get [::test::bench::checks] ac c]
    set error [expr {($ac - $lumped) / $lumped}]
    if {abs($error) > 0.05} {
        error [format "lumped %.2f fF, small-signal sum %.2f fF: %+.1f %%" \
                   [expr {$lumped * 1e15}] [expr {$ac * 1e15}] [expr {$error * 100}]]
    }
    expr {$lumped > 100e-15 && $lumped < 5e-12}
} -result 1
