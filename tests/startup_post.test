package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root measure startup_post.tcl]
set cases [file join $root tests cases]
source $script

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

set pi [expr {acos(-1.0)}]
set sample 125e-12          ;# eight samples a cycle of 1 GHz land on both peaks

# Swing of the synthetic oscillator: two lines that cross at code 16.
proc swing_of {code} {
    expr {min(0.06 * $code, 0.88 + 0.005 * $code)}
}

set unit_current 140e-6
set current_errors {}          ;# {from to error} in unit steps of the tail current

proc error_at {time} {
    set error 0.0
    foreach window $::current_errors {
        lassign $window from to value
        if {$time >= $from && $time < $to} {set error [expr {$error + $value}]}
    }
    return $error
}

# Writes columns as ngspice wrdata does. Segments are {from code swing}
# in time order, the tank a 1 GHz sine of that swing; clocks are {rise fall}
# pairs of pd_clk; outs are {time level} steps of pd_out; extra maps a
# column name to a command that gives its value at a time. The settled unit
# carries unit_current, and the unit on the gate line adds current_errors
# shared among the code's units.
proc write_run {path stop segments clocks outs {extra {}} {vdd 1.8}} {
    global pi sample unit_current
    set names [concat {time vd v(pd_out) v(pd_clk) tail_code} [dict keys $extra] {unit_current settled_current}]
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    set steps [expr {int(round($stop / $sample))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set time [expr {$k * $sample}]
        foreach segment $segments {
            lassign $segment from code swing
            if {$time >= $from} {set now [list $code $swing]}
        }
        lassign $now code swing
        set clock 0.0
        foreach {rise fall} $clocks {
            if {$time >= $rise && $time < $fall} {set clock $vdd}
        }
        set out 0.0
        foreach {at level} $outs {
            if {$time >= $at} {set out $level}
        }
        set row [list $time [expr {$swing * sin(2.0 * $pi * 1e9 * $time)}] $out $clock $code]
        dict for {name command} $extra {
            lappend row [{*}$command $time]
        }
        set share [expr {$code > 0 ? [error_at $time] / double($code) : 0.0}]
        lappend row [expr {$unit_current * (1.0 + $share)}] $unit_current
        puts $channel [join [lmap value $row {format %.9e $value}] "  "]
    }
    close $channel
}

# CALIBRATION RUNS

# The logic's steps for a threshold code: bit 4 down to 0, each trial at
# step cycle 0, pd_clk in cycle 4, pd_out set 1 ns later. Returns the
# segments, clocks and outs of the run.
proc calibration_run {threshold fallback {wrong_step -1}} {
    set preset 64e-9
    set step 128e-9
    set segments [list [list 0.0 $fallback 1.0]]
    set clocks {}
    set outs {}
    set result 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set start [expr {$preset + (4 - $bit) * $step}]
        set trial [expr {$result | (1 << $bit)}]
        if {4 - $bit == $wrong_step} {set trial [expr {$trial ^ 1}]}
        lappend segments [list $start $trial 1.0]
        lappend clocks [expr {$start + 64e-9}] [expr {$start + 80e-9}]
        set reached [expr {$trial >= $threshold}]
        lappend outs [expr {$start + 65e-9}] [expr {$reached ? 1.8 : 0.0}]
        if {!$reached} {set result $trial}
    }
    list $segments $clocks $outs
}

# SWEEP RUNS

set sweep_codes {6 9 12 13 14 15 16 17 18 19 20 21 23 26 28 31}

proc constant {value time} {return $value}

# Core current in the segments after the sweep, where each start segment is
# {from to code}.
proc current_after_sweep {values starts time} {
    foreach start $starts {
        lassign $start from to code
        if {$time >= $from && $time < $to} {
            return [dict get $values $code]
        }
    }
    return 1e-3
}

# Margin of the detector: 0.45 of the swing less the target's.
proc margin_at {segments target time} {
    foreach segment $segments {
        lassign $segment from code swing
        if {$time >= $from} {set now $swing}
    }
    expr {0.45 * ($now - $target)}
}

# A whole sweep run. The options set the swing where the margin crosses
# zero, the codes with a high decision (by default those at the target), the
# swing while stopped, the two started codes and their swings, swings that
# replace those of swing_of at some codes, and the codes decided 64 ns after
# their step, as the logic decides, where the others step every 32 ns.
proc sweep_run {path args} {
    global sweep_codes
    set options [dict merge {target 0.93 decide {} rest 0.0 calibrated 17 fallback 22
        start_swings {0.95 1.0} swapped_clock 0 glitch 0 swings {} timed {}} $args]
    set target [dict get $options target]
    set first 60e-9
    set dwell 32e-9
    set segments {}
    set clocks {}
    set outs {}
    set time 0.0
    foreach code $sweep_codes {
        set swing [swing_of $code]
        if {[dict exists $options swings $code]} {set swing [dict get $options swings $code]}
        lappend segments [list $time $code $swing]
        set length [expr {$code in [dict get $options timed] ? 66e-9 : $dwell}]
        set end [expr {$time == 0.0 ? $first : $time + $length}]
        lappend clocks [expr {$end - 2e-9}] [expr {$end + 14e-9}]
        if {[dict get $options decide] eq ""} {
            set reached [expr {$swing >= $target}]
        } else {
            set reached [expr {$code in [dict get $options decide]}]
        }
        lappend outs [expr {$end - 1.5e-9}] [expr {$reached ? 1.8 : 0.0}]
        set time $end
    }
    set calibrated [dict get $options calibrated]
    set fallback [dict get $options fallback]
    set rest_start [expr {$time + 16e-9}]
    set fallback_start [expr {$rest_start + 56e-9}]
    set stop [expr {$fallback_start + 40e-9}]
    lassign [dict get $options start_swings] calibrated_swing fallback_swing
    lappend segments [list $time 0 [dict get $options rest]]
    if {[dict get $options glitch]} {
        # the code lines pass through code 5 for 0.25 ns before the start
        lappend segments [list $rest_start 5 [dict get $options rest]]
    }
    lappend segments \
        [list [expr {$rest_start + 0.25e-9 * [dict get $options glitch]}] $calibrated $calibrated_swing] \
        [list [expr {$rest_start + 40e-9}] 0 [dict get $options rest]] \
        [list $fallback_start $fallback $fallback_swing]
    set starts [list [list $rest_start [expr {$rest_start + 40e-9}] $calibrated] \
        [list $fallback_start $stop $fallback]]
    set currents [dict create $calibrated 2.5e-3 $fallback 3.3e-3]
    set extra [dict create \
        core_current [list current_after_sweep $currents $starts] \
        margin [list margin_at $segments $target]]
    if {[dict get $options swapped_clock]} {
        set clocks [concat 0.0 $clocks $stop]
    }
    write_run $path $stop $segments $clocks $outs $extra
}

