# ------------------------------------------------------------------------
# clock_load.tcl   lumped clock load and the m= check
# ------------------------------------------------------------------------

namespace eval wuxcor::bench {
    # Clock-load measurement: ideal ramps of 100 ps, half period 1 ns, two cycles; the
    # second rise and fall are integrated. Fixed step 10 ps: against a 1 ps step the charge
    # moved by under 0.1 % in a probe.
    variable load_timing {start 0.2e-9 ramp 100e-12 half 1e-9 step 10e-12}

    # Second calculation of the clock load: small-signal capacitance at 1 MHz on 37 levels
    variable ac_levels 36
    variable ac_frequency 1e6

    # m= is taken as applied when N copies carry this share of the m=N device's current
    variable mult_tolerance 1e-4
}

# ------------------------------------------------------------------------
# Clock-load decks
# ------------------------------------------------------------------------

# Clock ramps: {pwl text, rise window, fall window, stop}.
proc wuxcor::bench::load_wave {vdd} {
    variable load_timing
    dict with load_timing {}
    set points [list 0 0]
    set level 0
    set time $start
    for {set edge 0} {$edge < 4} {incr edge} {
        set next [expr {$level ? 0 : $vdd}]
        lappend points [format %.6g $time] $level [format %.6g [expr {$time + $ramp}]] $next
        set level $next
        set time [expr {$time + $half}]
    }
    # the second rise starts at start + 2 half periods, the second fall one half later
    set rise [list [expr {$start + 2 * $half - $ramp}] [expr {$start + 3 * $half - $ramp}]]
    set fall [list [lindex $rise 1] [expr {$start + 4 * $half - $ramp}]]
    return [list [join $points " "] $rise $fall [expr {$start + 4 * $half}]]
}

# Instance line of one load on a clock node.
proc wuxcor::bench::load_line {netlist group index copy clock} {
    lassign $group cell binding count paths
    set instance xload_${index}_$copy
    set ports [dict get [wuxcor::spice::cell [wuxcor::spice::read $netlist] $cell] ports]
    set nodes [lmap role $binding port $ports {
        switch -- $role {
            CLK { set clock }
            VDD { string cat vdd }
            VSS { string cat vss }
            default { string cat ${instance}_[regsub -all {[^A-Za-z0-9_]} $port _] }
        }
    }]
    return "$instance $nodes $cell"
}

proc wuxcor::bench::group_comment {group} {
    lassign $group cell binding count paths
    return "* $count x $cell, as [lindex $paths 0][expr {$count > 1 ? " and the others" : ""}]"
}

# Deck with every load on one clock source: charge over the second rise and fall.
proc wuxcor::bench::load_deck {folder netlist corner groups title} {
    variable load_timing
    set vdd [dict get $corner vdd]
    lassign [load_wave $vdd] pwl rise fall stop
    set loads {}
    set index 0
    foreach group $groups {
        incr index
        lappend loads [group_comment $group]
        for {set copy 1} {$copy <= [lindex $group 2]} {incr copy} {
            lappend loads [load_line $netlist $group $index $copy clk]
        }
    }
    set measures [list \
        [format "meas tran qrise integ i(vclk) from=%.6g to=%.6g" {*}$rise] \
        [format "meas tran qfall integ i(vclk) from=%.6g to=%.6g" {*}$fall]]
    set deck [wuxcor::ngspice::render bench_clock_load.sp [dict create \
        TITLE $title CORNER_NAME [dict get $corner name] \
        CORNER [wuxcor::ngspice::corner_lines [dict get $corner name]] NETLIST $netlist \
        SOURCES "vclk clk 0 pwl($pwl)" LOADS [join $loads \n] \
        STEP [format %.6g [dict get $load_timing step]] STOP [format %.6g $stop] \
        MEASURES [join $measures \n]]]
    return [wuxcor::ngspice::prepare $folder $deck]
}

# Capacitance from the charges: c_rise, c_fall and their mean c.
proc wuxcor::bench::load_read {folder vdd} {
    set values [wuxcor::ngspice::results $folder {qrise qfall}]
    # a source delivers charge into the loads on a rise: its current is negative
    set c_rise [expr {-[dict get $values qrise] / $vdd}]
    set c_fall [expr {[dict get $values qfall] / $vdd}]
    if {$c_rise <= 0 || $c_fall <= 0} {
        error "$folder: clock load charge has the wrong sign (rise [dict get $values qrise],\
               fall [dict get $values qfall])"
    }
    return [dict create c [expr {($c_rise + $c_fall) / 2}] c_rise $c_rise c_fall $c_fall]
}

# Second calculation: one load of each group on its own source, small-signal capacitance at
# ac_levels + 1 clock levels, averaged over the swing (trapezoid) and weighted by the counts.
proc wuxcor::bench::ac_deck {folder netlist corner groups} {
    variable ac_levels
    variable ac_frequency
    set vdd [dict get $corner vdd]
    set sources {}
    set loads {}
    set runs {}
    set index 0
    foreach group $groups {
        incr index
        lappend sources "vclk_$index clk_$index 0 dc 0 ac 1"
        lappend loads [group_comment $group] [load_line $netlist $group $index 1 clk_$index]
    }
    for {set level 0} {$level <= $ac_levels} {incr level} {
        set volts [format %.6g [expr {$vdd * $level / $ac_levels}]]
        for {set index 1} {$index <= [llength $groups]} {incr index} {
            lappend runs "alter vclk_$index dc = $volts"
        }
        lappend runs [format "ac lin 1 %.6g %.6g" $ac_frequency $ac_frequency]
        set names {}
        for {set index 1} {$index <= [llength $groups]} {incr index} {
            lappend runs [format "let cac_%d_%d = -imag(i(vclk_%d)) / (2 * pi * %.6g)" \
                              $index $level $index $ac_frequency]
            lappend names cac_${index}_$level
        }
        lappend runs "print [join $names]"
    }
    set deck [wuxcor::ngspice::render bench_clock_ac.sp [dict create \
        TITLE "small-signal capacitance of each kind of clock load" CORNER_NAME [dict get $corner name] \
        CORNER [wuxcor::ngspice::corner_lines [dict get $corner name]] NETLIST $netlist \
        SOURCES [join $sources \n] LOADS [join $loads \n] RUNS [join $runs \n]]]
    return [wuxcor::ngspice::prepare $folder $deck]
}

