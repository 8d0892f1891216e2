# ------------------------------------------------------------------------
# correlate.tcl   OpenSTA with fitted Miller factors against ngspice paths
# ------------------------------------------------------------------------

namespace eval wuxcor::correlate {
    # Pins that bound the compared spans
    variable stage_pin  xpin_stage/D
    variable stage_from xvictim_driver/A
    variable path_from  xlaunch_ff/CLK

    # Coupled-stage bound: 5 % or 2 ps, whichever is larger
    variable bound 0.05
    variable floor 2e-12

    # SDC: period and slews in ns; the ngspice clock and data ramps are made from the slews
    variable period     10
    variable clock_slew 0.05
    variable input_slew 0.05

    # ngspice clock: a first edge stores the starting value, the launch edge comes at shift
    #   name         time (s)
    variable timing {
        first_edge   0.1e-9
        clock_fall   0.6e-9
        data_change  0.8e-9
        release      0.9e-9
        settled      1.2e-9
    }

    variable routed_drivers {xvictim_driver xaggressor_driver}
}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

proc wuxcor::correlate::command {words} {
    set route $wuxcor::route::default_route
    set options [wuxcor::options $words [list {net din0[3]} \
        [list length [dict get $route length]] [list spacing [dict get $route spacing]] {routes ""} \
        {corner tt} [list macro $wuxcor::bench::default_macro] \
        {fit "" text "Miller-factor table; '' takes the committed lib/fit/<net>_<corner>.txt"} \
        {hd_lib "" text "hd Liberty; '' takes the committed lib/hd/<corner>.lib"} \
        {stage_lib "" text "stage Liberty; '' takes the committed lib/pins/<macro>_<corner>.lib"} \
        {report ""} {work build/wuxcor} {route_dir build/routes} {stages build/stages} {path build/bench} \
        {stage ""} {models ""} {jobs 0}] given]
    set result [run [wuxcor::route_flags $options $given]]
    foreach line [summary_lines $result] {
        puts $line
    }
    if {[dict get $options report] ne ""} {
        set lines [report_lines $result "bin/wuxcor correlate [join $words]"]
        wuxcor::characterize::write_report [dict get $options report] $lines
        puts "wrote [dict get $options report]"
    }
    foreach line [figures $result] {
        puts $line
    }
    return $result
}

# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------