# STRESS RUNS

# Node voltages of a stress run at one time, each node a 1 GHz sine about its
# mean (the tank p = 1.0 + a s and n = 1.0 - a s, the varactor gates
# gate_mean -/+ gate s, an off switch bias -/+ switch s, an on switch
# -/+ on s). Unit 0 is off in both bands, unit 3a on in band 8.
proc stress_nodes {values band level time} {
    global pi
    set s [expr {sin(2.0 * $pi * 1e9 * $time)}]
    dict with values {
        set p [expr {1.0 + $a * $s}]
        set n [expr {1.0 - $a * $s}]
        set off_a [expr {$bias + $switch * $s}]
        set off_b [expr {$bias - $switch * $s}]
        set row [list $level $level $p $n $tail $ib 1.8 \
            [expr {$gate_mean - $gate * $s}] [expr {$gate_mean + $gate * $s}] $well \
            $off_a $off_b 0.0]
        if {$band & 8} {
            lappend row [expr {$on * $s}] [expr {-$on * $s}] 1.8
        } else {
            lappend row $off_a $off_b 0.0
        }
    }
    return $row
}

set stress_defaults {a 0.5 tail 0.3 ib 0.7 gate_mean 0.0 gate 0.4 well 1.8 bias 1.1 switch 0.7 on 0.05}

# A stress run as the deck writes it. Segments are {from band code values},
# values overriding stress_defaults. vctrl is held at level, at start until
# step, and at late from late_from on. drop leaves columns out.
proc stress_run {path level segments args} {
    global sample stress_defaults
    set options [dict merge [dict create stop 112e-9 start $level step 0.0 late $level late_from 1.0 drop {} drawn 0] $args]
    set names {time tail_code band_code v(hold) v(vctrl) v(p) v(n) v(tail) v(ib_tail) v(vdd_core)
        v(xbank.gp) v(xbank.gn) well v(xbank.xu0.a) v(xbank.xu0.b) v(b0)
        v(xbank.xu3a.a) v(xbank.xu3a.b) v(b3)}
    if {[dict get $options drawn]} {
        set names [string map {xu0.a xu0_a xu0.b xu0_b xu3a.a xu3a_a xu3a.b xu3a_b} $names]
    }
    set keep [lmap name $names {expr {$name ni [dict get $options drop]}}]
    set channel [open $path w]
    puts $channel " [join [lmap name $names use $keep {if {!$use} continue; set name}] {  }]"
    set steps [expr {int(round([dict get $options stop] / $sample))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set time [expr {$k * $sample}]
        foreach segment $segments {
            lassign $segment from band code values
            if {$time >= $from} {set now [list $band $code [dict merge $stress_defaults $values]]}
        }
        lassign $now band code values
        set row [concat $time $code $band [stress_nodes $values $band $level $time]]
        if {$time < [dict get $options step]} {lset row 4 [dict get $options start]}
        if {$time >= [dict get $options late_from]} {lset row 4 [dict get $options late]}
        set row [lmap value $row use $keep {if {!$use} continue; set value}]
        puts $channel [join [lmap value $row {format %.9e $value}] "  "]
    }
    close $channel
}

# The deck's sequence for calibrated code 17 and fallback code 22, each
# segment with its own tank amplitude.
proc stress_sequence {amplitudes {calibrated 17} {fallback 22}} {
    lassign $amplitudes first second third fourth
    list [list 0.0 8 $calibrated [list a $first]] [list 40e-9 8 $fallback [list a $second]] \
        [list 64e-9 0 $fallback [list a $third]] [list 88e-9 0 $calibrated [list a $fourth]]
}

proc stress_runs {folder {top {}} {bottom {}}} {
    if {$top eq ""} {set top [stress_sequence {0.5 0.6 0.7 0.55}]}
    if {$bottom eq ""} {set bottom [stress_sequence {0.52 0.62 0.66 0.57}]}
    stress_run [file join $folder stress_top.txt] 1.65 $top
    stress_run [file join $folder stress_bottom.txt] 0.45 $bottom
}

set work [makeDirectory startup_runs]
proc folder {name} {
    set path [file join $::work $name]
    file mkdir $path
    return $path
}

# Known runs: the threshold code 17 gives trials 16 24 20 18 17 and a
# calibrated code of 17.
set good [folder good]
write_run [file join $good calibration.txt] 706e-9 {*}[calibration_run 17 22]
sweep_run [file join $good sweep.txt]
stress_runs $good

# A folder with the good calibration and sweep, for stress runs of its own.
proc stress_folder {name} {
    set path [folder $name]
    file copy -force [file join $::good calibration.txt] [file join $::good sweep.txt] $path
    return $path
}

# SWING

# A sine of 4 GHz on a 10 ps grid, with its peaks half a step from the
# samples. envelope gives its amplitude at a time.
proc grid_sine {amplitude {offset 0.0} {envelope {}}} {
    global pi
    set phase [expr {$pi / 2.0 - 2.0 * $pi * 4e9 * 5e-12}]
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {$k * 10e-12}]
        set size $amplitude
        if {$envelope ne ""} {set size [{*}$envelope $time]}
        lappend times $time
        lappend values [expr {$offset + $size * sin(2.0 * $pi * 4e9 * $time + $phase)}]
    }
    list $times $values
}

