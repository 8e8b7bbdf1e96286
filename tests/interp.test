# ---------------------------------------------------------------------------
# interp.test : bilinear lookup and off-grid check points
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# numbers agree to 1e-9 relative, element by element
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($got - $want) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
customMatch near near

# v = x1*x1 + 3*x2 + x1*x2 on uneven axes, so no cell of it is bilinear
set table [::wearchar::read_state [file join $::tests_dir cases interp_table_3x4.txt]]
dict with table {}

proc lookup {x1 x2} {
    ::wearchar::interp::bilinear $::index_1 $::index_2 $::values $x1 $x2
}

# ---------------------------------------------------------------------------
# Inside the grid
# ---------------------------------------------------------------------------

# cell x1 1..2, x2 1..3 with t = 0.25, u = 0.75:
# rows 5*0.25 + 13*0.75 = 11 and 9*0.25 + 19*0.75 = 16.5, then
# 11*0.75 + 16.5*0.25 = 12.375 (swapped weights would give 10.375)
test interp-1.1 {off-grid point in both axes, first intervals} -body {
    lookup 1.25 2.5
} -match near -result 12.375

# cell x1 2..5, x2 3..7 with t = 2/3, u = 0.5:
# rows (19 + 39)/2 = 29 and (49 + 81)/2 = 65, then 29/3 + 65*2/3 = 53
test interp-1.2 {point in the last interval of both axes} -body {
    lookup 4 5
} -match near -result 53

test interp-1.3 {bilinear value differs from the function it samples} -body {
    expr {[lookup 1.25 2.5] - (1.25*1.25 + 3*2.5 + 1.25*2.5)}
} -match near -result 0.1875

test interp-1.4 {flat row-major values give the same lookup as rows} -body {
    ::wearchar::interp::bilinear $index_1 $index_2 [concat {*}$values] 1.25 2.5
} -match near -result 12.375

# ---------------------------------------------------------------------------
# Grid points and edges
# ---------------------------------------------------------------------------

test interp-2.1 {interior grid point returns the stored value} -body {
    lookup 2 3
} -result 19.0

test interp-2.2 {the four corners return the stored values} -body {
    list [lookup 1 0] [lookup 1 7] [lookup 5 0] [lookup 5 7]
} -result {1.0 29.0 25.0 81.0}

test interp-2.3 {grid point of a decimal table is exact to the last bit} -body {
    set value [::wearchar::interp::bilinear \
        {0.01 0.0230506 0.0531329} {0.0005 0.0012921 0.0033389} \
        {{0.1133 0.1461 0.2263} {0.1205 0.1537 0.2339} {0.1356 0.1689 0.2497}} \
        0.0230506 0.0033389]
    expr {$value == 0.2339}
} -result 1

test interp-2.4 {edge points on each side of the grid} -body {
    list [lookup 1 2] [lookup 3.5 7] [lookup 1.5 0] [lookup 5 2]
} -match near -result {9 60 2.5 41}

test interp-2.5 {smallest table, two points on each axis} -body {
    ::wearchar::interp::bilinear {0 1} {0 2} {{0 2} {1 7}} 0.5 1
} -match near -result 2.5

# ---------------------------------------------------------------------------
# Extrapolation
# ---------------------------------------------------------------------------

# first cell with t = -1, u = -1: rows 2*1 - 5 = -3 and 2*4 - 9 = -1,
# then 2*(-3) - (-1) = -5
test interp-3.1 {below both axes extrapolates from the first intervals} -body {
    lookup 0 -1
} -match near -result -5

# last cell with t = 4/3, u = 1.5: rows 19 + 20*1.5 = 49 and
# 49 + 32*1.5 = 97, then 49 + 48*4/3 = 113
test interp-3.2 {above both axes extrapolates from the last intervals} -body {
    lookup 6 9
} -match near -result 113

# cell x1 1..2, x2 3..7 with t = -0.5, u = 1.25: rows 13 + 16*1.25 = 33
# and 19 + 20*1.25 = 44, then 33 - 11*0.5 = 27.5
test interp-3.3 {below index_1 and above index_2 at once} -body {
    lookup 0.5 8
} -match near -result 27.5

# ---------------------------------------------------------------------------
# Garbled tables
# ---------------------------------------------------------------------------

test interp-4.1 {one value too few fails} -body {
    ::wearchar::interp::bilinear $index_1 $index_2 [lrange [concat {*}$values] 0 end-1] 2 3
} -returnCodes error -result {wearchar: values: 11 values for a 3 by 4 table (index_1 has 3 points, index_2 has 4)}

test interp-4.2 {one value too many fails} -body {
    ::wearchar::interp::bilinear $index_1 $index_2 [concat {*}$values 99] 2 3
} -returnCodes error -result {wearchar: values: 13 values for a 3 by 4 table (index_1 has 3 points, index_2 has 4)}

