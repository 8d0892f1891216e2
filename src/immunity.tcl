# ------------------------------------------------------------------------
# immunity.tcl   noise immunity curves of the pin stages, ANTE, the curve
#                file, and their playback in ngspice
# ------------------------------------------------------------------------

# The curve is paper Section 3 (Energy-efficient Dynamic Circuit Design in the Presence of
# Crosstalk Noise): for each pulse width, the least pulse height that causes a logic
# error, and ANTE = E(V^2*T) over its points (equation 10). Here a logic error is a flip of
# the value that the stage captures at the next clk0 edge, read at Q once it has settled.
# A pin held low takes a rising pulse (polarity low), one held high a falling pulse.

namespace eval wuxcor::immunity {
    # Pulse widths at half height, in s: 40 ps times 1.29 to the power i, to 4 digits, so
    # that adjacent widths are at most 1.3 apart; the same list at every corner
    variable widths {}
    for {set i 0} {$i < 18} {incr i} {
        lappend widths [format %.4g [expr {40e-12 * pow(1.29, $i)}]]
    }
    unset i

    # CI sample: four widths of the list by index, din0[3]'s w1 held low, the middle (where
    # the alignment runs), 1.1 ns and the widest
    variable sample_indices {3 9 13 17}

    # Peak offsets after the clk0 edge that the alignment tries at the middle width, in s
    variable offsets {0.10e-9 0.15e-9 0.20e-9 0.25e-9 0.30e-9 0.35e-9}

    # Bisection steps between 0 and Vdd, and the clk0 edge's ramp
    variable steps 10
    variable clock_ramp 50e-12

    # Playback bracket on either side of the table value, in V
    variable near 0.040

    # Placement search at each width: the predicted placement and scan_count steps each
    # way, of 10 ps or a 40th of the width if that is longer; where the best is at an end,
    # up to extend_count more steps that way while they gain; then from the best, steps of
    # a half, a quarter and an eighth of the scan's each way while they gain, at most
    # step_count in a row. An improvement is bisected from this far below the best's lower
    # end.
    variable scan_step 10e-12
    variable scan_share 40
    variable scan_count 4
    variable extend_count 4
    variable fine_halvings 3
    variable step_count 3
    variable below 0.040

    # The capture edge comes this long after the width (so that the pulse starts after
    # time zero), Q is read this long after the edge
    variable lead 0.5e-9
    variable settle 1.2e-9

    # The pin-to-master delay run: a pulse of this share of Vdd, with clk0 held low
    variable probe_share [expr {1.0 / 6.0}]

    # Q counts as settled within this share of Vdd of a rail
    variable settled_share 0.1
}

