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
                      "setup and hold bisections of a flop or stage (flop.sp); also the noise immunity bisections of a pin stage (immunity.sp, scaled_pulse.sp), which the study did not run"}
        flop_pins    {{method=gear reltol=1e-5 trtol=1 abstol=1e-12 chgtol=1e-16}
                      "pin charge and energy of a flop or stage (flop.sp)"}
        flop_states  {{method=gear reltol=1e-3 trtol=7 abstol=1e-14 chgtol=1e-16 gmin=1e-15}
                      "supply current of each stored state after 100 us (flop.sp)"}
        match        {{method=gear reltol=1e-3 trtol=7 abstol=1e-12 chgtol=1e-16}
                      "delay match of a stage's data pin (pin_match.sp)"}
        driver_edges {{method=gear reltol=1e-6 trtol=1 abstol=1e-12 chgtol=1e-16}
                      "driver waveforms recorded through the launch path (driver_edges.sp)"}
        launch_edges {{method=gear reltol=1e-3 trtol=7}
                      "edges of the launch path recorded for delay (edge_record.sp)"}
        coupled      {{method=gear reltol=1e-6 trtol=1}
                      "coupled stage, one session per route and edge (coupled.sp); also the glitch pulse runs (glitch_pulse.sp), which the study did not run"}
        grounded     {{method=gear reltol=1e-6 trtol=1}
                      "route with its coupling grounded and scaled (grounded.sp)"}
        path         {{method=gear reltol=1e-6 trtol=1}
                      "whole launch path beside a route, for correlate (path.sp)"}
        ac           {{reltol=1e-3}
                      "small-signal pin capacitance over the swing (pin_ac.sp)"}
        dc           {{reltol=1e-3 abstol=1e-15 gmin=1e-15}
                      "operating point of each input state of a cell (states.sp); also the glitch command's operating-point, DC and AC runs (glitch_static.sp), which the study did not run"}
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
        glitch_pulse.sp     coupled
        grounded.sp         grounded
        path.sp             path
        pin_ac.sp           ac
        states.sp           dc
        glitch_static.sp    dc
        immunity.sp         constraint
        scaled_pulse.sp     constraint
        bench_stage.sp      logic
        bench_path.sp       logic
        bench_clock_load.sp clock_load
        bench_clock_ac.sp   clock_load
        bench_mult.sp       mult
    }

    # Options in force of one kind in place of the table's, set only by the study
    variable override {}

    # Window and step of the timed deck kinds, as {edge steps, margin}. The maximum step is
    # the run's fastest stimulus edge over the edge steps, and a run stops the margin after
    # the latest event that the session has measured or placed before it. Edge steps 0
    # keep the step at a 2000th of the bound window, and margin 0 keeps the bound window.
    #   kind       edge steps  margin (s)
    variable timing {
        coupled    {2          2e-9}
        path       {1          0}
        glitch     {1          2e-9}
        immunity   {0          0}
    }

    # Window and step in force of one kind in place of the table's, set only by the study
    variable timing_override {}
}

# A kind's entry of a table, or of its override where the study set one.
proc wuxcor::tolerance::entry {table override kind what} {
    if {![dict exists $table $kind]} {
        error "no $what for deck kind '$kind' (known: [join [dict keys $table] {, }])"
    }
    if {[dict exists $override $kind]} {
        return [dict get $override $kind]
    }
    return [dict get $table $kind]
}

# {edge steps, margin} of a timed kind.
proc wuxcor::tolerance::timing {kind} {
    variable timing
    variable timing_override
    return [entry $timing $timing_override $kind "window and step"]
}

# Control lines that set a timed session's window and step, before its first analysis;
# the vectors that later runs update are declared here in the const plot.
proc wuxcor::tolerance::timing_lines {kind} {
    lassign [timing $kind] steps margin
    return [list "* window and step of deck kind $kind (src/tolerance.tcl)" \
                [format "let edge_steps = %d" $steps] [format "let window_margin = %.6g" $margin] \
                "let step_at = 0" "let stop_at = 0" "let settle_at = 0" "let settle_height = 0" "let settled = 0" \
                "let widened = 0"]
}

proc wuxcor::tolerance::check_kind {kind} {
    variable kinds
    entry $kinds {} $kind "simulator options"
}

