# ------------------------------------------------------------------------
# route.tcl   Magic routes beside a macro pin and their parasitics
# ------------------------------------------------------------------------

namespace eval wuxcor::route {
    # Route grids in um: lengths by edge spacings
    variable grids {
        training {lengths {50 100 200 400 800} spacings {0.14 0.28 0.56}}
        unseen   {lengths {75 150 300 600}     spacings {0.21 0.42}}
    }

    # Default of every command that takes one route: the unseen route that couples most
    variable default_route {length 600 spacing 0.21}

    # Magic extract style per corner: nominal, high R and C, low R and C
    variable extract_styles {
        tt ngspice()
        ss ngspice(hrhc)
        ff ngspice(lrlc)
    }
    variable drc_style drc(full)

    # Pi sections per wire
    variable segment_length 25
    variable least_segments 4

    # The tech file's sheet resistance times L/W must lie this close to Magic's own lumped
    # node resistance, which the .ext file gives in whole ohms (0.8 % at 50 um)
    variable lumped_bound 0.02

    # Magic snaps a pair to its 5 nm grid, so the drawn squares and spacing are checked
    variable geometry_bound 1e-4

    # Written files read back
    variable readback_bound 1e-4

    # Routed nets, victim first
    variable nets {victim aggressor}
    variable cell pair
    variable design launch_path

    # Both factors stay 1 until delay measures them, because route only proves that
    # OpenSTA reads the files
    variable sta_factors {early 1.0 late 1.0}
}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

proc wuxcor::route::command {words} {
    variable default_route
    set options [wuxcor::options $words [list \
        {victim din0[3] text "macro input pin whose stage ends the victim net"} \
        {layer met2 text "metal layer of both wires"} \
        {aggressor sky130_fd_sc_hd__clkbuf_8 text "hd cell that drives the aggressor wire"} \
        [list length [dict get $default_route length]] [list spacing [dict get $default_route spacing]] \
        {routes ""} {corner tt} [list macro $wuxcor::bench::default_macro] {work build/wuxcor} \
        {out build/routes text "folder the route folders are written to, by corner"} {path build/bench} {stages build/stages} \
        {liberty "" text "hd and stage Liberty files, both in one list; '' takes the committed tt pair"} \
        {jobs 0}] given]
    set result [run [wuxcor::route_flags $options $given]]
    foreach line [summary $result] {
        puts $line
    }
    return $result
}

# Routes asked for
proc wuxcor::route::routes_of {options} {
    variable grids
    variable default_route
    set grid [dict get $options routes]
    set length [dict get $options length]
    set spacing [dict get $options spacing]
    if {$grid ne ""} {
        if {$length ne "" || $spacing ne ""} {
            error "give either -routes or -length and -spacing, not both"
        }
        set names [expr {$grid eq "all" ? [dict keys $grids] : [list $grid]}]
        set pairs {}
        foreach name $names {
            if {![dict exists $grids $name]} {
                error "unknown route grid '$grid' (known: [join [list {*}[dict keys $grids] all] {, }])"
            }
            foreach length [dict get $grids $name lengths] {
                foreach spacing [dict get $grids $name spacings] {
                    lappend pairs $length $spacing
                }
            }
        }
    } else {
        if {$length eq ""} {
            set length [dict get $default_route length]
        }
        if {$spacing eq ""} {
            set spacing [dict get $default_route spacing]
        }
        set pairs [list $length $spacing]
    }
    set routes {}
    foreach {length spacing} $pairs {
        check_range $length $spacing
        lappend routes [list [route_name $length $spacing] $length $spacing]
    }
    return $routes
}

proc wuxcor::route::training_range {} {
    variable grids
    set lengths [lsort -real [dict get $grids training lengths]]
    set spacings [lsort -real [dict get $grids training spacings]]
    return [list [lindex $lengths 0] [lindex $lengths end] [lindex $spacings 0] [lindex $spacings end]]
}

