# ------------------------------------------------------------------------
# correlate.test   report reader, judges, folded SPEF, second calculation
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::correlate {
    variable root [wuxcor::path build tests correlate]

    proc recorded {} {
        set channel [open [wuxcor::path tests cases correlate_sta.txt]]
        set text [read $channel]
        close $channel
        return $text
    }

    proc point {mode edge sta ngspice} {
        dict create mode $mode edge $edge coupled [dict create sta $sta ngspice $ngspice \
            share [wuxcor::correlate::share $sta $ngspice]]
    }

    # One route of a correlate result whose points each hold one span of the same stage,
    # from entries {mode edge sta ngspice}
    proc stage_result {entries} {
        set points {}
        set factors [dict create]
        foreach entry $entries {
            lassign $entry mode edge sta ngspice
            set span [dict create from xpath_nand/A to xpath_nand/Y sta $sta ngspice $ngspice \
                          error [expr {$sta - $ngspice}]]
            set coupled [dict create from xvictim_driver/A to xpin_stage/D sta 101e-12 ngspice 100e-12 \
                             error 1e-12 share [wuxcor::correlate::share 101e-12 100e-12]]
            set path [dict create from xlaunch_ff/CLK to xpin_stage/D sta 1.01e-9 ngspice 1e-9 error 1e-11]
            lappend points [dict create mode $mode edge $edge spans [list $span] coupled $coupled path $path]
            dict set factors $mode $edge [wuxcor::correlate::spef_setting 0.5 {} {}]
        }
        set paths [list [dict create kind min mode early edge rise sta 1.01e-9 ngspice 1e-9 percent 1.0] \
                        [dict create kind max mode late edge rise sta 0.995e-9 ngspice 1e-9 percent -0.5]]
        set route [dict create route L600_S0.21 length 600 spacing 0.21 factors $factors points $points paths $paths]
        return [dict create corner tt net din0\[3\] fit lib/fit/din0_3_tt.txt routes [list $route] \
                    hd_lib lib/hd/tt.lib stage_lib lib/pins/sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib]
    }

    proc stage_worst {entries} {
        set lines [wuxcor::correlate::report_lines [stage_result $entries] synthetic]
        set found [lsearch -all -inline -glob $lines {xpath_nand/A to xpath_nand/Y (worst *}]
        if {[llength $found] != 1} {
            error "[llength $found] worst lines for the stage"
        }
        return [lindex $found 0]
    }

    # A 4-segment route SPEF whose five nodes carry different ground and coupling
    proc route_spef {name} {
        variable root
        file mkdir $root
        set path [file join $root $name.spef]
        set lines [list {*SPEF "IEEE 1481-1998"} {*DESIGN "launch_path"} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} "" \
            "*D_NET victim 30" "" "*CONN" "*I xvictim_driver:Y O" "*I xpin_stage:D I" "" "*CAP"]
        set count 0
        set nodes {xvictim_driver:Y victim:1 victim:2 victim:3 xpin_stage:D}
        foreach node $nodes ground {1 2 3 2 1} {
            lappend lines "[incr count] $node $ground"
        }
        foreach node $nodes other {xaggressor_driver:X aggressor:1 aggressor:2 aggressor:3 xaggressor_sink:A} \
                coupling {1 4 2 4 1} {
            lappend lines "[incr count] $node $other $coupling"
        }
        lappend lines "" "*RES"
        set count 0
        foreach from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] {
            lappend lines "[incr count] $from $to 10"
        }
        lappend lines "*END"
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        return $path
    }

    proc grounds {path} {
        set net [dict get [wuxcor::spef::read $path] victim]
        return [list [lmap item [dict get $net ground] {lindex $item end}] [llength [dict get $net coupling]] \
                    [dict get $net total]]
    }
}

# ------------------------------------------------------------------------
# Report reader
# ------------------------------------------------------------------------

test reader-pins {stage pins and arrivals of the recorded report, max and min} -body {
    set report [wuxcor::correlate::read_report [::test::correlate::recorded] recorded]
    set max [dict get $report max]
    list [llength $max] [dict get [lindex $max 0] pin] [dict get [lindex $max end] pin] \
        [dict get [lindex $max 7] edge] [format %.5f [expr {[dict get [lindex $max end] arrival] * 1e9}]] \
        [format %.5f [expr {[dict get [lindex [dict get $report min] end] arrival] * 1e9}]]
} -result {11 xlaunch_ff/CLK xpin_stage/D fall 1.00436 1.00387}

