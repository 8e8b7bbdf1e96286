# ---------------------------------------------------------------------------
# fit.test : least-squares line and power law
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc rounded {fit} {
    dict map {key value} $fit {
        expr {[string is double -strict $value] ? [format %.6g $value] : $value}
    }
}

# y = 1 + 2x exactly
test fit-1.1 {a straight line is recovered with no residual} -body {
    rounded [::wearchar::fit::line {0 1 2 3} {1 3 5 7}]
} -result {slope 2 intercept 1 rms 0 worst 0}

# points (0,0) (1,1) (2,1): slope 0.5, intercept 1/6, residuals -1/6 1/3
# -1/6, rms sqrt((1/36 + 1/9 + 1/36) / 3) = 0.235702
test fit-1.2 {three points off a line: slope, intercept and residuals by hand} -body {
    rounded [::wearchar::fit::line {0 1 2} {0 1 1}]
} -result {slope 0.5 intercept 0.166667 rms 0.235702 worst 0.333333}

test fit-1.3 {the order of the points does not matter} -body {
    list [rounded [::wearchar::fit::line {2 0 1} {1 0 1}]] [rounded [::wearchar::fit::line {1 2 0} {1 1 0}]]
} -result {{slope 0.5 intercept 0.166667 rms 0.235702 worst 0.333333} {slope 0.5 intercept 0.166667 rms 0.235702 worst 0.333333}}

test fit-1.4 {one point, unequal lengths, equal abscissas and a word fail} -body {
    list [catch {::wearchar::fit::line {1} {1}} one] $one \
         [catch {::wearchar::fit::line {1 2} {1}} two] $two \
         [catch {::wearchar::fit::line {3 3} {1 2}} three] $three \
         [catch {::wearchar::fit::line {1 x} {1 2}} four] $four
} -result {1 {wearchar: fit: a line needs two points at least, got 1} 1 {wearchar: fit: 2 abscissas for 1 ordinates} 1 {wearchar: fit: every abscissa is 3.0, so no slope is defined} 1 {wearchar: fit: 'x' is not a number}}

# shift = 2e-3 t^0.16 at 1 s, 1e4 s and 1e8 s
test fit-2.1 {a power law is recovered from exact points} -body {
    set times {1.0 1e4 1e8}
    rounded [::wearchar::fit::powerlaw $times [lmap t $times {expr {2e-3 * $t ** 0.16}}]]
} -result {a 0.002 b 0.16 rms 0 worst 0 points 3 at_bound {}}

# log10 shifts -3, -2.5, -2.5 at log10 t 0, 1, 2: the line of fit-1.2
# scaled by 0.5 in y: slope 0.25, intercept -2.916667, a = 10^-2.916667
test fit-2.2 {a power law fit of points off the law, by hand} -body {
    rounded [::wearchar::fit::powerlaw {1 10 100} [list 1e-3 [expr {10 ** -2.5}] [expr {10 ** -2.5}]]]
} -result {a 0.00121153 b 0.25 rms 0.117851 worst 0.166667 points 3 at_bound {}}

# a and b have no bounds: a falling or flat law keeps its b and names no bound
test fit-2.4 {a power law with b below 0 or at 0 is fitted as it is, with no bound} -body {
    set times {1.0 1e4 1e8}
    list [rounded [::wearchar::fit::powerlaw $times {1e-2 1e-3 1e-4}]] \
         [rounded [::wearchar::fit::powerlaw $times {1e-3 1e-3 1e-3}]]
} -result {{a 0.01 b -0.25 rms 0 worst 0 points 3 at_bound {}} {a 0.001 b 0 rms 0 worst 0 points 3 at_bound {}}}

test fit-2.3 {a zero or negative shift fails, as does a zero time} -body {
    list [catch {::wearchar::fit::powerlaw {1 10} {0.0 1e-3}} one] $one \
         [catch {::wearchar::fit::powerlaw {0 10} {1e-3 2e-3}} two] $two
} -result {1 {wearchar: fit: power law: '0.0' is not a positive time or shift} 1 {wearchar: fit: power law: '0' is not a positive time or shift}}

test fit-3.1 {times four a decade from 1 s, the end included} -body {
    lmap t [::wearchar::fit::log_times 500.0] {format %.4g $t}
} -result {1 1.778 3.162 5.623 10 17.78 31.62 56.23 100 177.8 316.2 500}

test fit-3.2 {an end on a quarter decade is not repeated, an end of 1 s fails} -body {
    list [llength [::wearchar::fit::log_times 1000.0]] \
         [catch {::wearchar::fit::log_times 1.0} message] $message
} -result {13 1 {wearchar: fit: end time '1.0' must exceed 1 s}}

# The kit's fit: constant stress at the cabin's hottest phase (400 K)
test fit-4.1 {the kit's power law is fitted to CET runs at the hottest phase} -body {
    set mission [::wearchar::mission::create test {{stress 400K duty 0.5 years 3} {idle 300K years 7}} 86400]
    set fit [::wearchar::methods::powerlaw_fit [::wearchar::methods::ageing sky130_fd_sc_hd] $mission 1.8]
    list [dict get $fit kelvin] [dict get $fit points] [format %.5g [dict get $fit seconds]] \
         [expr {[dict get $fit b] > 0.05 && [dict get $fit b] < 0.3}] [expr {[dict get $fit rms] < 0.2}]
} -result {400.0 35 3.1558e+08 1 1}

