# ------------------------------------------------------------------------
# fit.tcl   Miller-factor fit over the training routes
# ------------------------------------------------------------------------

namespace eval wuxcor::fit {
    # Columns of a fit table, one row per route, victim edge and mode
    variable columns {route length spacing edge mode alpha matched}

    # Factors kept in a table: the charge-based alpha and the delay-matched k
    variable kinds {alpha matched}
}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

proc wuxcor::fit::command {words} {
    set options [wuxcor::options $words {
        {net din0[3]} {corner tt}
        {routes  training text "route grid fitted: training (the committed table's), unseen or all"}
        {length  ""       text "length in um of a one-route table (50 to 800); alone, spacing 0.21"}
        {spacing ""       text "spacing in um of a one-route table (0.14 to 0.56); alone, length 600"}
        {matched 1        bool "0 or 1; 1 also fits the delay-matched factor from the grounded runs"}
        {out     ""       text "fit table to write; '' writes <work>/lib/fit/<net>_<corner>.txt"}
        {report ""} {work build/wuxcor} {route_dir build/routes} {stages build/stages}
        {path build/bench} {stage ""} {models ""} {jobs 0}
    } given]
    set corner [dict get $options corner]
    wuxcor::kit::corner $corner
    wuxcor::bench::check_pins $wuxcor::bench::default_macro [list [dict get $options net]]
    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join [dict get $options work] lib fit [wuxcor::delay::net_folder [dict get $options net]]_$corner.txt]
    }
    if {"length" in $given || "spacing" in $given} {
        if {"routes" in $given && [dict get $options routes] ne ""} {
            error "give either -routes or -length and -spacing, not both"
        }
        dict set options routes ""
    }

    # routes not drawn yet are drawn first
    set missing {}
    foreach route [wuxcor::route::routes_of $options] {
        lassign $route name length spacing
        if {![file readable [file join [dict get $options route_dir] $corner $name route.sp]]} {
            lappend missing $length $spacing
        }
    }
    foreach {length spacing} $missing {
        wuxcor::route::run [dict create victim [dict get $options net] layer met2 \
            aggressor sky130_fd_sc_hd__clkbuf_8 length $length spacing $spacing routes "" corner $corner \
            macro $wuxcor::bench::default_macro work [dict get $options work] out [dict get $options route_dir] \
            path [dict get $options path] stages [dict get $options stages] liberty "" jobs [dict get $options jobs]]
    }

    set delay_options [dict create net [dict get $options net] mode $wuxcor::delay::modes \
        length [dict get $options length] spacing [dict get $options spacing] routes [dict get $options routes] \
        corner $corner macro $wuxcor::bench::default_macro aggressor sky130_fd_sc_hd__clkbuf_8 \
        work [dict get $options work] route_dir [dict get $options route_dir] stages [dict get $options stages] \
        path [dict get $options path] stage [dict get $options stage] models [dict get $options models] \
        ordering count sessions route matched [dict get $options matched] sweep none report "" \
        jobs [dict get $options jobs]]
    set result [wuxcor::delay::run $delay_options]
    set rows [rows_of $result]
    set command "bin/wuxcor fit [join $words]"
    write $out $rows "wuxcor fit at $corner"
    puts "wrote $out ([llength $rows] rows)"

    set lines [report_lines $rows $command]
    foreach line $lines {
        puts $line
    }
    if {[dict get $options report] ne ""} {
        wuxcor::characterize::write_report [dict get $options report] $lines
    }
    return $rows
}

# The committed table, which correlate reads unless told otherwise.
proc wuxcor::fit::committed_file {net corner} {
    return [wuxcor::path lib fit [wuxcor::delay::net_folder $net]_$corner.txt]
}

