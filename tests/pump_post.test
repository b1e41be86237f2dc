package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root measure pump_post.tcl]

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# vctrl at 0.9 V with sine and cosine parts at 125 and 250 MHz, on a 5 ps grid
# from 21 ns, as the bench writes it.
proc ripple_file {name periods sine cosine second} {
    set pi [expr {acos(-1.0)}]
    set lines [list "time v(vctrl)"]
    set count [expr {int(round($periods * 8e-9 / 5e-12))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {21e-9 + $index * 5e-12}]
        set phase [expr {2.0 * $pi * 125e6 * $t}]
        set v [expr {0.9 + $sine * sin($phase) + $cosine * cos($phase) + $second * sin(2.0 * $phase)}]
        lappend lines [format "%.10e %.10e" $t $v]
    }
    makeFile [join $lines \n] $name
}

# TONE AND SPUR

test tone-1 {1 mV at the reference beside 3 mV at its harmonic} -setup {
    set path [ripple_file pump_tone1.txt 3 1e-3 0 3e-3]
} -body {
    set figures [pump::figures $path]
    list [within [dict get $figures ripple_tone_mv] 1.0 0.005] \
        [within [dict get $figures spur_dbc] [expr {20.0 * log10(220e6 * 1e-3 / 250e6)}] 0.05]
} -cleanup {
    removeFile pump_tone1.txt
} -result {ok ok}

test tone-2 {twice the ripple gives 6 dB more spur} -setup {
    set path [ripple_file pump_tone2.txt 3 2e-3 0 0]
} -body {
    set figures [pump::figures $path]
    list [within [dict get $figures ripple_tone_mv] 2.0 0.01] \
        [within [dict get $figures spur_dbc] -55.09 0.05]
} -cleanup {
    removeFile pump_tone2.txt
} -result {ok ok}

test tone-3 {phase does not matter} -setup {
    set path [ripple_file pump_tone3.txt 3 0.3e-3 0.4e-3 0]
} -body {
    within [dict get [pump::figures $path] ripple_tone_mv] 0.5 0.003
} -cleanup {
    removeFile pump_tone3.txt
} -result ok

test tone-4 {the harmonic alone reads no tone} -setup {
    set path [ripple_file pump_tone4.txt 3 0 0 3e-3]
} -body {
    expr {[dict get [pump::figures $path] ripple_tone_mv] < 0.005}
} -cleanup {
    removeFile pump_tone4.txt
} -result 1

test gain-1 {the figure names its gain} -setup {
    set path [ripple_file pump_gain.txt 3 1e-3 0 0]
} -body {
    dict get [pump::figures $path] kvco_mhz_per_v
} -cleanup {
    removeFile pump_gain.txt
} -result 220.0

# BAD INPUT

test input-1 {a missing file must fail} -body {
    pump::figures [file join [temporaryDirectory] pump_missing.txt]
} -returnCodes error -match glob -result {*no such file*}

test input-2 {a file without vctrl must fail} -setup {
    set path [makeFile "time v(cp)\n0 0.9\n24e-9 0.9\n" pump_column.txt]
} -body {
    pump::figures $path
} -cleanup {
    removeFile pump_column.txt
} -returnCodes error -match glob -result {*no v(vctrl) column}

test input-3 {less than two periods must fail} -setup {
    set path [ripple_file pump_short.txt 1.5 1e-3 0 0]
} -body {
    pump::figures $path
} -cleanup {
    removeFile pump_short.txt
} -returnCodes error -match glob -result {*spans 1.50 reference periods*}

test input-4 {a garbled value must fail} -setup {
    set path [makeFile "time v(vctrl)\n0 0.9\n8e-9 0.9x\n24e-9 0.9\n" pump_garbled.txt]
} -body {
    pump::figures $path
} -cleanup {
    removeFile pump_garbled.txt
} -returnCodes error -match glob -result {*not a number*}

# FULL-CURRENT RATIOS

test ratio-1 {source at 1.35 V and sink at 0.45 V over their values at 0.9 V} -body {
    set ratios [pump::full_ratios [file join $cases pump_currents.txt]]
    list [within [dict get $ratios source_full_ratio] 0.75 1e-9] \
        [within [dict get $ratios sink_full_ratio] 0.9 1e-9]
} -result {ok ok}

test ratio-2 {the order of the rows does not matter} -body {
    set ratios [pump::full_ratios [file join $cases pump_currents_unordered.txt]]
    list [within [dict get $ratios source_full_ratio] 0.75 1e-9] \
        [within [dict get $ratios sink_full_ratio] 0.9 1e-9]
} -result {ok ok}

test ratio-3 {a missing level must fail} -body {
    pump::full_ratios [file join $cases pump_currents_no_top.txt]
} -returnCodes error -match glob -result {*0 rows at cp = 1.35 V*}

