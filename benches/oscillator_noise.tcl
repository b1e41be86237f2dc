if {![namespace exists ::fit]} {
    source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]
}

namespace eval oscnoise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kicks 24
    variable kick_charge 20e-15     ;# about 2 % of the tank's charge swing at tt
    variable kick_rise 2e-12
    variable settle 12e-9           ;# before the first kick, amplitude within 1 % at tt
    variable spacing 6              ;# cycles from one kick to the next
    variable steps_per_cycle 200
    variable lowest_frequency 3.5e9 ;# sizes the reference run, under the lowest band (3.74 GHz at fast_cold)
    variable bias_points 24
    variable hold_inductance 1.0    ;# H, 6 kohm at the lowest flicker frequency
    variable flicker_sweep {dec 5 1e3 1e8}
    variable golden 0.6180339887498949
    variable sweep_codes {6 8 11 16}     ;# from the lowest running code in band 6 at tt to the calibrated code
    variable sweep_kicks 21
    variable sweep_bias_points 16
    variable python python3
}

# RUNS

proc oscnoise::check_point {band code vctrl vdd} {
    if {![string is integer -strict $band] || $band < 0 || $band > 15} {
        return -code error "oscnoise: band code \"$band\" is not 0 to 15"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        return -code error "oscnoise: tail code \"$code\" is not 0 to 31"
    }
    if {![string is double -strict $vctrl] || $vctrl < 0 || $vctrl > $vdd} {
        return -code error "oscnoise: vctrl \"$vctrl\" is not 0 to $vdd V"
    }
}

# Free-running phase noise of the transistor oscillator at one band, tail code and vctrl, by
# source. Returns a dict: table, cpu, frequency_hz, swing_v, kicks, pn_1mhz_dbc, pn_10mhz_dbc,
# and the figures that model/oscillator_noise.py prints.
proc oscnoise::measure {folder band code vctrl} {
    variable root
    variable python
    variable lowest_frequency
    variable steps_per_cycle
    set context [fit::context]
    set vdd [dict get $context vdd]
    check_point $band $code $vctrl $vdd
    file mkdir $folder
    set folder [file normalize $folder]
    set cpu 0.0

    # REFERENCE
    # The same oscillator without kicks at the frequency step. Its phase is the drift that the kicked
    # run's is read against, and its frequency places the kicks.
    set reference [file join $folder reference]
    set stop [expr {[run_length $lowest_frequency] + 1e-9}]
    oscillator_deck $reference reference $context $band $code $vctrl {} $fit::step $stop
    set cpu_reference [fit::run_deck $reference reference]
    set cpu [expr {$cpu + $cpu_reference}]
    set frequency [reference_frequency [file join $reference reference.txt]]

    # KICKS
    set kicked [file join $folder kicked]
    set schedule [kick_schedule $kicked $frequency]
    set period [expr {1.0 / $frequency}]
    oscillator_deck $kicked kicked $context $band $code $vctrl [dict get $schedule kicks] \
        [expr {$period / $steps_per_cycle}] [dict get $schedule stop]
    set cpu_kicked [fit::run_deck $kicked kicked]
    set cpu [expr {$cpu + $cpu_kicked}]

    # BIAS POINTS
    set points [bias_points $kicked [lindex [dict get $schedule kicks] end 0] $period]
    set noise [file join $folder noise]
    noise_deck $noise $context $band $code $vctrl $points
    set cpu_noise [fit::run_deck $noise noise]
    set cpu [expr {$cpu + $cpu_noise}]

    # PHASE NOISE
    set table [file join $folder phase_noise.txt]
    file delete -force $table
    set command [list $python [file join $root model oscillator_noise.py] \
        --kicked [file join $kicked kicked.txt] --reference [file join $reference reference.txt] \
        --kicks [file join $kicked kicks.txt] \
        --points [file join $noise points.txt] --noise [file join $noise] \
        --temperature [dict get $context temp] --table $table --isf [file join $folder isf.txt]]
    if {[catch {exec {*}$command 2>@1} output]} {
        return -code error "oscnoise::measure: model/oscillator_noise.py failed: $output"
    }
    set result [dict create table $table cpu $cpu cpu_reference $cpu_reference cpu_kicked $cpu_kicked \
        cpu_noise $cpu_noise band $band code $code vctrl $vctrl]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    foreach name {frequency_hz swing_v kicks pn_1mhz_dbc pn_10mhz_dbc} {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            return -code error "oscnoise::measure: model/oscillator_noise.py gave no number $name"
        }
    }
    if {![file isfile $table]} {
        return -code error "oscnoise::measure: model/oscillator_noise.py wrote no $table"
    }
    return $result
}

