# ------------------------------------------------------------------------
# read_spef.tcl   read each routed net's SPEF under both bounds
# ------------------------------------------------------------------------

foreach name {hd_lib stage_lib verilog design spef early_factor late_factor routed_drivers} {
    if {![info exists ::env(WUXCOR_[string toupper $name])] || $::env(WUXCOR_[string toupper $name]) eq ""} {
        puts "Error: WUXCOR_[string toupper $name] is not set"
        exit 1
    }
}

# ------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------

read_liberty $::env(WUXCOR_HD_LIB)
read_liberty $::env(WUXCOR_STAGE_LIB)
read_verilog $::env(WUXCOR_VERILOG)
link_design $::env(WUXCOR_DESIGN)

# ------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------

# Every file is read under a name per bound. Unnamed reads of two per-net files leave
# only the last net annotated, and without -keep_capacitive_coupling the factor is ignored.
set bounds [list early $::env(WUXCOR_EARLY_FACTOR) late $::env(WUXCOR_LATE_FACTOR)]
foreach {bound factor} $bounds {
    foreach path $::env(WUXCOR_SPEF) {
        read_spef -name $bound -keep_capacitive_coupling -coupling_reduction_factor $factor $path
    }
}
define_scene routed -mode [lindex [get_modes *] 0] \
    -liberty [list $::env(WUXCOR_HD_LIB) $::env(WUXCOR_STAGE_LIB)] -spef_min early -spef_max late

# ------------------------------------------------------------------------
# Annotation check
# ------------------------------------------------------------------------

set missing {}
foreach {bound factor} $bounds {
    sta::redirect_string_begin
    report_parasitic_annotation -name $bound -report_unannotated
    set report [sta::redirect_string_end]
    puts "annotation under $bound:"
    puts $report
    foreach driver $::env(WUXCOR_ROUTED_DRIVERS) {
        if {[regexp "(^|\\s)$driver/" $report]} {
            lappend missing "$driver ($bound)"
        }
    }
}
if {[llength $missing]} {
    puts "Error: routed driver(s) not annotated: [join $missing {, }]"
    exit 1
}

foreach driver $::env(WUXCOR_ROUTED_DRIVERS) {
    foreach pin [get_pins -of_objects [get_cells $driver] -filter "direction == output"] {
        report_net -scene routed -digits 6 [get_full_name [get_nets -of_objects $pin]]
    }
}
puts "read_spef annotated: $::env(WUXCOR_ROUTED_DRIVERS)"
exit