proc wuxcor::correlate::run {options} {
    set corner [dict get $options corner]
    set setting [wuxcor::kit::corner $corner]
    set header [wuxcor::liberty::corner_header $corner]
    set vdd [dict get $setting vdd]
    set routes [wuxcor::route::routes_of $options]
    set macro [dict get $options macro]
    set net [dict get $options net]
    wuxcor::bench::check_pins $macro [list $net]
    wuxcor::ngspice::require_tools
    wuxcor::ngspice::require sta

    # inputs, every one read and checked before a run folder is touched
    set found [wuxcor::bench::pin_stage [dict get $options stages] $corner $macro $net [dict get $options stage]]
    set cell [dict get $found cell]
    set libraries {}
    set parsed {}
    foreach {key default step needed} [list \
            hd_lib [wuxcor::path lib hd $corner.lib] "wuxcor liberty -corner $corner" \
                {sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__inv_1} \
            stage_lib [wuxcor::path lib pins ${macro}_$corner.lib] "wuxcor bench -corner $corner" [list $cell]] {
        set file [expr {[dict get $options $key] eq "" ? $default : [dict get $options $key]}]
        if {![file readable $file]} {
            error "Liberty not found: $file (run $step first)"
        }
        set library [wuxcor::liberty::read $file]
        wuxcor::liberty::check_corner $library $corner $file
        foreach name $needed {
            if {![llength [wuxcor::liberty::subgroups $library cell $name]]} {
                error "$file: no cell $name"
            }
        }
        lappend libraries [file normalize $file]
        lappend parsed $library
    }
    set aggressor [wuxcor::delay::logic_of [lindex $parsed 0] sky130_fd_sc_hd__clkbuf_8]
    set stage [dict get $found file]
    set folder [file join [dict get $options path] $corner]
    set files [dict create stage $stage spice [file join $folder launch_path.sp] \
                   routed [file join $folder launch_path_routed.sp] verilog [file join $folder launch_path.v]]
    dict for {key file} $files {
        if {![file readable $file]} {
            error "$file not found (run wuxcor bench -corner $corner first)"
        }
    }
    set fit [dict get $options fit]
    if {$fit eq ""} {
        set fit [wuxcor::fit::committed_file $net $corner]
    }
    set rows [wuxcor::fit::read $fit]
    set missing {}
    foreach route $routes {
        lassign $route name length spacing
        foreach edge {rise fall} {
            foreach mode $wuxcor::delay::modes {
                wuxcor::fit::factor $rows $mode $edge $length $spacing
            }
        }
        set folder [file join [dict get $options route_dir] $corner $name]
        if {[file readable [file join $folder route.sp]]} {
            check_route $folder
        } else {
            lappend missing $route
        }
    }
    foreach step {correlate edges route} {
        wuxcor::lock::step [dict get $options work] $corner $step
    }

    # routes not drawn yet are drawn first
    foreach route $missing {
        lassign $route name length spacing
        wuxcor::route::run [dict create victim $net layer met2 aggressor sky130_fd_sc_hd__clkbuf_8 \
            length $length spacing $spacing routes "" corner $corner macro $macro work [dict get $options work] \
            out [dict get $options route_dir] path [dict get $options path] stages [dict get $options stages] \
            liberty "" jobs [dict get $options jobs]]
        check_route [file join [dict get $options route_dir] $corner $name]
    }

    # fitted factors and the OpenSTA runs of every route: one per mode and victim edge with
    # that mode's factor under both bounds, and one per edge for the whole path, early
    # factor for min and late for max
    set plans {}
    set jobs {}
    foreach route $routes {
        lassign $route name length spacing
        set folder [file join [dict get $options route_dir] $corner $name]
        set spefs [lmap each {victim aggressor} {file normalize [file join $folder $each.spef]}]
        set root [file join [dict get $options work] $corner correlate [wuxcor::delay::net_folder $net] $name]
        set factors [dict create]
        foreach edge {rise fall} {
            foreach mode $wuxcor::delay::modes {
                set alpha [wuxcor::fit::factor $rows $mode $edge $length $spacing]
                dict set factors $mode $edge [spef_setting $alpha $spefs [file join $root spef ${mode}_$edge]]
            }
        }
        set runs [dict create]
        foreach edge {rise fall} {
            foreach mode [list {*}$wuxcor::delay::modes path] {
                lassign [bounds $factors $mode $edge] early late
                if {[dict get $early status] eq "refused" || [dict get $late status] eq "refused"} {
                    continue
                }
                set run [file join $root sta_${mode}_$edge]
                file delete -force $run
                file mkdir $run
                lappend jobs [list $run [sta_job $run $libraries [dict get $files verilog] $early $late $edge] sta.log]
                dict set runs $mode $edge $run
            }
        }
        lappend plans [dict create name $name length $length spacing $spacing root $root factors $factors \
                           runs $runs folder $folder]
    }
    wuxcor::route::run_jobs $jobs [file join [dict get $options work] $corner correlate sta.jobs] \
        [dict get $options jobs] OpenSTA
    set plans [lmap plan $plans {
        set reports [dict create]
        dict for {mode edges} [dict get $plan runs] {
            dict for {edge run} $edges {
                dict set reports $mode $edge [read_log [file join $run sta.log]]
            }
        }
        dict set plan reports $reports
    }]

    # ngspice: the whole path, one session per route and victim edge
    set plans [path_sessions $options $header $vdd $corner $files $aggressor $plans]

    # comparison
    set found {}
    foreach plan $plans {
        set points {}
        foreach edge {rise fall} {
            lassign [dict get $plan sessions $edge] folder pins values
            foreach mode $wuxcor::delay::modes {
                if {[dict exists $plan reports $mode $edge]} {
                    lappend points [compare $mode $edge [dict get $plan reports $mode $edge max] $pins $values]
                }
            }
        }
        lappend found [dict create route [dict get $plan name] length [dict get $plan length] \
            spacing [dict get $plan spacing] factors [dict get $plan factors] points $points \
            paths [path_points [dict get $plan reports] [dict get $plan sessions]]]
    }
    return [dict create corner $corner net $net fit [wuxcor::relative $fit] routes $found \
                hd_lib [wuxcor::relative [lindex $libraries 0]] stage_lib [wuxcor::relative [lindex $libraries 1]]]
}