# L(1 MHz) at each tail code, as {code pn_1mhz_dbc ...} pairs. Each code runs 21 kicks and 16 bias
# points, to keep four codes within 6 CPU minutes. At code 16 in band 6 at tt they read L(1 MHz)
# within 0.1 dB of the 24 kicks and 24 points of measure.
proc oscnoise::code_sweep {folder band codes vctrl} {
    variable kicks
    variable bias_points
    variable sweep_kicks
    variable sweep_bias_points
    variable last_sweep {}
    if {[catch {llength $codes} count] || $count == 0} {
        return -code error "oscnoise::code_sweep: no codes"
    }
    set saved [list $kicks $bias_points]
    set kicks $sweep_kicks
    set bias_points $sweep_bias_points
    try {
        set pairs {}
        foreach code $codes {
            set result [measure [file join $folder code_$code] $band $code $vctrl]
            lappend pairs $code [dict get $result pn_1mhz_dbc]
            lappend last_sweep $result
        }
    } finally {
        lassign $saved kicks bias_points
    }
    return $pairs
}

# Writes code_sweep's pairs for plots/phase_noise_code.tcl under two comment lines.
proc oscnoise::write_sweep {path pairs comment} {
    if {[catch {llength $pairs} count] || $count < 2 || $count % 2} {
        return -code error "oscnoise::write_sweep: \"$pairs\" is not {code pn_1mhz_dbc ...} pairs"
    }
    set channel [open $path w]
    puts $channel "# Generated by oscnoise::write_sweep in benches/oscillator_noise.tcl"
    puts $channel "# $comment"
    foreach {code value} $pairs {
        puts $channel [format "%d %.2f" $code $value]
    }
    close $channel
    return $path
}

# DECKS

# The oscillator with its loads, as in fit::tuning, with the code lines and vctrl held.
proc oscnoise::oscillator_lines {out context band code vctrl vco} {
    set vdd [dict get $context vdd]
    fit::supplies $out $vdd

    puts $out "\n* CODE LINES"
    foreach bit [concat [fit::bits $band 4] [fit::bits $code 5]] line {b0 b1 b2 b3 t0 t1 t2 t3 t4} {
        fit::driven_line $out $line [expr {$bit * $vdd}]
    }

    puts $out "\n* CONTROL VOLTAGE"
    puts $out "v_vctrl vctrl_drive 0 $vctrl"
    puts $out "v_sense vctrl_drive vctrl 0"

    puts $out "\n* OSCILLATOR"
    puts $out $vco
}

proc oscnoise::loads {out} {
    fit::tank_loads $out
    puts $out "\n* DETECTOR"
    puts $out "* pd_clk stays low."
    puts $out "v_clk clk_drive 0 0"
    fit::detector $out 0
}

# Time from the start to the end of the last kick's interval.
proc oscnoise::run_length {frequency} {
    variable kicks
    variable spacing
    variable settle
    expr {$settle + ($kicks * $spacing + 1) / double($frequency)}
}

# Frequency of the reference run over its last 4 ns, moved to the kicked run's time step. The
# trapezoidal rule lags a resonance of angular frequency w by (w h)^2 / 12 of its frequency at step h.
proc oscnoise::reference_frequency {path} {
    variable steps_per_cycle
    set data [wave::read $path]
    if {![dict exists $data vd]} {
        return -code error "oscnoise: the reference run has no column vd"
    }
    set t [dict get $data time]
    set stop [lindex $t end]
    set frequency [wave::frequency $t [dict get $data vd] 0.0 [expr {$stop - 4e-9}] $stop]
    set pi [expr {acos(-1)}]
    set coarse [expr {(2 * $pi * $frequency * $fit::step) ** 2 / 12.0}]
    set fine [expr {(2 * $pi / $steps_per_cycle) ** 2 / 12.0}]
    expr {$frequency * (1.0 + $coarse - $fine)}
}

