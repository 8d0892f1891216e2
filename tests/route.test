# ------------------------------------------------------------------------
# route.test   Magic routes, their SPEF and SPICE, and OpenSTA reading them
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::route {
    variable root [wuxcor::path build tests route]
    variable outcomes [dict create]

    # Training and unseen routes
    variable training {400 0.14}
    variable unseen   {300 0.21}

    proc options {args} {
        variable root
        return [list -corner tt -work $root/work -out $root/out -jobs 4 {*}$args]
    }

    # Route command, run once per route
    proc route {which} {
        variable outcomes
        lassign [set [namespace current]::$which] length spacing
        if {![dict exists $outcomes $which]} {
            set code [catch {wuxcor::route::command [options -length $length -spacing $spacing]} value]
            dict set outcomes $which [list $code $value]
        }
        lassign [dict get $outcomes $which] code value
        if {$code} {
            error "route run failed: $value"
        }
        return [lindex [dict get $value routes] 0]
    }

    # Difference in percent
    proc percent {difference} {
        return [format %.2f [expr {abs($difference) * 100}]]
    }

    proc text_of {path} {
        if {![file readable $path]} {
            error "file not found: $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc spef_net {route net} {
        return [dict get [wuxcor::spef::read [dict get $route spef $net]] $net]
    }

    # The saved layout is extracted afresh in its own Magic session and read from ext2spice,
    # ground to VSUBS and coupling between the wires, in fF.
    proc lumped {route} {
        variable root
        wuxcor::ngspice::require magic
        set folder [file join $root lumped [dict get $route name]]
        file delete -force $folder
        file mkdir $folder
        file copy [file join [dict get $route work] pair.mag] $folder
        set here [pwd]
        cd $folder
        set status [catch {exec env WUXCOR_CELL=pair WUXCOR_STYLE=ngspice() magic -dnull -noconsole \
            -rcfile [wuxcor::route::magicrc] [wuxcor::path tests cases route_ext2spice.tcl] < /dev/null 2>@1} output]
        cd $here
        if {$status || ![regexp -line {^lumped done$} $output]} {
            error "ext2spice run failed in $folder: [string range $output end-400 end]"
        }
        set found [dict create victim {ground 0.0 coupling 0.0} aggressor {ground 0.0 coupling 0.0}]
        set count 0
        foreach line [split [text_of [file join $folder lumped.spice]] \n] {
            if {![regexp {^C} $line]} {
                continue
            }
            if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$} $line -> first second value]} {
                error "$folder/lumped.spice: capacitor line not understood: $line"
            }
            incr count
            set nets [lmap node [list $first $second] {
                expr {$node eq "VSUBS" ? "" : [regsub {_(in|out)$} $node ""]}
            }]
            foreach net $nets {
                if {$net ni {"" victim aggressor}} {
                    error "$folder/lumped.spice: capacitor on unknown node: $line"
                }
            }
            set kind [expr {"" in $nets ? "ground" : "coupling"}]
            foreach net $nets {
                if {$net ne ""} {
                    dict set found $net $kind [expr {[dict get $found $net $kind] + $value}]
                }
            }
        }
        if {$count == 0} {
            error "$folder/lumped.spice: no capacitor lines"
        }
        return $found
    }

    # SPICE subcircuit sums
    proc spice_sums {path} {
        set found [dict create coupling 0.0]
        foreach net {victim aggressor} {
            dict set found $net [dict create resistance 0.0 ground 0.0]
        }
        foreach line [split [text_of $path] \n] {
            if {[regexp {^R(victim|aggressor)_\d+\s+\S+\s+\S+\s+(\S+)$} $line -> net value]} {
                dict set found $net resistance [expr {[dict get $found $net resistance] + $value}]
            } elseif {[regexp {^C(victim|aggressor)_\d+\s+\S+\s+VSS\s+(\S+)$} $line -> net value]} {
                dict set found $net ground [expr {[dict get $found $net ground] + $value * 1e15}]
            } elseif {[regexp {^Ccoupling_\d+\s+\S+\s+\S+\s+(\S+)$} $line -> value]} {
                dict set found coupling [expr {[dict get $found coupling] + $value * 1e15}]
            } elseif {[regexp {^[RC]} $line]} {
                error "$path: element line not understood: $line"
            }
        }
        return $found
    }

    # OpenSTA run, factor 1.0 on both bounds
    proc sta_run {route} {
        variable root
        wuxcor::ngspice::require sta
        set folder [file join $root sta [dict get $route name]]
        file delete -force $folder
        file mkdir $folder
        set environment [list \
            WUXCOR_HD_LIB=[wuxcor::path lib hd tt.lib] \
            WUXCOR_STAGE_LIB=[wuxcor::path lib pins sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib] \
            WUXCOR_VERILOG=[wuxcor::path build bench tt launch_path.v] \
            WUXCOR_DESIGN=launch_path \
            "WUXCOR_SPEF=[dict get $route spef victim] [dict get $route spef aggressor]" \
            WUXCOR_EARLY_FACTOR=1.0 WUXCOR_LATE_FACTOR=1.0 \
            "WUXCOR_ROUTED_DRIVERS=xvictim_driver xaggressor_driver"]
        set status [catch {exec env {*}$environment sta -no_init -no_splash -exit \
                               [wuxcor::path sta read_spef.tcl] < /dev/null 2>@1} output]
        set channel [open [file join $folder sta.log] w]
        puts $channel $output
        close $channel
        if {$status} {
            error "sta failed: [string range $output end-400 end]"
        }
        return $output
    }

    # OpenSTA findings
    proc sta_findings {output} {
        set complaints [llength [regexp -all -line -inline {^.*\m(Warning|Error)\M.*$} $output]]
        set unannotated {}
        set inside 0
        foreach line [split $output \n] {
            if {[regexp {^Found \d+ unannotated drivers} $line]} {
                set inside 1
            } elseif {[regexp {^Found} $line] || [string trim $line] eq ""} {
                set inside 0
            } elseif {$inside} {
                lappend unannotated [string trim $line]
            }
        }
        set wires [dict create]
        # one value is printed when both bounds agree
        foreach {- net early late} [regexp -all -inline {Net (\S+)\n Pin capacitance: \S+\n Wire capacitance: ([0-9.]+)(?:-([0-9.]+))?} $output] {
            if {$late eq ""} {
                set late $early
            }
            dict set wires $net [list [expr {$early * 1000}] [expr {$late * 1000}]]
        }
        return [dict create complaints $complaints unannotated $unannotated wires $wires]
    }

    # The victim's capacitance is taken at 1 MHz with both its ends driven and the aggressor
    # grounded, so it is ground plus coupling.
    proc ngspice_check {route} {
        variable root
        set folder [file join $root ngspice [dict get $route name]]
        set cell [dict get $route subcircuit]
        set deck [join [list \
            "* route subcircuit check of $cell" \
            ".include \"[file normalize [dict get $route spice]]\"" \
            "xdc victim_dc_in victim_dc_out aggressor_dc_in aggressor_dc_out 0 $cell" \
            "Vvictim_in victim_dc_in 0 DC 1" \
            "Vvictim_out victim_dc_out 0 DC 0" \
            "Vaggressor_in aggressor_dc_in 0 DC 1" \
            "Vaggressor_out aggressor_dc_out 0 DC 0" \
            "xac victim_ac victim_ac 0 0 0 $cell" \
            "Vac victim_ac 0 DC 0 AC 1" \
            ".control" \
            "op" \
            "let r_victim = 1/abs(i(vvictim_out))" \
            "let r_aggressor = 1/abs(i(vaggressor_out))" \
            "print r_victim" \
            "print r_aggressor" \
            "ac lin 1 1e6 1e6" \
            "let c_victim = real(1e15*abs(imag(i(vac)))/(2*pi*1e6))" \
            "print c_victim" \
            ".endc" \
            ".end"] \n]
        wuxcor::ngspice::prepare $folder $deck
        wuxcor::ngspice::run_all [list $folder] [file join $root ngspice [dict get $route name].jobs] 1
        return [wuxcor::ngspice::results $folder {r_victim r_aggressor c_victim}]
    }

    proc tech {} {
        return [wuxcor::route::tech_rules met2 ngspice() drc(full)]
    }

    proc connections {} {
        return [wuxcor::route::connections [wuxcor::path build bench tt launch_path.v] \
                    [list [wuxcor::path lib hd tt.lib] [wuxcor::path lib pins sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib]] \
                    {victim aggressor}]
    }
}

