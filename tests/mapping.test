# ------------------------------------------------------------------------
# mapping.test   Yosys maps a small design onto the written library
# ------------------------------------------------------------------------

namespace import ::tcltest::*

set design [wuxcor::path tests cases select_logic.v]
set work [wuxcor::path build tests mapping]

test map-select-logic {select_logic maps onto library cells only} -body {
    set counts [wuxcor::mapping::map $::env(WUXCOR_SAMPLE) $design select_logic [file join $work good]]
    expr {[dict size $counts] > 0}
} -result 1

test map-foreign-cell {a cell type outside the library is named} -body {
    wuxcor::mapping::foreign {sky130_fd_sc_hd__inv_1 2 {$_AND_} 1} {sky130_fd_sc_hd__inv_1}
} -result {{$_AND_}}

test map-no-foreign {library cells alone leave nothing over} -body {
    wuxcor::mapping::foreign {sky130_fd_sc_hd__inv_1 2} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2}
} -result {}

test map-missing-library {a missing library is refused} -body {
    wuxcor::mapping::map [file join $work no_such.lib] $design select_logic [file join $work missing]
} -returnCodes error -match glob -result {mapping input not found: *no_such.lib}

test map-garbled-library {a library cut short is refused} -body {
    set channel [open $::env(WUXCOR_SAMPLE)]
    set text [read $channel 4000]
    close $channel
    file mkdir $work
    set cut [file join $work cut.lib]
    set channel [open $cut w]
    puts $channel $text
    close $channel
    wuxcor::mapping::map $cut $design select_logic [file join $work cut]
} -returnCodes error -match glob -result {*cut.lib: *}

test map-missing-module {a netlist without the top module is refused} -body {
    wuxcor::mapping::cell_counts {modules {other {cells {}}}} select_logic
} -returnCodes error -result {the mapped netlist has no module select_logic}

test map-select-register {select_register maps its registers onto the library's flip-flop} -body {
    set counts [wuxcor::mapping::map $::env(WUXCOR_SAMPLE) [wuxcor::path tests cases select_register.v] \
                    select_register [file join $work register]]
    dict get $counts sky130_fd_sc_hd__dfxtp_1
} -result 4
