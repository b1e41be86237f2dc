package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure osc_post.tcl]

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

set pi [expr {acos(-1.0)}]
set scratch [makeDirectory osc_post]

# Ramp file as the bench writes it: vctrl rises from 0.3 to 1.65 V in 37.54 ns
# after a 10 ns hold and carries a ripple at twice the tank frequency. The
# varactor gates sit offset above their bias, so the tank runs at
# 4.0 GHz - slope * (vctrl - offset).
proc ramp_file {name slope ripple {offset 0.0} {columns {vd v(vctrl) gate_offset}} {stop 52.5e-9}} {
    global pi scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel " time [join $columns { }]"
    set phase 0.0
    set step 4e-12
    set steps [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * $step}]
        set vctrl [expr {$t < 10e-9 ? 0.3 : min(1.65, 0.3 + 1.35 * ($t - 10e-9) / 37.54e-9)}]
        set frequency [expr {4.0e9 - $slope * ($vctrl - $offset)}]
        set vd [expr {0.8 * sin($phase)}]
        set noisy [expr {$vctrl + $ripple * sin(2.0 * $phase)}]
        set gate [expr {$offset + 0.5 * $ripple * sin(2.0 * $phase)}]
        puts $channel [format " %.10e %.10e %.10e %.10e" $t $vd $noisy $gate]
        set phase [expr {$phase + 2.0 * $pi * $frequency * $step}]
    }
    close $channel
    return $path
}

# Piecewise-linear band: slope1 below 0.9 V and slope2 above, in Hz/V.
proc band_points {top slope1 slope2} {
    set points {}
    for {set k 0} {$k <= 36} {incr k} {
        set v [expr {0.05 * $k}]
        if {$v <= 0.9} {
            set f [expr {$top - $slope1 * $v}]
        } else {
            set f [expr {$top - $slope1 * 0.9 - $slope2 * ($v - 0.9)}]
        }
        lappend points [list $v $f]
    }
    return $points
}

# Sixteen bands 50 MHz apart from 4.5 GHz at vctrl = 0, 150 MHz/V.
proc band_set {{special {}}} {
    set curves [dict create]
    for {set code 0} {$code < 16} {incr code} {
        set slopes {150e6 150e6}
        if {[dict exists $special $code]} {
            set slopes [dict get $special $code]
        }
        dict set curves $code [band_points [expr {4.5e9 - 50e6 * $code}] {*}$slopes]
    }
    return $curves
}

set falling [ramp_file falling.txt 100e6 0.06]

# CYCLE MEANS

test means-1 {ripple at twice the frequency averages out of each cycle} -body {
    set data [wave::read $falling]
    set t [dict get $data time]
    set rises [wave::crossings $t [dict get $data vd] 0.0 rise]
    set means [osc::cycle_means $t [dict get $data v(vctrl)] $rises]
    # cycle 120 lies on the ramp, where the mean is the ramp at mid-cycle
    set start [lindex $rises 120]
    set stop [lindex $rises 121]
    set middle [expr {($start + $stop) / 2.0}]
    within [lindex $means 120] [expr {0.3 + 1.35 * ($middle - 10e-9) / 37.54e-9}] 0.5e-3
} -result ok

test means-2 {one mean for each whole cycle} -body {
    set data [wave::read $falling]
    set rises [wave::crossings [dict get $data time] [dict get $data vd] 0.0 rise]
    expr {[llength [osc::cycle_means [dict get $data time] [dict get $data v(vctrl)] $rises]] == [llength $rises] - 1}
} -result 1

# ONE BAND

test curve-1 {23 points from 0.35 to 1.45 V} -body {
    set points [osc::curve $falling]
    list [llength $points] [within [lindex $points 0 0] 0.35 5e-3] [within [lindex $points end 0] 1.45 5e-3]
} -result {23 ok ok}

# A point's vctrl is the mean of its whole cycles, a few mV off the step.
test curve-2 {frequency near 0.9 V lies on the 100 MHz/V line} -body {
    lassign [lindex [osc::curve $falling] 11] vctrl frequency
    list [within $vctrl 0.9 5e-3] [within $frequency [expr {4.0e9 - 100e6 * $vctrl}] 0.3e6]
} -result {ok ok}

