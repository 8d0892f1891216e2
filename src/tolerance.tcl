# ------------------------------------------------------------------------
# tolerance.tcl   simulator options of every deck kind, in one place
# ------------------------------------------------------------------------

# Every deck template holds @OPTIONS@ where its .option line goes, and render fills it
# from here: by the template's own kind, or by the kind that the caller names where one
# template serves several (flop.sp). The settings are those that the convergence study
# picked (bin/wuxcor tolerance, reports/tolerance.txt): for each kind the loosest reltol
# and trtol whose every figure stayed within 0.1 ps or 0.05 % of reltol 1e-6, trtol 1.

namespace eval wuxcor::tolerance {
    # kind -> {options, what the kind's decks hold}
    variable kinds {
        arc          {{method=gear reltol=1e-6 trtol=1 abstol=1e-12 chgtol=1e-16}
                      "delay, slew and charge of a combinational arc over its grid (arc.sp)"}
        flop_clock   {{method=gear reltol=1e-6 trtol=1 abstol=1e-12 chgtol=1e-16}
                      "clock-to-output delay, slew and charge of a flop or stage (flop.sp)"}
        constraint   {{method=gear reltol=1e-6 trtol=1 abstol=1e-12 chgtol=1e-16}
                      "setup and hold bisections of a flop or stage (flop.sp)"}
        flop_pins    {{method=gear reltol=1e-6 trtol=1 abstol=1e-12 chgtol=1e-16}
                      "pin charge and energy of a flop or stage (flop.sp)"}
        flop_states  {{method=gear reltol=1e-6 trtol=1 abstol=1e-14 chgtol=1e-16 gmin=1e-15}
                      "supply current of each stored state after 100 us (flop.sp)"}
        match        {{method=gear reltol=1e-6 trtol=1 abstol=1e-12 chgtol=1e-16}
                      "delay match of a stage's data pin (pin_match.sp)"}
        driver_edges {{method=gear reltol=1e-6 trtol=1 abstol=1e-12 chgtol=1e-16}
                      "driver waveforms recorded through the launch path (driver_edges.sp)"}
        launch_edges {{method=gear reltol=1e-6 trtol=1}
                      "edges of the launch path recorded for delay (edge_record.sp)"}
        coupled      {{method=gear reltol=1e-6 trtol=1}
                      "coupled stage, one session per route and edge (coupled.sp)"}
        grounded     {{method=gear reltol=1e-6 trtol=1}
                      "route with its coupling grounded and scaled (grounded.sp)"}
        path         {{method=gear reltol=1e-6 trtol=1}
                      "whole launch path beside a route, for correlate (path.sp)"}
        ac           {{reltol=1e-6}
                      "small-signal pin capacitance over the swing (pin_ac.sp)"}
        dc           {{reltol=1e-6 abstol=1e-15 gmin=1e-15}
                      "operating point of each input state of a cell (states.sp)"}
        logic        {{}
                      "logic check of a stage or launch path, ngspice defaults (bench_stage.sp, bench_path.sp)"}
        clock_load   {{}
                      "clock load of the pin stages, ngspice defaults (bench_clock_load.sp, bench_clock_ac.sp)"}
        mult         {{}
                      "m= against copies, ngspice defaults (bench_mult.sp)"}
    }

    # Template -> kind, for templates that serve one kind only
    variable templates {
        arc.sp              arc
        pin_match.sp        match
        driver_edges.sp     driver_edges
        edge_record.sp      launch_edges
        coupled.sp          coupled
        grounded.sp         grounded
        path.sp             path
        pin_ac.sp           ac
        states.sp           dc
        bench_stage.sp      logic
        bench_path.sp       logic
        bench_clock_load.sp clock_load
        bench_clock_ac.sp   clock_load
        bench_mult.sp       mult
    }

    # Options in force of one kind in place of the table's, set only by the study
    variable override {}
}

proc wuxcor::tolerance::check_kind {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "no simulator options for deck kind '$kind' (known: [join [dict keys $kinds] {, }])"
    }
}

# The options of a kind, as the .option line takes them.
proc wuxcor::tolerance::options {kind} {
    variable kinds
    variable override
    check_kind $kind
    if {[dict exists $override $kind]} {
        return [dict get $override $kind]
    }
    return [lindex [dict get $kinds $kind] 0]
}

# The deck lines that stand for @OPTIONS@: a comment naming the kind, then the .option line.
proc wuxcor::tolerance::lines {kind} {
    return "* simulator options of deck kind $kind (src/tolerance.tcl)\n[string trim ".option [options $kind] noinit"]"
}

# The kind of a template that serves one kind, or an error naming the template.
proc wuxcor::tolerance::kind_of {template} {
    variable templates
    set name [file tail $template]
    if {![dict exists $templates $name]} {
        error "deck template $name serves several deck kinds: its caller must name one"
    }
    return [dict get $templates $name]
}

