# ------------------------------------------------------------------------
# characterize.tcl   combinational cell characterisation in ngspice
# ------------------------------------------------------------------------

namespace eval wuxcor::characterize {
    variable default_cells {inv_1 buf_2 nand2_1 nand3_2 mux2_1 clkbuf_8}

    # Grids: slew in ns, load in pF. inv_1 and nand3_2 drive and feed the victim net, so
    # their tables are held to 1 % between points and take the fine grid. Its slew axis is
    # split to steps of 0.15 ns at the top, where a 20 x 20 geometric grid left the fall
    # delay up to 2.4 % low between points, because delay bends there with slew. inv_1's
    # loads run to 400 fF, because the 800 um route at 0.14 um loads it with about 308 fF
    # at a late factor near 3.
    variable grids [dict create \
        default [list [wuxcor::table::geometric 0.005 1.5 12] [wuxcor::table::geometric 0.0005 0.3 14]] \
        fine    [list [wuxcor::table::refine [wuxcor::table::geometric 0.005 1.5 24] 0.15] \
                      [wuxcor::table::geometric 0.0005 0.3 24]] \
        wide    [list [wuxcor::table::refine [wuxcor::table::geometric 0.005 1.5 24] 0.15] \
                      [wuxcor::table::geometric 0.0005 0.4 26]] \
        stage   [list [wuxcor::table::geometric 0.005 1.5 8] [wuxcor::table::geometric 0.0005 0.3 8]]]
    #   cell                       grid
    variable cell_grids {
        sky130_fd_sc_hd__inv_1     wide
        sky130_fd_sc_hd__nand3_2   fine
    }

    # Reference point for side states and pin capacitance
    variable reference {slew 0.08 load 0.004}

    # Input levels that count as a logic value, as a share of vdd
    variable logic_low  0.1
    variable logic_high 0.9
}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

proc wuxcor::characterize::command {words} {
    variable default_cells
    set options [wuxcor::options $words [list \
        [list cells $default_cells text "hd cells, with or without the sky130_fd_sc_hd__ prefix"] \
        {corner tt} \
        {out "" text "Liberty file to write; '' writes <work>/lib/hd/<corner>.lib, or <work>/lib/hd/sample/<corner>.lib with -sample 1"} \
        {sample 0 bool "1 characterises the first, middle and last index of every table axis, 0 the whole grid"} \
        {work build/wuxcor} {jobs 0}]]
    set corner [dict get $options corner]
    set sample [dict get $options sample]
    if {[dict get $options out] eq ""} {
        dict set options out [file join [dict get $options work] lib hd {*}[expr {$sample ? "sample" : ""}] $corner.lib]
    }
    set cells [lmap cell [dict get $options cells] {wuxcor::kit::cell_name $cell}]
    set library [library $cells $corner [dict get $options work] [dict get $options jobs] arc $sample]
    set command "wuxcor liberty -cells {[dict get $options cells]} -corner $corner"
    if {$sample} {
        append command " -sample 1"
    }
    dict set library command $command
    wuxcor::liberty::write [dict get $options out] $library
    puts "wrote [dict get $options out] ([llength $cells] cells at $corner)"
}

# Characterise cells at one corner; returns the library dict the writer takes. With
# sample 1 every table holds the first, middle and last index of each axis of its grid.
proc wuxcor::characterize::library {cells corner work {jobs 0} {sessions arc} {sample 0}} {
    check_sample $sample
    wuxcor::ngspice::require_tools
    set header [wuxcor::liberty::corner_header $corner]
    set combinational [lmap cell $cells {expr {[is_flop $cell] ? [continue] : $cell}}]
    set flops [lmap cell $cells {expr {[is_flop $cell] ? $cell : [continue]}}]
    set models [dict create]

    # One job list for every cell, the long flip-flop sessions first, so that the cores
    # stay busy to the end
    set root [wuxcor::lock::step $work $corner liberty]
    set folders {}
    set descriptions [lmap cell $flops {flop_setup $cell $corner [file join $root $cell]}]
    foreach data $descriptions {
        lappend folders {*}[flop_decks $data $header $sample]
    }

    # Sampled sessions take run folders of their own, so that a whole run and a sample in
    # the same work folder do not overwrite each other's results.
    set name [expr {$sample ? "grid_sample" : "grid"}]
    set setup {}
    set points [dict create]
    if {[llength $combinational]} {
        set setup [prepare $combinational $corner $work $header $jobs]
        dict for {cell data} $setup {
            dict set points $cell [cell_points $cell $sample]
            lappend folders {*}[point_decks $data $header [dict get $points $cell] $name $sessions]
        }
    }
    wuxcor::ngspice::run_all $folders [file join $root [expr {$sample ? "sample.jobs" : "cells.jobs"}]] $jobs

    dict for {cell data} $setup {
        set values {}
        foreach arc [dict get $data arcs] {
            dict set values [arc_key $arc] [point_values $data $arc [dict get $points $cell] $name $sessions]
        }
        dict set models $cell [cell_model $data $header [dict get $points $cell] $values $sample]
    }
    foreach data $descriptions {
        dict set models [dict get $data cell] [flop_model $data $header $sample]
    }

    set written [lmap cell $cells {dict get $models $cell}]
    set notes [expr {[llength $flops] ? [constraint_notes] : {}}]
    if {$sample} {
        lappend notes {*}[sample_notes $cells]
    }
    return [dict create name "wuxcor_sky130_fd_sc_hd__$corner" corner [wuxcor::kit::corner $corner] \
                header $header cells $written command "" notes $notes]
}

# {slews loads} of a cell's tables.
proc wuxcor::characterize::grid_of {cell} {
    variable grids
    variable cell_grids
    if {[string match *_stage $cell]} {
        return [dict get $grids stage]
    }
    return [dict get $grids [expr {[dict exists $cell_grids $cell] ? [dict get $cell_grids $cell] : "default"}]]
}

# Cell views, truth tables, leakage and arcs.
proc wuxcor::characterize::prepare {cells corner work header {jobs 0}} {
    wuxcor::ngspice::require_tools
    set root [wuxcor::lock::step $work $corner liberty]
    set setup {}
    foreach cell $cells {
        set data [cell_setup $cell $corner [file join $root $cell]]
        dict set data shapes [wuxcor::waveform::shapes $cell $corner [file join $root driver_edges] $header]
        dict set setup $cell $data
    }

    # truth tables and leakage
    set folders {}
    dict for {cell data} $setup {
        lappend folders [states_deck $data]
    }
    wuxcor::ngspice::run_all $folders [file join $root states.jobs] $jobs
    dict for {cell data} $setup {
        dict set setup $cell [states_read $data]
    }
    return $setup
}