proc rising {time} {expr {0.9 + 0.1 * $time / 4e-9}}
proc falling {time} {expr {1.0 - 0.1 * $time / 4e-9}}

test swing-1 {peaks between samples read the whole swing} -body {
    lassign [grid_sine 1.0] times values
    list [within [startup::swing $times $values 0.5e-9 3.5e-9] 1.0 0.3e-3] \
        [expr {[wave::amplitude $times $values 0.5e-9 3.5e-9] < 0.997}]
} -result {ok 1}

test swing-2 {half the amplitude reads half the swing} -body {
    lassign [grid_sine 0.5] times values
    within [startup::swing $times $values 0.5e-9 3.5e-9] 0.5 0.2e-3
} -result ok

test swing-3 {an offset does not move the swing} -body {
    lassign [grid_sine 0.8 0.3] times values
    within [startup::swing $times $values 0.5e-9 3.5e-9] 0.8 0.3e-3
} -result ok

# The last peak and trough of the rising swing are at 3.255 and 3.38 ns, the
# first of the falling swing at 0.505 and 0.63 ns.
test swing-4 {the largest swing is read whether it comes first or last} -body {
    lassign [grid_sine 0 0 rising] times values
    set up [startup::swing $times $values 0.495e-9 3.505e-9]
    lassign [grid_sine 0 0 falling] times values
    set down [startup::swing $times $values 0.495e-9 3.505e-9]
    list [within $up [expr {([rising 3.255e-9] + [rising 3.38e-9]) / 2.0}] 0.5e-3] \
        [within $down [expr {([falling 0.505e-9] + [falling 0.63e-9]) / 2.0}] 0.5e-3]
} -result {ok ok}

test swing-5 {a window without a peak fails} -body {
    startup::swing {0 1e-9 2e-9 3e-9} {0.1 0.2 0.3 0.4} 0.5e-9 2.5e-9
} -returnCodes error -match glob -result {*no peak and trough*}

# LINES AND KNEE

test line-1 {a line through three points} -body {
    lassign [startup::line {{1 2.0} {2 4.0} {3 6.0}}] slope intercept
    list [within $slope 2.0 1e-12] [within $intercept 0.0 1e-12]
} -result {ok ok}

test line-2 {one point fails} -body {
    startup::line {{1 2.0}}
} -returnCodes error -match glob -result {*two points*}

test knee-1 {two known lines cross at code 16} -body {
    set swings [dict create]
    foreach code $sweep_codes {dict set swings $code [swing_of $code]}
    within [startup::knee $swings] 16.0 1e-9
} -result ok

test knee-2 {a swing that keeps rising has no knee} -body {
    set swings [dict create]
    foreach code $sweep_codes {dict set swings $code [expr {0.06 * $code}]}
    startup::knee $swings
} -returnCodes error -match glob -result {*no knee*}

# The curves of the cases follow 0.06 c - 0.2 up to code 12 and 0.02 c + 0.44
# from code 26, which cross at code 16, except at code 6.
proc swing_curve {name} {
    set data [wave::read [file join $::cases $name]]
    set swings [dict create]
    foreach code [dict get $data time] swing [dict get $data swing] {
        dict set swings [expr {int($code)}] $swing
    }
    return $swings
}

# Kept, code 6 at 15 mV would read the knee at 14.117.
test knee-3 {a code stopped under the rest limit is left out of the knee} -body {
    set swings [swing_curve startup_knee_stopped.txt]
    list [within [startup::knee $swings] 16.0 1e-9] [within [startup::knee [dict remove $swings 6]] 16.0 1e-9]
} -result {ok ok}

# Code 6 at 30 mV and at 15 mV in knee-3 lie within a factor of 2 of the
# 20 mV limit, on either side. Through (6, 0.03), (9, 0.34) and (12, 0.52)
# the line is 0.081667 c - 0.438333, which meets the upper line at 14.2432.
test knee-4 {a code swinging just above the rest limit is kept} -body {
    within [startup::knee [swing_curve startup_knee_faint.txt]] 14.2432 1e-4
} -result ok

test knee-5 {one running code on the current-limited line fails} -body {
    startup::knee [swing_curve startup_knee_one_running.txt]
} -returnCodes error -result {startup: the current-limited line of the knee needs two running codes and has 1 (not started: 6, 9)}

test knee-6 {one running code on the voltage-limited line fails} -body {
    set swings [swing_curve startup_knee_stopped.txt]
    dict set swings 26 0.01
    startup::knee $swings
} -returnCodes error -result {startup: the voltage-limited line of the knee needs two running codes and has 1 (not started: 6, 26)}

