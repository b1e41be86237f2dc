package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root measure wave.tcl]
source [file join $root benches gain.tcl]

set pi [expr {acos(-1.0)}]

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Impedance table of a complex function of s, 50 points a decade from 1 kHz to 1 GHz.
proc table {body} {
    set rows {}
    for {set k 0} {$k <= 300} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 50.0)}]
        set w [expr {2.0 * acos(-1.0) * $f}]
        lassign [apply [list w $body] $w] re im
        lappend rows [list $f $re $im]
    }
    return $rows
}

# Type-2 filter (1 + s/wz) / (s C (1 + s/wp)), C chosen so that |L| = 1 at sqrt(wz wp).
proc type2 {fz fp icp kvco ratio} {
    set pi [expr {acos(-1.0)}]
    set wz [expr {2.0 * $pi * $fz}]
    set wp [expr {2.0 * $pi * $fp}]
    set wc [expr {sqrt($wz * $wp)}]
    set c [expr {$icp * $kvco / ($ratio * $wc * $wc) * hypot(1.0, $wc / $wz) / hypot(1.0, $wc / $wp)}]
    table [format {
        set num_re 1.0; set num_im [expr {$w / %1$s}]
        set den_re [expr {-$w * $w * %3$s / %2$s}]; set den_im [expr {$w * %3$s}]
        set d [expr {$den_re * $den_re + $den_im * $den_im}]
        list [expr {($num_re * $den_re + $num_im * $den_im) / $d}] [expr {($num_im * $den_re - $num_re * $den_im) / $d}]
    } $wz $wp $c]
}

# LOOP EQUATIONS

test integrator-crossover {a constant impedance gives a pure integrator, fc = Icp R Kvco / (2 pi N)} -body {
    set crossing [gain::crossover [gain::open_loop [table {list 8000.0 0.0}] 400e-6 200e6 32 {1 0} 0]]
    list [within [dict get $crossing frequency] [expr {400e-6 * 8000 * 200e6 / (2 * $pi * 32)}] 1e3] \
        [within [dict get $crossing phase_margin] 90.0 1e-6]
} -result {ok ok}

test integrator-current-and-gain {Icp and Kvco each scale the crossover in proportion} -body {
    set base [dict get [gain::crossover [gain::open_loop [table {list 8000.0 0.0}] 400e-6 110e6 32 {1 0} 0]] frequency]
    set icp [dict get [gain::crossover [gain::open_loop [table {list 8000.0 0.0}] 800e-6 110e6 32 {1 0} 0]] frequency]
    set kvco [dict get [gain::crossover [gain::open_loop [table {list 8000.0 0.0}] 400e-6 220e6 32 {1 0} 0]] frequency]
    list [within [expr {$icp / $base}] 2.0 1e-4] [within [expr {$kvco / $base}] 2.0 1e-4] \
        [within $base [expr {400e-6 * 8000 * 110e6 / (2 * $pi * 32)}] 1e3]
} -result {ok ok ok}

test zero-pole-margin {zero and pole a factor 16 apart with the crossover between them} -body {
    set crossing [gain::crossover [gain::open_loop [type2 0.4e6 6.4e6 400e-6 160e6 32] 400e-6 160e6 32 {1 0} 0]]
    set expected [expr {(atan(4.0) - atan(0.25)) * 180.0 / $pi}]
    list [within [dict get $crossing frequency] 1.6e6 2e3] [within [dict get $crossing phase_margin] $expected 0.02]
} -result {ok ok}

test delay-lowers-margin {the sampling delay takes w T/2 from the margin and leaves the crossover} -body {
    set delayed [gain::crossover [gain::open_loop [type2 0.4e6 6.4e6 400e-6 160e6 32] 400e-6 160e6 32 {1 0} 4e-9]]
    set expected [expr {(atan(4.0) - atan(0.25) - 2.0 * $pi * 1.6e6 * 4e-9) * 180.0 / $pi}]
    list [within [dict get $delayed frequency] 1.6e6 2e3] [within [dict get $delayed phase_margin] $expected 0.02]
} -result {ok ok}

