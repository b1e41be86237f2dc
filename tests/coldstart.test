package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
source [file join $root benches coldstart.tcl]
set cases [file join $root tests cases]

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return "$value is not within $tolerance of $expected"
}

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Curves of three bands on shared v_centre 0.85 and v_width 0.4, five points each.
proc curves {} {
    set data [dict create]
    foreach band {0 1 2} centre {4.3e9 4.2e9 4.1e9} span {100e6 90e6 80e6} {
        foreach v {0.3 0.6 0.9 1.2 1.5} {
            dict lappend data $band [list $v [expr {$centre - $span * tanh(($v - 0.85) / 0.4)}]]
        }
    }
    return $data
}

proc swing_parameters {} {
    dict create tail_start 6 swing_offset 2.0 swing_slope 0.12 swing_ceiling 1.5 swing_knee 2.0
}

proc swing_points {} {
    set parameters [swing_parameters]
    lmap code {6 9 12 14 15 16 17 18 20 22 26 31} {
        list $code [logic::swing $parameters $code]
    }
}

# CALIBRATED CODE

test code-1 {lowest high decision with its lower neighbour swept and low} -body {
    coldstart::calibrated_code {12 13 14 15 16 20} {0 0 0 1 1 1}
} -result 15

test code-2 {a rise between codes not both swept fails} -body {
    coldstart::calibrated_code {12 14 16 20} {0 0 1 1}
} -returnCodes error -match glob -result {*not both swept*}

test code-3 {a decision that falls back to low fails} -body {
    coldstart::calibrated_code {12 13 14 15 16} {0 1 0 1 1}
} -returnCodes error -match glob -result {*falls back*}

test code-4 {no high decision fails} -body {
    coldstart::calibrated_code {12 13 14} {0 0 0}
} -returnCodes error -match glob -result {*no swept code*}

test code-5 {a high decision at the lowest code fails} -body {
    coldstart::calibrated_code {12 13 14} {1 1 1}
} -returnCodes error -match glob -result {*already reaches*}

test code-6 {a garbled decision fails} -body {
    coldstart::calibrated_code {12 13 14} {0 x 1}
} -returnCodes error -match glob -result {*decision "x"*}

test code-7 {unequal counts fail} -body {
    coldstart::calibrated_code {12 13 14} {0 1}
} -returnCodes error -match glob -result {*3 codes and 2 decisions*}

# SWING FIT

test swing-1 {the fit recovers the swing curve within 2 mV at every code} -body {
    set parameters [coldstart::fit_swing [swing_points]]
    expr {[lindex [coldstart::swing_errors $parameters [swing_points]] 0] < 2e-3}
} -result 1

test swing-2 {the fitted ceiling and slope are those of the curve} -body {
    set parameters [coldstart::fit_swing [swing_points]]
    list [within [dict get $parameters swing_ceiling] 1.5 0.05] [within [dict get $parameters swing_slope] 0.12 0.006] \
        [dict get $parameters tail_start]
} -result {ok ok 6}

test swing-3 {too few points fail} -body {
    coldstart::fit_swing [lrange [swing_points] 0 3]
} -returnCodes error -match glob -result {*at least 5*}

test swing-4 {a garbled point fails} -body {
    coldstart::fit_swing [lreplace [swing_points] 2 2 {12 high}]
} -returnCodes error -match glob -result {*not {code swing}*}

# TUNING CURVES

test curves-1 {shared v_centre and v_width recovered} -body {
    set fit [coldstart::fit_curves [curves]]
    list [within [dict get $fit v_centre] 0.85 1e-3] [within [dict get $fit v_width] 0.4 1e-3] \
        [within [dict get $fit max_error] 0 1e3]
} -result {ok ok ok}

test curves-2 {per-band centre and span, with the span's sign} -body {
    set bands [dict get [coldstart::fit_curves [curves]] bands]
    list [within [lindex [dict get $bands 0] 0] 4.3e9 1e4] [within [lindex [dict get $bands 0] 1] 100e6 1e4] \
        [within [lindex [dict get $bands 2] 1] 80e6 1e4]
} -result {ok ok ok}

test curves-3 {a band with four points fails} -body {
    set data [curves]
    dict set data 1 [lrange [dict get $data 1] 0 3]
    coldstart::fit_curves $data
} -returnCodes error -match glob -result {*band 1 has 4 distinct*}