# Kick centres and charges, written to kicks.txt in folder (time_s charge_c rise_s, a charge
# positive into p and out of n). Returns a dict: kicks {{centre charge} ...}, stop.
proc oscnoise::kick_schedule {folder frequency} {
    variable kicks
    variable kick_charge
    variable kick_rise
    variable settle
    variable spacing
    variable golden
    if {![string is double -strict $frequency] || $frequency < 1e9 || $frequency > 1e10} {
        return -code error "oscnoise: frequency \"$frequency\" is not 1 to 10 GHz"
    }
    set period [expr {1.0 / $frequency}]

    # Successive kicks land a golden share of a cycle apart, which spreads them evenly over
    # the cycle for any count and keeps them spread when the frequency is slightly off.
    set schedule {}
    for {set k 0} {$k < $kicks} {incr k} {
        set share [expr {fmod(0.5 + $k * $golden, 1.0)}]
        lappend schedule [list [expr {$settle + ($k * $spacing + $share) * $period}] $kick_charge]
    }
    file mkdir $folder
    set channel [open [file join $folder kicks.txt] w]
    puts $channel "# Generated by oscnoise::kick_schedule in benches/oscillator_noise.tcl"
    puts $channel "# time_s charge_c rise_s"
    foreach kick $schedule {
        puts $channel [format "%.12e %.6e %.4e" {*}$kick $kick_rise]
    }
    close $channel
    dict create kicks $schedule stop [run_length $frequency]
}

# The oscillator with its loads and a triangle of current across the tank for each kick
# {centre charge}, run from the operating point to stop at the largest step given.
proc oscnoise::oscillator_deck {folder name context band code vctrl kicks step stop} {
    variable kick_rise
    file mkdir $folder
    set out [open [file join $folder $name.sp] w]
    puts $out "oscillator $name testbench"
    puts $out ".include [dict get $context header]"
    puts $out ".include [dict get $context netlist]"
    puts $out [fit::sensed_vco]
    oscillator_lines $out $context $band $code $vctrl \
        "xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail vdd 0 vco_sensed"
    fit::start_kick $out
    set index 0
    foreach kick $kicks {
        lassign $kick centre charge
        incr index
        puts $out [format "ikick_%d n p pwl(0 0 %.12g 0 %.12g %g %.12g 0)" $index \
            [expr {$centre - $kick_rise}] $centre [expr {$charge / $kick_rise}] [expr {$centre + $kick_rise}]]
    }
    loads $out

    puts $out "\n* RUN"
    puts $out ".options method=trap klu reltol=1e-4"
    puts $out ".save v(p) v(n) v(xvco.tail)"
    puts $out ".control"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "set numdgt=12"
    puts $out [format "tran %.6g %.9g 0 %.6g" $step $stop $step]
    puts $out "let vd = v(p) - v(n)"
    puts $out "wrdata $name.txt vd v(p) v(n) v(xvco.tail)"
    puts $out ".endc"
    puts $out ".end"
    close $out
    file delete -force [file join $folder $name.txt]
}

# Bias points: evenly spaced over the kicked run's last whole cycle, from its rising crossing of the
# differential tank voltage, where the last kick's change of swing has died away. Returns a dict:
# frequency, and points, a dict each: time p n tail.
proc oscnoise::bias_points {folder last period} {
    variable bias_points
    set data [wave::read [file join $folder kicked.txt]]
    foreach column {vd v(p) v(n) v(xvco.tail)} {
        if {![dict exists $data $column]} {
            return -code error "oscnoise::bias_points: the kicked run has no column $column"
        }
    }
    set t [dict get $data time]
    set rises [wave::crossings $t [dict get $data vd] 0.0 rise]
    set rises [lrange $rises end-3 end]
    if {[llength $rises] < 4 || [lindex $rises 0] < $last + 2 * $period} {
        return -code error "oscnoise::bias_points: the kicked run ends fewer than five cycles after its last kick"
    }
    set cycle [expr {([lindex $rises end] - [lindex $rises 0]) / 3.0}]
    set start [lindex $rises end-1]
    set points {}
    for {set m 0} {$m < $bias_points} {incr m} {
        set time [expr {$start + $m * $cycle / $bias_points}]
        set point [dict create time $time]
        foreach {key column} {p v(p) n v(n) tail v(xvco.tail)} {
            dict set point $key [wave::value $t [dict get $data $column] $time]
        }
        lappend points $point
    }
    return [dict create frequency [expr {1.0 / $cycle}] points $points]
}

