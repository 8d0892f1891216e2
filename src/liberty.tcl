# ------------------------------------------------------------------------
# liberty.tcl   Liberty headers, reader and writer
# ------------------------------------------------------------------------

namespace eval wuxcor::liberty {
    # Thresholds and derate that every measurement takes from the kit header
    variable required {
        input_threshold_pct_rise
        input_threshold_pct_fall
        output_threshold_pct_rise
        output_threshold_pct_fall
        slew_lower_threshold_pct_rise
        slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise
        slew_upper_threshold_pct_fall
        slew_derate_from_library
        nom_voltage
        nom_temperature
    }
}

# ------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------

# Library-level attributes above the first cell group.
proc wuxcor::liberty::read_header {path} {
    variable required
    if {![file readable $path]} {
        error "Liberty header not found: $path"
    }
    set channel [open $path]
    set found [dict create]
    set text ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }
        if {[regexp {^\s*(\w+)\s*:\s*"?([^";]*)"?\s*;} $line -> key value]} {
            dict set found $key [string trim $value]
        }
    }
    close $channel
    foreach key $required {
        if {![dict exists $found $key]} {
            error "$path: the header has no $key"
        }
        if {![string is double -strict [dict get $found $key]]} {
            error "$path: $key is not a number: '[dict get $found $key]'"
        }
    }
    foreach key [lsearch -all -inline $required *_pct_*] {
        set value [dict get $found $key]
        if {$value <= 0 || $value >= 100} {
            error "$path: $key = $value lies outside 0 to 100 %"
        }
    }
    return [dict filter $found script {key value} {expr {$key in $required}}]
}

# Thresholds of one corner, checked against the corner's own supply and temperature.
proc wuxcor::liberty::corner_header {corner} {
    set path [wuxcor::kit::header_file $corner]
    set header [read_header $path]
    set expected [wuxcor::kit::corner $corner]
    if {abs([dict get $header nom_voltage] - [dict get $expected vdd]) > 1e-6
        || abs([dict get $header nom_temperature] - [dict get $expected temp]) > 1e-6} {
        error "$path: header is for [dict get $header nom_voltage] V and [dict get $header nom_temperature] C,\
               not corner $corner ([dict get $expected vdd] V, [dict get $expected temp] C)"
    }
    dict set header path $path
    return $header
}

# A written library must be of the corner that a command runs at: its nom_voltage and
# nom_temperature against the corner's.
proc wuxcor::liberty::check_corner {library corner path} {
    set expected [wuxcor::kit::corner $corner]
    set attributes [dict get $library attributes]
    foreach {key value unit} [list nom_voltage [dict get $expected vdd] V nom_temperature [dict get $expected temp] C] {
        if {![dict exists $attributes $key] || ![string is double -strict [dict get $attributes $key]]} {
            error "$path: no number for $key in the library group"
        }
        if {abs([dict get $attributes $key] - $value) > 1e-6} {
            error "$path: $key [dict get $attributes $key] $unit is not corner $corner's $value $unit"
        }
    }
}

# ------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------

# Parse Liberty text into nested groups: {type NAME args LIST attributes DICT groups LIST}.
proc wuxcor::liberty::parse {text {source text}} {
    set text [string map [list "\\\n" " " "\\\r\n" " "] $text]
    regsub -all {/\*.*?\*/} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z_0-9.+\-!&|^*']+|[(){}:;,]} $text]
    set position 0
    set top [parse_group $tokens position $source]
    if {$position != [llength $tokens]} {
        error "$source: text after the library group"
    }
    return $top
}

proc wuxcor::liberty::parse_group {tokens positionName source} {
    upvar 1 $positionName position
    set type [lindex $tokens $position]
    set args [parse_args $tokens position $source]
    if {[lindex $tokens $position] ne "\{"} {
        error "$source: group $type has no body"
    }
    incr position
    set group [dict create type $type args $args attributes {} groups {}]
    while {1} {
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            incr position
            return $group
        }
        if {$token eq ""} {
            error "$source: group $type is not closed"
        }
        set next [lindex $tokens $position+1]
        if {$next eq ":"} {
            set value [lindex $tokens $position+2]
            if {[lindex $tokens $position+3] ne ";"} {
                error "$source: attribute $token in group $type has no ';'"
            }
            dict set group attributes $token [string trim $value \"]
            incr position 4
        } elseif {$next eq "("} {
            set save $position
            set args [parse_args $tokens position $source]
            if {[lindex $tokens $position] eq "\{"} {
                set position $save
                dict lappend group groups [parse_group $tokens position $source]
            } else {
                dict set group attributes $token $args
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
            }
        } else {
            error "$source: unexpected '$token' in group $type"
        }
    }
}