# Command words as they paste into bash: a list or a bracketed word in quotes.
proc wuxcor::immunity::shown {words} {
    return [join [lmap word $words {expr {[llength $word] == 1 && ![string match {*[[]*} $word] ? $word : "'$word'"}}]]
}

# Pins and polarities of a command, each list checked: {pins polarities}
proc wuxcor::immunity::requested {options} {
    set pins [dict get $options pins]
    set polarities [dict get $options polarity]
    if {![llength $pins] || ![llength $polarities]} {
        error "give at least one pin and one polarity"
    }
    foreach polarity $polarities {
        check_polarity $polarity
    }
    return [list $pins $polarities]
}

proc wuxcor::immunity::check_polarity {polarity} {
    if {$polarity ni {low high}} {
        error "polarity must be low or high, not '$polarity'"
    }
}

# Timing of one width: {tclk tread stop}
proc wuxcor::immunity::timing {width} {
    variable lead
    variable settle
    set tclk [expr {max(1e-9, 2 * $width + $lead)}]
    set tread [expr {$tclk + $settle}]
    return [list $tclk $tread [expr {$tread + 50e-12}]]
}

# ------------------------------------------------------------------------
# Control script
# ------------------------------------------------------------------------

# Vectors that the loops read, declared in the const plot before any analysis so that
# every later plot updates the same ones.
proc wuxcor::immunity::preamble {} {
    return [list {*}[wuxcor::tolerance::timing_lines immunity] "let edge_at = 0" \
        "let lo = 0" "let hi = 0" "let mid = 0" "let sm = 0" "let worst = 0" "let d = 0" "let go = 0" \
        "let best = 0" "let boff = 0" "let tpk = 0" "let qa = 0" "let qb = 0" \
        "let found = 0" "let blo = 0" "let bhi = 0" "let soff = 0" "let bj = 0" "let bound = 0" "let near = 0" \
        "let better = 0" "let ta = 0" "let x = 0" "let base = 0" "let qba = 0" "let zero = 0"]
}

# The fastest stimulus edge of the runs that follow: the pulse's own edge or the clk0 ramp,
# whichever is shorter; every tran of the session takes its maximum step from it
proc wuxcor::immunity::edge_line {rise} {
    variable clock_ramp
    return [format "let edge_at = %.6g" [expr {min($rise, $clock_ramp)}]]
}

# The transient of an immunity run, which stops at its bound: the read of Q and a margin
proc wuxcor::immunity::tran_lines {stop} {
    return [join [wuxcor::delay::timed_tran edge_at "" $stop {} {} 0] \n]
}

# The pin's held level; every run after it resets the circuit.
proc wuxcor::immunity::held_line {polarity vdd} {
    return [format "alterparam held = %.6g" [expr {$polarity eq "low" ? 0.0 : $vdd}]]
}

# Captured-value tests of a polarity: {flip keep}
proc wuxcor::immunity::senses {polarity} {
    return [expr {$polarity eq "low" ? {gt lt} : {lt gt}}]
}

# One run at a pulse height, its captured Q measured as name
proc wuxcor::immunity::pulse_lines {name polarity amplitude tran read} {
    set sign [expr {$polarity eq "low" ? 1 : -1}]
    return [list [format "alterparam amp = %.6g" [expr {$sign * $amplitude}]] reset $tran "meas tran $name find v(q) $read"]
}

# Halvings of lo and hi, keeping in worst the reading furthest from both rails
proc wuxcor::immunity::halving_lines {polarity vdd count tran read} {
    set sign [expr {$polarity eq "low" ? 1 : -1}]
    set half [format %.6g [expr {$vdd / 2.0}]]
    lassign [senses $polarity] flip keep
    return [list \
        "repeat $count" \
        "let mid = (lo + hi) / 2" [format "let sm = %d * mid" $sign] "alterparam amp = \$&sm" reset $tran \
        "meas tran qm find v(q) $read" [format "let d = qm * (%.6g - qm)" $vdd] \
        "if d gt worst" "let worst = d" "end" \
        "if qm $flip $half" "let hi = mid" "else" "let lo = mid" "end" \
        "end"]
}

# Lines of one bracketed bisection at the width, clock and placement already set: both ends
# of the bracket, then the bisection only where 0 V keeps and Vdd flips the captured value.
proc wuxcor::immunity::bisect_lines {tag polarity vdd tread stop {low 0} {high ""}} {
    variable steps
    if {$high eq ""} {
        set high $vdd
    }
    set half [format %.6g [expr {$vdd / 2.0}]]
    lassign [senses $polarity] flip keep
    set tran [tran_lines $stop]
    set read [format "at=%.6g" $tread]
    return [list \
        {*}[pulse_lines qa_$tag $polarity $low $tran $read] "let qa = qa_$tag" \
        {*}[pulse_lines qb_$tag $polarity $high $tran $read] "let qb = qb_$tag" \
        [format "let lo = %.6g" $low] [format "let hi = %.6g" $high] "let worst = 0" \
        "let go = 0" "if qb $flip $half" "if qa $keep $half" "let go = 1" "end" "end" \
        "if go gt 0.5" {*}[halving_lines $polarity $vdd $steps $tran $read] "end" \
        "let lo_$tag = lo" "let hi_$tag = hi" "let worst_$tag = worst" "print lo_$tag hi_$tag worst_$tag"]
}

# The playback bracket around a table value: {low high count}, clamped to 0 and Vdd, with
# enough halvings to end no wider than the full bracket does
proc wuxcor::immunity::near_bracket {value vdd} {
    variable near
    if {![string is double -strict $value] || $value < 0 || $value > $vdd} {
        error "table value '$value' V is not between 0 and [format %.4g $vdd] V"
    }
    set low [format %.6g [expr {max(0.0, $value - $near)}]]
    set high [format %.6g [expr {min($vdd, $value + $near)}]]
    return [list $low $high [halvings [expr {$high - $low}] $vdd]]
}

# ------------------------------------------------------------------------
# Placement search
# ------------------------------------------------------------------------

# The least flipping amplitude over placements of the pulse against clk0. At each placement
# tried, one run at the lower end of the best bracket so far tells whether the placement
# needs less: where it keeps the captured value, the placement needs at least that much
# and is passed over; where it flips, a bisection from below that end gives the new best.
# The first placement that flips at all is bisected from 0 V, or in the playback from the
# table value's bracket. The session keeps in blo, bhi and soff the best bracket and its
# peak time, in found whether any placement flipped, and in worst the reading furthest
# from both rails.

# Halvings that bring a bracket of span V to the full bisection's Vdd / 2^steps or below
proc wuxcor::immunity::halvings {span vdd} {
    variable steps
    set count 0
    while {$span * 2 ** $steps > $vdd * 2 ** $count} {
        incr count
    }
    return $count
}

# One run at the amplitude in control vector name, its Q in vector q; the reading's distance
# from the rails goes into worst
proc wuxcor::immunity::probe_lines {q name polarity vdd tran read} {
    set sign [expr {$polarity eq "low" ? 1 : -1}]
    return [list [format "let sm = %d * %s" $sign $name] "alterparam amp = \$&sm" reset $tran \
                "meas tran $q find v(q) $read" [format "let d = $q * (%.6g - $q)" $vdd] "if d gt worst" "let worst = d" "end"]
}

# Bisection of lo and hi into the best bracket at placement x
proc wuxcor::immunity::settle_lines {polarity vdd count tran read} {
    return [list {*}[halving_lines $polarity $vdd $count $tran $read] \
                "let blo = lo" "let bhi = hi" "let soff = x" "let found = 1" "let better = 1"]
}

# Lines of one placement tried, its peak time in control vector x. first is the bracket of
# the first flip: {} for 0 V to Vdd, or {low high count} from a table value (near_bracket),
# after which near tells whether that bracket held.
proc wuxcor::immunity::try_lines {polarity vdd tran read first} {
    variable steps
    variable below
    set half [format %.6g [expr {$vdd / 2.0}]]
    lassign [senses $polarity] flip keep
    set full [format %.6g $vdd]
    set lines [list "alterparam tpk = \$&x" "if found lt 0.5"]
    if {![llength $first]} {
        # 0 V keeps the value at every placement, which the width's own 0 V run shows
        lappend lines "let ta = $full" {*}[probe_lines qt ta $polarity $vdd $tran $read] "let qb = qt" "let qba = ta" \
            "if qt $flip $half" "let lo = 0" "let hi = $full" {*}[settle_lines $polarity $vdd $steps $tran $read] "end"
    } else {
        lassign $first low high count
        lappend lines [format "let ta = %.6g" $high] {*}[probe_lines qt ta $polarity $vdd $tran $read] "let qb = qt" "let qba = ta" \
            "if qt $flip $half" \
            [format "let ta = %.6g" $low] {*}[probe_lines ql ta $polarity $vdd $tran $read] \
            "if ql $keep $half" \
            [format "let lo = %.6g" $low] [format "let hi = %.6g" $high] {*}[settle_lines $polarity $vdd $count $tran $read] \
            "let near = 1" \
            "else" \
            "let lo = 0" [format "let hi = %.6g" $low] {*}[settle_lines $polarity $vdd $steps $tran $read] \
            "end" \
            "else"
        if {$high < $vdd} {
            lappend lines "let ta = $full" {*}[probe_lines qt ta $polarity $vdd $tran $read] "let qb = qt" "let qba = ta" \
                "if qt $flip $half" \
                [format "let lo = %.6g" $high] "let hi = $full" {*}[settle_lines $polarity $vdd $steps $tran $read] \
                "end"
        }
        lappend lines "end"
    }
    # a later placement: one run at the best's lower end, and a bisection where it flips
    set count [halvings $below $vdd]
    lappend lines "else" "let ta = blo" {*}[probe_lines qt ta $polarity $vdd $tran $read] \
        "if qt $flip $half" \
        [format "let lo = blo - %.6g" $below] "if lo lt 0" "let lo = 0" "end" \
        "let ta = lo" {*}[probe_lines ql ta $polarity $vdd $tran $read] \
        "if ql $keep $half" \
        "let hi = blo" {*}[settle_lines $polarity $vdd $count $tran $read] \
        "else" \
        "let hi = lo" "let lo = 0" {*}[settle_lines $polarity $vdd $steps $tran $read] \
        "end" \
        "end" \
        "end"
    return $lines
}

# Vectors of a search, reset before each one
proc wuxcor::immunity::search_start {vdd} {
    return [list "let found = 0" [format "let blo = %.6g" $vdd] [format "let bhi = %.6g" $vdd] "let soff = 0" \
                "let bj = 0" "let bound = 0" "let worst = 0" "let near = 0" "let qb = 0" "let qba = 0" "let better = 0"]
}

proc wuxcor::immunity::search_end {tag} {
    set names [search_names $tag]
    return [list {*}[lmap name $names {
        if {$name eq "qa_$tag"} continue
        set short [lindex [split $name _] 0]
        string cat "let $name = " [dict get {found found lo blo hi bhi off soff worst worst bj bj bound bound near near qb qb qba qba} $short]
    }] "print [join [lrange $names 1 end]]"]
}

proc wuxcor::immunity::search_names {tag} {
    return [list qa_$tag qb_$tag qba_$tag found_$tag lo_$tag hi_$tag off_$tag worst_$tag bj_$tag bound_$tag near_$tag]
}

# Stepped placements: the 0 V run at the first, then each peak time of the list tried in turn
proc wuxcor::immunity::stepped_lines {tag polarity vdd tread stop placements first} {
    set tran [tran_lines $stop]
    set read [format "at=%.6g" $tread]
    set lines [list {*}[search_start $vdd] [format "let x = %.9g" [lindex $placements 0]] "alterparam tpk = \$&x" \
                   {*}[pulse_lines qa_$tag $polarity 0 $tran $read] {*}[zero_lines qa_$tag $polarity $vdd $tran $read]]
    foreach placement $placements {
        lappend lines [format "let x = %.9g" $placement] "let better = 0" {*}[try_lines $polarity $vdd $tran $read $first]
    }
    return [list {*}$lines "end" {*}[search_end $tag]]
}

# The scan's step at a width: 10 ps, or a 40th of the width where that is longer
proc wuxcor::immunity::scan_step_of {width} {
    variable scan_step
    variable scan_share
    return [format %.4g [expr {max($scan_step, $width / $scan_share)}]]
}

# The search at one width, around the predicted peak time in control vector base: the 0 V
# run there, the scan of base +-scan_count steps from the middle outwards, its extension
# where the best lies at an end, then the fine steps from the best. bound tells that the
# extension or a fine size still gained at its last step.
proc wuxcor::immunity::search_lines {tag polarity vdd tread stop first width} {
    variable scan_count
    variable extend_count
    variable fine_halvings
    variable step_count
    set step [scan_step_of $width]
    set tran [tran_lines $stop]
    set read [format "at=%.6g" $tread]
    set lines [list {*}[search_start $vdd] "let x = base" "alterparam tpk = \$&x" {*}[pulse_lines qa_$tag $polarity 0 $tran $read] \
                   {*}[zero_lines qa_$tag $polarity $vdd $tran $read]]
    foreach j [scan_order] {
        lappend lines [format "let x = base + %.6g" [expr {$j * $step}]] "let better = 0" \
            {*}[try_lines $polarity $vdd $tran $read $first] "if better gt 0.5" "let bj = $j" "end"
    }
    foreach sign {1 -1} {
        lappend lines "let go = 0" "if found gt 0.5" [format "if bj %s %d" [expr {$sign > 0 ? "gt" : "lt"}] [expr {$sign * $scan_count - $sign}]] \
            "let go = 1" "end" "end" \
            {*}[stride_lines $polarity $vdd $tran $read $first [expr {$sign * $step}] $extend_count]
    }
    for {set k 1} {$k <= $fine_halvings} {incr k} {
        set size [expr {$step / 2 ** $k}]
        foreach sign {1 -1} {
            lappend lines "let go = found" {*}[stride_lines $polarity $vdd $tran $read $first [expr {$sign * $size}] $step_count]
        }
    }
    return [list {*}$lines "end" {*}[search_end $tag]]
}

# Where the 0 V run flipped the captured value the width fails, so the search is left out
# after one Vdd run for the message
proc wuxcor::immunity::zero_lines {q polarity vdd tran read} {
    lassign [senses $polarity] flip
    return [list [format "if %s %s %.6g" $q $flip [expr {$vdd / 2.0}]] "let zero = 1" [format "let ta = %.6g" $vdd] \
                {*}[probe_lines qt ta $polarity $vdd $tran $read] "let qb = qt" "let qba = ta" \
                "else" "let zero = 0" "end" "if zero lt 0.5"]
}

# Steps of size from the best while go holds and they gain, at most count; bound is set
# where the last one still gained
proc wuxcor::immunity::stride_lines {polarity vdd tran read first size count} {
    return [list "repeat $count" "if go gt 0.5" [format "let x = soff + %.6g" $size] "let better = 0" \
                {*}[try_lines $polarity $vdd $tran $read $first] \
                "if better lt 0.5" "let go = 0" "end" "end" "end" "if go gt 0.5" "let bound = 1" "end"]
}

# Scan steps from the predicted placement: 0, 1, -1, 2, -2, ...
proc wuxcor::immunity::scan_order {} {
    variable scan_count
    set order 0
    for {set j 1} {$j <= $scan_count} {incr j} {
        lappend order $j -$j
    }
    return $order
}

# The result of a search: {kind immune|point amplitude lo hi peak qa qb near}. A 0 V run
# that flips fails with its captured value, so does a reading that has not settled and a
# search whose extension or fine steps still gained at their count.
proc wuxcor::immunity::searched {values tag polarity vdd what} {
    variable settled_share
    set qa [dict get $values qa_$tag]
    set qb [dict get $values qb_$tag]
    set qba [dict get $values qba_$tag]
    if {[flipped $qa $polarity $vdd "$what, 0 V pulse"]} {
        error [format "%s: a 0 V pulse flips the captured value (captured Q %.4f V with a 0 V pulse and %.4f V with a %.4g V pulse)" \
                   $what $qa $qb $qba]
    }
    set bound [expr {$settled_share * (1.0 - $settled_share) * $vdd * $vdd}]
    if {[dict get $values worst_$tag] > $bound} {
        error "$what: Q did not settle within [expr {int($settled_share * 100)}] % of a rail in the placement search"
    }
    foreach flag {found bound near} {
        set value [dict get $values ${flag}_$tag]
        if {$value != 0 && $value != 1} {
            error "$what: the session's $flag flag is $value, not 0 or 1"
        }
    }
    set near [expr {[dict get $values near_$tag] ? "held" : "fell_back"}]
    if {![dict get $values found_$tag]} {
        if {[flipped $qb $polarity $vdd "$what, [format %.4g $qba] V pulse"]} {
            error [format "%s: the session found no flip, but Q read %.4f V at its last %.4g V pulse" $what $qb $qba]
        }
        return [dict create kind immune qa $qa qb $qb near $near]
    }
    if {[dict get $values bound_$tag]} {
        error "$what: a placement step still lowered the amplitude at the last step of its count, so the search did not end"
    }
    set lo [dict get $values lo_$tag]
    set hi [dict get $values hi_$tag]
    return [dict create kind point amplitude [expr {($lo + $hi) / 2.0}] lo $lo hi $hi peak [dict get $values off_$tag] \
                qa $qa qb $qb near $near]
}

# ------------------------------------------------------------------------
# Command: placements
# ------------------------------------------------------------------------

# A command's lines on standard output and, with -report, in that file under the command
proc wuxcor::immunity::emit {lines options command words} {
    foreach line $lines {
        puts $line
    }
    if {[dict get $options report] ne ""} {
        set channel [open [dict get $options report] w]
        puts $channel [join [list "# bin/wuxcor $command [shown $words]" {*}$lines] \n]
        close $channel
        puts "wrote [dict get $options report]"
    }
}

# The least flipping amplitude of one width over placements stepped across the flipping
# window, against the stage library's noise table at that width. The session first runs
# Vdd at both ends of the steps, which must keep the captured value, so that the steps
# span the whole window.

proc wuxcor::immunity::placements_command {words} {
    set options [wuxcor::options $words [list \
        {pins {din0[3]} text "one macro input pin"} \
        {polarity high text "low: pin held low, rising pulse; high: held high, falling pulse"} \
        {corner tt} [list macro $wuxcor::bench::default_macro] {work build/wuxcor} {stages build/stages} \
        {stage ""} {models ""} \
        {lib "" text "stage Liberty with the noise tables; '' takes the committed lib/pins/<macro>_<corner>.lib"} \
        {width "" text "pulse width at half height in s; '' takes the table's first unseen width, as the playback"} \
        {from 100e-12 text "first peak time after the start of the clk0 ramp, in s"} \
        {to 400e-12 text "last peak time after the start of the clk0 ramp, in s"} \
        {step 5e-12 text "step of the peak time, in s, at most 5 ps"} \
        {report ""} {jobs 0}]]
    set result [placements $options]
    set lines [placements_lines $result]
    emit $lines $options placements $words
    return $result
}

namespace eval wuxcor::immunity {
    # The stepped placements: the coarsest step and the most steps that a command takes
    variable placement_step_max 5e-12
    variable placement_count_max 200
}

# Peak times after the clk0 edge from from to to in steps of step; each checked
proc wuxcor::immunity::placement_offsets {from to step} {
    variable placement_step_max
    variable placement_count_max
    foreach {name value} [list from $from to $to step $step] {
        if {![string is double -strict $value]} {
            error "-$name takes a time in s, not '$value'"
        }
    }
    if {$step <= 0 || $step > $placement_step_max * (1 + 1e-9)} {
        error [format "-step must be above 0 and at most %.4g ps, not %.4g ps" [expr {$placement_step_max * 1e12}] [expr {$step * 1e12}]]
    }
    if {$to <= $from} {
        error "-to must lie after -from"
    }
    set count [expr {int(round(($to - $from) / $step))}]
    if {abs($from + $count * $step - $to) > 1e-3 * $step} {
        error [format "-to is not a whole number of steps after -from (%.4g ps in steps of %.4g ps)" \
                   [expr {($to - $from) * 1e12}] [expr {$step * 1e12}]]
    }
    if {$count + 1 > $placement_count_max} {
        error "[expr {$count + 1}] placements are more than the $placement_count_max that a command takes"
    }
    set offsets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend offsets [format %.6g [expr {$from + $k * $step}]]
    }
    return $offsets
}

