# ------------------------------------------------------------------------
# common.tcl   settings, design reading and annotation check
# ------------------------------------------------------------------------

# Every named WUXCOR_ setting must be given.
proc wuxcor_require {names} {
    foreach name $names {
        set key WUXCOR_[string toupper $name]
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            puts "Error: $key is not set"
            exit 1
        }
    }
}

proc wuxcor_read_design {} {
    read_liberty $::env(WUXCOR_HD_LIB)
    read_liberty $::env(WUXCOR_STAGE_LIB)
    read_verilog $::env(WUXCOR_VERILOG)
    link_design $::env(WUXCOR_DESIGN)
}

# Bind the early and late reads to one scene, then fail unless every routed driver is
# annotated under both. With print, each bound's report is written to the log.
proc wuxcor_bind_and_check {{print 0}} {
    define_scene routed -mode [lindex [get_modes *] 0] \
        -liberty [list $::env(WUXCOR_HD_LIB) $::env(WUXCOR_STAGE_LIB)] -spef_min early -spef_max late
    set missing {}
    foreach bound {early late} {
        sta::redirect_string_begin
        report_parasitic_annotation -name $bound -report_unannotated
        set report [sta::redirect_string_end]
        if {$print} {
            puts "annotation under $bound:"
            puts $report
        }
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
}
