# ------------------------------------------------------------------------
# glitch.tcl   crosstalk pulse at a held pin: the pulse model, its peak bound
#              and the unity-gain margins of the pin's stage
# ------------------------------------------------------------------------

# The pulse model is paper Section 2 (Energy-efficient Dynamic Circuit Design in the
# Presence of Crosstalk Noise), equations 4 to 6: the held victim driver is a resistance Rv
# to its rail, the pulse is k_c*Vdd*exp(-t/tau_c) with k_c = Cc/(Cc+Cv) and
# tau_c = Rv*(Cc+Cv), and the noise current is the integral of the pulse above V_T. The peak
# bound Vdd*Cc/Ctot is from the noise analysis lecture (Advanced Circuit Design, Cross Talk
# Noise), with Ctot counting the pin by the charge it takes in the run itself (design
# review R26). The unity-gain margins are the lecture's (Circuit Noise Margins).

namespace eval wuxcor::glitch {
    variable driver sky130_fd_sc_hd__inv_1
    variable sink sky130_fd_sc_hd__inv_1
    variable levels {low high}

    # The ideal step's 0 to 100 % time, and the time at which every aggressor edge starts
    variable step 1e-12
    variable start 0.5e-9

    # Sweeps: the pin's transfer curve in steps of this, and the driver's output this far
    # either side of its rail; small-signal runs at this frequency
    variable curve_step 1e-3
    variable rv_step 1e-3
    variable frequency 1e8

    # Levels at which the small-signal capacitances of the driver's output and of the pin
    # are taken across the swing, as shares of Vdd; the driver's charge over a pulse's
    # swing is their integral (see swing_capacitance)
    variable swing_steps 36

    # Noise current: Simpson's rule over this many intervals must agree with equation 6
    # within a share of it or an absolute figure in V*s, whichever is larger
    variable intervals 2000
    variable agreement_share 1e-3
    variable agreement_floor 1e-15

    # A held victim must sit within this share of Vdd of its rail when the aggressor
    # starts, and an aggressor must end within it of its far level
    variable rail_share 0.01

    # Stage devices whose gates the pin drives, as bench names them in the stage netlist
    variable pin_gates {X1009 X1010}
}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

proc wuxcor::glitch::command {words} {
    set route $wuxcor::route::default_route
    set options [wuxcor::options $words [list \
        {pin csb0 text "macro input pins, each with a table of its own"} \
        [list length [dict get $route length]] [list spacing [dict get $route spacing]] {routes ""} \
        {corner tt} [list macro $wuxcor::bench::default_macro] \
        {aggressor sky130_fd_sc_hd__clkbuf_8 text "hd cell that drives the aggressor wire in the second run"} \
        {work build/wuxcor} {route_dir build/routes} {stages build/stages} {path build/bench} \
        {stage ""} {models ""} \
        {curves "" text "noise immunity curve file for the route verdict; '' takes the committed lib/pins/<macro>_<corner>.curves, none gives no verdict"} \
        {scaled 0 bool "0 or 1; 1 also drives the stage of csb0 with L800_S0.14's own pulse held high, scaled until it flips"} \
        {sweep 0 bool "0 or 1; 1 also judges the re-crossing victims of delay's placement sweep on the unseen routes, for din0[3]"} \
        {report ""} {jobs 0}] given]
    set result [run [wuxcor::route_flags $options $given]]
    set lines [summary $result]
    foreach line $lines {
        puts $line
    }
    if {[dict get $options report] ne ""} {
        set channel [open [dict get $options report] w]
        puts $channel [join [report_lines $result "bin/wuxcor glitch [wuxcor::immunity::shown $words]"] \n]
        close $channel
        puts "wrote [dict get $options report]"
    }
    check_bound [dict get $result worst]
    return $result
}

# The lecture's bound: no simulated peak may exceed it. worst is the run with the largest
# share of its bound.
proc wuxcor::glitch::check_bound {worst} {
    if {[dict get $worst share] > 1.0} {
        error [format "the %s run of %s, %s held %s, peaked at %.4f V, %.4f of its bound %.4f V" \
                   [dict get $worst run] [dict get $worst pin] [dict get $worst route] [dict get $worst level] \
                   [dict get $worst peak] [dict get $worst share] [dict get $worst bound]]
    }
    return ok
}

