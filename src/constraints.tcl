# ------------------------------------------------------------------------
# constraints.tcl   setup and hold tables against fresh searches between grid points
# ------------------------------------------------------------------------

namespace eval wuxcor::characterize {
    # A table read between grid points must be within 5 % of the fresh search's value or
    # 2 ps, whichever is larger (the specification's CI paragraph, worst error over points
    # that the fit never saw)
    variable constraint_bound {pct 5 ps 2}

    # The Liberty names of the checks and the axes of their tables: index_1 is the clock
    # (related pin) transition, index_2 the data (constrained pin) transition
    variable constraint_types {setup setup_rising hold hold_rising}
    variable constraint_axes {related_pin_transition constrained_pin_transition}

    # Searches of one check session: a table's points run in sessions of this many
    variable session_searches 9
}

# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

# The setup and hold tables of a cell: {{kind edge} {index_1 LIST index_2 LIST rows LIST
# pin DATA related CLOCK}} for setup and hold, rise and fall, values in ns.
proc wuxcor::characterize::constraint_tables {library path cell} {
    variable constraint_types
    variable constraint_axes
    set cells [wuxcor::liberty::subgroups $library cell $cell]
    if {[llength $cells] != 1} {
        error "$path: no cell $cell"
    }
    set found [dict create]
    dict for {kind type} $constraint_types {
        set groups {}
        foreach pin [wuxcor::liberty::subgroups [lindex $cells 0] pin] {
            foreach timing [wuxcor::liberty::subgroups $pin timing] {
                set attributes [dict get $timing attributes]
                if {[dict exists $attributes timing_type] && [dict get $attributes timing_type] eq $type} {
                    lappend groups [list [lindex [dict get $pin args] 0] $timing]
                }
            }
        }
        if {[llength $groups] != 1} {
            error "$path: $cell has [llength $groups] $type timing groups, one expected"
        }
        lassign [lindex $groups 0] pin timing
        if {![dict exists $timing attributes related_pin]} {
            error "$path: the $type group of $cell has no related_pin"
        }
        foreach edge {rise fall} {
            set tables [wuxcor::liberty::subgroups $timing ${edge}_constraint]
            if {[llength $tables] != 1} {
                error "$path: the $type group of $cell has [llength $tables] ${edge}_constraint tables, one expected"
            }
            set group [lindex $tables 0]
            set template [lindex [dict get $group args] 0]
            set templates [wuxcor::liberty::subgroups $library lu_table_template $template]
            if {[llength $templates] != 1} {
                error "$path: no lu_table_template $template for the ${edge}_constraint of $cell"
            }
            set variables {}
            foreach key {variable_1 variable_2} {
                set attributes [dict get [lindex $templates 0] attributes]
                lappend variables [expr {[dict exists $attributes $key] ? [dict get $attributes $key] : ""}]
            }
            if {$variables ne $constraint_axes} {
                error "$path: template $template has variables {$variables}, not {$constraint_axes}"
            }
            if {[catch {wuxcor::liberty::table $library $group} table]} {
                error "$path: the $type ${edge}_constraint of $cell: $table"
            }
            if {[catch {check_constraint_table $table} message]} {
                error "$path: the $type ${edge}_constraint of $cell: $message"
            }
            dict set found [list $kind $edge] [dict merge $table \
                [dict create pin $pin related [dict get $timing attributes related_pin]]]
        }
    }
    return $found
}

# Cells of a library with a setup_rising timing group, in library order.
proc wuxcor::characterize::constrained_cells {library path} {
    set found {}
    foreach cell [wuxcor::liberty::subgroups $library cell] {
        set types {}
        foreach pin [wuxcor::liberty::subgroups $cell pin] {
            foreach timing [wuxcor::liberty::subgroups $pin timing] {
                if {[dict exists $timing attributes timing_type]} {
                    lappend types [dict get $timing attributes timing_type]
                }
            }
        }
        if {"setup_rising" in $types} {
            lappend found [lindex [dict get $cell args] 0]
        }
    }
    if {![llength $found]} {
        error "$path: no cell has a setup_rising group"
    }
    return $found
}

