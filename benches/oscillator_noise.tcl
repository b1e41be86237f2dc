if {![namespace exists ::fit]} {
    source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]
}

namespace eval oscnoise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kicks 20
    variable kick_charge 20e-15     ;# about 2 % of the tank's charge swing at tt
    variable kick_rise 2e-12
    variable settle 12e-9           ;# before the first kick, amplitude within 1 % at tt
    variable spacing 5              ;# cycles from one kick to the next
    variable steps_per_cycle 200
    variable lowest_frequency 3.5e9 ;# sizes the reference run, under the lowest band (3.74 GHz at fast_cold)
    variable bias_points 16
    variable hold_inductance 1.0    ;# H, 6 kohm at the lowest flicker frequency
    variable flicker_sweep {dec 5 1e3 1e8}
    variable golden 0.6180339887498949
    variable push_current 40e-6      ;# about 2 MHz of pull at tt, 4 % of the current at code 6
    variable push_settle 3e-9        ;# the tail node and the swing settle within 2 ns at tt
    variable push_read 3e-9
    variable sine_current 40e-6
    variable sine_frequency 10e6
    variable sine_delay 12e-9
    variable sine_lead 5e-9          ;# from the sine's start to its read-out
    variable sine_periods 2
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
    # Steps of current into the tail node follow the part that the kicked run pairs with, and
    # give the pushing that baseband tail noise is converted with.
    set reference [file join $folder reference]
    set push_begin [expr {[run_length $lowest_frequency] + 1e-9}]
    set push [push_schedule $reference $push_begin]
    oscillator_deck $reference reference $context $band $code $vctrl {} $fit::step \
        [dict get $push stop] [dict get $push source]
    set cpu_reference [fit::run_deck $reference reference]
    set cpu [expr {$cpu + $cpu_reference}]
    set frequency [reference_frequency [file join $reference reference.txt] $push_begin]
    set core_current [core_current [file join $reference reference.txt] $push_begin]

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
        --kicks [file join $kicked kicks.txt] --pushes [file join $reference pushes.txt] \
        --points [file join $noise points.txt] --noise [file join $noise] \
        --temperature [dict get $context temp] --table $table --isf [file join $folder isf.txt]]
    if {[catch {exec {*}$command 2>@1} output]} {
        return -code error "oscnoise::measure: model/oscillator_noise.py failed: $output"
    }
    set result [dict create table $table cpu $cpu cpu_reference $cpu_reference cpu_kicked $cpu_kicked \
        cpu_noise $cpu_noise band $band code $code vctrl $vctrl core_current_a $core_current \
        core_power_w [expr {$core_current * $vdd}]]
    set result [script_figures oscnoise::measure $output \
        {frequency_hz swing_v kicks pn_1mhz_dbc pn_10mhz_dbc pushing_hz_per_a} $result]
    if {![file isfile $table]} {
        return -code error "oscnoise::measure: model/oscillator_noise.py wrote no $table"
    }
    return $result
}

# Figures that model/oscillator_noise.py prints as name = value, added to result. Every one of
# names must be there as a number.
proc oscnoise::script_figures {caller output names {result {}}} {
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            return -code error "$caller: model/oscillator_noise.py gave no number $name"
        }
    }
    return $result
}

# The frequency modulation that a sine of sine_current at sine_frequency into the tail node gives,
# read over sine_periods from the zero crossings, against the prediction of the budget's conversion
# through pushing (Hz/A). Returns a dict of model/oscillator_noise.py's sine figures and cpu.
proc oscnoise::sine_check {folder band code vctrl pushing} {
    variable root
    variable python
    variable sine_current
    variable sine_frequency
    variable sine_delay
    variable sine_lead
    variable sine_periods
    set context [fit::context]
    check_point $band $code $vctrl [dict get $context vdd]
    if {![string is double -strict $pushing] || $pushing == 0} {
        return -code error "oscnoise::sine_check: pushing \"$pushing\" is not a number other than zero"
    }
    set folder [file normalize $folder]
    set start [expr {$sine_delay + $sine_lead}]
    set stop [expr {$start + $sine_periods / double($sine_frequency)}]
    set source [format "sin(0 %g %g %g)" $sine_current $sine_frequency $sine_delay]
    oscillator_deck $folder sine $context $band $code $vctrl {} $fit::step [expr {$stop + 0.5e-9}] $source
    set cpu [fit::run_deck $folder sine]

    set command [list $python [file join $root model oscillator_noise.py] sine --record [file join $folder sine.txt] \
        --current $sine_current --frequency $sine_frequency --delay $sine_delay --start $start --stop $stop \
        --pushing=$pushing]
    if {[catch {exec {*}$command 2>@1} output]} {
        return -code error "oscnoise::sine_check: model/oscillator_noise.py failed: $output"
    }
    return [script_figures oscnoise::sine_check $output {sine_error_db sine_pushing_mhz_per_ma sine_lag_deg} \
        [dict create cpu $cpu]]
}