# Transients at each cell's {edge i j slew load} points on every arc; {cell {arc_key values}}.
proc wuxcor::characterize::run_points {setup header points name {sessions arc} {jobs 0}} {
    set folders {}
    set root ""
    dict for {cell data} $setup {
        lappend folders {*}[point_decks $data $header [dict get $points $cell] $name $sessions]
        set root [file dirname [dict get $data folder]]
    }
    wuxcor::ngspice::run_all $folders [file join $root $name.jobs] $jobs
    set found {}
    dict for {cell data} $setup {
        foreach arc [dict get $data arcs] {
            dict set found $cell [arc_key $arc] [point_values $data $arc [dict get $points $cell] $name $sessions]
        }
    }
    return $found
}

# ------------------------------------------------------------------------
# Cell setup
# ------------------------------------------------------------------------

proc wuxcor::characterize::cell_setup {cell corner folder} {
    set netlist [wuxcor::kit::cell_netlist]
    set ports [wuxcor::spice::ports $netlist $cell]
    set lef [wuxcor::kit::lef_cell $cell]
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {$port in $wuxcor::kit::supplies} {
            continue
        }
        if {![dict exists $lef pins $port]} {
            error "$cell: port $port of the SPICE netlist is not a LEF pin"
        }
        switch -- [dict get $lef pins $port] {
            input { lappend inputs $port }
            output { lappend outputs $port }
            default { error "$cell: pin $port is [dict get $lef pins $port]; only inputs and outputs are handled" }
        }
    }
    foreach supply $wuxcor::kit::supplies {
        if {$supply ni $ports} {
            error "$cell: the SPICE netlist has no $supply port"
        }
    }
    if {[llength $outputs] != 1 || ![llength $inputs]} {
        error "$cell: one output and one or more inputs are handled, not [llength $outputs] outputs"
    }
    return [dict create cell $cell corner $corner folder $folder netlist $netlist ports $ports \
                inputs $inputs output [lindex $outputs 0] area [dict get $lef area] \
                vdd [dict get [wuxcor::kit::corner $corner] vdd] \
                supplies {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}]
}

proc wuxcor::characterize::node {port} {
    switch -- $port {
        VPWR - VPB - VDD { return vpwr }
        VGND - VNB - VSS { return vgnd }
        default { return [string tolower $port] }
    }
}

proc wuxcor::characterize::ports_text {data} {
    return [join [lmap port [dict get $data ports] {node $port}]]
}

# Input shapes of a cell: its recorded ones, or straight ramps.
proc wuxcor::characterize::shapes_of {data} {
    if {[dict exists $data shapes]} {
        return [dict get $data shapes]
    }
    return [dict create rise [wuxcor::waveform::ramp_shape] fall [wuxcor::waveform::ramp_shape]]
}

proc wuxcor::characterize::shaped {data} {
    set shapes [shapes_of $data]
    return [expr {![wuxcor::waveform::is_ramp [dict get $shapes rise]]
                  || ![wuxcor::waveform::is_ramp [dict get $shapes fall]]}]
}

# Level parameters of every input, a start and an end value each, and the edge that
# picks a recorded shape.
proc wuxcor::characterize::levels_text {data} {
    set lines {}
    foreach pin [dict get $data inputs] {
        set n [node $pin]
        lappend lines [expr {[shaped $data] ? ".param start_$n=0 end_$n=0 rise_$n=1" : ".param start_$n=0 end_$n=0"}]
    }
    return [join $lines \n]
}

proc wuxcor::characterize::sources_text {data} {
    set lines {}
    foreach pin [dict get $data inputs] {
        set n [node $pin]
        lappend lines "v$n $n 0 pwl(0 'start_$n' [wuxcor::waveform::pwl_text [shapes_of $data] $n])"
    }
    return [join $lines \n]
}

proc wuxcor::characterize::deck_values {data title runs} {
    return [dict create TITLE $title CORNER_NAME [dict get $data corner] \
                CORNER [wuxcor::ngspice::corner_lines [dict get $data corner]] \
                NETLIST [dict get $data netlist] LEVELS [levels_text $data] \
                SOURCES [sources_text $data] PORTS [ports_text $data] CELL [dict get $data cell] \
                OUTPUT [node [dict get $data output]] RUNS $runs]
}

# ------------------------------------------------------------------------
# Truth table and leakage
# ------------------------------------------------------------------------

proc wuxcor::characterize::vectors {count} {
    set found {}
    for {set value 0} {$value < (1 << $count)} {incr value} {
        set bits {}
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend bits [expr {($value >> $bit) & 1}]
        }
        lappend found $bits
    }
    return $found
}

proc wuxcor::characterize::states_deck {data} {
    set vdd [dict get $data vdd]
    set runs {}
    set index 0
    foreach vector [vectors [llength [dict get $data inputs]]] {
        foreach pin [dict get $data inputs] bit $vector {
            set n [node $pin]
            lappend runs "alterparam start_$n=[expr {$bit * $vdd}]" "alterparam end_$n=[expr {$bit * $vdd}]"
        }
        lappend runs reset op
        lappend runs "let out_$index = v([node [dict get $data output]])"
        lappend runs "let supply_$index = -i(vpwr)"
        lappend runs "print out_$index supply_$index"
        incr index
    }
    set deck [wuxcor::ngspice::render states.sp \
        [deck_values $data "[dict get $data cell] input states" [join $runs \n]]]
    return [wuxcor::ngspice::prepare [file join [dict get $data folder] states] $deck]
}

proc wuxcor::characterize::states_read {data} {
    variable logic_low
    variable logic_high
    set vdd [dict get $data vdd]
    set vectors [vectors [llength [dict get $data inputs]]]
    set names {}
    for {set index 0} {$index < [llength $vectors]} {incr index} {
        lappend names out_$index supply_$index
    }
    set folder [file join [dict get $data folder] states]
    set values [wuxcor::ngspice::results $folder $names]
    set table {}
    set leakage {}
    set index 0
    foreach vector $vectors {
        set level [expr {[dict get $values out_$index] / $vdd}]
        if {$level >= $logic_high} {
            lappend table 1
        } elseif {$level <= $logic_low} {
            lappend table 0
        } else {
            error "$folder: [dict get $data output] settles at [format %.3f [dict get $values out_$index]] V\
                   for [vector_text [dict get $data inputs] $vector]"
        }
        # nW from A at vdd
        lappend leakage [expr {[dict get $values supply_$index] * $vdd * 1e9}]
        incr index
    }
    dict set data table $table
    dict set data leakage_by_vector $leakage
    dict set data function [function_text [dict get $data inputs] $table]
    dict set data arcs [arcs_of [dict get $data inputs] $table]
    return $data
}

proc wuxcor::characterize::vector_text {pins vector} {
    return [join [lmap pin $pins bit $vector {string cat $pin = $bit}] " "]
}

proc wuxcor::characterize::when_term {pins vector} {
    return [join [lmap pin $pins bit $vector {expr {$bit ? $pin : "!$pin"}}] &]
}

# ------------------------------------------------------------------------
# Logic function
# ------------------------------------------------------------------------