test target-1 {the target lies where the margin changes sign} -body {
    set swings {15 0.9 16 0.96 17 1.0}
    set margins {15 -0.0135 16 0.0135 17 0.03}
    within [startup::target {15 16 17} $swings $margins] 0.93 1e-12
} -result ok

test target-2 {a margin of one sign fails} -body {
    startup::target {15 16} {15 0.9 16 0.96} {15 0.01 16 0.02}
} -returnCodes error -match glob -result {*does not change sign*}

test target-3 {a margin that falls with the swing fails} -body {
    startup::target {15 16} {15 0.9 16 0.96} {15 0.01 16 -0.02}
} -returnCodes error -match glob -result {*does not change sign*}

# CALIBRATION

test calibration-1 {the known sequence calibrates at code 17 from fallback 22} -body {
    set result [startup::calibration [wave::read [file join $good calibration.txt]] 1.8]
    list [dict get $result calibrated_code] [dict get $result fallback_code] [dict get $result stable] \
        [dict get $result trials]
} -result {17 22 1 {16 0 24 1 20 1 18 1 17 1}}

test calibration-2 {a threshold of 9 calibrates at code 9} -body {
    set path [file join [folder low] calibration.txt]
    write_run $path 706e-9 {*}[calibration_run 9 22]
    dict get [startup::calibration [wave::read $path] 1.8] calibrated_code
} -result 9

test calibration-3 {a swing that never reaches the target gives code 32} -body {
    set path [file join [folder never] calibration.txt]
    write_run $path 706e-9 {*}[calibration_run 40 22]
    dict get [startup::calibration [wave::read $path] 1.8] calibrated_code
} -result 32

test calibration-4 {a trial that the logic would not apply fails} -body {
    set path [file join [folder wrong] calibration.txt]
    write_run $path 706e-9 {*}[calibration_run 17 22 2]
    startup::calibration [wave::read $path] 1.8
} -returnCodes error -match glob -result {*tried code 21 where the logic tries 20*}

test calibration-5 {pd_out that moves before the read is not stable} -body {
    lassign [calibration_run 17 22] segments clocks outs
    # step 3 (trial 18) reads high, but pd_out drops for 5 ns 30 ns after pd_clk
    set path [file join [folder unstable] calibration.txt]
    set at [expr {64e-9 + 3 * 128e-9 + 95e-9}]
    set sorted {}
    foreach {time level} $outs {lappend sorted [list $time $level]}
    lappend sorted [list $at 0.0] [list [expr {$at + 5e-9}] 1.8]
    set outs [concat {*}[lsort -real -index 0 $sorted]]
    write_run $path 706e-9 $segments $clocks $outs
    dict get [startup::calibration [wave::read $path] 1.8] stable
} -result 0

test calibration-6 {four pd_clk pulses fail} -body {
    lassign [calibration_run 17 22] segments clocks outs
    set path [file join [folder four] calibration.txt]
    write_run $path 706e-9 $segments [lrange $clocks 0 end-2] $outs
    startup::calibration [wave::read $path] 1.8
} -returnCodes error -match glob -result {*4 pd_clk pulses*}

test calibration-7 {a run cut before the last read fails} -body {
    set path [file join [folder cut] calibration.txt]
    write_run $path 690e-9 {*}[calibration_run 17 22]
    startup::calibration [wave::read $path] 1.8
} -returnCodes error -match glob -result {*ends before the read of step 5*}

# SWEEP

test sweep-1 {knee, target and decisions of the known sweep} -body {
    set sweep [startup::sweep [wave::read [file join $good sweep.txt]] 1.8]
    list [within [dict get $sweep knee] 16.0 1e-6] [within [dict get $sweep target] 0.93 1e-6] \
        [dict get $sweep decision_code] [dict get $sweep swing_code] [dict get $sweep code_gap] \
        [dict get $sweep monotonic] [dict get $sweep stable] \
        [within [dict get [dict get $sweep swings] 9] 0.54 1e-9]
} -result {ok ok 16 16 0 1 1 ok}

test sweep-2 {decisions two codes late give a gap of 2} -body {
    set path [file join [folder late] sweep.txt]
    sweep_run $path decide {18 19 20 21 23 26 28 31}
    dict get [startup::sweep [wave::read $path] 1.8] code_gap
} -result 2

test sweep-3 {decisions three codes early give a gap of 3} -body {
    set path [file join [folder early] sweep.txt]
    sweep_run $path decide {13 14 15 16 17 18 19 20 21 23 26 28 31}
    dict get [startup::sweep [wave::read $path] 1.8] code_gap
} -result 3

test sweep-4 {a decision that falls back to low is not monotonic} -body {
    set path [file join [folder dip] sweep.txt]
    sweep_run $path decide {16 17 19 20 21 23 26 28 31}
    dict get [startup::sweep [wave::read $path] 1.8] monotonic
} -result 0

test sweep-5 {pd_clk read on its falling edges fails} -body {
    set path [file join [folder inverted] sweep.txt]
    sweep_run $path swapped_clock 1
    startup::sweep [wave::read $path] 1.8
} -returnCodes error -match glob -result *

# The synthetic code 6 swings 0.36 on its line. Kept at 8 mV, it would read
# the knee at 13.42.
test sweep-6 {a stopped code 6 in the sweep leaves the knee at 16} -body {
    set path [file join [folder stopped_code] sweep.txt]
    sweep_run $path swings {6 0.008}
    set sweep [startup::sweep [wave::read $path] 1.8]
    list [within [dict get $sweep knee] 16.0 1e-6] [within [dict get [dict get $sweep swings] 6] 0.008 1e-4] \
        [dict get $sweep decision_code] [dict get $sweep swing_code]
} -result {ok ok 16 16}