# Pushing at one point from current steps, and the sine's reading at each of frequencies, outside
# CI. Returns a dict: pushing_mhz_per_ma, and sine, a dict from frequency to sine_check's result.
proc oscnoise::pushing_response {folder band code vctrl frequencies} {
    variable root
    variable python
    variable settle
    variable sine_frequency
    set context [fit::context]
    check_point $band $code $vctrl [dict get $context vdd]
    set folder [file normalize [file join $folder steps]]
    set push [push_schedule $folder $settle]
    oscillator_deck $folder steps $context $band $code $vctrl {} $fit::step [dict get $push stop] [dict get $push source]
    set cpu [fit::run_deck $folder steps]
    set command [list $python [file join $root model oscillator_noise.py] pushing --record [file join $folder steps.txt] \
        --pushes [file join $folder pushes.txt]]
    if {[catch {exec {*}$command 2>@1} output] || ![regexp {pushing_hz_per_a = (\S+)} $output -> pushing]} {
        return -code error "oscnoise::pushing_response: model/oscillator_noise.py failed: $output"
    }
    set result [dict create pushing_mhz_per_ma [expr {$pushing * 1e-9}] cpu $cpu sine {}]
    set saved $sine_frequency
    try {
        foreach frequency $frequencies {
            set sine_frequency $frequency
            set reading [sine_check [file join [file dirname $folder] sine_[format %g $frequency]] $band $code $vctrl $pushing]
            dict set result sine $frequency $reading
            dict set result cpu [expr {[dict get $result cpu] + [dict get $reading cpu]}]
        }
    } finally {
        set sine_frequency $saved
    }
    return $result
}

# oscnoise::measure at each tail code, as a list of its results. known maps a code to a result
# already measured at the same band and vctrl, which is taken as it is.
proc oscnoise::code_sweep {folder band codes vctrl {known {}}} {
    if {[catch {llength $codes} count] || $count == 0} {
        return -code error "oscnoise::code_sweep: no codes"
    }
    set results {}
    foreach code $codes {
        if {[dict exists $known $code]} {
            lappend results [dict get $known $code]
        } else {
            lappend results [measure [file join $folder code_$code] $band $code $vctrl]
        }
    }
    return $results
}

# Figure of merit in dB of a phase noise level (dBc/Hz) at offset from a carrier, at the core's power.
proc oscnoise::figure_of_merit {level carrier offset power} {
    foreach {name value} [list level $level carrier $carrier offset $offset power $power] {
        if {![string is double -strict $value]} {
            return -code error "oscnoise::figure_of_merit: $name \"$value\" is not a number"
        }
    }
    if {$carrier <= 0 || $offset <= 0 || $power <= 0} {
        return -code error "oscnoise::figure_of_merit: carrier, offset and power must be positive"
    }
    expr {-$level + 20.0 * log10($carrier / $offset) - 10.0 * log10($power / 1e-3)}
}

