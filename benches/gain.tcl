namespace eval gain {
    variable target 4.0e9
    variable ratio 32
    variable sampling_delay 4e-9        ;# half of the 8 ns reference period
    variable low_gain 110e6             ;# ends of the osc_gain row, Hz/V
    variable high_gain 220e6
    variable tuning_options {-stop 12e-9 -settled 1}
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc gain::Number {caller name value} {
    variable number
    if {![regexp $number [string trim $value]] || abs($value) > 1e300} {
        return -code error "$caller: $name \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

# BAND SEARCH

# The binary search of the sequencer, on frequencies instead of edge counts. A higher band code
# is a slower band. A trial at or above the target keeps its bit, and at the end the slower
# neighbour replaces the kept band when it lies nearer the target. measure is a command prefix
# called with a band code, returning its frequency at VDD/2.
proc gain::search_band {measure {target 4.0e9}} {
    set band 8
    set frequencies [dict create]
    set pass_seen 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set frequency [Number gain::search_band "frequency of band $band" [{*}$measure $band]]
        dict set frequencies $band $frequency
        set fast [expr {$frequency >= $target}]
        if {$fast} {
            set pass_seen 1
            set pass_frequency $frequency
            set kept $band
        } else {
            set fail_frequency $frequency
            set kept [expr {$band & ~(1 << $bit)}]
        }
        if {$bit > 0} {
            set band [expr {$kept | (1 << ($bit - 1))}]
        }
    }
    set chosen $kept
    if {$pass_seen && $kept != 15 && [info exists fail_frequency]
            && $target - $fail_frequency < $pass_frequency - $target} {
        set chosen [expr {$kept + 1}]
    }
    dict create band $chosen frequencies $frequencies
}

# TAIL CALIBRATION

# The sequencer's calibration: a binary search from code 16 for the highest code whose swing
# does not reach the detector's threshold, one code above it kept. decide is a command prefix
# called with a tail code, returning 1 when pd_out is high. When no code reaches the threshold
# the fallback code is used.
proc gain::calibrate {decide {fallback 25}} {
    set result 0
    set tail 16
    set trials {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set reached [{*}$decide $tail]
        if {$reached ni {0 1}} {
            return -code error "gain::calibrate: decision \"$reached\" at code $tail is not 0 or 1"
        }
        lappend trials $tail $reached
        set next [expr {$reached ? $result : $tail}]
        if {$bit > 0} {
            set result $next
            set tail [expr {$next | (1 << ($bit - 1))}]
        }
    }
    set code [expr {$next == 31 ? $fallback : $next + 1}]
    dict create code $code trials $trials
}

# FILTER IMPEDANCE

# Reads the .ac run of the filter: frequency, then the real and imaginary parts of the impedance
# from the pump current to vctrl in columns zr and zi.
proc gain::impedance {path} {
    set data [wave::read $path]
    foreach column {zr zi} {
        if {![dict exists $data $column]} {
            return -code error "gain::impedance: $path has no column $column"
        }
    }
    set table {}
    set previous 0.0
    foreach f [dict get $data time] re [dict get $data zr] im [dict get $data zi] {
        if {$f <= $previous} {
            return -code error "gain::impedance: frequencies in $path do not rise at $f Hz"
        }
        lappend table [list $f $re $im]
        set previous $f
    }
    if {[llength $table] < 10} {
        return -code error "gain::impedance: $path has [llength $table] points, at least 10 are needed"
    }
    return $table
}

# LOOP EQUATIONS

# Open-loop gain L = Icp Z Kvco / (N s) * doublet * exp(-s delay) at each point of the impedance
# table. Phase is kept unwrapped, each factor added on its own, so that a margin is never read
# across a jump of 360 degrees. doublet is {fast_share tau}: the share of the frequency step that
# comes at once and the time constant of the rest. Returns {f magnitude phase_deg} rows.
proc gain::open_loop {impedance icp kvco ratio doublet delay} {
    set pi [expr {acos(-1.0)}]
    foreach {name value} [list Icp $icp Kvco $kvco N $ratio delay $delay] {
        Number gain::open_loop $name $value
    }
    if {$icp <= 0 || $kvco <= 0 || $ratio <= 0 || $delay < 0} {
        return -code error "gain::open_loop: Icp, Kvco and N must be positive and the delay not negative"
    }
    if {[llength $doublet] != 2} {
        return -code error "gain::open_loop: doublet \"$doublet\" is not {fast_share tau}"
    }
    lassign $doublet share tau
    Number gain::open_loop "doublet share" $share
    Number gain::open_loop "doublet tau" $tau
    if {$share <= 0 || $tau < 0} {
        return -code error "gain::open_loop: doublet share must be positive and tau not negative"
    }
    if {[catch {llength $impedance} count] || $count < 2} {
        return -code error "gain::open_loop: no impedance table"
    }

    set rows {}
    set unwrapped ""
    foreach point $impedance {
        if {[llength $point] != 3} {
            return -code error "gain::open_loop: impedance point \"$point\" is not {f re im}"
        }
        lassign $point f re im
        set w [expr {2.0 * $pi * $f}]
        set z_phase [expr {atan2($im, $re)}]
        if {$unwrapped ne ""} {
            while {$z_phase - $unwrapped > $pi} { set z_phase [expr {$z_phase - 2.0 * $pi}] }
            while {$unwrapped - $z_phase > $pi} { set z_phase [expr {$z_phase + 2.0 * $pi}] }
        }
        set unwrapped $z_phase
        set d_magnitude [expr {hypot(1.0, $w * $share * $tau) / hypot(1.0, $w * $tau)}]
        set d_phase [expr {atan($w * $share * $tau) - atan($w * $tau)}]
        set magnitude [expr {$icp * hypot($re, $im) * $kvco / ($ratio * $w) * $d_magnitude}]
        set phase [expr {$z_phase - $pi / 2.0 + $d_phase - $w * $delay}]
        lappend rows [list $f $magnitude [expr {$phase * 180.0 / $pi}]]
    }
    return $rows
}

# First fall of |L| through 1, interpolated in log f, and the margin there.
proc gain::crossover {response} {
    set previous {}
    foreach row $response {
        lassign $row f magnitude phase
        if {$magnitude <= 0} {
            return -code error "gain::crossover: |L| is $magnitude at $f Hz"
        }
        if {$previous eq ""} {
            if {$magnitude <= 1.0} {
                return -code error "gain::crossover: |L| is [format %.3g $magnitude] at the lowest frequency, [format %g $f] Hz, so the sweep starts above the crossover"
            }
        } else {
            lassign $previous f0 m0 p0
            if {$m0 > 1.0 && $magnitude <= 1.0} {
                set share [expr {log($m0) / (log($m0) - log($magnitude))}]
                set crossing [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
                set phase_at [expr {$p0 + $share * ($phase - $p0)}]
                return [dict create frequency $crossing phase_margin [expr {180.0 + $phase_at}]]
            }
        }
        set previous $row
    }
    return -code error "gain::crossover: |L| stays above 1 up to the highest frequency"
}

# Closed-loop -3 dB: first frequency where |L / (1 + L)| falls to 1/sqrt(2), in log f.
proc gain::closed_loop {response} {
    set pi [expr {acos(-1.0)}]
    set level [expr {sqrt(0.5)}]
    set previous {}
    foreach row $response {
        lassign $row f magnitude phase
        set re [expr {$magnitude * cos($phase * $pi / 180.0)}]
        set im [expr {$magnitude * sin($phase * $pi / 180.0)}]
        set closed [expr {$magnitude / hypot(1.0 + $re, $im)}]
        if {$previous ne ""} {
            lassign $previous f0 c0
            if {$c0 > $level && $closed <= $level} {
                set share [expr {($c0 - $level) / ($c0 - $closed)}]
                return [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
            }
        } elseif {$closed <= $level} {
            return -code error "gain::closed_loop: the closed loop is below -3 dB at the lowest frequency"
        }
        set previous [list $f $closed]
    }
    return -code error "gain::closed_loop: no -3 dB point in the sweep"
}

# Bandwidth and margins at the measured gain and at the ends of the gain row.
proc gain::loop {impedance icp kvco doublet} {
    variable ratio
    variable sampling_delay
    variable low_gain
    variable high_gain
    set response [open_loop $impedance $icp $kvco $ratio $doublet $sampling_delay]
    set main [crossover $response]
    set low [crossover [open_loop $impedance $icp $low_gain $ratio $doublet $sampling_delay]]
    set high [crossover [open_loop $impedance $icp $high_gain $ratio $doublet $sampling_delay]]
    dict create response $response \
        bandwidth [dict get $main frequency] phase_margin [dict get $main phase_margin] \
        bandwidth_low [dict get $low frequency] phase_margin_low [dict get $low phase_margin] \
        bandwidth_high [dict get $high frequency] phase_margin_high [dict get $high phase_margin] \
        closed_loop [closed_loop $response]
}

# DOUBLET

# Fits f(t) = f_end + c exp(-t / tau) to the {time frequency} trace after a vctrl step at time 0,
# from skip on, with f_before the frequency before the step. tau is searched on a log grid and
# refined by golden section, the two linear terms by least squares at each tau. Returns the
# total change, the share of it that comes at once, and tau.
proc gain::fit_doublet {trace f_before {skip 1e-9}} {
    Number gain::fit_doublet "frequency before the step" $f_before
    set times {}
    set frequencies {}
    foreach point $trace {
        if {[catch {llength $point} size] || $size != 2} {
            return -code error "gain::fit_doublet: trace point \"$point\" is not {time frequency}"
        }
        set t [Number gain::fit_doublet time [lindex $point 0]]
        set f [Number gain::fit_doublet frequency [lindex $point 1]]
        if {$t < $skip} continue
        lappend times $t
        lappend frequencies $f
    }
    if {[llength $times] < 20} {
        return -code error "gain::fit_doublet: [llength $times] trace points after [format %g $skip] s, at least 20 are needed"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]

    # The slow part can settle for longer than the trace, and a minimum just inside the span has
    # its best grid point at the span, so the grid runs on to ten times the span.
    set grid {}
    for {set k 0} {$k <= 80} {incr k} {
        lappend grid [expr {$span * 1e-3 * pow(1e4, $k / 80.0)}]
    }
    set best ""
    set index 0
    foreach tau $grid {
        set sum [lindex [Exponential $times $frequencies $tau] 2]
        if {$best eq "" || $sum < $best} {
            set best $sum
            set best_index $index
        }
        incr index
    }
    if {$best_index == 0 || $best_index == [llength $grid] - 1} {
        return -code error "gain::fit_doublet: the settling time lies outside [format %g [lindex $grid 0]] to [format %g [lindex $grid end]] s"
    }

    # golden section on log tau
    set a [expr {log([lindex $grid $best_index-1])}]
    set b [expr {log([lindex $grid $best_index+1])}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 60} {incr k} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[lindex [Exponential $times $frequencies [expr {exp($c)}]] 2] < [lindex [Exponential $times $frequencies [expr {exp($d)}]] 2]} {
            set b $d
        } else {
            set a $c
        }
    }
    set tau [expr {exp(($a + $b) / 2.0)}]
    lassign [Exponential $times $frequencies $tau] f_end c sum
    set total [expr {$f_end - $f_before}]
    if {$total == 0.0} {
        return -code error "gain::fit_doublet: the step moves the frequency by nothing"
    }
    set immediate [expr {$f_end + $c - $f_before}]
    dict create change $total fast_share [expr {$immediate / $total}] tau $tau \
        rms [expr {sqrt($sum / [llength $times])}]
}

# Least squares of f = f_end + c exp(-t / tau) at a fixed tau. Returns {f_end c sum_of_squares}.
proc gain::Exponential {times frequencies tau} {
    set n [llength $times]
    set se 0.0
    set see 0.0
    set sf 0.0
    set sef 0.0
    foreach t $times f $frequencies {
        set e [expr {exp(-$t / $tau)}]
        set se [expr {$se + $e}]
        set see [expr {$see + $e * $e}]
        set sf [expr {$sf + $f}]
        set sef [expr {$sef + $e * $f}]
    }
    set determinant [expr {$n * $see - $se * $se}]
    if {abs($determinant) < 1e-30 * $n * $n} {
        return [list [expr {$sf / $n}] 0.0 1e300]
    }
    set f_end [expr {($see * $sf - $se * $sef) / $determinant}]
    set c [expr {($n * $sef - $se * $sf) / $determinant}]
    set sum 0.0
    foreach t $times f $frequencies {
        set sum [expr {$sum + ($f - $f_end - $c * exp(-$t / $tau)) ** 2}]
    }
    list $f_end $c $sum
}

# STEP CHARGE

# Charge that a vctrl step moves, from the charge_current column of two oscillator runs that differ
# in the step alone. The current carries the tank's ripple, so the running charge is averaged
# over a window before the step and over the last window of the run, and the run without the
# step is subtracted, which takes out the drift of the gates' mean.
proc gain::step_charge {still step step_time window} {
    set charges {}
    foreach data [list $still $step] name {still step} {
        if {![dict exists $data charge_current]} {
            return -code error "gain::step_charge: the $name run has no column charge_current"
        }
        set t [dict get $data time]
        set i [dict get $data charge_current]
        set end [lindex $t end]
        if {$step_time - $window < [lindex $t 0] || $end - $window <= $step_time} {
            return -code error "gain::step_charge: the $name run does not hold a window on each side of the step"
        }
        set running [list 0.0]
        set total 0.0
        foreach t0 [lrange $t 0 end-1] t1 [lrange $t 1 end] i0 [lrange $i 0 end-1] i1 [lrange $i 1 end] {
            set total [expr {$total + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
            lappend running $total
        }
        set before [wave::mean $t $running [expr {$step_time - $window}] $step_time]
        set after [wave::mean $t $running [expr {$end - $window}] $end]
        lappend charges [expr {$after - $before}]
    }
    expr {[lindex $charges 1] - [lindex $charges 0]}
}

# Frequency response to the step: the step run's cycle trace less the run without the step,
# read at the same times.
proc gain::step_trace {still step} {
    if {[llength $still] < 2 || [llength $step] < 2} {
        return -code error "gain::step_trace: a trace has fewer than two cycles"
    }
    set times [lmap point $still {lindex $point 0}]
    set frequencies [lmap point $still {lindex $point 1}]
    set result {}
    foreach point $step {
        lassign $point t f
        if {$t < [lindex $times 0] || $t > [lindex $times end]} continue
        lappend result [list $t [expr {$f - [wave::value $times $frequencies $t]}]]
    }
    return $result
}

# FILTER RUN

# .ac of the filter with the pump beside it, off, and the varactors' load on vctrl. A large
# inductor holds cp at the lock point for the operating point and leaves it free above 1 kHz.
proc gain::filter_impedance {folder context load vctrl} {
    set vdd [dict get $context vdd]
    file mkdir $folder
    set out [open [file join $folder filter.sp] w]
    puts $out "gain filter impedance"
    puts $out ".include [dict get $context header]"
    puts $out ".include [dict get $context netlist]"

    puts $out "\n* SUPPLY AND LINES"
    puts $out "vdd vdd 0 $vdd"
    puts $out "v_up up 0 0"
    puts $out "v_dn dn 0 0"
    puts $out "v_cp_en cp_en 0 $vdd"
    puts $out "v_vc_hold vc_hold 0 0"

    puts $out "\n* PUMP AND FILTER"
    puts $out "xpump up dn cp_en vc_hold cp vdd 0 pump"
    puts $out "xfilter cp vctrl 0 filter"
    puts $out "cw_cp cp 0 10f"
    puts $out [format "cvaractors vctrl 0 %.6g" $load]
    puts $out "i_pump 0 cp dc 0 ac 1"
    puts $out "l_hold cp hold 1e3"
    puts $out [format "v_hold hold 0 %.6g" $vctrl]

    puts $out "\n* RUN"
    puts $out ".control"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "set numdgt=9"
    puts $out "ac dec 40 10k 1g"
    puts $out "let zr = real(v(vctrl))"
    puts $out "let zi = imag(v(vctrl))"
    puts $out "wrdata filter.txt zr zi"
    puts $out ".endc"
    puts $out ".end"
    close $out

    file delete -force [file join $folder filter.txt]
    variable last_cpu [fit::run_deck $folder filter]
    impedance [file join $folder filter.txt]
}

# BODE DATA

proc gain::write_bode {path response} {
    set out [open $path w]
    puts $out "# frequency_hz magnitude_db phase_deg"
    foreach row $response {
        lassign $row f magnitude phase
        puts $out [format "%.6e %.6f %.6f" $f [expr {20.0 * log10($magnitude)}] $phase]
    }
    close $out
}

# BENCH

proc gain::bench {} {
    variable target
    variable tuning_options
    set context [fit::context]
    set vdd [dict get $context vdd]
    set dir [dict get $context dir]
    set middle [expr {$vdd / 2.0}]
    set cpu 0.0

    # TAIL CALIBRATION
    # In band 8 at VDD/2, as the sequencer runs it, each trial a fresh 20 ns run.
    variable decision_cpu 0.0
    set calibration [calibrate [list gain::tail_decision $dir $middle]]
    set tail [dict get $calibration code]
    set cpu [expr {$cpu + $decision_cpu}]

    # BAND SEARCH
    variable search_points [dict create]
    variable search_cpu 0.0
    set search [search_band [list gain::band_frequency $dir $tail $middle] $target]
    set band [dict get $search band]
    if {![dict exists $search_points $band]} {
        band_frequency $dir $tail $middle $band
    }
    set cpu [expr {$cpu + $search_cpu}]
    set f_middle [dict get [dict get $search_points $band] frequency]

    # TUNING CURVE
    # 4.0 GHz is first placed with a 200 MHz/V guess, and four points bracket it. The search's
    # point at VDD/2 in the chosen band is the fifth.
    set guess [expr {$middle + ($f_middle - $target) / 200e6}]
    set centre [expr {min(max($guess, 0.7), 1.1)}]
    set points {}
    foreach offset {-0.2 -0.1 0.1 0.2} {
        lappend points [list $band $tail [format %.4f [expr {$centre + $offset}]]]
    }
    set results [fit::tuning [file join $dir tuning] $points {*}$tuning_options]
    set cpu [expr {$cpu + $fit::last_cpu}]
    lappend results [dict get $search_points $band]
    set pairs {}
    foreach result $results {
        lappend pairs [list [dict get $result vctrl_effective] [dict get $result frequency]]
    }
    set curve [fit::curve $pairs]
    set lock [fit::vctrl_at $curve $target]
    set kvco [expr {abs([fit::gain_at $curve $target])}]

    # PUMP CURRENT
    # The lock point is read on vctrl less the gate offset, 17 to 24 mV at typical in the tuning
    # runs, and the runs below hold vctrl there, which moves the pump current and the varactor load
    # little.
    set currents [fit::pump_currents [file join $dir pump] [list $lock]]
    set cpu [expr {$cpu + $fit::last_cpu}]
    set up [lindex [dict get $currents up] 0]
    set dn [lindex [dict get $currents dn] 0]
    if {$up <= 0 || $dn <= 0} {
        return -code error "gain: pump currents up [format %.3g $up] A and dn [format %.3g $dn] A at cp = [format %.3f $lock] V"
    }
    set icp [expr {($up + $dn) / 2.0}]

    # STEP RESPONSE
    # Two runs from the lock point, one with a 20 mV step towards VDD/2, one without. The swing has
    # settled 8 ns after the kick, and 56 ns after the step gave a doublet time constant of 30.0 ns
    # at typical, against 30.8 ns with 12 and 64 ns.
    set settle 8e-9
    set after 56e-9
    set delta [expr {$lock > $middle ? -0.02 : 0.02}]
    foreach {name size} [list still 0.0 step $delta] {
        set folder [file join $dir $name]
        fit::oscillator $folder [list [list $band $tail $lock $settle] \
            [list $band $tail [expr {$lock + $size}] $after]] -decision 0
        set cpu [expr {$cpu + $fit::last_cpu}]
        set trace($name) [fit::frequency_trace $folder 1]
        set data($name) [wave::read [file join $folder oscillator.txt]]
    }
    set doublet [fit_doublet [step_trace $trace(still) $trace(step)] 0.0]
    set charge [step_charge $data(still) $data(step) $settle 4e-9]
    set load [expr {$charge / $delta}]
    if {$load <= 0 || $load > 10e-12} {
        return -code error "gain: the step moves [format %.3g $charge] C, a load of [format %.3g $load] F on vctrl"
    }

    # FILTER AND LOOP
    set impedance [filter_impedance [file join $dir filter] $context $load $lock]
    set cpu [expr {$cpu + $gain::last_cpu}]
    set loop [loop $impedance $icp $kvco [list [dict get $doublet fast_share] [dict get $doublet tau]]]
    write_bode [file join $dir bode.txt] [dict get $loop response]

    set figures [list \
        band $band %d \
        tail_code $tail %d \
        lock_vctrl_v $lock %.4f \
        kvco_mhz_per_v [expr {$kvco / 1e6}] %.2f \
        kvco_step_mhz_per_v [expr {abs([dict get $doublet change] / $delta) / 1e6}] %.2f \
        curve_rms_mhz [expr {[dict get $curve rms] / 1e6}] %.3f \
        icp_ua [expr {$icp * 1e6}] %.2f \
        icp_up_ua [expr {$up * 1e6}] %.2f \
        icp_dn_ua [expr {$dn * 1e6}] %.2f \
        varactor_load_pf [expr {$load * 1e12}] %.3f \
        doublet_fast_share [dict get $doublet fast_share] %.4f \
        doublet_tau_ns [expr {[dict get $doublet tau] * 1e9}] %.2f \
        bandwidth_mhz [expr {[dict get $loop bandwidth] / 1e6}] %.3f \
        phase_margin_deg [dict get $loop phase_margin] %.2f \
        bandwidth_low_gain_mhz [expr {[dict get $loop bandwidth_low] / 1e6}] %.3f \
        phase_margin_low_gain_deg [dict get $loop phase_margin_low] %.2f \
        bandwidth_high_gain_mhz [expr {[dict get $loop bandwidth_high] / 1e6}] %.3f \
        phase_margin_high_gain_deg [dict get $loop phase_margin_high] %.2f \
        closed_loop_mhz [expr {[dict get $loop closed_loop] / 1e6}] %.3f \
        cpu_s $cpu %.1f]
    foreach {name value form} $figures {
        puts "$name = [format $form $value]"
    }
}

# Peak detector's decision at a tail code in band 8, one oscillator run each.
proc gain::tail_decision {dir vctrl tail} {
    variable decision_cpu
    set result [lindex [fit::oscillator [file join $dir tail_$tail] [list [list 8 $tail $vctrl 20e-9]] -decision 1] 0]
    set decision_cpu [expr {$decision_cpu + $fit::last_cpu}]
    dict get $result decision
}

# Frequency of a band at vctrl for the search, one tuning run each. The result is kept for the
# tuning curve.
proc gain::band_frequency {dir tail vctrl band} {
    variable search_points
    variable search_cpu
    variable tuning_options
    set result [lindex [fit::tuning [file join $dir band_$band] [list [list $band $tail $vctrl]] {*}$tuning_options] 0]
    dict set search_points $band $result
    set search_cpu [expr {$search_cpu + $fit::last_cpu}]
    dict get $result frequency
}
