package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root measure wave.tcl]
source [file join $root measure band.tcl]

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc all_within {values expected tolerance} {
    foreach value $values {
        set verdict [within $value $expected $tolerance]
        if {$verdict ne "ok"} {return $verdict}
    }
    return ok
}

# Uneven time steps between half and one and a half times step.
proc uneven {stop step seed} {
    expr {srand($seed)}
    set times {0.0}
    set time 0.0
    while {1} {
        set time [expr {$time + $step * (0.5 + rand())}]
        if {$time >= $stop} break
        lappend times $time
    }
    lappend times $stop
    return $times
}

proc sample {times body} {
    lmap t $times {apply [list t [list expr $body]] $t}
}

# Trapezoidal clock from 0 to 1, crossing 0.5 upward at delay + k*period.
proc square {t period delay rise high} {
    set u [expr {fmod($t - $delay + $rise / 2.0 + 1000.0 * $period, $period)}]
    set width [expr {$high * $period}]
    if {$u < $rise} {return [expr {$u / $rise}]}
    if {$u < $width} {return 1.0}
    if {$u < $width + $rise} {return [expr {1.0 - ($u - $width) / $rise}]}
    return 0.0
}

set pi [expr {acos(-1.0)}]

# READING

# ngspice_tran.txt and ngspice_dc.txt are the output of ngspice -b ngspice_cases.sp.
test read-1 {ngspice transient file keeps its columns} -body {
    set data [wave::read [file join $cases ngspice_tran.txt]]
    list [dict keys $data] [llength [dict get $data time]] \
        [format %.11g [lindex [dict get $data v(p)] 1]] [format %.11g [lindex [dict get $data v(n)] 1]]
} -result {{time v(p) v(n)} 158 0.90062831837 0.89937168163}

test read-2 {ngspice sweep scale is returned as time} -body {
    set data [wave::read [file join $cases ngspice_dc.txt]]
    list [dict keys $data] [lmap value [dict get $data time] {format %g $value}] \
        [format %g [lindex [dict get $data v(m)] end]]
} -result {{time v(m)} {0 0.45 0.9 1.35 1.8} 1.35}

test read-3 {ngspice 1 GHz sine measures 1 GHz} -body {
    set data [wave::read [file join $cases ngspice_tran.txt]]
    within [wave::frequency [dict get $data time] [dict get $data v(p)] 0.9 0.5e-9 2.9e-9] 1e9 1e5
} -result ok

test read-4 {ngspice complementary sines have 50 % duty and 0.5 V amplitude} -body {
    set data [wave::read [file join $cases ngspice_tran.txt]]
    set t [dict get $data time]
    list [within [wave::duty $t [dict get $data v(p)] [dict get $data v(n)] 0.2e-9 2.9e-9] 50 0.05] \
        [within [wave::amplitude $t [dict get $data v(n)] 0 3e-9] 0.5 0.005]
} -result {ok ok}