# The fit interpolates over the training grid, so a route outside it is refused.
proc wuxcor::route::check_range {length spacing} {
    lassign [training_range] shortest longest narrowest widest
    foreach {name value} [list length $length spacing $spacing] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive number in um, got '$value'"
        }
    }
    set problems {}
    if {$length < $shortest || $length > $longest} {
        lappend problems "length $length um is outside the training range $shortest to $longest um"
    }
    if {$spacing < $narrowest || $spacing > $widest} {
        lappend problems "spacing $spacing um is outside the training range $narrowest to $widest um"
    }
    if {[llength $problems]} {
        error "[join $problems {; }]; the fit would have to extrapolate"
    }
}

proc wuxcor::route::route_name {length spacing} {
    return [format L%g_S%g $length $spacing]
}

proc wuxcor::route::segments_of {length} {
    variable segment_length
    variable least_segments
    set count [expr {int(ceil($length / double($segment_length) - 1e-9))}]
    return [expr {max($count, $least_segments)}]
}

proc wuxcor::route::style_of {corner} {
    variable extract_styles
    if {![dict exists $extract_styles $corner]} {
        error "no Magic extract style set for corner $corner yet (set: [join [dict keys $extract_styles] {, }])"
    }
    return [dict get $extract_styles $corner]
}

# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------

# Every input is read and checked before a run folder is touched. Route folders are
# written under temporary names and renamed once Magic, the writers and OpenSTA are done.
proc wuxcor::route::run {options} {
    variable nets
    variable cell
    variable drc_style
    set routes [routes_of $options]
    set corner [dict get [wuxcor::kit::corner [dict get $options corner]] name]
    set style [style_of $corner]
    wuxcor::bench::check_pins [dict get $options macro] [list [dict get $options victim]]
    foreach program {magic sta parallel} {
        wuxcor::ngspice::require $program
    }
    set tech [tech_rules [dict get $options layer] $style $drc_style]
    set verilog [file join [dict get $options path] $corner launch_path.v]
    set libraries [dict get $options liberty]
    # Pin directions and the SPEF read do not depend on the corner, so the tt libraries
    # serve every corner until the others are characterised
    if {$libraries eq ""} {
        set libraries [list [wuxcor::path lib hd tt.lib] \
                           [wuxcor::path lib pins [dict get $options macro]_tt.lib]]
    }
    set stage [wuxcor::bench::stage_of [dict get $options stages] $corner [dict get $options macro] [dict get $options victim]]
    set connections [connections $verilog $libraries $nets]
    check_launch $connections [dict get $stage cell] [dict get $options victim] [dict get $options aggressor]

    # Magic sessions
    set root [wuxcor::lock::step [dict get $options work] $corner route]
    set count [dict get $options jobs]
    if {$count < 1} {
        set count [wuxcor::ngspice::cores]
    }
    set count [expr {min($count, [llength $routes])}]
    set shares [lrepeat $count {}]
    set index 0
    foreach route $routes {
        lassign $route name length spacing
        set folder [file normalize [file join $root $name]]
        file delete -force $folder
        file mkdir $folder
        lset shares [expr {$index % $count}] [list {*}[lindex $shares [expr {$index % $count}]] $folder $length $spacing]
        incr index
    }
    set settings [dict create cell $cell layer [dict get $options layer] width [dict get $tech width] \
                      style $style drc_style $drc_style nets $nets]
    set jobs {}
    for {set index 0} {$index < $count} {incr index} {
        set log [file join $root magic_[expr {$index + 1}].log]
        lappend jobs [list $root [magic_command $log $settings [lindex $shares $index]] [file tail $log]]
    }
    run_jobs $jobs [file join $root magic.jobs] $count Magic
    set index 0
    foreach route $routes {
        set log [file join $root magic_[expr {$index % $count + 1}].log]
        set folder [file normalize [file join $root [lindex $route 0]]]
        check_magic $log $folder [file join $folder $cell.ext] $drc_style
        incr index
    }

    # parasitics, one folder per route
    set written {}
    foreach route $routes {
        lassign $route name length spacing
        set final [file join [dict get $options out] $corner $name]
        set folder $final.new
        file delete -force $folder
        set files [write_route [file join $root $name $cell.ext] $folder $name $length $spacing $tech $connections]
        lappend written [dict merge $files [dict create name $name length $length spacing $spacing \
                                                final $final temp $folder work [file join $root $name]]]
    }

    # OpenSTA, one session per route, both nets under both bounds
    set jobs [lmap route $written {
        set spefs [lmap net $nets {file normalize [dict get $route spef $net]}]
        list [dict get $route work] [sta_command [dict get $route work] $libraries $verilog $spefs $connections] sta.log
    }]
    run_jobs $jobs [file join $root sta.jobs] [dict get $options jobs] OpenSTA
    foreach route $written {
        check_sta [file join [dict get $route work] sta.log] [routed_drivers $connections]
    }

    set done {}
    foreach route $written {
        file delete -force [dict get $route final]
        file rename [dict get $route temp] [dict get $route final]
        set files [dict create spice [file join [dict get $route final] route.sp]]
        foreach net $nets {
            dict set files spef $net [file join [dict get $route final] $net.spef]
        }
        lappend done [dict merge $route $files [dict create folder [dict get $route final]]]
    }
    return [dict create corner $corner style $style tech $tech verilog $verilog libraries $libraries \
                routes $done]
}