proc wuxcor::liberty::parse_args {tokens positionName source} {
    upvar 1 $positionName position
    incr position
    if {[lindex $tokens $position] ne "("} {
        error "$source: '[lindex $tokens $position-1]' has no argument list"
    }
    incr position
    set args {}
    while {[set token [lindex $tokens $position]] ne ")"} {
        if {$token eq ""} {
            error "$source: argument list not closed"
        }
        if {$token ne ","} {
            lappend args [string trim $token \"]
        }
        incr position
    }
    incr position
    return $args
}

proc wuxcor::liberty::read {path} {
    if {![file readable $path]} {
        error "Liberty file not found: $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc wuxcor::liberty::subgroups {group type {name *}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && [string match $name [lindex [dict get $child args] 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc wuxcor::liberty::numbers {text} {
    set found {}
    foreach word [split [join $text ,] ", "] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            error "not a number in a Liberty table: '$word'"
        }
        lappend found $word
    }
    return $found
}

# A table group as {index_1 LIST index_2 LIST rows LIST}, with indices from its template.
proc wuxcor::liberty::table {library group} {
    set template [lindex [dict get $group args] 0]
    set indices {}
    foreach kind {lu_table_template power_lut_template} {
        foreach found [subgroups $library $kind $template] {
            set indices [dict get $found attributes]
        }
    }
    set attributes [dict merge $indices [dict get $group attributes]]
    foreach key {index_1 index_2 values} {
        if {![dict exists $attributes $key]} {
            error "table [dict get $group type] ($template) has no $key"
        }
    }
    set index1 [numbers [dict get $attributes index_1]]
    set index2 [numbers [dict get $attributes index_2]]
    set rows {}
    foreach row [dict get $attributes values] {
        lappend rows [numbers $row]
    }
    return [dict create index_1 $index1 index_2 $index2 rows $rows]
}

# ------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------

proc wuxcor::liberty::number {value} {
    return [format %.6g $value]
}

