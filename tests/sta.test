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
            error "sta failed: [string range $output end-400 end]"
        }
        return $output
    }
}

test sta-launch-path {OpenSTA times the launch path into the din0[3] stage with no warning} -body {
    set output [::test::sta::run $::test::sta::environment]
    set complaints [regexp -all -line -inline {^.*(Warning|Error).*$} $output]
    list [llength $complaints] [regexp {Endpoint: xpin_stage} $output] [regexp {xvictim_driver/Y} $output]
} -result {0 1 1}

test sta-missing-netlist {a missing netlist stops OpenSTA with its own complaint} -body {
    set environment [lreplace $::test::sta::environment 2 2 WUXCOR_VERILOG=[wuxcor::path build no_such.v]]
    ::test::sta::run $environment
} -returnCodes error -match glob \
  -result "sta failed: *\nError: cannot read file [wuxcor::path build no_such.v].\nchild process exited abnormally"

# auto_execok keeps what it found, so its entry for sta is cleared on both sides of the test
test sta-not-on-path {a PATH without sta stops the run before OpenSTA is started} -setup {
    set saved_path $::env(PATH)
    set empty [wuxcor::path build tests sta no_tools]
    file mkdir $empty
    set ::env(PATH) $empty
    unset -nocomplain ::auto_execs(sta)
} -body {
    ::test::sta::run $::test::sta::environment
} -cleanup {
    set ::env(PATH) $saved_path
    unset -nocomplain ::auto_execs(sta)
} -returnCodes error -result {sta is not on PATH}