proc wuxcor::glitch::run {options} {
    variable driver
    variable sink
    set corner [dict get $options corner]
    set setting [wuxcor::kit::corner $corner]
    set vdd [dict get $setting vdd]
    set header [wuxcor::liberty::corner_header $corner]
    set routes [wuxcor::route::routes_of $options]
    set macro [dict get $options macro]
    set pins [dict get $options pin]
    if {![llength $pins]} {
        error "no pin given"
    }
    wuxcor::ngspice::require_tools

    # every input is read before a run folder is touched
    set models [wuxcor::ngspice::model_lines $corner [dict get $options models]]
    set path [file join [dict get $options path] $corner launch_path.sp]
    if {![file readable $path]} {
        error "$path not found (run wuxcor bench -corner $corner first)"
    }
    set stages [wuxcor::immunity::stages_of $options $pins]
    dict for {pin stage} $stages {
        dict set stages $pin devices [pin_devices [dict get $stage file] [dict get $stage cell]]
    }
    set networks [dict create]
    foreach route $routes {
        lassign $route name length spacing
        set file [file join [dict get $options route_dir] $corner $name route.sp]
        if {![file readable $file]} {
            error "$file not found (run wuxcor route -length $length -spacing $spacing -corner $corner first)"
        }
        dict set networks $name [route_parts $file]
    }
    set curves none
    if {![dict exists $options curves]} {
        dict set options curves none
    }
    if {[dict get $options curves] ne "none"} {
        set file [dict get $options curves]
        if {$file eq ""} {
            set file [wuxcor::path lib pins ${macro}_$corner.curves]
        }
        set curves [wuxcor::immunity::read_curves $file]
        foreach pin [dict keys $stages] {
            foreach level {low high} {
                if {![dict exists $curves [list $pin $level]]} {
                    error "$file: no curve of $pin held $level for the route verdict"
                }
            }
        }
    }
    set library [wuxcor::liberty::read [wuxcor::path lib hd tt.lib]]
    set aggressor [wuxcor::kit::cell_name [dict get $options aggressor]]
    set logic [wuxcor::delay::logic_of $library $aggressor]

    # run folders from here on; the route step is held so that no route command of the
    # same work folder redraws a route that the runs read
    set base [wuxcor::lock::step [dict get $options work] $corner glitch]
    wuxcor::lock::step [dict get $options work] $corner route
    set edges [wuxcor::delay::launch_edges $path [dict get $options work] $corner $models]
    set ramps [dict create]
    foreach edge {rise fall} {
        dict set ramps $edge [wuxcor::delay::full_ramp [dict get $edges $edge] $header $vdd]
    }

    set cells [wuxcor::kit::cell_netlist]
    set folders {}
    set owners [dict create]
    set plans {}
    dict for {pin stage} $stages {
        set root [file join $base [wuxcor::delay::net_folder $pin]]
        set circuit [dict create models $models cells $cells stage [dict get $stage file] \
                         stage_cell [dict get $stage cell] driver $driver sink $sink aggressor $aggressor \
                         logic $logic corner $corner]
        set folder [file join $root static]
        set deck [static_deck $circuit $vdd [dict get $stage devices] [file join [file normalize $folder] curve.txt] \
                      "held driver and stage of $pin"]
        if {![wuxcor::ngspice::finished $folder $deck [static_names]] || ![file readable [file join $folder curve.txt]]} {
            lappend folders [wuxcor::ngspice::prepare $folder $deck]
        }
        set runs {}
        foreach group [route_groups $networks] {
            set group_folder [file join $root [group_folder $group]]
            set members [dict create]
            foreach name $group {
                dict set members $name [dict get $networks $name]
            }
            set deck [pulse_deck $circuit $members $header $vdd $ramps "crosstalk pulse at $pin over [join $group {, }]"]
            if {![wuxcor::ngspice::finished $group_folder $deck [deck_names [llength $group]]]} {
                lappend folders [wuxcor::ngspice::prepare $group_folder $deck]
                dict set owners [file normalize $group_folder] "the pulse run of $pin over [join $group {, }]"
            }
            lappend runs $group $group_folder
        }
        lappend plans $pin [dict create static $folder runs $runs stage $stage]
    }
    if {[llength $folders]} {
        if {[catch {wuxcor::ngspice::run_all $folders [file join $base glitch.jobs] [dict get $options jobs]} message]} {
            if {[regexp {^ngspice failed in (\S+)} $message -> failed]
                && [dict exists $owners [file normalize $failed]]} {
                set message "[dict get $owners [file normalize $failed]]: $message"
            }
            error $message
        }
    }

    # results
    set tables {}
    set rows {}
    foreach {pin plan} $plans {
        set folder [dict get $plan static]
        set static [static_values $folder $vdd]
        set margins [unity_margins [wuxcor::delay::read_samples [file join $folder curve.txt]] \
                         [file join $folder curve.txt]]
        lappend tables [dict create pin $pin stage [dict get $plan stage] static $static margins $margins \
                            folder $folder]
        set measured [dict create]
        set sources [dict create]
        foreach {group group_folder} [dict get $plan runs] {
            set measured [dict merge $measured [deck_values $group_folder $group "the pulse run of $pin"]]
            foreach name $group {
                dict set sources $name "$group_folder ($name)"
            }
        }
        foreach route $routes {
            lassign $route name
            foreach level {low high} {
                lappend rows [route_row $pin $name $level [dict get $networks $name] $static \
                                  [dict get $measured $name] $vdd [dict get $sources $name]]
            }
        }
    }
    set shares {}
    foreach row $rows {
        foreach run {s c} {
            lappend shares [dict create pin [dict get $row pin] route [dict get $row route] \
                                level [dict get $row level] run [run_name $run] \
                                peak [dict get $row $run peak] bound [dict get $row $run bound] \
                                share [dict get $row $run share]]
        }
    }
    # the driver run's pulse against the pin's curve, for the held level it pushes
    set verdicts {}
    if {$curves ne "none"} {
        foreach row $rows {
            set curve [dict get $curves [list [dict get $row pin] [dict get $row level]]]
            set judged [verdict $curve [dict get $row c peak] [dict get $row c width]]
            lappend verdicts [dict merge $judged [dict create pin [dict get $row pin] route [dict get $row route] \
                                                     level [dict get $row level] peak [dict get $row c peak] \
                                                     width [dict get $row c width]]]
        }
    }
    # the verdict's second simulation at one fixed route
    set scaled {}
    if {[dict exists $options scaled] && [dict get $options scaled]} {
        variable scaled_case
        lassign $scaled_case pin name level
        if {$curves eq "none" || ![dict exists $stages $pin] || ![dict exists $networks $name]} {
            error "-scaled 1 needs the verdict's curves, pin $pin and route $name among those run"
        }
        set stage [dict get $stages $pin]
        set network [dict get $networks $name]
        set circuit [dict create models $models cells $cells stage [dict get $stage file] \
                         stage_cell [dict get $stage cell] driver $driver sink $sink aggressor $aggressor \
                         logic $logic corner $corner]
        set folder [file join $base scaled record]
        set data [file join [file normalize $folder] pulse.txt]
        set deck [pulse_deck $circuit [dict create $name $network] $header $vdd $ramps \
                      "recorded pulse at $pin over $name" [list $name $level $data]]
        if {![wuxcor::ngspice::finished $folder $deck [deck_names 1]] || ![file readable $data]} {
            wuxcor::ngspice::prepare $folder $deck
            wuxcor::ngspice::run_all [list $folder] [file join $base scaled record.jobs] 1
        }
        deck_values $folder [list $name] "the recorded pulse run of $pin"
        set rail [expr {$level eq "low" ? 0.0 : $vdd}]
        set shape [pulse_shape [wuxcor::delay::read_samples $data] $rail $data]
        set folder [file join $base scaled bisect]
        set deck [scaled_deck [dict get $stage file] [dict get $stage cell] $models $corner $shape \
                      [scaled_runs $shape $level $vdd] "scaled pulse of $name at $pin held $level"]
        if {![wuxcor::ngspice::finished $folder $deck [scaled_names]]} {
            wuxcor::ngspice::prepare $folder $deck
            wuxcor::ngspice::run_all [list $folder] [file join $base scaled bisect.jobs] 1
        }
        set scaled [dict merge [scaled_result [wuxcor::ngspice::results $folder [scaled_names]] $level $vdd $shape \
                                    [dict get $curves [list $pin $level]] [file join $folder ngspice.log]] \
                        [dict create pin $pin route $name level $level]]
    }
    # the placement sweep's re-crossing victims, from delay's own run folders
    set swept {}
    if {[dict exists $options sweep] && [dict get $options sweep]} {
        set net {din0[3]}
        if {$curves eq "none" || ![dict exists $stages $net]} {
            error "-sweep 1 needs the verdict's curves and pin $net among those run"
        }
        set delay [wuxcor::delay::run [dict create net $net mode $wuxcor::delay::modes length "" spacing "" \
            routes unseen corner $corner macro $macro aggressor $aggressor work [dict get $options work] \
            route_dir [dict get $options route_dir] stages [dict get $options stages] path [dict get $options path] \
            stage "" models [dict get $options models] ordering count sessions route matched 0 sweep unseen \
            report "" jobs [dict get $options jobs]]]
        set root [file join [dict get $options work] $corner delay [wuxcor::delay::net_folder $net]]
        set swept [list net $net entries [sweep_verdicts [dict get $delay rows] $root $header $vdd $curves $net]]
    }
    return [dict create corner $corner vdd $vdd tables $tables rows $rows worst [largest $shares share] \
                aggressor $aggressor step $wuxcor::glitch::step ramps $ramps verdicts $verdicts scaled $scaled \
                swept $swept]
}

proc wuxcor::glitch::run_name {run} {
    return [dict get {s step c driver} $run]
}

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

# The stage devices whose gates the pin drives, as ngspice names them in a deck whose
# stage instance is xstage: {nmos vector pmos vector}. The stage netlist's header names
# the devices and the macro path of their cell, and the stage subcircuit names the
# instance it kept.
proc wuxcor::glitch::pin_devices {path cell} {
    variable pin_gates
    set text [wuxcor::spice::expanded_text $path]
    if {![regexp -line {^\*\s*Pin gates:\s*(\S+)\s+(\S+)\s+of\s+(\S+)} $text -> first second owner]} {
        error "$path: no 'Pin gates:' line in the header of $cell"
    }
    if {[lsort [list $first $second]] ne [lsort $pin_gates]} {
        error "$path: the pin gates are $first and $second, not [join $pin_gates { and }]"
    }
    if {![regexp -line {^\*\s*stage\s+(\S+)\s+\(} $text -> kept]} {
        error "$path: no 'stage' line in $cell"
    }
    if {$owner ne $kept && [string first $kept. $owner] != 0} {
        error "$path: the pin gates' cell $owner is not inside the kept stage $kept"
    }
    set inside [lrange [split $owner .] [llength [split $kept .]] end]
    set chain [list xstage [string tolower [lindex [split $kept .] end]] {*}[string tolower $inside]]
    set found [dict create]
    foreach gate $pin_gates {
        set models {}
        foreach {- model} [regexp -all -inline -line -nocase "^$gate\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" $text] {
            lappend models [string tolower $model]
        }
        set models [lsort -unique $models]
        if {[llength $models] != 1} {
            error "$path: [llength $models] device models for $gate ([join $models {, }]), one expected"
        }
        set model [lindex $models 0]
        if {[string match *nfet* $model]} {
            set kind nmos
        } elseif {[string match *pfet* $model]} {
            set kind pmos
        } else {
            error "$path: $gate is a $model, neither an nfet nor a pfet"
        }
        if {[dict exists $found $kind]} {
            error "$path: both pin gates are ${kind}"
        }
        dict set found $kind "@m.[join [list {*}$chain [string tolower $gate] m$model] .]\[vth\]"
    }
    return $found
}

# Route subcircuit: its file and name, the total coupling Cc, the victim's ground
# capacitance and all capacitance, in farads.
proc wuxcor::glitch::route_parts {path} {
    lassign [wuxcor::delay::route_capacitors $path] cell capacitors
    set ports [route_ports $path]
    set ground [lindex $ports 4]
    set coupling 0.0
    set victim 0.0
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor name first second value
        set total [expr {$total + $value}]
        if {[llength [wuxcor::delay::coupling_pair $first $second]]} {
            set coupling [expr {$coupling + $value}]
        } elseif {([string match victim* $first] && $second eq $ground)
                  || ([string match victim* $second] && $first eq $ground)} {
            set victim [expr {$victim + $value}]
        }
    }
    if {$coupling <= 0} {
        error "$path: no coupling capacitor between victim and aggressor nodes"
    }
    if {$victim <= 0} {
        error "$path: no victim capacitor to ground"
    }
    return [dict create file [file normalize $path] cell $cell cc $coupling cg $victim total $total]
}

