package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model fit.tcl]

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc tanh_points {f_centre f_span v_centre v_width voltages} {
    lmap v $voltages {list $v [expr {$f_centre - $f_span * tanh(($v - $v_centre) / $v_width)}]}
}

proc check_curve {curve expected} {
    set verdicts {}
    foreach {key value tolerance} $expected {
        lappend verdicts [within [dict get $curve $key] $value $tolerance]
    }
    return $verdicts
}

# A wave that toggles between low and high at each edge time, with 10 ps linear ramps
# centred on the edges, so that every crossing of the middle level is at an edge.
proc toggles {times edges low high} {
    set edges [lsort -real $edges]
    set ramp 10e-12
    lmap t $times {
        set before [expr {[lsearch -sorted -real -bisect $edges [expr {$t - $ramp / 2}]] + 1}]
        set state [expr {$before % 2}]
        set level [expr {$state ? $high : $low}]
        if {$before < [llength $edges]} {
            set next [lindex $edges $before]
            if {$t > $next - $ramp / 2} {
                set share [expr {($t - $next + $ramp / 2) / $ramp}]
                set target [expr {$state ? $low : $high}]
                set level [expr {$level + $share * ($target - $level)}]
            }
        }
        set level
    }
}

# Divider chain waves: tank rises every 250 ps, each stage adds its delay, and the fb rising
# edge comes 200 ps after the tank rise that caused it. extra is added to the second fb edge.
proc chain_waves {extra} {
    set times {}
    for {set i 0} {$i <= 4000} {incr i} {
        lappend times [expr {$i * 5e-12}]
    }
    set rises {}
    for {set k 0} {$k < 80} {incr k} {
        lappend rises [expr {1e-12 + 250e-12 * $k}]
    }
    set stage1 [lmap r $rises {expr {$r + 30e-12}}]
    set stage2 {}
    set clk1g {}
    set clk500m {}
    set fb {}
    set k 0
    foreach r $rises {
        if {$k % 2 == 0} {
            lappend stage2 [expr {$r + 70e-12}]
            lappend clk1g [expr {$r + 120e-12}]
        }
        if {$k % 4 == 0} {
            lappend clk500m [expr {$r + 180e-12}]
        }
        if {$k % 16 == 0} {
            set delay 200e-12
            if {$k == 32} {
                set delay [expr {$delay + $extra}]
            }
            lappend fb [expr {$r + $delay}]
        }
        incr k
    }
    set tank [lmap t $times {expr {0.3 * sin(2 * acos(-1.0) * 4e9 * ($t - 1e-12))}}]
    dict create time $times tank $tank \
        stage1 [toggles $times $stage1 -0.3 0.3] stage2 [toggles $times $stage2 -0.3 0.3] \
        clk1g [toggles $times $clk1g 0.0 1.8] clk500m [toggles $times $clk500m 0.0 1.8] \
        fb [toggles $times $fb 0.0 1.8]
}

# TUNING CURVE

test curve-1 {exact points of a falling curve give its parameters back} -body {
    set points [tanh_points 4.0e9 150e6 0.85 0.4 {0.45 0.6 0.75 0.9 1.05 1.2 1.35}]
    check_curve [fit::curve $points] {f_centre 4.0e9 1e3 f_span 150e6 1e3 v_centre 0.85 1e-5 v_width 0.4 1e-5 max_error 0 1e3}
} -result {ok ok ok ok ok}

test curve-2 {a rising curve keeps the sign of its span} -body {
    set points [tanh_points 3.8e9 -90e6 1.0 0.25 {0.45 0.6 0.75 0.9 1.05 1.2 1.35}]
    check_curve [fit::curve $points] {f_centre 3.8e9 1e3 f_span -90e6 1e3 v_centre 1.0 1e-5 v_width 0.25 1e-5}
} -result {ok ok ok ok}

test curve-3 {the curve carries the range of its points} -body {
    set curve [fit::curve [tanh_points 4.0e9 150e6 0.85 0.4 {1.35 0.45 0.9 0.6 1.2}]]
    list [dict get $curve v_low] [dict get $curve v_high]
} -result {0.45 1.35}

test curve-4 {a repeated vctrl is one point} -body {
    fit::curve [tanh_points 4.0e9 150e6 0.85 0.4 {0.45 0.45 0.9 1.1 1.35 1.35}]
} -returnCodes error -match glob -result {*4 distinct vctrl points, at least 5*}