proc wuxcor::route::summary {result} {
    set tech [dict get $result tech]
    set lines [list [format "%s at %s: extract style %s, %g mohm/sq (%s:%d), minimum width %g um (%s:%d)" \
        [dict get $tech layer] [dict get $result corner] [dict get $result style] [dict get $tech sheet] \
        [dict get $tech file] [dict get $tech sheet_line] [dict get $tech width] [dict get $tech file] \
        [dict get $tech width_line]]]
    foreach route [dict get $result routes] {
        set network [dict get $route network]
        set parts [list [format "%-11s %2d segments  C12 %8.3f fF" [dict get $route name] \
                             [dict get $network segments] [dict get $network coupling_total]]]
        dict for {net data} [dict get $network nets] {
            lappend parts [format "%s Cg %7.3f fF R %7.2f ohm" $net [dict get $data ground_total] \
                               [dict get $data resistance_total]]
        }
        lappend lines [join $parts "  "]
    }
    lappend lines "wrote [llength [dict get $result routes]] route folder(s) under\
                   [file dirname [dict get [lindex [dict get $result routes] 0] folder]];\
                   OpenSTA read every SPEF as early and late"
    return $lines
}

# ------------------------------------------------------------------------
# Tech file
# ------------------------------------------------------------------------

proc wuxcor::route::tech_file {} {
    return [wuxcor::kit::file_of libs.tech magic sky130A.tech]
}

proc wuxcor::route::magicrc {} {
    return [wuxcor::kit::file_of libs.tech magic sky130A.magicrc]
}

# Tech file sections
proc wuxcor::route::tech_sections {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set sections [dict create]
    set section ""
    set pending ""
    set start 0
    set number 0
    foreach line $lines {
        incr number
        if {$pending ne ""} {
            set line "$pending [string trimleft $line]"
        } else {
            set start $number
        }
        if {[string index $line end] eq "\\"} {
            set pending [string range $line 0 end-1]
            continue
        }
        set pending ""
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        if {$section eq ""} {
            set section [lindex $words 0]
            continue
        }
        if {$text eq "end"} {
            set section ""
            continue
        }
        dict lappend sections $section [list $start $words]
    }
    return $sections
}