# Ports of the route subcircuit: victim_in victim_out aggressor_in aggressor_out ground.
proc wuxcor::glitch::route_ports {path} {
    foreach entry [wuxcor::spice::lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set ports [lrange $words 2 end]
            if {[llength $ports] != 5 || [lrange $ports 0 3] ne {victim_in victim_out aggressor_in aggressor_out}} {
                error "$path:$number: route ports are '[join $ports]', not victim_in victim_out aggressor_in aggressor_out and a ground"
            }
            return $ports
        }
    }
    error "$path: no subcircuit"
}

# ------------------------------------------------------------------------
# Static deck: V_T, small-signal capacitances, Rv and the transfer curve
# ------------------------------------------------------------------------

proc wuxcor::glitch::static_names {} {
    variable swing_steps
    set names {}
    foreach level {low high} {
        lappend names vt_$level c_pin_$level c_driver_$level rv_$level
        for {set i 0} {$i <= $swing_steps} {incr i} {
            lappend names cd_${level}_$i
        }
    }
    for {set i 0} {$i <= $swing_steps} {incr i} {
        lappend names cp_$i
    }
    return $names
}

# Levels of the swing tables, in volts.
proc wuxcor::glitch::swing_levels {vdd} {
    variable swing_steps
    set levels {}
    for {set i 0} {$i <= $swing_steps} {incr i} {
        lappend levels [expr {$vdd * $i / double($swing_steps)}]
    }
    return $levels
}

# circuit: models cells stage stage_cell driver corner; devices: {nmos vector pmos vector}
proc wuxcor::glitch::static_deck {circuit vdd devices curve title} {
    variable frequency
    variable rv_step
    variable curve_step
    set runs {}
    foreach level {low high} {
        set rail [expr {$level eq "low" ? 0.0 : $vdd}]
        set input [expr {$vdd - $rail}]
        set device [dict get $devices [expr {$level eq "low" ? "nmos" : "pmos"}]]
        lappend runs "* victim held $level: the driver's input at [format %g $input] V, its output and the pin at [format %g $rail] V" \
            [format "alter vin dc=%.6g" $input] [format "alter vout dc=%.6g" $rail] [format "alter vpin dc=%.6g" $rail] \
            op "let vt_$level = abs($device)" "print vt_$level" \
            [format "ac lin 1 %g %g" $frequency $frequency] \
            [format "let c_pin_%s = imag(-i(vpin)) / (2 * pi * %g)" $level $frequency] \
            [format "let c_driver_%s = imag(-i(vout)) / (2 * pi * %g)" $level $frequency] \
            "print c_pin_$level c_driver_$level" \
            [format "dc vout %.6g %.6g %.6g" [expr {$rail - $rv_step}] [expr {$rail + $rv_step}] $rv_step] \
            "let i_out = -i(vout)" \
            [format "let rv_%s = %.6g / (i_out\[2\] - i_out\[0\])" $level [expr {2 * $rv_step}]] \
            "print rv_$level"
        set i 0
        foreach value [swing_levels $vdd] {
            lappend runs [format "alter vout dc=%.6g" $value] [format "ac lin 1 %g %g" $frequency $frequency] \
                [format "let cd_%s_%d = imag(-i(vout)) / (2 * pi * %g)" $level $i $frequency] "print cd_${level}_$i"
            incr i
        }
    }
    set i 0
    foreach value [swing_levels $vdd] {
        lappend runs [format "alter vpin dc=%.6g" $value] [format "ac lin 1 %g %g" $frequency $frequency] \
            [format "let cp_%d = imag(-i(vpin)) / (2 * pi * %g)" $i $frequency] "print cp_$i"
        incr i
    }
    lappend runs "* transfer curve of the pin at the master node probe, clk0 low" \
        [format "alter vpin dc=0"] [format "dc vpin 0 %.6g %.6g" $vdd $curve_step] "wrdata $curve v(probe)"
    return [wuxcor::ngspice::render glitch_static.sp [dict create TITLE $title \
        CORNER_NAME [dict get $circuit corner] MODELS [dict get $circuit models] CELLS [dict get $circuit cells] \
        STAGE [dict get $circuit stage] STAGE_CELL [dict get $circuit stage_cell] DRIVER [dict get $circuit driver] \
        RUNS [join $runs \n]]]
}

# Rv, V_T and the small-signal capacitances of both levels, each positive, with the swing
# tables as {volts farads ...}: driver_low, driver_high and pin.
proc wuxcor::glitch::static_values {folder vdd} {
    set values [wuxcor::ngspice::results $folder [static_names]]
    dict for {name value} $values {
        if {$value <= 0} {
            error "[file join $folder ngspice.log]: $name is $value, not positive"
        }
    }
    set levels [swing_levels $vdd]
    foreach {key prefix} {driver_low cd_low_ driver_high cd_high_ pin cp_} {
        set table {}
        set i 0
        foreach level $levels {
            lappend table $level [dict get $values $prefix$i]
            incr i
        }
        dict set values $key $table
    }
    return $values
}

# Mean capacitance over a swing from one level to another, from a table {volts farads ...}
# of small-signal capacitance with rising levels: the charge that a quasi-static node takes,
# the integral of C over the swing, divided by the swing. Levels outside the table are
# refused.
proc wuxcor::glitch::swing_capacitance {table from to} {
    if {[llength $table] < 4 || [llength $table] % 2} {
        error "a swing table needs two levels at least, as level and capacitance pairs"
    }
    set first [lindex $table 0]
    set last [lindex $table end-1]
    set slack [expr {1e-9 * max(abs($first), abs($last), 1.0)}]
    foreach value [list $from $to] {
        if {$value < $first - $slack || $value > $last + $slack} {
            error [format "level %.6g V is outside the swing table's %.6g to %.6g V" $value $first $last]
        }
    }
    if {$from == $to} {
        error "a swing needs two different levels"
    }
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    # the integrand's points: the ends and every table level strictly between them
    set points [list $low [wuxcor::delay::interpolate $table $low]]
    set previous ""
    foreach {level value} $table {
        if {$previous ne "" && $level <= $previous} {
            error "the swing table's levels do not rise at [format %.6g $level] V"
        }
        set previous $level
        if {$level > $low && $level < $high} {
            lappend points $level $value
        }
    }
    lappend points $high [wuxcor::delay::interpolate $table $high]
    set charge 0.0
    set last_level ""
    foreach {level value} $points {
        if {$last_level ne ""} {
            set charge [expr {$charge + ($level - $last_level) * ($value + $last_value) / 2.0}]
        }
        set last_level $level
        set last_value $value
    }
    return [expr {$charge / ($high - $low)}]
}

# ------------------------------------------------------------------------
# Unity-gain margins
# ------------------------------------------------------------------------

# The two points of a transfer curve {input output ...} where its slope is -1, and the
# margins of the lecture (Circuit Noise Margins): UNM(l) = V_iul - V_oul and
# UNM(h) = V_ouh - V_iuh, with V_ouh the output at the lower point and V_oul at the upper.
proc wuxcor::glitch::unity_margins {samples source} {
    set points {}
    set previous ""
    foreach {x y} $samples {
        if {$previous ne ""} {
            lassign $previous px py
            if {$x <= $px} {
                error "$source: the sweep does not rise at [format %.6g $x] V"
            }
            lappend points [expr {($x + $px) / 2.0}] [expr {($y - $py) / ($x - $px)}]
        }
        set previous [list $x $y]
    }
    set crossings {}
    set last ""
    foreach {middle slope} $points {
        if {$last ne ""} {
            lassign $last lm ls
            if {($ls + 1.0 < 0) != ($slope + 1.0 < 0)} {
                lappend crossings [expr {$lm + (-1.0 - $ls) * ($middle - $lm) / ($slope - $ls)}]
            }
        }
        set last [list $middle $slope]
    }
    set shown [join [lmap x $crossings {format %.4f $x}] {, }]
    switch -- [llength $crossings] {
        0 { error "$source: the transfer curve has no unity-gain point" }
        2 {}
        1 { error "$source: the transfer curve has one unity-gain point ($shown V); two are needed" }
        default { error "$source: the transfer curve has [llength $crossings] unity-gain points ($shown V); two are needed" }
    }
    lassign $crossings iul iuh
    set ouh [wuxcor::delay::interpolate $samples $iul]
    set oul [wuxcor::delay::interpolate $samples $iuh]
    return [dict create iul $iul ouh $ouh iuh $iuh oul $oul unm_l [expr {$iul - $oul}] unm_h [expr {$ouh - $iuh}]]
}