test curves-4 {a garbled point fails} -body {
    set data [curves]
    dict set data 2 [lreplace [dict get $data 2] 0 0 {0.3}]
    coldstart::fit_curves $data
} -returnCodes error -match glob -result {*band 2 has a point*}

test lines-1 {three points a band at a fixed v_centre and v_width} -body {
    set data [dict create 5 [lmap v {0.6 0.9 1.2} {list $v [expr {4.0e9 - 50e6 * tanh(($v - 0.85) / 0.4)}]}]]
    lassign [coldstart::band_lines $data 0.85 0.4] sum lines
    lassign [dict get $lines 5] centre span
    list [within $centre 4.0e9 1] [within $span 50e6 1] [within $sum 0 1]
} -result {ok ok ok}

# SPAN LAW AND ONE-POINT BANDS

test polynomial-1 {a quadratic through three points, read between them} -body {
    set polynomial [coldstart::polynomial {{0 2.0} {8 10.0} {15 69.5}} 2]
    list [within [coldstart::polynomial_value $polynomial 4] -2.0 1e-9] \
        [within [coldstart::polynomial_value $polynomial 12] 38.0 1e-9]
} -result {ok ok}

test polynomial-2 {a falling line by least squares over four points} -body {
    set polynomial [coldstart::polynomial {{1 3.0} {2 1.0} {4 -3.0} {7 -9.0}} 1]
    within [coldstart::polynomial_value $polynomial 10] -15.0 1e-9
} -result ok

test polynomial-3 {two distinct x values do not fix a quadratic} -body {
    coldstart::polynomial {{0 1.0} {8 2.0} {8 3.0}} 2
} -returnCodes error -match glob -result {*2 distinct x values*}

test polynomial-4 {a garbled point fails} -body {
    coldstart::polynomial {{0 1.0} {8 x} {15 3.0}} 2
} -returnCodes error -match glob -result {*is not {x y}*}

test polynomial-5 {a negative degree fails} -body {
    coldstart::polynomial {{0 1.0} {8 2.0}} -1
} -returnCodes error -match glob -result {*not a whole number*}

# A span of 100 MHz at 4 GHz that grows by 0.05 of the centre, on v_centre 0.9 V and v_width 0.4 V.
proc span_law {} {
    coldstart::polynomial {{3.8e9 0.9e8} {4.0e9 1.0e8} {4.4e9 1.2e8}} 1
}

test point-1 {centre and span from a point below v_centre} -body {
    set f [expr {4.2e9 - 1.1e8 * tanh((0.5 - 0.9) / 0.4)}]
    lassign [coldstart::band_from_point [span_law] 0.9 0.4 [list 0.5 $f]] centre span
    list [within $centre 4.2e9 1e3] [within $span 1.1e8 1e3]
} -result {ok ok}

test point-2 {centre and span from a point above v_centre} -body {
    set f [expr {3.9e9 - 0.95e8 * tanh((1.3 - 0.9) / 0.4)}]
    lassign [coldstart::band_from_point [span_law] 0.9 0.4 [list 1.3 $f]] centre span
    list [within $centre 3.9e9 1e3] [within $span 0.95e8 1e3]
} -result {ok ok}

test point-3 {a garbled point fails} -body {
    coldstart::band_from_point [span_law] 0.9 0.4 {0.5 x}
} -returnCodes error -match glob -result {*is not {vctrl frequency}*}

# CORE SAVING

test saving-1 {saving of the calibrated code against the fallback} -body {
    within [coldstart::core_saving 6e-3 10e-3] 40.0 1e-9
} -result ok

test saving-2 {the order of the currents matters} -body {
    within [coldstart::core_saving 10e-3 6e-3] -66.667 1e-3
} -result ok

test saving-3 {a zero current fails} -body {
    coldstart::core_saving 6e-3 0
} -returnCodes error -match glob -result {*not a positive number*}

# PHASE ERROR

test phase-1 {mean of fb less ref over the measured cycles} -body {
    within [coldstart::phase_error [read_case coldstart_meas.log] {0.996e-6 1.004e-6}] 30e-12 1e-15
} -result ok