test ratio-4 {a repeated level must fail} -body {
    pump::full_ratios [file join $cases pump_currents_repeated.txt]
} -returnCodes error -match glob -result {*2 rows at cp = 0.9 V*}

test ratio-5 {a file without the source must fail} -body {
    pump::full_ratios [file join $cases pump_currents_no_source.txt]
} -returnCodes error -match glob -result {*no source column}

test ratio-6 {a garbled value must fail} -body {
    pump::full_ratios [file join $cases pump_currents_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test ratio-7 {a source that does not source must fail} -body {
    pump::full_ratios [file join $cases pump_currents_negative.txt]
} -returnCodes error -match glob -result {*source current at cp = 0.9 V*}

test ratio-8 {a missing file must fail} -body {
    pump::full_ratios [file join $cases pump_currents_missing.txt]
} -returnCodes error -match glob -result {*no such file*}

# TOP RAIL

test rail-1 {the crossing lies a quarter of the way to the next level} -body {
    within [pump::top_rail [file join $cases pump_rail.txt]] 1.4985 1e-9
} -result ok

test rail-2 {levels written from the top down give the same rail} -body {
    within [pump::top_rail [file join $cases pump_rail_descending.txt]] 1.4985 1e-9
} -result ok

test rail-3 {a crossing just under the upper level} -body {
    within [pump::top_rail [file join $cases pump_rail_near_upper.txt]] 1.435 1e-9
} -result ok

test rail-4 {a level with no net current is the rail} -body {
    within [pump::top_rail [file join $cases pump_rail_on_level.txt]] 1.42 1e-9
} -result ok

test rail-5 {a current that never falls through zero must fail} -body {
    pump::top_rail [file join $cases pump_rail_above.txt]
} -returnCodes error -match glob -result {*still 1.0e-04 A at the highest level, cp = 1.44 V}

test rail-6 {a current already negative at the lowest level must fail} -body {
    pump::top_rail [file join $cases pump_rail_below.txt]
} -returnCodes error -match glob -result {*crossing lies below the levels}

test rail-7 {a current that turns positive again must fail} -body {
    pump::top_rail [file join $cases pump_rail_twice.txt]
} -returnCodes error -match glob -result {*turns positive again at cp = 1.44 V*}

test rail-8 {one level must fail} -body {
    pump::top_rail [file join $cases pump_rail_single.txt]
} -returnCodes error -match glob -result {*1 level, at least 2 are needed}

test rail-9 {a repeated level must fail} -body {
    pump::top_rail [file join $cases pump_rail_repeated.txt]
} -returnCodes error -match glob -result {*cp = 1.42 V twice}

test rail-10 {a file without the source must fail} -body {
    pump::top_rail [file join $cases pump_rail_no_source.txt]
} -returnCodes error -match glob -result {*no source column}

test rail-11 {a garbled row must fail} -body {
    pump::top_rail [file join $cases pump_rail_garbled.txt]
} -returnCodes error -match glob -result {*line 3*}

test rail-12 {a missing file must fail} -body {
    pump::top_rail [file join $cases pump_rail_missing.txt]
} -returnCodes error -match glob -result {*no such file*}

# MISMATCH SAMPLE FLAG

test sample-1 {a mismatch sample reads 1} -setup {
    makeFile "static_error_ps = 1.2\nmismatch_sample = 1\nicp_up_ua = 400" pump_sample.log
} -body {
    pump::mismatch_sample pump_sample.log
} -cleanup {
    removeFile pump_sample.log
} -result 1

test sample-2 {a nominal run reads 0} -setup {
    makeFile "mismatch_sample = 0.000000e+00\nstatic_error_ps = 0.66" pump_nominal.log
} -body {
    pump::mismatch_sample pump_nominal.log
} -cleanup {
    removeFile pump_nominal.log
} -result 0

test sample-3 {a log without the flag must fail} -setup {
    makeFile "static_error_ps = 0.66" pump_noflag.log
} -body {
    pump::mismatch_sample pump_noflag.log
} -cleanup {
    removeFile pump_noflag.log
} -returnCodes error -match glob -result {*0 mismatch_sample lines*}

test sample-4 {a flag other than 0 or 1 must fail} -setup {
    makeFile "mismatch_sample = 0.5" pump_half.log
} -body {
    pump::mismatch_sample pump_half.log
} -cleanup {
    removeFile pump_half.log
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test sample-5 {two flags must fail} -setup {
    makeFile "mismatch_sample = 0\nmismatch_sample = 1" pump_two.log
} -body {
    pump::mismatch_sample pump_two.log
} -cleanup {
    removeFile pump_two.log
} -returnCodes error -match glob -result {*2 mismatch_sample lines*}

test sample-6 {a missing log must fail} -body {
    pump::mismatch_sample no_such_pump_run.log
} -returnCodes error -match glob -result {*no no_such_pump_run.log*}

cleanupTests