# Lines of one style variant
proc wuxcor::route::style_lines {entries style} {
    if {![regexp {^([^()]+)(\(.*\))?$} $style -> base variant]} {
        error "style '$style' is not NAME or NAME(VARIANT)"
    }
    set found {}
    set inside 0
    set active 1
    set seen 0
    foreach entry $entries {
        lassign $entry number words
        switch -- [lindex $words 0] {
            style {
                set inside [expr {[lindex $words 1] eq $base}]
                set active 1
                if {$inside} {
                    set seen 1
                    if {[lindex $words 2] ne "variants" && $variant ni {"" "()"}} {
                        error "style $base has no variants, so $style does not exist"
                    }
                    if {[lindex $words 2] eq "variants"} {
                        set variants [split [lindex $words 3] ,]
                        if {$variant eq ""} {
                            set variant [lindex $variants 0]
                        }
                        if {$variant ni $variants} {
                            error "style $base has no variant $variant (variants: [join $variants {, }])"
                        }
                    }
                }
            }
            variants {
                set active [expr {[lindex $words 1] eq "*" || $variant in [split [lindex $words 1] ,]}]
            }
            default {
                if {$inside && $active} {
                    lappend found $entry
                }
            }
        }
    }
    if {!$seen} {
        error "no style $base in the section"
    }
    return $found
}

# Layer list match
proc wuxcor::route::layers_match {text names aliases} {
    foreach item [split [string map {( "" ) ""} $text] ,] {
        set item [string trimleft $item *]
        if {$item in $names} {
            return 1
        }
        if {[dict exists $aliases $item]} {
            set members [lmap member [split [dict get $aliases $item] ,] {string trimleft $member *}]
            if {[layers_match [join $members ,] $names [dict remove $aliases $item]]} {
                return 1
            }
        }
    }
    return 0
}

# Minimum width and sheet resistance
proc wuxcor::route::tech_rules {layer extract_style drc_style} {
    set path [tech_file]
    set sections [tech_sections $path]
    foreach name {types aliases cifoutput drc extract} {
        if {![dict exists $sections $name]} {
            error "$path: no $name section"
        }
    }

    # type names of the layer
    set names {}
    foreach entry [dict get $sections types] {
        lassign $entry number words
        set listed [split [lindex $words 1] ,]
        if {$layer in $listed} {
            set names $listed
            set plane [string trimleft [lindex $words 0] -]
            break
        }
    }
    if {![llength $names]} {
        error "$path: no layer $layer in the types section"
    }
    set aliases [dict create]
    foreach entry [dict get $sections aliases] {
        lassign $entry number words
        dict set aliases [lindex $words 0] [lindex $words 1]
    }

    # lambda in nm from the first output style's scale
    set lambda ""
    foreach entry [dict get $sections cifoutput] {
        lassign $entry number words
        if {[lindex $words 0] eq "scalefactor"} {
            set lambda [lindex $words 1]
            if {[lindex $words 2] ne "nanometers"} {
                set lambda [expr {$lambda * 10.0}]
            }
            break
        }
    }
    if {![string is double -strict $lambda]} {
        error "$path: no scalefactor in the cifoutput section"
    }

    # width rule of the layer in the DRC style
    set drc_scale 1
    set found {}
    foreach entry [style_lines [dict get $sections drc] $drc_style] {
        lassign $entry number words
        switch -- [lindex $words 0] {
            scalefactor {
                set drc_scale [lindex $words 1]
            }
            width {
                if {[layers_match [lindex $words 1] $names $aliases]} {
                    lappend found [list $number [expr {[lindex $words 2] / double($drc_scale) * $lambda / 1000.0}]]
                }
            }
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] width rules for $layer in DRC style $drc_style; exactly one is needed"
    }
    lassign [lindex $found 0] width_line width

    # sheet resistance in the extract style, milliohm per square
    set found {}
    foreach entry [style_lines [dict get $sections extract] $extract_style] {
        lassign $entry number words
        if {[lindex $words 0] eq "resist"} {
            lassign [split [lindex $words 1] /] layers resist_plane
            if {$resist_plane eq $plane && [layers_match $layers $names $aliases]} {
                lappend found [list $number [lindex $words 2]]
            }
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] resist lines for $layer in extract style $extract_style; exactly one is needed"
    }
    lassign [lindex $found 0] sheet_line sheet
    if {![string is double -strict $sheet] || $sheet <= 0} {
        error "$path:$sheet_line: sheet resistance '$sheet' is not a positive number"
    }
    return [dict create layer $layer plane $plane style $extract_style width [expr {round($width * 1e6) / 1e6}] \
                width_line $width_line sheet $sheet sheet_line $sheet_line file $path]
}