# WHOLE RUN

test figures-1 {figures of the known runs} -body {
    set figures [startup::figures $good 1.8]
    list [dict get $figures calibrated_code] [dict get $figures fallback_code] \
        [within [dict get $figures knee_code] 16.0 1e-6] [within [dict get $figures knee_offset] 1.0 1e-6] \
        [within [dict get $figures target_mv] 930.0 1e-3] \
        [within [dict get $figures start_calibrated_mv] 950.0 1e-3] \
        [within [dict get $figures start_fallback_mv] 1000.0 1e-3] \
        [within [dict get $figures start_margin_mv] 20.0 1e-3] \
        [within [dict get $figures core_ratio] [expr {2.5 / 3.3}] 1e-9]
} -result {17 22 ok ok ok ok ok ok ok}

test figures-3 {the smaller start swing sets the margin in either order} -body {
    set figures [startup::figures $good 1.8]
    set margin [dict get $figures start_margin_mv]
    # the calibrated start is the smaller in the known run, the fallback here
    set path [folder swapped_starts]
    file copy -force {*}[glob -directory $good *.txt] $path
    sweep_run [file join $path sweep.txt] start_swings {1.0 0.91}
    list [within $margin 20.0 1e-3] \
        [within [dict get [startup::figures $path 1.8] start_margin_mv] -20.0 1e-3]
} -result {ok ok}

test figures-4 {a start that does not begin from rest fails} -body {
    set path [folder running]
    file copy -force [file join $good calibration.txt] $path
    sweep_run [file join $path sweep.txt] rest 0.3
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*still swings 0.300 V before the start at code 17*}

test figures-6 {a start at a code other than the calibrated one fails} -body {
    set path [folder other_code]
    file copy -force [file join $good calibration.txt] $path
    sweep_run [file join $path sweep.txt] calibrated 18
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*first start is at code 18, the calibration chose 17*}

test figures-11 {codes that last less than 1 ns between segments are passed over} -body {
    set path [folder glitch]
    file copy -force {*}[glob -directory $good *.txt] $path
    sweep_run [file join $path sweep.txt] glitch 1
    set figures [startup::figures $path 1.8]
    list [dict get $figures calibrated_code] [within [dict get $figures start_calibrated_mv] 950.0 1e-3]
} -result {17 ok}

test figures-7 {a missing file fails} -body {
    set path [folder no_sweep]
    file copy -force [file join $good calibration.txt] $path
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*no such file*sweep.txt*}

test figures-8 {a garbled row fails} -body {
    set path [folder garbled]
    file copy -force [file join $good calibration.txt] [file join $good sweep.txt] $path
    set channel [open [file join $path calibration.txt] a]
    puts $channel "7.1e-07 0.0 nan 0.0 17"
    close $channel
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*calibration.txt line*}

test figures-9 {a missing column fails} -body {
    set data [dict remove [wave::read [file join $good calibration.txt]] tail_code]
    startup::calibration $data 1.8
} -returnCodes error -match glob -result {*no column tail_code*}

test figures-10 {a supply that is not a number fails} -body {
    startup::figures $good {}
} -returnCodes error -match glob -result {*not a positive number*}

# TAIL CURRENT AT THE DECISIONS

# In the known runs the calibration decides at 128, 256, 384, 512 and 640 ns
# (trials 16, 24, 20, 18 and 17). With codes 15 to 17 timed as the logic's,
# the sweep decides on code 16 at 318 ns and on code 19 at 448 ns.
proc error_folder {name windows} {
    set path [folder $name]
    file copy -force {*}[glob -directory $::good stress_*.txt] $path
    set ::current_errors $windows
    write_run [file join $path calibration.txt] 706e-9 {*}[calibration_run 17 22]
    sweep_run [file join $path sweep.txt] timed {15 16 17}
    set ::current_errors {}
    return $path
}

test error-1 {the known runs decide on settled currents} -body {
    set figures [startup::figures $good 1.8]
    list [dict get $figures decision_error] [dict get $figures calibration_error_3] [dict get $figures sweep_error_16]
} -result {0.0 0.0 0.0}

test error-2 {an error in unit steps is read at its decision and code} -body {
    set figures [startup::figures [error_folder error_units {{100e-9 130e-9 0.2} {250e-9 260e-9 -0.1}}] 1.8]
    list [within [dict get $figures calibration_error_1] 0.2 1e-6] [within [dict get $figures calibration_error_2] -0.1 1e-6] \
        [within [dict get $figures calibration_error_3] 0.0 1e-9] [within [dict get $figures decision_error] 0.2 1e-6]
} -result {ok ok ok ok}

test error-3 {the largest error is kept from either run, whatever its sign} -body {
    set first [startup::figures [error_folder error_sweep {{100e-9 130e-9 0.2} {310e-9 319e-9 -0.3}}] 1.8]
    set second [startup::figures [error_folder error_calibration {{500e-9 515e-9 -0.25} {310e-9 319e-9 0.1}}] 1.8]
    list [within [dict get $first decision_error] 0.3 1e-6] [within [dict get $first decision_error_signed] -0.3 1e-6] \
        [within [dict get $first sweep_error_16] -0.3 1e-6] \
        [within [dict get $second decision_error] 0.25 1e-6] [within [dict get $second decision_error_signed] -0.25 1e-6] \
        [within [dict get $second sweep_error_16] 0.1 1e-6]
} -result {ok ok ok ok ok ok}

