# ------------------------------------------------------------------------
# mapping.tcl   Yosys mapping onto a written library
# ------------------------------------------------------------------------

package require json

namespace eval wuxcor::mapping {}

# Cell names of a Liberty file.
proc wuxcor::mapping::library_cells {liberty} {
    set library [wuxcor::liberty::read $liberty]
    set names [lmap cell [wuxcor::liberty::subgroups $library cell] {lindex [dict get $cell args] 0}]
    if {![llength $names]} {
        error "$liberty: no cell groups"
    }
    return $names
}

# Instance count by cell type of one module of a Yosys JSON netlist.
proc wuxcor::mapping::cell_counts {netlist top} {
    if {![dict exists $netlist modules $top]} {
        error "the mapped netlist has no module $top"
    }
    set counts [dict create]
    dict for {name cell} [dict get $netlist modules $top cells] {
        dict incr counts [dict get $cell type]
    }
    return $counts
}

# Types of counts that are not cells of the library.
proc wuxcor::mapping::foreign {counts cells} {
    return [lsort [lmap type [dict keys $counts] {expr {$type in $cells ? [continue] : $type}}]]
}

# Synthesise a Verilog design with abc -liberty; returns instance counts by library cell.
proc wuxcor::mapping::map {liberty verilog top folder} {
    wuxcor::ngspice::require yosys
    foreach path [list $liberty $verilog] {
        if {![file readable $path]} {
            error "mapping input not found: $path"
        }
    }
    set cells [library_cells $liberty]
    file delete -force $folder
    file mkdir $folder
    set liberty [file normalize $liberty]
    set json [file join [file normalize $folder] mapped.json]
    set script [join [list \
        "read_liberty -lib $liberty" \
        "read_verilog [file normalize $verilog]" \
        "synth -flatten -top $top" \
        "dfflibmap -liberty $liberty" \
        "abc -liberty $liberty" \
        "opt_clean" \
        "write_json $json"] "; "]
    set log [file join $folder yosys.log]
    # abc hangs where TERM is unset and TMPDIR is long
    set environment {TMPDIR=/tmp TERM=xterm}
    if {[catch {exec env {*}$environment yosys -q -l $log -p $script 2>@1} output]} {
        error "yosys failed mapping $verilog onto $liberty (log $log): [string range $output 0 400]"
    }
    set channel [open $json]
    set netlist [json::json2dict [read $channel]]
    close $channel
    set counts [cell_counts $netlist $top]
    if {![dict size $counts]} {
        error "yosys mapped $top onto no cells"
    }
    set strangers [foreign $counts $cells]
    if {[llength $strangers]} {
        error "mapped $top holds cells that are not in $liberty: [join $strangers {, }]"
    }
    return $counts
}
