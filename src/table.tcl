# ------------------------------------------------------------------------
# table.tcl   index grids and table interpolation
# ------------------------------------------------------------------------

namespace eval wuxcor::table {}

# Geometric grid from first to last, both included.
proc wuxcor::table::geometric {first last count} {
    if {$count < 2 || $first <= 0 || $last <= $first} {
        error "a geometric grid needs 0 < first < last and two or more points (got $first, $last, $count)"
    }
    set ratio [expr {pow(double($last) / $first, 1.0 / ($count - 1))}]
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {$i == $count - 1 ? double($last) : $first * pow($ratio, $i)}]
    }
    return $points
}

# Interval of index that holds x; the end intervals extend outwards.
proc wuxcor::table::interval {index x} {
    set last [expr {[llength $index] - 2}]
    if {$last < 0} {
        error "an index needs two or more points"
    }
    for {set i 0} {$i < $last} {incr i} {
        if {$x < [lindex $index $i+1]} {
            break
        }
    }
    return $i
}

# Bilinear in the index values, as OpenSTA reads a table_lookup model.
proc wuxcor::table::lookup {index1 index2 rows x y} {
    if {[llength $rows] != [llength $index1]} {
        error "table has [llength $rows] rows for [llength $index1] index_1 points"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            error "table row has [llength $row] values for [llength $index2] index_2 points"
        }
    }
    set i [interval $index1 $x]
    set j [interval $index2 $y]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 $i+1]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01
                  + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# Geometric middle of every interval of an index.
proc wuxcor::table::middles {index} {
    set found {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend found [expr {sqrt($low * $high)}]
    }
    return $found
}

# Points added so that no interval of index is wider than step; each wide interval is split evenly.
proc wuxcor::table::refine {index step} {
    if {$step <= 0} {
        error "a refining step must be positive (got $step)"
    }
    set found [lrange $index 0 0]
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {$high <= $low} {
            error "an index must rise (got $low then $high)"
        }
        set parts [expr {int(ceil(($high - $low) / double($step) - 1e-9))}]
        for {set k 1} {$k < $parts} {incr k} {
            lappend found [expr {$low + ($high - $low) * $k / double($parts)}]
        }
        lappend found $high
    }
    return $found
}