foreach {name points message} {
    1 {{0.45 4.1e9} {0.6 4.0e9} {0.75 abc} {0.9 3.9e9} {1.1 3.8e9}} {*"abc", which is not a number*}
    2 {{0.45 4.1e9} {0.6} {0.75 4.0e9} {0.9 3.9e9} {1.1 3.8e9}} {*not a {vctrl frequency} pair*}
    3 {{0.45 4.1e9} {0.6 4.0e9 1} {0.75 4.0e9} {0.9 3.9e9} {1.1 3.8e9}} {*not a {vctrl frequency} pair*}
    4 {{0.45 4e9} {0.6 4e9} {0.75 4e9} {0.9 4e9} {1.1 4e9}} {*same frequency*}
} {
    test curve-error-$name "garbled points fail ($message)" -body {
        fit::curve $points
    } -returnCodes error -match glob -result $message
}

test curve-error-5 {points that are not a list fail} -body {
    fit::curve "\{0.45 4.1e9\} \{0.6 4.0e9"
} -returnCodes error -match glob -result {*not a list*}

# CROSSINGS OF A CURVE

set known [dict create f_centre 4.0e9 f_span 150e6 v_centre 0.85 v_width 0.4 v_low 0.45 v_high 1.35]

test vctrl-at-1 {inverse of the curve at and off its centre} -body {
    set below [expr {4.0e9 - 150e6 * tanh(0.5)}]
    set above [expr {4.0e9 + 150e6 * tanh(0.25)}]
    list [within [fit::vctrl_at $known 4.0e9] 0.85 1e-9] [within [fit::vctrl_at $known $below] 1.05 1e-9] \
        [within [fit::vctrl_at $known $above] 0.75 1e-9]
} -result {ok ok ok}

test gain-at-1 {slope of a falling curve at and off its centre} -body {
    set below [expr {4.0e9 - 150e6 * tanh(0.5)}]
    list [within [fit::gain_at $known 4.0e9] -375e6 1] \
        [within [fit::gain_at $known $below] [expr {-375e6 * (1 - tanh(0.5) ** 2)}] 1]
} -result {ok ok}

test gain-at-2 {a rising curve has a positive slope} -body {
    within [fit::gain_at [dict create f_centre 3.8e9 f_span -90e6 v_centre 1.0 v_width 0.25] 3.8e9] 360e6 1
} -result ok

foreach {name curve frequency message} {
    1 {f_centre 4.0e9 f_span 150e6 v_centre 0.85 v_width 0.4} 4.2e9 {*does not reach*}
    2 {f_centre 4.0e9 f_span 150e6 v_centre 0.85 v_width 0.4} 3.8e9 {*does not reach*}
    3 {f_centre 4.0e9 f_span 150e6 v_centre 0.85 v_width 0.4 v_low 0.45 v_high 1.0} 3.9e9 {*outside its points*}
    4 {f_centre 4.0e9 v_centre 0.85 v_width 0.4} 4.0e9 {*no number f_span*}
    5 {f_centre 4.0e9 f_span 150e6 v_centre 0.85 v_width 0.4} 4.0x9 {*not a number*}
    6 {f_centre 4.0e9 f_span 150e6 v_centre 0.85 v_width 0} 4.0e9 {*no width*}
} {
    test vctrl-at-error-$name "no crossing fails ($message)" -body {
        fit::vctrl_at $curve $frequency
    } -returnCodes error -match glob -result $message
    test gain-at-error-$name "no crossing fails ($message)" -body {
        fit::gain_at $curve $frequency
    } -returnCodes error -match glob -result "*fit::gain_at:$message"
}

# DIVIDER CHAIN

test chain-1 {delay traced back through every stage} -body {
    within [fit::chain_delay [chain_waves 0.0] 1.8 1e-9] 200e-12 0.5e-12
} -result ok

test chain-2 {fb edges whose delays differ fail} -body {
    fit::chain_delay [chain_waves 20e-12] 1.8 1e-9
} -returnCodes error -match glob -result {*delay varies by 20.0 ps*}

test chain-3 {a missing column fails} -body {
    fit::chain_delay [dict remove [chain_waves 0.0] clk1g] 1.8 1e-9
} -returnCodes error -match glob -result {*no column clk1g*}