# ------------------------------------------------------------------------
# Launch path
# ------------------------------------------------------------------------

# Pins on the routed nets
proc wuxcor::route::connections {verilog libraries nets} {
    if {![file readable $verilog]} {
        error "launch-path netlist not found: $verilog (run wuxcor bench first)"
    }
    set directions [dict create]
    foreach path $libraries {
        set library [wuxcor::liberty::read $path]
        foreach cell [wuxcor::liberty::subgroups $library cell] {
            foreach pin [wuxcor::liberty::subgroups $cell pin] {
                if {[dict exists $pin attributes direction]} {
                    dict set directions [lindex [dict get $cell args] 0] [lindex [dict get $pin args] 0] \
                        [dict get $pin attributes direction]
                }
            }
        }
    }
    set channel [open $verilog]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach net $nets {
        dict set found $net {}
    }
    foreach {- cell instance pins} [regexp -all -inline -line {^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$} $text] {
        if {$cell eq "module"} {
            continue
        }
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]*)\s*\)} $pins] {
            if {$net ni $nets} {
                continue
            }
            if {![dict exists $directions $cell $pin]} {
                error "$verilog: pin $pin of $cell ($instance) has no direction in [join $libraries {, }]"
            }
            dict lappend found $net [dict create instance $instance cell $cell pin $pin \
                                         direction [dict get $directions $cell $pin]]
        }
    }

    # one driver and one load per routed net
    set ends [dict create]
    dict for {net pins} $found {
        set drivers {}
        set loads {}
        foreach pin $pins {
            switch -- [dict get $pin direction] {
                output { lappend drivers $pin }
                input  { lappend loads $pin }
            }
        }
        if {[llength $drivers] != 1 || [llength $loads] != 1 || [llength $pins] != 2} {
            error "$verilog: net $net needs one driver and one load, it has\
                   [llength $drivers] driver(s) and [llength $loads] load(s)"
        }
        dict set ends $net [dict create driver [lindex $drivers 0] load [lindex $loads 0]]
    }
    return $ends
}

# Launch path against the flags
proc wuxcor::route::check_launch {connections stage victim aggressor} {
    variable nets
    lassign $nets victim_net aggressor_net
    set load [dict get $connections $victim_net load cell]
    if {$load ne $stage} {
        error "the launch path's victim net ends at $load, not at the stage $stage of pin $victim; run wuxcor bench -victim $victim"
    }
    set driver [dict get $connections $aggressor_net driver cell]
    if {$driver ne [wuxcor::kit::cell_name $aggressor]} {
        error "the launch path's aggressor driver is $driver, not [wuxcor::kit::cell_name $aggressor]"
    }
}

proc wuxcor::route::routed_drivers {connections} {
    return [lmap net [dict keys $connections] {dict get $connections $net driver instance}]
}

# ------------------------------------------------------------------------
# Job lists
# ------------------------------------------------------------------------

