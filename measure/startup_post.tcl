source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval startup {
    variable cycle 16e-9          ;# logic cycle
    variable clock_cycle 4        ;# pd_clk is high in this step cycle
    variable read_cycle 7         ;# pd_out is read in this step cycle
    variable steps 5
    variable swing_window 4e-9    ;# settled swing ends here, at pd_clk or at the end of a start
    variable margin_window 1e-9
    variable hold_from 8e-9       ;# pd_out must not move from half a cycle after pd_clk
    variable error_window 2e-9    ;# tail current averaged up to each pd_clk
    variable logic_delay 60e-9    ;# a sweep decision this long after its code step is timed as the logic's
    variable low_codes 12         ;# knee fit: current-limited line up to this code
    variable high_codes 26        ;# and the voltage-limited line from this code
    variable rest_limit 0.02      ;# a stopped oscillator swings less than this
    variable stress_window 8e-9
    variable stress_settle 12e-9  ;# a stress segment runs this long before its window
    variable stress_bands {8 0}
    variable hold_tolerance 0.02
    variable running_share 0.5    ;# a stress window swings at least this share of the target
    variable classes {nmos pmos tail_unit varactor varactor_channel varactor_well}
    variable switches {xu0 {bit 0 gate v(b0)} xu3a {bit 3 gate v(b3)}}
}

# WINDOWS