# Code 19 steps 32 ns before its decision, so its error is printed but is not
# the logic's.
test error-7 {a sweep decision sooner after its step than the logic's is left out} -body {
    set figures [startup::figures [error_folder error_untimed {{100e-9 130e-9 0.2} {440e-9 449e-9 0.5}}] 1.8]
    list [within [dict get $figures sweep_error_19] 0.5 1e-6] [within [dict get $figures decision_error] 0.2 1e-6]
} -result {ok ok}

test error-4 {only the window before pd_clk is read} -body {
    set before [startup::figures [error_folder error_early {{100e-9 125e-9 0.4}}] 1.8]
    set half [startup::figures [error_folder error_half {{127e-9 130e-9 0.4}}] 1.8]
    list [within [dict get $before calibration_error_1] 0.0 1e-9] \
        [within [dict get $half calibration_error_1] 0.2 0.01]
} -result {ok ok}

test error-5 {a missing current column fails} -body {
    set data [dict remove [wave::read [file join $good sweep.txt]] settled_current]
    startup::sweep $data 1.8
} -returnCodes error -match glob -result {*no column settled_current*}

test error-6 {a settled unit without current fails} -body {
    set data [wave::read [file join $good calibration.txt]]
    dict set data settled_current [lmap value [dict get $data settled_current] {expr {0.0}}]
    startup::calibration $data 1.8
} -returnCodes error -match glob -result {*settled unit carries 0 A at code 16*}

# STRESS

test extreme-1 {peaks and troughs between samples are read whole} -body {
    lassign [grid_sine 1.0 0.3] times values
    list [within [startup::extreme $times $values 0.5e-9 3.5e-9] 1.3 0.3e-3] \
        [within [startup::extreme $times $values 0.5e-9 3.5e-9 min] -0.7 0.3e-3] \
        [expr {[tcl::mathfunc::max {*}$values] < 1.297}]
} -result {ok ok 1}

test extreme-2 {a ramp reads its end sample, not a vertex outside the window} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set values {0.0 0.1 0.2 0.3 0.4}
    list [startup::extreme $times $values 0.5e-9 3.5e-9] [startup::extreme $times $values 0.5e-9 3.5e-9 min]
} -result {0.3 0.1}

test extreme-3 {a window without samples fails} -body {
    startup::extreme {0 1e-9 2e-9} {0.0 0.1 0.2} 1.2e-9 1.8e-9
} -returnCodes error -match glob -result {*no samples*}

proc classes_of {args} {
    set sample [dict merge {v(p) 1.0 v(n) 1.0 v(tail) 0.3 v(ib_tail) 0.7 v(vdd_core) 1.8
        v(xbank.gp) 0.0 v(xbank.gn) 0.0 v(vctrl) 0.9 well 1.8
        v(xbank.xu0.a) 1.1 v(xbank.xu0.b) 1.1 v(b0) 0.0
        v(xbank.xu3a.a) 0.0 v(xbank.xu3a.b) 0.0 v(b3) 1.8} $args]
    startup::Classes $sample
}

test classes-1 {each NMOS term can set the class} -body {
    lmap values {{v(p) 1.7 v(n) 0.3} {v(p) 0.3 v(n) 1.7} {v(p) 1.2 v(n) 1.2 v(tail) -0.6} {v(p) 1.5 v(n) 1.4}} {
        format %.3f [dict get [classes_of {*}$values] nmos]
    }
} -result {1.700 1.700 1.800 1.500}

test classes-2 {PMOS and tail classes} -body {
    list [dict get [classes_of v(p) 0.2 v(n) 1.6] pmos] [dict get [classes_of v(p) 1.0 v(n) 0.1] pmos] \
        [dict get [classes_of v(tail) 0.9 v(ib_tail) 0.7] tail_unit] [dict get [classes_of] tail_unit]
} -result {1.6 1.7 0.9 0.7}

test classes-3 {either gate sets the varactor, to channel or to well, of either sign} -body {
    lmap {class values} {
        varactor_channel {v(xbank.gp) -0.5 v(vctrl) 1.65}
        varactor_channel {v(xbank.gn) -0.5 v(vctrl) 1.65}
        varactor_channel {v(xbank.gp) 0.5 v(xbank.gn) 0.6 v(vctrl) 0.45 well 0.45}
        varactor_well {v(xbank.gp) -0.5 v(vctrl) 0.45 well 1.8}
        varactor_well {v(xbank.gp) 0.5 v(xbank.gn) 1.3 v(vctrl) 0.45 well 0.45}
        varactor {v(xbank.gp) -0.5 v(vctrl) 0.45 well 1.8}
        varactor {v(xbank.gn) -0.5 v(vctrl) 1.65 well 1.65}
    } {
        format %.3f [dict get [classes_of {*}$values] $class]
    }
} -result {2.150 2.150 0.150 2.300 0.850 2.300 2.150}

test classes-4 {a switch reads its widest pair of terminals, body at 0 V} -body {
    list [dict get [classes_of v(xbank.xu0.a) 1.9 v(xbank.xu0.b) 0.4] switch_xu0] \
        [dict get [classes_of v(xbank.xu0.a) 0.4 v(xbank.xu0.b) 1.9] switch_xu0] \
        [dict get [classes_of v(xbank.xu0.a) 1.5 v(xbank.xu0.b) -0.3] switch_xu0] \
        [dict get [classes_of v(xbank.xu0.a) 1.2 v(xbank.xu0.b) 1.3 v(b0) -0.8] switch_xu0] \
        [dict get [classes_of v(xbank.xu3a.a) -0.2 v(xbank.xu3a.b) 0.1] switch_xu3a]
} -result {1.9 1.9 1.8 2.1 2.0}

