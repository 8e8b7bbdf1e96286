# ---------------------------------------------------------------------------
# interp.tcl : bilinear table lookup and off-grid check points
# ---------------------------------------------------------------------------

namespace eval ::wearchar::interp {}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# Tcl takes Inf and NaN as doubles, so both are refused here by name.
proc ::wearchar::interp::number {argument what value} {
    if {![string is double -strict $value]
        || [string match -nocase *inf* $value]
        || [string match -nocase *nan* $value]} {
        ::wearchar::usage $argument "$what '$value' is not a number"
    }
    expr {double($value)}
}

# axis as doubles: at least two points, strictly increasing
proc ::wearchar::interp::axis {argument index} {
    if {[catch {llength $index} count]} {
        ::wearchar::usage $argument "not a list: '$index'"
    }
    if {$count < 2} {
        ::wearchar::usage $argument "needs at least 2 points, has $count"
    }
    set points {}
    set position 0
    foreach value $index {
        incr position
        set point [number $argument "point $position" $value]
        if {$position > 1 && $point <= [lindex $points end]} {
            ::wearchar::usage $argument "not strictly increasing at point $position ($value after [lindex $index [expr {$position - 2}]])"
        }
        lappend points $point
    }
    return $points
}

# Values as a list of rows (Liberty order) or one flat row-major list,
# returned flat. Any element that is not a single word marks the list
# of rows form, which is safe because every axis holds two points or more.
proc ::wearchar::interp::table {values rows columns} {
    if {[catch {llength $values} count]} {
        ::wearchar::usage values "not a list: '$values'"
    }
    set nested 0
    foreach line $values {
        if {[catch {llength $line} size] || $size != 1} {
            set nested 1
            break
        }
    }

    if {$nested} {
        if {$count != $rows} {
            ::wearchar::usage values "$count rows for an index_1 of $rows points"
        }
        set row 0
        foreach line $values {
            incr row
            if {[catch {llength $line} size]} {
                ::wearchar::usage values "row $row is not a list: '$line'"
            }
            if {$size != $columns} {
                ::wearchar::usage values "row $row holds $size values for an index_2 of $columns points"
            }
        }
        set flat [concat {*}$values]
    } else {
        if {$count != $rows * $columns} {
            ::wearchar::usage values "$count values for a $rows by $columns table (index_1 has $rows points, index_2 has $columns)"
        }
        set flat $values
    }

    set result {}
    set position 0
    foreach value $flat {
        set row [expr {$position / $columns + 1}]
        set column [expr {$position % $columns + 1}]
        lappend result [number values "row $row entry $column" $value]
        incr position
    }
    return $result
}

# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

# Interval of the axis that holds x, as {lower fraction}. Points outside
# the axis take the end interval, so the fraction runs below 0 or above 1.
proc ::wearchar::interp::locate {points x} {
    set last [expr {[llength $points] - 2}]
    set lower 0
    while {$lower < $last && $x >= [lindex $points [expr {$lower + 1}]]} {
        incr lower
    }
    set start [lindex $points $lower]
    set end [lindex $points [expr {$lower + 1}]]
    list $lower [expr {($x - $start) / ($end - $start)}]
}

# Weighted sums rather than start plus step, so a grid point returns the
# stored value to the last bit.
proc ::wearchar::interp::bilinear {index1 index2 values x1 x2} {
    set points1 [axis index_1 $index1]
    set points2 [axis index_2 $index2]
    set columns [llength $points2]
    set flat [table $values [llength $points1] $columns]
    set x1 [number x1 value $x1]
    set x2 [number x2 value $x2]

    lassign [locate $points1 $x1] row t
    lassign [locate $points2 $x2] column u
    set base [expr {$row * $columns + $column}]
    set v00 [lindex $flat $base]
    set v01 [lindex $flat [expr {$base + 1}]]
    set v10 [lindex $flat [expr {$base + $columns}]]
    set v11 [lindex $flat [expr {$base + $columns + 1}]]

    set near [expr {(1.0 - $u) * $v00 + $u * $v01}]
    set far  [expr {(1.0 - $u) * $v10 + $u * $v11}]
    expr {(1.0 - $t) * $near + $t * $far}
}

# ---------------------------------------------------------------------------
# Check points
# ---------------------------------------------------------------------------

proc ::wearchar::interp::one_third {index} {
    set points [axis index $index]
    lmap start [lrange $points 0 end-1] end [lrange $points 1 end] {
        expr {$start + ($end - $start) / 3.0}
    }
}

proc ::wearchar::interp::midpoints {index} {
    set points [axis index $index]
    lmap start [lrange $points 0 end-1] end [lrange $points 1 end] {
        expr {($start + $end) / 2.0}
    }
}