# The runs hold some 10^5 samples, so each window is cut out by bisection
# before the wave procedures walk it.
proc startup::Index {t x} {
    set low 0
    set high [expr {[llength $t] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc startup::Slice {t v from to} {
    set first [Index $t $from]
    set last [expr {min([Index $t $to] + 1, [llength $t] - 1)}]
    list [lrange $t $first $last] [lrange $v $first $last]
}

proc startup::amplitude {t v from to} {
    lassign [Slice $t $v $from $to] times values
    wave::amplitude $times $values $from $to
}

# Half the span between the highest peak and the lowest trough in the window.
# Each extreme is the vertex of the parabola through the sample at it and its
# two neighbours. The bare samples fall up to half a step from the true peak,
# and at 10 ps steps they read one swing 2.5 mV low.
proc startup::swing {t v from to} {
    set peaks {}
    set troughs {}
    set last [expr {min([Index $t $to] + 1, [llength $t] - 2)}]
    for {set i [expr {max([Index $t $from], 1)}]} {$i <= $last} {incr i} {
        set x1 [lindex $t $i]
        if {$x1 < $from || $x1 > $to} continue
        set y0 [lindex $v $i-1]
        set y1 [lindex $v $i]
        set y2 [lindex $v $i+1]
        if {$y1 >= $y0 && $y1 > $y2} {
            lappend peaks [Vertex [lindex $t $i-1] $x1 [lindex $t $i+1] $y0 $y1 $y2]
        } elseif {$y1 <= $y0 && $y1 < $y2} {
            lappend troughs [Vertex [lindex $t $i-1] $x1 [lindex $t $i+1] $y0 $y1 $y2]
        }
    }
    if {[llength $peaks] == 0 || [llength $troughs] == 0} {
        return -code error "startup: no peak and trough of the swing in \[$from, $to\]"
    }
    expr {([tcl::mathfunc::max {*}$peaks] - [tcl::mathfunc::min {*}$troughs]) / 2.0}
}

proc startup::Vertex {x0 x1 x2 y0 y1 y2} {
    set h0 [expr {$x0 - $x1}]
    set h2 [expr {$x2 - $x1}]
    set d0 [expr {$y0 - $y1}]
    set d2 [expr {$y2 - $y1}]
    set determinant [expr {$h0 * $h2 * ($h0 - $h2)}]
    if {$determinant == 0} {
        return $y1
    }
    set a [expr {($d0 * $h2 - $d2 * $h0) / $determinant}]
    set b [expr {($h0 * $h0 * $d2 - $h2 * $h2 * $d0) / $determinant}]
    if {$a == 0} {
        return $y1
    }
    expr {$y1 - $b * $b / (4.0 * $a)}
}

proc startup::mean {t v from to} {
    lassign [Slice $t $v $from $to] times values
    wave::mean $times $values $from $to
}

# Largest (or with sense min, smallest) value in the window, read like the
# swing from the parabola through the extreme sample and its neighbours.
proc startup::extreme {t v from to {sense max}} {
    set sign [expr {$sense eq "min" ? -1.0 : 1.0}]
    set first [Index $t $from]
    set last [expr {min([Index $t $to] + 1, [llength $t] - 1)}]
    set best {}
    for {set i $first} {$i <= $last} {incr i} {
        set time [lindex $t $i]
        if {$time < $from || $time > $to} continue
        if {$best eq "" || $sign * [lindex $v $i] > $sign * [lindex $v $best]} {set best $i}
    }
    if {$best eq ""} {
        return -code error "startup: no samples in \[$from, $to\]"
    }
    set y1 [expr {$sign * [lindex $v $best]}]
    if {$best == 0 || $best == [llength $t] - 1} {
        return [expr {$sign * $y1}]
    }
    set y0 [expr {$sign * [lindex $v $best-1]}]
    set y2 [expr {$sign * [lindex $v $best+1]}]
    if {$y0 > $y1 || $y2 > $y1} {
        return [expr {$sign * $y1}]
    }
    expr {$sign * [Vertex [lindex $t $best-1] [lindex $t $best] [lindex $t $best+1] $y0 $y1 $y2]}
}

proc startup::Columns {data path names} {
    foreach name $names {
        if {![dict exists $data $name]} {
            return -code error "startup: $path has no column $name"
        }
    }
}

# One decision: the level of pd_out at the read, and whether it sat at a
# rail and held still from half a cycle after pd_clk until the end.
proc startup::decision {t out launch read end vdd} {
    variable hold_from

    set half [expr {$vdd / 2.0}]
    set level [wave::value $t $out $read]
    set valid [expr {$level > 0.9 * $vdd || $level < 0.1 * $vdd}]
    lassign [Slice $t $out [expr {$launch + $hold_from}] $end] times values
    set moves 0
    foreach edge {rise fall} {
        foreach time [wave::crossings $times $values $half $edge] {
            if {$time > $launch + $hold_from && $time <= $end} {incr moves}
        }
    }
    list [expr {$level > $half}] [expr {$valid && $moves == 0}]
}

proc startup::Code {t codes x} {
    set value [wave::value $t $codes $x]
    set code [expr {round($value)}]
    if {abs($value - $code) > 0.01 || $code < 0 || $code > 31} {
        return -code error "startup: tail code $value at [format %.4g $x] s is not a whole code"
    }
    return $code
}

# Tail current at a decision less the settled current of its code, in unit
# steps, from a unit on the gate line and a unit at its operating point, each
# averaged over the error window before pd_clk.
proc startup::current_error {data t code launch} {
    variable error_window

    if {$code < 1} {
        return -code error "startup: a decision at code $code has no unit step"
    }
    set from [expr {$launch - $error_window}]
    set unit [mean $t [dict get $data unit_current] $from $launch]
    set settled [mean $t [dict get $data settled_current] $from $launch]
    if {$settled <= 0} {
        return -code error "startup: the settled unit carries [format %.4g $settled] A at code $code"
    }
    expr {$code * ($unit - $settled) / $settled}
}

# CALIBRATION

# Replays the logic's successive approximation on the decisions read in the
# run, and checks that the run applied each trial code that the logic would.
proc startup::calibration {data vdd} {
    variable cycle
    variable clock_cycle
    variable read_cycle
    variable steps

    Columns $data calibration {time v(pd_out) v(pd_clk) tail_code unit_current settled_current}
    set t [dict get $data time]
    set out [dict get $data v(pd_out)]
    set codes [dict get $data tail_code]
    set launches [wave::crossings $t [dict get $data v(pd_clk)] [expr {$vdd / 2.0}] rise]
    if {[llength $launches] != $steps} {
        return -code error "startup: [llength $launches] pd_clk pulses in the calibration, $steps are needed"
    }
    set first_step [expr {[lindex $launches 0] - $clock_cycle * $cycle}]
    if {$first_step <= [lindex $t 0]} {
        return -code error "startup: the calibration starts without a preset"
    }
    set fallback [Code $t $codes [expr {$first_step - 0.5 * $cycle}]]

    set result 0
    set stable 1
    set trials {}
    set errors {}
    set bit [expr {$steps - 1}]
    foreach launch $launches {
        set start [expr {$launch - $clock_cycle * $cycle}]
        set read [expr {$start + ($read_cycle + 0.5) * $cycle}]
        set end [expr {$start + 8 * $cycle}]
        if {$read + 1e-9 > [lindex $t end]} {
            return -code error "startup: the calibration ends before the read of step [expr {$steps - $bit}]"
        }
        set trial [Code $t $codes [expr {$start + 0.5 * $cycle}]]
        set expected [expr {$result | (1 << $bit)}]
        if {$trial != $expected} {
            return -code error "startup: the calibration tried code $trial where the logic tries $expected"
        }
        lassign [decision $t $out $launch $read [expr {min($end, [lindex $t end])}] $vdd] reached held
        if {!$held} {set stable 0}
        if {!$reached} {set result $trial}
        lappend trials $trial $reached
        lappend errors [current_error $data $t $trial $launch]
        incr bit -1
    }
    dict create calibrated_code [expr {$result + 1}] fallback_code $fallback stable $stable trials $trials \
        errors $errors
}

# SWEEP

# Time of the last change of the tail code before a time.
proc startup::Step {t codes x} {
    set i [Index $t $x]
    set code [expr {round([lindex $codes $i])}]
    while {$i > 0 && round([lindex $codes $i-1]) == $code} {incr i -1}
    lindex $t $i
}

# Least-squares line through {x y} points, as {slope intercept}.
proc startup::line {points} {
    set count [llength $points]
    if {$count < 2} {
        return -code error "startup: a line needs two points, $count given"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        return -code error "startup: a line through points of one code"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    list $slope [expr {($sy - $slope * $sx) / $count}]
}

# The knee is the code where the current-limited and the voltage-limited
# lines of the settled swing cross. A code that swings less than the rest
# limit has not started, so it is left out of both lines. Kept, a stopped
# low code pulls the current-limited line down and reads the knee low.
proc startup::knee {swings} {
    variable low_codes
    variable high_codes
    variable rest_limit

    set low {}
    set high {}
    set stopped {}
    dict for {code swing} $swings {
        if {$swing < $rest_limit} {
            lappend stopped $code
            continue
        }
        if {$code <= $low_codes} {lappend low [list $code $swing]}
        if {$code >= $high_codes} {lappend high [list $code $swing]}
    }
    foreach {name points} [list current-limited $low voltage-limited $high] {
        if {[llength $points] < 2} {
            set note [expr {[llength $stopped] ? " (not started: [join $stopped {, }])" : ""}]
            return -code error "startup: the $name line of the knee needs two running codes and has [llength $points]$note"
        }
    }
    lassign [line $low] low_slope low_intercept
    lassign [line $high] high_slope high_intercept
    if {$low_slope <= $high_slope} {
        return -code error "startup: the swing does not flatten above the low codes, so it has no knee"
    }
    expr {($high_intercept - $low_intercept) / ($low_slope - $high_slope)}
}

# The target is the swing at which the tank follower's peak meets the
# reference follower, taken between the two swept codes where that margin
# changes sign.
proc startup::target {codes swings margins} {
    foreach code [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        set below [dict get $margins $code]
        set above [dict get $margins $next]
        if {$below < 0 && $above >= 0} {
            set low [dict get $swings $code]
            set high [dict get $swings $next]
            return [expr {$low + ($high - $low) * (0.0 - $below) / ($above - $below)}]
        }
    }
    return -code error "startup: the detector margin does not change sign over the swept codes"
}

proc startup::sweep {data vdd} {
    variable cycle
    variable swing_window
    variable margin_window

    Columns $data sweep {time vd v(pd_out) v(pd_clk) tail_code margin unit_current settled_current}
    set t [dict get $data time]
    set vd [dict get $data vd]
    set out [dict get $data v(pd_out)]
    set launches [wave::crossings $t [dict get $data v(pd_clk)] [expr {$vdd / 2.0}] rise]
    if {[llength $launches] < 4} {
        return -code error "startup: [llength $launches] pd_clk pulses in the sweep, at least 4 are needed"
    }
    if {[lindex $launches 0] - 3 * $swing_window < [lindex $t 0]} {
        return -code error "startup: the sweep has no settled swing before its first pd_clk"
    }

    set codes {}
    set swings [dict create]
    set margins [dict create]
    set decisions [dict create]
    set errors [dict create]
    set delays [dict create]
    set stable 1
    set settle 0.0
    foreach launch $launches next [concat [lrange $launches 1 end] [list {}]] {
        set code [Code $t [dict get $data tail_code] [expr {$launch - 1e-9}]]
        if {[llength $codes] && $code <= [lindex $codes end]} {
            return -code error "startup: the sweep goes from code [lindex $codes end] to code $code, it must rise"
        }
        lappend codes $code
        set swing [swing $t $vd [expr {$launch - $swing_window}] $launch]
        set earlier [swing $t $vd [expr {$launch - 3 * $swing_window}] [expr {$launch - 2 * $swing_window}]]
        set settle [expr {max($settle, abs($swing - $earlier))}]
        dict set swings $code $swing
        dict set margins $code [mean $t [dict get $data margin] [expr {$launch - $margin_window}] $launch]
        set end [expr {$next eq "" ? $launch + $cycle + 1e-9 : $next}]
        if {$end > [lindex $t end]} {
            return -code error "startup: the sweep ends before the read of code $code"
        }
        lassign [decision $t $out $launch [expr {$launch + $cycle}] $end $vdd] reached held
        dict set decisions $code $reached
        dict set errors $code [current_error $data $t $code $launch]
        dict set delays $code [expr {$launch - [Step $t [dict get $data tail_code] $launch]}]
        if {!$held} {set stable 0}
    }

    set target [target $codes $swings $margins]
    set decision_code 32
    set swing_code 32
    set monotonic 1
    foreach code $codes {
        if {[dict get $decisions $code]} {
            if {$decision_code == 32} {set decision_code $code}
        } elseif {$decision_code != 32} {
            set monotonic 0
        }
        if {$swing_code == 32 && [dict get $swings $code] >= $target} {set swing_code $code}
    }
    dict create knee [knee $swings] target $target swings $swings decisions $decisions \
        decision_code $decision_code swing_code $swing_code \
        code_gap [expr {abs($decision_code - $swing_code)}] \
        monotonic $monotonic stable $stable settle $settle errors $errors delays $delays \
        end [lindex $launches end]
}

# SEGMENTS

# Splits the run from time after on into segments of one key, each
# {key first_time last_time}. The code lines switch a few ps apart, so a
# change can pass through other codes. Segments shorter than 1 ns are
# dropped and their neighbours joined.
proc startup::segments {t keys after} {
    set segments {}
    set first [expr {[Index $t $after] + 1}]
    if {$after < [lindex $t 0]} {set first 0}
    if {$first >= [llength $t]} {
        return -code error "startup: no samples after [format %.4g $after] s"
    }
    set start [lindex $t $first]
    set key [lindex $keys $first]
    for {set i [expr {$first + 1}]} {$i < [llength $t]} {incr i} {
        set value [lindex $keys $i]
        if {$value ne $key} {
            lappend segments [list $key $start [lindex $t $i-1]]
            set key $value
            set start [lindex $t $i]
        }
    }
    lappend segments [list $key $start [lindex $t end]]

    set kept {}
    foreach segment $segments {
        lassign $segment key from to
        if {$to - $from < 1e-9} continue
        if {[llength $kept] && [lindex $kept end 0] eq $key} {
            lset kept end 2 $to
        } else {
            lappend kept $segment
        }
    }
    return $kept
}

# STARTS

# After the sweep the run stops the oscillator at code 0 and starts it from
# rest at a code. Returns one dict for each started code, in run order, with
# the swing and core current over the last swing window of the start.
proc startup::starts {data after} {
    variable swing_window
    variable rest_limit

    Columns $data sweep {time vd tail_code core_current}
    set t [dict get $data time]
    set vd [dict get $data vd]
    set codes [lmap value [dict get $data tail_code] {expr {round($value)}}]

    set result {}
    set previous {}
    foreach segment [segments $t $codes $after] {
        lassign $segment code from to
        if {$code == 0 || $previous eq ""} {
            set previous $segment
            continue
        }
        lassign $previous previous_code previous_from previous_to
        set previous $segment
        if {$previous_code != 0} continue
        set rest [amplitude $t $vd [expr {$previous_to - $swing_window}] $previous_to]
        if {$rest > $rest_limit} {
            return -code error "startup: the oscillator still swings [format %.3f $rest] V before the start at code $code"
        }
        set read [expr {$to - $swing_window}]
        lappend result [dict create code $code \
            swing [swing $t $vd $read $to] \
            current [mean $t [dict get $data core_current] $read $to]]
    }
    return $result
}

# STRESS

# Voltages of each device class at one sample. max(a, ...) - min(a, ...) is
# the largest voltage between any two terminals of a switch, its body at 0 V.
proc startup::Classes {sample} {
    variable switches

    foreach {name node} {p v(p) n v(n) tail v(tail) ib v(ib_tail) top v(vdd_core)
            gp v(xbank.gp) gn v(xbank.gn) vctrl v(vctrl) well well} {
        set $name [dict get $sample $node]
    }
    set classes [dict create \
        nmos [expr {max(abs($p - $tail), abs($n - $tail), abs($p - $n), $p, $n)}] \
        pmos [expr {max($top - $p, $top - $n, abs($p - $n))}] \
        tail_unit [expr {max($tail, $ib)}] \
        varactor_channel [expr {max(abs($gp - $vctrl), abs($gn - $vctrl))}] \
        varactor_well [expr {max(abs($well - $gp), abs($well - $gn))}]]
    dict set classes varactor [expr {max([dict get $classes varactor_channel], [dict get $classes varactor_well])}]
    dict for {unit switch} $switches {
        set terminals [list [dict get $sample v(xbank.$unit.a)] [dict get $sample v(xbank.$unit.b)] \
            [dict get $sample [dict get $switch gate]] 0.0]
        dict set classes switch_$unit [expr {[tcl::mathfunc::max {*}$terminals] - [tcl::mathfunc::min {*}$terminals]}]
        dict set classes junction_$unit [expr {min([lindex $terminals 0], [lindex $terminals 1])}]
    }
    return $classes
}

proc startup::Bit {code bit} {
    expr {($code >> $bit) & 1}
}

# One stress run: vctrl held from the operating point on, band 8 at the
# calibrated code, the fallback code, band 0 at the fallback code and band 0
# at the calibrated code. Reads the last stress window of each segment, and
# returns for each window the largest voltage of each class and of the off
# and on switches, the lowest junction of an off switch and the swing, with
# the held vctrl.
proc startup::stress {data name calibrated fallback target} {
    variable stress_window
    variable stress_settle
    variable stress_bands
    variable hold_tolerance
    variable running_share
    variable classes
    variable switches

    # The extracted bank names a unit's nodes xu0_a where the schematic has xu0.a.
    set nodes {v(hold) v(vctrl) v(p) v(n) v(tail) v(ib_tail) v(vdd_core) v(xbank.gp) v(xbank.gn) well}
    dict for {unit switch} $switches {
        foreach node {a b} {
            set drawn v(xbank.${unit}_$node)
            if {![dict exists $data v(xbank.$unit.$node)] && [dict exists $data $drawn]} {
                dict set data v(xbank.$unit.$node) [dict get $data $drawn]
            }
        }
        lappend nodes v(xbank.$unit.a) v(xbank.$unit.b) [dict get $switch gate]
    }
    Columns $data $name [concat {time tail_code band_code} $nodes]
    set t [dict get $data time]
    set keys [lmap band [dict get $data band_code] code [dict get $data tail_code] {
        list [expr {round($band)}] [expr {round($code)}]
    }]

    # SEQUENCE
    lassign $stress_bands first_band second_band
    set expected {}
    foreach key [list [list $first_band $calibrated] [list $first_band $fallback] \
            [list $second_band $fallback] [list $second_band $calibrated]] {
        if {[lindex $expected end] ne $key} {lappend expected $key}
    }
    set segments [segments $t $keys [expr {[lindex $t 0] - 1.0}]]
    set found [lmap segment $segments {lindex $segment 0}]
    if {$found ne $expected} {
        return -code error "startup: $name runs band and code [join $found {, }], where [join $expected {, }] are needed"
    }

    # HELD CONTROL VOLTAGE
    set vctrl [dict get $data v(vctrl)]
    set level [mean $t [dict get $data v(hold)] [lindex $t 0] [lindex $t end]]
    set begin [lindex $vctrl 0]
    if {abs($begin - $level) > $hold_tolerance} {
        return -code error "startup: $name starts with vctrl at [format %.3f $begin] V, not at its held [format %.3f $level] V"
    }

    set vd [lmap p [dict get $data v(p)] n [dict get $data v(n)] {expr {$p - $n}}]
    set result [dict create level $level swing {}]
    foreach class $classes {dict set result $class {}}
    foreach class {switch_off switch_on junction} {dict set result $class {}}
    foreach segment $segments {
        lassign $segment key from to
        lassign $key band code
        if {$to - $from < $stress_settle + $stress_window} {
            return -code error "startup: $name holds band $band, code $code for [format %.3g [expr {($to - $from) * 1e9}]] ns, too short for its stress window"
        }
        set window_from [expr {$to - $stress_window}]
        set held [mean $t $vctrl $window_from $to]
        if {abs($held - $level) > $hold_tolerance} {
            return -code error "startup: $name has vctrl at [format %.3f $held] V in band $band, code $code, not at its held [format %.3f $level] V"
        }
        set swing [swing $t $vd $window_from $to]
        if {$swing < $running_share * $target} {
            return -code error "startup: $name swings [format %.3f $swing] V in band $band, code $code, the oscillator is not running"
        }
        dict lappend result swing $swing

        # CLASSES OF THE WINDOW
        # One sample each side of the window gives the parabola at its edges.
        set first [Index $t $window_from]
        set last [expr {min([Index $t $to] + 1, [llength $t] - 1)}]
        set times [lrange $t $first $last]
        set series [dict create]
        for {set i $first} {$i <= $last} {incr i} {
            set sample [dict create]
            foreach node $nodes {dict set sample $node [lindex [dict get $data $node] $i]}
            dict for {class value} [Classes $sample] {dict lappend series $class $value}
        }
        foreach class $classes {
            dict lappend result $class [extreme $times [dict get $series $class] $window_from $to]
        }
        dict for {unit switch} $switches {
            set voltage [extreme $times [dict get $series switch_$unit] $window_from $to]
            if {[Bit $band [dict get $switch bit]]} {
                dict lappend result switch_on $voltage
            } else {
                dict lappend result switch_off $voltage
                dict lappend result junction [extreme $times [dict get $series junction_$unit] $window_from $to min]
            }
        }
    }
    return $result
}

# FIGURES

proc startup::figures {folder vdd} {
    variable classes
    variable logic_delay

    if {![string is double -strict $vdd] || $vdd <= 0} {
        return -code error "startup: supply \"$vdd\" is not a positive number"
    }
    set calibration [calibration [wave::read [file join $folder calibration.txt]] $vdd]
    set data [wave::read [file join $folder sweep.txt]]
    set sweep [sweep $data $vdd]
    set started [starts $data [dict get $sweep end]]
    if {[llength $started] != 2} {
        return -code error "startup: [llength $started] starts from rest after the sweep, two are needed"
    }
    lassign $started calibrated fallback

    set calibrated_code [dict get $calibration calibrated_code]
    if {$calibrated_code <= 31 && [dict get $calibrated code] != $calibrated_code} {
        return -code error "startup: the first start is at code [dict get $calibrated code], the calibration chose $calibrated_code"
    }
    if {[dict get $fallback code] != [dict get $calibration fallback_code]} {
        return -code error "startup: the second start is at code [dict get $fallback code], the fallback code is [dict get $calibration fallback_code]"
    }

    set target [dict get $sweep target]
    set figures [dict create \
        calibrated_code $calibrated_code \
        fallback_code [dict get $calibration fallback_code] \
        knee_code [dict get $sweep knee] \
        knee_offset [expr {$calibrated_code - [dict get $sweep knee]}] \
        target_mv [expr {1e3 * $target}] \
        start_calibrated_mv [expr {1e3 * [dict get $calibrated swing]}] \
        start_fallback_mv [expr {1e3 * [dict get $fallback swing]}] \
        start_margin_mv [expr {1e3 * (min([dict get $calibrated swing], [dict get $fallback swing]) - $target)}] \
        core_calibrated_ma [expr {1e3 * [dict get $calibrated current]}] \
        core_fallback_ma [expr {1e3 * [dict get $fallback current]}] \
        core_ratio [expr {[dict get $calibrated current] / [dict get $fallback current]}]]

    # STRESS AT BOTH RAILS OF VCTRL
    set runs {}
    foreach rail {top bottom} {
        set name stress_$rail.txt
        dict set runs $rail [stress [wave::read [file join $folder $name]] $name \
            [dict get $calibrated code] [dict get $fallback code] $target]
    }
    if {[dict get $runs top level] <= [dict get $runs bottom level]} {
        return -code error "startup: vctrl is held at [format %.3f [dict get $runs top level]] V in stress_top.txt, not above the [format %.3f [dict get $runs bottom level]] V of stress_bottom.txt"
    }
    foreach class [concat $classes switch_off switch_on] {
        dict set figures stress_${class}_v [tcl::mathfunc::max {*}[dict get $runs top $class] {*}[dict get $runs bottom $class]]
    }
    dict set figures switch_junction_v [tcl::mathfunc::min {*}[dict get $runs top junction] {*}[dict get $runs bottom junction]]
    dict set figures stress_vctrl_top_v [dict get $runs top level]
    dict set figures stress_vctrl_bottom_v [dict get $runs bottom level]
    dict set figures stress_swing_min_mv [expr {1e3 * [tcl::mathfunc::min {*}[dict get $runs top swing] {*}[dict get $runs bottom swing]]}]
    foreach name {decision_code swing_code code_gap monotonic} {
        dict set figures $name [dict get $sweep $name]
    }
    dict set figures stable [expr {[dict get $sweep stable] && [dict get $calibration stable]}]
    dict set figures settle_mv [expr {1e3 * [dict get $sweep settle]}]
    dict for {code swing} [dict get $sweep swings] {
        dict set figures swing_mv_$code [expr {1e3 * $swing}]
    }

    # TAIL CURRENT AT THE DECISIONS
    # Every calibration decision counts, and the sweep's decisions that come as
    # long after their code step as the logic's.
    set worst 0.0
    set step 1
    foreach error [dict get $calibration errors] {
        dict set figures calibration_error_$step $error
        if {abs($error) > abs($worst)} {set worst $error}
        incr step
    }
    dict for {code error} [dict get $sweep errors] {
        dict set figures sweep_error_$code $error
        if {[dict get $sweep delays $code] >= $logic_delay && abs($error) > abs($worst)} {set worst $error}
    }
    dict set figures decision_error [expr {abs($worst)}]
    dict set figures decision_error_signed $worst
    return $figures
}

proc startup::report {figures} {
    set lines {}
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.4g" $name $value]
        }
    }
    join $lines \n
}

# MAIN

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            puts stderr "startup_post: $name is not set"
            exit 1
        }
    }
    if {[catch {startup::figures $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)} figures]} {
        puts stderr "startup_post: $figures"
        exit 1
    }
    puts [startup::report $figures]
}