proc wuxcor::characterize::combine {first second} {
    set differ 0
    set merged ""
    foreach a [split $first ""] b [split $second ""] {
        if {$a eq $b} {
            append merged $a
        } elseif {$a ne "-" && $b ne "-"} {
            incr differ
            append merged -
        } else {
            return ""
        }
    }
    if {$differ != 1} {
        return ""
    }
    return $merged
}

proc wuxcor::characterize::covers {implicant minterm} {
    foreach a [split $implicant ""] b [split $minterm ""] {
        if {$a ne "-" && $a ne $b} {
            return 0
        }
    }
    return 1
}

# Prime implicants (Quine-McCluskey) and a cover: essential primes first, then the widest.
proc wuxcor::characterize::minimum_cover {minterms} {
    set primes {}
    set current [lsort -unique $minterms]
    while {[llength $current]} {
        set used [dict create]
        set next {}
        foreach a $current {
            foreach b $current {
                if {[set merged [combine $a $b]] ne ""} {
                    lappend next $merged
                    dict set used $a 1
                    dict set used $b 1
                }
            }
        }
        foreach a $current {
            if {![dict exists $used $a]} {
                lappend primes $a
            }
        }
        set current [lsort -unique $next]
    }
    set primes [lsort -unique $primes]
    set chosen {}
    set left $minterms
    foreach minterm $minterms {
        set holders [lmap prime $primes {if {![covers $prime $minterm]} continue; set prime}]
        if {[llength $holders] == 1 && [lindex $holders 0] ni $chosen} {
            lappend chosen [lindex $holders 0]
        }
    }
    while {1} {
        set left [lmap minterm $minterms {
            set covered 0
            foreach prime $chosen {
                if {[covers $prime $minterm]} { set covered 1; break }
            }
            if {$covered} continue
            set minterm
        }]
        if {![llength $left]} {
            break
        }
        set best ""
        set best_count 0
        foreach prime $primes {
            set count 0
            foreach minterm $left {
                incr count [covers $prime $minterm]
            }
            if {$count > $best_count || ($count == $best_count && $count > 0
                    && [string length [string map {- ""} $prime]] < [string length [string map {- ""} $best]])} {
                set best $prime
                set best_count $count
            }
        }
        if {$best_count == 0} {
            error "no prime implicant covers [lindex $left 0]"
        }
        lappend chosen $best
    }
    return [lsort -decreasing $chosen]
}

proc wuxcor::characterize::function_text {pins table} {
    set minterms {}
    foreach vector [vectors [llength $pins]] value $table {
        if {$value} {
            lappend minterms [join $vector ""]
        }
    }
    if {![llength $minterms] || [llength $minterms] == [llength $table]} {
        error "output is constant over every input vector"
    }
    set terms {}
    foreach implicant [minimum_cover $minterms] {
        set literals {}
        foreach pin $pins bit [split $implicant ""] {
            switch -- $bit {
                1 { lappend literals $pin }
                0 { lappend literals !$pin }
            }
        }
        lappend terms [join $literals &]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [join [lmap term $terms {
        if {[string first & $term] >= 0} {
            set term ($term)
        }
        set term
    }] " | "]
}

# ------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------

# One arc per input pin, sense and sensitising state of the other inputs. A pin that
# sensitises in more than one state gets one arc per state, told apart by when, because
# the state moves the delay by more than the stage bound (mux2_1 A0 falls up to 52 ps
# sooner with A1 low than with A1 high).
proc wuxcor::characterize::arcs_of {pins table} {
    set arcs {}
    foreach pin $pins {
        set sides [lsearch -all -inline -not -exact $pins $pin]
        set states [dict create positive_unate {} negative_unate {}]
        foreach side [vectors [llength $sides]] {
            set assignment [dict create]
            foreach name $sides bit $side {
                dict set assignment $name $bit
            }
            dict set assignment $pin 0
            set low [lindex $table [vector_index $pins $assignment]]
            dict set assignment $pin 1
            set high [lindex $table [vector_index $pins $assignment]]
            if {$low != $high} {
                dict lappend states [expr {$high ? "positive_unate" : "negative_unate"}] $side
            }
        }
        set count [expr {[llength [dict get $states positive_unate]] + [llength [dict get $states negative_unate]]}]
        foreach sense {positive_unate negative_unate} {
            foreach side [dict get $states $sense] {
                set when ""
                set condition ""
                if {$count > 1} {
                    set when [when_term $sides $side]
                    set condition [sdf_condition $sides $side]
                }
                lappend arcs [dict create pin $pin sense $sense sides $sides state $side \
                                  side_rise $side side_fall $side when $when sdf_cond $condition]
            }
        }
    }
    return $arcs
}

# SDF condition of a side state, in Liberty's sdf_cond syntax.
proc wuxcor::characterize::sdf_condition {pins vector} {
    return [join [lmap pin $pins bit $vector {string cat "$pin == 1'b$bit"}] " && "]
}

proc wuxcor::characterize::arc_key {arc} {
    set key "[dict get $arc pin]_[string range [dict get $arc sense] 0 2]"
    if {[dict get $arc when] ne ""} {
        append key _[join [dict get $arc state] ""]
    }
    return $key
}

# Input edge that gives an output edge on this arc.
proc wuxcor::characterize::input_edge {arc output_edge} {
    if {[dict get $arc sense] eq "positive_unate"} {
        return $output_edge
    }
    return [expr {$output_edge eq "rise" ? "fall" : "rise"}]
}

# ------------------------------------------------------------------------
# Transient runs
# ------------------------------------------------------------------------

proc wuxcor::characterize::nearest {values target} {
    if {![llength $values]} {
        error "no grid values to pick the nearest of $target from"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {abs(log($value / $target)) < abs(log($best / $target))} {
            set best $value
        }
    }
    return $best
}

proc wuxcor::characterize::reference_point {cell} {
    variable reference
    lassign [grid_of $cell] slews loads
    return [list [nearest $slews [dict get $reference slew]] [nearest $loads [dict get $reference load]]]
}

# Control lines for one transient: levels, ramp, load, then the run; slew in ns, load in pF.
proc wuxcor::characterize::transient {data arc side edge slew load header} {
    set vdd [dict get $data vdd]
    set pin [dict get $arc pin]
    set lines {}
    foreach name [dict get $arc sides] bit $side {
        set n [node $name]
        lappend lines "alterparam start_$n=[expr {$bit * $vdd}]" "alterparam end_$n=[expr {$bit * $vdd}]"
    }
    set rising [expr {$edge eq "rise"}]
    lappend lines "alterparam start_[node $pin]=[expr {$rising ? 0 : $vdd}]"
    lappend lines "alterparam end_[node $pin]=[expr {$rising ? $vdd : 0}]"
    if {[shaped $data]} {
        lappend lines "alterparam rise_[node $pin]=$rising"
    }
    set ramp [wuxcor::measure::ramp $slew $edge $header]
    lappend lines [format "alterparam ramp=%.6ge-9" $ramp] [format "alterparam load=%.6ge-12" $load]
    lappend lines reset
    set length [wuxcor::waveform::length [dict get [shapes_of $data] $edge]]
    set stop [expr {0.02 + $ramp * $length + 1.0 + 50.0 * $load}]

    # A step cap tied to the run's length, not the input ramp: a slow input can still give a
    # sharp output edge, and a cap of ramp/20 moved delays by up to 0.8 % in a probe. The
    # deck's tight reltol and trtol place the steps where the waveforms bend.
    set step [expr {$stop / 300.0}]
    lappend lines [format "tran %.6gn %.6gn 0 %.6gn" $step $stop $step]
    return [list $lines $stop]
}

proc wuxcor::characterize::measures {data arc edge header tag} {
    set vdd [dict get $data vdd]
    set pin [node [dict get $arc pin]]
    set out [node [dict get $data output]]
    set in_edge [input_edge $arc $edge]
    return [list \
        [wuxcor::measure::delay d_$tag $pin $in_edge $out $edge $header $vdd] \
        [wuxcor::measure::slew s_$tag $out $edge $header $vdd]]
}

# ------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------

# Indices of an axis of count points that a sample holds: the first, the middle
# (floor((count - 1) / 2)) and the last, so that an axis of two or three points stays whole.
proc wuxcor::characterize::sample_indices {count} {
    check_count $count
    return [lsort -integer -unique [list 0 [expr {($count - 1) / 2}] [expr {$count - 1}]]]
}

proc wuxcor::characterize::check_count {count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "a table axis needs a whole number of at least 2 points, not '$count'"
    }
}