test reader-garbled {a garbled pin line fails with the line} -body {
    set text [string map {"0.02247    1.00436 ^ xpin_stage/D" "0.02247    1.0o436 ^ xpin_stage/D"} [::test::correlate::recorded]]
    wuxcor::correlate::read_report $text garbled
} -returnCodes error -match glob -result {garbled (max path): garbled report line: * 1.0o436 ^ xpin_stage/D *}

test reader-unknown-line {a line of an unknown kind inside the path fails} -body {
    set text [string map {"clock network delay (ideal)" "clock network delay (propagated somehow)"} [::test::correlate::recorded]]
    wuxcor::correlate::read_report $text unknown
} -returnCodes error -match glob -result {unknown (max path): garbled report line: *propagated somehow*}

test reader-missing-path {a run that found no path fails} -body {
    set text [::test::correlate::recorded]
    set start [string first "correlate path min" $text]
    set text "[string range $text 0 $start-1]correlate path min\nNo paths found.\n\ncorrelate done\n"
    wuxcor::correlate::read_report $text nopath
} -returnCodes error -result {nopath (min path): no path reported}

test reader-missing-section {a run whose min section is missing fails} -body {
    set text [::test::correlate::recorded]
    set text "[string range $text 0 [string first "correlate path min" $text]-1]correlate done\n"
    wuxcor::correlate::read_report $text nosection
} -returnCodes error -result {nosection: no min path section}

test reader-warning {a warning anywhere fails the run} -body {
    wuxcor::correlate::read_report "Warning: launch_path.v line 3, module not found.\n[::test::correlate::recorded]" warned
} -returnCodes error -result {warned: Warning: launch_path.v line 3, module not found.}

test reader-unfinished {a run that stopped before its end fails} -body {
    set text [::test::correlate::recorded]
    wuxcor::correlate::read_report [string range $text 0 [string first "correlate done" $text]-1] cut
} -returnCodes error -result {cut: OpenSTA did not finish the report}

# ------------------------------------------------------------------------
# Judges and worst picks
# ------------------------------------------------------------------------

test share-past-percent {5.1 % on a 100 ps stage is past the bound} -body {
    expr {[wuxcor::correlate::share 105.1e-12 100e-12] > 1}
} -result 1

test share-inside-percent {4.9 % on a 100 ps stage is inside the bound} -body {
    expr {[wuxcor::correlate::share 95.1e-12 100e-12] <= 1}
} -result 1

test share-past-percent-41 {5.1 % on a 41 ps stage, above the 2 ps floor, is past the bound} -body {
    expr {[wuxcor::correlate::share [expr {41e-12 * 1.051}] 41e-12] > 1}
} -result 1

test share-floor-inside {1.9 ps on a 20 ps stage is inside the 2 ps floor} -body {
    expr {[wuxcor::correlate::share 21.9e-12 20e-12] <= 1}
} -result 1

test share-floor-past {2.1 ps on a 20 ps stage is past the 2 ps floor} -body {
    expr {[wuxcor::correlate::share 17.9e-12 20e-12] > 1}
} -result 1

test share-garbled {a delay that is no number is refused} -body {
    wuxcor::correlate::share x 20e-12
} -returnCodes error -result {delay is not a number: 'x'}

test worst-order {the larger share is the worst over modes in either order} -body {
    set points [list [::test::correlate::point early rise 103e-12 100e-12] [::test::correlate::point late fall 90e-12 100e-12]]
    list [dict get [wuxcor::correlate::worst $points {coupled share}] mode] \
         [dict get [wuxcor::correlate::worst [lreverse $points] {coupled share}] mode]
} -result {late late}

test worst-sign {a negative path error larger in size is the worst in either order} -body {
    set paths {{kind min percent 3.0} {kind max percent -4.0}}
    list [dict get [wuxcor::correlate::worst $paths percent] kind] [dict get [wuxcor::correlate::worst [lreverse $paths] percent] kind]
} -result {max max}

test worst-empty {nothing to pick from is refused} -body {
    wuxcor::correlate::worst {} percent
} -returnCodes error -result {nothing to take the worst of}

# +3 % (early rise) against -5 % (late fall) on the same stage: the worst is the larger in
# size, whichever comes first
test report-stage-worst {the by-stage histogram names the span error larger in size, in either order} -body {
    set entries {{early rise 41.2e-12 40e-12} {late fall 38e-12 40e-12}}
    list [::test::correlate::stage_worst $entries] [::test::correlate::stage_worst [lreverse $entries]]
} -result [lrepeat 2 {xpath_nand/A to xpath_nand/Y (worst -5.00 %, L600_S0.21 late fall)}]