# The options of a kind, as the .option line takes them.
proc wuxcor::tolerance::options {kind} {
    variable kinds
    variable override
    if {[dict exists $override $kind]} {
        check_kind $kind
        return [dict get $override $kind]
    }
    return [lindex [entry $kinds {} $kind "simulator options"] 0]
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

# ------------------------------------------------------------------------
# Convergence study
# ------------------------------------------------------------------------

namespace eval wuxcor::tolerance {
    # Settings tried, tightest first. Each kind starts at the setting its decks ran at before
    # the study, which is its reference: reltol 1e-6 with trtol 1, or the ngspice defaults
    # (reltol 1e-3, trtol 7) for the bench checks, which are not loosened further. ac and dc
    # decks run no transient, so trtol is left out.
    variable candidates {
        {1e-6 1} {1e-5 1} {1e-5 7} {1e-4 1} {1e-4 7} {1e-3 7}
    }
    variable static_kinds {ac dc mult}
    variable default_kinds {logic clock_load mult}

    # Bar of the study: a time figure within 0.1 ps or 0.05 %, any other within 0.05 %
    variable time_bar 1e-13
    variable share_bar 5e-4

    # Kinds that keep their reference although a looser setting met the bar, because a value
    # that the command derives and commits moved by more than signoff's 1 % rebuilt tolerance
    variable refused {
        grounded {reltol 1e-3 moved two near-zero matched factors k of lib/fit/din0_3_tt.txt by 0.0005, one step of the matched search (L100_S0.28 fall earliest -0.0044 to -0.0039, L200_S0.56 fall earliest 0.0382 to 0.0387)}
    }

    # Figures of each kind: the values its command reads from the run; driver edges give
    # the normalised shape that the library writes as well
    variable read {
        arc          {^(d|s|q|qin)_(rise|fall)_\d+_\d+$}
        flop_clock   {^(d|s|q|qclk)_(rise|fall)_\d+_\d+$}
        constraint   {^(r|c|pass_high|pass_low)_\d+_\d+$}
        flop_pins    {^(qd|ed|wd|qc|ec|wc)_(rise|fall)_ref$}
        flop_states  {^(leak|level)_\d+$}
        match        {^(pin_rise|pin_fall|rise_\d+|fall_\d+)$}
        driver_edges {^(rise|fall)_\d+$}
        launch_edges {}
        coupled      {^((delay|slew|alpha|placed)_(earliest|early|nominal|late|latest)|aggressor_slew_\w+|(delay|placed)_sweep\d+)$}
        grounded     {^(at_alpha|low_delay|high_delay|held|matched)_(earliest|early|nominal|late|latest)$}
        path         {^(delay|alpha|p\d+)_(earliest|early|nominal|late|latest)$}
        ac           {^c_\d+$}
        dc           {^(out|supply)_\d+$}
        logic        {.}
        clock_load   {^(qrise|qfall|cac_\d+_\d+)$}
        mult         {^(mult|copies)_\d+$}
        immunity     {^((lo|hi|dly)_\w+|best|boff)$}
        glitch       {^(peak|cq|tr|hw)_[sc]_(low|high)_\d+$}
    }

    # Let-made figures that are times, by kind (a measure by trig and targ, or by when, is
    # a time in every kind)
    variable let_times {
        constraint {^c_}
        coupled    {^(delay|slew|aggressor_slew|placed)_}
        grounded   {^(high_delay|low_delay)_}
        path       {^delay_}
        immunity   {^dly_|^boff$}
        glitch     {^(tr|hw)_}
    }

    # Figures that are levels or amplitudes, in V, by kind, whether let makes them or a
    # measure finds them
    variable let_volts {
        immunity   {^(lo|hi)_|^best$}
        glitch     {^peak_}
    }

    # Source run folders of each kind, from the project's root: %W is the work folder,
    # %C the corner, %S the din0[3] stage and %R the route that couples most.
    variable sources {
        arc          {%W/%C/liberty/sky130_fd_sc_hd__inv_1/grid/A_neg
                      %W/%C/liberty/sky130_fd_sc_hd__mux2_1/grid/S_neg_10}
        flop_clock   {%W/%C/liberty/sky130_fd_sc_hd__dfxtp_1/clock_rise
                      %W/%C/liberty/sky130_fd_sc_hd__dfxtp_1/clock_fall
                      %W/%C/stages/%S/clock_rise
                      %W/%C/stages/%S/clock_fall}
        constraint   {%W/%C/liberty/sky130_fd_sc_hd__dfxtp_1/setup_rise
                      %W/%C/liberty/sky130_fd_sc_hd__dfxtp_1/hold_fall
                      %W/%C/stages/%S/setup_fall
                      %W/%C/stages/%S/hold_rise}
        flop_pins    {%W/%C/liberty/sky130_fd_sc_hd__dfxtp_1/pins
                      %W/%C/stages/%S/pins}
        flop_states  {%W/%C/liberty/sky130_fd_sc_hd__dfxtp_1/states
                      %W/%C/stages/%S/states}
        match        {%W/%C/stages/%S/match}
        driver_edges {%W/%C/liberty/driver_edges}
        launch_edges {%W/%C/edges/nand_y}
        coupled      {%W/%C/delay/din0_3/%R/rise
                      %W/%C/delay/din0_3/%R/fall
                      %W/%C/delay/din0_3/L800_S0.14/rise
                      %W/%C/delay/din0_3/L100_S0.28/fall
                      %W/%C/delay/din0_3/%R/rise_sweep}
        grounded     {%W/%C/delay/din0_3/%R/rise_matched
                      %W/%C/delay/din0_3/L800_S0.14/fall_matched}
        path         {%W/%C/correlate/din0_3/%R/path_rise
                      %W/%C/correlate/din0_3/%R/path_fall
                      %W/%C/correlate/din0_3/L75_S0.21/path_rise}
        ac           {%W/%C/tolerance_source/ac}
        dc           {%W/%C/liberty/sky130_fd_sc_hd__inv_1/states
                      %W/%C/liberty/sky130_fd_sc_hd__mux2_1/states}
        logic        {build/tests/bench/checks/stage_din
                      build/tests/bench/checks/path}
        clock_load   {%W/%C/bench/clock_load_1
                      build/tests/bench/checks/ac}
        mult         {%W/%C/bench/mult}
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
    variable default_kinds
    set settings {}
    set seen {}
    set tried $candidates
    if {$kind in $default_kinds} {
        set tried [lrange $candidates end end]
    }
    foreach candidate $tried {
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
# place of the first, or after the title line of a deck that had none.
proc wuxcor::tolerance::replace_options {deck options} {
    set lines [split $deck \n]
    if {![regexp {^\*} [lindex $lines 0]] || [llength $lines] < 2} {
        error "deck has no title line"
    }
    set at [lsearch -all -regexp $lines {^\.options?\M}]
    set first [expr {[llength $at] ? [lindex $at 0] : 1}]
    foreach index [lreverse $at] {
        set lines [lreplace $lines $index $index]
    }
    set lines [linsert $lines $first [string trim ".option $options noinit"]]
    return [join $lines \n]
}

# Figures of one run as name -> {value unit}: unit s for a time, 1 for any other. Only the
# names that the kind's command reads count, and a name printed more than once is a
# search's working value.
proc wuxcor::tolerance::figures {kind deck log} {
    variable let_times
    variable let_volts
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
    variable read
    set wanted [dict get $read $kind]
    set found [dict create]
    dict for {name value} $values {
        if {[dict get $counts $name] > 1 || ![regexp $wanted $name]} {
            continue
        }
        if {[dict exists $timed $name]} {
            set unit [dict get $timed $name]
        } elseif {$pattern ne "" && [regexp $pattern $name]} {
            set unit s
        } else {
            set unit 1
        }
        if {$unit ne "s" && [dict exists $let_volts $kind] && [regexp [dict get $let_volts $kind] $name]} {
            set unit V
        }
        dict set found $name [list $value $unit]
    }
    return $found
}

# Threshold crossings of a waveform written by wrdata (time, value per line), at each
# tenth of vdd from 10 to 90 %, as figures in s: rise3_50 is the third rising crossing
# of half vdd.
proc wuxcor::tolerance::crossings {file vdd} {
    set points {}
    foreach {time value} [wuxcor::delay::read_samples $file] {
        lappend points [list $time $value]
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

# Source run folders of each kind asked for, as kind -> folders; every one must hold a deck
# and the log of a finished run.
proc wuxcor::tolerance::source_folders {kinds work corner} {
    variable sources
    set map [list %W $work %C $corner \
                 %S sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage %R L600_S0.21]
    set found [dict create]
    foreach kind $kinds {
        if {![dict exists $sources $kind]} {
            error "no source decks for deck kind '$kind' (known: [join [dict keys $sources] {, }])"
        }
        foreach folder [dict get $sources $kind] {
            set folder [string map $map $folder]
            foreach name {deck.sp ngspice.log} {
                if {![file readable [file join $folder $name]]} {
                    error "source run of deck kind $kind has no $name: $folder\
                           (make sample, make test and make correlate write the source runs)"
                }
            }
            dict lappend found $kind $folder
        }
    }
    return $found
}

proc wuxcor::tolerance::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Files of the source run folder that its deck includes, copied beside the study deck.
proc wuxcor::tolerance::copy_includes {source folder} {
    set source [file normalize $source]
    foreach path [wuxcor::ngspice::includes [read_file [file join $source deck.sp]]] {
        if {[file dirname [file normalize $path]] eq $source} {
            file copy -force $path [file join $folder [file tail $path]]
        }
    }
}

# Figures of one finished study run, by the source deck's kind.
proc wuxcor::tolerance::run_figures {kind folder corner} {
    set deck [read_file [file join $folder deck.sp]]
    set log [read_file [file join $folder ngspice.log]]
    wuxcor::ngspice::parse $log {} [file join $folder ngspice.log]
    if {$kind eq "launch_edges"} {
        set files [glob -nocomplain -directory $folder *.txt]
        set files [lmap file $files {expr {[file tail $file] in {includes.txt seconds.txt} ? [continue] : $file}}]
        if {[llength $files] != 1} {
            error "$folder: [llength $files] waveform files, not one"
        }
        if {![regexp -line {^\.param vdd=(\S+)} $deck -> vdd]} {
            error "$folder: deck sets no vdd"
        }
        return [crossings [lindex $files 0] $vdd]
    }
    set figures [figures $kind $deck $log]
    if {$kind eq "driver_edges"} {
        set figures [dict merge $figures [shape_figures $figures $corner]]
    }
    if {![dict size $figures]} {
        error "$folder: the run printed no figure"
    }
    return $figures
}

# The loosest setting that passes on every source deck, from {label passed} pairs in the
# order tried, one pair per source deck and setting; the first setting is the reference.
proc wuxcor::tolerance::pick {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        error "no settings to pick from"
    }
    set passing [dict create]
    foreach {label ok} $pairs {
        if {$ok ni {0 1}} {
            error "setting $label has no verdict"
        }
        if {![dict exists $passing $label]} {
            dict set passing $label 1
        }
        if {!$ok} {
            dict set passing $label 0
        }
    }
    set first [lindex [dict keys $passing] 0]
    if {![dict get $passing $first]} {
        error "the reference setting $first did not pass"
    }
    set chosen $first
    dict for {label ok} $passing {
        if {$ok} {
            set chosen $label
        }
    }
    return $chosen
}

# Normalised driver shapes from the crossing times of a driver edge run, as figures
# shape_rise_K: the time of level K from the edge's start, in units of its ramp.
proc wuxcor::tolerance::shape_figures {figures corner} {
    set header [wuxcor::liberty::corner_header $corner]
    set found [dict create]
    foreach edge {rise fall} {
        set times {}
        for {set k 0} {$k < [llength $wuxcor::waveform::levels]} {incr k} {
            if {![dict exists $figures ${edge}_$k]} {
                error "driver edge run has no ${edge}_$k"
            }
            lappend times [lindex [dict get $figures ${edge}_$k] 0]
        }
        set k 0
        foreach {time level} [wuxcor::waveform::shape $times $header $edge] {
            dict set found shape_${edge}_$k [list $time 1]
            incr k
        }
    }
    return $found
}

# Runtime of each job of a GNU parallel job log, by folder.
proc wuxcor::tolerance::runtimes {joblog} {
    set times [dict create]
    set channel [open $joblog]
    gets $channel
    while {[gets $channel line] >= 0} {
        set fields [split $line \t]
        if {[regexp {cd '([^']*)'} [lindex $fields 8] -> folder]} {
            dict set times $folder [lindex $fields 3]
        }
    }
    close $channel
    return $times
}

# One study run per source deck and setting, as entries {kind source label folder deck}:
# settings gives a kind's label and setting pairs, and transform makes the deck of a setting.
proc wuxcor::tolerance::study_plan {root sources settings transform} {
    set plan {}
    dict for {kind list} $sources {
        set index 0
        foreach source $list {
            set deck [read_file [file join $source deck.sp]]
            set number 0
            foreach {label setting} [{*}$settings $kind] {
                set folder [file normalize [file join $root $kind $index.$number]]
                lappend plan [list $kind $source $label $folder \
                                  [{*}$transform [string map [list [file normalize $source] $folder] $deck] $setting]]
                incr number
            }
            incr index
        }
    }
    return $plan
}

# Run the study decks of a plan, entries {kind source label folder deck}, that have not
# finished yet, in the order of order's {entry rank} pairs where it is given, and keep each
# run's seconds beside it. A failed run counts against its setting.
proc wuxcor::tolerance::run_study {root plan jobs {order {}}} {
    if {[llength $order]} {
        set plan [lmap pair $order {lindex $pair 0}]
    }
    set folders {}
    foreach entry $plan {
        lassign $entry kind source label folder text
        if {[wuxcor::ngspice::finished $folder $text {}] && [file readable [file join $folder seconds.txt]]} {
            continue
        }
        wuxcor::ngspice::prepare $folder $text
        copy_includes $source $folder
        wuxcor::ngspice::stamp $folder $text
        lappend folders $folder
    }
    if {![llength $folders]} {
        return
    }
    set listfile [file join $root study.jobs]
    if {[catch {wuxcor::ngspice::run_all $folders $listfile $jobs} message]} {
        puts stderr "wuxcor tolerance: $message; each failed run counts against its setting"
    }
    dict for {folder time} [runtimes $listfile.joblog] {
        set channel [open [file join $folder seconds.txt] w]
        puts $channel $time
        close $channel
    }
}

# A study's report on stdout, and in the file named where there is one.
proc wuxcor::tolerance::print_report {lines report} {
    puts [join $lines \n]
    if {$report ne ""} {
        file mkdir [file dirname $report]
        set channel [open $report w]
        puts $channel [join $lines \n]
        close $channel
    }
}

proc wuxcor::tolerance::command {words} {
    variable kinds
    variable time_bar
    variable share_bar
    set options [wuxcor::options $words [list \
        {corner tt} {work build/wuxcor} {jobs 0} \
        [list kinds [dict keys $kinds] text "deck kinds to study"] \
        {part options text "options: the simulator options of every kind; timing: the window and step of the timed kinds"} \
        {report ""}] given]
    set corner [dict get $options corner]
    set work [dict get $options work]
    wuxcor::ngspice::require_tools
    switch -- [dict get $options part] {
        options {}
        timing {
            if {"kinds" ni $given} {
                variable timing_sources
                dict set options kinds [dict keys $timing_sources]
            }
            lassign [timing_study $options] chosen lines
            print_report $lines [dict get $options report]
            return $chosen
        }
        default {
            error "part must be options or timing, not '[dict get $options part]'"
        }
    }
    source_folders [lmap kind [dict get $options kinds] {expr {$kind eq "ac" ? [continue] : $kind}}] $work $corner

    # the AC source is the din0[3] stage's own small-signal run, made here
    if {"ac" in [dict get $options kinds]} {
        set cell sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage
        set netlist [wuxcor::path build stages $corner $cell.sp]
        if {![file readable $netlist]} {
            error "stage netlist $netlist not found (bin/wuxcor bench writes it)"
        }
        wuxcor::characterize::ac_capacitance $netlist $cell D {CLK 0} $corner \
            [file join $work $corner tolerance_source ac]
    }
    set sources [source_folders [dict get $options kinds] $work $corner]

    # one study run per source deck and setting, tightest settings first because they run longest
    set root [wuxcor::lock::step $work $corner tolerance]
    set plan [study_plan $root $sources settings replace_options]
    run_study $root $plan [dict get $options jobs] [lsort -integer -index 1 [lmap entry $plan {
        list $entry [lindex [split [file tail [lindex $entry 3]] .] 1]
    }]]
    set times [dict create]
    foreach entry $plan {
        set folder [lindex $entry 3]
        if {[file readable [file join $folder seconds.txt]]} {
            dict set times $folder [string trim [read_file [file join $folder seconds.txt]]]
        }
    }

    # each setting against the reference run of its source deck
    set lines [list "Convergence study of the simulator options, deck kind by deck kind, at $corner" "" \
        "Command: bin/wuxcor tolerance -corner $corner -work $work -kinds {[dict get $options kinds]}" \
        "Reference: each kind's setting before the study, reltol=1e-6 trtol=1 or, for the bench checks, the ngspice" \
        "defaults (reltol=1e-3 trtol=7). Other options as in src/tolerance.tcl." \
        [format "Bar: a time within %.1f ps or %.2f %% of the reference, any other figure within %.2f %%." \
             [expr {$time_bar * 1e12}] [expr {$share_bar * 100}] [expr {$share_bar * 100}]] \
        "Figures: every value that the kind's command reads from the run (a time if measured by trig and targ or by" \
        "when, or made by let from times); launch edges give the crossings of each tenth of vdd, from the waveform that" \
        "delay reads. Each source deck holds whole tables or route grids, so its worst figure names the point." ""]
    set reference [dict create]
    set verdicts [dict create]
    set seconds [dict create]
    set current_kind ""
    foreach entry $plan {
        lassign $entry kind source label folder
        if {$kind ne $current_kind} {
            lappend lines "Kind $kind: [lindex [dict get $kinds $kind] 1]" \
                [format "  %-58s %-22s %8s %7s %8s  %-24s %8s  %-24s %s" Source Setting Seconds Figures "Time ps" "at" "Share %" "at" "Verdict"]
            set current_kind $kind
        }
        set time [expr {[dict exists $times $folder] ? [dict get $times $folder] : "-"}]
        if {[catch {run_figures $kind $folder $corner} figures]} {
            if {![dict exists $reference $source]} {
                error "reference run of $source failed: $figures"
            }
            set result [list "fail: $figures" 0 - 0 - 0]
        } elseif {![dict exists $reference $source]} {
            dict set reference $source $figures
            set result [list reference 0 - 0 - [dict size $figures]]
        } else {
            set result [compare [dict get $reference $source] $figures]
        }
        lassign $result verdict time_ps time_name share share_name count
        dict lappend verdicts $kind $label [expr {$verdict in {pass reference}}]
        if {[string is double -strict $time]} {
            set sum [expr {[dict exists $seconds $kind $label] ? [dict get $seconds $kind $label] : 0.0}]
            dict set seconds $kind $label [expr {$sum + $time}]
        }
        if {$time_name eq ""} {
            set time_name -
        }
        if {$share_name eq ""} {
            set share_name -
        }
        lappend lines [format "  %-58s %-22s %8s %7d %8.4f  %-24s %8.4f  %-24s %s" [wuxcor::relative $source] $label \
            $time $count $time_ps $time_name [expr {100 * $share}] $share_name [string range $verdict 0 90]]
    }

    # loosest setting that every source deck of the kind passes
    lappend lines "" "Chosen: the loosest setting, in the order tried, that every source deck of the kind passes." \
        [format "  %-13s %-22s %12s %12s %8s" Kind Setting "Ref. s" "Chosen s" Speed-up]
    set chosen [dict create]
    variable refused
    set notes {}
    dict for {kind labels} $verdicts {
        set pick [pick $labels]
        set first [lindex $labels 0]
        if {[dict exists $refused $kind] && $pick ne $first} {
            lappend notes "  $kind: $pick met the bar but is not taken, because [dict get $refused $kind]."
            set pick $first
        }
        set before [expr {[dict exists $seconds $kind $first] ? [dict get $seconds $kind $first] : 0.0}]
        set after [expr {[dict exists $seconds $kind $pick] ? [dict get $seconds $kind $pick] : 0.0}]
        dict set chosen $kind $pick
        lappend lines [format "  %-13s %-22s %12.1f %12.1f %8s" $kind $pick $before $after \
            [expr {$after > 0 ? [format %.2f [expr {$before / $after}]] : "-"}]]
    }
    if {[llength $notes]} {
        lappend lines "" "Not taken:" {*}$notes
    }
    print_report $lines [dict get $options report]
    return $chosen
}

# ------------------------------------------------------------------------
# Window and step study
# ------------------------------------------------------------------------

namespace eval wuxcor::tolerance {
    # Edge steps and margins tried; every pair of them runs on every source deck, and
    # {0 0} (a 2000th of the bound window, over the whole bound) is the reference
    variable step_candidates   {0 5 2 1}
    variable margin_candidates {0 2e-9 1e-9 0.5e-9}

    # Bar of an amplitude, in V
    variable volt_bar 5e-4

    # Kinds whose window is set by the deck's own read, not by a margin
    variable fixed_windows {immunity}

    # What the decks of each timed kind hold
    variable timing_kinds {
        coupled  "coupled stage, one session per route and edge, and the placement sweep (coupled.sp)"
        path     "whole launch path beside a route, for correlate (path.sp)"
        glitch   "crosstalk pulse of the routes at a held pin (glitch_pulse.sp)"
        immunity "noise immunity curve and playback bisections of a pin stage (immunity.sp); also the verdict's scaled pulse (scaled_pulse.sp), which the study did not run"
    }

    # Source run folders of each timed kind, as for the options study
    variable timing_sources {
        coupled  {%W/%C/delay/din0_3/%R/rise
                  %W/%C/delay/din0_3/%R/fall
                  %W/%C/delay/din0_3/L800_S0.14/rise
                  %W/%C/delay/din0_3/L100_S0.28/fall
                  %W/%C/delay/din0_3/%R/rise_sweep}
        path     {%W/%C/correlate/din0_3/%R/path_rise
                  %W/%C/correlate/din0_3/%R/path_fall
                  %W/%C/correlate/din0_3/L75_S0.21/path_rise}
        glitch   {%W/%C/glitch/csb0/L50_S0.56_to_L50_S0.28
                  %W/%C/glitch/csb0/L300_S0.21_to_L400_S0.28
                  %W/%C/glitch/csb0/L800_S0.56_to_L800_S0.14}
        immunity {%W/%C/immunity/din0_3/sample_low
                  %W/%C/playback/din0_3/low}
    }
}

# A deck with its window and step lines set as given.
proc wuxcor::tolerance::replace_timing {deck steps margin} {
    set count 0
    set lines [lmap line [split $deck \n] {
        if {[regexp {^let edge_steps = } $line]} {
            incr count
            format "let edge_steps = %d" $steps
        } elseif {[regexp {^let window_margin = } $line]} {
            incr count
            format "let window_margin = %.6g" $margin
        } else {
            set line
        }
    }]
    if {$count != 2} {
        error "deck holds $count window and step lines, not 2"
    }
    return [join $lines \n]
}

# The study's window and step settings of one kind as label {steps margin} pairs, reference first.
proc wuxcor::tolerance::timing_settings {kind} {
    variable step_candidates
    variable margin_candidates
    variable fixed_windows
    timing $kind
    set margins [expr {$kind in $fixed_windows ? {0} : $margin_candidates}]
    set settings {}
    foreach margin $margins {
        foreach steps $step_candidates {
            set label [format "steps=%d margin=%s" $steps [expr {$margin == 0 ? "0" : [format %gns [expr {$margin * 1e9}]]}]]
            lappend settings $label [list $steps $margin]
        }
    }
    return $settings
}

# Worst differences against the reference, as compare gives them, with the worst amplitude
# in V appended: {verdict time_ps time_name share share_name count volts volt_name}.
proc wuxcor::tolerance::compare_timing {reference figures} {
    variable volt_bar
    set result [compare $reference $figures]
    set worst 0.0
    set worst_name ""
    set failed 0
    dict for {name entry} $reference {
        lassign $entry value unit
        if {$unit ne "V" || ![dict exists $figures $name]} {
            continue
        }
        set difference [expr {abs([lindex [dict get $figures $name] 0] - $value)}]
        if {$difference > $worst || $worst_name eq ""} {
            set worst $difference
            set worst_name $name
        }
        if {$difference > $volt_bar} {
            set failed 1
        }
    }
    # an amplitude passes on its own bar, not on the share bar
    set verdict [lindex $result 0]
    if {$worst_name ne ""} {
        set others [dict filter $reference script {name entry} {expr {[lindex $entry 1] ne "V"}}]
        set verdict [lindex [compare $others [dict filter $figures script {name entry} {dict exists $others $name}]] 0]
        foreach name [dict keys $reference] {
            if {![dict exists $figures $name]} {
                set verdict "fail: figure $name on one side only"
            }
        }
        if {$failed && $verdict eq "pass"} {
            set verdict fail
        }
    }
    return [list $verdict {*}[lrange $result 1 end] [expr {$worst * 1e3}] $worst_name]
}

# The cheapest setting that passes on every source deck: {label seconds} pairs of the
# passing settings, cheapest first; the reference always stands among them.
proc wuxcor::tolerance::cheapest {verdicts seconds} {
    set passing [dict create]
    dict for {label oks} $verdicts {
        if {[llength $oks] && [lsearch -exact $oks 0] < 0} {
            if {![dict exists $seconds $label]} {
                error "setting $label has no time"
            }
            dict set passing $label [dict get $seconds $label]
        }
    }
    if {![dict size $passing]} {
        error "no setting passed on every source deck"
    }
    return [lsort -real -stride 2 -index 1 [dict get $passing]]
}

# Widened runs of a finished session, as its log prints them, or "-".
proc wuxcor::tolerance::widened_of {folder} {
    set log [read_file [file join $folder ngspice.log]]
    if {[regexp -line {^widened\s*=\s*(\S+)} $log -> count] && [string is double -strict $count]} {
        return [expr {int($count)}]
    }
    return -
}

proc wuxcor::tolerance::timing_study {options} {
    variable timing
    variable timing_sources
    variable time_bar
    variable share_bar
    variable volt_bar
    set corner [dict get $options corner]
    set work [dict get $options work]
    set kinds [dict get $options kinds]
    foreach kind $kinds {
        timing $kind
        if {![dict exists $timing_sources $kind]} {
            error "no source decks for the window and step of deck kind '$kind'"
        }
    }

    # sources, each checked before any run folder is emptied
    set map [list %W $work %C $corner \
                 %S sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage %R L600_S0.21]
    set sources [dict create]
    foreach kind $kinds {
        foreach folder [dict get $timing_sources $kind] {
            set folder [string map $map $folder]
            foreach name {deck.sp ngspice.log} {
                if {![file readable [file join $folder $name]]} {
                    error "source run of deck kind $kind has no $name: $folder"
                }
            }
            replace_timing [read_file [file join $folder deck.sp]] 0 0
            dict lappend sources $kind $folder
        }
    }

    # one study run per source deck and setting
    set root [wuxcor::lock::step $work $corner timing]
    set plan [study_plan $root $sources timing_settings \
                  {apply {{deck setting} {wuxcor::tolerance::replace_timing $deck {*}$setting}}}]
    run_study $root $plan [dict get $options jobs]

    # each setting against the reference run of its source deck
    set lines [list "Window and step of the timed deck kinds, at $corner" "" \
        "Command: bin/wuxcor tolerance -part timing -corner $corner -work $work -kinds {$kinds}" \
        "Each source deck runs at every pair of edge steps and margin below, at its kind's simulator options. The maximum" \
        "step is the run's fastest stimulus edge over the edge steps, and a run stops the margin after the latest event" \
        "that its session measured or placed before it, and runs again over the bound window if its pin or aggressor has" \
        "not passed its last slew threshold by then (Widened). The reference, steps=0 margin=0, is the setting before the" \
        "study: a maximum step of a 2000th of the bound window, over the whole bound." \
        [format "Bar: a time within %.1f ps or %.2f %%, an amplitude within %.1f mV, any other figure within %.2f %%." \
             [expr {$time_bar * 1e12}] [expr {$share_bar * 100}] [expr {$volt_bar * 1e3}] [expr {$share_bar * 100}]] \
        "Seconds: one ngspice run each, side by side on the study's cores; Ratio: against the reference run of the deck." ""]
    set reference [dict create]
    set reference_seconds [dict create]
    set verdicts [dict create]
    set seconds [dict create]
    set current ""
    foreach entry $plan {
        lassign $entry kind source label folder
        if {$kind ne $current} {
            lappend lines "Kind $kind: [dict get $wuxcor::tolerance::timing_kinds $kind]" \
                [format "  %-48s %-22s %8s %6s %8s %7s %8s  %-24s %8s  %-22s %7s  %-14s %s" Source Setting Seconds Ratio \
                     Widened Figures "Time ps" "at" "Share %" "at" "mV" "at" Verdict]
            set current $kind
        }
        set time [expr {[file readable [file join $folder seconds.txt]] ? [string trim [read_file [file join $folder seconds.txt]]] : "-"}]
        if {[catch {run_figures $kind $folder $corner} figures]} {
            if {![dict exists $reference $source]} {
                error "reference run of $source failed: $figures"
            }
            set result [list "fail: $figures" 0 - 0 - 0 0 -]
        } elseif {![dict exists $reference $source]} {
            dict set reference $source $figures
            dict set reference_seconds $source $time
            set result [list reference 0 - 0 - [dict size $figures] 0 -]
        } else {
            set result [compare_timing [dict get $reference $source] $figures]
        }
        lassign $result verdict time_ps time_name share share_name count millivolts volt_name
        dict lappend verdicts $kind $label [expr {$verdict in {pass reference}}]
        set ratio -
        if {[string is double -strict $time]} {
            dict set seconds $kind $label [expr {([dict exists $seconds $kind $label] ? [dict get $seconds $kind $label] : 0.0) + $time}]
            set base [dict get $reference_seconds $source]
            if {[string is double -strict $base] && $base > 0} {
                set ratio [format %.2f [expr {$time / $base}]]
            }
        } else {
            # a run without a time cannot be the cheapest
            dict set seconds $kind $label Inf
        }
        foreach name {time_name share_name volt_name} {
            if {[set $name] eq ""} {
                set $name -
            }
        }
        lappend lines [format "  %-48s %-22s %8s %6s %8s %7d %8.4f  %-24s %8.4f  %-22s %7.3f  %-14s %s" \
            [wuxcor::relative $source] $label $time $ratio [widened_of $folder] $count $time_ps $time_name \
            [expr {100 * $share}] $share_name $millivolts $volt_name [string range $verdict 0 70]]
    }

    # cheapest setting that every source deck of the kind passes
    lappend lines "" "Chosen: the cheapest setting, by its seconds summed over the kind's source decks, that every source deck passes." \
        [format "  %-10s %-22s %10s %10s %6s   %s" Kind Setting "Ref. s" "Chosen s" Ratio "Next cheapest passing"]
    set chosen [dict create]
    dict for {kind labels} $verdicts {
        set by_label [dict create]
        foreach {label ok} $labels {
            dict lappend by_label $label $ok
        }
        set ranked [cheapest $by_label [dict get $seconds $kind]]
        lassign $ranked pick after
        set first [lindex [dict keys $by_label] 0]
        set before [dict get $seconds $kind $first]
        set next [expr {[llength $ranked] > 2 ? "[lindex $ranked 2] ([format %.1f [lindex $ranked 3]] s)" : "-"}]
        dict set chosen $kind [dict get [timing_settings $kind] $pick]
        lappend lines [format "  %-10s %-22s %10.1f %10.1f %6.2f   %s" $kind $pick $before $after [expr {$after / $before}] $next]
    }
    return [list $chosen $lines]
}