test open-loop-point {magnitude and phase of one point with a doublet and the delay} -body {
    set row [lindex [gain::open_loop {{1e6 1000.0 -1000.0} {2e6 500.0 -500.0}} 400e-6 200e6 32 {0.5 100e-9} 4e-9] 0]
    set w [expr {2.0 * $pi * 1e6}]
    set magnitude [expr {400e-6 * hypot(1000.0, 1000.0) * 200e6 / (32 * $w) * hypot(1.0, 0.5 * $w * 100e-9) / hypot(1.0, $w * 100e-9)}]
    set phase [expr {(-$pi / 4.0 - $pi / 2.0 + atan(0.5 * $w * 100e-9) - atan($w * 100e-9) - $w * 4e-9) * 180.0 / $pi}]
    list [within [lindex $row 1] $magnitude [expr {1e-9 * $magnitude}]] [within [lindex $row 2] $phase 1e-9]
} -result {ok ok}

test lead-doublet-adds-phase {a share above one adds phase, below one takes it} -body {
    set lead [lindex [gain::open_loop {{1e6 1.0 0.0} {2e6 1.0 0.0}} 1.0 1.0 1 {2.0 100e-9} 0] 0 2]
    set lag [lindex [gain::open_loop {{1e6 1.0 0.0} {2e6 1.0 0.0}} 1.0 1.0 1 {0.5 100e-9} 0] 0 2]
    list [expr {$lead > -90.0}] [expr {$lag < -90.0}]
} -result {1 1}

test phase-unwrapped {an impedance that turns past -180 degrees keeps a continuous phase} -body {
    set rows {}
    foreach f {1e6 2e6 3e6} angle {-170 -185 -200} {
        lappend rows [list $f [expr {cos($angle * $pi / 180.0)}] [expr {sin($angle * $pi / 180.0)}]]
    }
    set phases [lmap row [gain::open_loop $rows 1.0 1.0 1 {1 0} 0] {format %.3f [lindex $row 2]}]
} -result {-260.000 -275.000 -290.000}

test closed-loop-integrator {the closed loop of a pure integrator is -3 dB at its crossover} -body {
    set fc [expr {400e-6 * 8000 * 200e6 / (2 * $pi * 32)}]
    within [gain::closed_loop [gain::open_loop [table {list 8000.0 0.0}] 400e-6 200e6 32 {1 0} 0]] $fc 2e3
} -result ok

test crossover-starts-low {a sweep that starts below unity gain fails} -body {
    gain::crossover {{1e6 0.5 -90} {2e6 0.25 -90}}
} -returnCodes error -match glob -result {*starts above the crossover*}

test crossover-never {a sweep that stays above unity gain fails} -body {
    gain::crossover {{1e6 5 -90} {2e6 2 -90}}
} -returnCodes error -match glob -result {*stays above 1*}

test open-loop-bad-gain {a non-number or negative gain fails} -body {
    list [catch {gain::open_loop {{1e6 1 0} {2e6 1 0}} 400e-6 abc 32 {1 0} 0}] \
        [catch {gain::open_loop {{1e6 1 0} {2e6 1 0}} 400e-6 -200e6 32 {1 0} 0}]
} -result {1 1}

test loop-gain-ends {the margins at 110 and 220 MHz/V use those gains, not the measured one} -body {
    set rows [table {list 8000.0 0.0}]
    set loop [gain::loop $rows 400e-6 160e6 {1 0}]
    list [within [dict get $loop bandwidth_low] [expr {400e-6 * 8000 * 110e6 / (2 * $pi * 32)}] 1e3] \
        [within [dict get $loop bandwidth_high] [expr {400e-6 * 8000 * 220e6 / (2 * $pi * 32)}] 1e3] \
        [within [dict get $loop bandwidth] [expr {400e-6 * 8000 * 160e6 / (2 * $pi * 32)}] 1e3]
} -result {ok ok ok}

# FILTER RUN OUTPUT