# A drawn route: both nets' SPEF parsed, each holding its own net, and the subcircuit's
# coupling read.
proc wuxcor::correlate::check_route {folder} {
    foreach net $wuxcor::route::nets {
        set path [file join $folder $net.spef]
        if {![dict exists [wuxcor::spef::read $path] $net]} {
            error "$path: no net $net"
        }
    }
    wuxcor::delay::couplings_of [file join $folder route.sp]
}

# ------------------------------------------------------------------------
# SPEF for a factor
# ------------------------------------------------------------------------

# How a fitted factor reaches OpenSTA: read as the reduction factor, folded into ground
# where it is negative, or refused where no grounded network holds it.
proc wuxcor::correlate::spef_setting {alpha spefs folder} {
    if {$alpha >= 0} {
        return [dict create alpha $alpha status factor factor $alpha files $spefs]
    }
    set files {}
    foreach path $spefs {
        set target [file join $folder [file tail $path]]
        try {
            wuxcor::spef::fold $path $alpha $target
        } trap {WUXCOR FOLD} message {
            return [dict create alpha $alpha status refused reason $message]
        }
        lappend files [file normalize $target]
    }
    return [dict create alpha $alpha status folded factor folded files $files]
}

# ------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------

# Factors of the two bounds of one OpenSTA run: the mode's own on both, or for the whole
# path the early mode's on the min bound and the late mode's on the max bound.
proc wuxcor::correlate::bounds {factors mode edge} {
    if {$mode eq "path"} {
        return [list [dict get $factors early $edge] [dict get $factors late $edge]]
    }
    set factor [dict get $factors $mode $edge]
    return [list $factor $factor]
}

proc wuxcor::correlate::sta_job {folder libraries verilog early late edge} {
    variable period
    variable clock_slew
    variable input_slew
    variable stage_pin
    variable routed_drivers
    lassign $libraries hd stage
    set settings [dict create HD_LIB $hd STAGE_LIB $stage VERILOG [file normalize $verilog] \
        DESIGN $wuxcor::bench::launch_name EARLY_SPEF [dict get $early files] LATE_SPEF [dict get $late files] \
        EARLY_FACTOR [dict get $early factor] LATE_FACTOR [dict get $late factor] PERIOD $period \
        CLOCK_SLEW $clock_slew INPUT_SLEW $input_slew EDGE $edge STAGE_PIN $stage_pin \
        ROUTED_DRIVERS $routed_drivers]
    set environment [lmap {key value} $settings {wuxcor::route::quote WUXCOR_$key=$value}]
    return [join [list cd [wuxcor::route::quote [file normalize $folder]] && env {*}$environment \
        sta -no_init -no_splash -exit [wuxcor::route::quote [wuxcor::path sta correlate.tcl]] \
        < /dev/null > sta.log 2>&1]]
}

proc wuxcor::correlate::read_log {path} {
    return [read_report [wuxcor::route::log_text $path] $path]
}

# Both paths of one OpenSTA run, as {max pins min pins}; each pin is a dict of pin, cell,
# edge (rise or fall), slew and arrival in s. A warning, an error, a missing path or a line
# that is not understood fails.
proc wuxcor::correlate::read_report {text source} {
    set complaint [regexp -inline -line {^.*\m(Warning|Error)\M.*$} $text]
    if {[llength $complaint]} {
        error "$source: [string trim [lindex $complaint 0]]"
    }
    if {[string first "correlate done" $text] < 0} {
        error "$source: OpenSTA did not finish the report"
    }
    set found [dict create]
    foreach kind {max min} {
        set start [string first "correlate path $kind\n" $text]
        if {$start < 0} {
            error "$source: no $kind path section"
        }
        set section [string range $text $start end]
        set stop [string first "\ncorrelate " $section 1]
        if {$stop > 0} {
            set section [string range $section 0 $stop]
        }
        dict set found $kind [read_path $section "$source ($kind path)"]
    }
    return $found
}

