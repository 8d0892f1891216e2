# ------------------------------------------------------------------------
# launch_path.tcl   link and time the launch path netlist
# ------------------------------------------------------------------------

foreach name {hd_lib stage_lib verilog} {
    if {![info exists ::env(WUXCOR_[string toupper $name])]} {
        puts "Error: WUXCOR_[string toupper $name] is not set"
        exit 1
    }
}
read_liberty $::env(WUXCOR_HD_LIB)
read_liberty $::env(WUXCOR_STAGE_LIB)
read_verilog $::env(WUXCOR_VERILOG)
link_design launch_path

create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {launch_d aggressor_in}]
set_input_transition 0.05 [all_inputs]

report_checks -path_delay max -format full -digits 4
report_checks -path_delay min -format full -digits 4
exit
