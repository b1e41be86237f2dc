package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure wave.tcl]
source [file join $root measure logic_post.tcl]
set cases [file join $root tests cases]

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return "$value is not within $tolerance of $expected"
}

# Sixteen bands 60 MHz apart with band 7 at 4.02 GHz, and the swing of the parameter file.
proc model {} {
    set result [dict create supply 1.8 v_centre 0.9 v_width 0.5 v_shift 0 pump_low 0.45 pump_high 1.35 \
        tail_start 4 swing_offset 2 swing_slope 0.1 swing_ceiling 1.6 swing_knee 3]
    for {set band 0} {$band < 16} {incr band} {
        dict set result f_centre_$band [expr {4.44e9 - 60e6 * $band}]
        dict set result f_span_$band 40e6
    }
    return $result
}

# PARAMETER FILE

test parameters-1 {a good file, with comments and a trailing note} -body {
    logic::parameters [file join $cases params_good.spice]
} -result {supply 1.8 f_centre_0 4.1e9 f_span_0 100e6 v_centre 0.9 v_width 0.5}

foreach {name file message} {
    2 params_suffix.spice {*not a number*}
    3 params_repeated.spice {*a second time*}
    4 params_element.spice {*not a .param line*}
    5 params_hex.spice {*not a number*}
    6 params_missing.spice {*cannot be read*}
    7 params_trailing.spice {*cannot be read*}
    8 empty.txt {*sets no parameter*}
    9 no_such.spice {*no such file*}
} {
    test parameters-$name "a bad file fails: $file" -body {
        logic::parameters [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# MODEL EQUATIONS

test frequency-1 {centre frequency at v_centre} -body {
    within [logic::frequency [model] 7 0.9] 4.02e9 1
} -result ok

test frequency-2 {a higher vctrl lowers the frequency by span times tanh} -body {
    within [logic::frequency [model] 7 1.4] [expr {4.02e9 - 40e6 * tanh(1.0)}] 1
} -result ok

test frequency-3 {a positive shift moves the curve to higher vctrl} -body {
    set values [model]
    dict set values v_shift 0.5
    within [logic::frequency $values 7 1.4] 4.02e9 1
} -result ok

test frequency-4 {a missing parameter fails} -body {
    logic::frequency [dict remove [model] v_width] 7 0.9
} -returnCodes error -match glob -result {*v_width is not set*}

test swing-1 {no swing below the start code} -body {
    logic::swing [model] 3
} -result 0.0

test swing-2 {swing on the current-limited line and under the ceiling} -body {
    set linear [expr {0.1 * 18}]
    within [logic::swing [model] 20] [expr {1.6 * $linear / pow(pow($linear, 3) + pow(1.6, 3), 1.0 / 3)}] 1e-12
} -result ok

test search-1 {band nearest 4.0 GHz at VDD/2} -body {
    logic::search_band [model]
} -result 7

test search-2 {a shift of one band step moves the choice} -body {
    set values [model]
    dict set values f_centre_8 4.005e9
    logic::search_band $values
} -result 8

test calibrate-1 {lowest code that reaches the target} -body {
    set target [expr {([logic::swing [model] 20] + [logic::swing [model] 21]) / 2}]
    logic::calibrated_code [model] $target
} -result 21

test calibrate-2 {no code reaches a target above the ceiling} -body {
    logic::calibrated_code [model] 1.7
} -result none

test holds-1 {a band holds 4.0 GHz inside the pump window} -body {
    list [logic::band_holds [model] 7] [logic::band_holds [model] 5] [logic::band_holds [model] 9]
} -result {1 0 0}

# Band 7 slows by 2 MHz a code above code 15 and narrows by 1 MHz a code.
proc coded {} {
    set result [model]
    dict set result tail_reference 15
    for {set band 0} {$band < 16} {incr band} {
        dict set result f_centre_code_$band [expr {$band == 7 ? -2e6 : 0}]
        dict set result f_span_code_$band [expr {$band == 7 ? -1e6 : 0}]
    }
    return $result
}

test code-1 {the centre moves with the code away from tail_reference} -body {
    list [within [logic::frequency [coded] 7 0.9 25] 4.0e9 1] [within [logic::frequency [coded] 7 0.9 5] 4.04e9 1] \
        [within [logic::frequency [coded] 7 0.9 15] 4.02e9 1]
} -result {ok ok ok}

test code-2 {the span moves with the code} -body {
    within [logic::frequency [coded] 7 1.4 25] [expr {4.0e9 - 30e6 * tanh(1.0)}] 1
} -result ok

test code-3 {without a code, or without slopes, the curve is that of tail_reference} -body {
    list [within [logic::frequency [coded] 7 1.4] [expr {4.02e9 - 40e6 * tanh(1.0)}] 1] \
        [within [logic::frequency [model] 7 1.4 25] [expr {4.02e9 - 40e6 * tanh(1.0)}] 1]
} -result {ok ok}

test code-4 {the search follows the code: at code 31 band 7 is 64 MHz slower and band 8 is nearer} -body {
    set values [coded]
    dict set values f_centre_code_7 -4e6
    list [logic::search_band $values 15] [logic::search_band $values 31]
} -result {7 8}

test code-5 {a missing tail_reference fails where slopes are given} -body {
    set values [coded]
    dict unset values tail_reference
    logic::frequency $values 7 0.9 25
} -returnCodes error -match glob -result {*tail_reference is not set*}

# DRIVER LOG

test lines-1 {reads and writes in order} -body {
    logic::register_lines "noise\nregister write 1 11\n Reference value\nregister read 3 0a\n"
} -result {{write 1 17} {read 3 10}}

test lines-2 {a garbled line fails} -body {
    logic::register_lines "register read 9 zz\n"
} -returnCodes error -match glob -result {*cannot read*}

# SIGNALS

source [file join $cases vcd_cases.tcl]
set data [vcd::read [makeFile [dict get $vcd_cases logic_port.vcd] logic_port.vcd [makeDirectory logic_post_vcd]]]

test writes-1 {a write is taken where reg_write and reg_ready are both high} -body {
    lmap t [logic::accepted_writes $data] { expr {round($t * 1e9)} }
} -result {20}

test writes-2 {ref cycles counted from the release of reset} -body {
    list [logic::ref_count $data 20e-9] [logic::ref_count $data 19e-9]
} -result {2 1}

test writes-3 {reg_ready returns on the fourth ref edge after the write} -body {
    logic::ready_cycles $data
} -result {4}

test mean-1 {a window outside the run fails} -body {
    logic::mean {0 1 2} {1 1 1} 0.5 3
} -returnCodes error -match glob -result {*outside the run*}

test mean-2 {mean over a window} -body {
    within [logic::mean {0 1 2} {0 2 4} 0 2] 2.0 1e-12
} -result ok

test largest-1 {largest magnitude, negative values included} -body {
    logic::largest {1 -5 3}
} -result 5.0

cleanupTests