proc wuxcor::correlate::read_path {section source} {
    set lines [split $section \n]
    set begin [lsearch -regexp $lines {^-+$}]
    if {[string first "Startpoint:" $section] < 0 || $begin < 0} {
        error "$source: no path reported"
    }
    set pins {}
    foreach line [lrange $lines $begin+1 end] {
        set line [string trim $line]
        if {[regexp {^[-0-9.]+\s+data arrival time$} $line]} {
            if {![llength $pins]} {
                error "$source: a path with no pins"
            }
            return $pins
        }
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$} $line -> slew delay time edge pin cell]} {
            foreach value [list $slew $delay $time] {
                if {![string is double -strict $value]} {
                    error "$source: garbled report line: $line"
                }
            }
            lappend pins [dict create pin $pin cell $cell edge [expr {$edge eq "^" ? "rise" : "fall"}] \
                              slew [expr {$slew * 1e-9}] arrival [expr {$time * 1e-9}]]
            continue
        }
        if {[regexp {^([-0-9.]+\s+)?[-0-9.]+\s+[-0-9.]+\s+(clock \S+ \((rise|fall) edge\)|clock network delay \(\S+\)|input external delay)$} $line]} {
            continue
        }
        error "$source: garbled report line: $line"
    }
    error "$source: the path has no data arrival time"
}

# ------------------------------------------------------------------------
# ngspice path sessions
# ------------------------------------------------------------------------

# One session per route and victim edge, each pin of the OpenSTA path probed at its
# threshold. Each plan gains sessions: edge -> {folder pins values}.
proc wuxcor::correlate::path_sessions {options header vdd corner files aggressor plans} {
    variable timing
    variable clock_slew
    variable input_slew
    set hd [wuxcor::spice::read [wuxcor::kit::cell_netlist]]
    set models [wuxcor::ngspice::model_lines $corner [dict get $options models]]
    set edges [wuxcor::delay::launch_edges [dict get $files spice] [dict get $options work] $corner $models]

    set clock_ramp [expr {[wuxcor::measure::ramp $clock_slew rise $header] * 1e-9}]
    set data_ramp [expr {[wuxcor::measure::ramp $input_slew rise $header] * 1e-9}]
    set first [dict get $timing first_edge]
    set fall [dict get $timing clock_fall]
    set clock [format "0 0 %.6g 0 %.6g 'vdd' %.6g 'vdd' %.6g 0 'shift' 0 'shift+%.6g' 'vdd'" \
                   $first [expr {$first + $clock_ramp}] $fall [expr {$fall + $clock_ramp}] $clock_ramp]

    set folders {}
    set planned {}
    foreach plan $plans {
        set route_file [file join [dict get $plan folder] route.sp]
        lassign [wuxcor::delay::couplings_of $route_file] route_cell couplings
        set stop [expr {$wuxcor::delay::lead_time + 3e-9 + 60e3 * [wuxcor::delay::total_capacitance $route_file]}]
        set sessions [dict create]
        foreach edge {rise fall} {
            set pins [path_pins [dict get $plan reports] $edge]
            set probes {}
            set index 0
            foreach pin $pins {
                lassign [split [dict get $pin pin] /] instance port
                lassign [wuxcor::bench::path_node $hd $instance $port] node driven
                set kind [expr {$driven ? "output" : "input"}]
                lappend probes [list p$index $node [wuxcor::measure::level $header $kind [dict get $pin edge] $vdd]]
                incr index
            }

            # the victim rises at the pin when launch_d rises, through two inversions
            set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
            set change [dict get $timing data_change]
            set launch [format "0 %.6g %.6g %.6g %.6g %.6g" $start $change $start [expr {$change + $data_ramp}] \
                            [expr {$vdd - $start}]]
            set input [expr {$edge eq "rise" ? "fall" : "rise"}]
            set circuit [dict create drive xpath.nand_y pin pin far aggressor_out edge $edge input_edge $input \
                aggressor $aggressor ramp [wuxcor::delay::full_ramp [dict get $edges $input] $header $vdd] \
                couplings $couplings probes $probes after [dict get $timing settled] kind path]
            set runs [wuxcor::delay::session_runs $circuit $header $vdd $wuxcor::delay::modes $stop]
            set deck [wuxcor::ngspice::render path.sp [dict create \
                TITLE "launch path of [dict get $options net] over [dict get $plan name], victim $edge" \
                CORNER_NAME $corner MODELS $models STAGE [file normalize [dict get $files stage]] \
                PATH [file normalize [dict get $files routed]] ROUTE [file normalize $route_file] \
                AGGRESSOR_SOURCE [wuxcor::delay::aggressor_source push 0 0] CLOCK $clock LAUNCH $launch \
                RELEASE [dict get $timing release] START_LEVEL $start \
                PATH_CELL $wuxcor::bench::routed_name ROUTE_CELL $route_cell RUNS [join $runs \n]]]
            set folder [file join [dict get $plan root] path_$edge]
            set names [path_names $probes]
            if {![wuxcor::ngspice::finished $folder $deck $names]} {
                lappend folders [wuxcor::ngspice::prepare $folder $deck]
            }
            dict set sessions $edge [list $folder $pins $names]
        }
        dict set plan sessions $sessions
        lappend planned $plan
    }
    if {[llength $folders]} {
        wuxcor::ngspice::run_all $folders [file join [dict get $options work] $corner correlate path.jobs] \
            [dict get $options jobs]
    }
    return [lmap plan $planned {
        dict for {edge session} [dict get $plan sessions] {
            lassign $session folder pins names
            dict set plan sessions $edge [list $folder $pins [wuxcor::ngspice::results $folder $names]]
        }
        set plan
    }]
}