proc wuxcor::liberty::row_text {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc wuxcor::liberty::table_values {indent rows} {
    set pad [string repeat " " $indent]
    set body [lmap row $rows {row_text $row}]
    return "${pad}values ( [join $body ", \\\n$pad         "] );"
}

proc wuxcor::liberty::table_text {indent kind template rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind (\"$template\") \{"]
    lappend lines [table_values [expr {$indent + 4}] $rows]
    lappend lines "$pad\}"
    return [join $lines \n]
}

# library: name, corner, header, command, cells (each with its slews in ns and loads in pF),
# and optionally notes, lines for the header comment
proc wuxcor::liberty::write {path library} {
    set header [dict get $library header]
    set corner [dict get $library corner]

    set out {}
    lappend out "/* Generated by wuxcor with ngspice from the kit's transistor netlists; not edited by hand."
    lappend out "   Command: [dict get $library command]"
    lappend out "   Thresholds and slew derate read from [file tail [dict get $header path]]."
    if {[dict exists $library notes]} {
        foreach line [dict get $library notes] {
            lappend out "   $line"
        }
    }
    lset out end "[lindex $out end] */"
    lappend out "library (\"[dict get $library name]\") \{"
    lappend out "    technology (\"cmos\");"
    lappend out "    delay_model : \"table_lookup\";"
    lappend out "    time_unit : \"1ns\";"
    lappend out "    voltage_unit : \"1V\";"
    lappend out "    current_unit : \"1mA\";"
    lappend out "    leakage_power_unit : \"1nW\";"
    lappend out "    pulling_resistance_unit : \"1kohm\";"
    lappend out "    capacitive_load_unit (1, \"pf\");"
    lappend out "    nom_process : 1;"
    lappend out "    nom_voltage : [number [dict get $corner vdd]];"
    lappend out "    nom_temperature : [number [dict get $corner temp]];"
    foreach key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        lappend out "    $key : [number [dict get $header $key]];"
    }
    lappend out "    default_operating_conditions : \"[dict get $corner name]\";"
    lappend out "    operating_conditions (\"[dict get $corner name]\") \{"
    lappend out "        process : 1;"
    lappend out "        voltage : [number [dict get $corner vdd]];"
    lappend out "        temperature : [number [dict get $corner temp]];"
    lappend out "    \}"
    set mapped {}
    foreach cell [dict get $library cells] {
        foreach {supply type} [dict get $cell supplies] {
            if {$supply in $mapped} {
                continue
            }
            lappend mapped $supply
            set volts [expr {$type in {primary_power nwell} ? [dict get $corner vdd] : 0}]
            lappend out "    voltage_map (\"$supply\", [number $volts]);"
        }
    }

    # One template pair per distinct grid, named by its shape. A sampled grid is named by
    # the whole grid's shape as well, because samples of different grids share one shape.
    set templates [dict create]
    set constraints [dict create]
    foreach cell [dict get $library cells] {
        set grid [list [dict get $cell slews] [dict get $cell loads]]
        if {![dict exists $templates $grid]} {
            lassign $grid slews loads
            set shape "[llength $slews]x[llength $loads]"
            if {[dict exists $cell sampled_from]} {
                append shape _of_[dict get $cell sampled_from]
            }
            if {$shape in [dict values $templates]} {
                error "two grids of shape $shape; template names would clash"
            }
            dict set templates $grid $shape
            lappend out {*}[template_text lu_table_template delay_$shape \
                                input_net_transition total_output_net_capacitance $slews $loads]
            lappend out {*}[template_text power_lut_template energy_$shape \
                                input_transition_time total_output_net_capacitance $slews $loads]
        }
        if {[dict exists $cell constraint_slews]} {
            set slews [dict get $cell constraint_slews]
            if {![dict exists $constraints $slews]} {
                set shape "[llength $slews]x[llength $slews]"
                if {$shape in [dict values $constraints]} {
                    error "two constraint grids of shape $shape; template names would clash"
                }
                dict set constraints $slews $shape
                lappend out {*}[template_text lu_table_template constraint_$shape \
                                    related_pin_transition constrained_pin_transition $slews $slews]
            }
        }
    }

    # noise immunity tables over input_noise_width, in a timing group as the Liberty
    # Reference Manual places the noise immunity groups; one template per width list
    set noise [dict create]
    foreach cell [dict get $library cells] {
        dict for {pin data} [dict get $cell pins] {
            if {![dict exists $data constraints]} {
                continue
            }
            foreach group [dict get $data constraints] {
                if {![dict exists $group noise]} {
                    continue
                }
                foreach {kind table} [dict get $group noise] {
                    set widths [lindex $table 0]
                    if {![dict exists $noise [list $widths]]} {
                        set name noise_widths_[expr {[dict size $noise] + 1}]
                        dict set noise [list $widths] $name
                        lappend out "    noise_lut_template (\"$name\") \{" \
                            "        variable_1 : input_noise_width;" \
                            "        index_1 ([row_text $widths]);" \
                            "    \}"
                    }
                }
            }
        }
    }

    # driver waveforms of cells whose inputs are not straight ramps, one pair per cell
    set waveforms [dict create]
    foreach cell [dict get $library cells] {
        if {![dict exists $cell shapes]} {
            continue
        }
        set slews [list [lindex [dict get $cell slews] 0] [lindex [dict get $cell slews] end]]
        foreach edge {rise fall} {
            set shape [dict get $cell shapes $edge]
            set levels [lmap {time level} $shape {set level}]
            set template driver_waveform_2x[llength $levels]
            if {![dict exists $waveforms $template]} {
                dict set waveforms $template $levels
                lappend out {*}[template_text lu_table_template $template \
                                    input_net_transition normalized_voltage $slews $levels]
            } elseif {[dict get $waveforms $template] ne $levels} {
                error "two driver waveforms of [llength $levels] levels differ in their levels"
            }
            set name "[dict get $cell name]_$edge"
            lappend out "    normalized_driver_waveform (\"$template\") \{" \
                "        driver_waveform_name : \"$name\";" \
                "        index_1 ([row_text $slews]);" \
                "        index_2 ([row_text $levels]);" \
                [table_values 8 [wuxcor::waveform::liberty_rows $shape $edge $header $slews]] \
                "    \}"
        }
    }

    foreach cell [dict get $library cells] {
        set shape [dict get $templates [list [dict get $cell slews] [dict get $cell loads]]]
        set names [dict create delay delay_$shape energy energy_$shape]
        if {[dict exists $cell constraint_slews]} {
            dict set names constraint constraint_[dict get $constraints [dict get $cell constraint_slews]]
        }
        dict set names noise $noise
        lappend out [cell_text $cell $names [lindex [dict get $cell slews] end] [lindex [dict get $cell loads] end]]
    }
    lappend out "\}"

    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [join $out \n]
    close $channel
    file rename -force $path.new $path
}

proc wuxcor::liberty::template_text {group name first second index1 index2} {
    return [list \
        "    $group (\"$name\") \{" \
        "        variable_1 : $first;" \
        "        variable_2 : $second;" \
        "        index_1 ([row_text $index1]);" \
        "        index_2 ([row_text $index2]);" \
        "    \}"]
}

proc wuxcor::liberty::supply_of {cell type} {
    foreach {supply kind} [dict get $cell supplies] {
        if {$kind eq $type} {
            return $supply
        }
    }
    error "cell [dict get $cell name] has no $type supply"
}