# A table whose indices rise from above zero and whose rows match them.
proc wuxcor::characterize::check_constraint_table {table} {
    foreach key {index_1 index_2} {
        set index [dict get $table $key]
        if {[llength $index] < 2} {
            error "$key has [llength $index] points, two or more expected"
        }
        set last 0
        foreach value $index {
            if {$value <= $last} {
                error "$key must rise from above zero: {$index}"
            }
            set last $value
        }
    }
    set rows [dict get $table rows]
    if {[llength $rows] != [llength [dict get $table index_1]]} {
        error "[llength $rows] rows for [llength [dict get $table index_1]] index_1 points"
    }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $table index_2]]} {
            error "a row of [llength $row] values for [llength [dict get $table index_2]] index_2 points"
        }
    }
}

# Points {clock data} in ns at which a table is checked, each at the geometric middle of
# an interval of both axes. ends: the last clock interval with the first data interval, and
# the first clock interval with the last data interval; all: every interval of both.
proc wuxcor::characterize::constraint_points {index1 index2 which} {
    set clocks [wuxcor::table::middles $index1]
    set datas [wuxcor::table::middles $index2]
    switch -- $which {
        ends {
            set points [list [list [lindex $clocks end] [lindex $datas 0]]]
            set other [list [lindex $clocks 0] [lindex $datas end]]
            # an axis of one interval gives the same point twice
            if {$other ni $points} {
                lappend points $other
            }
            return $points
        }
        all {
            set points {}
            foreach clock $clocks {
                foreach data $datas {
                    lappend points [list $clock $data]
                }
            }
            return $points
        }
        default {
            error "points takes ends or all, not '$which'"
        }
    }
}

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

# One point's figures from the table's value and the search's, in ps: the error (table
# less ngspice), the bound and the error as a share of it. A table below ngspice is
# optimistic, for setup and hold alike: the check then passes data that the cell fails.
proc wuxcor::characterize::constraint_row {table ngspice} {
    variable constraint_bound
    foreach value [list $table $ngspice] {
        # Tcl takes nan and inf as doubles
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "'$value' is not a number"
        }
    }
    set bound [expr {max([dict get $constraint_bound pct] / 100.0 * abs($ngspice), [dict get $constraint_bound ps])}]
    set error [expr {double($table) - $ngspice}]
    return [dict create table [expr {double($table)}] ngspice [expr {double($ngspice)}] error $error bound $bound \
                share [expr {abs($error) / $bound}] optimistic [expr {$error < 0}]]
}

# Row with the largest share; ties keep the first.
proc wuxcor::characterize::worst_share {rows} {
    set found ""
    foreach row $rows {
        if {$found eq "" || [dict get $row share] > [dict get $found share]} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "no rows to take the worst of"
    }
    return $found
}

# ------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------

# The flop or stage description of a cell for its searches. netlist replaces the kit's
# (dfxtp_1) or the one under stages (a stage); models replaces the kit's corner models.
proc wuxcor::characterize::constraint_cell {cell corner stages netlist models folder} {
    if {[is_flop $cell]} {
        set data [flop_setup $cell $corner $folder]
        if {$netlist ne ""} {
            if {![file readable $netlist]} {
                error "netlist not found: $netlist"
            }
            dict set data netlist [file normalize $netlist]
        }
    } elseif {[string match *_stage $cell]} {
        if {$netlist eq ""} {
            set netlist [file join $stages $corner $cell.sp]
        }
        if {![file readable $netlist]} {
            error "stage netlist not found: $netlist"
        }
        # the ports come from the text that ngspice reads, includes followed (signoff hands
        # a bench a file that includes the stage netlist)
        set pattern [format {^\s*\.subckt\s+%s\s+([^=]*?)\s*(\S+=.*)?$} [regsub -all {\W} $cell {\\&}]]
        if {![regexp -line -nocase $pattern [wuxcor::spice::expanded_text $netlist] -> ports]} {
            error "$netlist: no subcircuit $cell"
        }
        set data [stage_setup $cell $netlist $corner $folder [regexp -all -inline {\S+} $ports]]
    } else {
        error "$cell is neither a kit flip-flop nor a pin stage"
    }
    if {$models ne ""} {
        if {![file readable $models]} {
            error "models file not found: $models"
        }
        dict set data models [file normalize $models]
    }
    return $data
}