test chain-4 {a short column fails} -body {
    set data [chain_waves 0.0]
    dict set data stage2 [lrange [dict get $data stage2] 0 end-1]
    fit::chain_delay $data 1.8 1e-9
} -returnCodes error -match glob -result {*4001 times but 4000 values*}

test chain-5 {too few fb edges after the settling time fail} -body {
    fit::chain_delay [chain_waves 0.0] 1.8 9e-9
} -returnCodes error -match glob -result {*1 fb rising edges after*}

# FREQUENCY TRACE

set scratch [makeDirectory fit_trace]

test trace-1 {cycles of both segments, timed from each segment's start} -body {
    file copy -force [file join $cases fit_cycles.txt] [file join $scratch oscillator_cycles.txt]
    set result {}
    foreach index {0 1} {
        foreach pair [fit::frequency_trace $scratch $index] {
            lappend result [format "%.3g %.4g" {*}$pair]
        }
    }
    set result
} -result {{6.25e-10 4e+09} {8.75e-10 4e+09} {6e-10 5e+09} {8e-10 5e+09}}

foreach {name file index message} {
    1 fit_cycles_garbled.txt 0 {*"4.9e-09x", which is not a number*}
    2 fit_cycles_odd.txt 0 {*garbled*}
    3 fit_cycles.txt 2 {*segment "2" is not 0 to 1*}
} {
    test trace-error-$name "a bad cycle file or segment fails ($message)" -body {
        file copy -force [file join $cases $file] [file join $scratch oscillator_cycles.txt]
        fit::frequency_trace $scratch $index
    } -returnCodes error -match glob -result $message
}

test trace-error-4 {no cycle file fails} -body {
    fit::frequency_trace [makeDirectory fit_trace_empty] 0
} -returnCodes error -match glob -result {*no oscillator run*}

# PARAMETERS

test parameters-1 {lines in the order given} -body {
    set path [fit::write_parameters {f_centre 4.0e9 v_width 0.4} [file join $scratch params.spice] "typical\nband 9"]
    split [string trim [read [set channel [open $path]]][close $channel]] \n
} -result {{* MODEL PARAMETERS} {* typical} {* band 9} {* Written by fit::write_parameters in model/fit.tcl.} {.param f_centre=4000000000} {.param v_width=0.4}}

foreach {name parameters message} {
    1 {9lives 1.0} {*"9lives" is not a parameter name*}
    2 {f-centre 1.0} {*"f-centre" is not a parameter name*}
    3 {f_centre 4.0x9} {*f_centre is "4.0x9", which is not a number*}
    4 {f_centre {}} {*f_centre is "", which is not a number*}
    5 {} {*no parameters*}
    6 {f_centre} {*no parameters*}
} {
    test parameters-error-$name "a bad name or value fails ($message)" -body {
        fit::write_parameters $parameters [file join $scratch bad.spice]
    } -returnCodes error -match glob -result $message
}

# SEGMENTS

test segments-1 {segments follow one another} -body {
    lmap segment [fit::Segments {{8 15 0.9 2e-9} {9 25 1.2 3e-9}} 1.8 0] {
        list [dict get $segment band] [dict get $segment tail] [dict get $segment start] [dict get $segment stop]
    }
} -result {{8 15 0.0 2e-9} {9 25 2e-9 5e-9}}

foreach {name segments decision message} {
    1 {{16 15 0.9 2e-9}} 0 {*band code "16" is not 0 to 15*}
    2 {{-1 15 0.9 2e-9}} 0 {*band code "-1" is not 0 to 15*}
    3 {{8 32 0.9 2e-9}} 0 {*tail code "32" is not 0 to 31*}
    4 {{8 15 1.9 2e-9}} 0 {*vctrl "1.9" is not 0 to 1.8 V*}
    5 {{8 15 0.9 0.5e-9}} 0 {*duration "0.5e-9" is not 1e-09 to 1e-5 s*}
    6 {{8 15 0.9 10e-9}} 1 {*duration "10e-9" is not 2e-08 to 1e-5 s*}
    7 {{8 15 0.9}} 0 {*not {band tail vctrl duration}*}
    8 {} 0 {*no segments*}
    9 {{8.5 15 0.9 2e-9}} 0 {*band code "8.5"*}
} {
    test segments-error-$name "a bad segment fails ($message)" -body {
        fit::Segments $segments 1.8 $decision
    } -returnCodes error -match glob -result $message
}

# SEGMENT CHARGE