# Rows of a fit table from a delay result; a factor not measured is written as '-'.
proc wuxcor::fit::rows_of {result} {
    set rows {}
    foreach row [dict get $result rows] {
        foreach mode [dict get $result modes] {
            set matched -
            if {[dict exists $row matched $mode]} {
                lassign [dict get $row matched $mode] status value
                set matched [expr {$status eq "ok" ? $value : "failed"}]
            }
            lappend rows [dict create route [dict get $row route] length [dict get $row length] \
                spacing [dict get $row spacing] edge [dict get $row edge] mode $mode \
                alpha [dict get $row alphas $mode] matched $matched]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------

proc wuxcor::fit::number_text {value} {
    if {[string is double -strict $value]} {
        return [format %.4f $value]
    }
    return $value
}

proc wuxcor::fit::write {path rows generator} {
    variable columns
    set lines [list "# Miller factors of the coupled stage, one row per route, victim edge and mode." \
        "# Written by $generator." \
        [format "# %-12s %7s %8s %-5s %-9s %9s %9s" {*}$columns]]
    foreach row $rows {
        lappend lines [format "  %-12s %7s %8s %-5s %-9s %9s %9s" [dict get $row route] [dict get $row length] \
            [dict get $row spacing] [dict get $row edge] [dict get $row mode] \
            [number_text [dict get $row alpha]] [number_text [dict get $row matched]]]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc wuxcor::fit::read {path} {
    variable columns
    if {![file readable $path]} {
        error "fit table not found: $path (run wuxcor fit first)"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns]} {
            error "$path:$number: garbled fit line: $line"
        }
        set row [dict create]
        foreach column $columns word $words {
            dict set row $column $word
        }
        foreach column {length spacing alpha} {
            if {![string is double -strict [dict get $row $column]]} {
                error "$path:$number: $column is not a number: $line"
            }
        }
        if {[dict get $row edge] ni {rise fall} || [dict get $row mode] ni $wuxcor::delay::modes} {
            error "$path:$number: unknown edge or mode: $line"
        }
        if {![string is double -strict [dict get $row matched]] && [dict get $row matched] ni {- failed}} {
            error "$path:$number: matched is neither a number nor '-' or 'failed': $line"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path: no fit rows"
    }
    return $rows
}

# ------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------

# One factor over the training grid of one mode and edge: {lengths spacings values}, the
# values as rows by length. Every grid point must be in the table exactly once.
proc wuxcor::fit::surface {rows mode edge {kind alpha}} {
    set grid [dict get $wuxcor::route::grids training]
    set lengths [lsort -real [dict get $grid lengths]]
    set spacings [lsort -real [dict get $grid spacings]]
    set found [dict create]
    foreach row $rows {
        if {[dict get $row mode] ne $mode || [dict get $row edge] ne $edge} {
            continue
        }
        set key [list [expr {double([dict get $row length])}] [expr {double([dict get $row spacing])}]]
        if {[dict exists $found $key]} {
            error "fit table holds $mode $edge at [dict get $row route] twice"
        }
        dict set found $key [dict get $row $kind]
    }
    set values {}
    foreach length $lengths {
        set line {}
        foreach spacing $spacings {
            set key [list [expr {double($length)}] [expr {double($spacing)}]]
            if {![dict exists $found $key]} {
                error "fit table has no $mode $edge factor at [wuxcor::route::route_name $length $spacing]"
            }
            set value [dict get $found $key]
            if {![string is double -strict $value]} {
                error "fit table has no $kind number for $mode $edge at [wuxcor::route::route_name $length $spacing] ('$value')"
            }
            lappend line $value
        }
        lappend values $line
    }
    return [list $lengths $spacings $values]
}

# Bilinear in (ln L, ln S) inside the grid; a point outside it is refused.
proc wuxcor::fit::at {surface length spacing} {
    lassign $surface lengths spacings values
    foreach {name value axis unit} [list length $length $lengths um spacing $spacing $spacings um] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive number in $unit, got '$value'"
        }
        if {$value < [lindex $axis 0] - 1e-9 || $value > [lindex $axis end] + 1e-9} {
            error "$name $value $unit is outside the fit's range [lindex $axis 0] to [lindex $axis end] $unit"
        }
    }
    return [wuxcor::table::lookup [lmap value $lengths {expr {log($value)}}] \
                [lmap value $spacings {expr {log($value)}}] $values [expr {log($length)}] [expr {log($spacing)}]]
}

proc wuxcor::fit::factor {rows mode edge length spacing {kind alpha}} {
    return [at [surface $rows $mode $edge $kind] $length $spacing]
}

# Each interior training point predicted from its two neighbours along an axis where it is
# interior, as {route edge mode axis predicted measured} rows.
proc wuxcor::fit::leave_one_out {rows {kind alpha}} {
    set found {}
    foreach edge {rise fall} {
        foreach mode $wuxcor::delay::modes {
            lassign [surface $rows $mode $edge $kind] lengths spacings values
            for {set i 0} {$i < [llength $lengths]} {incr i} {
                for {set j 0} {$j < [llength $spacings]} {incr j} {
                    set measured [lindex $values $i $j]
                    set route [wuxcor::route::route_name [lindex $lengths $i] [lindex $spacings $j]]
                    if {$i > 0 && $i < [llength $lengths] - 1} {
                        set predicted [between [lindex $lengths $i-1] [lindex $lengths $i] [lindex $lengths $i+1] \
                                           [lindex $values $i-1 $j] [lindex $values $i+1 $j]]
                        lappend found [list $route $edge $mode length $predicted $measured]
                    }
                    if {$j > 0 && $j < [llength $spacings] - 1} {
                        set predicted [between [lindex $spacings $j-1] [lindex $spacings $j] [lindex $spacings $j+1] \
                                           [lindex $values $i $j-1] [lindex $values $i $j+1]]
                        lappend found [list $route $edge $mode spacing $predicted $measured]
                    }
                }
            }
        }
    }
    return $found
}

# Linear in the logarithm between two neighbours.
proc wuxcor::fit::between {low middle high low_value high_value} {
    set share [expr {log($middle / double($low)) / log($high / double($low))}]
    return [expr {$low_value + $share * ($high_value - $low_value)}]
}

# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

# Largest leave-one-out error of one mode and edge, as {error where count mean}.
proc wuxcor::fit::worst_error {points mode edge} {
    set worst ""
    set sum 0.0
    set count 0
    foreach point $points {
        lassign $point route point_edge point_mode axis predicted measured
        if {$point_mode ne $mode || $point_edge ne $edge} {
            continue
        }
        set error [expr {$predicted - $measured}]
        set sum [expr {$sum + abs($error)}]
        incr count
        if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
            set worst [list $error "$route along $axis"]
        }
    }
    if {!$count} {
        error "no leave-one-out point for $mode $edge"
    }
    return [list {*}$worst $count [expr {$sum / $count}]]
}

proc wuxcor::fit::report_lines {rows command} {
    set lines [list "Miller-factor fit: leave-one-out over the interior training routes" "" "Command: $command" \
        "Each interior point is predicted from its two neighbours along the axis where it is interior," \
        "linear in the logarithm of that axis, as the bilinear fit in (ln L, ln S) would predict it." ""]
    foreach kind {alpha matched} title {"charge-based factor alpha" "delay-matched factor k"} {
        if {[catch {leave_one_out $rows $kind} points]} {
            lappend lines "No leave-one-out pass on the $title: $points" ""
            continue
        }
        lappend lines "Leave-one-out error of the $title:" ""
        lappend lines [format "%-8s %-5s %6s %10s %10s  %s" Mode Edge Points Worst "Mean abs" "Worst at"]
        foreach mode $wuxcor::delay::modes {
            foreach edge {rise fall} {
                lassign [worst_error $points $mode $edge] error where count mean
                lappend lines [format "%-8s %-5s %6d %10.4f %10.4f  %s" $mode $edge $count $error $mean $where]
            }
        }
        lappend lines ""
    }
    return $lines
}