test classes-5 {the junction is the lower of a and b, with its sign} -body {
    list [dict get [classes_of v(xbank.xu0.a) 0.4 v(xbank.xu0.b) 1.9] junction_xu0] \
        [dict get [classes_of v(xbank.xu0.a) 1.9 v(xbank.xu0.b) -0.1] junction_xu0] \
        [dict get [classes_of v(xbank.xu3a.a) 0.8 v(xbank.xu3a.b) 0.6] junction_xu3a]
} -result {0.4 -0.1 0.6}

test stress-1 {figures of the known stress runs} -body {
    set figures [startup::figures $good 1.8]
    lmap {name value} {stress_nmos_v 1.7 stress_pmos_v 1.5 stress_tail_unit_v 0.7
            stress_varactor_v 2.2 stress_varactor_channel_v 2.05 stress_varactor_well_v 2.2
            stress_switch_off_v 1.8 stress_switch_on_v 1.85 switch_junction_v 0.4
            stress_vctrl_top_v 1.65 stress_vctrl_bottom_v 0.45 stress_swing_min_mv 1000.0} {
        within [dict get $figures $name] $value 1e-6
    }
} -result {ok ok ok ok ok ok ok ok ok ok ok ok}

# The largest tank amplitude of 0.8 sits in the first or last segment of
# the top or the bottom run, and the smallest of 0.3 in another.
test stress-2 {the largest stress is kept from either run and any segment} -body {
    set result {}
    foreach case {
        {top {0.8 0.5 0.5 0.5} bottom {0.5 0.5 0.5 0.3}}
        {top {0.3 0.5 0.5 0.8} bottom {0.5 0.5 0.5 0.5}}
        {top {0.5 0.5 0.5 0.5} bottom {0.8 0.5 0.3 0.5}}
        {top {0.5 0.5 0.3 0.5} bottom {0.5 0.5 0.5 0.8}}
    } {
        set path [stress_folder order]
        stress_runs $path [stress_sequence [dict get $case top]] [stress_sequence [dict get $case bottom]]
        set figures [startup::figures $path 1.8]
        lappend result [within [dict get $figures stress_nmos_v] 1.8 1e-6] \
            [within [dict get $figures stress_pmos_v] 1.6 1e-6] \
            [within [dict get $figures stress_swing_min_mv] 600.0 1e-6]
    }
    return $result
} -result {ok ok ok ok ok ok ok ok ok ok ok ok}

# A wider gate swing in one segment of either run sets the varactor; at the
# top rail it sets the channel, at the bottom the well.
test stress-3 {the varactor stress is kept from either run} -body {
    set path [stress_folder varactor_top]
    stress_runs $path [linsert [lrange [stress_sequence {0.5 0.6 0.7 0.55}] 0 2] end {88e-9 0 17 {a 0.55 gate 0.6}}]
    set top [startup::figures $path 1.8]
    set path [stress_folder varactor_bottom]
    stress_runs $path {} [linsert [lrange [stress_sequence {0.52 0.62 0.66 0.57}] 1 end] 0 {0.0 8 17 {a 0.52 gate 0.6}}]
    set bottom [startup::figures $path 1.8]
    list [within [dict get $top stress_varactor_channel_v] 2.25 1e-6] [within [dict get $top stress_varactor_v] 2.4 1e-6] \
        [within [dict get $bottom stress_varactor_channel_v] 2.05 1e-6] [within [dict get $bottom stress_varactor_v] 2.4 1e-6]
} -result {ok ok ok ok}

# Unit 3a is on in band 8, so its wide swing there counts as on and not as
# off, and in band 0 the other way round.
test stress-4 {on and off switches are told apart by the band} -body {
    set path [stress_folder switches]
    stress_runs $path [stress_sequence {0.5 0.6 0.7 0.55}] \
        [list {0.0 8 17 {a 0.52 on 0.3}} {40e-9 8 22 {a 0.62}} {64e-9 0 22 {a 0.66}} {88e-9 0 17 {a 0.57 switch 0.9 bias 0.8}}]
    set figures [startup::figures $path 1.8]
    list [within [dict get $figures stress_switch_on_v] 2.1 1e-6] [within [dict get $figures stress_switch_off_v] 1.8 1e-6] \
        [within [dict get $figures switch_junction_v] -0.1 1e-6]
} -result {ok ok ok}

test stress-5 {the lowest junction is kept from either run, with its sign} -body {
    set result {}
    foreach {top bottom} {
        {{0.0 8 17 {a 0.5 bias 0.5 switch 0.6}} {40e-9 8 22 {a 0.6}} {64e-9 0 22 {a 0.7}} {88e-9 0 17 {a 0.55}}} {}
        {} {{0.0 8 17 {a 0.52}} {40e-9 8 22 {a 0.62}} {64e-9 0 22 {a 0.66}} {88e-9 0 17 {a 0.57 bias 0.5 switch 0.6}}}
        {{0.0 8 17 {a 0.5 bias 0.9 switch 0.6}} {40e-9 8 22 {a 0.6}} {64e-9 0 22 {a 0.7}} {88e-9 0 17 {a 0.55}}} {}
    } {
        set path [stress_folder junction]
        stress_runs $path $top $bottom
        lappend result [format %.3f [dict get [startup::figures $path 1.8] switch_junction_v]]
    }
    return $result
} -result {-0.100 -0.100 0.300}