# Pins of the path through one victim edge; every mode's run must report the same ones.
proc wuxcor::correlate::path_pins {reports edge} {
    set pins ""
    dict for {mode edges} $reports {
        if {![dict exists $edges $edge]} {
            continue
        }
        foreach kind {max min} {
            set these [dict get $edges $edge $kind]
            set names [lmap pin $these {dict get $pin pin}]
            if {$pins eq ""} {
                set pins $these
                set reference $names
            } elseif {$names ne $reference} {
                error "OpenSTA reported other pins for $mode ($kind, victim $edge): [join $names { }]"
            }
        }
    }
    if {$pins eq ""} {
        error "no OpenSTA path for the victim $edge edge"
    }
    return $pins
}

proc wuxcor::correlate::path_names {probes} {
    set names {}
    foreach mode $wuxcor::delay::modes {
        lappend names delay_$mode alpha_$mode
        foreach probe $probes {
            lappend names [lindex $probe 0]_$mode
        }
    }
    return $names
}

# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

# Every span between consecutive pins of one mode and edge, the coupled stage with its
# share of the bound, and the whole path.
proc wuxcor::correlate::compare {mode edge sta_pins pins values} {
    variable stage_pin
    variable stage_from
    variable path_from
    set times {}
    set index 0
    foreach pin $pins {
        lappend times [dict get $pin pin] [dict get $values p${index}_$mode]
        incr index
    }
    if {[lmap pin $sta_pins {dict get $pin pin}] ne [dict keys $times]} {
        error "OpenSTA's $mode path (victim $edge) does not hold the probed pins"
    }
    set arrivals [dict create]
    foreach pin $sta_pins {
        dict set arrivals [dict get $pin pin] [dict get $pin arrival]
    }
    set spans {}
    foreach from [lrange [dict keys $times] 0 end-1] to [lrange [dict keys $times] 1 end] {
        lappend spans [span $from $to $arrivals $times]
    }
    set coupled [span $stage_from $stage_pin $arrivals $times]
    dict set coupled share [share [dict get $coupled sta] [dict get $coupled ngspice]]
    return [dict create mode $mode edge $edge spans $spans coupled $coupled \
                path [span $path_from $stage_pin $arrivals $times]]
}

proc wuxcor::correlate::span {from to arrivals times} {
    foreach pin [list $from $to] {
        if {![dict exists $arrivals $pin] || ![dict exists $times $pin]} {
            error "the path has no pin $pin"
        }
    }
    set sta [expr {[dict get $arrivals $to] - [dict get $arrivals $from]}]
    set ngspice [expr {[dict get $times $to] - [dict get $times $from]}]
    return [dict create from $from to $to sta $sta ngspice $ngspice error [expr {$sta - $ngspice}]]
}

# Share of the coupled-stage bound, 5 % of the ngspice delay or 2 ps, whichever is larger.
proc wuxcor::correlate::share {sta ngspice} {
    variable bound
    variable floor
    foreach value [list $sta $ngspice] {
        if {![string is double -strict $value]} {
            error "delay is not a number: '$value'"
        }
    }
    return [expr {abs($sta - $ngspice) / max($bound * abs($ngspice), $floor)}]
}

proc wuxcor::correlate::percent {sta ngspice} {
    if {$ngspice == 0} {
        error "a path delay of zero in ngspice"
    }
    return [expr {100.0 * ($sta - $ngspice) / abs($ngspice)}]
}

