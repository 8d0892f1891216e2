# ------------------------------------------------------------------------
# correlate.tcl   launch path timed with measured Miller factors
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
wuxcor_require {hd_lib stage_lib verilog design early_spef late_spef early_factor late_factor
                period clock_slew input_slew edge stage_pin routed_drivers}

# ------------------------------------------------------------------------
# Design and constraints
# ------------------------------------------------------------------------

wuxcor_read_design

# The clock is ideal, so its slew at the flops is the clock transition, as in the ngspice ramp
create_clock -name clk -period $::env(WUXCOR_PERIOD) [get_ports clk]
set_clock_transition $::env(WUXCOR_CLOCK_SLEW) [get_clocks clk]
set_input_delay 0 -clock clk [get_ports {launch_d aggressor_in}]
set_input_transition $::env(WUXCOR_INPUT_SLEW) [get_ports {launch_d aggressor_in}]

# ------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------

# Each bound reads every net under its own name. A folded file carries its factor in the
# ground capacitance already and is read without one, because OpenSTA refuses a negative
# factor.
foreach bound {early late} {
    set factor $::env(WUXCOR_[string toupper $bound]_FACTOR)
    foreach path $::env(WUXCOR_[string toupper $bound]_SPEF) {
        if {$factor eq "folded"} {
            read_spef -name $bound $path
        } else {
            read_spef -name $bound -keep_capacitive_coupling -coupling_reduction_factor $factor $path
        }
    }
}
wuxcor_bind_and_check

# ------------------------------------------------------------------------
# Paths through the stage pin
# ------------------------------------------------------------------------

set through [get_pins $::env(WUXCOR_STAGE_PIN)]
foreach kind {max min} {
    puts "correlate path $kind"
    report_checks -path_delay $kind -$::env(WUXCOR_EDGE)_through $through -scenes routed \
        -format full -fields {input_pin slew} -digits 5
}
puts "correlate done"
exit
