# ------------------------------------------------------------------------
# mux_case.tcl   mux2_1 A0 to X with the side input set by case analysis
# ------------------------------------------------------------------------

foreach name {WUXCOR_HD_LIB WUXCOR_VERILOG WUXCOR_A1} {
    if {![info exists ::env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}
read_liberty $::env(WUXCOR_HD_LIB)
read_verilog $::env(WUXCOR_VERILOG)
link_design mux_case

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports a0]
set_output_delay 0 -clock virtual [get_ports x]
# input slew in ns and load in pF, 0.1 and 0.01 unless given
set slew [expr {[info exists ::env(WUXCOR_SLEW)] ? $::env(WUXCOR_SLEW) : 0.1}]
set load [expr {[info exists ::env(WUXCOR_LOAD)] ? $::env(WUXCOR_LOAD) : 0.01}]
set_input_transition $slew [get_ports a0]
set_load $load [get_ports x]
set_case_analysis 0 [get_ports s]
if {$::env(WUXCOR_A1) ne "none"} {
    set_case_analysis $::env(WUXCOR_A1) [get_ports a1]
}

# output delay 0: the max slack is the period less the arrival, the min slack the arrival
foreach kind {max min} {
    foreach edge {rise fall} {
        set path [find_timing_paths -path_delay $kind -${edge}_to [get_ports x]]
        set slack [get_property $path slack]
        set arrival [expr {$kind eq "max" ? 10.0 - $slack : $slack}]
        puts [format "arrival_%s_%s = %.6f" $kind $edge $arrival]
    }
}
exit