# ------------------------------------------------------------------------
# Range and grids
# ------------------------------------------------------------------------

test range-outside {a route outside the training range is refused before anything is written} -body {
    set out [wuxcor::path build tests route refused]
    file delete -force $out
    set code [catch {wuxcor::route::command [::test::route::options -length 900 -spacing 0.1 -out $out -work $out]} message]
    list $code $message [file exists $out]
} -result {1 {length 900 um is outside the training range 50 to 800 um; spacing 0.1 um is outside the training range 0.14 to 0.56 um; the fit would have to extrapolate} 0}

test range-edges {each end of the range holds, 1.01 % past it is refused} -body {
    set found {}
    foreach {length spacing} {50 0.14 800 0.56 49.495 0.14 808.08 0.14 50 0.13860 50 0.56560} {
        lappend found [catch {wuxcor::route::check_range $length $spacing}]
    }
    set found
} -result {0 0 1 1 1 1}

test range-not-number {a length that is no number is refused} -body {
    wuxcor::route::check_range 5OO 0.14
} -returnCodes error -result {length must be a positive number in um, got '5OO'}

test grids {15 training routes, 8 unseen, folder names by length and spacing} -body {
    set training [wuxcor::route::routes_of [dict create routes training length "" spacing ""]]
    set unseen [wuxcor::route::routes_of [dict create routes unseen length "" spacing ""]]
    set all [wuxcor::route::routes_of [dict create routes all length "" spacing ""]]
    list [llength $training] [llength $unseen] [llength $all] [lindex $training 0 0] [lindex $unseen end 0] \
         [lindex [wuxcor::route::routes_of [dict create routes "" length "" spacing ""]] 0]
} -result {15 8 23 L50_S0.14 L600_S0.42 {L600_S0.21 600 0.21}}