# The options line of a deck as written by lines, replaced by other options; the deck must
# hold the kind's comment and exactly one .option line after it.
proc wuxcor::tolerance::rewrite {deck options} {
    set lines [split $deck \n]
    set at [lsearch -all -regexp $lines {^\* simulator options of deck kind \S+ }]
    if {[llength $at] != 1} {
        error "deck holds [llength $at] simulator option comments, not one"
    }
    set next [expr {[lindex $at 0] + 1}]
    if {![regexp {^\.option\M} [lindex $lines $next]]} {
        error "deck has no .option line after its simulator option comment"
    }
    if {[llength [lsearch -all -regexp $lines {^\.options?\M}]] != 1} {
        error "deck holds more than one .option line"
    }
    lset lines $next [string trim ".option $options noinit"]
    return [join $lines \n]
}

# The kind named in a deck's simulator option comment.
proc wuxcor::tolerance::kind_in {deck} {
    if {![regexp -line {^\* simulator options of deck kind (\S+) } $deck -> kind]} {
        error "deck names no deck kind"
    }
    return $kind
}

# ------------------------------------------------------------------------
# Convergence study
# ------------------------------------------------------------------------

namespace eval wuxcor::tolerance {
    # Settings tried, tightest first; the first is the one every deck ran at before the
    # study and is the reference. ac and dc decks run no transient, so trtol is left out.
    variable candidates {
        {1e-6 1} {1e-5 1} {1e-5 7} {1e-4 1} {1e-4 7} {1e-3 7}
    }
    variable static_kinds {ac dc mult}

    # Bar of the study: a time figure within 0.1 ps or 0.05 %, any other within 0.05 %
    variable time_bar 1e-13
    variable share_bar 5e-4

    # Let-made figures that are times, by kind (a measure by trig and targ, or by when, is
    # a time in every kind)
    variable let_times {
        constraint {^c_}
        coupled    {^(delay|slew|aggressor_slew)_}
        grounded   {^(delay|slew|high_delay|low_delay)_}
        path       {^(delay|slew|aggressor_slew)_}
    }

    # Source run folders of each kind, from the project's root; {W} is the work folder,
    # {C} the corner, {S} the din0[3] stage and {R} the route that couples most.
    variable sources {
        arc          {{W}/{C}/liberty/sky130_fd_sc_hd__inv_1/grid/A_neg
                      {W}/{C}/liberty/sky130_fd_sc_hd__mux2_1/grid/S_neg_10}
        flop_clock   {{W}/{C}/liberty/sky130_fd_sc_hd__dfxtp_1/clock
                      {W}/{C}/stages/{S}/clock}
        constraint   {{W}/{C}/liberty/sky130_fd_sc_hd__dfxtp_1/setup_rise
                      {W}/{C}/liberty/sky130_fd_sc_hd__dfxtp_1/hold_fall
                      {W}/{C}/stages/{S}/setup_fall
                      {W}/{C}/stages/{S}/hold_rise}
        flop_pins    {{W}/{C}/liberty/sky130_fd_sc_hd__dfxtp_1/pins
                      {W}/{C}/stages/{S}/pins}
        flop_states  {{W}/{C}/liberty/sky130_fd_sc_hd__dfxtp_1/states
                      {W}/{C}/stages/{S}/states}
        match        {{W}/{C}/stages/{S}/match}
        driver_edges {{W}/{C}/liberty/driver_edges}
        launch_edges {{W}/{C}/delay/edges}
        coupled      {{W}/{C}/delay/din0_3/{R}/rise
                      {W}/{C}/delay/din0_3/{R}/fall
                      {W}/{C}/delay/din0_3/L800_S0.14/rise
                      {W}/{C}/delay/din0_3/L100_S0.28/fall
                      {W}/{C}/delay/din0_3/{R}/rise_sweep}
        grounded     {{W}/{C}/delay/din0_3/{R}/rise_matched
                      {W}/{C}/delay/din0_3/L800_S0.14/fall_matched}
        path         {{W}/{C}/correlate/din0_3/{R}/path_rise
                      {W}/{C}/correlate/din0_3/{R}/path_fall
                      {W}/{C}/correlate/din0_3/L75_S0.21/path_rise}
        ac           {{T}/ac}
        dc           {{W}/{C}/liberty/sky130_fd_sc_hd__inv_1/states
                      {W}/{C}/liberty/sky130_fd_sc_hd__mux2_1/states}
        logic        {build/tests/bench/checks/stage_din
                      build/tests/bench/checks/path}
        clock_load   {{W}/{C}/bench/clock_load_1
                      build/tests/bench/checks/ac}
        mult         {{W}/{C}/bench/mult}
    }
}

# A kind's options with reltol and trtol set as given ("" leaves trtol out).
proc wuxcor::tolerance::with {kind reltol trtol} {
    variable kinds
    check_kind $kind
    set kept [lmap word [lindex [dict get $kinds $kind] 0] {
        expr {[regexp {^(reltol|trtol)=} $word] ? [continue] : $word}
    }]
    lappend kept reltol=$reltol
    if {$trtol ne ""} {
        lappend kept trtol=$trtol
    }
    return [join $kept]
}

