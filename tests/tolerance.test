# ------------------------------------------------------------------------
# tolerance.test   simulator options and the convergence study
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::tolerance {
    variable root [wuxcor::path build tests tolerance]
    file delete -force $root
    file mkdir $root
}

proc figure_set {args} {
    set found [dict create]
    foreach {name value unit} $args {
        dict set found $name [list $value $unit]
    }
    return $found
}

# Options in one place
test render-kind-of-template {arc.sp takes the options of kind arc} -body {
    set deck [wuxcor::ngspice::render arc.sp [dict create TITLE t CORNER_NAME tt CORNER "" NETLIST n \
        LEVELS "" SOURCES "" PORTS "" CELL c OUTPUT y RUNS ""]]
    expr {[string first [wuxcor::tolerance::lines arc] $deck] >= 0}
} -result 1

test render-named-kind {flop.sp takes the kind its caller names} -body {
    set deck [wuxcor::ngspice::render flop.sp [dict create TITLE t CORNER_NAME tt CORNER "" NETLIST n \
        OPTIONS_KIND flop_states CLOCK clk DATA d PORTS "" CELL c OUTPUT q RUNS ""]]
    list [regexp -line {^\* simulator options of deck kind flop_states } $deck] [regexp -line {^\.option .*gmin=1e-15.* noinit$} $deck]
} -result {1 1}

test render-shared-template-unnamed {flop.sp without a kind is refused} -body {
    wuxcor::ngspice::render flop.sp [dict create TITLE t CORNER_NAME tt CORNER "" NETLIST n \
        CLOCK clk DATA d PORTS "" CELL c OUTPUT q RUNS ""]
} -returnCodes error -result {deck template flop.sp serves several deck kinds: its caller must name one}

test render-own-options {options given by the caller are refused} -body {
    wuxcor::ngspice::render arc.sp [dict create OPTIONS ".option reltol=1e-3"]
} -returnCodes error -match glob -result {*OPTIONS come from src/tolerance.tcl*}

test unknown-kind {an unknown kind is refused} -body {
    wuxcor::tolerance::options nokind
} -returnCodes error -match glob -result {no simulator options for deck kind 'nokind'*}

