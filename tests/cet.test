# ---------------------------------------------------------------------------
# cet.test : trap generator, CET map and occupancy steps
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
::wearchar::cet::require

set boltzmann $::wearchar::methods::boltzmann

# numbers agree to a relative tolerance, element by element
proc near {expected actual {tolerance 1e-9}} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]
            || abs($got - $want) > $tolerance * max(abs($want), 1e-300)} {
            return 0
        }
    }
    return 1
}
customMatch near near

# ageing statistics at a 350 K, 1.8 V reference
set ageing {
    status assumed cet_seed 7 cet_traps 1000
    cet_log_tau_c {mean 2.0 sigma 2.0} cet_log_tau_e {mean 3.0 sigma 2.0}
    cet_correlation 0.5 cet_impact 1e-4 cet_ea_capture 0.5 cet_ea_emission 0.3
    cet_gamma 2.0 cet_tref 350.0 cet_vref 1.8
}

# a mission of the given phases, one-day periods
proc mission_of {args} {
    ::wearchar::mission::create test $args 86400
}

# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

# splitmix64 of seed 0 gives 0xe220a8397b1dcdaf, 0x6e789e6aa1b965f4,
# 0x06c45d188009454f, the values its author published
test cet-1.1 {splitmix64 from seed 0 gives the published first values} -body {
    ::wearchar::cet::splitmix64 0 3
} -result {16294208416658607535 7960286522194355700 487617019471545679}

test cet-1.2 {the kit's seed gives fixed first values and a fixed first trap} -body {
    set ageing_kit [::wearchar::methods::ageing sky130_fd_sc_hd]
    list [::wearchar::cet::splitmix64 [dict get $ageing_kit cet_seed] 2] \
         [lmap value [lrange [::wearchar::cet::traps $ageing_kit] 0 5] {format %.10g $value}]
} -result {{15489820226130021528 11037049325214549009} {7.23089014 5.516491882 2.66543294e-06 10.3895601 8.162316232 8.04490244e-06}}

test cet-1.3 {the same seed gives the same traps, another seed others} -body {
    set one [::wearchar::cet::generate 7 50 2 2 3 2 0.5 1e-4]
    set two [::wearchar::cet::generate 7 50 2 2 3 2 0.5 1e-4]
    set three [::wearchar::cet::generate 8 50 2 2 3 2 0.5 1e-4]
    list [llength $one] [expr {$one eq $two}] [expr {$one eq $three}]
} -result {150 1 0}

# A large sample shows the stated statistics: means, spreads, the
# correlation of the logarithms and the impact's mean.
test cet-1.4 {the generated statistics match the stated ones} -body {
    set traps [::wearchar::cet::generate 11 40000 2.0 3.0 5.0 1.5 0.6 2e-5]
    set sums {0 0 0 0 0 0}
    set count 0
    foreach {capture emission impact} $traps {
        lassign $sums sc se scc see sce sv
        set sums [list [expr {$sc + $capture}] [expr {$se + $emission}] \
                       [expr {$scc + $capture * $capture}] [expr {$see + $emission * $emission}] \
                       [expr {$sce + $capture * $emission}] [expr {$sv + $impact}]]
        incr count
    }
    lassign [lmap value $sums {expr {$value / $count}}] mc me mcc mee mce mv
    set sigma_c [expr {sqrt($mcc - $mc * $mc)}]
    set sigma_e [expr {sqrt($mee - $me * $me)}]
    set rho [expr {($mce - $mc * $me) / ($sigma_c * $sigma_e)}]
    list [expr {abs($mc - 2.0) < 0.05}] [expr {abs($me - 5.0) < 0.05}] \
         [expr {abs($sigma_c - 3.0) < 0.05}] [expr {abs($sigma_e - 1.5) < 0.05}] \
         [expr {abs($rho - 0.6) < 0.02}] [expr {abs($mv - 2e-5) < 0.5e-6}]
} -result {1 1 1 1 1 1}