proc wuxcor::immunity::placements_runs {polarity vdd width offsets} {
    lassign [timing $width] tclk tread stop
    set tran [tran_lines $stop]
    set read [format "at=%.6g" $tread]
    set lines [list {*}[preamble] [held_line $polarity $vdd] \
                   "alterparam pw = [format %.6g $width]" [edge_line $width] [format "alterparam tclk = %.6g" $tclk]]
    foreach end {first last} offset [list [lindex $offsets 0] [lindex $offsets end]] {
        lappend lines [format "alterparam tpk = %.9g" [expr {$tclk + $offset}]] \
            {*}[pulse_lines qe_$end $polarity $vdd $tran $read]
    }
    set placements [lmap offset $offsets {expr {$tclk + $offset}}]
    return [list {*}$lines {*}[stepped_lines s $polarity $vdd $tread $stop $placements {}]]
}

proc wuxcor::immunity::placements_names {} {
    return [list qe_first qe_last {*}[search_names s]]
}

# The least over the stepped placements: {amplitude lo hi offset}; a step end that flips at
# Vdd, or no placement that flips, fails.
proc wuxcor::immunity::placements_result {values polarity vdd width offsets source} {
    set what [format "%s: width %.4g ps" $source [expr {$width * 1e12}]]
    foreach end {first last} offset [list [lindex $offsets 0] [lindex $offsets end]] {
        set q [dict get $values qe_$end]
        if {[flipped $q $polarity $vdd [format "%s, %.4g V pulse at %.4g ps" $what $vdd [expr {$offset * 1e12}]]]} {
            error [format "%s: a %.4g V pulse at %.4g ps after the clk0 edge flips the captured value (Q %.4f V), so the steps do not span the flipping window" \
                       $what $vdd [expr {$offset * 1e12}] $q]
        }
    }
    set result [searched $values s $polarity $vdd $what]
    if {[dict get $result kind] ne "point"} {
        error [format "%s: no placement from %.4g to %.4g ps flips the captured value at %.4g V" $what \
                   [expr {[lindex $offsets 0] * 1e12}] [expr {[lindex $offsets end] * 1e12}] $vdd]
    }
    lassign [timing $width] tclk
    return [dict merge $result [dict create offset [expr {[dict get $result peak] - $tclk}]]]
}