# Whole paths from the path run, which reads the early factor for min and the late factor
# for max: min against the early mode's ngspice run, max against the late mode's.
proc wuxcor::correlate::path_points {reports sessions} {
    set found {}
    foreach edge {rise fall} {
        lassign [dict get $sessions $edge] folder pins values
        foreach {kind mode} {min early max late} {
            if {![dict exists $reports path $edge]} {
                error "no OpenSTA path run for the victim $edge edge: the early or late factor was refused"
            }
            set point [compare $mode $edge [dict get $reports path $edge $kind] $pins $values]
            set path [dict get $point path]
            lappend found [dict create kind $kind mode $mode edge $edge sta [dict get $path sta] \
                               ngspice [dict get $path ngspice] \
                               percent [percent [dict get $path sta] [dict get $path ngspice]]]
        }
    }
    return $found
}

# The item whose value under key is largest in size; ties keep the first.
proc wuxcor::correlate::worst {items key} {
    set found ""
    foreach item $items {
        set value [dict get $item {*}$key]
        if {![string is double -strict $value]} {
            error "not a number under $key: '$value'"
        }
        if {$found eq "" || abs($value) > abs([dict get $found {*}$key])} {
            set found $item
        }
    }
    if {$found eq ""} {
        error "nothing to take the worst of"
    }
    return $found
}

# ------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------

# Every coupled-stage point and every whole-path point of a result, each with its route.
proc wuxcor::correlate::all_points {result key} {
    set found {}
    foreach route [dict get $result routes] {
        foreach point [dict get $route $key] {
            lappend found [dict set point route [dict get $route route]]
        }
    }
    return $found
}

proc wuxcor::correlate::figures {result} {
    set stage [worst [all_points $result points] {coupled share}]
    set path [worst [all_points $result paths] percent]
    return [list [format "stage_share = %.4f" [dict get $stage coupled share]] \
                 [format "path_error_pct = %.3f" [expr {abs([dict get $path percent])}]]]
}

proc wuxcor::correlate::factor_text {factor} {
    switch -- [dict get $factor status] {
        factor  { return [format "%.4f" [dict get $factor alpha]] }
        folded  { return [format "%.4f folded" [dict get $factor alpha]] }
        refused { return [format "%.4f refused" [dict get $factor alpha]] }
    }
}

proc wuxcor::correlate::summary_lines {result} {
    set lines {}
    foreach route [dict get $result routes] {
        lappend lines "Correlation of [dict get $result net] over [dict get $route route] at [dict get $result corner]" ""
        lappend lines [format "%-9s %-5s %14s %11s %11s %9s %7s" Mode Edge Alpha "STA ps" "ngspice ps" "Error ps" Share]
        foreach point [dict get $route points] {
            set coupled [dict get $point coupled]
            lappend lines [format "%-9s %-5s %14s %11.2f %11.2f %9.2f %7.3f" [dict get $point mode] [dict get $point edge] \
                [factor_text [dict get $route factors [dict get $point mode] [dict get $point edge]]] \
                [expr {[dict get $coupled sta] * 1e12}] [expr {[dict get $coupled ngspice] * 1e12}] \
                [expr {[dict get $coupled error] * 1e12}] [dict get $coupled share]]
        }
        lappend lines "" [format "%-5s %-5s %-7s %11s %11s %9s" Path Edge Mode "STA ps" "ngspice ps" "Error %"]
        foreach path [dict get $route paths] {
            lappend lines [format "%-5s %-5s %-7s %11.2f %11.2f %9.3f" [dict get $path kind] [dict get $path edge] \
                [dict get $path mode] [expr {[dict get $path sta] * 1e12}] [expr {[dict get $path ngspice] * 1e12}] \
                [dict get $path percent]]
        }
        set refused {}
        dict for {mode edges} [dict get $route factors] {
            dict for {edge factor} $edges {
                if {[dict get $factor status] eq "refused"} {
                    lappend refused "$mode $edge: [dict get $factor reason]"
                }
            }
        }
        if {[llength $refused]} {
            lappend lines "" "Factors no grounded network holds, left out of the comparison:" {*}$refused
        }
        lappend lines ""
    }
    return $lines
}