test grids-both {a grid and a length together are refused} -body {
    wuxcor::route::routes_of [dict create routes training length 400 spacing ""]
} -returnCodes error -result {give either -routes or -length and -spacing, not both}

test segments {one pi section per 25 um, at least 4} -body {
    lmap length {50 75 100 101 125 300 500 800} {wuxcor::route::segments_of $length}
} -result {4 4 4 5 5 12 20 32}

test corner-unknown {a made-up corner is refused} -body {
    wuxcor::route::command [::test::route::options -corner nokit]
} -returnCodes error -result {unknown corner 'nokit' (known: tt, ss, ff)}

test corner-styles {each corner takes its own extract style} -body {
    lmap corner {tt ss ff} {wuxcor::route::style_of $corner}
} -result {ngspice() ngspice(hrhc) ngspice(lrlc)}

test corner-no-style {a corner without an extract style is refused} -body {
    wuxcor::route::style_of nokit
} -returnCodes error -result {no Magic extract style set for corner nokit yet (set: tt, ss, ff)}

test victim-mismatch {a victim pin whose stage the launch path does not reach is refused} -body {
    wuxcor::route::command [::test::route::options -victim csb0]
} -returnCodes error -result {the launch path's victim net ends at sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage, not at the stage sky130_sram_1kbyte_1rw1r_32x256_8__csb0_stage of pin csb0; run wuxcor bench -victim csb0}

test launch-missing {a missing launch-path netlist is refused} -body {
    wuxcor::route::command [::test::route::options -path [wuxcor::path build tests route no_bench]]
} -returnCodes error -match glob -result {launch-path netlist not found: */build/tests/route/no_bench/tt/launch_path.v (run wuxcor bench first)}

test aggressor-mismatch {an aggressor other than the launch path's driver is refused} -body {
    wuxcor::route::command [::test::route::options -aggressor sky130_fd_sc_hd__inv_1]
} -returnCodes error -result {the launch path's aggressor driver is sky130_fd_sc_hd__clkbuf_8, not sky130_fd_sc_hd__inv_1}

# ------------------------------------------------------------------------
# Tech file
# ------------------------------------------------------------------------

# Hand reading of sky130A.tech: met2 width 140 at DRC scalefactor 10 on a 10 nm lambda,
# resist (allm2)/metal2 125, 145 and 105 milliohm/sq in the nominal, high and low styles.
test tech-met2 {met2 minimum width and nominal sheet resistance from the tech file} -body {
    set tech [::test::route::tech]
    list [dict get $tech width] [dict get $tech sheet] [dict get $tech plane]
} -result {0.14 125 metal2}

test tech-variants {the resist line is picked by the style's variant} -body {
    lmap style {ngspice() ngspice(hrhc) ngspice(lrlc) ngspice(orig)} {
        dict get [wuxcor::route::tech_rules met2 $style drc(full)] sheet
    }
} -result {125 145 105 125}

test tech-unknown-variant {an extract style variant the tech file lacks is refused} -body {
    wuxcor::route::tech_rules met2 ngspice(nokit) drc(full)
} -returnCodes error -result {style ngspice has no variant (nokit) (variants: (), (orig), (si), (hrhc), (lrhc), (hrlc), (lrlc))}

test tech-width-drc {Magic's DRC passes the pair at the width read and flags it 5 nm narrower} -body {
    wuxcor::ngspice::require magic
    set found {}
    foreach width [list [dict get [::test::route::tech] width] [expr {[dict get [::test::route::tech] width] - 0.005}]] {
        set folder [wuxcor::path build tests route drc w$width]
        file delete -force $folder
        file mkdir $folder/L50_S0.14
        set command [wuxcor::route::magic_command $folder/magic.log [dict create cell pair layer met2 width $width \
            style ngspice() drc_style drc(full) nets {victim aggressor}] [list $folder/L50_S0.14 50 0.14]]
        exec sh -c $command
        set code [catch {wuxcor::route::check_magic $folder/magic.log $folder/L50_S0.14 $folder/L50_S0.14/pair.ext drc(full)} message]
        lappend found $code [string match {*DRC error(s) on the pair*} $message]
    }
    set found
} -result {0 0 1 1}

# ------------------------------------------------------------------------
# Extraction reading
# ------------------------------------------------------------------------

test extraction-read {the case extraction gives two nodes and one coupling capacitor in fF and ohm} -body {
    set extraction [wuxcor::spef::read_extraction [wuxcor::path tests cases route_pair.ext]]
    set victim [dict get $extraction nodes victim_in]
    list [dict get $extraction style] [dict get $victim resistance] [dict get $victim capacitance] \
         [dict get $victim names] [dict get $extraction nodes aggressor_in y] [dict get $extraction couplings]
} -result {ngspice() 357.0 16.5653 {victim_in victim_out} 56 {{victim_in aggressor_in 45.4545}}}

test extraction-geometry {a route whose drawn length or spacing is 1 % off the asked one is refused} -body {
    set found {}
    foreach {length spacing} {404 0.14 400 0.1414 400 0.14} {
        set code [catch {wuxcor::route::write_route [wuxcor::path tests cases route_pair.ext] \
            [wuxcor::path build tests route geometry] L400_S0.14 $length $spacing [::test::route::tech] \
            [::test::route::connections]} message]
        lappend found $code
        if {$code} {
            lappend found [string match {*as drawn: *} $message]
        }
    }
    set found
} -result {1 1 1 1 0}

test extraction-missing {the writer on a missing extraction file fails} -body {
    wuxcor::route::write_route [wuxcor::path build tests route no_such.ext] [wuxcor::path build tests route missing] \
        L400_S0.14 400 0.14 [::test::route::tech] [::test::route::connections]
} -returnCodes error -match glob -result {extraction file not found: */build/tests/route/no_such.ext}

test extraction-garbled {the writer on a garbled extraction file fails, naming the line} -body {
    wuxcor::route::write_route [wuxcor::path tests cases route_garbled.ext] [wuxcor::path build tests route garbled] \
        L400_S0.14 400 0.14 [::test::route::tech] [::test::route::connections]
} -returnCodes error -match glob -result {*tests/cases/route_garbled.ext:7: garbled node line: node "victim_in" 357 16S65.3 *}

test extraction-style {an extraction in another style than the corner's is refused} -body {
    wuxcor::route::write_route [wuxcor::path tests cases route_lrlc.ext] [wuxcor::path build tests route lrlc] \
        L400_S0.14 400 0.14 [::test::route::tech] [::test::route::connections]
} -returnCodes error -match glob -result {*route_lrlc.ext: extracted in style ngspice(lrlc), not ngspice()}

test extraction-broken-wire {end labels on two nodes are refused} -body {
    wuxcor::route::write_route [wuxcor::path tests cases route_broken.ext] [wuxcor::path build tests route broken] \
        L400_S0.14 400 0.14 [::test::route::tech] [::test::route::connections]
} -returnCodes error -match glob -result {*route_broken.ext: victim_in and victim_out are not one node (2 nodes hold them)}

# The tech-file value must lie within 2 % of Magic's lumped node resistance. 357.142857 ohm
# against 350 is 2.04 % off, against 351 is 1.75 %.
test extraction-lumped-bound {the tech-file resistance 2.04 % from Magic's lumped value fails, 1.75 % passes} -body {
    set found {}
    foreach value {350 351} {
        set code [catch {wuxcor::route::write_route [wuxcor::path tests cases route_r$value.ext] [wuxcor::path build tests route r$value] \
            L400_S0.14 400 0.14 [::test::route::tech] [::test::route::connections]} message]
        lappend found $code [string match {*victim resistance from the tech file against Magic's lumped value*} $message]
    }
    set found
} -result {1 1 0 0}

# ------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------

# The case log holds two pairs: L400_S0.14 clean, L50_S0.14 with two DRC errors.
test magic-drc {a pair with DRC errors is refused, the clean pair of the same session passes} -body {
    set log [wuxcor::path tests cases route_magic_drc.log]
    set extraction [wuxcor::path tests cases route_pair.ext]
    list [catch {wuxcor::route::check_magic $log route/L400_S0.14 $extraction drc(full)}] \
         [catch {wuxcor::route::check_magic $log route/L50_S0.14 $extraction drc(full)} message] $message
} -match glob -result {0 1 {*route_magic_drc.log: 2 DRC error(s) on the pair in route/L50_S0.14}}

test magic-unfinished {a pair that the session never reached is refused} -body {
    wuxcor::route::check_magic [wuxcor::path tests cases route_magic_drc.log] route/L800_S0.14 \
        [wuxcor::path tests cases route_pair.ext] drc(full)
} -returnCodes error -match glob -result {*route_magic_drc.log: Magic did not finish the pair in route/L800_S0.14}

test magic-drc-style {a Magic run that stayed in another DRC style is refused} -body {
    wuxcor::route::check_magic [wuxcor::path tests cases route_magic_drc.log] route/L400_S0.14 \
        [wuxcor::path tests cases route_pair.ext] drc(fast)
} -returnCodes error -match glob -result {*route_magic_drc.log: Magic did not switch to DRC style drc(fast)}

test magic-no-log {a Magic run with no log is refused} -body {
    wuxcor::route::check_magic [wuxcor::path build tests route no_such magic.log] route/L400_S0.14 \
        [wuxcor::path tests cases route_pair.ext] drc(full)
} -returnCodes error -match glob -result {log not found: */no_such/magic.log}

test sta-warning {an OpenSTA run that printed a warning is refused} -body {
    wuxcor::route::check_sta [wuxcor::path tests cases route_sta_warning.log] {xvictim_driver xaggressor_driver}
} -returnCodes error -match glob -result {*route_sta_warning.log: Warning: launch_path.v line 20, module sky130_fd_sc_hd__inv_1 not found.}

test sta-unannotated {an OpenSTA run that leaves a routed driver unannotated is refused} -body {
    wuxcor::route::check_sta [wuxcor::path tests cases route_sta_unannotated.log] {xvictim_driver xaggressor_driver}
} -returnCodes error -match glob -result {*route_sta_unannotated.log: xvictim_driver is not annotated}

# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

test compare-bound {1.01 % off fails a 1 % bound, 0.99 % passes, in both directions} -body {
    lmap value {101.01 98.99 100.99 99.01} {
        catch {wuxcor::spef::compare value $value 100.0 0.01}
    }
} -result {1 1 0 0}

test compare-message {a failed comparison names both values and the difference} -body {
    wuxcor::spef::compare "victim total" 101.01 100.0 0.01
} -returnCodes error -result {victim total: 101.01 against 100, +1.01 % (bound 1.00 %)}

test compare-zero {a zero reference is refused} -body {
    wuxcor::spef::compare value 1.0 0 0.01
} -returnCodes error -result {value: reference is zero}

# Read-back of a written SPEF, one quantity scaled off a 10 fF ground, 5 fF coupling, 100 ohm net
namespace eval ::test::route {
    proc readback {key factor} {
        set network [dict create coupling_total 5.0 nets [dict create victim \
            [dict create ground_total 10.0 resistance_total 100.0]]]
        set read [dict create total 15.0 connections {} ground {{victim:1 10.0}} \
            coupling {{victim:1 aggressor:1 5.0}} resistors {{victim:1 victim:2 100.0}}]
        if {$key eq "total"} {
            dict set read total [expr {15.0 * $factor}]
        } else {
            set item [lindex [dict get $read $key] 0]
            lset item end [expr {[lindex $item end] * $factor}]
            dict set read $key [list $item]
        }
        catch {wuxcor::route::check_readback victim.spef $read $network victim} message
        return $message
    }
}

test readback-bound {a read-back value 1.01e-4 off is refused, 0.99e-4 off passes, in both directions} -body {
    lmap factor {1.000101 0.999899 1.000099 0.999901} {
        string match {victim.spef ground capacitance: *} [::test::route::readback ground $factor]
    }
} -result {1 1 0 0}

test readback-quantities {ground, coupling, resistance and total are each read back} -body {
    lmap key {ground coupling resistors total} {
        ::test::route::readback $key 1.000101
    }
} -match glob -result {{victim.spef ground capacitance: 10.001 against 10, +0.01 % (bound 0.01 %)}\
    {victim.spef coupling capacitance: * against 5, +0.01 % (bound 0.01 %)}\
    {victim.spef resistance: * against 100, +0.01 % (bound 0.01 %)}\
    {victim.spef total capacitance: * against 15, +0.01 % (bound 0.01 %)}}

test readback-exact {a net read back as written passes} -body {
    ::test::route::readback ground 1.0
} -result 0.0

# ------------------------------------------------------------------------
# Written route
# ------------------------------------------------------------------------

test spef-against-ext2spice {SPEF total and coupling of both nets within 1 % of Magic's ext2spice} -body {
    set route [::test::route::route training]
    set lumped [::test::route::lumped $route]
    set found {}
    foreach net {victim aggressor} {
        set spef [::test::route::spef_net $route $net]
        set sums [wuxcor::spef::sums $spef]
        set total [expr {[dict get $lumped $net ground] + [dict get $lumped $net coupling]}]
        wuxcor::spef::compare "$net total" [dict get $spef total] $total 0.01
        wuxcor::spef::compare "$net coupling" [dict get $sums coupling] [dict get $lumped $net coupling] 0.01
        lappend found [expr {$total > 0 && [dict get $lumped $net coupling] > 0}]
    }
    set found
} -result {1 1}

test spef-pf {a SPEF written in pF where fF is meant is 1000 times off and fails the comparison} -body {
    set route [::test::route::route training]
    set lumped [::test::route::lumped $route]
    set spef [dict get [wuxcor::spef::read [wuxcor::path tests cases route_pf.spef]] victim]
    set total [expr {[dict get $lumped victim ground] + [dict get $lumped victim coupling]}]
    set code [catch {wuxcor::spef::compare "victim total" [dict get $spef total] $total 0.01} message]
    list $code [expr {round([dict get $spef total] / $total)}]
} -result {1 1000}

# Hand calculation: 0.125 ohm/sq (resist 125 milliohm/sq of met2 in ngspice()) times
# 400 / 0.14 = 2857.14 squares is 357.143 ohm, and 300 / 0.14 squares give 267.857 ohm.
test spef-resistance {SPEF resistance of each net within 1 % of sheet resistance times L/W} -body {
    set found {}
    foreach {which expected} {training 357.143 unseen 267.857} {
        set route [::test::route::route $which]
        foreach net {victim aggressor} {
            set sums [wuxcor::spef::sums [::test::route::spef_net $route $net]]
            lappend found [::test::route::percent [wuxcor::spef::compare "$net resistance" [dict get $sums resistance] $expected 0.01]]
        }
    }
    set found
} -result {0.00 0.00 0.00 0.00}

test spef-connections {SPEF nets and pins are those of the launch-path Verilog} -body {
    set route [::test::route::route training]
    set verilog [::test::route::text_of [wuxcor::path build bench tt launch_path.v]]
    set found {}
    foreach net {victim aggressor} {
        set spef [::test::route::spef_net $route $net]
        lappend found $net [regexp -line "^\\s*wire $net;" $verilog] [dict get $spef connections]
    }
    set found
} -result {victim 1 {{xvictim_driver:Y O} {xpin_stage:D I}} aggressor 1 {{xaggressor_driver:X O} {xaggressor_sink:A I}}}

test spef-network {pi sections: 16 resistors per net, coupling node k to node k, ends half a section} -body {
    set route [::test::route::route training]
    set spef [::test::route::spef_net $route victim]
    set coupling [dict get $spef coupling]
    list [llength [dict get $spef resistors]] [llength [dict get $spef ground]] [llength $coupling] \
         [lrange [lindex $coupling 0] 0 1] [lrange [lindex $coupling 5] 0 1] \
         [format %.4f [expr {[lindex $coupling 0 2] / [lindex $coupling 5 2]}]]
} -result {16 17 17 {xvictim_driver:Y xaggressor_driver:X} {victim:5 aggressor:5} 0.5000}

test spice-against-spef {the SPICE subcircuit and the SPEF hold the same R, ground C and coupling C} -body {
    set found {}
    foreach which {training unseen} {
        set route [::test::route::route $which]
        set spice [::test::route::spice_sums [dict get $route spice]]
        foreach net {victim aggressor} {
            set sums [wuxcor::spef::sums [::test::route::spef_net $route $net]]
            wuxcor::spef::compare "$net resistance" [dict get $spice $net resistance] [dict get $sums resistance] 1e-4
            wuxcor::spef::compare "$net ground" [dict get $spice $net ground] [dict get $sums ground] 1e-4
            wuxcor::spef::compare "$net coupling" [dict get $spice coupling] [dict get $sums coupling] 1e-4
            lappend found [expr {[dict get $spice $net resistance] > 0 && [dict get $spice coupling] > 0}]
        }
    }
    set found
} -result {1 1 1 1}

test spice-ports {the subcircuit has the route's ports and no m=} -body {
    set route [::test::route::route training]
    set text [::test::route::text_of [dict get $route spice]]
    list [lindex [regexp -inline -line {^\.subckt.*$} $text] 0] [regexp -nocase -line {^\s*x.*\mm\s*=} $text]
} -result {{.subckt route_L400_S0p14 victim_in victim_out aggressor_in aggressor_out VSS} 0}

test spice-ngspice {ngspice reads the subcircuit: wire resistance and victim capacitance as in the SPEF within 1 %} -body {
    set route [::test::route::route unseen]
    set values [::test::route::ngspice_check $route]
    set victim [wuxcor::spef::sums [::test::route::spef_net $route victim]]
    set aggressor [wuxcor::spef::sums [::test::route::spef_net $route aggressor]]
    list [::test::route::percent [wuxcor::spef::compare "victim R" [dict get $values r_victim] [dict get $victim resistance] 0.01]] \
         [::test::route::percent [wuxcor::spef::compare "aggressor R" [dict get $values r_aggressor] [dict get $aggressor resistance] 0.01]] \
         [::test::route::percent [wuxcor::spef::compare "victim C" [dict get $values c_victim] \
                       [expr {[dict get $victim ground] + [dict get $victim coupling]}] 0.01]]
} -result {0.00 0.00 0.00}

# ------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------

foreach which {training unseen} {
    test sta-$which "OpenSTA reads the $which route's SPEF as early and late with no warning, every routed driver annotated" -body {
        set route [::test::route::route $which]
        set findings [::test::route::sta_findings [::test::route::sta_run $route]]
        set wires {}
        foreach net {victim aggressor} {
            set total [dict get [::test::route::spef_net $route $net] total]
            foreach value [dict get $findings wires $net] {
                wuxcor::spef::compare "$net wire capacitance in OpenSTA" $value $total 0.001
            }
            lappend wires [llength [dict get $findings wires $net]]
        }
        list [dict get $findings complaints] \
             [lsearch -all -inline -regexp [dict get $findings unannotated] {^(xvictim_driver|xaggressor_driver)/}] \
             [expr {[llength [dict get $findings unannotated]] > 0}] $wires
    } -result {0 {} 1 {2 2}}
}

# Both nets' SPEF read in one OpenSTA session with the flags given; the routed drivers
# left unannotated
proc ::test::route::unnamed_reads {name flags} {
    set route [::test::route::route training]
    set folder [wuxcor::path build tests route sta $name]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder $name.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty [wuxcor::path lib hd tt.lib]" \
        "read_liberty [wuxcor::path lib pins sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib]" \
        "read_verilog [wuxcor::path build bench tt launch_path.v]" \
        "link_design launch_path" \
        "read_spef $flags [dict get $route spef victim]" \
        "read_spef $flags [dict get $route spef aggressor]" \
        "report_parasitic_annotation -report_unannotated" \
        exit] \n]
    close $channel
    set output [exec sta -no_init -no_splash -exit $script < /dev/null 2>@1]
    set unannotated [dict get [::test::route::sta_findings $output] unannotated]
    return [list [expr {"xvictim_driver/Y" in $unannotated}] [expr {"xaggressor_driver/X" in $unannotated}]]
}

test sta-one-name {two reads with -max and no name, only the last net stays annotated (design review R1)} -body {
    ::test::route::unnamed_reads unnamed -max
} -result {1 0}

test sta-plain-reads {two reads with neither -max nor a name annotate both nets} -body {
    ::test::route::unnamed_reads plain {-keep_capacitive_coupling -coupling_reduction_factor 2}
} -result {0 0}