proc wuxcor::characterize::check_sample {sample} {
    if {$sample ni {0 1}} {
        error "sample takes 0 or 1, not '$sample'"
    }
}

# Indices of an axis that a library holds: every one, or with sample 1 those of the sample.
proc wuxcor::characterize::axis_indices {count sample} {
    check_sample $sample
    if {$sample} {
        return [sample_indices $count]
    }
    check_count $count
    set found {}
    for {set index 0} {$index < $count} {incr index} {
        lappend found $index
    }
    return $found
}

# Values of an axis at the indices a library holds.
proc wuxcor::characterize::axis_values {values sample} {
    return [lmap index [axis_indices [llength $values] $sample] {lindex $values $index}]
}

# Header comment lines of a sample: what it holds of each cell's whole grid.
proc wuxcor::characterize::sample_notes {cells} {
    variable constraint_slews
    set lines [list \
        "Sample: every table holds the first, middle and last index of each axis of the whole" \
        "grid (indices 0, floor((n - 1) / 2) and n - 1 of n points), from the same decks and" \
        "settings as the whole library; an axis of two or three points is whole."]
    set width [tcl::mathfunc::max 0 {*}[lmap cell $cells {string length $cell}]]
    foreach cell $cells {
        lassign [grid_of $cell] slews loads
        lappend lines [format "  %-*s  slew indices %s of %d, load indices %s of %d" $width $cell \
                           [sample_indices [llength $slews]] [llength $slews] \
                           [sample_indices [llength $loads]] [llength $loads]]
        if {[is_flop $cell] || [string match *_stage $cell]} {
            set count [llength $constraint_slews]
            lappend lines [format "  %-*s  constraint clock and data slew indices %s of %d" $width $cell \
                               [sample_indices $count] $count]
        }
        if {[dict exists $wuxcor::waveform::followers $cell]} {
            lappend lines [format "  %-*s  driver waveforms at the first and last slew, as in the whole library" \
                               $width $cell]
        }
    }
    return $lines
}

# Points {edge i j slew load} of a grid, with i and j the whole grid's indices, so that a
# sample runs and names every point as the whole grid does.
proc wuxcor::characterize::grid_points {slews loads {sample 0}} {
    set rows [axis_indices [llength $slews] $sample]
    set columns [axis_indices [llength $loads] $sample]
    set points {}
    foreach edge {rise fall} {
        foreach i $rows {
            foreach j $columns {
                lappend points [list $edge $i $j [lindex $slews $i] [lindex $loads $j]]
            }
        }
    }
    return $points
}

# Points of a combinational cell's sessions. A sample that leaves out the reference point
# runs it as well, on both edges, because the pin capacitance is read there and must be
# the whole library's.
proc wuxcor::characterize::cell_points {cell sample} {
    lassign [grid_of $cell] slews loads
    set points [grid_points $slews $loads $sample]
    lassign [reference_point $cell] slew load
    set i [lsearch -exact $slews $slew]
    set j [lsearch -exact $loads $load]
    foreach edge {rise fall} {
        set point [list $edge $i $j $slew $load]
        if {$point ni $points} {
            lappend points $point
        }
    }
    return $points
}

# Control lines of one grid point, with delay, slew and supply and input charge.
proc wuxcor::characterize::point_runs {data arc point header} {
    lassign $point edge i j slew load
    set side [dict get $arc side_$edge]
    set in_edge [input_edge $arc $edge]
    lassign [transient $data $arc $side $in_edge $slew $load $header] lines stop
    set tag ${edge}_${i}_$j
    lappend lines {*}[measures $data $arc $edge $header $tag]
    lappend lines [format "meas tran q_%s integ i(vpwr) from=0 to=%.6gn" $tag $stop]
    lappend lines [format "meas tran qin_%s integ i(v%s) from=0 to=%.6gn" $tag [node [dict get $arc pin]] $stop]
    return $lines
}

proc wuxcor::characterize::point_names {point} {
    lassign $point edge i j
    set tag ${edge}_${i}_$j
    return [list d_$tag s_$tag q_$tag qin_$tag]
}

proc wuxcor::characterize::point_decks {data header points name sessions} {
    set folders {}
    foreach arc [dict get $data arcs] {
        set title "[dict get $data cell] [dict get $arc pin] to [dict get $data output] ([dict get $arc sense])"
        set base [file join [dict get $data folder] $name [arc_key $arc]]
        if {$sessions eq "arc"} {
            set runs {}
            foreach point $points {
                lappend runs {*}[point_runs $data $arc $point $header]
            }
            set deck [wuxcor::ngspice::render arc.sp [deck_values $data $title [join $runs \n]]]
            lappend folders [wuxcor::ngspice::prepare $base $deck]
        } elseif {$sessions eq "point"} {
            foreach point $points {
                set runs [point_runs $data $arc $point $header]
                set deck [wuxcor::ngspice::render arc.sp [deck_values $data $title [join $runs \n]]]
                lappend folders [wuxcor::ngspice::prepare [file join $base [join [lrange $point 0 2] _]] $deck]
            }
        } else {
            error "sessions must be arc or point, not '$sessions'"
        }
    }
    return $folders
}

