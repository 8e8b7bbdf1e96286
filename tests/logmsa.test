# ---------------------------------------------------------------------------
# logmsa.test : mission-aware log law, transitions and fit
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set params {K 1.0 B 0.02 beta 0.6 tau_c 1e4 tau_e 1e6 e0 0.1 tox 2.0}

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc test_mission {phases} {
    ::wearchar::mission::create logmsacase $phases 86400
}

# ---------------------------------------------------------------------------
# Equations 3.4 and 3.5
# ---------------------------------------------------------------------------

# A = 1.0 exp(-0.1 / (8.617333e-5 x 350)) exp(0.02 x 1.5 / (2.0 x 8.617333e-5
# x 350)) = exp(-3.315579 + 0.497337) = 0.0597109
test logmsa-1.1 {factor A(V,T) of Equation 3.5 by hand} -body {
    close_to [::wearchar::logmsa::factor $params 350 1.5] 0.0597109346564338
} -result 1

# tr = 0: 0.0597109 ln(1 + 1e5 / 1e4) = 0.0597109 x 2.397895 = 0.143181;
# tr = 3e6 s: (1 / (1 + 3))^0.6 = 0.435275, ln(1 + 4.35275) x 0.0597109
# = 0.100172
test logmsa-1.2 {Equation 3.4 with and without relaxation by hand} -body {
    list [close_to [::wearchar::logmsa::constant $params 350 1.5 1e5 0] 0.143180567947035] \
         [close_to [::wearchar::logmsa::constant $params 350 1.5 1e5 3e6] 0.100171719230205]
} -result {1 1}

test logmsa-1.3 {with tr = 0 Equation 3.4 is A ln(1 + ts / tau_C) for any beta} -body {
    set results {}
    foreach beta {0.0 0.3 1.0} {
        set case [dict replace $params beta $beta]
        foreach ts {1.0 1e3 1e7} {
            lappend results [close_to [::wearchar::logmsa::constant $case 400 1.8 $ts 0] \
                [expr {[::wearchar::logmsa::factor $case 400 1.8] * log(1.0 + $ts / 1e4)}]]
        }
    }
    lsort -unique $results
} -result 1