# The stage library of -lib, or the committed one of the macro and corner: {path library},
# read and checked against the corner
proc wuxcor::immunity::stage_library {options} {
    set corner [dict get $options corner]
    set lib [dict get $options lib]
    if {$lib eq ""} {
        set lib [wuxcor::path lib pins [dict get $options macro]_$corner.lib]
    }
    set library [wuxcor::liberty::read $lib]
    wuxcor::liberty::check_corner $library $corner $lib
    return [list $lib $library]
}

proc wuxcor::immunity::placements {options} {
    set corner [dict get $options corner]
    set vdd [dict get [wuxcor::kit::corner $corner] vdd]
    lassign [requested $options] pins polarities
    if {[llength $pins] != 1 || [llength $polarities] != 1} {
        error "give one pin and one polarity"
    }
    set polarity [lindex $polarities 0]
    set offsets [placement_offsets [dict get $options from] [dict get $options to] [dict get $options step]]
    wuxcor::ngspice::require_tools
    set stages [stages_of $options $pins]
    set models [wuxcor::ngspice::model_lines $corner [dict get $options models]]
    lassign [stage_library $options] lib library
    set pin [lindex [dict keys $stages] 0]
    set stage [dict get $stages $pin]
    set table [library_table $library $lib [dict get $stage cell] $polarity]
    set width [dict get $options width]
    if {$width eq ""} {
        set width [lindex [unseen_widths $table] 0]
    } elseif {![string is double -strict $width] || $width <= 0} {
        error "-width takes a width in s above 0, not '$width'"
    }
    set expected [interpolate $table $width]

    set base [wuxcor::lock::step [dict get $options work] $corner placements]
    set folder [file join $base [wuxcor::delay::net_folder $pin] ${polarity}_[format %.4g [expr {$width * 1e12}]]ps]
    set deck [deck [dict get $stage file] [dict get $stage cell] $models $corner \
                  [placements_runs $polarity $vdd $width $offsets] "stepped placements of [dict get $stage cell] held $polarity"]
    if {![wuxcor::ngspice::finished $folder $deck [placements_names]]} {
        wuxcor::ngspice::run_all [list [wuxcor::ngspice::prepare $folder $deck]] [file join $base placements.jobs] [dict get $options jobs]
    }
    set values [wuxcor::ngspice::results $folder [placements_names]]
    set result [placements_result $values $polarity $vdd $width $offsets [file join $folder ngspice.log]]
    return [dict merge $result [dict create pin $pin polarity $polarity width $width table $expected \
                                    error [expr {[dict get $result amplitude] - $expected}] offsets $offsets lib $lib \
                                    shown [pins_text $pin $stage] cell [dict get $stage cell]]]
}

proc wuxcor::immunity::placements_lines {result} {
    set offsets [dict get $result offsets]
    return [list \
        [format "Least flipping amplitude of %s (%s) held %s at %.1f ps over %d placements, %.4g to %.4g ps after the clk0 edge in steps of %.4g ps," \
             [dict get $result shown] [dict get $result cell] [dict get $result polarity] [expr {[dict get $result width] * 1e12}] \
             [llength $offsets] [expr {[lindex $offsets 0] * 1e12}] [expr {[lindex $offsets end] * 1e12}] \
             [expr {([lindex $offsets 1] - [lindex $offsets 0]) * 1e12}]] \
        "against the noise table of [wuxcor::relative [dict get $result lib]] read linearly at that width:" \
        [format "  least %.4f V (bracket %.4f to %.4f V) at %.1f ps after the clk0 edge" [dict get $result amplitude] \
             [dict get $result lo] [dict get $result hi] [expr {[dict get $result offset] * 1e12}]] \
        [format "  table %.4f V, error %+.2f mV" [dict get $result table] [expr {[dict get $result error] * 1e3}]] \
        [format "placement_error_mv = %.4f" [expr {abs([dict get $result error]) * 1e3}]]]
}

# The pin-to-master delay at one width: a small pulse with clk0 held low, from its peak to
# the master node probe's extreme.
proc wuxcor::immunity::delay_lines {tag polarity vdd width} {
    variable probe_share
    set sign [expr {$polarity eq "low" ? 1 : -1}]
    set peak [expr {2 * $width + 0.2e-9}]
    set stop [expr {$peak + $width + 0.6e-9}]
    # the probe inverts: a rising pulse pulls it down
    set extreme [expr {$polarity eq "low" ? "min_at" : "max_at"}]
    return [list "alterparam pw = [format %.6g $width]" [edge_line $width] "alterparam tclk = 1" [format "alterparam tpk = %.6g" $peak] \
        [format "alterparam amp = %.6g" [expr {$sign * $probe_share * $vdd}]] reset [tran_lines $stop] \
        [format "meas tran tx_%s %s v(probe) from=%.6g to=%.6g" $tag $extreme [expr {$peak - $width}] [expr {0.999 * $stop}]] \
        [format "let dly_%s = tx_%s - %.9g" $tag $tag $peak] "print dly_$tag"]
}

# Names that a curve session prints, by width index i and offset index k
proc wuxcor::immunity::bisect_names {tag} {
    return [list qa_$tag qb_$tag lo_$tag hi_$tag worst_$tag]
}

# Indices of the widths that a curve bisects: every one of the list, or with sample 1 the
# CI sample's four
proc wuxcor::immunity::indices {sample} {
    variable widths
    variable sample_indices
    if {$sample ni {0 1}} {
        error "sample takes 0 or 1, not '$sample'"
    }
    if {$sample} {
        return $sample_indices
    }
    set all {}
    for {set i 0} {$i < [llength $widths]} {incr i} {
        lappend all $i
    }
    return $all
}

proc wuxcor::immunity::curve_names {{sample 0}} {
    variable offsets
    set names {best boff}
    foreach i [indices $sample] {
        lappend names dly_w$i {*}[search_names w$i]
    }
    if {[middle] ni [indices $sample]} {
        lappend names dly_w[middle]
    }
    for {set k 0} {$k < [llength $offsets]} {incr k} {
        lappend names {*}[bisect_names a$k]
    }
    return $names
}

proc wuxcor::immunity::middle {} {
    variable widths
    return [expr {[llength $widths] / 2}]
}