# ------------------------------------------------------------------------
# Pulse deck: routes side by side, both held levels, an ideal step and the driver cell
# ------------------------------------------------------------------------

namespace eval wuxcor::glitch {
    # Routes per pulse deck. Every ngspice process loads the models once, but a deck's
    # transient slows down faster than its route count grows, so decks are kept small.
    # Three was the fastest size for csb0's 23 routes at tt on one core.
    variable group_size 3
}

# Values of one route of a pulse deck, each name ending in the route's suffix.
proc wuxcor::glitch::pulse_names {{suffix ""}} {
    set names {}
    foreach level {low high} {
        foreach run {s c} {
            foreach name {peak at cq tr hw base end} {
                lappend names ${name}_${run}_$level$suffix
            }
        }
    }
    return $names
}

# The suffix of the nodes and values of a deck's index-th route, from 1.
proc wuxcor::glitch::route_suffix {index} {
    return _$index
}

# Every value of a deck of count routes.
proc wuxcor::glitch::deck_names {count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names {*}[pulse_names [route_suffix $index]]
    }
    return $names
}

# A route's run lasts until its victim has settled, so it follows the route's capacitance.
proc wuxcor::glitch::pulse_stop {ramps total} {
    variable start
    return [expr {$start + max([dict get $ramps rise], [dict get $ramps fall]) + 2e-9 + 20e3 * $total}]
}

# The routes of one pin in decks of at most group_size, as lists of route names, least
# capacitance first. Neighbours in capacitance are neighbours in stop time, so a deck's
# longest stop is close to each of its routes' own.
proc wuxcor::glitch::route_groups {networks} {
    variable group_size
    set names [lsort -command [list wuxcor::glitch::by_capacitance $networks] [dict keys $networks]]
    set count [expr {([llength $names] + $group_size - 1) / $group_size}]
    set groups {}
    set first 0
    for {set index 0} {$index < $count} {incr index} {
        set last [expr {($index + 1) * [llength $names] / $count}]
        lappend groups [lrange $names $first [expr {$last - 1}]]
        set first $last
    }
    return $groups
}

proc wuxcor::glitch::by_capacitance {networks first second} {
    set order [expr {[dict get $networks $first total] < [dict get $networks $second total] ? -1 :
                     [dict get $networks $first total] > [dict get $networks $second total] ? 1 : 0}]
    if {$order == 0} {
        set order [string compare $first $second]
    }
    return $order
}

# Run folder of a deck: the route's own name, or its first and last route's.
proc wuxcor::glitch::group_folder {group} {
    if {[llength $group] == 1} {
        return [lindex $group 0]
    }
    return [lindex $group 0]_to_[lindex $group end]
}

# circuit: models cells stage stage_cell driver sink aggressor logic corner; routes: route
# name -> route_parts; ramps: full ramp of the recorded victim driver input edge, by
# edge; record: {route level path} writes that route's driver-run pulse at the pin.
proc wuxcor::glitch::pulse_deck {circuit routes header vdd ramps title {record {}}} {
    variable start
    variable step
    if {![dict size $routes]} {
        error "a pulse deck needs one route at least"
    }
    set stops [dict create]
    dict for {name network} $routes {
        dict set stops $name [pulse_stop $ramps [dict get $network total]]
    }
    set stop [tcl::mathfunc::max {*}[dict values $stops]]
    if {[llength $record] && ![dict exists $routes [lindex $record 0]]} {
        error "the recorded route [lindex $record 0] is not in the deck"
    }

    # the routes' copies of the coupled stage
    set includes {}
    set blocks {}
    set index 1
    dict for {name network} $routes {
        set include ".include \"[dict get $network file]\""
        if {$include ni $includes} {
            lappend includes $include
        }
        lappend blocks [wuxcor::ngspice::render glitch_pulse_route.sp [dict create NAME $name \
            N [route_suffix $index] DRIVER [dict get $circuit driver] SINK [dict get $circuit sink] \
            AGGRESSOR [dict get $circuit aggressor] STAGE_CELL [dict get $circuit stage_cell] \
            ROUTE_CELL [dict get $network cell] STEP [format %.6g $step]]]
        incr index
    }

    set runs [wuxcor::tolerance::timing_lines glitch]
    set fastest [expr {min([dict get $ramps rise], [dict get $ramps fall])}]
    set known [format %.9g [expr {$start + max([dict get $ramps rise], [dict get $ramps fall])}]]

    # a recorded pulse is cut down to a small share of its peak, so its run keeps the bound
    if {[llength $record]} {
        set known ""
    }
    foreach level {low high} {
        # the aggressor pushes a victim held low upwards and one held high downwards
        set wire [expr {$level eq "low" ? "rise" : "fall"}]
        set from [expr {$wire eq "rise" ? 0.0 : $vdd}]
        set to [expr {$vdd - $from}]
        set push [expr {[dict get $circuit logic] eq "buffer" ? $wire : ($wire eq "rise" ? "fall" : "rise")}]
        set push_from [expr {$push eq "rise" ? 0.0 : $vdd}]
        set held [expr {$level eq "low" ? $vdd : 0.0}]
        lappend runs "* victim held $level: the aggressor wire [expr {$wire eq {rise} ? {rises} : {falls}}]" \
            [format "alterparam held=%.6g" $held] [format "alterparam s_from=%.6g" $from] \
            [format "alterparam s_to=%.6g" $to] [format "alterparam a_start=%.6g" $start] \
            [format "alterparam a_ramp=%.6g" [dict get $ramps $push]] \
            [format "alterparam a_from=%.6g" $push_from] [format "alterparam a_to=%.6g" [expr {$vdd - $push_from}]]
        set checks {}
        for {set index 1} {$index <= [dict size $routes]} {incr index} {
            foreach run {s c} {
                set suffix [route_suffix $index]
                lappend checks [list pin_$run$suffix pulse [format %.9g $start]] [list aggressor_$run$suffix $wire]
            }
        }
        lappend runs reset {*}[wuxcor::delay::timed_tran $fastest $known $stop $checks $header $vdd] \
            "let late_at = 0.999 * stop_at"
        set lower [expr {[dict get $header slew_lower_threshold_pct_$wire] / 100.0}]
        set upper [expr {[dict get $header slew_upper_threshold_pct_$wire] / 100.0}]
        set extreme [expr {$level eq "low" ? "max" : "min"}]

        # measures of each route end at its own stop, as in a deck of that route alone
        set index 1
        dict for {name network} $routes {
            set suffix [route_suffix $index]
            set late late$suffix
            lappend runs "* route $name" \
                [format "let %s = %.9g" $late [expr {0.999 * [dict get $stops $name]}]] \
                "if $late gt late_at" "let $late = late_at" "end"
            foreach run {s c} {
                set tag ${run}_$level$suffix
                set pin pin_$run$suffix
                set aggressor aggressor_$run$suffix
                lappend runs [format "meas tran base_%s find v(%s) at=%.6g" $tag $pin $start] \
                    [format "meas tran top_%s %s v(%s) from=%.6g to=\$&%s" $tag $extreme $pin $start $late] \
                    [format "meas tran at_%s %s_at v(%s) from=%.6g to=\$&%s" $tag $extreme $pin $start $late] \
                    [format "meas tran q_%s integ i(vsense_%s) from=%.6g to=\$&at_%s" $tag $run$suffix $start $tag] \
                    [format "meas tran lo_%s when v(%s)=%.6g %s=1" $tag $aggressor [expr {$lower * $vdd}] $wire] \
                    [format "meas tran up_%s when v(%s)=%.6g %s=1" $tag $aggressor [expr {$upper * $vdd}] $wire] \
                    [format "meas tran end_%s find v(%s) at=\$&%s" $tag $aggressor $late] \
                    "let peak_$tag = abs(top_$tag - base_$tag)" \
                    "let cq_$tag = q_$tag / (top_$tag - base_$tag)" \
                    [format "let tr_%s = abs(up_%s - lo_%s) / %.6g" $tag $tag $tag [expr {$upper - $lower}]] \
                    "print peak_$tag cq_$tag tr_$tag" \
                    "let half_$tag = (top_$tag + base_$tag) / 2" \
                    [format "meas tran ha_%s when v(%s)=\$&half_%s cross=1 from=%.6g" $tag $pin $tag $start] \
                    [format "meas tran hb_%s when v(%s)=\$&half_%s cross=2 from=%.6g" $tag $pin $tag $start] \
                    "let hw_$tag = hb_$tag - ha_$tag" "print hw_$tag"
            }
            if {[llength $record] && [lindex $record 0] eq $name && [lindex $record 1] eq $level} {
                lappend runs "wrdata [lindex $record 2] v(pin_c$suffix)"
            }
            incr index
        }
    }
    lappend runs "print widened"
    return [wuxcor::ngspice::render glitch_pulse.sp [dict create TITLE $title \
        CORNER_NAME [dict get $circuit corner] MODELS [dict get $circuit models] CELLS [dict get $circuit cells] \
        STAGE [dict get $circuit stage] ROUTE_INCLUDES [join $includes \n] ROUTES [join $blocks \n\n] \
        START [format %.6g $start] AGGRESSOR_SOURCE [wuxcor::delay::aggressor_source push 0 0] \
        RUNS [join $runs \n]]]
}