# templates: delay, energy and, for flip-flops, constraint template names
proc wuxcor::liberty::cell_text {cell templates max_slew max_load} {
    set power [supply_of $cell primary_power]
    set ground [supply_of $cell primary_ground]
    set out {}
    lappend out "    cell (\"[dict get $cell name]\") \{"
    if {[dict exists $cell area] && [dict get $cell area] ne ""} {
        lappend out "        area : [number [dict get $cell area]];"
    }
    lappend out "        cell_leakage_power : [number [dict get $cell cell_leakage_power]];"
    foreach state [dict get $cell leakage] {
        lappend out "        leakage_power () \{"
        lappend out "            when : \"[dict get $state when]\";"
        lappend out "            value : [number [dict get $state value]];"
        lappend out "        \}"
    }
    foreach {supply type} [dict get $cell supplies] {
        lappend out "        pg_pin (\"$supply\") \{"
        lappend out "            pg_type : \"$type\";"
        lappend out "            voltage_name : \"$supply\";"
        lappend out "        \}"
    }
    if {[dict exists $cell ff]} {
        lappend out "        ff (\"IQ\", \"IQ_N\") \{"
        lappend out "            clocked_on : \"[dict get $cell ff clocked_on]\";"
        lappend out "            next_state : \"[dict get $cell ff next_state]\";"
        lappend out "        \}"
    }
    dict for {pin data} [dict get $cell pins] {
        lappend out "        pin (\"$pin\") \{"
        lappend out "            direction : \"[dict get $data direction]\";"
        lappend out "            related_power_pin : \"$power\";"
        lappend out "            related_ground_pin : \"$ground\";"
        if {[dict get $data direction] eq "input"} {
            if {[dict exists $data clock]} {
                lappend out "            clock : true;"
            }
            if {[dict exists $cell shapes]} {
                lappend out "            driver_waveform_rise : \"[dict get $cell name]_rise\";"
                lappend out "            driver_waveform_fall : \"[dict get $cell name]_fall\";"
            }
            lappend out "            capacitance : [number [dict get $data capacitance]];"
            lappend out "            rise_capacitance : [number [dict get $data rise_capacitance]];"
            lappend out "            fall_capacitance : [number [dict get $data fall_capacitance]];"
            lappend out "            max_transition : [number $max_slew];"
            if {[dict exists $data constraints]} {
                foreach group [dict get $data constraints] {
                    lappend out "            timing () \{"
                    lappend out "                related_pin : \"[dict get $group pin]\";"
                    lappend out "                timing_type : \"[dict get $group type]\";"
                    foreach kind {rise_constraint fall_constraint} {
                        lappend out [table_text 16 $kind [dict get $templates constraint] [dict get $group $kind]]
                    }
                    if {[dict exists $group noise]} {
                        foreach {kind table} [dict get $group noise] {
                            lassign $table widths heights
                            lappend out "                $kind (\"[dict get $templates noise [list $widths]]\") \{" \
                                "                    index_1 ([row_text $widths]);" \
                                [table_values 20 [list $heights]] \
                                "                \}"
                        }
                    }
                    lappend out "            \}"
                }
            }
            if {[dict exists $data rise_energy]} {
                lappend out "            internal_power () \{"
                foreach kind {rise_power fall_power} edge {rise fall} {
                    lappend out [table_text 16 $kind scalar [list [list [dict get $data ${edge}_energy]]]]
                }
                lappend out "            \}"
            }
        } else {
            lappend out "            function : \"[dict get $data function]\";"
            lappend out "            max_capacitance : [number $max_load];"
            foreach arc [dict get $cell arcs] {
                if {[dict get $arc output] eq $pin} {
                    lappend out [arc_text $arc [dict get $templates delay] [dict get $templates energy]]
                }
            }
        }
        lappend out "        \}"
    }
    lappend out "    \}"
    return [join $out \n]
}

proc wuxcor::liberty::arc_text {arc delay_template energy_template} {
    set type combinational
    if {[dict exists $arc type]} {
        set type [dict get $arc type]
    }
    set out {}
    lappend out "            timing () \{"
    lappend out "                related_pin : \"[dict get $arc pin]\";"
    lappend out "                timing_sense : \"[dict get $arc sense]\";"
    lappend out "                timing_type : \"$type\";"
    if {[dict get $arc when] ne ""} {
        lappend out "                when : \"[dict get $arc when]\";"
        lappend out "                sdf_cond : \"[dict get $arc sdf_cond]\";"
    }
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        lappend out [table_text 16 $kind $delay_template [dict get $arc $kind]]
    }
    lappend out "            \}"
    lappend out "            internal_power () \{"
    lappend out "                related_pin : \"[dict get $arc pin]\";"
    if {[dict get $arc when] ne ""} {
        lappend out "                when : \"[dict get $arc when]\";"
    }
    foreach kind {rise_power fall_power} {
        lappend out [table_text 16 $kind $energy_template [dict get $arc $kind]]
    }
    lappend out "            \}"
    return [join $out \n]
}