# Setup and hold tables of cells in a Liberty file against fresh searches at the points
# that which names (see constraint_points). Each search starts from a bracket around the
# table's own value, on the grid of the library's full search, so it ends where a full
# search would. Returns one row per point, in cell, table and point order.
proc wuxcor::characterize::constraint_between {path cells corner which work stages netlist models {jobs 0}} {
    variable session_searches
    if {$netlist ne "" && [llength $cells] != 1} {
        error "-netlist names one cell's netlist, so give one cell, not [llength $cells]"
    }
    set library [wuxcor::liberty::read $path]
    wuxcor::liberty::check_corner $library $corner $path
    set header [wuxcor::liberty::corner_header $corner]
    set root [wuxcor::lock::step $work $corner constraints]

    # every input is read and checked before any run folder is emptied
    set plans {}
    foreach cell $cells {
        set tables [constraint_tables $library $path $cell]
        set data [constraint_cell $cell $corner $stages $netlist $models [file join $root $cell]]
        lassign [reference_point $cell] - load
        dict for {key table} $tables {
            lassign $key kind edge
            set points [constraint_points [dict get $table index_1] [dict get $table index_2] $which]
            # sessions of at most session_searches searches each, so that they run side by side
            for {set first 0} {$first < [llength $points]} {incr first $session_searches} {
                set part [lrange $points $first [expr {$first + $session_searches - 1}]]
                set searches {}
                set looked {}
                set k 0
                foreach point $part {
                    lassign $point clock slew
                    set value [wuxcor::table::lookup [dict get $table index_1] [dict get $table index_2] \
                                   [dict get $table rows] $clock $slew]
                    lappend looked $value
                    lappend searches [list p$k $kind $edge $clock $slew $load {} "" [format %.9g [expr {$value * 1e-9}]]]
                    incr k
                }
                set folder [file join $root $cell ${which}_${kind}_${edge}_[expr {$first / $session_searches}]]
                set deck [constraint_deck $data $header "$cell $kind, data $edge, between grid points" $searches 1]
                lappend plans [list $cell $kind $edge $part $looked $folder $deck]
            }
        }
    }
    set folders {}
    foreach plan $plans {
        lassign $plan cell kind edge points looked folder deck
        set names [concat {*}[lmap point $points {constraint_names p[lsearch -exact $points $point]}]]
        if {![wuxcor::ngspice::finished $folder $deck $names]} {
            lappend folders [wuxcor::ngspice::prepare $folder $deck]
        }
    }
    if {[llength $folders]} {
        wuxcor::ngspice::run_all $folders [file join $root $which.jobs] $jobs
    }

    set rows {}
    foreach plan $plans {
        lassign $plan cell kind edge points looked folder
        set k 0
        foreach point $points value $looked {
            lassign [constraint_result $folder p$k] found
            lassign $point clock slew
            lappend rows [dict merge [constraint_row [expr {$value * 1e3}] [expr {$found * 1e12}]] \
                              [dict create cell $cell kind $kind edge $edge clock $clock data $slew]]
            incr k
        }
    }
    return $rows
}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