# Values of every route of a pulse deck's run folder: route name -> {name value ...} under
# the names of pulse_names. A value that one route lacks or garbles names that route, and
# a run that failed as a whole names every route of it.
proc wuxcor::glitch::deck_values {folder names what} {
    set expected [deck_names [llength $names]]
    if {[catch {wuxcor::ngspice::results $folder $expected} values]} {
        set culprits $names
        set log [file join $folder ngspice.log]
        set text [string map [list $log {}] $values]
        if {[regexp {\m[a-z]+_[sc]_(?:low|high)_(\d+)\M} $text -> index]
            && $index >= 1 && $index <= [llength $names]} {
            set culprits [list [lindex $names [expr {$index - 1}]]]
        }
        error "$what over [join $culprits {, }]: $values"
    }
    set found [dict create]
    set index 1
    foreach name $names {
        set suffix [route_suffix $index]
        set measured [dict create]
        foreach key [pulse_names] {
            dict set measured $key [dict get $values $key$suffix]
        }
        dict set found $name $measured
        incr index
    }
    return $found
}

# ------------------------------------------------------------------------
# Models against the runs
# ------------------------------------------------------------------------

# One route and held level: the paper's model from the small-signal Cv, the ramp model at
# each run's aggressor time, and each run's peak against the lecture's bound.
proc wuxcor::glitch::route_row {pin route level network static measured vdd source} {
    variable rail_share
    set cc [dict get $network cc]
    set cg [dict get $network cg]
    set rv [dict get $static rv_$level]
    set vt [dict get $static vt_$level]
    set cpin [dict get $static c_pin_$level]
    set cdriver [dict get $static c_driver_$level]
    set model [pulse_model $cc [expr {$cg + $cpin + $cdriver}] $rv $vdd]
    set noise [noise_current [dict get $model peak] $vt [dict get $model tau]]
    set row [dict create pin $pin route $route level $level cc $cc cg $cg cv [dict get $model cv] \
                 k [dict get $model k] tau [dict get $model tau] rv $rv vt $vt step_model [dict get $model peak] \
                 noise [dict get $noise closed] quadrature [dict get $noise quadrature]]
    set rail [expr {$level eq "low" ? 0.0 : $vdd}]
    set far [expr {$vdd - $rail}]
    foreach run {s c} {
        set tag ${run}_$level
        set base [dict get $measured base_$tag]
        if {abs($base - $rail) > $rail_share * $vdd} {
            error "$source: the victim held $level sits at [format %.4f $base] V when the [run_name $run] aggressor starts"
        }
        set end [dict get $measured end_$tag]
        if {abs($end - $far) > $rail_share * $vdd} {
            error "$source: the [run_name $run] aggressor ends at [format %.4f $end] V, not at [format %.4g $far] V"
        }
        set peak [dict get $measured peak_$tag]
        set tr [dict get $measured tr_$tag]
        set cq [dict get $measured cq_$tag]
        set ramp [ramp_peak $rv $cc [dict get $model tau] $vdd $tr]
        # the driver by its charge over the run's own swing, and the pin's quasi-static
        # charge over it as the second figure beside the run's measured one
        set top [expr {$level eq "low" ? $rail + $peak : $rail - $peak}]
        set cswing [swing_capacitance [dict get $static driver_$level] $rail $top]
        set bound [peak_bound $cc $cg $cq $cswing $vdd]
        set held_bound [peak_bound $cc $cg $cq $cdriver $vdd]
        dict set row $run [dict create peak $peak tr $tr cq $cq ramp_model $ramp bound $bound \
                               width [dict get $measured hw_$tag] \
                               cswing $cswing held_bound $held_bound \
                               held_share [expr {$peak / $held_bound}] share [expr {$peak / $bound}] \
                               step_error [expr {[dict get $model peak] / $peak - 1.0}] \
                               ramp_error [expr {$ramp / $peak - 1.0}]]
    }
    return $row
}

# ------------------------------------------------------------------------
# Route verdict against the pin's noise immunity curve
# ------------------------------------------------------------------------

# A pulse of a peak and a width at half height held against a curve (wuxcor::immunity):
# {verdict immune|judged, against (the curve's height it is held against), margin in V,
# at (the width it is judged at)}. A pulse narrower than w1 is immune if no wider than the
# widest immune listed width, and is otherwise judged against the curve's value at w1
# (design review R29); a pulse wider than the curve's last point is refused.
proc wuxcor::glitch::verdict {curve peak width} {
    set points [wuxcor::immunity::points $curve]
    set w1 [lindex $points 0]
    set immune ""
    foreach row [dict get $curve rows] {
        if {[dict get $row kind] eq "immune"} {
            set immune [dict get $row width]
        }
    }
    if {$width < $w1} {
        if {$immune ne "" && $width <= $immune} {
            return [dict create verdict immune against "" margin "" at $width]
        }
        set against [lindex $points 1]
        return [dict create verdict judged against $against margin [expr {$against - $peak}] at $w1]
    }
    set against [wuxcor::immunity::interpolate $points $width]
    return [dict create verdict judged against $against margin [expr {$against - $peak}] at $width]
}

# ------------------------------------------------------------------------
# The verdict's second simulation: a route's own pulse, scaled until it flips
# ------------------------------------------------------------------------

namespace eval wuxcor::glitch {
    # The one route of the check, fixed: pin, route and held level
    variable scaled_case [list csb0 L800_S0.14 high]
    # Points of the normalised pulse, and the share of its peak where its window starts and ends
    variable scaled_points 200
    variable scaled_edge 0.01
}