proc wuxcor::characterize::point_values {data arc points name sessions} {
    set base [file join [dict get $data folder] $name [arc_key $arc]]
    if {$sessions eq "arc"} {
        set names {}
        foreach point $points {
            lappend names {*}[point_names $point]
        }
        return [wuxcor::ngspice::results $base $names]
    }
    set values {}
    foreach point $points {
        set folder [file join $base [join [lrange $point 0 2] _]]
        set values [dict merge $values [wuxcor::ngspice::results $folder [point_names $point]]]
    }
    return $values
}

# Delay and transition in ns at one point, from the raw values of a run.
proc wuxcor::characterize::timing_at {values point header} {
    lassign $point edge i j
    set tag ${edge}_${i}_$j
    return [list [expr {[dict get $values d_$tag] * 1e9}] \
                 [expr {[wuxcor::measure::transition [dict get $values s_$tag] $header] * 1e9}]]
}

# Leakage in nW of an input vector given as pin levels.
proc wuxcor::characterize::leakage_of {data assignment} {
    return [lindex [dict get $data leakage_by_vector] [vector_index [dict get $data inputs] $assignment]]
}

proc wuxcor::characterize::vector_index {pins assignment} {
    set index 0
    foreach pin $pins {
        set index [expr {($index << 1) | [dict get $assignment $pin]}]
    }
    return $index
}

proc wuxcor::characterize::cell_model {data header points found {sample 0}} {
    lassign [grid_of [dict get $data cell]] slews loads
    set slew_indices [axis_indices [llength $slews] $sample]
    set load_indices [axis_indices [llength $loads] $sample]
    set vdd [dict get $data vdd]
    set arcs {}
    set pins [dict create]
    foreach arc [dict get $data arcs] {
        set values [dict get $found [arc_key $arc]]
        set tables [dict create]
        foreach point $points {
            lassign $point edge i j slew load
            set tag ${edge}_${i}_$j
            set side [dict get $arc side_$edge]
            set in_edge [input_edge $arc $edge]
            lassign [transient $data $arc $side $in_edge $slew $load $header] - stop

            # leakage over the window, half in each state
            set before [dict create]
            foreach name [dict get $arc sides] bit $side {
                dict set before $name $bit
            }
            set after $before
            dict set before [dict get $arc pin] [expr {$in_edge eq "rise" ? 0 : 1}]
            dict set after [dict get $arc pin] [expr {$in_edge eq "rise" ? 1 : 0}]
            set leak [expr {0.5 * ([leakage_of $data $before] + [leakage_of $data $after]) * 1e-9}]

            # ns, ns, pJ
            lassign [timing_at $values $point $header] delay transition
            set energy [expr {-[dict get $values q_$tag] * $vdd - $leak * $stop * 1e-9}]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            }
            dict set tables cell_$edge $i $j $delay
            dict set tables ${edge}_transition $i $j $transition
            dict set tables ${edge}_power $i $j [expr {$energy * 1e12}]
            dict set tables qin_$in_edge $i $j [dict get $values qin_$tag]
        }
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set arc $kind [table_rows $tables $kind $slew_indices $load_indices]
        }
        dict set arc output [dict get $data output]
        lappend arcs $arc

        # pin capacitance: charge over swing at the reference point, first arc of the pin
        set pin [dict get $arc pin]
        if {![dict exists $pins $pin]} {
            lassign [reference_point [dict get $data cell]] slew load
            set i [lsearch -exact $slews $slew]
            set j [lsearch -exact $loads $load]
            set rise [expr {-[dict get $tables qin_rise $i $j] / $vdd * 1e12}]
            set fall [expr {[dict get $tables qin_fall $i $j] / $vdd * 1e12}]
            if {$rise <= 0 || $fall <= 0} {
                error "[dict get $data cell]: pin $pin charge has the wrong sign (rise $rise pF, fall $fall pF)"
            }
            dict set pins $pin [dict create direction input capacitance [expr {0.5 * ($rise + $fall)}] \
                                    rise_capacitance $rise fall_capacitance $fall]
        }
    }

    set ordered [dict create]
    foreach pin [dict get $data inputs] {
        if {![dict exists $pins $pin]} {
            error "[dict get $data cell]: input $pin has no arc to the output"
        }
        dict set ordered $pin [dict get $pins $pin]
    }
    dict set ordered [dict get $data output] [dict create direction output function [dict get $data function]]

    set leakage {}
    set total 0.0
    foreach vector [vectors [llength [dict get $data inputs]]] value [dict get $data leakage_by_vector] {
        lappend leakage [dict create when [when_term [dict get $data inputs] $vector] value $value]
        set total [expr {$total + $value}]
    }
    set model [dict create name [dict get $data cell] area [dict get $data area] pins $ordered arcs $arcs \
                   slews [axis_values $slews $sample] loads [axis_values $loads $sample] \
                   supplies [dict get $data supplies] \
                   leakage $leakage cell_leakage_power [expr {$total / [llength $leakage]}]]
    if {$sample} {
        dict set model sampled_from "[llength $slews]x[llength $loads]"
    }
    if {[shaped $data]} {
        dict set model shapes [shapes_of $data]
    }
    return $model
}

# ------------------------------------------------------------------------
# Speed benchmark
# ------------------------------------------------------------------------

# One cell twice on the same decks and grid: one session per arc, then one process per point.
proc wuxcor::characterize::speed_command {words} {
    set options [wuxcor::options $words {
        {cell   inv_1 text "hd cell to characterise both ways"}
        {corner tt} {work build/wuxcor/speed} {jobs 0} {report ""}
    }]
    set cell [wuxcor::kit::cell_name [dict get $options cell]]
    set corner [dict get $options corner]
    set jobs [dict get $options jobs]
    if {$jobs < 1} {
        set jobs [wuxcor::ngspice::cores]
    }
    set runs [llength [grid_points {*}[grid_of $cell]]]
    set timing {}
    foreach sessions {arc point} {
        set start [clock milliseconds]
        set library [library [list $cell] $corner [file join [dict get $options work] $sessions] $jobs $sessions]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set arcs [llength [dict get [lindex [dict get $library cells] 0] arcs]]
        dict set timing $sessions [list [expr {$arcs * $runs}] $seconds]
    }
    lassign [dict get $timing arc] transients arc_seconds
    lassign [dict get $timing point] - point_seconds
    set lines [list \
        "Characterisation speed, $cell at $corner" \
        "" \
        "Command: bin/wuxcor speed -cell [dict get $options cell] -corner $corner" \
        "Cores: [wuxcor::ngspice::cores], GNU parallel workers: $jobs" \
        "Grid transients per run: $transients (each run also has its state and side-state sessions)" \
        "" \
        [format "%-26s %10s" "Mode" "Wall (s)"] \
        [format "%-26s %10.1f" "one session per arc" $arc_seconds] \
        [format "%-26s %10.1f" "one process per point" $point_seconds] \
        "" \
        [format "Ratio: %.1f" [expr {$point_seconds / $arc_seconds}]]]
    puts [join $lines \n]
    write_report [dict get $options report] $lines
}