# Writes code_sweep's results for plots/phase_noise_code.tcl, a row a code under two comment lines
# and a header.
proc oscnoise::write_sweep {path results comment} {
    if {[catch {llength $results} count] || $count < 1} {
        return -code error "oscnoise::write_sweep: no results"
    }
    set names {code pn_1mhz_dbc pn_10mhz_dbc fom_1mhz_db fom_10mhz_db pushing_mhz_per_ma frequency_mhz core_power_mw}
    set rows {}
    foreach result $results {
        foreach name {code pn_1mhz_dbc pn_10mhz_dbc pushing_mhz_per_ma frequency_hz core_power_w} {
            if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
                return -code error "oscnoise::write_sweep: a result has no number $name"
            }
        }
        set carrier [dict get $result frequency_hz]
        set power [dict get $result core_power_w]
        lappend rows [list [dict get $result code] [dict get $result pn_1mhz_dbc] [dict get $result pn_10mhz_dbc] \
            [figure_of_merit [dict get $result pn_1mhz_dbc] $carrier 1e6 $power] \
            [figure_of_merit [dict get $result pn_10mhz_dbc] $carrier 1e7 $power] \
            [dict get $result pushing_mhz_per_ma] [expr {$carrier * 1e-6}] [expr {$power * 1e3}]]
    }
    set channel [open $path w]
    puts $channel "# Generated by oscnoise::write_sweep in benches/oscillator_noise.tcl"
    puts $channel "# $comment"
    puts $channel [join $names]
    foreach row [lsort -integer -index 0 $rows] {
        puts $channel [format "%d %.2f %.2f %.2f %.2f %.3f %.3f %.3f" {*}$row]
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

# Time from the start to seven cycles after the last kick's interval begins, so that the bias
# points' cycle lies five cycles after the last kick.
proc oscnoise::run_length {frequency} {
    variable kicks
    variable spacing
    variable settle
    expr {$settle + (($kicks - 1) * $spacing + 7) / double($frequency)}
}

# Frequency of the reference run over the 4 ns before stop, moved to the kicked run's time step. The
# trapezoidal rule lags a resonance of angular frequency w by (w h)^2 / 12 of its frequency at step h.
proc oscnoise::reference_frequency {path stop} {
    variable steps_per_cycle
    set data [wave::read $path]
    if {![dict exists $data vd]} {
        return -code error "oscnoise: the reference run has no column vd"
    }
    set t [dict get $data time]
    if {[lindex $t end] < $stop} {
        return -code error "oscnoise: the reference run ends before [format %.6g $stop] s"
    }
    set frequency [wave::frequency $t [dict get $data vd] 0.0 [expr {$stop - 4e-9}] $stop]
    set pi [expr {acos(-1)}]
    set coarse [expr {(2 * $pi * $frequency * $fit::step) ** 2 / 12.0}]
    set fine [expr {(2 * $pi / $steps_per_cycle) ** 2 / 12.0}]
    expr {$frequency * (1.0 + $coarse - $fine)}
}

# Mean current from the supply into the core over the 4 ns before stop.
proc oscnoise::core_current {path stop} {
    set data [wave::read $path]
    if {![dict exists $data core_current]} {
        return -code error "oscnoise: the reference run has no column core_current"
    }
    set current [wave::mean [dict get $data time] [dict get $data core_current] [expr {$stop - 4e-9}] $stop]
    if {![string is double -strict $current] || $current <= 0} {
        return -code error "oscnoise: the core draws \"$current\" A from the supply"
    }
    return $current
}

# Levels of current into the tail node from begin on: none, then up and down by push_current, each
# read after push_settle for push_read. Writes pushes.txt in folder (begin_s start_s stop_s
# current_a a level) and returns a dict: source, the PWL of the injection, and stop.
proc oscnoise::push_schedule {folder begin} {
    variable push_current
    variable push_settle
    variable push_read
    if {![string is double -strict $begin] || $begin <= 0} {
        return -code error "oscnoise::push_schedule: begin \"$begin\" is not a time"
    }
    set ramp 0.1e-9
    set levels [list [list $begin $begin [expr {$begin + $push_read}] 0.0]]
    set time [expr {$begin + $push_read}]
    foreach current [list $push_current [expr {-$push_current}]] {
        lappend levels [list $time [expr {$time + $push_settle}] [expr {$time + $push_settle + $push_read}] $current]
        set time [expr {$time + $push_settle + $push_read}]
    }
    set points [list 0 0]
    set previous 0.0
    foreach level $levels {
        lassign $level start read_start read_stop current
        lappend points [format %.6e $start] [format %.4e $previous] [format %.6e [expr {$start + $ramp}]] \
            [format %.4e $current]
        set previous $current
    }
    file mkdir $folder
    set channel [open [file join $folder pushes.txt] w]
    puts $channel "# Generated by oscnoise::push_schedule in benches/oscillator_noise.tcl"
    puts $channel "# begin_s start_s stop_s current_a, the current into the tail node"
    foreach level $levels {
        puts $channel [format "%.6e %.6e %.6e %.4e" {*}$level]
    }
    close $channel
    dict create source "pwl([join $points])" stop [expr {$time + 0.1e-9}]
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
# {centre charge}, run from the operating point to stop at the largest step given. push is the
# waveform of a current source into the tail node (pwl or sin), if any.
proc oscnoise::oscillator_deck {folder name context band code vctrl kicks step stop {push ""}} {
    variable kick_rise
    file mkdir $folder
    set out [open [file join $folder $name.sp] w]
    puts $out "oscillator $name testbench"
    puts $out ".include [dict get $context header]"
    puts $out ".include [dict get $context netlist]"
    puts $out [held_vco]
    oscillator_lines $out $context $band $code $vctrl \
        "xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail 0 vdd 0 tail vco_held"
    fit::start_kick $out
    if {$push ne ""} {
        puts $out "ipush 0 tail $push"
    }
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
    puts $out ".save v(p) v(n) v(tail) i(v.xvco.vcore)"
    puts $out ".control"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "set numdgt=12"
    puts $out [format "tran %.6g %.9g 0 %.6g" $step $stop $step]
    puts $out "let vd = v(p) - v(n)"
    puts $out "let core_current = i(v.xvco.vcore)"
    puts $out "wrdata $name.txt vd v(p) v(n) v(tail) core_current"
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
    foreach column {vd v(p) v(n) v(tail)} {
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
        foreach {key column} {p v(p) n v(n) tail v(tail)} {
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

# Three .noise runs and an .ac run at each bias point in one ngspice process, because loading the
# kit's models is the slow part. Writes points.txt and, for point i, flicker_i.txt, white_i.txt,
# tail_i.txt and current_i.txt.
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
        "xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail 0 vdd 0 tail vco_held"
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
    puts $out "* With the inductor shorted, current reads the noise current into the held tail node at 1 V/A."
    puts $out "hcurrent current 0 vhold_tail 1"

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
        puts $out "alter lhold_tail = 1e-12"
        puts $out "noise v(current) vhold_p $flicker_sweep 1"
        puts $out "setplot noise1"
        puts $out "wrdata current_$index.txt all"
        puts $out "destroy all"
        puts $out [format "alter lhold_tail = %g" $hold_inductance]
        incr index
    }
    puts $out ".endc"
    puts $out ".end"
    close $out
    foreach path [glob -nocomplain -directory $folder flicker_*.txt white_*.txt tail_*.txt current_*.txt] {
        file delete $path
    }
}