# The recorded pulse {time volts ...} of a victim held at rail: its peak height, the time
# of the peak, its width at half height and the normalised pulse as {time_from_peak share ...}.
proc wuxcor::glitch::pulse_shape {samples rail source} {
    variable scaled_points
    variable scaled_edge
    set peak 0.0
    set at ""
    foreach {time value} $samples {
        if {abs($value - $rail) > $peak} {
            set peak [expr {abs($value - $rail)}]
            set at $time
        }
    }
    if {$at eq "" || $peak <= 0} {
        error "$source: no pulse in the recorded waveform"
    }
    # window: where the pulse is above the edge share of its peak, and its half-height width
    set first ""
    set last ""
    set rise ""
    set fall ""
    set previous ""
    foreach {time value} $samples {
        set share [expr {abs($value - $rail) / $peak}]
        if {$previous ne ""} {
            lassign $previous pt ps
            foreach {level name} [list $scaled_edge edge 0.5 half] {
                if {$ps < $level && $share >= $level && $time <= $at} {
                    set crossing [expr {$pt + ($level - $ps) * ($time - $pt) / ($share - $ps)}]
                    if {$name eq "edge"} { set first $crossing } else { set rise $crossing }
                }
                if {$ps >= $level && $share < $level && $time > $at} {
                    set crossing [expr {$pt + ($ps - $level) * ($time - $pt) / ($ps - $share)}]
                    if {$name eq "edge" && $last eq ""} { set last $crossing }
                    if {$name eq "half" && $fall eq ""} { set fall $crossing }
                }
            }
        }
        set previous [list $time $share]
    }
    foreach {name value} [list start $first end $last "half-height rise" $rise "half-height fall" $fall] {
        if {$value eq ""} {
            error "$source: the recorded pulse has no $name inside the run"
        }
    }
    set points {}
    for {set i 0} {$i <= $scaled_points} {incr i} {
        set time [expr {$first + ($last - $first) * $i / double($scaled_points)}]
        set value [wuxcor::delay::interpolate $samples $time]
        lappend points [expr {$time - $at}] [expr {abs($value - $rail) / $peak}]
    }
    return [dict create peak $peak at $at width [expr {$fall - $rise}] points $points \
                before [expr {$at - $first}]]
}

proc wuxcor::glitch::scaled_deck {stage cell models corner shape runs title} {
    set words [list 0 'held']
    foreach {offset share} [dict get $shape points] {
        lappend words [format "'tpk+%.6g'" $offset] [format "'held+amp*%.6g'" $share]
    }
    return [wuxcor::ngspice::render scaled_pulse.sp [dict create TITLE $title CORNER_NAME $corner MODELS $models \
        STAGE $stage STAGE_CELL $cell CLOCK_RAMP [format %.6g $wuxcor::immunity::clock_ramp] \
        PIN_POINTS [join $words] RUNS [join $runs \n]]]
}

# Bisection lines over every offset of the immunity list, the pulse's peak placed that long
# after the clk0 edge.
proc wuxcor::glitch::scaled_runs {shape level vdd} {
    set polarity $level
    set tclk [expr {max(1e-9, [dict get $shape before] + 0.5e-9)}]
    set tread [expr {$tclk + $wuxcor::immunity::settle}]
    set stop [expr {$tread + 50e-12}]
    set lines [list {*}[wuxcor::immunity::preamble] [wuxcor::immunity::held_line $polarity $vdd] \
                   [wuxcor::immunity::edge_line [dict get $shape before]] [format "alterparam tclk = %.6g" $tclk]]
    set k 0
    foreach offset $wuxcor::immunity::offsets {
        lappend lines [format "alterparam tpk = %.6g" [expr {$tclk + $offset}]] \
            {*}[wuxcor::immunity::bisect_lines s$k $polarity $vdd $tread $stop]
        incr k
    }
    return $lines
}

proc wuxcor::glitch::scaled_names {} {
    set names {}
    for {set k 0} {$k < [llength $wuxcor::immunity::offsets]} {incr k} {
        lappend names {*}[wuxcor::immunity::bisect_names s$k]
    }
    return $names
}

# The least scaled peak over the offsets against the curve at the pulse's width.
proc wuxcor::glitch::scaled_result {values level vdd shape curve source} {
    set tried {}
    set k 0
    foreach offset $wuxcor::immunity::offsets {
        set result [wuxcor::immunity::bisection $values s$k $level $vdd [format "%s, offset %.4g ps" $source [expr {$offset * 1e12}]]]
        if {[dict get $result kind] eq "point"} {
            lappend tried [dict merge $result [dict create offset $offset]]
        }
        incr k
    }
    if {![llength $tried]} {
        error "$source: the scaled pulse keeps the captured value at [format %.4g $vdd] V at every offset"
    }
    set best [wuxcor::immunity::least $tried amplitude]
    set judged [verdict $curve [dict get $best amplitude] [dict get $shape width]]
    if {[dict get $judged verdict] eq "immune"} {
        error "$source: the recorded pulse is narrower than the curve's immune widths, so the curve gives no height to compare"
    }
    return [dict create scaled [dict get $best amplitude] offset [dict get $best offset] width [dict get $shape width] \
                peak [dict get $shape peak] against [dict get $judged against] \
                difference [expr {[dict get $best amplitude] - [dict get $judged against]}]]
}

# Paper Section 2, equation 5: k_c, tau_c and the peak k_c*Vdd.
proc wuxcor::glitch::pulse_model {cc cv rv vdd} {
    foreach {name value} [list Cc $cc Cv $cv Rv $rv Vdd $vdd] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the pulse model needs a positive $name, not '$value'"
        }
    }
    set k [expr {$cc / ($cc + $cv)}]
    return [dict create cv $cv k $k tau [expr {$rv * ($cc + $cv)}] peak [expr {$k * $vdd}]]
}

# The same RC driven by a ramp of 0 to 100 % time tr: peak Rv*Cc*Vdd/tr*(1-exp(-tr/tau)) at tr.
proc wuxcor::glitch::ramp_peak {rv cc tau vdd tr} {
    if {$tr <= 0} {
        error "the ramp model needs a positive aggressor time, not $tr"
    }
    return [expr {$rv * $cc * $vdd / $tr * (1.0 - exp(-$tr / $tau))}]
}

# Lecture bound Vdd*Cc/Ctot, Ctot = Cc + the route's ground capacitance + the pin's charge
# over the run's swing + the driver's small-signal output capacitance.
proc wuxcor::glitch::peak_bound {cc cg cq cdriver vdd} {
    set total [expr {$cc + $cg + $cq + $cdriver}]
    if {$total <= 0 || $cq <= 0} {
        error [format "the peak bound needs a positive pin charge capacitance, not %.4g F" $cq]
    }
    return [expr {$vdd * $cc / $total}]
}

# Paper equations 4 and 6 for the pulse amplitude*exp(-t/tau) above vt, in V*s: the closed
# form and Simpson's rule over the time the pulse stays above vt; zero at or below vt.
proc wuxcor::glitch::noise_current {amplitude vt tau} {
    variable intervals
    variable agreement_share
    variable agreement_floor
    if {$vt <= 0 || $tau <= 0} {
        error "the noise current needs a positive V_T and tau_c, not $vt V and $tau s"
    }
    if {$amplitude <= $vt} {
        return [dict create closed 0.0 quadrature 0.0]
    }
    set closed [expr {$tau * ($amplitude - (1.0 + log($amplitude / $vt)) * $vt)}]
    set end [expr {$tau * log($amplitude / $vt)}]
    set h [expr {$end / $intervals}]
    set sum 0.0
    for {set i 0} {$i <= $intervals} {incr i} {
        set value [expr {$amplitude * exp(-$i * $h / $tau) - $vt}]
        set weight [expr {$i == 0 || $i == $intervals ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $value}]
    }
    set quadrature [expr {$sum * $h / 3.0}]
    set allowed [expr {max($agreement_share * abs($closed), $agreement_floor)}]
    if {abs($closed - $quadrature) > $allowed} {
        error [format "equation 6 gives %.6g V*ns and the quadrature of equation 4 %.6g V*ns" \
                   [expr {$closed * 1e9}] [expr {$quadrature * 1e9}]]
    }
    return [dict create closed $closed quadrature $quadrature]
}

# The entry of a list of dicts whose key is greatest; the first of equals.
proc wuxcor::glitch::largest {entries key} {
    if {![llength $entries]} {
        error "no $key to compare"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry $key] > [dict get $best $key]} {
            set best $entry
        }
    }
    return $best
}

# ------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------

proc wuxcor::glitch::summary {result} {
    set lines {}
    foreach table [dict get $result tables] {
        set static [dict get $table static]
        set margins [dict get $table margins]
        lappend lines [format "%-9s Rv %.1f / %.1f ohm, V_T %.4f / %.4f V (held low / high), UNM(l) %.4f V, UNM(h) %.4f V" \
                           [wuxcor::immunity::pins_text [dict get $table pin] [dict get $table stage]] [dict get $static rv_low] [dict get $static rv_high] \
                           [dict get $static vt_low] [dict get $static vt_high] \
                           [dict get $margins unm_l] [dict get $margins unm_h]]
    }
    set worst [dict get $result worst]
    lappend lines [format "largest peak against its bound: %s %s held %s, %s run, %.4f V of %.4f V" \
                       [dict get $worst pin] [dict get $worst route] [dict get $worst level] [dict get $worst run] \
                       [dict get $worst peak] [dict get $worst bound]]
    lappend lines [format "peak_share = %.6f" [dict get $worst share]]
    return $lines
}