# The tank swings 0.9 for the first 10 ns after the band step, and settles
# at 0.7 well before the segment's last 8 ns.
test stress-16 {only the last 8 ns of a segment are read} -body {
    set path [stress_folder settling]
    stress_runs $path [lreplace [stress_sequence {0.5 0.6 0.7 0.55}] 2 2 {64e-9 0 22 {a 0.9}} {74e-9 0 22 {a 0.7}}]
    set figures [startup::figures $path 1.8]
    list [within [dict get $figures stress_nmos_v] 1.7 1e-6] [within [dict get $figures stress_pmos_v] 1.5 1e-6]
} -result {ok ok}

test stress-6 {a missing stress run fails} -body {
    set path [stress_folder no_bottom]
    stress_runs $path
    file delete [file join $path stress_bottom.txt]
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*no such file*stress_bottom.txt*}

test stress-7 {a missing column fails} -body {
    set path [stress_folder no_well]
    stress_runs $path
    stress_run [file join $path stress_top.txt] 1.65 [stress_sequence {0.5 0.6 0.7 0.55}] drop well
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*stress_top.txt has no column well*}

# Both runs carry only the extracted bank's names of the unit nodes.
test stress-17 {the extracted bank's node names give the same figures} -body {
    set path [stress_folder drawn]
    stress_run [file join $path stress_top.txt] 1.65 [stress_sequence {0.5 0.6 0.7 0.55}] drawn 1
    stress_run [file join $path stress_bottom.txt] 0.45 [stress_sequence {0.52 0.62 0.66 0.57}] drawn 1
    set figures [startup::figures $path 1.8]
    lmap {name value} {stress_switch_off_v 1.8 stress_switch_on_v 1.85 switch_junction_v 0.4} {
        within [dict get $figures $name] $value 1e-6
    }
} -result {ok ok ok}

test stress-18 {a unit node missing under both names fails} -body {
    set path [stress_folder drawn_missing]
    stress_runs $path
    stress_run [file join $path stress_top.txt] 1.65 [stress_sequence {0.5 0.6 0.7 0.55}] drawn 1 drop v(xbank.xu3a_b)
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*stress_top.txt has no column v(xbank.xu3a.b)*}

test stress-8 {a run cut before its last segment fails} -body {
    set path [stress_folder cut]
    stress_runs $path
    stress_run [file join $path stress_bottom.txt] 0.45 [stress_sequence {0.52 0.62 0.66 0.57}] stop 87e-9
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*stress_bottom.txt runs band and code 8 17, 8 22, 0 22, where 8 17, 8 22, 0 22, 0 17 are needed*}

test stress-9 {a segment too short for its window fails} -body {
    set path [stress_folder short]
    stress_runs $path [list {0.0 8 17 {}} {40e-9 8 22 {}} {64e-9 0 22 {}} {96e-9 0 17 {}}]
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*band 0, code 17 for 16 ns, too short*}

test stress-10 {band 8 and band 0 swapped fail} -body {
    set path [stress_folder bands]
    stress_runs $path [list {0.0 0 17 {}} {40e-9 0 22 {}} {64e-9 8 22 {}} {88e-9 8 17 {}}]
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*runs band and code 0 17, 0 22, 8 22, 8 17,*}

test stress-11 {vctrl that steps after the operating point fails} -body {
    set path [stress_folder step]
    stress_runs $path
    stress_run [file join $path stress_top.txt] 1.65 [stress_sequence {0.5 0.6 0.7 0.55}] start 0.9 step 2e-9
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*stress_top.txt starts with vctrl at 0.900 V, not at its held 1.65*}

test stress-12 {vctrl away from its level in a window fails} -body {
    set path [stress_folder sag]
    stress_runs $path
    stress_run [file join $path stress_top.txt] 1.65 [stress_sequence {0.5 0.6 0.7 0.55}] late 1.6 late_from 50e-9
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*stress_top.txt has vctrl at 1.600 V in band 8, code 22*}

test stress-13 {the two rails swapped fail} -body {
    set path [stress_folder rails]
    stress_run [file join $path stress_top.txt] 0.45 [stress_sequence {0.5 0.6 0.7 0.55}]
    stress_run [file join $path stress_bottom.txt] 1.65 [stress_sequence {0.52 0.62 0.66 0.57}]
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*held at 0.450 V in stress_top.txt, not above the 1.650 V*}

test stress-14 {an oscillator that is not running fails} -body {
    set path [stress_folder stopped]
    stress_runs $path {} [stress_sequence {0.52 0.62 0.66 0.2}]
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*stress_bottom.txt swings 0.400 V in band 0, code 17, the oscillator is not running*}

test stress-15 {a garbled row fails} -body {
    set path [stress_folder garbled_stress]
    stress_runs $path
    set channel [open [file join $path stress_top.txt] a]
    puts $channel "1.13e-07 17 0 1.65 1.65"
    close $channel
    startup::figures $path 1.8
} -returnCodes error -match glob -result {*stress_top.txt line*}

# SCRIPT

test script-1 {the script prints the figures of a folder} -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $good
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $code [regexp -line {^calibrated_code = 17$} $output] [regexp -line {^knee_code = 16$} $output] \
        [llength [regexp -all -inline -line {^swing_mv_\d+ = } $output]] \
        [regexp -line {^decision_error = 0$} $output] [llength [regexp -all -inline -line {^sweep_error_\d+ = } $output]]
} -result {0 1 1 16 1 16}

test script-2 {the script fails without its folder} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    array set ::env $saved
    list $code [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

cleanupTests