test curve-3 {a rising curve keeps its sign} -body {
    lassign [lindex [osc::curve [ramp_file rising.txt -100e6 0.06]] 20] vctrl frequency
    list [within $vctrl 1.35 5e-3] [within $frequency [expr {4.0e9 + 100e6 * $vctrl}] 0.3e6]
} -result {ok ok}

test curve-4 {the gate offset moves each point to the settled vctrl} -body {
    lassign [lindex [osc::curve [ramp_file offset.txt 100e6 0.06 0.12]] 11] vctrl frequency
    list [within $vctrl 0.9 5e-3] [within $frequency [expr {4.0e9 - 100e6 * $vctrl}] 0.3e6]
} -result {ok ok}

test curve-5 {a file without vctrl must fail} -body {
    osc::curve [ramp_file bare.txt 100e6 0.0 0.0 {vd v(other) gate_offset}]
} -returnCodes error -match glob -result {*no column v(vctrl)*}

test curve-6 {a file without the gate offset must fail} -body {
    osc::curve [ramp_file ungated.txt 100e6 0.0 0.0 {vd v(vctrl) v(other)}]
} -returnCodes error -match glob -result {*no column gate_offset*}

test curve-7 {a stopped oscillator must fail} -body {
    set path [file join $scratch flat.txt]
    set channel [open $path w]
    puts $channel " time vd v(vctrl) gate_offset"
    for {set i 0} {$i < 100} {incr i} {
        puts $channel [format " %.10e %.10e %.10e %.10e" [expr {$i * 1e-9}] 0.0 [expr {$i * 0.02}] 0.0]
    }
    close $channel
    osc::curve $path
} -returnCodes error -match glob -result {*did not run*}

test curve-8 {a ramp that stops short of 1.45 V must fail} -body {
    osc::curve [ramp_file short.txt 100e6 0.06 0.0 {vd v(vctrl) gate_offset} 41e-9]
} -returnCodes error -match glob -result {*cycles near vctrl = 1.*}

test curve-9 {a missing file must fail} -body {
    osc::curve [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no such file*}

# ALL BANDS

test figures-1 {edges, overlap, gain, choice and margin of linear bands} -body {
    set figures [osc::figures [band_set]]
    list [within [dict get $figures fmin_mhz] 3547.5 0.01] \
        [within [dict get $figures fmax_mhz] 4432.5 0.01] \
        [within [dict get $figures overlap_pct] [expr {100.0 * 85 / 135}] 0.01] \
        [within [dict get $figures kvco_mhz_per_v] 150.0 0.01] \
        [dict get $figures band_4g] \
        [within [dict get $figures margin_steps] 1.05 0.001] \
        [within [dict get $figures f_lo_b7] 4082.5 0.01] \
        [within [dict get $figures f_mid_b7] 4015.0 0.01] \
        [within [dict get $figures f_hi_b7] 3947.5 0.01]
} -result {ok ok ok ok 7 ok ok ok ok}

test figures-2 {worst mid positions, early band high} -body {
    set figures [osc::figures [band_set {2 {100e6 200e6} 11 {200e6 100e6}}]]
    list [within [dict get $figures mid_position_min] [expr {1.0 / 3}] 1e-6] \
        [within [dict get $figures mid_position_max] [expr {2.0 / 3}] 1e-6]
} -result {ok ok}

test figures-3 {worst mid positions, early band low} -body {
    set figures [osc::figures [band_set {2 {200e6 100e6} 11 {100e6 200e6}}]]
    list [within [dict get $figures mid_position_min] [expr {1.0 / 3}] 1e-6] \
        [within [dict get $figures mid_position_max] [expr {2.0 / 3}] 1e-6]
} -result {ok ok}

test figures-4 {gain where the chosen band crosses 4.0 GHz} -body {
    # band 8 is 4010 MHz at 0.9 V and reaches 4.0 GHz above it, at 200 MHz/V
    set figures [osc::figures [band_set {8 {100e6 200e6}}]]
    list [dict get $figures band_4g] [within [dict get $figures kvco_mhz_per_v] 200.0 0.01]
} -result {8 ok}

test figures-5 {a rising gain must fail} -body {
    set curves [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set curves $code [band_points [expr {3.5e9 + 50e6 * $code}] -150e6 -150e6]
    }
    osc::figures $curves
} -returnCodes error -match glob -result {*must be negative*}

test figures-6 {a missing band file must fail} -body {
    osc::read_curves $scratch
} -returnCodes error -match glob -result {*osc_band0.txt*}

removeDirectory osc_post
cleanupTests