# The oscillator level of fit::sensed_vco with its tail node brought out, so that the noise deck
# can hold it.
proc oscnoise::held_vco {} {
    set text [fit::sensed_vco]
    set count [regsub -line {^(\.subckt\s+)vco_sensed(\s.*\S)\s*$} $text {\1vco_held\2 tail} text]
    if {$count != 1} {
        return -code error "oscnoise::held_vco: fit::sensed_vco gave no single vco_sensed line"
    }
    return $text
}

# Two .noise runs and an .ac run at each bias point in one ngspice process, because loading the
# kit's models is the slow part. Writes points.txt and, for point i, flicker_i.txt, white_i.txt
# and tail_i.txt.
proc oscnoise::noise_deck {folder context band code vctrl bias} {
    variable hold_inductance
    variable flicker_sweep
    set frequency [dict get $bias frequency]
    set points [dict get $bias points]
    file mkdir $folder

    set channel [open [file join $folder points.txt] w]
    puts $channel "# Generated by oscnoise::noise_deck in benches/oscillator_noise.tcl"
    puts $channel "# index time_s p_v n_v tail_v, white noise read at [format %.6g $frequency] Hz"
    set index 0
    foreach point $points {
        puts $channel [format "%d %.12e %.6f %.6f %.6f" $index [dict get $point time] \
            [dict get $point p] [dict get $point n] [dict get $point tail]]
        incr index
    }
    close $channel

    set out [open [file join $folder noise.sp] w]
    puts $out "oscillator noise testbench"
    puts $out ".include [dict get $context header]"
    puts $out ".include [dict get $context netlist]"
    puts $out [held_vco]
    set first [lindex $points 0]
    puts $out ".param hold_p=[dict get $first p] hold_n=[dict get $first n] hold_tail=[dict get $first tail]"
    oscillator_lines $out $context $band $code $vctrl \
        "xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail vdd 0 tail vco_held"
    loads $out

    puts $out "\n* HOLDS"
    puts $out "* The tank nodes are held at the cycle's values, and sense reads half the difference of"
    puts $out "* the currents into them, the floating current that a kick stands for, at 1 V/A."
    puts $out "vhold_p p 0 {hold_p} ac 1"
    puts $out "vhold_n n 0 {hold_n}"
    puts $out "hsense sense 0 poly(2) vhold_p vhold_n 0 0.5 -0.5"
    puts $out "* The inductor holds the tail node's DC value at the cycle's and lets it move at every noise"
    puts $out "* frequency, so the tail's noise reaches the pair as it does through the tail capacitor."
    puts $out "vhold_tail tail_drive 0 {hold_tail}"
    puts $out [format "lhold_tail tail_drive tail %g" $hold_inductance]
    puts $out "* The probe's .ac run gives the sign of the transfer from the tail node to sense."
    puts $out "iprobe_tail 0 tail dc 0 ac 0"

    puts $out "\n* RUNS"
    puts $out "* Flicker is read at the offset frequencies and the rest near the tank's frequency, where"
    puts $out "* the bank's coupling capacitors pass it. The default solver, because KLU breaks .noise."
    puts $out ".options method=trap"
    puts $out ".control"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "set numdgt=9"
    set index 0
    foreach point $points {
        foreach {name key} {hold_p p hold_n n hold_tail tail} {
            puts $out [format "alterparam %s=%.6f" $name [dict get $point $key]]
        }
        puts $out "reset"
        puts $out "noise v(sense) vhold_p $flicker_sweep 1"
        puts $out "setplot noise1"
        puts $out "wrdata flicker_$index.txt all"
        puts $out "destroy all"
        puts $out [format "noise v(sense) vhold_p lin 1 %.6g %.6g 1" $frequency $frequency]
        puts $out "wrdata white_$index.txt all"
        puts $out "destroy all"
        puts $out "alter @vhold_p\[acmag\]=0"
        puts $out "alter @iprobe_tail\[acmag\]=1"
        puts $out [format "ac lin 1 %g %g" [lindex $flicker_sweep 2] [lindex $flicker_sweep 2]]
        puts $out "let transfer = real(v(sense))"
        puts $out "wrdata tail_$index.txt transfer"
        puts $out "destroy all"
        incr index
    }
    puts $out ".endc"
    puts $out ".end"
    close $out
    foreach path [glob -nocomplain -directory $folder flicker_*.txt white_*.txt tail_*.txt] {
        file delete $path
    }
}