test interp-4.3 {a transposed table of rows fails} -body {
    set transposed [lmap column {0 1 2 3} {lmap row $values {lindex $row $column}}]
    ::wearchar::interp::bilinear $index_1 $index_2 $transposed 2 3
} -returnCodes error -result {wearchar: values: 4 rows for an index_1 of 3 points}

test interp-4.4 {a short row fails by its number} -body {
    ::wearchar::interp::bilinear $index_1 $index_2 {{1 5 13 29} {4 9 19} {25 33 49 81}} 2 3
} -returnCodes error -result {wearchar: values: row 2 holds 3 values for an index_2 of 4 points}

test interp-4.5 {repeated index point fails} -body {
    ::wearchar::interp::bilinear {1 2 2} $index_2 $values 2 3
} -returnCodes error -result {wearchar: index_1: not strictly increasing at point 3 (2 after 2)}

test interp-4.6 {decreasing index point fails} -body {
    ::wearchar::interp::bilinear $index_1 {0 3 1 7} $values 2 3
} -returnCodes error -result {wearchar: index_2: not strictly increasing at point 3 (1 after 3)}

test interp-4.7 {index rising by a small step is accepted} -body {
    ::wearchar::interp::bilinear {1 2 2.000001} $index_2 $values 1 0
} -match near -result 1

test interp-4.8 {an axis of one point fails} -body {
    ::wearchar::interp::bilinear {1} {0 1} {1 2} 1 0
} -returnCodes error -result {wearchar: index_1: needs at least 2 points, has 1}

test interp-4.9 {an empty axis fails} -body {
    ::wearchar::interp::bilinear {0 1} {} {} 1 0
} -returnCodes error -result {wearchar: index_2: needs at least 2 points, has 0}

test interp-4.10 {a word in an index fails by position} -body {
    ::wearchar::interp::bilinear {1 fast 5} $index_2 $values 2 3
} -returnCodes error -result {wearchar: index_1: point 2 'fast' is not a number}

test interp-4.11 {a word in the values fails by row and entry} -body {
    ::wearchar::interp::bilinear $index_1 $index_2 {{1 5 13 29} {4 9 x 39} {25 33 49 81}} 2 3
} -returnCodes error -result {wearchar: values: row 2 entry 3 'x' is not a number}

test interp-4.12 {NaN in the values fails} -body {
    ::wearchar::interp::bilinear $index_1 $index_2 {{1 5 13 29} {4 9 19 39} {25 33 49 NaN}} 2 3
} -returnCodes error -result {wearchar: values: row 3 entry 4 'NaN' is not a number}

test interp-4.13 {Inf in an index fails} -body {
    ::wearchar::interp::bilinear $index_1 {0 1 3 Inf} $values 2 3
} -returnCodes error -result {wearchar: index_2: point 4 'Inf' is not a number}

test interp-4.14 {a word as the lookup point fails} -body {
    lookup 2 slow
} -returnCodes error -result {wearchar: x2: value 'slow' is not a number}

test interp-4.15 {a garbled values list fails} -body {
    ::wearchar::interp::bilinear $index_1 $index_2 "\{1 5 13 29" 2 3
} -returnCodes error -match glob -result {wearchar: values: not a list:*}

# ---------------------------------------------------------------------------
# Check points
# ---------------------------------------------------------------------------

test interp-5.1 {one third into every interval of an uneven axis} -body {
    ::wearchar::interp::one_third {0 3 9 21}
} -match near -result {1 5 13}

test interp-5.2 {midpoints of an uneven axis} -body {
    ::wearchar::interp::midpoints {0 3 9 21}
} -match near -result {1.5 6 15}

test interp-5.3 {one third and midpoints of a decimal axis} -body {
    list {*}[::wearchar::interp::one_third {0.01 0.04 0.13}] \
        {*}[::wearchar::interp::midpoints {0.01 0.04 0.13}]
} -match near -result {0.02 0.07 0.025 0.085}

test interp-5.4 {check points of a two-point axis} -body {
    list [::wearchar::interp::one_third {0 0.6}] [::wearchar::interp::midpoints {0 0.6}]
} -match near -result {0.2 0.3}

test interp-5.5 {check points of a one-point axis fail} -body {
    ::wearchar::interp::one_third {0.5}
} -returnCodes error -result {wearchar: index: needs at least 2 points, has 1}

test interp-5.6 {midpoints of a decreasing axis fail} -body {
    ::wearchar::interp::midpoints {0 2 1}
} -returnCodes error -result {wearchar: index: not strictly increasing at point 3 (1 after 2)}

# test bodies run at global level and the runner sources every file there
unset -nocomplain table index_1 index_2 values value transposed row column
cleanupTests