# One pin and polarity: the delay at every width, the alignment at the middle width over the
# offsets, then at every width the placement search around the best offset corrected by its
# delay.
proc wuxcor::immunity::curve_runs {polarity vdd {sample 0}} {
    variable widths
    variable offsets
    set m [middle]
    set chosen [indices $sample]
    set delays [lsort -integer -unique [list {*}$chosen $m]]
    set lines [list {*}[preamble] [held_line $polarity $vdd]]
    foreach i $delays {
        lappend lines "let dly_w$i = 0"
    }
    foreach i $delays {
        set width [lindex $widths $i]
        lappend lines "* pin-to-master delay at width [format %.4g [expr {$width * 1e12}]] ps" \
            {*}[delay_lines w$i $polarity $vdd $width]
    }
    set width [lindex $widths $m]
    lassign [timing $width] tclk tread stop
    lappend lines "* alignment at the middle width" [format "let best = %.6g" [expr {2 * $vdd}]] \
        [format "let boff = %.6g" [lindex $offsets 0]]
    set k 0
    foreach offset $offsets {
        lappend lines "alterparam pw = [format %.6g $width]" [edge_line $width] [format "alterparam tclk = %.6g" $tclk] \
            [format "alterparam tpk = %.6g" [expr {$tclk + $offset}]] \
            {*}[bisect_lines a$k $polarity $vdd $tread $stop] \
            "if qb [expr {$polarity eq {low} ? {gt} : {lt}}] [format %.6g [expr {$vdd / 2.0}]]" \
            "if hi lt best" "let best = hi" [format "let boff = %.6g" $offset] "end" "end"
        incr k
    }
    lappend lines "print best boff"
    foreach i $chosen {
        set width [lindex $widths $i]
        lassign [timing $width] tclk tread stop
        lappend lines "* width [format %.4g [expr {$width * 1e12}]] ps" \
            "alterparam pw = [format %.6g $width]" [edge_line $width] [format "alterparam tclk = %.6g" $tclk] \
            [format "let base = %.9g + boff - (dly_w%d - dly_w%d)" $tclk $i $m] \
            {*}[search_lines w$i $polarity $vdd $tread $stop {} $width]
    }
    return $lines
}

proc wuxcor::immunity::deck {stage cell models corner runs title} {
    variable clock_ramp
    return [wuxcor::ngspice::render immunity.sp [dict create TITLE $title CORNER_NAME $corner MODELS $models \
        STAGE $stage STAGE_CELL $cell CLOCK_RAMP [format %.6g $clock_ramp] RUNS [join $runs \n]]]
}

# ------------------------------------------------------------------------
# Reading a session
# ------------------------------------------------------------------------

# Captured value of a reading: 1 where it flipped, 0 where it kept; one that has not
# settled within its share of Vdd of a rail stops the command.
proc wuxcor::immunity::flipped {q polarity vdd what} {
    variable settled_share
    if {$q > $settled_share * $vdd && $q < (1.0 - $settled_share) * $vdd} {
        error [format "%s: Q at %.4f V has not settled" $what $q]
    }
    set high [expr {$q > $vdd / 2.0}]
    return [expr {$polarity eq "low" ? $high : !$high}]
}

# One bisection: {kind immune|point amplitude lo hi qa qb}; a 0 V pulse that flips fails
# with both captured values.
proc wuxcor::immunity::bisection {values tag polarity vdd what} {
    set qa [dict get $values qa_$tag]
    set qb [dict get $values qb_$tag]
    set zero [flipped $qa $polarity $vdd "$what, 0 V pulse"]
    set full [flipped $qb $polarity $vdd "$what, [format %.4g $vdd] V pulse"]
    set shown [format "captured Q %.4f V with a 0 V pulse and %.4f V with a %.4g V pulse" $qa $qb $vdd]
    if {$zero} {
        error "$what: a 0 V pulse flips the captured value ($shown)"
    }
    if {!$full} {
        return [dict create kind immune qa $qa qb $qb]
    }
    return [point_of $values $tag $vdd $what]
}

# The point of a bisection that ran, once its halvings have all settled
proc wuxcor::immunity::point_of {values tag vdd what} {
    variable settled_share
    set bound [expr {$settled_share * (1.0 - $settled_share) * $vdd * $vdd}]
    if {[dict get $values worst_$tag] > $bound} {
        error "$what: Q did not settle within [expr {int($settled_share * 100)}] % of a rail in the bisection"
    }
    set lo [dict get $values lo_$tag]
    set hi [dict get $values hi_$tag]
    return [dict create kind point amplitude [expr {($lo + $hi) / 2.0}] lo $lo hi $hi \
                qa [dict get $values qa_$tag] qb [dict get $values qb_$tag]]
}

# The curve of a session: each listed width immune (no placement of its search flips the
# captured value at Vdd) or the least over its search, the narrowest flipping width w1, and
# the alignment. A width above w1 that is immune fails.
proc wuxcor::immunity::curve_of {values polarity vdd source {sample 0}} {
    variable widths
    variable offsets
    set rows {}
    set first ""
    foreach i [indices $sample] {
        set width [lindex $widths $i]
        set what [format "%s: width %.4g ps" $source [expr {$width * 1e12}]]
        set result [searched $values w$i $polarity $vdd $what]
        if {[dict get $result kind] eq "immune" && $first ne ""} {
            error [format "%s keeps the captured value at %.4g V although the narrower %.4g ps flips it; immunity must fall with width (captured Q %.4f V with a 0 V pulse and %.4f V with a %.4g V pulse)" \
                       $what $vdd [expr {$first * 1e12}] [dict get $result qa] [dict get $result qb] $vdd]
        }
        if {[dict get $result kind] eq "point" && $first eq ""} {
            set first $width
        }
        lappend rows [dict merge $result [dict create width $width delay [dict get $values dly_w$i]]]
    }
    if {$first eq ""} {
        set last [lindex $rows end]
        error [format "%s: no listed width flips the captured value at %.4g V (widest: captured Q %.4f V with a 0 V pulse and %.4f V with a %.4g V pulse)" \
                   $source $vdd [dict get $last qa] [dict get $last qb] $vdd]
    }
    set alignment {}
    set k 0
    foreach offset $offsets {
        set result [bisection $values a$k $polarity $vdd [format "%s: alignment offset %.4g ps" $source [expr {$offset * 1e12}]]]
        lappend alignment [dict merge $result [dict create offset $offset]]
        incr k
    }
    set best [least [lmap entry $alignment {expr {[dict get $entry kind] eq "point" ? $entry : [continue]}}] hi]
    if {abs([dict get $best offset] - [dict get $values boff]) > 1e-15} {
        error "$source: the session placed the widths at offset [dict get $values boff] s, the least amplitude is at [dict get $best offset] s"
    }
    return [dict create polarity $polarity rows $rows w1 $first offset [dict get $best offset] alignment $alignment \
                middle [lindex $widths [middle]] middle_delay [dict get $values dly_w[middle]]]
}

# The entry of a list of dicts whose key is least; the first of equals.
proc wuxcor::immunity::least {entries key} {
    if {![llength $entries]} {
        error "no $key to compare"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry $key] < [dict get $best $key]} {
            set best $entry
        }
    }
    return $best
}

# The table points of a curve: {width amplitude ...} from w1 on.
proc wuxcor::immunity::points {curve} {
    set points {}
    foreach row [dict get $curve rows] {
        if {[dict get $row kind] eq "point"} {
            lappend points [dict get $row width] [dict get $row amplitude]
        }
    }
    return $points
}

# Paper equation 10: ANTE = E(V^2*T) over the curve's points {width amplitude ...}, in V^2*s.
proc wuxcor::immunity::ante {points} {
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "ANTE needs one point at least, as width and amplitude pairs"
    }
    set sum 0.0
    foreach {width amplitude} $points {
        set sum [expr {$sum + $amplitude * $amplitude * $width}]
    }
    return [expr {$sum / ([llength $points] / 2)}]
}