test impedance-good {a hand-written .ac file of a 1 kohm, 1 nF parallel RC} -body {
    set rows [gain::impedance [file join $cases gain_ac_good.txt]]
    lassign [lindex $rows 4] f re im
    list [llength $rows] [within $f 1e4 1e-3] [within $re 996.0676824 1e-6] [within $im -62.58477827 1e-6]
} -result {13 ok ok ok}

test impedance-garbled {a garbled number fails} -body {
    gain::impedance [file join $cases gain_ac_garbled.txt]
} -returnCodes error -match glob -result {*line 6*}

test impedance-no-imaginary {a file without the zi column fails} -body {
    gain::impedance [file join $cases gain_ac_no_imaginary.txt]
} -returnCodes error -match glob -result {*no column zi*}

test impedance-backwards {frequencies that do not rise fail} -body {
    gain::impedance [file join $cases gain_ac_backwards.txt]
} -returnCodes error -match glob -result {*do not rise*}

test impedance-short {too few points fail} -body {
    gain::impedance [file join $cases gain_ac_short.txt]
} -returnCodes error -match glob -result {*5 points*}

test impedance-missing {a missing file fails} -body {
    gain::impedance [file join $cases gain_ac_none.txt]
} -returnCodes error -match glob -result {*no such file*}

# BAND SEARCH

proc falling {start slope band} {
    expr {$start - $band * $slope}
}

test search-slower-nearer {the slower neighbour is chosen when it lies nearer, as in the trials 8 4 6 7} -body {
    set search [gain::search_band {falling 4.45e9 57e6}]
    list [dict get $search band] [dict keys [dict get $search frequencies]]
} -result {8 {8 4 6 7}}

test search-kept-nearer {the kept band stays when it lies nearer} -body {
    dict get [gain::search_band {falling 4.43e9 60e6}] band
} -result 7

test search-neighbour-order {the same pair in the other order of distance} -body {
    list [dict get [gain::search_band {falling 4.4e9 60e6}] band] [dict get [gain::search_band {falling 4.44e9 60e6}] band]
} -result {7 7}

test search-all-fast {every band above the target gives the slowest band} -body {
    dict get [gain::search_band {falling 5.0e9 10e6}] band
} -result 15

test search-all-slow {every band below the target gives band 0} -body {
    dict get [gain::search_band {falling 3.5e9 10e6}] band
} -result 0

test search-garbled {a measurement that is not a number fails} -body {
    gain::search_band {apply {{band} {return abc}}}
} -returnCodes error -match glob -result {*not a number*}

# TAIL CALIBRATION

proc threshold {knee code} {
    expr {$code >= $knee}
}

test calibrate-trials {a threshold at code 15 gives 15 after the trials 16 8 12 14 15} -body {
    set calibration [gain::calibrate {threshold 15}]
    list [dict get $calibration code] [dict get $calibration trials]
} -result {15 {16 1 8 0 12 0 14 0 15 1}}

test calibrate-every-knee {every threshold from 1 to 31 comes back as the code} -body {
    set wrong {}
    for {set knee 1} {$knee <= 31} {incr knee} {
        set code [dict get [gain::calibrate [list threshold $knee]] code]
        if {$code != $knee} { lappend wrong $knee $code }
    }
    set wrong
} -result {}

test calibrate-none {no code reaching the threshold gives the fallback code} -body {
    list [dict get [gain::calibrate {threshold 32}] code] [dict get [gain::calibrate {threshold 32} 20] code]
} -result {25 20}

test calibrate-garbled {a decision that is not 0 or 1 fails} -body {
    gain::calibrate {apply {{code} {return high}}}
} -returnCodes error -match glob -result {*not 0 or 1*}

# DOUBLET

proc settling {share tau change step count} {
    set trace {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        lappend trace [list $t [expr {$change * (1.0 - (1.0 - $share) * exp(-$t / $tau))}]]
    }
    return $trace
}