# A short report, when a path is given.
proc wuxcor::characterize::write_report {path lines} {
    if {$path eq ""} {
        return
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ------------------------------------------------------------------------
# Between grid points
# ------------------------------------------------------------------------

# CI stride of the between-point sample. Every third slew interval by every third load
# interval, with the last row and column whole, gives 124 of inv_1's 700 intervals and
# 122 of nand3_2's 644, between a fifth and a sixth of the full set.
namespace eval wuxcor::characterize {
    variable between_stride 3
}

# Interval positions {i j} of a table with the given index counts, in row order: every
# interval, or with sample 1 the CI sample. The sample depends on the counts alone.
proc wuxcor::characterize::intervals {slew_count load_count {sample 0}} {
    variable between_stride
    foreach {name count} [list slew $slew_count load $load_count] {
        if {![string is integer -strict $count] || $count < 2} {
            error "a $name index needs a whole number of at least 2 points, not '$count'"
        }
    }
    if {$sample ni {0 1}} {
        error "sample takes 0 or 1, not '$sample'"
    }
    set last_i [expr {$slew_count - 2}]
    set last_j [expr {$load_count - 2}]
    set found {}
    for {set i 0} {$i <= $last_i} {incr i} {
        for {set j 0} {$j <= $last_j} {incr j} {
            if {!$sample || $i == $last_i || $j == $last_j
                || ($i % $between_stride == 0 && $j % $between_stride == 0)} {
                lappend found [list $i $j]
            }
        }
    }
    return $found
}

# Position of the interval whose geometric middle is value. Reports print four digits, so
# a value is matched to the nearest middle and refused when it lies more than 0.5 % off.
proc wuxcor::characterize::interval_of {index value} {
    set middles [wuxcor::table::middles $index]
    set best -1
    set distance 0
    set position 0
    foreach middle $middles {
        set off [expr {abs(log($value / $middle))}]
        if {$best < 0 || $off < $distance} {
            set best $position
            set distance $off
        }
        incr position
    }
    if {$best < 0 || $distance > log(1.005)} {
        error "$value is the middle of no interval of the index {$index}"
    }
    return $best
}

# Worst slew and load of every table in a between report, by cell: {cell {{slew load} ...}}.
proc wuxcor::characterize::report_worst {path} {
    if {![file readable $path]} {
        error "$path not found"
    }
    set channel [open $path]
    set found [dict create]
    while {[gets $channel line] >= 0} {
        if {[llength $line] == 10
            && [lindex $line 2] in {cell_rise cell_fall rise_transition fall_transition}
            && [string is double -strict [lindex $line 4]] && [string is double -strict [lindex $line 5]]} {
            dict lappend found [wuxcor::kit::cell_name [lindex $line 0]] [lrange $line 4 5]
        }
    }
    close $channel
    if {![dict size $found]} {
        error "$path holds no table rows of a between report"
    }
    return $found
}

# Timing group of a Liberty cell for one arc.
proc wuxcor::characterize::timing_group {library cell arc} {
    foreach group [wuxcor::liberty::subgroups $library cell $cell] {
        foreach pin [wuxcor::liberty::subgroups $group pin] {
            foreach timing [wuxcor::liberty::subgroups $pin timing] {
                set attributes [dict get $timing attributes]
                set when [expr {[dict exists $attributes when] ? [dict get $attributes when] : ""}]
                if {[dict get $attributes related_pin] eq [dict get $arc pin]
                    && [dict get $attributes timing_sense] eq [dict get $arc sense]
                    && $when eq [dict get $arc when]} {
                    return $timing
                }
            }
        }
    }
    error "the library has no [dict get $arc sense] arc from [dict get $arc pin] in $cell\
           [expr {[dict get $arc when] eq "" ? "" : "when [dict get $arc when]"}]"
}

proc wuxcor::characterize::table_of {library timing kind} {
    set groups [wuxcor::liberty::subgroups $timing $kind]
    if {[llength $groups] != 1} {
        error "timing group from [dict get $timing attributes related_pin] has [llength $groups] $kind tables"
    }
    return [wuxcor::liberty::table $library [lindex $groups 0]]
}

# Table against fresh runs at the geometric middle of each table interval, delay and
# transition: every interval, or with sample 1 the CI sample. keep holds, by cell, slews and
# loads {{slew load} ...} whose intervals are run as well.
proc wuxcor::characterize::between {path cells corner work {jobs 0} {sample 0} {keep {}}} {
    set library [wuxcor::liberty::read $path]
    wuxcor::liberty::check_corner $library $corner $path
    set header [wuxcor::liberty::corner_header $corner]
    set setup [prepare $cells $corner $work $header $jobs]
    set rows {}
    dict for {cell data} $setup {
        foreach arc [dict get $data arcs] {
            set timing [timing_group $library $cell $arc]
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                dict set tables $cell [arc_key $arc] $kind [table_of $library $timing $kind]
            }
        }
    }

    # one point per chosen interval of each cell's own table indices
    set points [dict create]
    dict for {cell data} $setup {
        set first [dict get $tables $cell [arc_key [lindex [dict get $data arcs] 0]] cell_rise]
        lassign [list [dict get $first index_1] [dict get $first index_2]] slews loads
        dict set indices $cell [list $slews $loads]
        set chosen [intervals [llength $slews] [llength $loads] $sample]
        if {[dict size $keep] && ![dict exists $keep $cell]} {
            error "no worst points are given for $cell"
        }
        if {[dict exists $keep $cell]} {
            foreach pair [dict get $keep $cell] {
                lassign $pair slew load
                lappend chosen [list [interval_of $slews $slew] [interval_of $loads $load]]
            }
        }
        set slew_middles [wuxcor::table::middles $slews]
        set load_middles [wuxcor::table::middles $loads]
        set cell_points {}
        foreach edge {rise fall} {
            foreach position [lsort -unique -dictionary $chosen] {
                lassign $position i j
                lappend cell_points [list $edge $i $j [lindex $slew_middles $i] [lindex $load_middles $j]]
            }
        }
        dict set points $cell $cell_points
    }

    # Sampled decks take their own run folders, so that a full run and a sampled one in
    # the same work folder do not rerun each other.
    set name [expr {$sample ? "between_sample" : "between"}]
    set values [run_points $setup $header $points $name arc $jobs]
    dict for {cell data} $setup {
        foreach arc [dict get $data arcs] {
            set key [arc_key $arc]
            foreach point [dict get $points $cell] {
                lassign $point edge i j slew load
                lassign [timing_at [dict get $values $cell $key] $point $header] delay transition
                foreach kind [list cell_$edge ${edge}_transition] simulated [list $delay $transition] {
                    set table [dict get $tables $cell $key $kind]
                    if {[list [dict get $table index_1] [dict get $table index_2]] ne [dict get $indices $cell]} {
                        error "$cell $key $kind has indices of its own; between takes one grid per cell"
                    }
                    set looked [wuxcor::table::lookup [dict get $table index_1] [dict get $table index_2] \
                                    [dict get $table rows] $slew $load]
                    lappend rows [dict create cell $cell pin [dict get $arc pin] sense [dict get $arc sense] \
                                      kind $kind slew $slew load $load table $looked ngspice $simulated \
                                      error [expr {($looked - $simulated) / abs($simulated)}]]
                }
            }
        }
    }
    return $rows
}

# Worst row by absolute error; ties keep the first.
proc wuxcor::characterize::worst {rows} {
    set found ""
    foreach row $rows {
        if {$found eq "" || abs([dict get $row error]) > abs([dict get $found error])} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "no rows to take the worst of"
    }
    return $found
}

# The worst row of a group against a relative bound: ok, or the miss with its error.
proc wuxcor::characterize::within {rows bound} {
    set row [worst $rows]
    set error [dict get $row error]
    if {abs($error) <= $bound} {
        return ok
    }
    return [format "%.3f %% (%.3f ps) at slew %.4g ns, load %.4g pF: table %.5g ns, ngspice %.5g ns" \
                [expr {100 * $error}] [expr {1000 * ([dict get $row table] - [dict get $row ngspice])}] \
                [dict get $row slew] [dict get $row load] [dict get $row table] [dict get $row ngspice]]
}

proc wuxcor::characterize::between_command {words} {
    set options [wuxcor::options $words {
        {cells    {inv_1 nand3_2} text "hd cells whose tables are checked"}
        {corner   tt}
        {lib      lib/hd/tt.lib   text "Liberty file that holds the tables"}
        {sample   0               bool "1 runs the CI sample of table intervals, 0 every interval"}
        {worst_of ""              text "between report whose worst point of every table is run as well; '' names none"}
        {work build/wuxcor} {jobs 0} {report ""}
    }]
    set cells [lmap cell [dict get $options cells] {wuxcor::kit::cell_name $cell}]
    set keep [expr {[dict get $options worst_of] eq "" ? {} : [report_worst [dict get $options worst_of]]}]
    set rows [between [dict get $options lib] $cells [dict get $options corner] \
                  [dict get $options work] [dict get $options jobs] [dict get $options sample] $keep]
    set command "bin/wuxcor between -cells {[dict get $options cells]} -corner [dict get $options corner] -lib [dict get $options lib]"
    set chosen "every table interval"
    if {[dict get $options sample]} {
        append command " -sample 1"
        set chosen "the sampled table intervals"
    }
    if {[dict get $options worst_of] ne ""} {
        append command " -worst_of [dict get $options worst_of]"
        append chosen " and the worst of each table in [dict get $options worst_of]"
    }
    set lines [list "Table error between grid points, [dict get $options lib] at [dict get $options corner]" "" \
        "Command: $command" \
        "Points: the geometric middle of $chosen, against fresh ngspice runs on the same decks." "" \
        [format "%-10s %-4s %-16s %6s %10s %10s %10s %10s %8s %9s" Cell Pin Table Points "Slew (ns)" "Load (pF)" \
             "Table (ns)" "ngspice" "Error %" "Error ps"]]
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [list [dict get $row cell] [dict get $row pin] [dict get $row sense] [dict get $row kind]] $row
    }
    dict for {key group} $groups {
        lassign $key cell pin sense kind
        set row [worst $group]
        lappend lines [format "%-10s %-4s %-16s %6d %10.4g %10.4g %10.5g %10.5g %8.3f %9.3f" \
            [string map {sky130_fd_sc_hd__ ""} $cell] $pin $kind [llength $group] [dict get $row slew] \
            [dict get $row load] [dict get $row table] [dict get $row ngspice] [expr {100 * [dict get $row error]}] \
            [expr {1000 * ([dict get $row table] - [dict get $row ngspice])}]]
    }
    set row [worst $rows]
    lappend lines "" [format "Worst: %.3f %% (%s %s %s)" [expr {100 * [dict get $row error]}] \
        [dict get $row cell] [dict get $row pin] [dict get $row kind]]
    puts [join $lines \n]
    write_report [dict get $options report] $lines
    return $rows
}

