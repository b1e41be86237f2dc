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

# NOISE SWEEP

test knee-1 {seven codes around the knee of the fitted curve, the typical fit} -body {
    lassign [coldstart::noise_codes {tail_start 6 swing_offset 2.47204 swing_slope 0.11837 swing_ceiling 2.29715
        swing_knee 0.977863}] knee codes
    list [within $knee 16.138 0.001] $codes
} -result {ok {13 14 15 16 17 18 19}}

test knee-2 {a sharp knee sits where the rising line meets the ceiling} -body {
    lassign [coldstart::noise_codes {tail_start 4 swing_offset 2.0 swing_slope 0.1 swing_ceiling 1.04
        swing_knee 40}] knee codes
    list [within $knee 12.4 0.05] $codes
} -result {ok {9 10 11 12 13 14 15}}

test knee-3 {a curve that flattens only past code 28 fails} -body {
    coldstart::noise_codes {tail_start 4 swing_offset 2.0 swing_slope 0.05 swing_ceiling 5.0 swing_knee 40}
} -returnCodes error -match glob -result {*leaves no three codes*}

test knee-4 {a missing ceiling fails} -body {
    coldstart::noise_codes {tail_start 6 swing_offset 2.0 swing_slope 0.1 swing_knee 2}
} -returnCodes error -match glob -result {*no number swing_ceiling*}

proc sweep_results {levels} {
    lmap {code level} $levels {dict create code $code pn_10mhz_dbc $level}
}

test excess-1 {the calibrated code above the sweep's best} -body {
    within [coldstart::calibrated_excess [sweep_results {14 -131.2 15 -132.0 16 -131.4}] 16 pn_10mhz_dbc] 0.6 1e-9
} -result ok

test excess-2 {the same levels in the other order} -body {
    within [coldstart::calibrated_excess [sweep_results {16 -131.4 15 -132.0 14 -131.2}] 16 pn_10mhz_dbc] 0.6 1e-9
} -result ok

test excess-3 {the calibrated code at the best gives zero} -body {
    within [coldstart::calibrated_excess [sweep_results {15 -130.0 16 -132.5 17 -131.0}] 16 pn_10mhz_dbc] 0.0 1e-9
} -result ok

test excess-4 {a sweep without the calibrated code fails} -body {
    coldstart::calibrated_excess [sweep_results {14 -131.2 15 -132.0}] 16 pn_10mhz_dbc
} -returnCodes error -match glob -result {*no calibrated code 16*}

test excess-5 {a garbled level fails} -body {
    coldstart::calibrated_excess [sweep_results {15 -132.0 16 n/a}] 16 pn_10mhz_dbc
} -returnCodes error -match glob -result {*no number pn_10mhz_dbc*}

test quietest-1 {the code of the least level} -body {
    list [coldstart::quietest_code {13 -104.2 14 -106.9 15 -105.0}] [coldstart::quietest_code {15 -105.0 14 -106.9 13 -104.2}]
} -result {14 14}

test quietest-2 {odd pairs fail} -body {
    coldstart::quietest_code {13 -104.2 14}
} -returnCodes error -match glob -result {*is not*pairs*}

test merit-1 {figure of merit of a known oscillator} -body {
    within [oscnoise::figure_of_merit -110.0 4e9 1e6 5e-3] 175.05 0.01
} -result ok

test merit-2 {ten times the power costs 10 dB} -body {
    within [expr {[oscnoise::figure_of_merit -110.0 4e9 1e6 5e-3] - [oscnoise::figure_of_merit -110.0 4e9 1e6 5e-2]}] 10.0 1e-9
} -result ok

test merit-3 {no power fails} -body {
    oscnoise::figure_of_merit -110.0 4e9 1e6 0
} -returnCodes error -match glob -result {*must be positive*}

proc sweep_result {code level} {
    dict create code $code pn_1mhz_dbc $level pn_10mhz_dbc [expr {$level - 27.0}] pushing_mhz_per_ma -54.5 \
        frequency_hz 4e9 core_power_w 5e-3
}

test sweep-1 {the sweep table in code order with its figures of merit} -body {
    set path [makeFile {} sweep_table.txt]
    oscnoise::write_sweep $path [list [sweep_result 17 -106.0] [sweep_result 16 -110.0]] "test sweep"
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lrange $lines 1 end
} -result {{# test sweep} {code pn_1mhz_dbc pn_10mhz_dbc fom_1mhz_db fom_10mhz_db pushing_mhz_per_ma frequency_mhz core_power_mw} {16 -110.00 -137.00 175.05 182.05 -54.500 4000.000 5.000} {17 -106.00 -133.00 171.05 178.05 -54.500 4000.000 5.000}}

test sweep-2 {a result without its power fails} -body {
    oscnoise::write_sweep [makeFile {} sweep_bad.txt] [list [dict remove [sweep_result 16 -110.0] core_power_w]] "test"
} -returnCodes error -match glob -result {*no number core_power_w*}

test push-1 {levels none, up and down, each read after the settling} -body {
    set folder [makeDirectory push_schedule]
    set schedule [oscnoise::push_schedule $folder 50e-9]
    set channel [open [file join $folder pushes.txt]]
    set rows [lmap line [split [string trim [read $channel]] \n] {
        if {[string match #* $line]} continue
        lmap value $line {format %.4g $value}
    }]
    close $channel
    list $rows [within [dict get $schedule stop] 65.1e-9 1e-15] [dict get $schedule source]
} -result {{{5e-08 5e-08 5.3e-08 0} {5.3e-08 5.6e-08 5.9e-08 4e-05} {5.9e-08 6.2e-08 6.5e-08 -4e-05}} ok {pwl(0 0 5.000000e-08 0.0000e+00 5.010000e-08 0.0000e+00 5.300000e-08 0.0000e+00 5.310000e-08 4.0000e-05 5.900000e-08 4.0000e-05 5.910000e-08 -4.0000e-05)}}

test push-2 {a garbled start fails} -body {
    oscnoise::push_schedule [makeDirectory push_bad] 50ns
} -returnCodes error -match glob -result {*is not a time*}

# SCRIPT FIGURES
test script_figures-1 {numbers printed as name = value join the result} -body {
    set figures [oscnoise::script_figures caller "note\nsine_error_db = 0.25\n  sine_lag_deg=-1.5  \n" \
        {sine_error_db sine_lag_deg} [dict create cpu 12]]
    list [dict get $figures cpu] [dict get $figures sine_error_db] [dict get $figures sine_lag_deg]
} -result {12 0.25 -1.5}

test script_figures-2 {a missing figure fails and names its caller} -body {
    oscnoise::script_figures oscnoise::sine_check "sine_error_db = 0.25" {sine_error_db sine_lag_deg}
} -returnCodes error -result {oscnoise::sine_check: model/oscillator_noise.py gave no number sine_lag_deg}

test script_figures-3 {a garbled figure fails} -body {
    oscnoise::script_figures caller "sine_error_db = 0.2x5" {sine_error_db}
} -returnCodes error -result {caller: model/oscillator_noise.py gave no number sine_error_db}

cleanupTests