test report-names-liberty {the report header names the fit table and both Liberty files read} -body {
    set lines [wuxcor::correlate::report_lines [::test::correlate::stage_result {{early rise 41e-12 40e-12}}] synthetic]
    list [lsearch -inline -glob $lines {Routes *}] [lsearch -inline -glob $lines {Liberty read: *}]
} -result {{Routes L600_S0.21 at tt, net din0[3], fit lib/fit/din0_3_tt.txt} {Liberty read: lib/hd/tt.lib (hd cells) and lib/pins/sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib (pin stages)}}

test percent-zero {a zero ngspice path delay is refused} -body {
    wuxcor::correlate::percent 1e-10 0
} -returnCodes error -result {a path delay of zero in ngspice}

# ------------------------------------------------------------------------
# Bounds of an OpenSTA run
# ------------------------------------------------------------------------

# Early, late and nominal each carry their own factor, and the two edges differ
test bounds-order {the path run takes early for min and late for max, a mode its own on both, in either order} -body {
    set findings {}
    foreach {early late} {0.5 2.0 2.0 0.5} {
        set factors [dict create]
        foreach {mode rise fall} [list early $early [expr {$early / 2}] late $late [expr {$late / 2}] nominal 1.0 0.8] {
            dict set factors $mode rise [wuxcor::correlate::spef_setting $rise {} {}]
            dict set factors $mode fall [wuxcor::correlate::spef_setting $fall {} {}]
        }
        foreach {mode edge} {path rise path fall nominal rise early fall} {
            lappend findings [lmap bound [wuxcor::correlate::bounds $factors $mode $edge] {dict get $bound factor}]
        }
    }
    return $findings
} -result {{0.5 2.0} {0.25 1.0} {1.0 1.0} {0.25 0.25} {2.0 0.5} {1.0 0.25} {1.0 1.0} {1.0 1.0}}

# ------------------------------------------------------------------------
# Histogram
# ------------------------------------------------------------------------