# Linear interpolation of a table {width amplitude ...} in width, as a Liberty reader takes
# it; a width outside the table is refused.
proc wuxcor::immunity::interpolate {points width} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "a noise table needs two points at least"
    }
    set first [lindex $points 0]
    set last [lindex $points end-1]
    if {$width < $first || $width > $last} {
        error [format "width %.4g ps is outside the noise table's %.4g to %.4g ps; it is not extrapolated" \
                   [expr {$width * 1e12}] [expr {$first * 1e12}] [expr {$last * 1e12}]]
    }
    set previous ""
    foreach {w a} $points {
        if {$previous ne ""} {
            lassign $previous pw pa
            if {$w <= $pw} {
                error "the noise table's widths do not rise at [format %.4g [expr {$w * 1e12}]] ps"
            }
            if {$width <= $w} {
                return [expr {$pa + ($a - $pa) * ($width - $pw) / ($w - $pw)}]
            }
        }
        set previous [list $w $a]
    }
    return [lindex $points end]
}

# ------------------------------------------------------------------------
# Curve file
# ------------------------------------------------------------------------

# One block per pin and polarity:
#   curve PIN POLARITY offset S middle S middle_delay S w1 S
#   width S immune QA QB delay S
#   width S point AMPLITUDE LO HI QA QB delay S peak S
#   end
proc wuxcor::immunity::curve_lines {pin curve} {
    set lines [list [format "curve %s %s offset %.6g middle %.6g middle_delay %.6g w1 %.6g" $pin \
                         [dict get $curve polarity] [dict get $curve offset] [dict get $curve middle] \
                         [dict get $curve middle_delay] [dict get $curve w1]]]
    foreach row [dict get $curve rows] {
        if {[dict get $row kind] eq "immune"} {
            lappend lines [format "width %.6g immune %.6g %.6g delay %.6g" [dict get $row width] \
                               [dict get $row qa] [dict get $row qb] [dict get $row delay]]
        } else {
            lappend lines [format "width %.6g point %.6g %.6g %.6g %.6g %.6g delay %.6g peak %.6g" [dict get $row width] \
                               [dict get $row amplitude] [dict get $row lo] [dict get $row hi] \
                               [dict get $row qa] [dict get $row qb] [dict get $row delay] [dict get $row peak]]
        }
    }
    lappend lines end
    return $lines
}

proc wuxcor::immunity::write_curves {path curves command} {
    set lines [list "# Noise immunity curves, generated by $command (src/immunity.tcl); not edited by hand." \
                   "# Widths, offsets and delays in s, amplitudes and captured Q in V."]
    foreach {key curve} $curves {
        lassign $key pin polarity
        if {[dict exists $curve cell]} {
            lappend lines "# [dict get $curve cell], answering for [join [dict get $curve pins] {, }]"
        }
        lappend lines {*}[curve_lines $pin $curve]
    }
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# Curves by {pin polarity}; every line must parse.
proc wuxcor::immunity::read_curves {path} {
    if {![file readable $path]} {
        error "curve file not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set curves [dict create]
    set current ""
    set number 0
    set number_re {[-+0-9.eE]+}
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {$current eq "" && [regexp "^curve (\\S+) (low|high) offset ($number_re) middle ($number_re) middle_delay ($number_re) w1 ($number_re)\$" \
                                   $line -> pin polarity offset middle delay w1]} {
            set current [list $pin $polarity]
            set curve [dict create polarity $polarity offset $offset middle $middle middle_delay $delay w1 $w1 rows {}]
            continue
        }
        if {$current ne "" && [regexp "^width ($number_re) immune ($number_re) ($number_re) delay ($number_re)\$" $line -> width qa qb delay]} {
            dict lappend curve rows [dict create kind immune width $width qa $qa qb $qb delay $delay]
            continue
        }
        if {$current ne "" && [regexp "^width ($number_re) point ($number_re) ($number_re) ($number_re) ($number_re) ($number_re) delay ($number_re) peak ($number_re)\$" \
                                   $line -> width amplitude lo hi qa qb delay peak]} {
            dict lappend curve rows [dict create kind point width $width amplitude $amplitude lo $lo hi $hi qa $qa qb $qb \
                                         delay $delay peak $peak]
            continue
        }
        if {$current ne "" && $line eq "end"} {
            if {![llength [points $curve]] } {
                error "$path:$number: curve [join $current] has no point"
            }
            dict set curves $current $curve
            set current ""
            continue
        }
        error "$path:$number: unparsed line: $line"
    }
    if {$current ne ""} {
        error "$path: curve [join $current] has no end line"
    }
    foreach value [list {*}[dict values $curves]] {
        foreach row [dict get $value rows] {
            dict for {key number} $row {
                if {$key ni {kind} && ![string is double -strict $number]} {
                    error "$path: $key '$number' is not a number"
                }
            }
        }
    }
    return $curves
}

# ------------------------------------------------------------------------
# Command: curves
# ------------------------------------------------------------------------

proc wuxcor::immunity::command {words} {
    set options [wuxcor::options $words [list \
        {pins {din0[3] addr0[2] csb0} text "macro input pins whose curves are built"} \
        {polarity {low high} text "low: pin held low, rising pulse; high: held high, falling pulse"} \
        {corner tt} [list macro $wuxcor::bench::default_macro] {work build/wuxcor} {stages build/stages} \
        {stage ""} {models ""} \
        {out "" text "curve file to write; '' writes <work>/lib/pins/<macro>_<corner>.curves"} \
        {sample 0 bool "0 or 1; 1 bisects only the CI sample's four widths of the list"} \
        {report ""} {jobs 0}]]
    set result [curves $options]
    foreach line [curve_summary $result] {
        puts $line
    }
    if {[dict get $options report] ne ""} {
        set channel [open [dict get $options report] w]
        puts $channel [join [list "# bin/wuxcor immunity [shown $words]" {*}[curve_report $result]] \n]
        close $channel
        puts "wrote [dict get $options report]"
    }
    return $result
}

# Stage netlists of the pins, one per distinct stage cell: {pin {cell file pins}}, keyed by
# the pin that names the cell in the pin table, pins being those asked that it answers for.
# -stage names one in place of the table's, so it takes one pin, which keys it.
proc wuxcor::immunity::stages_of {options pins} {
    set corner [dict get $options corner]
    set macro [dict get $options macro]
    wuxcor::bench::check_pins $macro $pins
    set given [dict get $options stage]
    if {$given ne ""} {
        if {[llength $pins] != 1} {
            error "-stage names one stage netlist, so give one pin, not [llength $pins]"
        }
        set stage [wuxcor::bench::pin_stage "" $corner $macro [lindex $pins 0] $given]
        return [dict create [lindex $pins 0] [dict merge $stage [dict create file [file normalize $given] pins $pins]]]
    }
    set table [wuxcor::bench::read_pin_table \
                   [wuxcor::bench::pin_table_file [file join [dict get $options stages] $corner] $macro]]
    set stages [dict create]
    foreach pin $pins {
        set stage [wuxcor::bench::stage_of [dict get $options stages] $corner $macro $pin]
        set key [lindex [dict get [wuxcor::bench::cell_pins $table] [dict get $stage cell]] 0]
        if {[dict exists $stages $key]} {
            dict set stages $key pins [list {*}[dict get $stages $key pins] $pin]
        } else {
            dict set stages $key [dict create cell [dict get $stage cell] file [file normalize [dict get $stage file]] \
                                      pins [list $pin]]
        }
    }
    return $stages
}

# Pins that a stage answers for, as shown beside its key pin: "din0[3] (also addr0[2])"
proc wuxcor::immunity::pins_text {key stage} {
    if {![dict exists $stage pins]} {
        return $key
    }
    set others [lsearch -all -inline -not -exact [dict get $stage pins] $key]
    if {![llength $others]} {
        return $key
    }
    return "$key (also [join $others {, }])"
}

proc wuxcor::immunity::curves {options} {
    set corner [dict get $options corner]
    set vdd [dict get [wuxcor::kit::corner $corner] vdd]
    lassign [requested $options] pins polarities
    wuxcor::ngspice::require_tools
    set sample [expr {[dict exists $options sample] ? [dict get $options sample] : 0}]
    indices $sample
    set stages [stages_of $options $pins]
    set models [wuxcor::ngspice::model_lines $corner [dict get $options models]]
    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join [dict get $options work] lib pins [dict get $options macro]_$corner.curves]
    }
    set base [wuxcor::lock::step [dict get $options work] $corner immunity]
    set folders {}
    set plans {}
    dict for {pin stage} $stages {
        foreach polarity $polarities {
            set folder [file join $base [wuxcor::delay::net_folder $pin] \
                            [expr {$sample ? "sample_$polarity" : "curve_$polarity"}]]
            set deck [deck [dict get $stage file] [dict get $stage cell] $models $corner \
                          [curve_runs $polarity $vdd $sample] "noise immunity curve of [dict get $stage cell] held $polarity"]
            if {![wuxcor::ngspice::finished $folder $deck [curve_names $sample]]} {
                lappend folders [wuxcor::ngspice::prepare $folder $deck]
            }
            lappend plans [list $pin $polarity] $folder
        }
    }
    if {[llength $folders]} {
        wuxcor::ngspice::run_all $folders [file join $base curves.jobs] [dict get $options jobs]
    }
    set curves {}
    foreach {key folder} $plans {
        set values [wuxcor::ngspice::results $folder [curve_names $sample]]
        set curve [curve_of $values [lindex $key 1] $vdd [file join $folder ngspice.log] $sample]
        dict set curve ante [ante [points $curve]]
        dict set curve folder $folder
        dict set curve cell [dict get $stages [lindex $key 0] cell]
        dict set curve pins [dict get $stages [lindex $key 0] pins]
        lappend curves $key $curve
    }
    set command [list -pins $pins -polarity $polarities -corner $corner]
    if {$sample} {
        lappend command -sample 1
    }
    write_curves $out $curves "bin/wuxcor immunity [shown $command]"
    return [dict create corner $corner vdd $vdd curves $curves out $out]
}