test doublet-lag {a lag doublet of share 0.9 and 58 ns} -body {
    set fit [gain::fit_doublet [settling 0.9 58e-9 -4.4e6 0.25e-9 320] 0.0]
    list [within [dict get $fit fast_share] 0.9 1e-4] [within [dict get $fit tau] 58e-9 0.1e-9] \
        [within [dict get $fit change] -4.4e6 100.0]
} -result {ok ok ok}

test doublet-half {a share of 0.5 and 20 ns, from a baseline of 4 GHz} -body {
    set trace [lmap point [settling 0.5 20e-9 2e6 0.25e-9 320] {list [lindex $point 0] [expr {4e9 + [lindex $point 1]}]}]
    set fit [gain::fit_doublet $trace 4e9]
    list [within [dict get $fit fast_share] 0.5 1e-4] [within [dict get $fit tau] 20e-9 0.05e-9] \
        [within [dict get $fit change] 2e6 100.0]
} -result {ok ok ok}

test doublet-long {a tau just inside the trace's span is found} -body {
    set fit [gain::fit_doublet [settling 0.87 61e-9 -3.6e6 0.25e-9 256] 0.0]
    list [within [dict get $fit fast_share] 0.87 1e-4] [within [dict get $fit tau] 61e-9 0.1e-9] \
        [within [dict get $fit change] -3.6e6 100.0]
} -result {ok ok ok}

test doublet-ramp {a trace that ramps without settling fails} -body {
    set trace {}
    for {set k 0} {$k < 256} {incr k} {
        set t [expr {$k * 0.25e-9}]
        lappend trace [list $t [expr {-3.0e6 - 1.0e13 * $t}]]
    }
    gain::fit_doublet $trace 0.0
} -returnCodes error -match glob -result {*settling time lies outside*}

test doublet-few {fewer than 20 points after the skip fail} -body {
    gain::fit_doublet [settling 0.9 58e-9 -4.4e6 0.25e-9 10] 0.0
} -returnCodes error -match glob -result {*at least 20*}

test doublet-garbled {a garbled trace point fails} -body {
    gain::fit_doublet [linsert [settling 0.9 58e-9 -4.4e6 0.25e-9 100] 50 {1e-8 x}] 0.0
} -returnCodes error -match glob -result {*not a number*}

test doublet-flat {a trace that does not move fails} -body {
    gain::fit_doublet [settling 0.9 58e-9 0.0 0.25e-9 100] 0.0
} -returnCodes error -match glob -result {*moves the frequency by nothing*}

# STEP CHARGE

# Charge current sampled every 5 ps for 100 ns: a 1 mA ripple at 8 GHz, and in the step run
# a pulse of 20 fC at 12 ns that decays in 1 ns.
proc charge_run {charge} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set currents {}
    for {set k 0} {$k <= 20000} {incr k} {
        set t [expr {$k * 5e-12}]
        set i [expr {1e-3 * sin(2.0 * $pi * 8e9 * $t + 0.3)}]
        if {$t >= 12e-9} {
            set i [expr {$i + $charge / 1e-9 * exp(-($t - 12e-9) / 1e-9)}]
        }
        lappend times $t
        lappend currents $i
    }
    dict create time $times charge_current $currents
}

test step-charge {the charge of the step comes back through the ripple} -body {
    within [gain::step_charge [charge_run 0.0] [charge_run 20e-15] 12e-9 4e-9] 20e-15 0.2e-15
} -result ok

test step-charge-sign {a negative charge keeps its sign} -body {
    within [gain::step_charge [charge_run 0.0] [charge_run -20e-15] 12e-9 4e-9] -20e-15 0.2e-15
} -result ok

test step-charge-column {a run without the current column fails} -body {
    gain::step_charge [dict create time {0 1e-9}] [charge_run 0.0] 12e-9 4e-9
} -returnCodes error -match glob -result {*no column charge_current*}

test step-trace {the run without the step is taken from the run with it at the same times} -body {
    set still {{0 10.0} {1 12.0} {2 14.0}}
    set step {{0.5 16.0} {1.5 20.0} {2.5 0.0}}
    gain::step_trace $still $step
} -result {{0.5 5.0} {1.5 7.0}}

cleanupTests