# {c total, parts {cell count c_each}} from an ac_deck run.
proc wuxcor::bench::ac_read {folder groups} {
    variable ac_levels
    set names {}
    for {set index 1} {$index <= [llength $groups]} {incr index} {
        for {set level 0} {$level <= $ac_levels} {incr level} {
            lappend names cac_${index}_$level
        }
    }
    set values [wuxcor::ngspice::results $folder $names]
    set total 0
    set parts {}
    set index 0
    foreach group $groups {
        incr index
        set sum 0
        for {set level 0} {$level <= $ac_levels} {incr level} {
            set weight [expr {$level == 0 || $level == $ac_levels ? 0.5 : 1.0}]
            set sum [expr {$sum + $weight * [dict get $values cac_${index}_$level]}]
        }
        set each [expr {$sum / $ac_levels}]
        set total [expr {$total + [lindex $group 2] * $each}]
        lappend parts [dict create cell [lindex $group 0] count [lindex $group 2] c_each $each]
    }
    return [dict create c $total parts $parts]
}

# ------------------------------------------------------------------------
# m= check
# ------------------------------------------------------------------------

# Per transistor model in the stages' cells, the device with the largest m=.
proc wuxcor::bench::mult_devices {netlist stages} {
    set names {}
    foreach stage $stages {
        lappend names [dict get $stage stage_cell] [dict get $stage clock cell]
    }
    set found [dict create]
    foreach name [wuxcor::spice::closure $netlist $names] {
        foreach element [dict get [wuxcor::spice::cell $netlist $name] elements] {
            if {[dict get $element kind] ne "fet"} {
                continue
            }
            set count [wuxcor::spice::multiplier $element]
            set model [string tolower [dict get $element model]]
            if {$count > 1 && (![dict exists $found $model] || [dict get $found $model m] < $count)} {
                set params [lsearch -all -inline -not -regexp [dict get $element params] {^[mM]=}]
                set size [dict create w ? l ?]
                foreach param $params {
                    if {[regexp -nocase {^([wl])=(.*)$} $param -> key value]} {
                        dict set size [string tolower $key] $value
                    }
                }
                dict set found $model [dict merge $size [dict create model [dict get $element model] m $count \
                                                          params $params source "$name [dict get $element name]"]]
            }
        }
    }
    return [dict values $found]
}

proc wuxcor::bench::mult_deck {folder corner devices} {
    set lines {}
    set runs {}
    set index 0
    foreach device $devices {
        incr index
        set model [dict get $device model]
        set params [dict get $device params]
        # on: an nfet with gate and drain at vdd over a grounded source, a pfet the mirror
        if {[string match -nocase *pfet* $model]} {
            set gate 0
            set rail vdd
            set drain_level 0
        } else {
            set gate vdd
            set rail 0
            set drain_level 'vdd'
        }
        lappend lines "* [dict get $device source]: m=[dict get $device m]"
        lappend lines "vmult_$index dmult_$index 0 $drain_level"
        lappend lines [join [list xmult_$index dmult_$index $gate $rail $rail $model m=[dict get $device m] {*}$params]]
        lappend lines "vcopies_$index dcopies_$index 0 $drain_level"
        for {set copy 1} {$copy <= [dict get $device m]} {incr copy} {
            lappend lines [join [list xcopy_${index}_$copy dcopies_$index $gate $rail $rail $model {*}$params]]
        }
        lappend runs "let mult_$index = i(vmult_$index)" "let copies_$index = i(vcopies_$index)" \
            "print mult_$index copies_$index"
    }
    set deck [wuxcor::ngspice::render bench_mult.sp [dict create TITLE "m= against copies" \
        CORNER_NAME [dict get $corner name] CORNER [wuxcor::ngspice::corner_lines [dict get $corner name]] \
        DEVICES [join $lines \n] RUNS [join $runs \n]]]
    return [wuxcor::ngspice::prepare $folder $deck]
}

# Ratio of the m=N device's current to that of N copies; expand is 1 when any differs.
proc wuxcor::bench::mult_read {folder devices} {
    variable mult_tolerance
    set names {}
    for {set index 1} {$index <= [llength $devices]} {incr index} {
        lappend names mult_$index copies_$index
    }
    set values [wuxcor::ngspice::results $folder $names]
    set expand 0
    set checked {}
    set index 0
    foreach device $devices {
        incr index
        set copies [dict get $values copies_$index]
        if {$copies == 0} {
            error "$folder: the copies of [dict get $device model] carry no current"
        }
        set ratio [expr {[dict get $values mult_$index] / $copies}]
        if {abs($ratio - 1) > $mult_tolerance} {
            set expand 1
        }
        lappend checked [dict merge $device [dict create ratio $ratio]]
    }
    return [dict create devices $checked expand $expand]
}
