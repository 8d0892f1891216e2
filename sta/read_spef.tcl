# ------------------------------------------------------------------------
# read_spef.tcl   read each routed net's SPEF under both bounds
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
wuxcor_require {hd_lib stage_lib verilog design spef early_factor late_factor routed_drivers}

# ------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------

wuxcor_read_design

# ------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------

# Every file is read under a name per bound. In OpenSTA 3.1.0, two reads with -max and
# no -name left only the last file's net annotated, and reads with neither flag annotated
# both nets. Without -keep_capacitive_coupling, -coupling_reduction_factor had no effect.
set bounds [list early $::env(WUXCOR_EARLY_FACTOR) late $::env(WUXCOR_LATE_FACTOR)]
foreach {bound factor} $bounds {
    foreach path $::env(WUXCOR_SPEF) {
        read_spef -name $bound -keep_capacitive_coupling -coupling_reduction_factor $factor $path
    }
}
wuxcor_bind_and_check 1

foreach driver $::env(WUXCOR_ROUTED_DRIVERS) {
    foreach pin [get_pins -of_objects [get_cells $driver] -filter "direction == output"] {
        report_net -scene routed -digits 6 [get_full_name [get_nets -of_objects $pin]]
    }
}
puts "read_spef annotated: $::env(WUXCOR_ROUTED_DRIVERS)"
exit