test logmsa-1.4 {a longer relaxation time never raises the shift} -body {
    set bad {}
    foreach beta {0.0 0.5 1.0} {
        set case [dict replace $params beta $beta]
        set last ""
        foreach tr {0 1 10 1e3 1e5 1e6 1e7 1e9} {
            set volts [::wearchar::logmsa::constant $case 400 1.8 1e5 $tr]
            if {$last ne "" && $volts > $last} {
                lappend bad "$beta $tr"
            }
            set last $volts
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

test logmsa-2.1 {missing, negative or garbled K, B or beta fail by name} -body {
    set messages {}
    foreach {key value} {K -1.0 B -0.01 beta -0.1 K 0 K word} {
        catch {::wearchar::logmsa::check [dict replace $params $key $value]} message
        lappend messages $message
    }
    foreach key {K B beta} {
        catch {::wearchar::logmsa::check [dict remove $params $key]} message
        lappend messages $message
    }
    join $messages \n
} -result {wearchar: logmsa: parameter K -1.0 must be greater than 0
wearchar: logmsa: parameter B -0.01 must not be negative
wearchar: logmsa: parameter beta -0.1 must not be negative
wearchar: logmsa: parameter K 0 must be greater than 0
wearchar: logmsa: parameter K 'word' is not a number
wearchar: logmsa: parameter K is missing
wearchar: logmsa: parameter B is missing
wearchar: logmsa: parameter beta is missing}

test logmsa-2.2 {beta just past 1 fails, 1 and 0 pass, B 0 passes} -body {
    list [catch {::wearchar::logmsa::check [dict replace $params beta 1.000001]} message] $message \
         [catch {::wearchar::logmsa::check [dict replace $params beta 1.0]}] \
         [catch {::wearchar::logmsa::check [dict replace $params beta 0.0 B 0.0]}]
} -result {1 {wearchar: logmsa: parameter beta 1.000001 must not exceed 1} 0 0}

test logmsa-2.3 {a mission with bad parameters fails before any step} -body {
    set mission [test_mission {{stress 400K duty 1 years 1}}]
    catch {::wearchar::logmsa::mission [dict replace $params B -1] $mission 1.0 1.8} message
    set message
} -result {wearchar: logmsa: parameter B -1 must not be negative}

proc ageing_copy {edit} {
    set text [::wearchar::read_file [file join $::repo_root kits sky130_fd_sc_hd ageing.tcl]]
    set path [file join [::tcltest::temporaryDirectory] ageing-[pid].tcl]
    ::wearchar::write_file $path [{*}$edit $text]
    return $path
}

test logmsa-2.4 {an ageing file without the logmsa block fails} -body {
    set path [ageing_copy {apply {{text} {regsub -line {^set logmsa .*$} $text {}}}}]
    catch {::wearchar::methods::read_ageing $path} message
    string map [list $path PATH] $message
} -cleanup {
    file delete $path
} -result {wearchar: PATH: ageing file lacks the logmsa block (logmsa {tox NM supplies {V ...}})}

test logmsa-2.5 {a garbled logmsa block, one supply, a repeated supply or a bad tox fail} -body {
    set messages {}
    foreach block {{tox 4.23} {tox 4.23 supplies {1.8}} {tox 4.23 supplies {1.8 1.80}}
                   {tox -1 supplies {1.6 1.8}} {tox 4.23 supplies {1.6 x}}} {
        set path [ageing_copy [list apply {{block text} {
            regsub -line {^set logmsa .*$} $text [list set logmsa $block]
        }} $block]]
        catch {::wearchar::methods::read_ageing $path} message
        lappend messages [string map [list $path PATH] $message]
        file delete $path
    }
    join $messages \n
} -result {wearchar: PATH: logmsa block 'tox 4.23' is not {tox NM supplies {V ...}}
wearchar: PATH: logmsa supplies '1.8' must name two supplies at least, so that K and B separate
wearchar: PATH: logmsa supplies '1.8 1.80' repeat a value
wearchar: PATH: logmsa tox '-1' is not a positive thickness in nm
wearchar: PATH: logmsa supply 'x' is not a positive voltage}

test logmsa-2.6 {tox of the ageing file is the toxe of the kit's pfet_01v8 tt model card} -constraints pdk -body {
    set card [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__pfet_01v8__tt.pm3.spice]
    set pattern {^\+\s*toxe\s*=\s*\{?([0-9.]+(?:[eE][+-]?[0-9]+)?)}
    set toxe [lsort -unique [lmap {whole value} [regexp -all -inline -line $pattern [::wearchar::read_file $card]] {
        format %.6g [expr {$value * 1e9}]
    }]]
    list $toxe [dict get [::wearchar::methods::ageing sky130_fd_sc_hd] logmsa tox]
} -result {4.23 4.23}

# ---------------------------------------------------------------------------
# Missions
# ---------------------------------------------------------------------------

# expected values from tests/cases/logmsa_hand.py, written apart from the
# product code
test logmsa-3.1 {a constant scenario gives Equation 3.4 at its stress and relaxation times} -body {
    set mission [test_mission {{stress 350K duty 0.4 vdd 1.5 years 1}}]
    set result [::wearchar::logmsa::mission $params $mission 0.5 1.8]
    set seconds [expr {365.25 * 86400}]
    list [close_to [dict get $result end] \
              [::wearchar::logmsa::constant $params 350 1.5 [expr {0.2 * $seconds}] [expr {0.8 * $seconds}]]] \
         [expr {[dict get $result peak] == [dict get $result end]}]
} -result {1 1}

# high 1 year, low (duty 0.8) 1 year, high 1 year at 400 K: the
# relaxation meets the low curve after 7.8894e6 s at 0.625132 V, and the
# last phase degrades from an equivalent time of 1.05356e7 s
test logmsa-3.2 {a high-low-high mission through the transitions of Figure 3.9} -body {
    set mission [test_mission {{stress 400K duty 1 years 1} {stress 400K duty 0.8 years 1}
                               {stress 400K duty 1 years 1}}]
    set result [::wearchar::logmsa::mission $params $mission 1.0 1.8]
    list {*}[lmap value [dict get $result phases] expected {0.7465090637327018 0.6449255563949156 0.7731915826917464} {
        close_to $value $expected
    }] [close_to [dict get $result peak] 0.7731915826917464]
} -result {1 1 1 1}

# hot then cold: the relaxation meets the 370 K curve after 7.01473e6 s;
# cold then hot: the 400 K curve is joined at 7.67052e6 s
test logmsa-3.3 {two phases at different temperatures in both orders} -body {
    set hot_cold [::wearchar::logmsa::mission $params \
        [test_mission {{stress 400K duty 1 years 1} {stress 370K duty 1 years 1}}] 1.0 1.8]
    set cold_hot [::wearchar::logmsa::mission $params \
        [test_mission {{stress 370K duty 1 years 1} {stress 400K duty 1 years 1}}] 1.0 1.8]
    list [close_to [dict get $hot_cold end] 0.6684957406545329] \
         [close_to [dict get $hot_cold peak] 0.7465090637327018] \
         [close_to [dict get $cold_hot end] 0.7666620633805251] \
         [close_to [dict get $cold_hot peak] 0.7666620633805251] \
         [close_to [lindex [dict get $cold_hot phases] 0] 0.6155534914888581]
} -result {1 1 1 1 1}

test logmsa-3.4 {stress fraction 0 gives no shift} -body {
    set mission [test_mission {{stress 400K duty 1 years 3} {idle 300K years 7}}]
    ::wearchar::logmsa::mission $params $mission 0.0 1.8
} -result {peak 0.0 end 0.0 phases {0.0 0.0}}

test logmsa-3.5 {an idle phase relaxes and is not a powered moment} -body {
    set mission [test_mission {{stress 400K duty 1 years 1} {idle 300K years 1}}]
    set result [::wearchar::logmsa::mission $params $mission 1.0 1.8]
    list [expr {[dict get $result end] < [dict get $result peak]}] \
         [close_to [dict get $result peak] 0.7465090637327018]
} -result {1 1}

test logmsa-3.6 {stress stretch of s d = 0.5 equals one year of stress then one of relaxation} -body {
    # Equation 3.4 makes the two the same, so the relaxation after the
    # first phase reaches the half-duty curve exactly at the phase's end
    set mission [test_mission {{stress 400K duty 1 years 1} {stress 400K duty 0.5 years 1}}]
    set result [::wearchar::logmsa::mission $params $mission 1.0 1.8]
    set seconds [expr {365.25 * 86400}]
    close_to [dict get $result end] [::wearchar::logmsa::constant $params 400 1.8 $seconds $seconds] 1e-9
} -result 1

test logmsa-3.7 {a stress fraction outside 0 to 1 fails} -body {
    set mission [test_mission {{stress 400K duty 1 years 1}}]
    list [catch {::wearchar::logmsa::mission $params $mission 1.01 1.8} message] $message
} -result {1 {wearchar: logmsa: stress fraction '1.01' is not within 0 to 1}}

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

proc model_runs {params supplies span} {
    set runs {}
    set times [::wearchar::fit::log_times $span]
    foreach supply $supplies {
        foreach seconds $times {
            lappend runs 398.15 $supply $seconds 0.0 \
                [::wearchar::logmsa::constant $params 398.15 $supply $seconds 0.0]
        }
    }
    foreach seconds $times {
        lappend runs 398.15 1.8 $span $seconds [::wearchar::logmsa::constant $params 398.15 1.8 $span $seconds]
    }
    return $runs
}

# stated tolerance: 1e-4 relative on K, B and beta, 1e-9 V on the rms
test logmsa-4.1 {the fit recovers known K, B and beta from curves made with them} -body {
    set known {K 5000.0 B 0.1 beta 0.7 tau_c 1e6 tau_e 3e7 e0 0.5 tox 4.23}
    set fixed [dict remove $known K B beta]
    set fit [::wearchar::logmsa::fit [model_runs $known {1.62 1.8 1.98} 3e8] $fixed]
    list [close_to [dict get $fit K] 5000.0 1e-4] [close_to [dict get $fit B] 0.1 1e-4] \
         [close_to [dict get $fit beta] 0.7 1e-4] [expr {[dict get $fit rms] < 1e-9}] [dict get $fit points]
} -result {1 1 1 1 140}

test logmsa-4.2 {the fit holds beta at its bound of 1 when the curves want more} -body {
    set fixed {tau_c 1e6 tau_e 3e7 e0 0.5 tox 4.23}
    set runs [model_runs [dict merge $fixed {K 5000.0 B 0.1 beta 1.0}] {1.62 1.8} 3e8]
    # relaxation points made with beta 1.5, so beta 1 is the best allowed
    set steep {}
    foreach {kelvin vdd ts tr volts} $runs {
        if {$tr > 0} {
            set volts [expr {5000.0 * exp(-0.5 / (8.617333262e-5 * 398.15))
                * exp(0.1 * 1.8 / (4.23 * 8.617333262e-5 * 398.15))
                * log(1.0 + $ts / 1e6 * (1.0 + $tr / 3e7) ** -1.5)}]
        }
        lappend steep $kelvin $vdd $ts $tr $volts
    }
    set fit [::wearchar::logmsa::fit $steep $fixed]
    list [close_to [dict get $fit beta] 1.0 1e-6] [expr {[dict get $fit rms] > 0}]
} -result {1 1}

test logmsa-4.3 {runs at one supply, at two temperatures, or garbled fail} -body {
    set fixed {tau_c 1e6 tau_e 3e7 e0 0.5 tox 4.23}
    list [catch {::wearchar::logmsa::fit {398.15 1.8 1 0 0.01 398.15 1.8 10 0 0.02} $fixed} one] $one \
         [catch {::wearchar::logmsa::fit {398.15 1.8 1 0 0.01 300 1.6 10 0 0.02} $fixed} two] $two \
         [catch {::wearchar::logmsa::fit {398.15 1.8 1 0} $fixed} three] $three \
         [catch {::wearchar::logmsa::fit {398.15 1.8 1 0 x} $fixed} four] $four
} -result {1 {wearchar: fit: logmsa: K and B need runs at two supplies at least, got 1.8 V} 1 {wearchar: fit: logmsa: runs must share one temperature, got 300, 398.15 K} 1 {wearchar: fit: logmsa: runs must be {kelvin vdd ts tr volts} groups, got 4 values} 1 {wearchar: fit: logmsa: 'x' is not a non-negative number}}

test logmsa-4.4 {tau_C and tau_E are the geometric means of the kit's trap list} -body {
    set ageing [::wearchar::methods::ageing sky130_fd_sc_hd]
    set averages [::wearchar::logmsa::averages $ageing]
    set sums {0.0 0.0}
    set count 0
    foreach {log_c log_e impact} [::wearchar::cet::traps $ageing] {
        set sums [list [expr {[lindex $sums 0] + $log_c}] [expr {[lindex $sums 1] + $log_e}]]
        incr count
    }
    list [close_to [dict get $averages tau_c] [expr {10.0 ** ([lindex $sums 0] / $count)}]] \
         [close_to [dict get $averages tau_e] [expr {10.0 ** ([lindex $sums 1] / $count)}]] \
         [expr {[dict get $averages tau_c] > [dict get $averages tau_e]}] \
         [dict get $averages e0] $count
} -result {1 1 1 0.72962 20000}

# Curves of the law at 398.15 K with voltage coefficient c = B / (tox kB T)
# in 1/V and the given beta, K set so that the factor at 1.8 V is that of
# K 5000 and B 0.1. Values past a bound (beta above 1 or below 0, c below
# 0 or above 20 /V) make the fit stop on that bound.
proc coefficient_runs {c beta} {
    set fixed {tau_c 1e6 tau_e 3e7 e0 0.5 tox 4.23}
    set scale [expr {4.23 * 8.617333262e-5 * 398.15}]
    set B [expr {$c * $scale}]
    set K [expr {5000.0 * exp((0.1 - $B) * 1.8 / $scale)}]
    model_runs [dict merge $fixed [dict create K $K B $B beta $beta]] {1.62 1.8 1.98} 3e8
}

# at_bound with the bound of B given as c in 1/V, to nine digits
proc bounds_in_c {fit} {
    set scale [expr {4.23 * 8.617333262e-5 * 398.15}]
    set result {}
    foreach {name entry} [dict get $fit at_bound] {
        lassign $entry side bound
        if {$name eq "B"} {
            set bound [format %.9g [expr {$bound / $scale}]]
        }
        lappend result $name [list $side $bound]
    }
    return $result
}

test logmsa-4.5 {a fit held at each bound names that bound and only that one} -body {
    set fixed {tau_c 1e6 tau_e 3e7 e0 0.5 tox 4.23}
    set results {}
    foreach {c beta} {0.689 1.5  0.689 -0.5  -1.0 0.7  20.2 0.7} {
        set fit [::wearchar::logmsa::fit [coefficient_runs $c $beta] $fixed]
        lappend results [bounds_in_c $fit]
    }
    join $results \n
} -result {beta {upper 1.0}
beta {lower 0.0}
B {lower 0}
B {upper 20}}

# stated tolerance: beta within 1e-6 and c within 1e-5 /V of the values
# the curves were made with
test logmsa-4.6 {a fit just inside each bound names no bound} -body {
    set fixed {tau_c 1e6 tau_e 3e7 e0 0.5 tox 4.23}
    set scale [expr {4.23 * 8.617333262e-5 * 398.15}]
    set results {}
    foreach {c beta} {0.689 0.999  0.689 0.001  0.01 0.7  19.99 0.7} {
        set fit [::wearchar::logmsa::fit [coefficient_runs $c $beta] $fixed]
        lappend results [list [dict get $fit at_bound] \
            [expr {abs([dict get $fit beta] - $beta) < 1e-6}] \
            [expr {abs([dict get $fit B] / $scale - $c) < 1e-5}]]
    }
    join $results \n
} -result {{} 1 1
{} 1 1
{} 1 1
{} 1 1}

# With the kit's statistics, tau_C (the geometric mean of the trap list)
# is longer than the mission, so ln(1 + t/tau_C) stays nearly linear in t
# and cannot follow CET's slow growth, and beta ends on its upper bound.
# That miss stands in signoff/pending as wearchar:logmsa:beta_bound; the
# test passes while it is listed and fails once the row is stale.
test logmsa-4.7 {the kit's cabin fit holds beta and B inside their ranges, or the miss is listed} -body {
    set fit [::wearchar::logmsa::parameters [::wearchar::methods::ageing sky130_fd_sc_hd] \
                 [::wearchar::mission::create cabin7 {{stress 400K duty 0.5 years 3} {idle 300K years 7}} 86400]]
    set bound [dict get $fit at_bound]
    set listed [expr {"wearchar:logmsa:beta_bound" in
                      [::wearchar::verify::pending_rows [file join $::repo_root signoff pending]]}]
    if {[llength $bound] && $listed} {
        puts [format "logmsa-4.7: listed miss (wearchar:logmsa:beta_bound): %s, beta %.5g, rms %.2f mV, worst %.2f mV" \
                  $bound [dict get $fit beta] [expr {1e3 * [dict get $fit rms]}] [expr {1e3 * [dict get $fit worst]}]]
        return listed
    }
    if {![llength $bound] && !$listed} {
        return met
    }
    if {$listed} {
        return "no parameter on a bound, but wearchar:logmsa:beta_bound still stands in signoff/pending"
    }
    format "on a bound: %s" $bound
} -match regexp -result {^(met|listed)$}

# The least squares are flat at beta 1 or 0 when the curves were made
# with it, so the search stops short of the bound by more than its share.
test logmsa-4.8 {curves made with beta exactly 1 or 0 name no bound} -body {
    set fixed {tau_c 1e6 tau_e 3e7 e0 0.5 tox 4.23}
    set results {}
    foreach beta {1.0 0.0} {
        set fit [::wearchar::logmsa::fit [coefficient_runs 0.689 $beta] $fixed]
        lappend results [dict get $fit at_bound] [expr {abs([dict get $fit beta] - $beta) < 1e-6}]
    }
    set results
} -result {{} 1 {} 1}

# ---------------------------------------------------------------------------
# Cabin shift against a second computation
# ---------------------------------------------------------------------------

# The cabin mission is one stress phase then one idle phase, so the shift
# is Equation 3.4 at the stress phase's end, then the held relaxation
# curve over the idle years. Computed here in plain Tcl from the fitted
# parameters, without the product's procedures.
test logmsa-5.1 {one cabin shift against a plain Tcl computation} -body {
    set ageing [::wearchar::methods::ageing sky130_fd_sc_hd]
    set mission [::wearchar::mission::load cabin]
    set fit [::wearchar::logmsa::parameters $ageing $mission]
    set stress 0.5
    set product [::wearchar::logmsa::mission $fit $mission $stress 1.8]

    lassign [dict get $mission phases] hot idle
    dict with fit {}

    # tau_C and tau_E again from the trap list, not from the fit
    set sum_c 0.0
    set sum_e 0.0
    set count 0
    foreach {log_c log_e impact} [::wearchar::cet::traps $ageing] {
        set sum_c [expr {$sum_c + $log_c}]
        set sum_e [expr {$sum_e + $log_e}]
        incr count
    }
    set tau_c [expr {10.0 ** ($sum_c / $count)}]
    set tau_e [expr {10.0 ** ($sum_e / $count)}]
    set thermal [expr {8.617333262e-5 * [dict get $hot kelvin]}]
    set a [expr {$K * exp(-$e0 / $thermal) * exp($B * 1.8 / ($tox * $thermal))}]
    set year [expr {365.25 * 86400}]
    set x [expr {$stress * [dict get $hot duty]}]
    set ts [expr {$x * 3 * $year}]
    set tr [expr {(1.0 - $x) * 3 * $year}]
    set peak [expr {$a * log(1.0 + $ts / $tau_c * (1.0 + $tr / $tau_e) ** -$beta)}]
    set end [expr {$peak * log(1.0 + $ts / $tau_c * (1.0 + ($tr + 7 * $year) / $tau_e) ** -$beta)
                   / log(1.0 + $ts / $tau_c * (1.0 + $tr / $tau_e) ** -$beta)}]
    list [close_to [dict get $product peak] $peak] [close_to [dict get $product end] $end] \
         [expr {$end < $peak}]
} -result {1 1 1}

cleanupTests