proc wuxcor::glitch::report_lines {result command} {
    set vdd [dict get $result vdd]
    set lines [list "# $command" \
        "# Crosstalk pulse at a held pin at [dict get $result corner], written by wuxcor glitch (src/glitch.tcl)." \
        "# Model: paper Section 2, equations 4 to 6 (Energy-efficient Dynamic Circuit Design in the Presence" \
        "# of Crosstalk Noise); bound Vdd*Cc/Ctot of the noise analysis lecture (Cross Talk Noise); margins" \
        "# from the unity-gain points of the pin's transfer curve (lecture, Circuit Noise Margins)." \
        "" \
        "Per pin: Rv is the slope of inv_1's held output at its rail (DC sweep of +-1 mV), V_T the threshold" \
        "that ngspice gives at the held operating point for the input NMOS (held low) or the magnitude of" \
        "the input PMOS's (held high), C pin and C driver the small-signal capacitances at the held level." \
        "The transfer curve is a DC sweep of the pin with clk0 low, read at the master node probe." \
        ""]
    foreach table [dict get $result tables] {
        set static [dict get $table static]
        set margins [dict get $table margins]
        lappend lines "Pin [wuxcor::immunity::pins_text [dict get $table pin] [dict get $table stage]] (stage [dict get $table stage cell], run folder [wuxcor::relative [dict get $table folder]])" \
            [format "  %-6s %10s %9s %12s %15s" level "Rv (ohm)" "V_T (V)" "C pin (fF)" "C driver (fF)"]
        foreach level {low high} {
            lappend lines [format "  %-6s %10.1f %9.4f %12.3f %15.3f" $level [dict get $static rv_$level] \
                               [dict get $static vt_$level] [expr {[dict get $static c_pin_$level] * 1e15}] \
                               [expr {[dict get $static c_driver_$level] * 1e15}]]
        }
        lappend lines [format "  unity gain: V_iul %.4f V (V_ouh %.4f V), V_iuh %.4f V (V_oul %.4f V)" \
                           [dict get $margins iul] [dict get $margins ouh] [dict get $margins iuh] [dict get $margins oul]] \
            [format "  UNM(l) = V_iul - V_oul = %.4f V, UNM(h) = V_ouh - V_iuh = %.4f V" \
                 [dict get $margins unm_l] [dict get $margins unm_h]] ""
    }
    set ramps [dict get $result ramps]
    lappend lines "Routes: Cc the route's total coupling, Cv its victim ground capacitance plus C pin and C driver," \
        "k_c = Cc/(Cc+Cv), tau_c = Rv*(Cc+Cv), I_n the noise current of equation 6 (V*ns; 0 where k_c*Vdd <= V_T)," \
        "checked against the quadrature of equation 4. Two runs each: 'step' drives the aggressor wire by an ideal" \
        [format "%.0f ps step, 'driver' by %s from a ramp of the recorded victim driver input (%.1f ps rising," \
             [expr {[dict get $result step] * 1e12}] [dict get $result aggressor] [expr {[dict get $ramps rise] * 1e12}]] \
        [format "%.1f ps falling). For each run: the ngspice peak at the pin, the step model k_c*Vdd and the ramp" \
             [expr {[dict get $ramps fall] * 1e12}]] \
        "model at the run's aggressor 0 to 100 % time tr at the pin (5/3 of its 20 to 80 % time), each model's error," \
        "the pin's charge over the run's swing per volt (Cq, from the run's 0 V source at the pin), and the driver's" \
        "small-signal output capacitance averaged over the run's swing (Cds). The bound Vdd*Cc/Ctot takes Ctot = Cc + the route's victim" \
        "ground capacitance + Cq + Cds; 'share' is the peak's share of that bound, and 'held' its share of the bound" \
        "with the driver's small-signal capacitance at the held level (C driver) in place of Cds, shown, not gated." \
        ""
    set format "%-9s %-11s %-5s %7s %7s %6s %8s %9s | %-6s %7s %7s %7s %7s %7s %7s %7s %7s %7s %6s %6s"
    lappend lines [format $format pin route level "Cc fF" "Cv fF" k_c "tau ps" "I_n V*ns" run "peak V" "kVdd V" \
                       "err %" "tr ps" "ramp V" "err %" "Cq fF" "Cds fF" "bound V" share "held"]
    foreach row [dict get $result rows] {
        foreach run {s c} {
            set measured [dict get $row $run]
            set head [list "" "" "" "" "" "" "" ""]
            if {$run eq "s"} {
                set head [list [dict get $row pin] [dict get $row route] [dict get $row level] \
                              [format %.3f [expr {[dict get $row cc] * 1e15}]] [format %.3f [expr {[dict get $row cv] * 1e15}]] \
                              [format %.4f [dict get $row k]] [format %.1f [expr {[dict get $row tau] * 1e12}]] \
                              [format %.5f [expr {[dict get $row noise] * 1e9}]]]
            }
            lappend lines [format $format {*}$head [run_name $run] \
                               [format %.4f [dict get $measured peak]] [format %.4f [dict get $row step_model]] \
                               [format %+.2f [expr {[dict get $measured step_error] * 100}]] \
                               [format %.1f [expr {[dict get $measured tr] * 1e12}]] \
                               [format %.4f [dict get $measured ramp_model]] \
                               [format %+.2f [expr {[dict get $measured ramp_error] * 100}]] \
                               [format %.3f [expr {[dict get $measured cq] * 1e15}]] \
                               [format %.3f [expr {[dict get $measured cswing] * 1e15}]] \
                               [format %.4f [dict get $measured bound]] [format %.4f [dict get $measured share]] \
                               [format %.4f [dict get $measured held_share]]]
        }
    }
    lappend lines "" "Worst error of each model against each run:"
    foreach pin [lmap table [dict get $result tables] {dict get $table pin}] {
        foreach run {s c} {
            foreach model {step ramp} {
                set entries {}
                foreach row [dict get $result rows] {
                    if {[dict get $row pin] eq $pin} {
                        set error [dict get $row $run ${model}_error]
                        lappend entries [dict create size [expr {abs($error)}] error $error \
                                             route [dict get $row route] level [dict get $row level]]
                    }
                }
                set worst [largest $entries size]
                lappend lines [format "  %-9s %-6s run, %-4s model: %+7.2f %% at %s held %s" $pin [run_name $run] $model \
                                   [expr {[dict get $worst error] * 100}] [dict get $worst route] [dict get $worst level]]
            }
        }
    }
    lappend lines "" {*}[verdict_lines $result]
    if {[llength [dict get $result swept]]} {
        lappend lines "" {*}[sweep_lines [dict get $result swept entries] [dict get $result swept net]]
    } else {
        lappend lines "" "Re-crossing victims of the placement sweep: not judged (-sweep 0)."
    }
    lappend lines "" {*}[summary $result]
    return $lines
}