# Text histogram of errors in percent, one bar per bin; a value on a bin edge falls in the
# upper bin.
proc wuxcor::correlate::histogram {values edges} {
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "histogram value is not a number: '$value'"
        }
        set bin 0
        foreach edge $edges {
            if {$value >= $edge} {
                incr bin
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set lines {}
    set labels [list "< [lindex $edges 0]"]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels ">= [lindex $edges end]"
    foreach label $labels count $counts {
        lappend lines [format "  %-12s %4d %s" $label $count [string repeat # $count]]
    }
    return $lines
}

proc wuxcor::correlate::report_lines {result command} {
    set names [lmap route [dict get $result routes] {dict get $route route}]
    set lines [list "Correlation of OpenSTA with fitted Miller factors against the whole path in ngspice" "" \
        "Command: $command" \
        "Routes [join $names {, }] at [dict get $result corner], net [dict get $result net], fit [dict get $result fit]" \
        "Liberty read: [dict get $result hd_lib] (hd cells) and [dict get $result stage_lib] (pin stages)" \
        "Each mode and victim edge is one OpenSTA run with that mode's fitted factor on both nets' SPEF" \
        "and one ngspice run of the whole path with the aggressor placed as delay places it. Every span" \
        "is between consecutive pins of report_checks -format full, at the kit header's thresholds." \
        "The coupled stage runs from xvictim_driver/A to xpin_stage/D; its share is of 5 % or 2 ps," \
        "whichever is larger. The whole path is timed in one more OpenSTA run per edge with the early" \
        "factor for min and the late factor for max, against the early and late ngspice runs." ""]
    lappend lines {*}[summary_lines $result]

    # every span
    lappend lines "Every span, STA against ngspice:" ""
    lappend lines [format "%-11s %-9s %-5s %-17s %-17s %10s %10s %9s" Route Mode Edge From To "STA ps" "ngspice ps" "Error ps"]
    foreach point [all_points $result points] {
        foreach span [dict get $point spans] {
            lappend lines [format "%-11s %-9s %-5s %-17s %-17s %10.2f %10.2f %9.2f" [dict get $point route] \
                [dict get $point mode] [dict get $point edge] [dict get $span from] [dict get $span to] \
                [expr {[dict get $span sta] * 1e12}] [expr {[dict get $span ngspice] * 1e12}] \
                [expr {[dict get $span error] * 1e12}]]
        }
    }

    # histograms by mode and by stage, each with its worst point
    set edges {-10 -5 -2 -1 1 2 5 10}
    lappend lines "" "Coupled-stage error in percent of the ngspice delay, by aggressor mode, over all routes and both edges:"
    foreach mode $wuxcor::delay::modes {
        set chosen [lmap point [all_points $result points] {expr {[dict get $point mode] eq $mode ? $point : [continue]}}]
        if {![llength $chosen]} {
            continue
        }
        set values [lmap point $chosen {percent [dict get $point coupled sta] [dict get $point coupled ngspice]}]
        set worst [worst $chosen {coupled share}]
        lappend lines [format "%s (worst %.3f of the bound, %s %s)" $mode [dict get $worst coupled share] \
                           [dict get $worst route] [dict get $worst edge]] {*}[histogram $values $edges]
    }
    lappend lines "" "Span error in percent of the ngspice delay, by stage (spans of zero delay left out):"
    set stages [dict create]
    foreach point [all_points $result points] {
        foreach span [dict get $point spans] {
            if {abs([dict get $span ngspice]) > 0} {
                dict lappend stages "[dict get $span from] to [dict get $span to]" [dict create \
                    percent [percent [dict get $span sta] [dict get $span ngspice]] \
                    where "[dict get $point route] [dict get $point mode] [dict get $point edge]"]
            }
        }
    }
    dict for {stage entries} $stages {
        set worst [worst $entries percent]
        lappend lines [format "%s (worst %.2f %%, %s)" $stage [dict get $worst percent] [dict get $worst where]] \
            {*}[histogram [lmap entry $entries {dict get $entry percent}] $edges]
    }
    lappend lines "" "Whole-path error in percent, over all routes:"
    set paths [all_points $result paths]
    set worst [worst $paths percent]
    lappend lines [format "min and max (worst %.3f %%, %s %s %s)" [dict get $worst percent] [dict get $worst route] \
                       [dict get $worst kind] [dict get $worst edge]] \
        {*}[histogram [lmap path $paths {dict get $path percent}] $edges]
    lappend lines "" {*}[figures $result]
    return $lines
}