# ---------------------------------------------------------------------------
# Scale factor and one-dimensional search
# ---------------------------------------------------------------------------

# measured {2 4 7} on model {1 2 3}: k = (2 + 8 + 21) / 14 = 2.214286,
# residuals -0.214286 -0.428571 0.357143, squares 0.0459184 + 0.1836735
# + 0.1275510 = 0.3571429
test fit-3.1 {a least-squares factor and its squares by hand} -body {
    lmap value [::wearchar::fit::scale {1 2 3} {2 4 7}] {format %.6g $value}
} -result {2.21429 0.357143}

test fit-3.2 {a factor of all-zero models, unequal or empty lists fail} -body {
    list [catch {::wearchar::fit::scale {0 0} {1 2}} one] $one \
         [catch {::wearchar::fit::scale {1 2} {1}} two] $two \
         [catch {::wearchar::fit::scale {} {}} three] $three
} -result {1 {wearchar: fit: every model value is 0, so no factor is defined} 1 {wearchar: fit: 2 model values for 1 measured ones} 1 {wearchar: fit: 0 model values for 0 measured ones}}

test fit-3.3 {the least value of a parabola inside the range} -body {
    format %.9f [::wearchar::fit::minimum {apply {{x} {expr {($x - 0.3) ** 2}}}} 0.0 1.0 10]
} -result 0.300000000

test fit-3.4 {a least value at either end of the range} -body {
    list [format %.9f [::wearchar::fit::minimum {apply {{x} {expr {$x}}}} 0.0 1.0 10]] \
         [format %.9f [::wearchar::fit::minimum {apply {{x} {expr {-$x}}}} 0.0 1.0 0]]
} -result {0.000000000 1.000000000}

# two dips of unequal depth: the scan must bracket the deeper one,
# whichever side it lies on
test fit-3.5 {the deeper of two dips is found on either side} -body {
    set left {apply {{x} {expr {min(($x - 0.2) ** 2 - 1.0, ($x - 0.8) ** 2 - 0.5)}}}}
    set right {apply {{x} {expr {min(($x - 0.2) ** 2 - 0.5, ($x - 0.8) ** 2 - 1.0)}}}}
    list [format %.6f [::wearchar::fit::minimum $left 0.0 1.0 20]] \
         [format %.6f [::wearchar::fit::minimum $right 0.0 1.0 20]]
} -result {0.200000 0.800000}

test fit-3.6 {a reversed or garbled range fails} -body {
    list [catch {::wearchar::fit::minimum {apply {{x} {expr {$x}}}} 1.0 0.0 10} one] $one \
         [catch {::wearchar::fit::minimum {apply {{x} {expr {$x}}}} low 1.0 10} two] $two
} -result {1 {wearchar: fit: search range '1.0' to '0.0' is not a range} 1 {wearchar: fit: search range 'low' to '1.0' is not a range}}

# ---------------------------------------------------------------------------
# Values on a bound of their search
# ---------------------------------------------------------------------------

# bound_share 1e-9: a value within 1e-9 x 20 = 2e-8 of either end of 0
# to 20 lies on that end, and within 1e-9 of either end of 0 to 1
test fit-5.1 {a value at either bound or just within the share of it lies on that bound} -body {
    list [::wearchar::fit::bound 0.0 0.0 20.0] [::wearchar::fit::bound 20.0 0.0 20.0] \
         [::wearchar::fit::bound 1.9e-8 0.0 20.0] [::wearchar::fit::bound [expr {20.0 - 1.9e-8}] 0.0 20.0] \
         [::wearchar::fit::bound 0.9e-9 0.0 1.0] [::wearchar::fit::bound [expr {1.0 - 0.9e-9}] 0.0 1.0]
} -result {{lower 0.0} {upper 20.0} {lower 0.0} {upper 20.0} {lower 0.0} {upper 1.0}}

test fit-5.2 {a value just past the share inside either bound lies on none} -body {
    list [::wearchar::fit::bound 2.1e-8 0.0 20.0] [::wearchar::fit::bound [expr {20.0 - 2.1e-8}] 0.0 20.0] \
         [::wearchar::fit::bound 1.1e-9 0.0 1.0] [::wearchar::fit::bound [expr {1.0 - 1.1e-9}] 0.0 1.0] \
         [::wearchar::fit::bound 0.3 0.0 1.0]
} -result {{} {} {} {} {}}

test fit-5.3 {a value outside the range, a reversed range or a word fails} -body {
    list [catch {::wearchar::fit::bound 1.5 0.0 1.0} one] $one \
         [catch {::wearchar::fit::bound -0.1 0.0 1.0} two] $two \
         [catch {::wearchar::fit::bound 0.5 1.0 0.0} three] $three \
         [catch {::wearchar::fit::bound high 0.0 1.0} four] $four
} -result {1 {wearchar: fit: bound: 1.5 does not lie within the range 0.0 to 1.0} 1 {wearchar: fit: bound: -0.1 does not lie within the range 0.0 to 1.0} 1 {wearchar: fit: bound: 0.5 does not lie within the range 1.0 to 0.0} 1 {wearchar: fit: bound: 'high' is not a number}}

cleanupTests
