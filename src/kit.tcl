# ------------------------------------------------------------------------
# kit.tcl   sky130 kit paths, corners and cell views
# ------------------------------------------------------------------------

namespace eval wuxcor::kit {
    variable library sky130_fd_sc_hd

    # corner  models  vdd   temp  hd header
    variable corners {
        tt {models tt vdd 1.80 temp 25  header tt_025C_1v80}
        ss {models ss vdd 1.60 temp 100 header ss_100C_1v60}
        ff {models ff vdd 1.95 temp -40 header ff_n40C_1v95}
    }

    variable supplies {VGND VNB VPB VPWR}
    variable default_root /opt/pdk
}

# ------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------

# PDK_ROOT names the folder that holds sky130A, /opt/pdk when it is unset.
proc wuxcor::kit::root {} {
    variable default_root
    set folder $default_root
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set folder $::env(PDK_ROOT)
    }
    set root [file join $folder sky130A]
    if {![file isdirectory $root]} {
        error "no sky130A kit under PDK_ROOT ($folder)"
    }
    return $root
}

proc wuxcor::kit::file_of {args} {
    set path [file join [root] {*}$args]
    if {![file exists $path]} {
        error "kit file not found: $path"
    }
    return $path
}

proc wuxcor::kit::models {} {
    return [file_of libs.tech combined sky130.lib.spice]
}

proc wuxcor::kit::cell_netlist {} {
    variable library
    return [file_of libs.ref $library spice $library.spice]
}

proc wuxcor::kit::lef {} {
    variable library
    return [file_of libs.ref $library lef $library.lef]
}

# ------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------

proc wuxcor::kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict merge [dict get $corners $name] [dict create name $name]]
}

proc wuxcor::kit::header_file {name} {
    variable library
    set header [dict get [corner $name] header]
    return [file_of libs.ref $library lib ${library}__$header.lib]
}

# ------------------------------------------------------------------------
# Cell names
# ------------------------------------------------------------------------

proc wuxcor::kit::cell_name {name} {
    variable library
    if {[string match ${library}__* $name]} {
        return $name
    }
    return ${library}__$name
}

# ------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------

# Size and pin directions of one macro, read from the kit's LEF.
proc wuxcor::kit::lef_cell {cell {path ""}} {
    if {$path eq ""} {
        set path [lef]
    }
    set channel [open $path]
    set inside 0
    set pin ""
    set found [dict create pins {}]
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $cell} {
                set inside 1
            }
            continue
        }
        switch -- [lindex $words 0] {
            SIZE {
                if {[llength $words] < 5 || ![string is double -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 3]]} {
                    close $channel
                    error "$path: garbled SIZE line in $cell: $line"
                }
                dict set found width [lindex $words 1]
                dict set found height [lindex $words 3]
            }
            PIN {
                set pin [lindex $words 1]
            }
            DIRECTION {
                if {$pin ne ""} {
                    dict set found pins $pin [string tolower [string trimright [lindex $words 1] ";"]]
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {
                    set pin ""
                } elseif {[lindex $words 1] eq $cell} {
                    break
                }
            }
        }
    }
    close $channel
    if {!$inside} {
        error "$path: no MACRO $cell"
    }
    if {![dict exists $found width]} {
        error "$path: MACRO $cell has no SIZE"
    }
    dict set found area [expr {[dict get $found width] * [dict get $found height]}]
    return $found
}