# ------------------------------------------------------------------------
# Points against fresh runs
# ------------------------------------------------------------------------

# Library against fresh ngspice runs at given points of one cell. Each point is a dict of
# pin, state (side inputs as a list of bits, in the cell's input order less the pin),
# edge (of the output), slew (ns) and load (pF). Returns one row per point and kind.
proc wuxcor::characterize::points_against {path cell corner points work {jobs 0}} {
    set library [wuxcor::liberty::read $path]
    set header [wuxcor::liberty::corner_header $corner]
    set setup [prepare [list $cell] $corner $work $header $jobs]
    set data [dict get $setup $cell]

    # one transient per point on the arc whose state it names
    set arcs {}
    set index 0
    foreach point $points {
        set found ""
        foreach arc [dict get $data arcs] {
            if {[dict get $arc pin] eq [dict get $point pin] && [dict get $arc state] eq [dict get $point state]} {
                set found $arc
            }
        }
        if {$found eq ""} {
            error "$cell has no arc from [dict get $point pin] with its other inputs at [dict get $point state]"
        }
        dict lappend arcs [arc_key $found] [list [dict get $point edge] $index 0 [dict get $point slew] [dict get $point load]]
        incr index
    }
    set chosen [lmap arc [dict get $data arcs] {expr {[dict exists $arcs [arc_key $arc]] ? $arc : [continue]}}]
    dict set data arcs $chosen
    set folders {}
    foreach arc $chosen {
        set one [dict replace $data arcs [list $arc]]
        lappend folders {*}[point_decks $one $header [dict get $arcs [arc_key $arc]] points arc]
    }
    wuxcor::ngspice::run_all $folders [file join [dict get $data folder] points.jobs] $jobs

    set rows {}
    foreach arc $chosen {
        set key [arc_key $arc]
        set timing [timing_group $library $cell $arc]
        set values [point_values $data $arc [dict get $arcs $key] points arc]
        foreach point [dict get $arcs $key] {
            lassign $point edge i j slew load
            lassign [timing_at $values $point $header] delay transition
            foreach kind [list cell_$edge ${edge}_transition] simulated [list $delay $transition] {
                set table [table_of $library $timing $kind]
                set looked [wuxcor::table::lookup [dict get $table index_1] [dict get $table index_2] \
                                [dict get $table rows] $slew $load]
                lappend rows [dict create cell $cell pin [dict get $arc pin] when [dict get $arc when] kind $kind \
                                  slew $slew load $load table $looked ngspice $simulated \
                                  error [expr {($looked - $simulated) / abs($simulated)}]]
            }
        }
    }
    return $rows
}