proc wuxcor::glitch::verdict_lines {result} {
    set verdicts [dict get $result verdicts]
    if {![llength $verdicts]} {
        return [list "Route verdict: not run (-curves none)."]
    }
    set lines [list "Route verdict: the driver run's pulse at the pin (peak and width at half height) held against the" \
                   "pin's noise immunity curve of its held level; the margin is the curve's height less the peak," \
                   "negative where the pulse would flip the captured value. A pulse narrower than the curve's first" \
                   "point w1 is immune if no wider than the widest immune listed width, else judged at w1." \
                   [format "  %-9s %-11s %-5s %8s %9s %-8s %10s %10s %10s" pin route held "peak V" "width ps" verdict \
                        "at ps" "curve V" "margin mV"]]
    set judged {}
    foreach entry $verdicts {
        if {[dict get $entry verdict] eq "immune"} {
            lappend lines [format "  %-9s %-11s %-5s %8.4f %9.1f %-8s" [dict get $entry pin] [dict get $entry route] \
                               [dict get $entry level] [dict get $entry peak] [expr {[dict get $entry width] * 1e12}] immune]
            continue
        }
        lappend judged $entry
        lappend lines [format "  %-9s %-11s %-5s %8.4f %9.1f %-8s %10.1f %10.4f %+10.1f" [dict get $entry pin] \
                           [dict get $entry route] [dict get $entry level] [dict get $entry peak] \
                           [expr {[dict get $entry width] * 1e12}] judged [expr {[dict get $entry at] * 1e12}] \
                           [dict get $entry against] [expr {[dict get $entry margin] * 1e3}]]
    }
    set scaled [dict get $result scaled]
    if {[llength $scaled]} {
        lappend lines "" [format "Second simulation: %s's own pulse at %s held %s (peak %.4f V, %.1f ps wide at half height)," \
                              [dict get $scaled route] [dict get $scaled pin] [dict get $scaled level] [dict get $scaled peak] \
                              [expr {[dict get $scaled width] * 1e12}]] \
            [format "scaled until it flips the stage, least over the offsets at %.0f ps: %.4f V against the curve's %.4f V at" \
                 [expr {[dict get $scaled offset] * 1e12}] [dict get $scaled scaled] [dict get $scaled against]] \
            [format "that width, %+.1f mV (bound 20 mV)." [expr {[dict get $scaled difference] * 1e3}]]
        set offsets $wuxcor::immunity::offsets
        if {[dict get $scaled offset] in [list [lindex $offsets 0] [lindex $offsets end]]} {
            lappend lines "The least lies at an end of the offset list, so a placement beyond the list may need less."
        }
        lappend lines ""
    } else {
        lappend lines "Second simulation of the verdict: not run (-scaled 0)."
    }
    if {[llength $judged]} {
        set worst [wuxcor::immunity::least $judged margin]
        lappend lines [format "worst margin: %s %s held %s, %+.1f mV" [dict get $worst pin] [dict get $worst route] \
                           [dict get $worst level] [expr {[dict get $worst margin] * 1e3}]]
    } else {
        lappend lines "worst margin: every pulse is immune"
    }
    return $lines
}

# ------------------------------------------------------------------------
# Re-crossing victims of the placement sweep (design review R28)
# ------------------------------------------------------------------------

namespace eval wuxcor::glitch {
    # A victim counts as settled within this share of Vdd of its new rail
    variable settle_share 0.1
}

# One sweep waveform {time volts ...} of a victim edge: nothing where the pin crosses its
# threshold once; else a glitch, where the victim had settled within its share of Vdd of its
# new rail before it crossed back, with the kick measured after the last settling (peak from
# the rail and width at half height); else a push-out, the victim pulled back during its
# transition, whose last crossing the sweep's delay gives.
proc wuxcor::glitch::sweep_kick {samples edge vdd threshold source} {
    variable settle_share
    set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
    set band [expr {$settle_share * $vdd}]
    set crossings {}
    set previous ""
    foreach {time value} $samples {
        if {$previous ne "" && ($previous - $threshold) * ($value - $threshold) < 0} {
            lappend crossings $time
        }
        set previous $value
    }
    if {[llength $crossings] < 2} {
        return {}
    }
    set first [lindex $crossings 0]
    set back [lindex $crossings 1]
    # settling between the first crossing and the crossing back, and the last time within
    # the band before the crossing back
    set settled ""
    set last ""
    foreach {time value} $samples {
        if {$time <= $first || $time >= $back} {
            continue
        }
        if {abs($value - $rail) <= $band} {
            if {$settled eq ""} {
                set settled $time
            }
            set last $time
        }
    }
    if {$settled eq ""} {
        return [dict create kind pushout crossings [llength $crossings]]
    }
    # the kick from the last settling on: its peak from the rail and its width at half height
    set peak 0.0
    set at ""
    set kick {}
    foreach {time value} $samples {
        if {$time < $last} {
            continue
        }
        lappend kick $time $value
        if {abs($value - $rail) > $peak} {
            set peak [expr {abs($value - $rail)}]
            set at $time
        }
    }
    set half [expr {$peak / 2.0}]
    set rise ""
    set fall ""
    set previous ""
    foreach {time value} $kick {
        set deviation [expr {abs($value - $rail)}]
        if {$previous ne ""} {
            lassign $previous pt pd
            if {$rise eq "" && $pd < $half && $deviation >= $half && $time <= $at} {
                set rise [expr {$pt + ($half - $pd) * ($time - $pt) / ($deviation - $pd)}]
            }
            if {$fall eq "" && $pd >= $half && $deviation < $half && $time > $at} {
                set fall [expr {$pt + ($pd - $half) * ($time - $pt) / ($pd - $deviation)}]
            }
        }
        set previous [list $time $deviation]
    }
    if {$rise eq "" || $fall eq ""} {
        error "$source: the kick after the victim settled has no width at half height inside the run"
    }
    return [dict create kind glitch peak $peak width [expr {$fall - $rise}] settled $last \
                crossings [llength $crossings]]
}

# The sweep points of delay's rows that cross again, judged: glitches against the curve of
# the level the victim settled at, push-outs as the last crossing minus the quiet t50
# beside latest's.
proc wuxcor::glitch::sweep_verdicts {rows root header vdd curves pin} {
    set found {}
    foreach row $rows {
        if {![dict exists $row sweep]} {
            continue
        }
        set edge [dict get $row edge]
        set threshold [expr {[dict get $header output_threshold_pct_$edge] / 100.0 * $vdd}]
        set folder [file join $root [dict get $row route] ${edge}_sweep]
        set level [expr {$edge eq "rise" ? "high" : "low"}]
        set nominal [dict get $row values delay_nominal]
        set latest [dict get $row values delay_latest]
        set index 0
        foreach point [dict get $row sweep] {
            lassign $point offset delay placed again
            set path [file join $folder sweep$index.txt]
            set kick [sweep_kick [wuxcor::delay::read_samples $path] $edge $vdd $threshold $path]
            incr index
            if {![llength $kick]} {
                continue
            }
            set entry [dict merge $kick [dict create route [dict get $row route] edge $edge offset $offset \
                                             level $level delay $delay]]
            if {[dict get $kick kind] eq "glitch"} {
                set entry [dict merge $entry [verdict [dict get $curves [list $pin $level]] [dict get $kick peak] \
                                                  [dict get $kick width]]]
            } else {
                dict set entry pushout [expr {$delay - $nominal}]
                dict set entry latest [expr {$latest - $nominal}]
            }
            lappend found $entry
        }
    }
    return $found
}

proc wuxcor::glitch::sweep_lines {entries pin} {
    set lines [list "Re-crossing victims of the placement sweep (delay -sweep unseen, victim $pin, design review R28):" \
                   "each placement x (the opposite aggressor's pin-end crossing at t50 + x T) whose victim crosses its" \
                   "threshold again. A kick after the victim settled within 10 % of its rail is a glitch, measured from" \
                   "the last settling and held against the curve of the level it settled at; a kick during the" \
                   "transition is a push-out, the last crossing less the quiet t50, printed beside latest's." \
                   [format "  %-11s %-5s %6s %-8s %8s %9s %-8s %10s %11s %12s" route edge x kind "peak V" "width ps" \
                        verdict "margin mV" "push-out ps" "latest ps"]]
    if {![llength $entries]} {
        lappend lines "  no placement of the sweep crosses the threshold again"
        return $lines
    }
    foreach entry $entries {
        if {[dict get $entry kind] eq "glitch"} {
            set margin [expr {[dict get $entry verdict] eq "immune" ? "-" : [format %+.1f [expr {[dict get $entry margin] * 1e3}]]}]
            lappend lines [format "  %-11s %-5s %6.2f %-8s %8.4f %9.1f %-8s %10s %11s %12s" [dict get $entry route] \
                               [dict get $entry edge] [dict get $entry offset] glitch [dict get $entry peak] \
                               [expr {[dict get $entry width] * 1e12}] [dict get $entry verdict] $margin - -]
        } else {
            lappend lines [format "  %-11s %-5s %6.2f %-8s %8s %9s %-8s %10s %11.1f %12.1f" [dict get $entry route] \
                               [dict get $entry edge] [dict get $entry offset] push-out - - - - \
                               [expr {[dict get $entry pushout] * 1e12}] [expr {[dict get $entry latest] * 1e12}]]
        }
    }
    return $lines
}