proc wuxcor::route::quote {text} {
    if {[string first ' $text] >= 0} {
        error "a path or value with a single quote cannot go into a job list: $text"
    }
    return '$text'
}

# Magic session command. The kit's magicrc finds its tech file through PDK_ROOT, so Magic
# gets the kit folder that wuxcor itself uses, set or not.
proc wuxcor::route::magic_command {log settings routes} {
    dict set settings routes $routes
    set environment [list [quote PDK_ROOT=[file dirname [wuxcor::kit::root]]]]
    lappend environment {*}[lmap {key value} $settings {quote WUXCOR_[string toupper $key]=$value}]
    return [join [list cd [quote [file dirname [file normalize $log]]] && env {*}$environment \
        magic -dnull -noconsole -rcfile [quote [magicrc]] [quote [wuxcor::path magic pair.tcl]] \
        < /dev/null > [quote [file normalize $log]] 2>&1]]
}

proc wuxcor::route::sta_command {folder libraries verilog spefs connections} {
    variable sta_factors
    variable design
    lassign $libraries hd stage
    set settings [dict create HD_LIB [file normalize $hd] STAGE_LIB [file normalize $stage] \
        VERILOG [file normalize $verilog] DESIGN $design SPEF $spefs \
        EARLY_FACTOR [dict get $sta_factors early] LATE_FACTOR [dict get $sta_factors late] \
        ROUTED_DRIVERS [routed_drivers $connections]]
    set environment [lmap {key value} $settings {quote WUXCOR_$key=$value}]
    return [join [list cd [quote [file normalize $folder]] && env {*}$environment \
        sta -no_init -no_splash -exit [quote [wuxcor::path sta read_spef.tcl]] < /dev/null > sta.log 2>&1]]
}

# GNU parallel job list
proc wuxcor::route::run_jobs {jobs listfile count tool} {
    if {$count < 1} {
        set count [wuxcor::ngspice::cores]
    }
    file mkdir [file dirname $listfile]
    set channel [open $listfile w]
    foreach job $jobs {
        puts $channel [lindex $job 1]
    }
    close $channel
    set joblog $listfile.joblog
    file delete -force $joblog
    set status [catch {exec parallel --will-cite --jobs $count --joblog $joblog < $listfile 2>@1} output]
    if {![file exists $joblog]} {
        error "GNU parallel wrote no job log for $listfile: $output"
    }
    set channel [open $joblog]
    gets $channel
    set codes [dict create]
    while {[gets $channel line] >= 0} {
        set fields [split $line \t]
        dict set codes [lindex $fields 8] [lindex $fields 6]
    }
    close $channel
    set failed {}
    foreach job $jobs {
        lassign $job folder command log
        if {![dict exists $codes $command] || [dict get $codes $command] ne "0"} {
            lappend failed [file join $folder $log]
        }
    }
    if {[llength $failed]} {
        error "$tool failed: see [lindex $failed 0] ([llength $failed] of [llength $jobs] job(s) failed)"
    }
    if {$status} {
        error "GNU parallel failed on $listfile: $output"
    }
}

proc wuxcor::route::log_text {path} {
    if {![file readable $path]} {
        error "log not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Magic run check
proc wuxcor::route::check_magic {log folder extraction drc_style} {
    set text [log_text $log]
    if {[regexp -line {^pair error: (.*)$} $text -> message]} {
        error "$log: $message"
    }

    # Magic keeps its previous DRC style when asked for one it lacks
    if {[string first "DRC style is now \"$drc_style\"" $text] < 0} {
        error "$log: Magic did not switch to DRC style $drc_style"
    }
    if {[lsearch -exact [split $text \n] "pair $folder done"] < 0} {
        error "$log: Magic did not finish the pair in $folder"
    }
    set prefix "pair $folder drc errors = "
    set line [lsearch -inline -glob [split $text \n] "$prefix*"]
    set count [string range $line [string length $prefix] end]
    if {![string is integer -strict $count]} {
        error "$log: no DRC count for $folder"
    }
    if {$count != 0} {
        error "$log: $count DRC error(s) on the pair in $folder"
    }
    if {![file exists $extraction]} {
        error "$log: Magic wrote no $extraction"
    }
}

# OpenSTA run check
proc wuxcor::route::check_sta {log drivers} {
    set text [log_text $log]
    set complaints [regexp -all -line -inline {^.*\m(Warning|Error)\M.*$} $text]
    if {[llength $complaints]} {
        error "$log: [lindex $complaints 0]"
    }
    if {![regexp -line {^read_spef annotated: (.*)$} $text -> annotated]} {
        error "$log: OpenSTA did not confirm the annotation"
    }
    foreach driver $drivers {
        if {$driver ni $annotated} {
            error "$log: $driver is not annotated"
        }
    }
}

# ------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------

# Segmented pi network
proc wuxcor::route::network {extraction length spacing tech connections} {
    variable nets
    variable lumped_bound
    set path [dict get $extraction file]
    set width [dict get $tech width]
    set segments [segments_of $length]
    if {[dict get $extraction style] ne [dict get $tech style]} {
        error "$path: extracted in style [dict get $extraction style], not [dict get $tech style]"
    }

    # node of each net, found by its end labels
    set nodes [dict create]
    foreach net $nets {
        set owners {}
        foreach label [list ${net}_in ${net}_out] {
            dict for {name node} [dict get $extraction nodes] {
                if {$label in [dict get $node names]} {
                    lappend owners $name
                }
            }
        }
        set owners [lsort -unique $owners]
        if {[llength $owners] != 1} {
            error "$path: ${net}_in and ${net}_out are not one node ([llength $owners] nodes hold them)"
        }
        dict set nodes $net [lindex $owners 0]
    }
    if {[dict size [dict get $extraction nodes]] != [llength $nets]} {
        error "$path: [dict size [dict get $extraction nodes]] nodes, [llength $nets] expected"
    }
    check_geometry $extraction $nodes $length $width $spacing

    set coupling 0.0
    set pair [dict values $nodes]
    foreach item [dict get $extraction couplings] {
        lassign $item first second value
        if {[lsort [list $first $second]] ne [lsort $pair]} {
            error "$path: coupling capacitor between $first and $second, not between the two wires"
        }
        set coupling [expr {$coupling + $value}]
    }
    if {$coupling <= 0} {
        error "$path: no coupling capacitance between the wires"
    }

    # spread over the pi sections: half a section at each end node
    set shares {}
    for {set index 0} {$index <= $segments} {incr index} {
        lappend shares [expr {$index == 0 || $index == $segments ? 0.5 / $segments : 1.0 / $segments}]
    }
    set resistance [expr {[dict get $tech sheet] / 1000.0 * $length / $width}]
    set network [dict create segments $segments length $length spacing $spacing width $width \
        sheet [dict get $tech sheet] style [dict get $extraction style] extraction $path \
        coupling [lmap share $shares {expr {$coupling * $share}}] coupling_total $coupling nets {}]
    foreach net $nets {
        set node [dict get $extraction nodes [dict get $nodes $net]]
        set ground [dict get $node capacitance]
        if {$ground <= 0} {
            error "$path: node [dict get $nodes $net] has no ground capacitance"
        }
        wuxcor::spef::compare "$path: $net resistance from the tech file against Magic's lumped value" \
            $resistance [dict get $node resistance] $lumped_bound
        set ends [dict get $connections $net]
        dict set network nets $net [dict create \
            driver [list [dict get $ends driver instance] [dict get $ends driver pin]] \
            driver_cell [dict get $ends driver cell] \
            load [list [dict get $ends load instance] [dict get $ends load pin]] \
            load_cell [dict get $ends load cell] \
            ground [lmap share $shares {expr {$ground * $share}}] ground_total $ground \
            resistance [lrepeat $segments [expr {$resistance / $segments}]] resistance_total $resistance \
            magic_resistance [dict get $node resistance]]
    }
    return $network
}

# The drawn pair must be the one asked for. Area, perimeter and position in the .ext
# share one unit, so squares (L/W) and spacing over width are compared without it.
proc wuxcor::route::check_geometry {extraction nodes length width spacing} {
    variable nets
    variable geometry_bound
    set path [dict get $extraction file]
    set widths {}
    foreach net $nets {
        set node [dict get $extraction nodes [dict get $nodes $net]]
        set half [expr {[dict get $node perimeter] / 2.0}]
        set discriminant [expr {$half * $half - 4.0 * [dict get $node area]}]
        if {[dict get $node area] <= 0 || $discriminant < 0} {
            error "$path: node [dict get $nodes $net] is not a rectangle"
        }
        set drawn_width [expr {($half - sqrt($discriminant)) / 2.0}]
        lappend widths $drawn_width
        wuxcor::spef::compare "$path: squares of $net as drawn" \
            [expr {[dict get $node area] / ($drawn_width * $drawn_width)}] [expr {$length / double($width)}] $geometry_bound
    }
    lassign $nets bottom top
    set rise [expr {[dict get $extraction nodes [dict get $nodes $top] y] - [dict get $extraction nodes [dict get $nodes $bottom] y]}]
    wuxcor::spef::compare "$path: spacing over width as drawn" \
        [expr {$rise / [lindex $widths 0] - 1.0}] [expr {$spacing / double($width)}] $geometry_bound
}

# SPICE subcircuit
proc wuxcor::route::spice_text {network name} {
    variable nets
    set segments [dict get $network segments]
    set ports [concat {*}[lmap net $nets {list ${net}_in ${net}_out}] VSS]
    set node {{net index} {
        upvar 1 segments segments
        expr {$index == 0 ? "${net}_in" : $index == $segments ? "${net}_out" : "${net}_$index"}
    }}
    set lines [list \
        "* $name: [format %g [dict get $network length]] um of [dict get $network width] um wires at\
           [format %g [dict get $network spacing]] um edge spacing, $segments pi sections each" \
        "* Capacitance extracted by Magic (style [dict get $network style]) in [file normalize [dict get $network extraction]]" \
        "* Resistance [dict get $network sheet] mohm/sq from the tech file times L/W" \
        ".subckt $name [join $ports]"]
    foreach net $nets {
        set data [dict get $network nets $net]
        for {set index 0} {$index < $segments} {incr index} {
            lappend lines [format "R%s_%d %s %s %.6g" $net [expr {$index + 1}] [apply $node $net $index] \
                               [apply $node $net [expr {$index + 1}]] [lindex [dict get $data resistance] $index]]
        }
        for {set index 0} {$index <= $segments} {incr index} {
            lappend lines [format "C%s_%d %s VSS %.6e" $net $index [apply $node $net $index] \
                               [expr {[lindex [dict get $data ground] $index] * 1e-15}]]
        }
    }
    lassign $nets first second
    for {set index 0} {$index <= $segments} {incr index} {
        lappend lines [format "Ccoupling_%d %s %s %.6e" $index [apply $node $first $index] \
                           [apply $node $second $index] [expr {[lindex [dict get $network coupling] $index] * 1e-15}]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc wuxcor::route::spice_name {name} {
    return route_[string map {. p} $name]
}

# One net of a written SPEF, as read back, against the network it was written from.
proc wuxcor::route::check_readback {path read network net} {
    variable readback_bound
    set sums [wuxcor::spef::sums $read]
    set data [dict get $network nets $net]
    wuxcor::spef::compare "$path ground capacitance" [dict get $sums ground] [dict get $data ground_total] $readback_bound
    wuxcor::spef::compare "$path coupling capacitance" [dict get $sums coupling] [dict get $network coupling_total] $readback_bound
    wuxcor::spef::compare "$path resistance" [dict get $sums resistance] [dict get $data resistance_total] $readback_bound
    wuxcor::spef::compare "$path total capacitance" [dict get $read total] \
        [expr {[dict get $data ground_total] + [dict get $network coupling_total]}] $readback_bound
}

# Route files
proc wuxcor::route::write_route {extraction_file folder name length spacing tech connections} {
    variable nets
    variable design
    set extraction [wuxcor::spef::read_extraction $extraction_file]
    set network [network $extraction $length $spacing $tech $connections]
    file mkdir $folder
    set spefs [dict create]
    foreach net $nets {
        set path [wuxcor::spef::write [file join $folder $net.spef] $network $net $design]
        check_readback $path [dict get [wuxcor::spef::read $path] $net] $network $net
        dict set spefs $net $path
    }
    set spice [file join $folder route.sp]
    set channel [open $spice w]
    puts $channel [spice_text $network [spice_name $name]]
    close $channel
    return [dict create network $network spef $spefs spice $spice subcircuit [spice_name $name]]
}