# Within a relative bound or an absolute one in ns, whichever is larger: ok, or the miss.
proc wuxcor::characterize::within_either {row bound floor} {
    set difference [expr {[dict get $row table] - [dict get $row ngspice]}]
    if {abs($difference) <= max($bound * abs([dict get $row ngspice]), $floor)} {
        return ok
    }
    return [format "%s when %s: %.2f %% (%.2f ps) at slew %.5g ns, load %.4g pF" [dict get $row kind] \
                [dict get $row when] [expr {100 * [dict get $row error]}] [expr {1000 * $difference}] \
                [dict get $row slew] [dict get $row load]]
}

# ------------------------------------------------------------------------
# Sample against the whole library
# ------------------------------------------------------------------------

namespace eval wuxcor::characterize {
    # Attributes that tell apart groups of one type and name
    variable identity {related_pin timing_type timing_sense when driver_waveform_name}
}

# Label of a group in a key path: type, arguments and identifying attributes. A table's
# argument is its template, which a sample names after its own shape, so it is left out.
proc wuxcor::characterize::group_label {group} {
    variable identity
    set label "[dict get $group type]([join [dict get $group args] ,])"
    if {[dict exists $group attributes values]} {
        set label [dict get $group type]
    }
    foreach name $identity {
        if {[dict exists $group attributes $name]} {
            append label " $name=[dict get $group attributes $name]"
        }
    }
    return $label
}

# Tables and numeric attributes of a library, by key path of group labels: each entry is
# {table {index_1 LIST index_2 LIST rows LIST}} or {attribute VALUE}. Templates are left
# out, because a sample names its own.
proc wuxcor::characterize::library_entries {library source} {
    set found [dict create]
    set pending [list [list {} $library]]
    while {[llength $pending]} {
        set pending [lassign $pending next]
        lassign $next path group
        dict for {name value} [dict get $group attributes] {
            if {[string is double -strict $value]} {
                dict set found [list {*}$path $name] [list attribute $value]
            }
        }
        foreach child [dict get $group groups] {
            if {[dict get $child type] in {lu_table_template power_lut_template noise_lut_template}} {
                continue
            }
            set key [list {*}$path [group_label $child]]
            if {[dict exists $found $key]} {
                error "$source: two groups at [join $key { / }]"
            }
            if {[dict exists $child attributes values]} {
                dict set found $key [list table [table_entry $library $child $source]]
            } else {
                lappend pending [list $key $child]
            }
        }
    }
    return $found
}

# A table group as wuxcor::liberty::table gives it; a scalar one has empty indices.
proc wuxcor::characterize::table_entry {library group source} {
    if {[lindex [dict get $group args] 0] eq "scalar"} {
        set rows [lmap row [dict get $group attributes values] {wuxcor::liberty::numbers $row}]
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
            error "$source: scalar [dict get $group type] holds [llength [join $rows]] values"
        }
        return [dict create index_1 {} index_2 {} rows $rows]
    }
    return [wuxcor::liberty::table $library $group]
}

# Positions in the whole index at which a sample's index lies: those that sample_indices
# gives, each holding exactly the sample's value. A scalar table has one position.
proc wuxcor::characterize::sample_positions {sample whole what} {
    if {![llength $whole] && ![llength $sample]} {
        return 0
    }
    if {[llength $whole] < 2} {
        error "$what: the whole index holds [llength $whole] point"
    }
    set positions [sample_indices [llength $whole]]
    if {[llength $sample] != [llength $positions]} {
        error "$what: [llength $sample] index points where a sample of [llength $whole] holds [llength $positions]"
    }
    foreach value $sample position $positions {
        if {$value != [lindex $whole $position]} {
            error "$what: index point $value is not the whole index's [lindex $whole $position] at position $position"
        }
    }
    return $positions
}

# Every table entry and numeric attribute of a sample against the whole library at the same
# grid point. A sample's table index must hold the whole index's first, middle and last point,
# a driver waveform's voltage levels are whole, and a sampled cell holds every table and
# attribute that the whole library gives it. Returns one row per value: key, entry (the
# table position {i j} in the whole grid, or the attribute), sample and whole.
proc wuxcor::characterize::sample_against {sample_path whole_path} {
    set sample [library_entries [wuxcor::liberty::read $sample_path] $sample_path]
    set whole [library_entries [wuxcor::liberty::read $whole_path] $whole_path]
    set rows {}
    set tables 0
    dict for {key entry} $sample {
        set what [join $key { / }]
        if {![dict exists $whole $key]} {
            error "$whole_path has no $what"
        }
        lassign $entry kind value
        lassign [dict get $whole $key] whole_kind whole_value
        if {$kind ne $whole_kind} {
            error "$what is a $kind in the sample and a $whole_kind in $whole_path"
        }
        if {$kind eq "attribute"} {
            lappend rows [dict create key $key entry [lindex $key end] sample $value whole $whole_value]
            continue
        }
        incr tables
        set rows_at [sample_positions [dict get $value index_1] [dict get $whole_value index_1] "$what index_1"]
        if {[string match normalized_driver_waveform* [lindex $key end]]} {
            if {[dict get $value index_2] ne [dict get $whole_value index_2]} {
                error "$what: voltage levels differ from the whole library's"
            }
            set columns_at [axis_indices [llength [dict get $value index_2]] 0]
        } else {
            set columns_at [sample_positions [dict get $value index_2] [dict get $whole_value index_2] "$what index_2"]
        }
        if {[llength [dict get $value rows]] != [llength $rows_at]} {
            error "$what: [llength [dict get $value rows]] rows for [llength $rows_at] index_1 points"
        }
        foreach row [dict get $value rows] i $rows_at {
            if {[llength $row] != [llength $columns_at]} {
                error "$what: a row of [llength $row] values for [llength $columns_at] index_2 points"
            }
            foreach entry $row j $columns_at {
                lappend rows [dict create key $key entry [list $i $j] sample $entry \
                                  whole [lindex [dict get $whole_value rows] $i $j]]
            }
        }
    }
    if {!$tables} {
        error "$sample_path holds no tables"
    }

    # every table and attribute of a sampled cell
    set cells [lsort -unique [lmap key [dict keys $sample] {
        expr {[string match cell(* [lindex $key 0]] ? [lindex $key 0] : [continue]}
    }]]
    foreach key [dict keys $whole] {
        if {[lindex $key 0] in $cells && ![dict exists $sample $key]} {
            error "$sample_path has no [join $key { / }]"
        }
    }
    return $rows
}

# Largest difference of sample rows against the bound max(relative x |whole|, absolute): the
# row with the greatest share of its bound, with that share added; ties keep the first.
proc wuxcor::characterize::sample_worst {rows relative absolute} {
    set found ""
    foreach row $rows {
        set difference [expr {abs([dict get $row sample] - [dict get $row whole])}]
        set share [expr {$difference / max($relative * abs([dict get $row whole]), $absolute)}]
        if {$found eq "" || $share > [dict get $found share]} {
            set found [dict replace $row share $share]
        }
    }
    if {$found eq ""} {
        error "no sample rows to take the largest difference of"
    }
    return $found
}