test phase-2 {fb before ref gives a negative error} -body {
    set text "ref_rise_1 = 1.00004e-06\nfb_rise_1 = 1.00001e-06\nedge_error_1 = -3.0e-11\n"
    within [coldstart::phase_error $text {0.996e-6}] -30e-12 1e-15
} -result ok

test phase-3 {a missing value fails} -body {
    coldstart::phase_error [read_case coldstart_meas.log] {0.996e-6 1.004e-6 1.012e-6}
} -returnCodes error -match glob -result {*0 values of ref_rise_3*}

test phase-4 {a rise outside its cycle fails} -body {
    coldstart::phase_error [read_case coldstart_meas.log] {0.980e-6 1.004e-6}
} -returnCodes error -match glob -result {*outside its cycle*}

test phase-5 {a garbled value fails} -body {
    coldstart::phase_error "ref_rise_1 = 1.0e-06x\nfb_rise_1 = 1.0e-06\nedge_error_1 = 0\n" {0.996e-6}
} -returnCodes error -match glob -result {*not a number*}

test phase-6 {an error line that disagrees with the rises fails} -body {
    coldstart::phase_error "ref_rise_1 = 1.0e-06\nfb_rise_1 = 1.00004e-06\nedge_error_1 = -4.0e-11\n" {0.996e-6}
} -returnCodes error -match glob -result {*the rises differ*}

test phase-7 {a missing error line fails} -body {
    coldstart::phase_error "ref_rise_1 = 1.0e-06\nfb_rise_1 = 1.00004e-06\n" {0.996e-6}
} -returnCodes error -match glob -result {*no single number edge_error_1*}

# Waves of a model at 4 GHz whose fb rises a given time after each ref rise.
proc locked_waves {delay} {
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * 4e9}]
    set phase [expr {-$omega * $delay - $omega * 2.0505e-9 + $omega * 0.6e-9 + 32 * 2.83}]
    set times {}
    for {set k 0} {$k <= 100} {incr k} { lappend times [expr {0.9e-6 + $k * 2e-9}] }
    dict create time $times v(phase) [lrepeat 101 $phase] v(frequency) [lrepeat 101 4.0]
}

test model-1 {fb 10 ps after ref} -body {
    within [coldstart::model_phase_error [locked_waves 10e-12] {divider_delay 0.6e-9} [coldstart::edge_windows 1.08e-6 3]] 10e-12 1e-15
} -result ok

test model-2 {fb 25 ps before ref} -body {
    within [coldstart::model_phase_error [locked_waves -25e-12] {divider_delay 0.6e-9} [coldstart::edge_windows 1.08e-6 1]] -25e-12 1e-15
} -result ok

test model-3 {a missing divider delay fails} -body {
    coldstart::model_phase_error [locked_waves 0] {} [coldstart::edge_windows 1.08e-6 1]
} -returnCodes error -match glob -result {*divider_delay is not set*}

test model-4 {a cycle outside the run fails} -body {
    coldstart::model_phase_error [locked_waves 0] {divider_delay 0.6e-9} [coldstart::edge_windows 1.3e-6 1]
} -returnCodes error -match glob -result {*outside*}

test windows-1 {the last ten cycles before the stop, one ref period apart} -body {
    set windows [coldstart::edge_windows 21e-6 10]
    list [llength $windows] [within [expr {[lindex $windows 1] - [lindex $windows 0]}] 8e-9 1e-15] \
        [expr {[lindex $windows end] + 8e-9 < 21e-6}]
} -result {10 ok 1}

# RUN FILES

test words-1 {a write word} -body {
    coldstart::script_words {{write 0 1} {read 3 0 3}}
} -result {10010000 23000003 00000000}

test words-2 {an unknown operation fails} -body {
    coldstart::script_words {{jump 0 1}}
} -returnCodes error -match glob -result {*unknown operation*}

test cpu-1 {user and system time of the children} -body {
    within [coldstart::cpu_seconds "0m0.01s 0m0.00s\n1m2.50s 0m0.50s\n"] 63.0 1e-9
} -result ok

test cpu-2 {a garbled times output fails} -body {
    coldstart::cpu_seconds "0m0.01s 0m0.00s\n"
} -returnCodes error -match glob -result {*no run time*}

cleanupTests
