# ------------------------------------------------------------------------
# sta.test   OpenSTA links and times the launch path
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::sta {
    variable environment [list \
        WUXCOR_HD_LIB=$::env(WUXCOR_LIB) \
        WUXCOR_STAGE_LIB=[wuxcor::path lib pins sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib] \
        WUXCOR_VERILOG=[wuxcor::path build bench tt launch_path.v]]

    proc run {environment} {
        wuxcor::ngspice::require sta
        if {[catch {exec env {*}$environment sta -no_init -exit [wuxcor::path sta launch_path.tcl] 2>@1} output]} {
            error "sta failed: [string range $output 0 400]"
        }
        return $output
    }
}

test sta-launch-path {OpenSTA times the launch path into the din0[3] stage with no warning} -body {
    set output [::test::sta::run $::test::sta::environment]
    set complaints [regexp -all -line -inline {^.*(Warning|Error).*$} $output]
    list [llength $complaints] [regexp {Endpoint: xpin_stage} $output] [regexp {xvictim_driver/Y} $output]
} -result {0 1 1}

test sta-missing-netlist {a missing netlist makes OpenSTA complain} -body {
    set environment [lreplace $::test::sta::environment 2 2 WUXCOR_VERILOG=[wuxcor::path build no_such.v]]
    set output [catch {::test::sta::run $environment} message]
    expr {$output || [regexp {Error|Warning} $message]}
} -result 1
