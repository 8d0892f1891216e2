# ------------------------------------------------------------------------
# delay_speed.tcl   Miller-factor speed, session against process
# ------------------------------------------------------------------------

# One route twice: one session per route and edge, then one process per mode.
proc wuxcor::delay::speed_command {words} {
    set route $wuxcor::route::default_route
    set options [wuxcor::options $words [list [list length [dict get $route length]] \
        [list spacing [dict get $route spacing]] {corner tt} {work build/wuxcor/delay_speed} {jobs 0} {report ""}]]
    set jobs [dict get $options jobs]
    if {$jobs < 1} {
        set jobs [wuxcor::ngspice::cores]
    }
    set timing {}
    set alphas {}
    foreach sessions {route mode} {
        set start [clock milliseconds]
        set result [command [list -length [dict get $options length] -spacing [dict get $options spacing] \
            -corner [dict get $options corner] -work [file join [dict get $options work] $sessions] \
            -sessions $sessions -jobs $jobs]]
        dict set timing $sessions [expr {([clock milliseconds] - $start) / 1000.0}]
        dict set alphas $sessions [lmap row [dict get $result rows] {dict values [dict get $row alphas]}]
    }
    if {[dict get $alphas route] ne [dict get $alphas mode]} {
        error "the two ways gave different factors: [dict get $alphas route] against [dict get $alphas mode]"
    }
    set route [dict get $timing route]
    set mode [dict get $timing mode]
    set lines [list \
        "Miller-factor speed, route L[dict get $options length] S[dict get $options spacing] at [dict get $options corner]" \
        "" \
        "Command: bin/wuxcor delay_speed -length [dict get $options length] -spacing [dict get $options spacing] -corner [dict get $options corner]" \
        "Cores: [wuxcor::ngspice::cores], GNU parallel workers: $jobs" \
        "Both ways record the nand3_2 edges first and gave the same factors." \
        "" \
        [format "%-34s %10s" "Mode" "Wall (s)"] \
        [format "%-34s %10.1f" "one session per route and edge" $route] \
        [format "%-34s %10.1f" "one process per mode" $mode] \
        "" \
        [format "Ratio: %.1f" [expr {$mode / $route}]]]
    puts [join $lines \n]
    wuxcor::characterize::write_report [dict get $options report] $lines
}