test histogram-edge {a value on a bin edge falls in the upper bin} -body {
    lmap line [wuxcor::correlate::histogram {-1 0.5 1 2} {-1 1}] {
        regexp {^\s*(.*\S)\s+(\d+)\s*#*$} $line -> label count
        list $label $count
    }
} -result {{{< -1} 0} {{-1 to 1} 2} {{>= 1} 2}}

test histogram-garbled {a value that is no number is refused} -body {
    wuxcor::correlate::histogram {0.5 x} {-1 1}
} -returnCodes error -result {histogram value is not a number: 'x'}

# ------------------------------------------------------------------------
# Folded SPEF
# ------------------------------------------------------------------------

# Ground 1 2 3 2 1 fF, coupling 1 4 2 4 1 fF (12 fF); alpha -0.25 takes each node down by
# a quarter of its own coupling: 0.75 1 2.5 1 0.75, 3 fF in all
test fold-nodes {each node changes by alpha times its own coupling share, 3 fF in all} -body {
    set path [::test::correlate::route_spef fold]
    set folded [wuxcor::spef::fold $path -0.25 [file join $::test::correlate::root fold_folded.spef]]
    lassign [::test::correlate::grounds $folded] grounds couplings total
    list [lmap value $grounds {format %.4f $value}] $couplings [format %.4f $total] \
        [format %.4f [expr {9.0 - $total}]]
} -result {{0.7500 1.0000 2.5000 1.0000 0.7500} 0 6.0000 3.0000}

test fold-negative-node {a factor that leaves the weakest node negative is refused} -body {
    set path [::test::correlate::route_spef refused]
    wuxcor::spef::fold $path -0.51 [file join $::test::correlate::root refused_folded.spef]
} -returnCodes error -match glob -result {*refused.spef: folding alpha -0.51 leaves node victim:1 of victim at -0.04 (ground 2, coupling 4)}

test fold-edge-of-holding {the least factor that every node still holds is written} -body {
    set path [::test::correlate::route_spef edge]
    set folded [wuxcor::spef::fold $path -0.5 [file join $::test::correlate::root edge_folded.spef]]
    lindex [::test::correlate::grounds $folded] 0
} -result {0.5 0.0 2.0 0.0 0.5}

test fold-garbled {a folding factor that is no number is refused} -body {
    wuxcor::spef::fold [::test::correlate::route_spef garbled] -0.2x [file join $::test::correlate::root x.spef]
} -returnCodes error -result {folding factor is not a number: '-0.2x'}

test setting-negative {a negative fitted factor reaches OpenSTA as folded files, a positive one as the factor} -body {
    set path [::test::correlate::route_spef setting]
    set folder [file join $::test::correlate::root setting]
    list [dict get [wuxcor::correlate::spef_setting -0.1 [list $path] $folder] status] \
         [dict get [wuxcor::correlate::spef_setting 0.3 [list $path] $folder] status] \
         [dict get [wuxcor::correlate::spef_setting -0.6 [list $path] $folder] status]
} -result {folded factor refused}

# ------------------------------------------------------------------------
# Second calculation: coupling removed
# ------------------------------------------------------------------------

# OpenSTA at factor 0 against the ngspice stage deck with every coupling capacitor grounded
# at scale 0, on the 600 um route that make sample draws. Both see ground capacitance only.
namespace eval ::test::correlate {
    variable macro sky130_sram_1kbyte_1rw1r_32x256_8
    variable route [wuxcor::path build routes tt L600_S0.21]

    proc sta_stage {edge} {
        variable root
        variable macro
        variable route
        set folder [file join $root uncoupled_sta_$edge]
        file delete -force $folder
        file mkdir $folder
        set spefs [list [file join $route victim.spef] [file join $route aggressor.spef]]
        set factor [dict create factor 0 files $spefs]
        set libraries [list [wuxcor::path lib hd tt.lib] [wuxcor::path lib pins ${macro}_tt.lib]]
        set job [wuxcor::correlate::sta_job $folder $libraries [wuxcor::path build bench tt launch_path.v] \
                     $factor $factor $edge]
        wuxcor::route::run_jobs [list [list $folder $job sta.log]] [file join $folder sta.jobs] 1 OpenSTA
        set arrivals [dict create]
        foreach pin [dict get [wuxcor::correlate::read_log [file join $folder sta.log]] max] {
            dict set arrivals [dict get $pin pin] [dict get $pin arrival]
        }
        return [expr {[dict get $arrivals xpin_stage/D] - [dict get $arrivals xvictim_driver/A]}]
    }

    proc ngspice_stage {edge} {
        variable root
        variable macro
        variable route
        set folder [file join $root uncoupled_ngspice_$edge]
        set header [wuxcor::liberty::corner_header tt]
        set models [wuxcor::ngspice::corner_lines tt]
        set edges [wuxcor::delay::record_edges [wuxcor::path build bench tt launch_path.sp] \
                       $wuxcor::bench::launch_name tt [file join $root uncoupled_edges] $models]
        set input [expr {$edge eq "rise" ? "fall" : "rise"}]
        set circuit [dict create drive drive pin pin edge $edge input_edge $input]
        set runs [wuxcor::delay::matched_runs $circuit $header 1.8 [dict create zero {1e-9 0.0 0.0 0.0}] 12e-9 0]
        set copy [file join $root uncoupled_route_$edge.sp]
        set cell [wuxcor::delay::grounded_route [file join $route route.sp] $copy]
        set stage_cell [wuxcor::bench::stage_cell_name $macro din0\[3\]]
        set held [expr {$edge eq "rise" ? 0.0 : 1.8}]
        set deck [wuxcor::ngspice::render grounded.sp [dict create TITLE "coupling removed, victim $edge" \
            CORNER_NAME tt MODELS $models CELLS [wuxcor::kit::cell_netlist] \
            STAGE [wuxcor::path build stages tt $stage_cell.sp] ROUTE $copy ROUTE_CELL $cell \
            EDGE [wuxcor::delay::edge_text [dict get $edges $input]] DRIVER $wuxcor::delay::victim_driver \
            STAGE_CELL $stage_cell AGGRESSOR sky130_fd_sc_hd__clkbuf_8 SINK $wuxcor::delay::sink \
            AGGRESSOR_SOURCE [wuxcor::delay::aggressor_source push $held $held] RUNS [join $runs \n]]]
        wuxcor::ngspice::prepare $folder $deck
        wuxcor::ngspice::run_all [list $folder] $folder.jobs 1
        return [dict get [wuxcor::ngspice::results $folder [wuxcor::delay::matched_names zero]] at_alpha_zero]
    }
}

foreach edge {rise fall} {
    test uncoupled-$edge "OpenSTA at factor 0 within 5 % of the ngspice stage with its coupling removed (victim $edge)" -body {
        set sta [::test::correlate::sta_stage $edge]
        set ngspice [::test::correlate::ngspice_stage $edge]
        set error [expr {($sta - $ngspice) / $ngspice}]
        expr {abs($error) <= 0.05 ? "ok" : [format "%.2f %% (OpenSTA %.2f ps, ngspice %.2f ps)" \
                                               [expr {100 * $error}] [expr {$sta * 1e12}] [expr {$ngspice * 1e12}]]}
    } -result ok
}

# ------------------------------------------------------------------------
# Early and late bounds in OpenSTA
# ------------------------------------------------------------------------

# OpenSTA on the same 600 um route with each bound read at its own factor. The min path
# must follow the early bound and the max path the late bound, so a run with two unequal
# factors is set against runs with one factor on both bounds.
namespace eval ::test::correlate {
    proc stage_arrival {pins} {
        foreach pin $pins {
            if {[dict get $pin pin] eq "xpin_stage/D"} {
                return [dict get $pin arrival]
            }
        }
        error "the path does not reach xpin_stage/D"
    }

    proc route_spefs {} {
        variable route
        return [list [file join $route victim.spef] [file join $route aggressor.spef]]
    }

    # Arrival at the stage pin, {min max} in s, of one run per {early late} pair
    proc bound_runs {edge pairs} {
        set settings [lmap pair $pairs {
            lmap factor $pair {dict create factor $factor files [route_spefs]}
        }]
        return [setting_runs $edge [lmap pair $pairs {join $pair _}] $settings]
    }

    # The same for pairs of settings as spef_setting gives them, each run named
    proc setting_runs {edge names pairs} {
        variable root
        variable macro
        set libraries [list [wuxcor::path lib hd tt.lib] [wuxcor::path lib pins ${macro}_tt.lib]]
        set jobs {}
        set folders {}
        foreach name $names pair $pairs {
            set folder [file join $root bounds_${edge}_$name]
            file delete -force $folder
            file mkdir $folder
            lassign $pair early late
            lappend jobs [list $folder [wuxcor::correlate::sta_job $folder $libraries \
                [wuxcor::path build bench tt launch_path.v] $early $late $edge] sta.log]
            lappend folders $folder
        }
        wuxcor::route::run_jobs $jobs [file join $root bounds_$edge.jobs] 2 OpenSTA
        lmap folder $folders {
            set report [wuxcor::correlate::read_log [file join $folder sta.log]]
            list [stage_arrival [dict get $report min]] [stage_arrival [dict get $report max]]
        }
    }

    proc same {found expected} {
        expr {$found == $expected ? "ok" : [format "%.2f ps against %.2f ps" [expr {$found * 1e12}] [expr {$expected * 1e12}]]}
    }
}

test bounds-sta-rise {min path at the early factor and max path at the late factor, early 0.5 late 2.0 and the reverse (victim rise)} -body {
    lassign [::test::correlate::bound_runs rise {{0.5 0.5} {2.0 2.0} {0.5 2.0} {2.0 0.5}}] low high low_high high_low
    lassign $low low_min low_max
    lassign $high high_min high_max
    lassign $low_high low_high_min low_high_max
    lassign $high_low high_low_min high_low_max
    list [expr {$low_min != $high_min}] [expr {$low_max != $high_max}] \
        [::test::correlate::same $low_high_min $low_min] [::test::correlate::same $low_high_max $high_max] \
        [::test::correlate::same $high_low_min $high_min] [::test::correlate::same $high_low_max $low_max]
} -result {1 1 ok ok ok ok}

# With positive factors both bounds read the same files, so only a folded bound shows
# whether each bound reads its own files
test bounds-sta-folded {a folded early bound and a late factor of 2 each reach their own path, and the reverse (victim rise)} -body {
    set folded [wuxcor::correlate::spef_setting -0.1 [::test::correlate::route_spefs] \
                    [file join $::test::correlate::root bounds_folded_spef]]
    set factor [wuxcor::correlate::spef_setting 2.0 [::test::correlate::route_spefs] {}]
    lassign [::test::correlate::setting_runs rise {folded factor folded_factor factor_folded} \
        [list [list $folded $folded] [list $factor $factor] [list $folded $factor] [list $factor $folded]]] \
        low high low_high high_low
    lassign $low low_min low_max
    lassign $high high_min high_max
    lassign $low_high low_high_min low_high_max
    lassign $high_low high_low_min high_low_max
    list [dict get $folded status] [expr {$low_min != $high_min}] [expr {$low_max != $high_max}] \
        [::test::correlate::same $low_high_min $low_min] [::test::correlate::same $low_high_max $high_max] \
        [::test::correlate::same $high_low_min $high_min] [::test::correlate::same $high_low_max $low_max]
} -result {folded 1 1 ok ok ok ok}