# The study's settings of one kind as {label options}, tightest first.
proc wuxcor::tolerance::settings {kind} {
    variable candidates
    variable static_kinds
    set settings {}
    set seen {}
    foreach candidate $candidates {
        lassign $candidate reltol trtol
        if {$kind in $static_kinds} {
            set trtol ""
        }
        set label [expr {$trtol eq "" ? "reltol=$reltol" : "reltol=$reltol trtol=$trtol"}]
        if {$label in $seen} {
            continue
        }
        lappend seen $label
        lappend settings $label [with $kind $reltol $trtol]
    }
    return $settings
}

# A deck with every .option line taken out and one line of the options given at the
# place of the first; a deck with none is refused.
proc wuxcor::tolerance::replace_options {deck options} {
    set lines [split $deck \n]
    set at [lsearch -all -regexp $lines {^\.options?\M}]
    if {![llength $at]} {
        error "deck holds no .option line"
    }
    set first [lindex $at 0]
    foreach index [lreverse $at] {
        set lines [lreplace $lines $index $index]
    }
    set lines [linsert $lines $first [string trim ".option $options noinit"]]
    return [join $lines \n]
}

# Figures of one run as name -> {value unit}: unit s for a time, 1 for any other. A name
# printed more than once is a search's working value and is left out.
proc wuxcor::tolerance::figures {kind deck log} {
    variable let_times
    set timed [dict create]
    foreach {- name how} [regexp -all -inline -line -nocase \
                             {^\s*meas\S*\s+\S+\s+(\S+)\s+(trig|when|find|integ|avg|max|min|pp|rms|deriv|param)} $deck] {
        dict set timed [string tolower $name] [expr {[string tolower $how] in {trig when} ? "s" : "1"}]
    }
    set pattern ""
    if {[dict exists $let_times $kind]} {
        set pattern [dict get $let_times $kind]
    }
    set values [dict create]
    set counts [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            set name [string tolower $name]
            dict incr counts $name
            dict set values $name $value
        }
    }
    set found [dict create]
    dict for {name value} $values {
        if {[dict get $counts $name] > 1} {
            continue
        }
        if {[dict exists $timed $name]} {
            set unit [dict get $timed $name]
        } elseif {$pattern ne "" && [regexp $pattern $name]} {
            set unit s
        } else {
            set unit 1
        }
        dict set found $name [list $value $unit]
    }
    return $found
}

# Threshold crossings of a waveform written by wrdata (time, value per line), at each
# tenth of vdd from 10 to 90 %, as figures in s: rise3_50 is the third rising crossing
# of half vdd.
proc wuxcor::tolerance::crossings {file vdd} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "$file: unparsed line '$line'"
        }
        lappend points $line
    }
    if {[llength $points] < 2} {
        error "$file: fewer than two points"
    }
    set found [dict create]
    foreach share {10 20 30 40 50 60 70 80 90} {
        set level [expr {$vdd * $share / 100.0}]
        set count(rise) 0
        set count(fall) 0
        lassign [lindex $points 0] t0 v0
        foreach point [lrange $points 1 end] {
            lassign $point t1 v1
            if {($v0 - $level) * ($v1 - $level) < 0 || ($v1 == $level && $v0 != $level)} {
                set edge [expr {$v1 > $v0 ? "rise" : "fall"}]
                incr count($edge)
                set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                dict set found $edge$count($edge)_$share [list $time s]
            }
            set t0 $t1
            set v0 $v1
        }
    }
    if {![dict size $found]} {
        error "$file: the waveform crosses no tenth of vdd"
    }
    return $found
}

# Worst difference of figures against the reference: {verdict time_ps time_name share
# share_name count}; a figure missing from either side fails.
proc wuxcor::tolerance::compare {reference figures} {
    variable time_bar
    variable share_bar
    set worst_time 0.0
    set worst_time_name ""
    set worst_share 0.0
    set worst_share_name ""
    set verdict pass
    set missing {}
    dict for {name entry} $reference {
        lassign $entry value unit
        if {![dict exists $figures $name]} {
            lappend missing $name
            continue
        }
        set other [lindex [dict get $figures $name] 0]
        set difference [expr {abs($other - $value)}]
        if {$difference == 0} {
            set share 0.0
        } elseif {$value == 0} {
            set share Inf
        } else {
            set share [expr {$difference / abs($value)}]
        }
        if {$share > $worst_share || $worst_share_name eq ""} {
            set worst_share $share
            set worst_share_name $name
        }
        if {$unit eq "s" && ($difference > $worst_time || $worst_time_name eq "")} {
            set worst_time $difference
            set worst_time_name $name
        }
        set passes [expr {$share <= $share_bar || ($unit eq "s" && $difference <= $time_bar)}]
        if {!$passes} {
            set verdict fail
        }
    }
    dict for {name entry} $figures {
        if {![dict exists $reference $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        set verdict "fail: [llength $missing] figure(s) on one side only, such as [lindex $missing 0]"
    }
    return [list $verdict [expr {$worst_time * 1e12}] $worst_time_name $worst_share $worst_share_name [dict size $reference]]
}