test cet-1.5a {the committed trap list is what its generator writes} -body {
    set committed [::wearchar::read_file [file join $::tests_dir cases cet_traps_seed7.txt]]
    set written [exec tclsh [file join $::tests_dir trap_list.tcl]]
    list [expr {[string trim $committed] eq [string trim $written]}] \
         [llength [lsearch -all -inline -not -glob [split [string trim $committed] \n] #*]]
} -result {1 12}

test cet-1.5b {the committed wide trap list is what its generator writes} -body {
    set committed [::wearchar::read_file [file join $::tests_dir cases cet_traps_seed18_wide.txt]]
    set written [exec tclsh [file join $::tests_dir trap_list.tcl] 18 40 2.0 5.0 4.0 5.0 0.5 1e-4]
    list [expr {[string trim $committed] eq [string trim $written]}] \
         [llength [lsearch -all -inline -not -glob [split [string trim $committed] \n] #*]]
} -result {1 40}

test cet-1.5 {bad generator arguments fail naming them} -body {
    list [catch {::wearchar::cet::generate -1 5 2 2 3 2 0.5 1e-4} one] $one \
         [catch {::wearchar::cet::generate 1 0 2 2 3 2 0.5 1e-4} two] $two \
         [catch {::wearchar::cet::generate 1 5 2 2 3 2 1.5 1e-4} three] $three \
         [catch {::wearchar::cet::generate 1 5 2 x 3 2 0.5 1e-4} four] $four
} -result {1 {seed '-1' is not a non-negative integer} 1 {count '0' is not an integer of at least 1} 1 {sigmas must not be negative, rho must lie in -1 to 1 and the impact must be positive} 1 {sigma_c 'x' is not a number}}

# ---------------------------------------------------------------------------
# Binning and convolution
# ---------------------------------------------------------------------------

# four bins of one decade from 0 to 4: a trap at tau_C 10^0.5, tau_E
# 10^2.5 weighs 1e-3 x 10^2.5 / (10^0.5 + 10^2.5) = 0.990099e-3 V in row 0,
# column 2; one at 10^5, 10^-1 falls into the edge bins, row 3, column 0,
# with 2e-3 x 10^-1 / (10^5 + 10^-1) = 1.999998e-9 V
test cet-2.1 {binning weighs each trap by its equilibrium occupancy difference} -body {
    set map [::wearchar::cet::bin {0.5 2.5 1e-3 5.0 -1.0 2e-3} 4 0.0 4.0]
    list [format %.6e [lindex $map 2]] [format %.6e [lindex $map 12]] \
         [llength [lsearch -all -exact -real $map 0.0]]
} -result {9.900990e-04 1.999998e-09 14}

test cet-2.2 {the convolution keeps the total to 1e-12 relative, edges included} -body {
    set traps [::wearchar::cet::generate 3 5000 1.0 6.0 2.0 6.0 0.3 1e-5]
    set map [::wearchar::cet::bin $traps 128 -9.0 11.0]
    set smooth [::wearchar::cet::smooth $map 128]
    set before [::tcl::mathop::+ {*}$map]
    set after [::tcl::mathop::+ {*}$smooth]
    list [expr {abs($after - $before) <= 1e-12 * $before}] \
         [expr {[lindex $map 0] > 0 && [lindex $map end] > 0}]
} -result {1 1}

# one bin of weight 1 in the middle of 9 by 9: the Gaussian of one bin
# width gives the neighbours exp(-1/2) and exp(-2) of the centre
test cet-2.3 {a one-bin map spreads symmetrically in both axes} -body {
    set map [lrepeat 81 0.0]
    lset map 40 1.0
    set smooth [::wearchar::cet::smooth $map 9]
    set centre [lindex $smooth 40]
    list [expr {[lindex $smooth 39] == [lindex $smooth 41]}] \
         [expr {[lindex $smooth 31] == [lindex $smooth 49]}] \
         [expr {[lindex $smooth 39] == [lindex $smooth 31]}] \
         [expr {[lindex $smooth 30] == [lindex $smooth 50]}] \
         [format %.9f [expr {[lindex $smooth 41] / $centre}]] \
         [format %.9f [expr {[lindex $smooth 50] / $centre}]] \
         [format %.12f [::tcl::mathop::+ {*}$smooth]]
} -result [list 1 1 1 1 [format %.9f [expr {exp(-0.5)}]] [format %.9f [expr {exp(-1.0)}]] 1.000000000000]

test cet-2.4 {a map of the wrong size and a garbled trap list fail} -body {
    list [catch {::wearchar::cet::smooth {1 2 3} 2} one] $one \
         [catch {::wearchar::cet::bin {1 2} 4 0 4} two] $two \
         [catch {::wearchar::cet::bin {1 2 x} 4 0 4} three] $three
} -result {1 {map has 3 values, not 2 by 2} 1 {trap list has 2 values, not a multiple of 3} 1 {trap list 'x' is not a number}}

test cet-2.5 {the kit's map keeps its weight and lies on the stated grid} -body {
    set ageing_kit [::wearchar::methods::ageing sky130_fd_sc_hd]
    set map [::wearchar::cet::map $ageing_kit]
    set taus [lsort -unique -real [concat \
        [lmap {c e w} [dict get $map bins] {set c}] [lmap {c e w} [dict get $map bins] {set e}]]]
    list [dict get $map traps] [expr {[llength $taus] <= 128}] \
         [format %.4g [lindex $taus 0]] [format %.4g [lindex $taus end]]
} -result {20000 1 1.843e-07 8.354e+10}

# ---------------------------------------------------------------------------
# Occupancy
# ---------------------------------------------------------------------------

# bins far below, between and far above every time used
set taus {1e-12 1e-9 1e-3 1.0 1e4 1e9 1e13}

test cet-3.1 {stress then relaxation matches (1 - exp(-ts/tau_C)) exp(-tr/tau_E) to 1e-9 absolute} -body {
    set bins {}
    foreach tau_c $taus {
        foreach tau_e $taus {
            lappend bins $tau_c $tau_e 1.0
        }
    }
    set worst 0.0
    foreach ts {1e-9 1e-6 1e-3 1.0 1e3 1e6 1e9} {
        foreach tr {1e-9 1e-6 1e-3 1.0 1e3 1e6 1e9} {
            set result [::wearchar::cet::evolve $bins [list [list 1 $ts 0.0 1.0 1.0 1.0] [list 1 0.0 $tr 0.0 1.0 1.0]]]
            foreach {tau_c tau_e weight} $bins occupancy [dict get $result occupancy] {
                set expected [expr {(1.0 - exp(-$ts / $tau_c)) * exp(-$tr / $tau_e)}]
                set worst [expr {max($worst, abs($occupancy - $expected))}]
            }
        }
    }
    expr {$worst <= 1e-9}
} -result 1

test cet-3.2 {s = 0 gives no shift; s = 1 gives Equation 3.1 at every time} -body {
    set bins {10.0 1000.0 1e-3 1e3 1e5 2e-3}
    set none [::wearchar::cet::evolve $bins {{5 3600 3600 0.0 1.0 1.0}}]
    set lines {}
    foreach t {1.0 100.0 1e4 1e6} {
        set full [::wearchar::cet::evolve $bins [list [list 1 $t 0.0 1.0 1.0 1.0]]]
        set expected [expr {1e-3 * (1 - exp(-$t / 10.0)) + 2e-3 * (1 - exp(-$t / 1e3))}]
        lappend lines [expr {abs([dict get $full end] - $expected) <= 1e-15}]
    }
    list [dict get $none peak] [dict get $none end] $lines
} -result {0.0 0.0 {1 1 1 1}}

# One stress phase at the reference temperature (duty 1, 31.5576 s) and
# one idle phase at 300 K (63.1152 s) on three bins:
#   emission factor at 300 K  exp(0.3 / kB x (1/300 - 1/350))   = 5.2477
#   bin 1  tau_C 10,  tau_E 20,   1 mV:  (1 - e^-3.15576) e^(-63.1152 / 104.954)
#   bin 2  tau_C 100, tau_E 1e4,  2 mV:  (1 - e^-0.315576) e^(-63.1152 / 52477)
#   bin 3  tau_C 1e6, tau_E 1e2,  4 mV:  (1 - e^-3.15576e-5) e^(-63.1152 / 524.77)
test cet-3.3 {a mission of one stress and one idle phase against a hand calculation} -body {
    set mission [mission_of {stress 350K duty 1 years 1e-6} {idle 300K years 2e-6}]
    set bins {10.0 20.0 1e-3 100.0 1e4 2e-3 1e6 1e2 4e-3}
    set factor [expr {exp(0.3 / $boltzmann * (1.0 / 300 - 1.0 / 350))}]
    set expected [expr {
        1e-3 * (1 - exp(-31.5576 / 10.0)) * exp(-63.1152 / (20.0 * $factor))
      + 2e-3 * (1 - exp(-31.5576 / 100.0)) * exp(-63.1152 / (1e4 * $factor))
      + 4e-3 * (1 - exp(-31.5576 / 1e6)) * exp(-63.1152 / (1e2 * $factor))}]
    set peak [expr {1e-3 * (1 - exp(-31.5576 / 10.0)) + 2e-3 * (1 - exp(-31.5576 / 100.0))
                    + 4e-3 * (1 - exp(-31.5576 / 1e6))}]
    set result [::wearchar::cet::evolve $bins [::wearchar::cet::segments $ageing $mission 1.0 1.8]]
    list [format %.4f $factor] [near $expected [dict get $result end]] [near $peak [dict get $result peak]]
} -result {5.2477 1 1}

# Two stress phases of 100 s with s = 0.5 on one bin (tau_C 100 s, tau_E
# 400 s at 350 K), one at 350 K and one at 300 K. At 300 K the capture
# factor is exp(0.5 / kB x (1/300 - 1/350)) = 15.848 and the emission
# factor 5.2477:
#   350 K  k = 0.5/100 + 0.5/400         = 6.25e-3,    Pinf = 0.8
#   300 K  k = 0.5/1584.8 + 0.5/2099.1   = 5.5372e-4,  Pinf = 0.56982
# hot first:  P1 = 0.8 (1 - e^-0.625)                     = 0.37179
#             P2 = 0.56982 + (P1 - 0.56982) e^-0.055372   = 0.38246
# cold first: P1 = 0.56982 (1 - e^-0.055372)              = 0.030695
#             P2 = 0.8 + (P1 - 0.8) e^-0.625              = 0.38822
test cet-3.4 {two phases at different temperatures give different results in either order} -body {
    set bins {100.0 400.0 1.0}
    set hot [lrange [::wearchar::cet::scales $ageing 350.0 1.8] 0 1]
    set cold [::wearchar::cet::scales $ageing 300.0 1.8]
    set hot_first [dict get [::wearchar::cet::evolve $bins [list [list 1 100.0 0.0 0.5 {*}$hot] [list 1 100.0 0.0 0.5 {*}$cold]]] end]
    set cold_first [dict get [::wearchar::cet::evolve $bins [list [list 1 100.0 0.0 0.5 {*}$cold] [list 1 100.0 0.0 0.5 {*}$hot]]] end]
    set kc [expr {0.5 / (100.0 * [lindex $cold 0]) + 0.5 / (400.0 * [lindex $cold 1])}]
    set pc [expr {0.5 / (100.0 * [lindex $cold 0] * $kc)}]
    set p1 [expr {0.8 * (1 - exp(-0.625))}]
    set hand_hot [expr {$pc + ($p1 - $pc) * exp(-$kc * 100.0)}]
    set p1 [expr {$pc * (1 - exp(-$kc * 100.0))}]
    set hand_cold [expr {0.8 + ($p1 - 0.8) * exp(-0.625)}]
    list [format %.5f $hot_first] [format %.5f $cold_first] \
         [near $hand_hot $hot_first] [near $hand_cold $cold_first] [format %.5g $kc] [format %.5f $pc]
} -result {0.38246 0.38822 1 1 0.00055372 0.56982}

# Many periods compose into one affine map: 1000 periods of 40 s on and
# 60 s off against the same periods one by one
test cet-3.5 {periods composed in one step equal the periods stepped one by one} -body {
    set bins {30.0 200.0 1e-3 5e3 50.0 2e-3}
    set whole [::wearchar::cet::evolve $bins {{1000 40.0 60.0 0.7 1.0 1.0}}]
    set occupancy {0.0 0.0}
    for {set n 0} {$n < 1000} {incr n} {
        set occupancy [dict get [::wearchar::cet::evolve $bins {{1 40.0 60.0 0.7 1.0 1.0}} $occupancy] occupancy]
    }
    near $occupancy [dict get $whole occupancy] 1e-12
} -result 1

# The peak is the largest weighted sum at the start or end of a powered
# interval. A bin that relaxes slowly gets its peak at the last on period
# of the stress phase, before the idle phase takes it down.
test cet-3.6 {the peak is the last powered moment of a stress phase, not the end of an idle one} -body {
    set bins {10.0 1e4 1.0}
    set result [::wearchar::cet::evolve $bins {{3 100.0 100.0 1.0 1.0 1.0} {1 0.0 1e4 0.0 1.0 1.0}}]
    set occupancy 0.0
    for {set n 0} {$n < 3} {incr n} {
        set on_end [expr {1.0 - (1.0 - $occupancy) * exp(-10.0)}]
        set occupancy [expr {$on_end * exp(-0.01)}]
    }
    list [near $on_end [dict get $result peak] 1e-12] \
         [near [expr {$occupancy * exp(-1.0)}] [dict get $result end] 1e-12]
} -result {1 1}

# When a segment has more periods than the judged moments, the peak is
# taken at sampled moments and the end by the closed form
test cet-3.7 {a long segment: sampled peak and closed-form end agree with the stepped ones} -body {
    set bins {3e3 1e6 1.0 1e5 30.0 1.0}
    set long [::wearchar::cet::evolve $bins {{20000 50.0 50.0 1.0 1.0 1.0}}]
    set short [::wearchar::cet::evolve $bins {{4000 50.0 50.0 1.0 1.0 1.0}}]
    set rest [::wearchar::cet::evolve $bins {{16000 50.0 50.0 1.0 1.0 1.0}} [dict get $short occupancy]]
    list [near [dict get $rest end] [dict get $long end] 1e-12] \
         [expr {[dict get $long peak] >= [dict get $short peak]}]
} -result {1 1}

# One bin that fills (tau_C 20 s) and one that empties (tau_E 30 s) give
# a weighted sum that rises, then falls, so its peak lies inside the
# segment; the same periods stepped one by one give the same peak.
test cet-3.9 {a peak inside a segment whose bins move apart is found} -body {
    set bins {20.0 1e6 1.0 1e6 30.0 1.0}
    set result [::wearchar::cet::evolve $bins {{40 5.0 5.0 1.0 1.0 1.0}} {0.0 1.0}]
    set occupancy {0.0 1.0}
    set peak 0.0
    set moments {}
    for {set n 0} {$n < 40} {incr n} {
        set start [expr {[lindex $occupancy 0] + [lindex $occupancy 1]}]
        set on [::wearchar::cet::evolve $bins {{1 5.0 0.0 1.0 1.0 1.0}} $occupancy]
        set peak [expr {max($peak, $start, [dict get $on end])}]
        lappend moments [dict get $on end]
        set occupancy [dict get [::wearchar::cet::evolve $bins {{1 5.0 5.0 1.0 1.0 1.0}} $occupancy] occupancy]
    }
    list [near $peak [dict get $result peak] 1e-12] \
         [expr {$peak > [lindex $moments 0] && $peak > [lindex $moments end]}]
} -result {1 1}

# More periods than judged moments, bins moving apart: one bin fills in
# the first on periods, the other empties over thousands of off periods,
# so the peak lies in the first periods, which the log-spaced moments all
# hold; the periods stepped one by one give the same peak.
test cet-3.10 {sampled moments of a long segment whose bins move apart find the peak} -body {
    set bins {20.0 1e6 1.0 1e6 3000.0 1.0}
    set result [::wearchar::cet::evolve $bins {{5000 5.0 5.0 1.0 1.0 1.0}} {0.0 1.0}]
    set occupancy {0.0 1.0}
    set peak 0.0
    for {set n 0} {$n < 5000} {incr n} {
        set on [::wearchar::cet::evolve $bins {{1 5.0 0.0 1.0 1.0 1.0}} $occupancy]
        set peak [expr {max($peak, [dict get $on end])}]
        set occupancy [dict get [::wearchar::cet::evolve $bins {{1 0.0 5.0 1.0 1.0 1.0}} [dict get $on occupancy]] occupancy]
    }
    list [near $peak [dict get $result peak] 1e-12] [near [dict get $result end] [expr {[lindex $occupancy 0] + [lindex $occupancy 1]}] 1e-9]
} -result {1 1}

test cet-3.8 {garbled segments and bins fail naming them} -body {
    list [catch {::wearchar::cet::evolve {1.0 1.0 1.0} {{1 1 1 1.5 1 1}}} one] $one \
         [catch {::wearchar::cet::evolve {1.0 1.0 1.0} {{1 1 1}}} two] $two \
         [catch {::wearchar::cet::evolve {0.0 1.0 1.0} {{1 1 1 1 1 1}}} three] $three \
         [catch {::wearchar::cet::evolve {1.0 1.0 1.0} {{2.5 1 1 1 1 1}}} four] $four
} -match glob -result {1 {segment 0 '1 1 1 1.5 1 1': count must be*} 1 {segment 0 '1 1 1' is not {count on off stress scale_c scale_e}} 1 {bin 0: tau_C and tau_E must be positive} 1 {segment 0 '2.5 1 1 1 1 1': count must be*}}

# ---------------------------------------------------------------------------
# Missions
# ---------------------------------------------------------------------------

# 1.5 days of duty 0.5: one whole period, then 0.5 day left, all of it on
test cet-4.1 {a stress phase is whole periods and the part period left} -body {
    set mission [mission_of [list stress 350K duty 0.5 years [expr {1.5 / 365.25}]]]
    lmap segment [::wearchar::cet::segments $ageing $mission 0.7 1.8] {
        lmap value [lrange $segment 0 3] {format %.6g $value}
    }
} -result {{1 43200 43200 0.7} {1 43200 0 0.7}}

test cet-4.2 {an idle phase is one unpowered stretch at its own temperature} -body {
    set mission [mission_of {idle 300K years 1}]
    set segment [lindex [::wearchar::cet::segments $ageing $mission 0.7 1.8] 0]
    list [lrange $segment 0 3] [format %.4f [lindex $segment 5]]
} -result {{1 0.0 31557600.0 0.0} 5.2477}

# capture is faster at a higher supply: exp(-2.0 x (1.9 - 1.8)) = 0.81873
test cet-4.3 {the stress supply scales tau_C only} -body {
    lmap value [::wearchar::cet::scales $ageing 350.0 1.9] {format %.5f $value}
} -result {0.81873 1.00000}

# ---------------------------------------------------------------------------
# CET point
# ---------------------------------------------------------------------------

# runs the CET point on a trap list: {status last-two-lines}
proc cet_point {args} {
    set status [catch {exec tclsh [file join $::tests_dir cet_point.tcl] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $status [lrange $lines end-1 end]
}

# the wide list with its lines passed through a command
proc wide_list_copy {name command} {
    set lines [split [string trim [::wearchar::read_file \
        [file join $::tests_dir cases cet_traps_seed18_wide.txt]]] \n]
    set path [file join [::tcltest::temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel [join [{*}$command $lines] \n]
    close $channel
    return $path
}

test cet-5.1 {the CET point passes on the committed wide list} -body {
    lindex [cet_point] 1 end
} -result {cet point: pass}

test cet-5.2 {a list without traps at the map's edges fails} -body {
    cet_point [file join $::tests_dir cases cet_traps_seed7.txt]
} -match glob -result {1 {{cet point: *cet_traps_seed7.txt has no trap within 4 bins of the low tau_C edge or the high tau_E edge} {cet point: FAIL}}}

test cet-5.3 {a garbled or non-finite value fails naming its line} -body {
    set garbled [wide_list_copy garbled.txt {apply {{lines} {lreplace $lines 4 4 {1.0 x 1e-4}}}}]
    set missing [wide_list_copy missing.txt {apply {{lines} {lreplace $lines 4 4 {1.0 1e-4}}}}]
    set not_a_number [wide_list_copy not_a_number.txt {apply {{lines} {lreplace $lines 5 5 {1.0 2.0 nan}}}}]
    set infinite [wide_list_copy infinite.txt {apply {{lines} {lreplace $lines 6 6 {-inf 2.0 1e-4}}}}]
    list [cet_point $garbled] [cet_point $missing] [cet_point $not_a_number] [cet_point $infinite]
} -cleanup {
    file delete $garbled $missing $not_a_number $infinite
} -match glob -result {{1 {{cet point: *garbled.txt line 5: 'x' is not a finite number} {cet point: FAIL}}} {1 {{cet point: *missing.txt line 5: '1.0 1e-4' is not log10 tau_C, log10 tau_E and impact} {cet point: FAIL}}} {1 {{cet point: *not_a_number.txt line 6: 'nan' is not a finite number} {cet point: FAIL}}} {1 {{cet point: *infinite.txt line 7: '-inf' is not a finite number} {cet point: FAIL}}}}

test cet-5.4 {a list shorter than its first line says, or without that line, fails} -body {
    set short [wide_list_copy short.txt {apply {{lines} {lrange $lines 0 end-1}}}]
    set headless [wide_list_copy headless.txt {apply {{lines} {lrange $lines 1 end}}}]
    list [cet_point $short] [cet_point $headless] [cet_point [file join $::tests_dir cases no_such_list.txt]]
} -cleanup {
    file delete $short $headless
} -match glob -result {{1 {{cet point: *short.txt holds 39 traps, its first line 40} {cet point: FAIL}}} {1 {{cet point: *headless.txt: first line does not name the generator's arguments} {cet point: FAIL}}} {1 {{cet point: cannot read the trap list: couldn't open "*no_such_list.txt": no such file or directory} {cet point: FAIL}}}}

# One impact changed from the generator's: the plain side reads the list
# and the product regenerates it, so the shifts part.
test cet-5.5 {a list that is not its generator's output fails the comparison} -body {
    set changed [wide_list_copy changed.txt {apply {{lines} {
        lassign [lindex $lines 4] capture emission impact
        lreplace $lines 4 4 [list $capture $emission [expr {$impact * 1.001}]]
    }}}]
    list [catch {exec tclsh [file join $::tests_dir cet_point.tcl] $changed 2>@1} output] \
         [lsearch -all -inline [split $output \n] {* shift differs *}] [lindex [cet_point $changed] 1 end]
} -cleanup {
    file delete $changed
} -result {1 {{cet point: 1.80 V peak shift differs from the plain computation by more than 1e-6 relative} {cet point: 1.98 V peak shift differs from the plain computation by more than 1e-6 relative}} {cet point: FAIL}}

# The trap at log10 tau_C 3.42, log10 tau_E 13.97 carries about 34 % of
# the end shift, so its impact raised by 4e-6 moves the end by 1.35e-6
# relative, and raised by 2.7e-6 by 0.91e-6.
test cet-5.6 {a difference just past 1e-6 relative fails, one just inside passes} -body {
    set command {apply {{factor lines} {
        set index [lsearch -glob $lines {3.42097449899 *}]
        lassign [lindex $lines $index] capture emission impact
        lreplace $lines $index $index [list $capture $emission [format %.12g [expr {$impact * $factor}]]]
    }}}
    set past [wide_list_copy past.txt [list {*}$command 1.000004]]
    set inside [wide_list_copy inside.txt [list {*}$command 1.0000027]]
    list [catch {exec tclsh [file join $::tests_dir cet_point.tcl] $past 2>@1} output] \
         [lsearch -all -inline [split $output \n] {* shift differs *}] [cet_point $inside]
} -cleanup {
    file delete $past $inside
} -result {1 {{cet point: 1.80 V end shift differs from the plain computation by more than 1e-6 relative} {cet point: 1.98 V end shift differs from the plain computation by more than 1e-6 relative}} {0 {{cet point: 1.98 V end 0.813015667 mV product, 0.813016294 mV plain} {cet point: pass}}}}

# The edge zone of the low tau_C edge ends at log10 tau_C -8.375; the
# list's two traps there are moved just outside it and just inside it. Just
# inside, the list passes the edge check and then fails the comparison,
# because the product regenerates the list unmoved.
test cet-5.7 {the edge check: traps just outside the zone fail it, just inside pass it} -body {
    set command {apply {{value lines} {
        lmap line $lines {
            if {![string match #* $line] && [lindex $line 0] < -8.375} {
                set line [lreplace $line 0 0 $value]
            }
            set line
        }
    }}}
    set outside [wide_list_copy outside.txt [list {*}$command -8.374]]
    set inside [wide_list_copy inside.txt [list {*}$command -8.376]]
    list [cet_point $outside] [catch {exec tclsh [file join $::tests_dir cet_point.tcl] $inside 2>@1} output] \
         [string match "*no trap within*" $output] [string match "*shift differs from the plain computation*" $output]
} -cleanup {
    file delete $outside $inside
} -match glob -result {{1 {{cet point: *outside.txt has no trap within 4 bins of the low tau_C edge or the high tau_E edge} {cet point: FAIL}}} 1 0 1}

cleanupTests