# Two 10 ns segments with a 1 mA ripple at 8.13 GHz, which leaves up to 20 fC over the last 0.3
# of a cycle, and a 17 fC step through 50 ps at the second segment's start, then a slower 1.7 fC.
proc charge_run {step} {
    set times {}
    set current {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 5e-12}]
        set value [expr {1e-3 * cos(2 * acos(-1.0) * 8.13e9 * $t)}]
        if {$t > 10e-9 && $t <= 10.05e-9} {
            set value [expr {$value + $step / 50e-12}]
        }
        if {$t > 10.05e-9} {
            set value [expr {$value + 0.1 * $step / 1e-9 * exp(-($t - 10.05e-9) / 1e-9)}]
        }
        lappend times $t
        lappend current $value
    }
    list $times $current
}

test charge-1 {a step's charge through the ripple, both signs} -body {
    set table [fit::Segments {{8 15 0.9 10e-9} {8 15 0.92 10e-9}} 1.8 0]
    set result {}
    foreach step {17e-15 -17e-15} {
        lassign [charge_run $step] times current
        lassign [fit::segment_charges $times $current $table] first second
        lappend result [within $first 0.0 0.5e-15] [within $second [expr {1.1 * $step}] 0.5e-15]
    }
    set result
} -result {ok ok ok ok}

test charge-2 {a short current column fails} -body {
    lassign [charge_run 17e-15] times current
    fit::segment_charges $times [lrange $current 1 end] [fit::Segments {{8 15 0.9 20e-9}} 1.8 0]
} -returnCodes error -match glob -result {*4001 times but 4000 currents*}

# DECISION

# One 20 ns segment at 4 GHz whose pd_out steps to level at the given time, as the run of a
# clocked segment writes it.
proc decision_run {rise level} {
    set columns {time vd v(vctrl) gate_offset charge_current supply_current core_current v(pd_out)}
    set data [dict create]
    for {set i 0} {$i <= 4700} {incr i} {
        set t [expr {$i * 5e-12}]
        set values [list $t [expr {0.5 * sin(2 * acos(-1.0) * 4e9 * $t)}] 0.9 0.01 0.0 0.012 0.005 \
            [expr {$t < $rise ? 0.0 : $level}]]
        foreach column $columns value $values {
            dict lappend data $column $value
        }
    }
    return $data
}

test decision-1 {pd_out is read 3 ns after the segment ends, rises before and after that} -body {
    set table [fit::Segments {{8 16 0.9 20e-9}} 1.8 1]
    lmap rise {19.5e-9 22.9e-9 23.1e-9 30e-9} {
        dict get [lindex [fit::measure_segments [decision_run $rise 1.8] $table 1.8 1] 0] decision
    }
} -result {1 1 0 0}

test decision-2 {pd_out between the rails when it is read fails} -body {
    fit::measure_segments [decision_run 19.5e-9 0.9] [fit::Segments {{8 16 0.9 20e-9}} 1.8 1] 1.8 1
} -returnCodes error -match glob -result {*pd_out is at 0.900 V, between the rails*}

test charge-3 {segments that do not start with the run fail} -body {
    lassign [charge_run 17e-15] times current
    fit::segment_charges [lmap t $times {expr {$t + 1e-9}}] $current [fit::Segments {{8 15 0.9 20e-9}} 1.8 0]
} -returnCodes error -match glob -result {*does not start with the run*}

# CONTEXT