proc wuxcor::immunity::curve_summary {result} {
    set lines {}
    foreach {key curve} [dict get $result curves] {
        lassign $key pin polarity
        set points [points $curve]
        lappend lines [format "%-9s held %-4s w1 %.1f ps, widest %.1f ps at %.4f V, offset %.0f ps, ANTE %.5g V^2*ns" \
                           [pins_text $pin $curve] $polarity [expr {[dict get $curve w1] * 1e12}] [expr {[lindex $points end-1] * 1e12}] \
                           [lindex $points end] [expr {[dict get $curve offset] * 1e12}] [expr {[dict get $curve ante] * 1e9}]]
    }
    lappend lines "wrote [dict get $result out]"
    return $lines
}

# Curves in the report: table, then a text plot of amplitude against log width.
proc wuxcor::immunity::curve_report {result} {
    set vdd [dict get $result vdd]
    set lines {}
    foreach {key curve} [dict get $result curves] {
        lassign $key pin polarity
        lappend lines "" [format "Curve of %s held %s (%s): alignment's least at %.0f ps after the clk0 edge at the middle width (%.1f ps), ANTE %.5g V^2*ns" \
                              [pins_text $pin $curve] $polarity [dict get $curve cell] [expr {[dict get $curve offset] * 1e12}] [expr {[dict get $curve middle] * 1e12}] \
                              [expr {[dict get $curve ante] * 1e9}]] \
            [format "  %10s  %-7s %9s  %-19s  %9s  %s" "width ps" kind "amp V" "bracket seen V" "delay ps" "least's peak after clk0 ps"]
        foreach row [dict get $curve rows] {
            if {[dict get $row kind] eq "immune"} {
                lappend lines [format "  %10.1f  %-7s %9s  %-19s  %9.1f  %s" [expr {[dict get $row width] * 1e12}] immune "-" \
                                   [format "0 keeps, %.2f keeps" $vdd] [expr {[dict get $row delay] * 1e12}] "-"]
            } else {
                lassign [timing [dict get $row width]] tclk
                lappend lines [format "  %10.1f  %-7s %9.4f  %-19s  %9.1f  %.2f" [expr {[dict get $row width] * 1e12}] point \
                                   [dict get $row amplitude] [format "%.4f to %.4f" [dict get $row lo] [dict get $row hi]] \
                                   [expr {[dict get $row delay] * 1e12}] [expr {([dict get $row peak] - $tclk) * 1e12}]]
            }
        }
        lappend lines {*}[plot [points $curve] $vdd]
    }
    return $lines
}