foreach {name file message} {
    5 missing.txt "*no such file*missing.txt"
    6 empty.txt "*empty.txt is empty"
    7 blank.txt "*blank.txt is empty"
    8 header_only.txt "*header but no data"
    9 short_row.txt "*line 4 has 2 values, the header names 3"
    10 long_row.txt "*line 5 has 4 values, the header names 3"
    11 truncated.txt "*line 6 has 2 values, the header names 3"
    12 bad_number.txt "*line 3 has a value that is not a number: \"9.00628318x7e-01\""
    13 nan_value.txt "*line 5 has a value that is not a number: \"nan\""
    14 no_header.txt "*no header line*"
    15 repeated_scale.txt "*repeated column names*"
    16 hex_value.txt "*line 3 has a value that is not a number: \"0x1f\""
    17 octal_value.txt "*line 4 has a value that is not a number: \"017\""
    18 inf_value.txt "*line 4 has a value that is not a number: \"-Inf\""
} {
    test read-$name "$file must fail" -body {
        wave::read [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test read-19 {value out of double range must fail} -body {
    wave::read [file join $cases overflow.txt]
} -returnCodes error -match glob -result "*line 2 has a value out of range*"

# CROSSINGS

test crossings-1 {rising and falling edges are kept apart} -body {
    set t {0 1 2 3 4}
    set v {0 2 0 2 0}
    list [wave::crossings $t $v 0.5 rise] [wave::crossings $t $v 0.5 fall]
} -result {{0.25 2.25} {1.75 3.75}}

test crossings-2 {a sample at the level counts once each way} -body {
    set t {0 1 2 3}
    set v {0 1 1 0}
    list [wave::crossings $t $v 1 rise] [wave::crossings $t $v 1 fall]
} -result {1.0 2.0}

test crossings-3 {whole numbers are not divided as integers} -body {
    wave::crossings {0 3} {0 2} 1 rise
} -result 1.5

test crossings-4 {unequal lengths must fail} -body {
    wave::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -result {wave::crossings: 3 times but 2 values}

test crossings-5 {one point must fail} -body {
    wave::crossings {0} {0} 0.5 rise
} -returnCodes error -result {wave::crossings: fewer than two points}

test crossings-6 {unknown edge word must fail} -body {
    wave::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*must be rise or fall*}

test crossings-7 {non-numeric level must fail} -body {
    wave::crossings {0 1} {0 1} half rise
} -returnCodes error -match glob -result {*is not a number}

# FREQUENCY

test frequency-1 {unevenly sampled 4.0 GHz sine} -body {
    set t [uneven 5e-9 6.25e-12 11]
    set v [sample $t {0.9 + 0.3 * sin(2 * $::pi * 4e9 * $t + 0.3)}]
    within [wave::frequency $t $v 0.9 0.5e-9 4.5e-9] 4e9 4e5
} -result ok

test frequency-2 {window picks the later half of a frequency step} -body {
    set t [uneven 20e-9 10e-12 12]
    set v [lmap time $t {
        if {$time < 10e-9} {
            expr {sin(2 * $::pi * 1e9 * $time)}
        } else {
            expr {sin(2 * $::pi * 2e9 * ($time - 10e-9))}
        }
    }]
    list [within [wave::frequency $t $v 0 1e-9 9.5e-9] 1e9 1e5] \
        [within [wave::frequency $t $v 0 10.5e-9 19.5e-9] 2e9 2e5]
} -result {ok ok}

test frequency-3 {one crossing in the window must fail} -body {
    set t [uneven 5e-9 10e-12 13]
    set v [sample $t {sin(2 * $::pi * 1e9 * $t)}]
    wave::frequency $t $v 0 0.5e-9 1.5e-9
} -returnCodes error -match glob -result {*1 rising crossings*two are needed}

test frequency-4 {window beyond the data must fail} -body {
    set t [uneven 5e-9 10e-12 14]
    set v [sample $t {sin(2 * $::pi * 1e9 * $t)}]
    wave::frequency $t $v 0 0.5e-9 6e-9
} -returnCodes error -match glob -result {*outside the data*}

test frequency-5 {reversed window must fail} -body {
    wave::frequency {0 1 2 3} {0 1 0 1} 0.5 2 1
} -returnCodes error -match glob -result {*bad window*}

# EDGE OFFSETS

proc clocks {shift seed} {
    set t [uneven 40e-9 10e-12 $seed]
    set ref [lmap time $t {expr {1.8 * [square $time 8e-9 1e-9 50e-12 0.5]}}]
    set fb [lmap time $t {expr {1.8 * [square $time 8e-9 [expr {1e-9 + $shift}] 50e-12 0.5]}}]
    list $t $ref $fb
}

test edges-1 {feedback lagging 120 ps is positive} -body {
    lassign [clocks 120e-12 21] t ref fb
    set offsets [wave::edge_offsets $t $ref $t $fb 0.9 0 40e-9]
    list [llength $offsets] [all_within $offsets 120e-12 1e-14]
} -result {5 ok}

test edges-2 {feedback leading 120 ps is negative} -body {
    lassign [clocks -120e-12 22] t ref fb
    set offsets [wave::edge_offsets $t $ref $t $fb 0.9 0 40e-9]
    list [llength $offsets] [all_within $offsets -120e-12 1e-14]
} -result {5 ok}

test edges-3 {window keeps only its reference edges} -body {
    lassign [clocks 300e-12 23] t ref fb
    set offsets [wave::edge_offsets $t $ref $t $fb 0.9 8.5e-9 24e-9]
    list [llength $offsets] [all_within $offsets 300e-12 1e-14]
} -result {2 ok}

test edges-4 {a lag past half a period pairs with the next edge} -body {
    lassign [clocks 5e-9 24] t ref fb
    all_within [wave::edge_offsets $t $ref $t $fb 0.9 8e-9 40e-9] -3e-9 1e-14
} -result ok

test edges-5 {feedback on its own time axis} -body {
    lassign [clocks 0 25] t ref
    set tfb [uneven 40e-9 7e-12 26]
    set fb [lmap time $tfb {expr {1.8 * [square $time 8e-9 [expr {1e-9 + 75e-12}] 50e-12 0.5]}}]
    all_within [wave::edge_offsets $t $ref $tfb $fb 0.9 0 40e-9] 75e-12 1e-14
} -result ok

test edges-6 {no reference edge in the window must fail} -body {
    lassign [clocks 120e-12 27] t ref fb
    wave::edge_offsets $t $ref $t $fb 0.9 2e-9 8.5e-9
} -returnCodes error -match glob -result {*no rising reference edge*}

test edges-7 {flat feedback must fail} -body {
    lassign [clocks 120e-12 28] t ref
    wave::edge_offsets $t $ref $t [lmap time $t {expr 0.0}] 0.9 0 40e-9
} -returnCodes error -match glob -result {*no rising feedback edge}

# DUTY CYCLE

proc differential {high seed} {
    set t [uneven 2.5e-9 2.5e-12 $seed]
    set p [lmap time $t {expr {0.6 + 0.4 * [square $time 250e-12 20e-12 20e-12 $high]}}]
    set n [lmap value $p {expr {1.6 - $value}}]
    list $t $p $n
}

test duty-1 {30 % duty cycle reads 30} -body {
    lassign [differential 0.3 31] t p n
    within [wave::duty $t $p $n 0 2.5e-9] 30 0.01
} -result ok

test duty-2 {swapped outputs read 70} -body {
    lassign [differential 0.3 32] t p n
    within [wave::duty $t $n $p 0 2.5e-9] 70 0.01
} -result ok

test duty-3 {whole periods inside a window} -body {
    lassign [differential 0.45 33] t p n
    within [wave::duty $t $p $n 0.33e-9 1.71e-9] 45 0.01
} -result ok

test duty-4 {one rising crossing must fail} -body {
    lassign [differential 0.3 34] t p n
    wave::duty $t $p $n 0.1e-9 0.3e-9
} -returnCodes error -match glob -result {*1 rising zero crossings*}

test duty-5 {unequal outputs must fail} -body {
    lassign [differential 0.3 35] t p n
    wave::duty $t $p [lrange $n 1 end] 0 2.5e-9
} -returnCodes error -match glob -result {*times but*values}

# AMPLITUDE

test amplitude-1 {half of peak to peak} -body {
    set t [uneven 5e-9 5e-12 41]
    set v [sample $t {0.9 + 0.4 * sin(2 * $::pi * 1e9 * $t)}]
    within [wave::amplitude $t $v 1e-9 4e-9] 0.4 2e-4
} -result ok

test amplitude-2 {only the window counts, either way round} -body {
    set t [uneven 4e-9 5e-12 42]
    set v [lmap time $t {
        set size [expr {$time < 2e-9 ? 0.2 : 0.4}]
        expr {0.9 + $size * sin(2 * $::pi * 1e9 * $time)}
    }]
    set w [lmap time $t {
        set size [expr {$time < 2e-9 ? 0.4 : 0.2}]
        expr {0.9 + $size * sin(2 * $::pi * 1e9 * $time)}
    }]
    list [within [wave::amplitude $t $v 0.1e-9 1.9e-9] 0.2 2e-4] \
        [within [wave::amplitude $t $v 2.1e-9 3.9e-9] 0.4 2e-4] \
        [within [wave::amplitude $t $w 0.1e-9 1.9e-9] 0.4 2e-4] \
        [within [wave::amplitude $t $w 2.1e-9 3.9e-9] 0.2 2e-4]
} -result {ok ok ok ok}

test amplitude-3 {window beyond the data must fail} -body {
    wave::amplitude {0 1 2} {0 1 0} 0.5 3
} -returnCodes error -match glob -result {*outside the data*}

# TONE

proc ripple {seed} {
    set t [uneven 70e-9 20e-12 $seed]
    set v [sample $t {0.9 + 3e-3 * sin(2 * $::pi * 125e6 * $t + 0.7)
        + 10e-3 * cos(2 * $::pi * 250e6 * $t) + 20e-3 * sin(2 * $::pi * 1e9 * $t)}]
    list $t $v
}

test tone-1 {3 mV at 125 MHz on 0.9 V with harmonics} -body {
    lassign [ripple 51] t v
    within [wave::tone $t $v 125e6 1.3e-9 61.3e-9] 3e-3 3e-5
} -result ok

test tone-2 {the 250 MHz harmonic reads 10 mV} -body {
    lassign [ripple 52] t v
    within [wave::tone $t $v 250e6 1.3e-9 57.3e-9] 10e-3 1e-4
} -result ok

test tone-3 {no component at 125 MHz reads nearly zero} -body {
    set t [uneven 70e-9 20e-12 53]
    set v [sample $t {0.9 + 10e-3 * cos(2 * $::pi * 250e6 * $t)}]
    within [wave::tone $t $v 125e6 1.3e-9 61.3e-9] 0 3e-5
} -result ok

test tone-4 {coarse uneven samples do not leak the 0.9 V level} -body {
    set t [uneven 70e-9 200e-12 56]
    set v [sample $t {0.9 + 3e-3 * sin(2 * $::pi * 125e6 * $t + 0.7)}]
    within [wave::tone $t $v 125e6 1.3e-9 61.3e-9] 3e-3 3e-5
} -result ok

test tone-5 {window shorter than a period must fail} -body {
    lassign [ripple 54] t v
    wave::tone $t $v 125e6 1e-9 8e-9
} -returnCodes error -match glob -result {*shorter than one period*}

test tone-6 {window beyond the data must fail} -body {
    lassign [ripple 55] t v
    wave::tone $t $v 125e6 10e-9 80e-9
} -returnCodes error -match glob -result {*outside the data*}

test tone-7 {zero frequency must fail} -body {
    wave::tone {0 1 2} {0 1 0} 0 0 2
} -returnCodes error -match glob -result {*must be positive*}

# SPUR

test spur-1 {1 mV ripple at 220 MHz/V and 125 MHz} -body {
    format %.2f [wave::spur_dbc 1e-3 220e6 125e6]
} -result -61.11

test spur-2 {twice the ripple is 6 dB higher} -body {
    format %.2f [wave::spur_dbc 2e-3 220e6 125e6]
} -result -55.09

foreach {name arguments} {
    3 {0 220e6 125e6}
    4 {1e-3 -220e6 125e6}
    5 {1e-3 220e6 0}
    6 {1e-3 fast 125e6}
} {
    test spur-$name "spur_dbc $arguments must fail" -body {
        wave::spur_dbc {*}$arguments
    } -returnCodes error -match glob -result {*must be a positive number*}
}

# BANDS

# Straight band through center at 0.9 V, read at 50 mV steps. Its points are
# stored in reverse order to show that order does not matter.
proc straight {center slope} {
    set points {}
    for {set index 36} {$index >= 0} {incr index -1} {
        set vctrl [expr {$index * 0.05}]
        lappend points [list $vctrl [expr {$center + $slope * ($vctrl - 0.9)}]]
    }
    return $points
}

proc bands {centers {slope -150e6}} {
    set curves [dict create]
    set code 0
    foreach center $centers {
        dict set curves $code [straight $center $slope]
        incr code
    }
    return $curves
}

proc figures {summary keys} {
    lmap key $keys {
        set value [dict get $summary $key]
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            format %.3f $value
        } else {
            set value
        }
    }
}

# Spans are 135 MHz wide over 0.45 to 1.35 V, so a 90 MHz spacing leaves a
# third of a band.
test band-1 {narrowest pair first} -body {
    figures [band::summary [bands {4.20e9 4.11e9 4.05e9 3.98e9}] 0.45 1.35] {overlap_pct overlap_code}
} -result {33.333 0}

test band-2 {narrowest pair last} -body {
    figures [band::summary [bands {4.20e9 4.14e9 4.07e9 3.98e9}] 0.45 1.35] {overlap_pct overlap_code}
} -result {33.333 2}

test band-3 {narrowest pair in the middle} -body {
    figures [band::summary [bands {4.20e9 4.14e9 4.05e9 3.98e9}] 0.45 1.35] {overlap_pct overlap_code}
} -result {33.333 1}

test band-4 {fmin in the last band} -body {
    figures [band::summary [bands {4.20e9 4.14e9 4.05e9 3.98e9}] 0.45 1.35] \
        {fmin_mhz fmin_code fmax_mhz fmax_code}
} -result {3912.500 3 4267.500 0}

test band-5 {fmin in the first band} -body {
    figures [band::summary [bands {3.98e9 4.05e9 4.14e9 4.20e9}] 0.45 1.35] \
        {fmin_mhz fmin_code fmax_mhz fmax_code}
} -result {3912.500 0 4267.500 3}

test band-6 {overlap is a share of the narrower band, either order} -body {
    set wide [straight 4.10e9 -150e6]
    set narrow [straight 4.00e9 -100e6]
    list [figures [band::summary [dict create 0 $wide 1 $narrow] 0.45 1.35] overlap_pct] \
        [figures [band::summary [dict create 0 $narrow 1 $wide] 0.45 1.35] overlap_pct]
} -result {13.889 13.889}

test band-7 {bands that do not touch give a negative overlap} -body {
    figures [band::summary [bands {4.10e9 3.95e9}] 0.45 1.35] overlap_pct
} -result -11.111

set kinked {{1.8 3.90e9} {0.0 4.10e9} {1.35 3.96e9} {0.45 4.08e9} {0.9 4.06e9}}

test band-8 {edges, midpoint and its position on a kinked curve} -body {
    set summary [band::summary [dict create 0 $kinked 1 [straight 3.95e9 -150e6]] 0.6 1.2]
    figures [dict get $summary bands 0] {f_lo_mhz f_hi_mhz fmin_mhz fmax_mhz fmid_mhz mid_position}
} -result {4073.333 3993.333 3993.333 4073.333 4060.000 0.833}

test band-9 {span includes a peak between the edges} -body {
    set hump {{0.0 4.0e9} {0.9 4.1e9} {1.8 4.0e9}}
    set summary [band::summary [dict create 0 $hump 1 [straight 4.0e9 -150e6]] 0.45 1.35]
    figures [dict get $summary bands 0] {f_lo_mhz f_hi_mhz fmin_mhz fmax_mhz}
} -result {4050.000 4050.000 4050.000 4100.000}

test band-10 {per band gain and overlap with the next code} -body {
    set summary [band::summary [bands {4.20e9 4.14e9 4.05e9}] 0.45 1.35]
    list [format %.6e [dict get $summary bands 0 gain_hz_per_v]] \
        [figures [dict get $summary bands 1] overlap_next_pct] \
        [dict get $summary bands 2 overlap_next_pct] \
        [figures $summary step_mhz]
} -result {-1.500000e+08 33.333 {} 75.000}

test band-11 {target chooses a band and gives its margin and gain} -body {
    set summary [band::summary [bands {4.20e9 4.14e9 4.05e9 3.98e9}] 0.45 1.35 4.0e9]
    list [dict get $summary choice] [figures $summary margin_steps] \
        [format %.6e [dict get $summary bands 3 gain_hz_per_v]] [dict get $summary bands 0 gain_hz_per_v]
} -result {3 0.648 -1.500000e+08 {}}

test gain-1 {falling curve has a negative gain} -body {
    format %.6e [band::gain [bands {4.0e9}] 0 4.03e9]
} -result -1.500000e+08

test gain-2 {rising curve has a positive gain} -body {
    format %.6e [band::gain [bands {4.0e9} 150e6] 0 4.03e9]
} -result 1.500000e+08

test gain-3 {gain comes from the segment around the target} -body {
    set curves [dict create 0 $kinked]
    list [format %.4e [band::gain $curves 0 4.07e9]] [format %.4e [band::gain $curves 0 4.0e9]] \
        [format %.4e [band::gain $curves 0 4.06e9]]
} -result {-4.4444e+07 -2.2222e+08 -1.3333e+08}

test gain-4 {whole-number points give a fractional gain} -body {
    band::gain {0 {{0 4} {3 3}}} 0 3.5
} -result -0.3333333333333333

test gain-5 {target outside the band must fail} -body {
    band::gain [bands {4.0e9}] 0 4.5e9
} -returnCodes error -match glob -result {*does not reach*}

test gain-6 {target reached twice must fail} -body {
    band::gain [dict create 0 {{0.0 4.0e9} {0.9 4.1e9} {1.8 4.0e9}}] 0 4.05e9
} -returnCodes error -match glob -result {*reaches 4.05e9 Hz at vctrl 0.45, 1.35}

test mean-1 {a ramp averages to its middle} -body {
    set t [uneven 1e-9 3e-12 7]
    within [wave::mean $t $t 0.2e-9 0.6e-9] 0.4e-9 1e-15
} -result ok

test mean-2 {a pulse over a quarter of the window averages to a quarter of its height} -body {
    set t {0 0.999e-9 1e-9 4e-9}
    set v {1.0 1.0 0.0 0.0}
    format %.4f [wave::mean $t $v 0 4e-9]
} -result 0.2499

test mean-3 {a reversed window must fail} -body {
    wave::mean {0 1} {0 1} 0.6 0.2
} -returnCodes error -match glob -result {*bad window*}

test mean-4 {a step between two samples at one time weighs by time} -body {
    format %.4f [wave::mean {0 1 1 4} {0 0 3 3} 0 4]
} -result 2.2500

test mean-5 {a window outside the data and unequal lengths must fail} -body {
    list [catch {wave::mean {0 1 2} {1 1 1} 0.5 3} a] [string match *outside* $a] \
         [catch {wave::mean {0 1 2} {1 1} 0 1} b] [string match {*3 times but 2 values*} $b]
} -result {1 1 1 1}

test value-1 {interpolated value, rising and falling} -body {
    list [wave::value {0 1 2} {0 2 0} 0.25] [wave::value {0 1 2} {0 2 0} 1.5]
} -result {0.5 1.0}

test value-2 {a time outside the data must fail} -body {
    wave::value {0 1 2} {0 2 0} 2.5
} -returnCodes error -match glob -result {*outside the data*}

test choose-1 {nearest midpoint from above and from below} -body {
    set curves [bands {4.20e9 4.14e9 4.05e9 3.98e9}]
    list [band::choose $curves 0.9 4.0e9] [band::choose $curves 0.9 4.03e9] [band::choose $curves 0.9 4.19e9]
} -result {3 2 0}

test margin-1 {margin from the nearer edge in band steps} -body {
    set curves [bands {4.20e9 4.14e9 4.05e9 3.98e9}]
    lmap code {3 2 0} {format %.4f [band::margin $curves $code 0.45 1.35 4.0e9]}
} -result {0.6477 0.2386 -1.8068}

foreach {name curves lo hi message} {
    1 {0 {{0.9 4.0e9}} 1 {{0.0 4.1e9} {1.8 3.9e9}}} 0.45 1.35 "*band 0 needs at least two*"
    2 {0 {{0.2 4.1e9} {1.8 3.9e9}} 1 {{0.0 4.1e9} {1.8 3.9e9}}} 0.1 1.35 "*vctrl 0.1 is outside band 0*"
    3 {0 {{0.0 4.1e9} {1.8 abc}} 1 {{0.0 4.1e9} {1.8 3.9e9}}} 0.45 1.35 "*band 0 has a bad point*"
    4 {0 {{0.0 4.1e9} {1.8 3.9e9}} 2 {{0.0 4.1e9} {1.8 3.9e9}}} 0.45 1.35 "*band codes jump from 0 to 2"
    5 {0 {{0.0 4.1e9} {1.8 3.9e9}} b {{0.0 4.1e9} {1.8 3.9e9}}} 0.45 1.35 "*band code \"b\" is not a whole number"
    6 {} 0.45 1.35 "*no band curves"
    7 {0 {{0.0 4.1e9} {1.8 3.9e9}} 1 {{0.0 4.1e9} {1.8 3.9e9}}} 1.35 0.45 "*bad vctrl range*"
    8 {0 {{0.0 4.1e9} {1.8 3.9e9}}} 0.45 1.35 "*at least two bands"
    9 {0 {{0.0 4.1e9} {0.0 3.9e9}} 1 {{0.0 4.1e9} {1.8 3.9e9}}} 0.45 1.35 "*two points at vctrl 0.0"
    10 {0 {{0.0 4.0e9} {1.8 4.0e9}} 1 {{0.0 4.1e9} {1.8 3.9e9}}} 0.45 1.35 "*band 0 does not tune*"
    11 {0 {{0.0 4.1e9} {1.8 3.9e9}} 1} 0.45 1.35 "*not a dictionary"
} {
    test band-error-$name "garbled curves must fail ($message)" -body {
        band::summary $curves $lo $hi
    } -returnCodes error -match glob -result $message
}

cleanupTests