proc without_signoff {body} {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    set code [catch {uplevel 1 $body} result]
    foreach {name value} [array get ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return -code $code $result
}

test context-1 {no SIGNOFF variables fails} -body {
    without_signoff {fit::context}
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

test context-2 {a supply that is not a number fails} -body {
    set header [makeFile "* header" fit_header.spice]
    set netlist [makeFile "* netlist" fit_netlist.spice]
    without_signoff {
        array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $scratch \
            SIGNOFF_CORNER tt SIGNOFF_VDD 1.8V SIGNOFF_TEMP 27]
        fit::context
    }
} -returnCodes error -match glob -result {*vdd "1.8V" is not a number*}

test context-3 {a missing netlist fails} -body {
    without_signoff {
        array set ::env [list SIGNOFF_HEADER [makeFile "* header" fit_header.spice] \
            SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_DIR $scratch \
            SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27]
        fit::context
    }
} -returnCodes error -match glob -result {*no netlist file*}

# TUNING POINT

# fit_point.txt is a 1 GHz triangle of 0.5 V amplitude over 4 ns, with a supply current
# rising from 10 to 14 mA.
test point-1 {frequency, swing and means of a tuning run} -body {
    set figures [fit::measure_point [file join $cases fit_point.txt] 0.0 4e-9]
    list [within [dict get $figures frequency] 1e9 1] [within [dict get $figures swing] 0.5 1e-9] \
        [within [dict get $figures supply_current] 0.012 1e-9] [within [dict get $figures core_current] 0.005 1e-9] \
        [within [dict get $figures gate_offset] 0.012 1e-9]
} -result {ok ok ok ok ok}

test point-2 {a late window of two cycles} -body {
    set figures [fit::measure_point [file join $cases fit_point.txt] 2e-9 4e-9]
    within [dict get $figures frequency] 1e9 1
} -result ok

foreach {name file message} {
    1 fit_point_missing.txt {*no such file*}
    2 fit_point_small.txt {*does not oscillate, the swing is 0.02 V*}
    3 fit_point_decay.txt {*swing moves from 0.5 to 0.3 V*}
    4 fit_point_garbled.txt {*line 8 has a value that is not a number: "0.012x"*}
    5 fit_point_column.txt {*no column gate_offset*}
} {
    test point-error-$name "a bad run fails ($message)" -body {
        fit::measure_point [file join $cases $file] 0.0 4e-9
    } -returnCodes error -match glob -result $message
}

test point-error-6 {a window outside the run fails} -body {
    fit::measure_point [file join $cases fit_point.txt] 2e-9 6e-9
} -returnCodes error -match glob -result {*outside the data*}

test point-3 {the offset is read from the column that is named, the settled one against the running one} -body {
    set path [file join $cases fit_point_settled.txt]
    list [within [dict get [fit::measure_point $path 0.0 4e-9 settled_offset] gate_offset] 0.021 1e-9] \
        [within [dict get [fit::measure_point $path 0.0 4e-9] gate_offset] 0.012 1e-9]
} -result {ok ok}

test point-error-7 {a run without the settled offset fails when it is asked for} -body {
    fit::measure_point [file join $cases fit_point.txt] 0.0 4e-9 settled_offset
} -returnCodes error -match glob -result {*no column settled_offset*}

# DECK LINES

proc deck_text {script} {
    set path [file join [::tcltest::temporaryDirectory] deck_lines.sp]
    set out [open $path w]
    uplevel 1 [list set out $out]
    uplevel 1 $script
    close $out
    set text [read [set channel [open $path]]][close $channel]
    file delete $path
    return $text
}

test line-1 {a static line is its source behind 1 kohm} -body {
    deck_text {fit::driven_line $out b3 1.8}
} -result "v_b3 b3_drive 0 1.8\nr_b3 b3_drive b3 1000\n"

test detector-1 {a held pd_clk has no kit cell and loads pd_out with the inverter's input} -body {
    set text [deck_text {fit::detector $out 0}]
    list [regexp {sky130_fd_sc_hd} $text] [regexp {(?n)^r_clk clk_drive pd_clk 1000$} $text] \
        [regexp {(?n)^csync pd_out 0 2.3f} $text]
} -result {0 1 1}

test detector-2 {a clocked pd_clk keeps its kit buffer and the synchroniser's inverter} -body {
    set text [deck_text {fit::detector $out 1}]
    list [regexp {(?n)^x_clk clk_drive .* sky130_fd_sc_hd__buf_2$} $text] \
        [regexp {(?n)^x_sync pd_out .* sky130_fd_sc_hd__inv_1} $text] [regexp {(?n)^r_clk } $text]
} -result {1 1 0}

test tuning-error-1 {a point that is not {band tail vctrl} fails before any run} -body {
    fit::tuning $scratch {{8 15 0.9 1}}
} -returnCodes error -match glob -result {*not {band tail vctrl}*}

test tuning-error-2 {an unknown option fails} -body {
    fit::tuning $scratch {{8 15 0.9}} -decision 1
} -returnCodes error -match glob -result {*unknown option*}

foreach {name option} {3 {-stop 6e-9} 4 {-stop 2e-6} 5 {-stop soon} 6 {-settled maybe}} {
    test tuning-error-$name "a bad option fails before any run ($option)" -body {
        fit::tuning $scratch {{8 15 0.9}} {*}$option
    } -returnCodes error -match glob -result {*unknown option*}
}

cleanupTests