proc wuxcor::characterize::constraints_command {words} {
    variable constraint_bound
    set options [wuxcor::options $words {
        {cells   {} text "flip-flop or stage cells of the library whose setup and hold tables are checked; '' takes every cell with a setup_rising group"}
        {lib     "" text "Liberty file that holds the tables"}
        {points  ends text "ends: the last interval of each axis against the first of the other; all: every interval"}
        {netlist "" text "SPICE netlist of the one cell, in place of the kit's (dfxtp_1) or the one under -stages (a stage)"}
        {corner tt} {stages build/stages} {models ""} {work build/wuxcor} {jobs 0} {report ""}
    }]
    if {[dict get $options lib] eq ""} {
        error "give -lib"
    }
    set cells [lmap cell [dict get $options cells] {
        expr {[string match *_stage $cell] ? $cell : [wuxcor::kit::cell_name $cell]}
    }]
    if {![llength $cells]} {
        set cells [constrained_cells [wuxcor::liberty::read [dict get $options lib]] [dict get $options lib]]
    }
    set rows [constraint_between [dict get $options lib] $cells [dict get $options corner] [dict get $options points] \
                  [dict get $options work] [dict get $options stages] [dict get $options netlist] \
                  [dict get $options models] [dict get $options jobs]]
    set lines [constraint_lines $rows [dict get $options lib] [dict get $options corner] \
                   "bin/wuxcor between_constraints [wuxcor::immunity::shown $words]" [dict get $options points]]
    puts [join $lines \n]
    write_report [dict get $options report] $lines
    return $rows
}

# Report lines, ending with the figure: the worst error as a share of its bound.
proc wuxcor::characterize::constraint_lines {rows lib corner command which} {
    variable constraint_bound
    set chosen [dict get {ends "the middle of the last interval of each axis against the middle of the first interval of the other"
                          all "the middle of every interval of both axes"} $which]
    set lines [list "Setup and hold tables between grid points, $lib at $corner" "" \
        "Command: $command" \
        "Points: $chosen (geometric middles), each table read bilinearly as OpenSTA reads it," \
        "against a fresh bisection on the library's decks, started from a bracket around the table's value." \
        [format "Bound: %g %% of the ngspice value or %g ps, whichever is larger; share = |error| / bound." \
             [dict get $constraint_bound pct] [dict get $constraint_bound ps]] "" \
        "Each table's worst point, then every point past the bound:" "" \
        [format "%-50s %-6s %-5s %6s %9s %9s %10s %10s %9s %8s %6s" Cell Check Data Points "Clock ns" "Data ns" \
             "Table ps" "ngspice ps" "Error ps" "Bound ps" Share]]
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [list [dict get $row cell] [dict get $row kind] [dict get $row edge]] $row
    }
    set past [lmap row $rows {expr {[dict get $row share] > 1 ? $row : [continue]}}]
    foreach {title chosen} [list worst [dict values [dict map {key group} $groups {worst_share $group}]] past $past] {
        if {$title eq "past"} {
            lappend lines "" [expr {[llength $past] ? "Past the bound:" : "Past the bound: none"}]
        }
        foreach row $chosen {
            set key [list [dict get $row cell] [dict get $row kind] [dict get $row edge]]
            lappend lines [format "%-50s %-6s %-5s %6d %9.4g %9.4g %10.2f %10.2f %9.2f %8.2f %6.2f%s" \
                [dict get $row cell] [dict get $row kind] [dict get $row edge] [llength [dict get $groups $key]] \
                [dict get $row clock] [dict get $row data] [dict get $row table] [dict get $row ngspice] \
                [dict get $row error] [dict get $row bound] [dict get $row share] \
                [expr {[dict get $row share] > 1 ? ([dict get $row optimistic] ? "  miss, optimistic" : "  miss") : ""}]]
        }
    }
    set misses [llength $past]
    set worst [worst_share $rows]
    lappend lines "" [format "Worst: %.2f of the bound, %s %s data %s at clock %.4g ns, data %.4g ns (%+.2f ps)" \
        [dict get $worst share] [dict get $worst cell] [dict get $worst kind] [dict get $worst edge] \
        [dict get $worst clock] [dict get $worst data] [dict get $worst error]] \
        "Points past the bound: $misses of [llength $rows]" \
        [format "constraint_share = %.4f" [dict get $worst share]]
    return $lines
}