# Text plot: one row per listed point, a bar as long as its amplitude.
proc wuxcor::immunity::plot {points vdd} {
    set lines [list "  amplitude against width (each # is [format %.3f [expr {$vdd / 50.0}]] V; | marks Vdd)"]
    foreach {width amplitude} $points {
        set count [expr {int(round($amplitude / $vdd * 50))}]
        lappend lines [format "  %8.1f ps %-50s|" [expr {$width * 1e12}] [string repeat # $count]]
    }
    return $lines
}

# ------------------------------------------------------------------------
# Noise tables in a stage library
# ------------------------------------------------------------------------

# The noise table of a stage cell's data pin and polarity as {width_s height_V ...}, from
# the setup_rising group where the writer puts it; a missing or garbled table fails.
proc wuxcor::immunity::library_table {library path cell polarity} {
    set cells [wuxcor::liberty::subgroups $library cell $cell]
    if {[llength $cells] != 1} {
        error "$path: no cell $cell"
    }
    set found {}
    foreach pin [wuxcor::liberty::subgroups [lindex $cells 0] pin] {
        foreach timing [wuxcor::liberty::subgroups $pin timing] {
            lappend found {*}[wuxcor::liberty::subgroups $timing noise_immunity_$polarity]
        }
    }
    if {[llength $found] != 1} {
        error "$path: $cell has [llength $found] noise_immunity_$polarity tables, one expected"
    }
    set attributes [dict get [lindex $found 0] attributes]
    foreach key {index_1 values} {
        if {![dict exists $attributes $key]} {
            error "$path: the noise_immunity_$polarity table of $cell has no $key"
        }
    }
    if {[catch {
        set widths [wuxcor::liberty::numbers [dict get $attributes index_1]]
        set heights [wuxcor::liberty::numbers [join [dict get $attributes values] ,]]
    } message]} {
        error "$path: the noise_immunity_$polarity table of $cell: $message"
    }
    if {[llength $widths] < 2 || [llength $widths] != [llength $heights]} {
        error "$path: the noise_immunity_$polarity table of $cell has [llength $widths] widths and [llength $heights] values"
    }
    set points {}
    foreach width $widths height $heights {
        lappend points [format %.9g [expr {$width * 1e-9}]] $height
    }
    return $points
}

# Four widths that the curve never saw: the geometric middle of its first interval, of the
# intervals a third and two thirds along, and of its last.
proc wuxcor::immunity::unseen_widths {points} {
    set widths [lmap {width height} $points {set width}]
    set count [expr {[llength $widths] - 1}]
    if {$count < 4} {
        error "a curve of [llength $widths] points has too few intervals for four unseen widths"
    }
    set chosen {}
    foreach at [list 0 [expr {$count / 3}] [expr {(2 * $count) / 3}] [expr {$count - 1}]] {
        lappend chosen [format %.6g [expr {sqrt([lindex $widths $at] * [lindex $widths $at+1])}]]
    }
    if {[llength [lsort -unique $chosen]] != 4} {
        error "the unseen widths of the curve are not four different ones: [join $chosen {, }]"
    }
    return $chosen
}

# Playback session of one pin and polarity: for each width the delay run, then the curve's
# placement search around the curve's offset corrected by the delay, whose first bisection
# starts from the table value's bracket at that width.
proc wuxcor::immunity::playback_runs {polarity vdd curve table widths} {
    set lines [list {*}[preamble] [held_line $polarity $vdd]]
    set i 0
    foreach width $widths {
        lappend lines "let dly_p$i = 0"
        incr i
    }
    set i 0
    foreach width $widths {
        lappend lines {*}[delay_lines p$i $polarity $vdd $width]
        incr i
    }
    set i 0
    foreach width $widths {
        lassign [timing $width] tclk tread stop
        set first [near_bracket [interpolate $table $width] $vdd]
        lappend lines "alterparam pw = [format %.6g $width]" [edge_line $width] [format "alterparam tclk = %.6g" $tclk] \
            [format "let base = %.9g + %.9g - (dly_p%d - %.9g)" $tclk [dict get $curve offset] $i [dict get $curve middle_delay]] \
            {*}[search_lines p$i $polarity $vdd $tread $stop $first $width]
        incr i
    }
    return $lines
}

proc wuxcor::immunity::playback_names {widths} {
    set names {}
    set i 0
    foreach width $widths {
        lappend names dly_p$i {*}[search_names p$i]
        incr i
    }
    return $names
}

# The playback rows of a session: width, searched height and its peak after the clk0 edge,
# the table's height, the difference, and whether the table's bracket held.
proc wuxcor::immunity::playback_rows {values polarity vdd widths table source} {
    set rows {}
    set i 0
    foreach width $widths {
        set what [format "%s: width %.4g ps" $source [expr {$width * 1e12}]]
        set expected [interpolate $table $width]
        set result [searched $values p$i $polarity $vdd $what]
        if {[dict get $result kind] ne "point"} {
            error "$what keeps the captured value at [format %.4g $vdd] V inside the curve's range"
        }
        lassign [timing $width] tclk
        lappend rows [dict merge $result [dict create width $width table $expected bracket [dict get $result near] \
                                                 offset [expr {[dict get $result peak] - $tclk}] \
                                                 error [expr {[dict get $result amplitude] - $expected}]]]
        incr i
    }
    return $rows
}

# The entry whose key is largest in size; the first of equals.
proc wuxcor::immunity::worst_error {rows} {
    if {![llength $rows]} {
        error "no playback row to compare"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([dict get $row error]) > abs([dict get $best error])} {
            set best $row
        }
    }
    return $best
}

# ------------------------------------------------------------------------
# Command: playback
# ------------------------------------------------------------------------

proc wuxcor::immunity::playback_command {words} {
    set options [wuxcor::options $words [list \
        {pins {din0[3] addr0[2] csb0} text "macro input pins whose noise tables are played back, once per stage cell"} \
        {polarity {low high} text "low: pin held low, rising pulse; high: held high, falling pulse"} \
        {corner tt} [list macro $wuxcor::bench::default_macro] {work build/wuxcor} {stages build/stages} \
        {stage ""} {models ""} \
        {lib "" text "stage Liberty with the noise tables; '' takes the committed lib/pins/<macro>_<corner>.lib"} \
        {curves "" text "curve file of those tables; '' takes the committed lib/pins/<macro>_<corner>.curves"} \
        {report ""} {jobs 0}]]
    set result [playback $options]
    set lines [playback_lines $result]
    emit $lines $options playback $words
    return $result
}

proc wuxcor::immunity::playback {options} {
    set corner [dict get $options corner]
    set vdd [dict get [wuxcor::kit::corner $corner] vdd]
    set macro [dict get $options macro]
    lassign [requested $options] pins polarities
    wuxcor::ngspice::require_tools
    set stages [stages_of $options $pins]
    set models [wuxcor::ngspice::model_lines $corner [dict get $options models]]
    lassign [stage_library $options] lib library
    set file [dict get $options curves]
    if {$file eq ""} {
        set file [wuxcor::path lib pins ${macro}_$corner.curves]
    }
    set curves [read_curves $file]
    set plans {}
    foreach pin [dict keys $stages] {
        foreach polarity $polarities {
            if {![dict exists $curves [list $pin $polarity]]} {
                error "$file: no curve of $pin held $polarity"
            }
            set curve [dict get $curves [list $pin $polarity]]
            set table [library_table $library $lib [dict get $stages $pin cell] $polarity]
            lappend plans [list $pin $polarity $curve $table [unseen_widths $table]]
        }
    }

    set base [wuxcor::lock::step [dict get $options work] $corner playback]
    set folders {}
    set sessions {}
    foreach plan $plans {
        lassign $plan pin polarity curve table widths
        set folder [file join $base [wuxcor::delay::net_folder $pin] $polarity]
        set deck [deck [dict get $stages $pin file] [dict get $stages $pin cell] $models $corner \
                      [playback_runs $polarity $vdd $curve $table $widths] \
                      "noise table playback of [dict get $stages $pin cell] held $polarity"]
        if {![wuxcor::ngspice::finished $folder $deck [playback_names $widths]]} {
            lappend folders [wuxcor::ngspice::prepare $folder $deck]
        }
        lappend sessions $plan $folder
    }
    if {[llength $folders]} {
        wuxcor::ngspice::run_all $folders [file join $base playback.jobs] [dict get $options jobs]
    }
    set rows {}
    foreach {plan folder} $sessions {
        lassign $plan pin polarity curve table widths
        set values [wuxcor::ngspice::results $folder [playback_names $widths]]
        foreach row [playback_rows $values $polarity $vdd $widths $table [file join $folder ngspice.log]] {
            lappend rows [dict merge $row [dict create pin $pin polarity $polarity \
                                               shown [pins_text $pin [dict get $stages $pin]]]]
        }
    }
    return [dict create corner $corner rows $rows worst [worst_error $rows] lib $lib curves $file stages $stages]
}

proc wuxcor::immunity::playback_lines {result} {
    variable near
    variable scan_step
    variable scan_share
    variable scan_count
    variable extend_count
    variable fine_halvings
    set lines [list "Noise tables of [wuxcor::relative [dict get $result lib]] played back in ngspice at widths that the curves" \
                   "([wuxcor::relative [dict get $result curves]]) never saw, each the least over the curves' placement search." \
                   "One session per stage cell and polarity, for every pin that the cell answers for:"]
    dict for {pin stage} [dict get $result stages] {
        lappend lines "  [pins_text $pin $stage]: [dict get $stage cell]"
    }
    lappend lines [format "The search tries the curve's offset moved by the width's own delay and %d steps each way of %.4g ps or a %dth of the width," \
                       $scan_count [expr {$scan_step * 1e12}] $scan_share] \
        [format "up to %d more where the best is at an end, then from the best steps of a half down to a %dth of that step each way." \
             $extend_count [expr {2 ** $fine_halvings}]] \
        "Its first bisection starts from the table value +-[format %.0f [expr {$near * 1e3}]] mV and falls back where the flip lies outside."
    lappend lines [format "  %-9s %-5s %10s %10s %10s %9s  %-9s  %s" pin held "width ps" "ngspice V" "table V" "error mV" bracket "peak after clk0 ps"]
    set fell 0
    foreach row [dict get $result rows] {
        if {[dict get $row bracket] eq "fell_back"} {
            incr fell
        }
        lappend lines [format "  %-9s %-5s %10.1f %10.4f %10.4f %+9.2f  %-9s  %.2f" [dict get $row pin] [dict get $row polarity] \
                           [expr {[dict get $row width] * 1e12}] [dict get $row amplitude] [dict get $row table] \
                           [expr {[dict get $row error] * 1e3}] [string map {_ " "} [dict get $row bracket]] \
                           [expr {[dict get $row offset] * 1e12}]]
    }
    lappend lines "bracket: $fell of [llength [dict get $result rows]] first bisections fell back"
    set worst [dict get $result worst]
    lappend lines [format "worst: %s held %s at %.1f ps, %+.2f mV" [dict get $worst pin] [dict get $worst polarity] \
                       [expr {[dict get $worst width] * 1e12}] [expr {[dict get $worst error] * 1e3}]] \
        [format "immunity_error_mv = %.4f" [expr {abs([dict get $worst error]) * 1e3}]]
    return $lines
}