test every-template-has-options {every full deck template holds @OPTIONS@ and a kind} -body {
    set missing {}
    foreach path [glob -directory [wuxcor::path decks] *.sp] {
        set name [file tail $path]
        if {$name in {aggressor_source.sp launch_stimulus.sp glitch_pulse_route.sp}} {
            continue
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[string first @OPTIONS@ $text] < 0 || [regexp -line {^\.option} $text]} {
            lappend missing $name
        } elseif {$name ne "flop.sp" && [catch {wuxcor::tolerance::kind_of $name}]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

# Settings tried
test settings-reference-first {the first setting is reltol 1e-6 with trtol 1} -body {
    lindex [wuxcor::tolerance::settings coupled] 0
} -result {reltol=1e-6 trtol=1}

test settings-static {ac and dc settings leave trtol out} -body {
    dict keys [wuxcor::tolerance::settings ac]
} -result {reltol=1e-6 reltol=1e-5 reltol=1e-4 reltol=1e-3}

test settings-keep-others {a setting keeps the kind's other options} -body {
    wuxcor::tolerance::with flop_states 1e-4 7
} -result {method=gear abstol=1e-14 chgtol=1e-16 gmin=1e-15 reltol=1e-4 trtol=7}

# Option lines
test replace-every-line {every .option line goes, one comes in at the first one's place} -body {
    wuxcor::tolerance::replace_options "* title\n.lib x tt\n.option reltol=1e-6\nr1 a 0 1\n.option abstol=1e-14\n.end" \
        "reltol=1e-4 trtol=7"
} -result "* title\n.lib x tt\n.option reltol=1e-4 trtol=7 noinit\nr1 a 0 1\n.end"

test replace-none {a deck with no .option line takes one after its title} -body {
    wuxcor::tolerance::replace_options "* title\nr1 a 0 1\n.end" "reltol=1e-3"
} -result "* title\n.option reltol=1e-3 noinit\nr1 a 0 1\n.end"

test replace-no-title {a deck with no title line is refused} -body {
    wuxcor::tolerance::replace_options "r1 a 0 1\n.end" "reltol=1e-3"
} -returnCodes error -result {deck has no title line}

# Figures of a run
test figures-units {trig measures and let times are times, a let ratio is not, unread names are left out} -body {
    set deck "* t\n.control\nmeas tran r_0_0 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\nmeas tran at_deadline find v(y) at=1n\nlet c_0_0 = high\nlet pass_high_0_0 = pass\n.endc"
    set log "r_0_0 = 1.0e-10 targ= 2e-9 trig= 1.9e-9\nat_deadline = 1.7\nat_deadline = 0.1\nc_0_0 = 5e-11\npass_high_0_0 = 1\nq_y = -3e-15\n"
    wuxcor::tolerance::figures constraint $deck $log
} -result {r_0_0 {1.0e-10 s} c_0_0 {5e-11 s} pass_high_0_0 {1 1}}

test figures-path {a path run's delay is a time, its alpha a ratio, its aggressor thresholds unread} -body {
    set deck "* t\n.control\nmeas tran p1_early when v(x)=0.9 cross=last\nlet delay_early = t2 - t1\nlet alpha_early = q1 / q2\n.endc"
    set log "p1_early = 2e-9\ndelay_early = 3e-10\nalpha_early = 0.83\nlower_a_early = 1e-9\n"
    wuxcor::tolerance::figures path $deck $log
} -result {p1_early {2e-9 s} delay_early {3e-10 s} alpha_early {0.83 1}}

test figures-charge {an integrated charge of an arc is not a time} -body {
    set deck "* t\n.control\nmeas tran q_rise_0_0 integ i(vpwr) from=1n to=2n\n.endc"
    wuxcor::tolerance::figures arc $deck "q_rise_0_0 = -3e-15\n"
} -result {q_rise_0_0 {-3e-15 1}}

# Crossings of a waveform, against a hand calculation: a ramp from 0 to 1.8 V over 1 ns
# from 1 ns crosses 50 % at 1.5 ns and 10 % at 1.1 ns, and falls back through 90 % at 3.1 ns
test crossings-hand {crossing times of a ramp up and down} -body {
    set path [file join $::test::tolerance::root ramp.txt]
    set channel [open $path w]
    puts $channel " 0 0\n 1e-9 0\n 2e-9 1.8\n 3e-9 1.8\n 4e-9 0"
    close $channel
    set found [wuxcor::tolerance::crossings $path 1.8]
    lmap name {rise1_10 rise1_50 fall1_90 fall1_10} {format %.4g [lindex [dict get $found $name] 0]}
} -result {1.1e-09 1.5e-09 3.1e-09 3.9e-09}

test crossings-garbled {an unparsed waveform line is refused} -body {
    set path [file join $::test::tolerance::root garbled.txt]
    set channel [open $path w]
    puts $channel " 0 0\n 1e-9 zero\n"
    close $channel
    wuxcor::tolerance::crossings $path 1.8
} -returnCodes error -match glob -result {*garbled waveform line:  1e-9 zero}

test crossings-flat {a waveform that crosses no level is refused} -body {
    set path [file join $::test::tolerance::root flat.txt]
    set channel [open $path w]
    puts $channel " 0 0\n 1e-9 0\n"
    close $channel
    wuxcor::tolerance::crossings $path 1.8
} -returnCodes error -match glob -result {*crosses no tenth of vdd}

# Bar: 0.1 ps or 0.05 % for a time, 0.05 % for any other figure
test compare-time-inside {a time 0.099 ps off passes although 0.1 % off} -body {
    lindex [wuxcor::tolerance::compare [figure_set d 1e-10 s] [figure_set d [expr {1e-10 + 0.099e-12}] s]] 0
} -result pass

test compare-time-past {a time 0.101 ps and 0.051 % off fails} -body {
    lindex [wuxcor::tolerance::compare [figure_set d 198e-12 s] [figure_set d [expr {198e-12 + 0.101e-12}] s]] 0
} -result fail

test compare-long-time-share {a time 0.2 ps off passes at 0.04 % of 500 ps} -body {
    lindex [wuxcor::tolerance::compare [figure_set d 500e-12 s] [figure_set d [expr {500e-12 + 0.2e-12}] s]] 0
} -result pass

test compare-charge-past {a charge 0.051 % off fails, however small its value} -body {
    lindex [wuxcor::tolerance::compare [figure_set q 3e-15 1] [figure_set q [expr {3e-15 * 1.00051}] 1]] 0
} -result fail

test compare-charge-inside {a charge 0.049 % off passes} -body {
    lindex [wuxcor::tolerance::compare [figure_set q 3e-15 1] [figure_set q [expr {3e-15 * 1.00049}] 1]] 0
} -result pass

test compare-zero {a figure zero in the reference and not zero after fails} -body {
    lindex [wuxcor::tolerance::compare [figure_set q 0 1] [figure_set q 1e-18 1]] 0
} -result fail

test compare-missing {a figure on one side only fails} -body {
    lindex [wuxcor::tolerance::compare [figure_set a 1 1 b 2 1] [figure_set a 1 1]] 0
} -match glob -result {fail: 1 figure(s) on one side only, such as b}

test compare-worst-later {the worst time is the larger difference when it comes second} -body {
    lassign [wuxcor::tolerance::compare [figure_set a 1e-10 s b 1e-10 s] [figure_set a 1.0001e-10 s b 1.0003e-10 s]] - ps name
    list [format %.4f $ps] $name
} -result {0.0300 b}

test compare-worst-earlier {the worst time is the larger difference when it comes first} -body {
    lassign [wuxcor::tolerance::compare [figure_set a 1e-10 s b 1e-10 s] [figure_set a 1.0003e-10 s b 1.0001e-10 s]] - ps name
    list [format %.4f $ps] $name
} -result {0.0300 a}

# The loosest passing setting
test pick-loosest {the loosest setting that every deck passes} -body {
    wuxcor::tolerance::pick {r6 1 r5 1 r4 1 r6 1 r5 1 r4 0}
} -result r5

test pick-loosest-first-deck {a miss on the first deck counts as well} -body {
    wuxcor::tolerance::pick {r6 1 r5 0 r4 1 r6 1 r5 1 r4 1}
} -result r4

test pick-reference-fails {a reference that failed is refused} -body {
    wuxcor::tolerance::pick {r6 0 r5 1}
} -returnCodes error -result {the reference setting r6 did not pass}

test pick-garbled {a verdict that is not 0 or 1 is refused} -body {
    wuxcor::tolerance::pick {r6 1 r5 maybe}
} -returnCodes error -result {setting r5 has no verdict}

# The study's report and the table agree
# An empty table entry is ngspice's defaults, reltol 1e-3 and trtol 7
test table-follows-study {every kind's options hold the setting that reports/tolerance.txt chose} -body {
    set channel [open [wuxcor::path reports tolerance.txt]]
    set text [read $channel]
    close $channel
    set section [string range $text [string first "Chosen:" $text] end]
    set misses {}
    set count 0
    foreach {- kind setting} [regexp -all -inline -line {^  (\S+)\s+(reltol=\S+(?: trtol=\S+)?)\s+[0-9.]+\s+[0-9.]+\s+\S+$} $section] {
        incr count
        set options [wuxcor::tolerance::options $kind]
        if {$options eq ""} {
            set options {reltol=1e-3 trtol=7}
        }
        foreach word $setting {
            if {$word ni $options} {
                lappend misses "$kind $word"
            }
        }
    }
    list $count $misses
} -result [list [dict size $wuxcor::tolerance::kinds] {}]

# Sources
test sources-missing {a missing source run stops the study and names it} -body {
    wuxcor::tolerance::source_folders {arc} [file join $::test::tolerance::root nowork] tt
} -returnCodes error -match glob -result {source run of deck kind arc has no deck.sp: */nowork/tt/liberty/sky130_fd_sc_hd__inv_1/grid/A_neg *}

test sources-unknown-kind {a kind without sources is refused} -body {
    wuxcor::tolerance::source_folders {nokind} build/wuxcor tt
} -returnCodes error -match glob -result {no source decks for deck kind 'nokind'*}

test runtimes-joblog {job runtimes are read by run folder} -body {
    set path [file join $::test::tolerance::root study.jobs.joblog]
    set channel [open $path w]
    puts $channel "Seq\tHost\tStarttime\tJobRuntime\tSend\tReceive\tExitval\tSignal\tCommand"
    puts $channel "1\t:\t0\t12.5\t0\t0\t0\t0\tcd '/a/b' && ngspice -b deck.sp"
    puts $channel "2\t:\t0\t3.25\t0\t0\t0\t0\tcd '/a/c' && ngspice -b deck.sp"
    close $channel
    wuxcor::tolerance::runtimes $path
} -result {/a/b 12.5 /a/c 3.25}

test shape-figures-missing {a driver edge run without one of its crossings is refused} -body {
    wuxcor::tolerance::shape_figures [figure_set rise_0 1e-9 s] tt
} -returnCodes error -result {driver edge run has no rise_1}

# A straight ramp through every level gives the straight shape of the kit's thresholds
test shape-figures-ramp {a ramp's crossings give a shape that rises with level} -body {
    set figures [dict create]
    set k 0
    foreach level $wuxcor::waveform::levels {
        dict set figures rise_$k [list [expr {1e-9 + $level * 1e-10}] s]
        dict set figures fall_$k [list [expr {5e-9 + $level * 1e-10}] s]
        incr k
    }
    set shape [wuxcor::tolerance::shape_figures $figures tt]
    set times [lmap k [lsort -integer [lmap name [dict keys $shape] {expr {[string match shape_rise_* $name] ? [lindex [split $name _] end] : [continue]}}]] {
        lindex [dict get $shape shape_rise_$k] 0
    }]
    expr {[lsort -real $times] eq $times && [lindex $times 0] == 0}
} -result 1

# ------------------------------------------------------------------------
# Window and step
# ------------------------------------------------------------------------

test timing-lines-declare {a timed session sets its steps and margin and declares its vectors first} -body {
    set saved $wuxcor::tolerance::timing_override
    dict set wuxcor::tolerance::timing_override coupled {5 1e-9}
    set lines [wuxcor::tolerance::timing_lines coupled]
    set wuxcor::tolerance::timing_override $saved
    lrange $lines 1 3
} -result {{let edge_steps = 5} {let window_margin = 1e-09} {let step_at = 0}}

test timing-unknown-kind {a kind without a window and step is refused} -body {
    wuxcor::tolerance::timing arc
} -returnCodes error -match glob -result {no window and step for deck kind 'arc'*}

test replace-timing {both lines take the setting, every other line stays} -body {
    set deck "* t\nlet edge_steps = 0\nlet window_margin = 0\ntran \$&step_at \$&stop_at"
    split [wuxcor::tolerance::replace_timing $deck 2 5e-10] \n
} -result {{* t} {let edge_steps = 2} {let window_margin = 5e-10} {tran $&step_at $&stop_at}}

test replace-timing-missing {a deck without its margin line is refused} -body {
    wuxcor::tolerance::replace_timing "* t\nlet edge_steps = 0\ntran 1p 1n" 2 1e-9
} -returnCodes error -result {deck holds 1 window and step lines, not 2}

test timing-settings-reference-first {the reference is the old step over the bound window, then every pair} -body {
    set settings [wuxcor::tolerance::timing_settings coupled]
    list [lrange $settings 0 1] [dict size $settings]
} -result [list {{steps=0 margin=0} {0 0}} \
               [expr {[llength $wuxcor::tolerance::step_candidates] * [llength $wuxcor::tolerance::margin_candidates]}]]

test timing-settings-fixed-window {a kind whose window is its read tries steps only} -body {
    set margins {}
    foreach {label setting} [wuxcor::tolerance::timing_settings immunity] {
        lappend margins [lindex $setting 1]
    }
    lsort -unique $margins
} -result 0

test compare-volts-inside {an amplitude 0.49 mV off passes, whatever its share} -body {
    lrange [wuxcor::tolerance::compare_timing [figure_set lo_p0 0.01 V] [figure_set lo_p0 0.01049 V]] 0 0
} -result pass

test compare-volts-past {an amplitude 0.51 mV off fails} -body {
    set result [wuxcor::tolerance::compare_timing [figure_set lo_p0 0.9 V d_p0 1e-9 s] [figure_set lo_p0 0.90051 V d_p0 1e-9 s]]
    list [lindex $result 0] [format %.2f [lindex $result 6]] [lindex $result 7]
} -result {fail 0.51 lo_p0}

test compare-volts-time-past {a time past its bar fails beside an amplitude inside its own} -body {
    lindex [wuxcor::tolerance::compare_timing [figure_set lo_p0 0.9 V d_p0 1e-9 s] [figure_set lo_p0 0.9 V d_p0 1.0006e-9 s]] 0
} -result fail

test compare-volts-worst-later {the worst amplitude is the larger difference when it comes second} -body {
    lindex [wuxcor::tolerance::compare_timing [figure_set a 1.0 V b 1.0 V] [figure_set a 1.0001 V b 1.0003 V]] 7
} -result b

test compare-volts-worst-earlier {the worst amplitude is the larger difference when it comes first} -body {
    lindex [wuxcor::tolerance::compare_timing [figure_set a 1.0 V b 1.0 V] [figure_set a 1.0003 V b 1.0001 V]] 7
} -result a

test cheapest-order {the cheaper passing setting comes first, in either order} -body {
    list [wuxcor::tolerance::cheapest {r {1 1} x {1 1}} {r 10.0 x 4.0}] \
         [wuxcor::tolerance::cheapest {x {1 1} r {1 1}} {x 10.0 r 4.0}]
} -result {{x 4.0 r 10.0} {r 4.0 x 10.0}}

test cheapest-one-miss {a setting that misses on one deck is not taken however cheap} -body {
    wuxcor::tolerance::cheapest {r {1 1} x {1 0}} {r 10.0 x 4.0}
} -result {r 10.0}

test cheapest-none {no passing setting is refused} -body {
    wuxcor::tolerance::cheapest {r {0 1}} {r 10.0}
} -returnCodes error -result {no setting passed on every source deck}

test cheapest-no-time {a passing setting without a time is refused} -body {
    wuxcor::tolerance::cheapest {r {1 1}} {}
} -returnCodes error -result {setting r has no time}

test timing-sources-missing {a missing source of a timed kind stops the study before any run} -body {
    wuxcor::tolerance::timing_study [dict create corner tt work [file join $::test::tolerance::root nowork] \
        kinds coupled jobs 1]
} -returnCodes error -match glob -result {source run of deck kind coupled has no deck.sp: */nowork/tt/delay/din0_3/L600_S0.21/rise}

# A timed run of an RC with a 1 ns time constant: it passes 80 % 1.61 ns after its input,
# about 1.714 ns here, so a stop at 1.74 ns has settled and one at 1.68 ns runs the bound
proc timed_rc {margin} {
    set folder [file join $::test::tolerance::root timed_[string map {. p} $margin]]
    set saved $wuxcor::tolerance::timing_override
    dict set wuxcor::tolerance::timing_override coupled [list 2 $margin]
    set lines [wuxcor::tolerance::timing_lines coupled]
    set wuxcor::tolerance::timing_override $saved
    lappend lines {*}[wuxcor::delay::timed_tran 10e-12 0.2e-9 10e-9 {{out rise}} \
                          [wuxcor::liberty::corner_header tt] 1.8] \
        "meas tran upper when v(out)=1.44 cross=last" "let stopped = stop_at" "let stepped = step_at" \
        "print stopped" "print stepped" "print widened"
    set deck [join [list "* timed rc" "vin in 0 pwl(0 0 0.1n 0 0.11n 1.8)" "r1 in out 1k" "c1 out 0 1p" \
                        ".control" {*}$lines "quit" ".endc" ".end"] \n]
    wuxcor::ngspice::prepare $folder $deck
    wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
    set values [wuxcor::ngspice::results $folder {upper stopped stepped widened}]
    list [format %.3g [dict get $values stopped]] [format %.3g [dict get $values stepped]] \
        [expr {int([dict get $values widened])}] [format %.3f [expr {[dict get $values upper] * 1e9}]]
}

test timed-settled-just-past {a run just past its last threshold at the stop keeps its window} -body {
    timed_rc 1.54e-9
} -result {1.74e-09 5e-12 0 1.714}

test timed-unsettled-just-short {a run just short of its last threshold runs again over the bound} -body {
    timed_rc 1.48e-9
} -result {1e-08 5e-12 1 1.714}

test timing-table-follows-study {every timed kind's window and step is the setting that reports/tolerance.txt chose} -body {
    set channel [open [wuxcor::path reports tolerance.txt]]
    set text [read $channel]
    close $channel
    set at [string first "Window and step of the timed deck kinds" $text]
    if {$at < 0} {
        error "reports/tolerance.txt has no window and step part"
    }
    set section [string range $text [string first "Chosen:" $text $at] end]
    set misses {}
    set count 0
    foreach {- kind steps margin} [regexp -all -inline -line {^  (\S+)\s+steps=(\d+) margin=(\S+)\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+} $section] {
        incr count
        set margin [expr {$margin eq "0" ? 0 : [string map {ns e-9} $margin]}]
        lassign [wuxcor::tolerance::timing $kind] table_steps table_margin
        if {$table_steps != $steps || abs($table_margin - $margin) > 1e-15} {
            lappend misses "$kind {$table_steps $table_margin} against {$steps $margin}"
        }
    }
    list $count $misses
} -result [list [dict size $wuxcor::tolerance::timing_sources] {}]

# The level reads at the run's start and end only feed the check against the rail band
test figures-glitch-levels {a glitch run's peak is an amplitude, its width a time, its rail reads no figure} -body {
    set deck "meas tran base_s_low_1 find v(pin_s_1) at=1n\nmeas tran end_s_low_1 find v(aggressor_s_1) at=2n"
    set log "base_s_low_1 = 1e-6\nend_s_low_1 = 1.79\npeak_s_low_1 = 0.4\nhw_s_low_1 = 2e-10\ncq_s_low_1 = 5e-15"
    set figures [wuxcor::tolerance::figures glitch $deck $log]
    list [lsort [dict keys $figures]] [lmap name {peak_s_low_1 hw_s_low_1 cq_s_low_1} {lindex [dict get $figures $name] 1}]
} -result {{cq_s_low_1 hw_s_low_1 peak_s_low_1} {V s 1}}

test run-study-once {study runs write their seconds, and a finished run is not run again} -body {
    set root [file join $::test::tolerance::root study]
    file delete -force $root
    set source [file join $root source]
    file mkdir $source
    set deck "* rc\nv1 a 0 pwl(0 0 1n 0 1.1n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 3n\nmeas tran t50 when v(b)=0.5\nquit\n.endc\n.end"
    set channel [open [file join $source deck.sp] w]
    puts $channel $deck
    close $channel
    set plan {}
    foreach number {0 1} {
        lappend plan [list arc $source s$number [file join $root run.$number] $deck]
    }
    wuxcor::tolerance::run_study $root $plan 1 [list [list [lindex $plan 1] 0] [list [lindex $plan 0] 1]]
    set first [lmap entry $plan {file mtime [file join [lindex $entry 3] seconds.txt]}]
    after 1100
    wuxcor::tolerance::run_study $root $plan 1
    set second [lmap entry $plan {file mtime [file join [lindex $entry 3] seconds.txt]}]
    expr {$first eq $second && [llength $first] == 2}
} -result 1
