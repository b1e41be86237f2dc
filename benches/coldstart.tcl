source [file join [file dirname [file normalize [info script]]] .. measure wave.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure logic_post.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure startup_post.tcl]
source [file join [file dirname [file normalize [info script]]] loop_noise.tcl]
source [file join [file dirname [file normalize [info script]]] oscillator_noise.tcl]

namespace eval coldstart {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable release 40e-9
    variable reltol 1e-6
    variable fallback_tail 25       ;# FALLBACK_TAIL_RESET of rtl/pll_ctrl.sv
    variable sweep_band 8
    variable sweep_codes {6 10 13 14 15 16 17 18 22 31}  ;# calibrated codes 14 to 18 fall between swept neighbours
    variable first_dwell 60e-9
    variable dwell 32e-9
    variable vctrl_shares {0.25 0.375 0.5 0.625 0.75}  ;# the pump's window at VDD 1.8 V
    variable fallback_shares {0.33 0.5 0.67}
    variable shape_bands {0 8 15}   ;# full curves at both codes, the ends and middle of the bank
    variable pump_shares {0.5}
    variable tuning_options {-stop 12e-9 -settled 1}
    variable stop 21e-6
    variable lock_limit 20e-6
    variable edge_cycles 10
    variable reference_period 8e-9
    variable reference_delay 2.0505e-9   ;# middle of the ref pulse's first rise, and 50 ohm into 10 fF
    variable operation {end 0 write 1 read 2 wait 3 locked 4 unlocked 5 push 6 closed 7}
    variable digital_nodes {ref_d rst_d band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 cp_en_d vc_hold_d
        pd_clk pd_out locked lost_lock cal_failed reg_ready reg_write push_d phase_bad phase_early}
    variable analog_nodes {v(vctrl) v(frequency) v(phase) v(swing)}
}

# BUILD

proc coldstart::build {} {
    variable root
    if {[catch {exec make -s -C $root model 2>@1} message]} {
        return -code error "make model failed: $message"
    }
    set paths [list [file join $root build model pll_ctrl_cosim.so] [file join $root build model oscillator.osdi]]
    foreach path $paths {
        if {![file isfile $path]} {
            return -code error "make model left no $path"
        }
    }
    return $paths
}

# REGISTER SCRIPT

# Each word is operation, address, data and a count of ref cycles.
proc coldstart::script_words {steps} {
    variable operation
    set words {}
    foreach step $steps {
        lassign $step kind address data count
        if {![dict exists $operation $kind]} {
            return -code error "coldstart::script_words: unknown operation \"$kind\""
        }
        foreach name {address data count} {
            if {[set $name] eq ""} { set $name 0 }
        }
        lappend words [format %08x [expr {([dict get $operation $kind] << 28) | ($address << 24) | ($data << 16) | $count}]]
    }
    lappend words 00000000
    if {[llength $words] > 64} {
        return -code error "coldstart::script_words: a register script of [llength $words] words is longer than the driver's 64"
    }
    return $words
}

# DECK

# Options: -reltol, and -edges with the start of the ref cycles whose ref and fb rises are measured.
proc coldstart::write_deck {folder values stop args} {
    variable root
    variable release
    variable digital_nodes
    variable analog_nodes
    variable reltol
    variable reference_period
    set options [dict create -reltol $reltol -edges {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "coldstart::write_deck: unknown option \"$key\""
        }
        dict set options $key $value
    }
    lassign [build] logic_library oscillator

    set out [open [file join $folder logic.sp] w]
    puts $out "cold start testbench"
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out ""
    puts $out "* MODEL PARAMETERS"
    dict for {name value} $values {
        puts $out ".param $name=$value"
    }
    puts $out ""
    foreach path {model/pfd.spice model/pump.spice model/comparator.spice} {
        puts $out ".include [file join $root $path]"
    }
    puts $out ".model pll_ctrl_cosim d_cosim simulation=\"$logic_library\" delay=5e-12"
    puts $out ".include [file join $root model loop.spice]"
    puts $out ""
    puts $out "* SUPPLY, REFERENCE AND RESET"
    puts $out "* ref and rst_n reach the model only through bridges, so a kit buffer on them would only add run time."
    puts $out "vdd vdd 0 {supply}"
    puts $out "vref ref_source 0 pulse(0 {supply} 2n 100p 100p 3.9n 8n)"
    puts $out "rref ref_source ref 50"
    puts $out "cref ref 0 10f"
    puts $out "vreset reset_source 0 pwl(0 0 [format %g $release] 0 [format %g [expr {$release + 0.1e-9}]] {supply})"
    puts $out "rreset reset_source rst_n 1k"
    puts $out "creset rst_n 0 10f"
    puts $out ""
    puts $out "* PRESET STATE"
    puts $out ".ic v(cp)={supply/2} v(vctrl)={supply/2} v(xfilter.c1)={supply/2}"
    puts $out ""
    puts $out "* The phase deviation is kept to reltol [dict get $options -reltol] over the cold start. A 25 ps step bounds"
    puts $out "* the jitter that the bridges add to the edges of ref and fb."
    puts $out ".options method=trap reltol=[dict get $options -reltol] klu"
    puts $out ".control"
    puts $out "pre_osdi $oscillator"
    puts $out "tran 1n [format %g $stop] 0 25p"
    puts $out "set numdgt=12"
    set index 0
    set half [expr {[dict get $values supply] / 2.0}]
    foreach start [dict get $options -edges] {
        incr index
        puts $out [format "meas tran ref_rise_%d when v(ref)=%g rise=1 td=%.12g" $index $half $start]
        puts $out [format "meas tran fb_rise_%d when v(fb)=%g rise=1 td=%.12g" $index $half $start]
        puts $out [format "meas tran edge_error_%d trig v(ref) val=%g rise=1 td=%.12g targ v(fb) val=%g rise=1 td=%.12g" \
            $index $half $start $half $start]
    }
    puts $out "eprvcd [join $digital_nodes] > digital.vcd"
    puts $out "linearize $analog_nodes"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "wrdata analog.txt $analog_nodes"
    puts $out ".endc"
    puts $out ".end"
    close $out
}

# User and system time of the finished children, from the second line of the shell's times.
proc coldstart::cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    if {![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] -> user_minutes user system_minutes system]} {
        return -code error "coldstart::cpu_seconds: no run time in \"[string trim $text]\""
    }
    expr {60 * $user_minutes + $user + 60 * $system_minutes + $system}
}

# Runs one case in folder and returns its digital and analog waves, register lines,
# CPU seconds and the log's text. Options as for write_deck.
proc coldstart::run_case {folder values steps stop args} {
    file delete -force $folder
    file mkdir $folder
    write_deck $folder $values $stop {*}$args
    set channel [open [file join $folder register_script.hex] w]
    puts $channel [join [script_words $steps] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel

    set log [file join $folder logic.log]
    set command "cd '$folder' && ngspice -b logic.sp > logic.log 2>&1; status=\$?; times > cpu.txt; exit \$status"
    if {[catch {exec bash -c $command} message]} {
        return -code error "ngspice failed in $folder ($message); see $log"
    }
    set seconds [cpu_seconds [read [set channel [open [file join $folder cpu.txt]]]][close $channel]]
    set text [read [set channel [open $log]]][close $channel]
    if {[regexp -nocase {(^|\n)[^\n]*\m(error|fatal)\M[^\n]*} $text match]} {
        return -code error "ngspice reported \"[string trim $match]\" in $folder; see $log"
    }
    if {![regexp {No\. of Data Rows\s*:\s*\d+} $text]} {
        return -code error "the transient in $folder did not finish; see $log"
    }
    set waves [wave::read [file join $folder analog.txt]]
    if {[lindex [dict get $waves time] end] < $stop - 2e-9} {
        return -code error "the run in $folder stopped at [lindex [dict get $waves time] end] s, before $stop s"
    }
    dict create digital [vcd::read [file join $folder digital.vcd]] analog $waves \
        registers [logic::register_lines $text] seconds $seconds log $text
}

# Time of the first write that the port took, which is the enable write or a few cycles before it.
proc coldstart::enable_time {run} {
    set writes [logic::accepted_writes [dict get $run digital]]
    if {![llength $writes]} { return "" }
    lindex $writes 0
}

# First rise of locked after t, or nothing.
proc coldstart::lock_after {run t} {
    foreach edge [vcd::edges [dict get $run digital] locked rise] {
        if {$edge > $t} { return $edge }
    }
    return ""
}

# EDGES

# Starts of the last count ref cycles that end before stop.
proc coldstart::edge_windows {stop count} {
    variable reference_period
    variable reference_delay
    set last [expr {int(floor(($stop - $reference_delay) / $reference_period)) - 1}]
    set result {}
    for {set k [expr {$last - $count + 1}]} {$k <= $last} {incr k} {
        lappend result [expr {$reference_delay + $k * $reference_period - $reference_period / 2}]
    }
    return $result
}

# Mean of fb rise less ref rise over the measured cycles, from the log's meas lines. Each cycle
# starts half a period before its ref edge, and both rises must lie inside it. meas keeps a time
# to 7 digits, 10 ps at 20 us, so the difference is read from its own trig and targ measure.
proc coldstart::phase_error {text windows} {
    variable reference_period
    set errors {}
    set index 0
    foreach start $windows {
        incr index
        set times {}
        foreach name [list ref_rise_$index fb_rise_$index] {
            set matches [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
            if {[llength $matches] != 2} {
                return -code error "coldstart::phase_error: [expr {[llength $matches] / 2}] values of $name in the log, one is needed"
            }
            set value [lindex $matches 1]
            if {![string is double -strict $value]} {
                return -code error "coldstart::phase_error: $name is \"$value\", which is not a number"
            }
            if {$value < $start || $value > $start + $reference_period} {
                return -code error "coldstart::phase_error: $name at $value s lies outside its cycle from $start s"
            }
            lappend times $value
        }
        set matches [regexp -all -inline -line "^\\s*edge_error_$index\\s*=\\s*(\\S+)" $text]
        if {[llength $matches] != 2 || ![string is double -strict [lindex $matches 1]]} {
            return -code error "coldstart::phase_error: no single number edge_error_$index in the log"
        }
        set error [lindex $matches 1]
        lassign $times reference feedback
        if {abs($error - ($feedback - $reference)) > 20e-12} {
            return -code error "coldstart::phase_error: edge_error_$index is $error s, the rises differ by [expr {$feedback - $reference}] s"
        }
        lappend errors $error
    }
    if {![llength $errors]} {
        return -code error "coldstart::phase_error: no cycles"
    }
    expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}
}

# Mean time of the model's fb rise less the ref rise at the measured cycles, from the phase
# deviation and frequency as the oscillator model forms fb. Returns seconds.
proc coldstart::model_phase_error {waves parameters windows} {
    variable reference_period
    foreach column {v(phase) v(frequency)} {
        if {![dict exists $waves $column]} {
            return -code error "coldstart::model_phase_error: the run has no column $column"
        }
    }
    set defaults [dict create f_reference 4.0e9 divider_ratio 32 divider_start 2.83]
    set values [dict merge $defaults $parameters]
    foreach name {f_reference divider_ratio divider_start divider_delay} {
        if {![dict exists $values $name]} {
            return -code error "coldstart::model_phase_error: parameter $name is not set"
        }
        set $name [dict get $values $name]
    }
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $f_reference}]
    set turn [expr {2 * $pi * $divider_ratio}]
    set t [dict get $waves time]
    set errors {}
    foreach start $windows {
        set edge [expr {$start + $reference_period / 2}]
        set phase [wave::value $t [dict get $waves v(phase)] $edge]
        set frequency [expr {1e9 * [wave::value $t [dict get $waves v(frequency)] $edge]}]
        set total [expr {$omega * $edge + $phase - 2 * $pi * $frequency * $divider_delay - $divider_ratio * $divider_start}]
        set rest [expr {$total - $turn * round($total / $turn)}]
        lappend errors [expr {-$rest / $omega}]
    }
    if {![llength $errors]} {
        return -code error "coldstart::model_phase_error: no cycles"
    }
    expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}
}

# SWING

# Lowest swept code whose decision is high. The swept code below it must be the next lower
# code and low, and no later decision may fall back to low, or the sweep does not fix the code
# that the calibration's successive approximation ends on.
proc coldstart::calibrated_code {codes decisions} {
    if {[llength $codes] != [llength $decisions] || [llength $codes] < 2} {
        return -code error "coldstart::calibrated_code: [llength $codes] codes and [llength $decisions] decisions"
    }
    set first ""
    set previous ""
    foreach code $codes decision $decisions {
        if {![string is integer -strict $code] || $decision ni {0 1}} {
            return -code error "coldstart::calibrated_code: code \"$code\" with decision \"$decision\""
        }
        if {$previous ne "" && $code <= $previous} {
            return -code error "coldstart::calibrated_code: the codes do not rise at $code"
        }
        if {$first eq "" && $decision} {
            set first $code
            set below $previous
        } elseif {$first ne "" && !$decision} {
            return -code error "coldstart::calibrated_code: the decision falls back to low at code $code"
        }
        set previous $code
    }
    if {$first eq ""} {
        return -code error "coldstart::calibrated_code: no swept code reaches the target"
    }
    if {$below eq ""} {
        return -code error "coldstart::calibrated_code: the lowest swept code $first already reaches the target"
    }
    if {$below != $first - 1} {
        return -code error "coldstart::calibrated_code: the decision rises between codes $below and $first, which were not both swept"
    }
    return $first
}

proc coldstart::swing_model {parameters code} {
    logic::swing $parameters $code
}

# Largest and rms error of the swing curve over {code swing} points.
proc coldstart::swing_errors {parameters points} {
    set squares 0.0
    set largest 0.0
    foreach point $points {
        lassign $point code swing
        set error [expr {[swing_model $parameters $code] - $swing}]
        set squares [expr {$squares + $error * $error}]
        set largest [expr {max($largest, abs($error))}]
    }
    list $largest [expr {sqrt($squares / [llength $points])}]
}

# Least squares of the model's swing curve to {code swing} points by the simplex method.
# tail_start is the lowest swept code. Slope, ceiling and knee are fitted as logarithms so
# that they stay positive.
proc coldstart::fit_swing {points} {
    if {[llength $points] < 5} {
        return -code error "coldstart::fit_swing: [llength $points] points, at least 5 are needed"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] || ![string is double -strict [lindex $point 1]]} {
            return -code error "coldstart::fit_swing: point \"$point\" is not {code swing}"
        }
    }
    set points [lsort -real -index 0 $points]
    set start [lindex $points 0 0]
    set low [lrange $points 0 2]
    lassign [startup::line $low] slope intercept
    if {$slope <= 0} {
        return -code error "coldstart::fit_swing: the swing does not rise over the lowest codes"
    }
    set offset [expr {-$intercept / $slope}]
    set ceiling [expr {1.1 * [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]}]

    set cost [list coldstart::SwingCost $start $points]
    set best ""
    foreach knee {1.0 2.0 4.0} {
        set result [Simplex $cost [list $offset [expr {log($slope)}] [expr {log($ceiling)}] [expr {log($knee)}]] \
            {0.5 0.2 0.2 0.3} 600]
        if {$best eq "" || [lindex $result 1] < [lindex $best 1]} {
            set best $result
        }
    }
    lassign [lindex $best 0] offset slope ceiling knee
    dict create tail_start $start swing_offset $offset swing_slope [expr {exp($slope)}] \
        swing_ceiling [expr {exp($ceiling)}] swing_knee [expr {exp($knee)}]
}

proc coldstart::SwingCost {start points vector} {
    lassign $vector offset slope ceiling knee
    if {abs($slope) > 50 || abs($ceiling) > 50 || abs($knee) > 5} { return 1e30 }
    set parameters [dict create tail_start $start swing_offset $offset swing_slope [expr {exp($slope)}] \
        swing_ceiling [expr {exp($ceiling)}] swing_knee [expr {exp($knee)}]]
    set sum 0.0
    foreach point $points {
        lassign $point code swing
        set sum [expr {$sum + ([swing_model $parameters $code] - $swing) ** 2}]
    }
    return $sum
}


# Nelder-Mead with a fixed count of iterations. Returns {vector cost}.
proc coldstart::Simplex {cost start steps iterations} {
    set n [llength $start]
    set vertices [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend vertices $vertex
    }
    set values [lmap vertex $vertices {{*}$cost $vertex}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # order
        set order [lsort -real -indices $values]
        set vertices [lmap i $order {lindex $vertices $i}]
        set values [lmap i $order {lindex $values $i}]
        set worst [lindex $vertices end]
        set centroid [lrepeat $n 0.0]
        foreach vertex [lrange $vertices 0 end-1] {
            set centroid [lmap c $centroid v $vertex {expr {$c + $v / $n}}]
        }

        # reflect, expand, contract or shrink
        set reflected [lmap c $centroid w $worst {expr {2 * $c - $w}}]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worst {expr {3 * $c - 2 * $w}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset vertices end $expanded
                lset values end $expanded_value
            } else {
                lset vertices end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset vertices end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centroid w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset vertices end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $vertices 0]
                for {set i 1} {$i <= $n} {incr i} {
                    set vertex [lmap b $best v [lindex $vertices $i] {expr {0.5 * ($b + $v)}}]
                    lset vertices $i $vertex
                    lset values $i [{*}$cost $vertex]
                }
            }
        }
    }
    set order [lsort -real -indices $values]
    list [lindex $vertices [lindex $order 0]] [lindex $values [lindex $order 0]]
}

# TUNING CURVES

# Per band, the least-squares f_centre and f_span of f = f_centre - f_span * tanh((v - v_centre) / v_width)
# at a given v_centre and v_width. data is a dict of band to {vctrl frequency} pairs. Returns
# {sum_of_squares {band {f_centre f_span} ...}}.
proc coldstart::band_lines {data v_centre v_width} {
    set sum 0.0
    set lines {}
    dict for {band points} $data {
        set n 0; set st 0.0; set stt 0.0; set sf 0.0; set stf 0.0
        foreach point $points {
            lassign $point v f
            set t [expr {tanh(($v - $v_centre) / $v_width)}]
            incr n
            set st [expr {$st + $t}]
            set stt [expr {$stt + $t * $t}]
            set sf [expr {$sf + $f}]
            set stf [expr {$stf + $t * $f}]
        }
        set denominator [expr {$n * $stt - $st * $st}]
        if {$n < 2 || $denominator <= 0} {
            return -code error "coldstart::band_lines: band $band has too few distinct points"
        }
        set slope [expr {($n * $stf - $st * $sf) / $denominator}]
        set centre [expr {($sf - $slope * $st) / $n}]
        foreach point $points {
            lassign $point v f
            set sum [expr {$sum + ($f - $centre - $slope * tanh(($v - $v_centre) / $v_width)) ** 2}]
        }
        dict set lines $band [list $centre [expr {-$slope}]]
    }
    list $sum $lines
}

proc coldstart::CurveCost {data vector} {
    lassign $vector v_centre width
    if {abs($width) > 20} { return 1e300 }
    lindex [band_lines $data $v_centre [expr {exp($width)}]] 0
}

# Shared v_centre and v_width with per-band f_centre and f_span. data is a dict of band to
# {vctrl frequency} pairs, at least five distinct vctrl points a band.
proc coldstart::fit_curves {data} {
    if {![dict size $data]} {
        return -code error "coldstart::fit_curves: no bands"
    }
    set voltages {}
    dict for {band points} $data {
        foreach point $points {
            if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] || ![string is double -strict [lindex $point 1]]} {
                return -code error "coldstart::fit_curves: band $band has a point \"$point\" that is not {vctrl frequency}"
            }
        }
        set distinct [llength [lsort -unique -real [lmap point $points {lindex $point 0}]]]
        if {$distinct < 5} {
            return -code error "coldstart::fit_curves: band $band has $distinct distinct vctrl points, at least 5 are needed"
        }
        lappend voltages {*}[lmap point $points {lindex $point 0}]
    }
    set low [tcl::mathfunc::min {*}$voltages]
    set high [tcl::mathfunc::max {*}$voltages]
    set range [expr {$high - $low}]

    # coarse grid, then the simplex from its best point
    set best ""
    foreach share {0.3 0.4 0.5 0.6 0.7} {
        foreach width_share {0.15 0.25 0.4 0.6 1.0} {
            set vector [list [expr {$low + $share * $range}] [expr {log($width_share * $range)}]]
            set value [CurveCost $data $vector]
            if {$best eq "" || $value < $best_value} {
                set best $vector
                set best_value $value
            }
        }
    }
    lassign [Simplex [list coldstart::CurveCost $data] $best [list [expr {0.05 * $range}] 0.1] 200] vector
    lassign $vector v_centre width
    set v_width [expr {exp($width)}]
    lassign [band_lines $data $v_centre $v_width] sum lines
    dict create v_centre $v_centre v_width $v_width bands $lines {*}[curve_errors $data $v_centre $v_width $lines]
}

# Largest and rms error of the curves over the points.
proc coldstart::curve_errors {data v_centre v_width lines} {
    set squares 0.0
    set largest 0.0
    set count 0
    dict for {band points} $data {
        lassign [dict get $lines $band] centre span
        foreach point $points {
            lassign $point v f
            set error [expr {$f - ($centre - $span * tanh(($v - $v_centre) / $v_width))}]
            set squares [expr {$squares + $error * $error}]
            set largest [expr {max($largest, abs($error))}]
            incr count
        }
    }
    dict create max_error $largest rms [expr {sqrt($squares / $count)}]
}

# Least-squares polynomial y = c0 + c1 u + c2 u^2 ... with u = (x - x_mean) / x_scale, from {x y}
# points. Returns a dict of x_mean, x_scale and coefficients.
proc coldstart::polynomial {points degree} {
    if {![string is integer -strict $degree] || $degree < 0} {
        return -code error "coldstart::polynomial: degree \"$degree\" is not a whole number"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] || ![string is double -strict [lindex $point 1]]} {
            return -code error "coldstart::polynomial: point \"$point\" is not {x y}"
        }
    }
    set xs [lmap point $points {lindex $point 0}]
    set distinct [llength [lsort -unique -real $xs]]
    if {$distinct < $degree + 1} {
        return -code error "coldstart::polynomial: $distinct distinct x values for degree $degree"
    }
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set scale [expr {max(abs([tcl::mathfunc::max {*}$xs] - $mean), abs([tcl::mathfunc::min {*}$xs] - $mean))}]

    # normal equations
    set size [expr {$degree + 1}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach point $points {
        lassign $point x y
        set u [expr {($x - $mean) / $scale}]
        set powers [list 1.0]
        for {set k 1} {$k < $size} {incr k} { lappend powers [expr {[lindex $powers end] * $u}] }
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $powers $i] * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $powers $i] * [lindex $powers $j]}]
            }
        }
    }
    set coefficients [fit::Solve $matrix $vector]
    if {$coefficients eq ""} {
        return -code error "coldstart::polynomial: the points do not fix a polynomial of degree $degree"
    }
    dict create x_mean $mean x_scale $scale coefficients $coefficients
}

proc coldstart::polynomial_value {polynomial x} {
    set u [expr {($x - [dict get $polynomial x_mean]) / [dict get $polynomial x_scale]}]
    set value 0.0
    foreach coefficient [lreverse [dict get $polynomial coefficients]] {
        set value [expr {$value * $u + $coefficient}]
    }
    return $value
}

# Centre and span of a band's curve from one {vctrl frequency} point, on the shared v_centre and
# v_width, with the span given by a polynomial in the centre. Returns {f_centre f_span}.
proc coldstart::band_from_point {law v_centre v_width point} {
    lassign $point v f
    if {![string is double -strict $v] || ![string is double -strict $f]} {
        return -code error "coldstart::band_from_point: point \"$point\" is not {vctrl frequency}"
    }
    set t [expr {tanh(($v - $v_centre) / $v_width)}]
    set centre $f
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set next [expr {$f + [polynomial_value $law $centre] * $t}]
        if {abs($next - $centre) < 1.0} {
            return [list $next [polynomial_value $law $next]]
        }
        set centre $next
    }
    return -code error "coldstart::band_from_point: the centre does not settle for the point at [format %.4g $v] V"
}

# CORE SAVING

proc coldstart::core_saving {calibrated fallback} {
    foreach value [list $calibrated $fallback] {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "coldstart::core_saving: core current \"$value\" is not a positive number"
        }
    }
    expr {100.0 * (1.0 - $calibrated / $fallback)}
}

# BENCH

# Tuning runs of requests {band code vctrl}, added to curves (code band: {vctrl_effective
# frequency} pairs), currents (code band vctrl: core current) and offsets (gate offsets) in the
# caller. Returns fit::tuning's results.
proc coldstart::measure_points {folder requests curves_name currents_name offsets_name} {
    variable tuning_options
    upvar 1 $curves_name curves $currents_name currents $offsets_name offsets
    set results [fit::tuning $folder $requests {*}$tuning_options]
    if {[llength $results] != [llength $requests]} {
        return -code error "fit::tuning returned [llength $results] points for [llength $requests]"
    }
    foreach request $requests result $results {
        lassign $request band code vctrl
        set pairs [expr {[dict exists $curves $code $band] ? [dict get $curves $code $band] : {}}]
        dict set curves $code $band [linsert $pairs end [list [dict get $result vctrl_effective] [dict get $result frequency]]]
        dict set currents $code $band $vctrl [dict get $result core_current]
        lappend offsets [dict get $result gate_offset]
    }
    return $results
}

proc coldstart::bench {} {
    variable root
    variable fallback_tail
    variable sweep_band
    variable sweep_codes
    variable first_dwell
    variable dwell
    variable vctrl_shares
    variable fallback_shares
    variable shape_bands
    variable pump_shares
    variable stop
    variable lock_limit
    variable edge_cycles
    variable reltol

    set context [fit::context]
    set folder [file normalize [dict get $context dir]]
    set corner [dict get $context corner]
    set vdd [dict get $context vdd]
    set run_reltol $reltol
    if {[info exists ::env(MODEL_RELTOL)] && $::env(MODEL_RELTOL) ne ""} {
        set run_reltol $::env(MODEL_RELTOL)
        if {![string is double -strict $run_reltol] || $run_reltol <= 0 || $run_reltol > 1e-6} {
            return -code error "MODEL_RELTOL \"$run_reltol\" is not a number above 0 and up to 1e-6"
        }
    }
    build
    if {[info exists ::env(MODEL_PARAMETERS)] && $::env(MODEL_PARAMETERS) ne ""} {
        return [repeat $folder [file normalize $::env(MODEL_PARAMETERS)] $run_reltol]
    }
    set cpu [dict create]

    # SWING STAIRCASE
    # Band 8 at VDD/2, as the first calibration runs, each code with a kick and the detector's decision.
    set segments {}
    foreach code $sweep_codes {
        set duration [expr {[llength $segments] ? $dwell : $first_dwell}]
        lappend segments [list $sweep_band $code [expr {$vdd / 2.0}] $duration]
    }
    set sweep [fit::oscillator [file join $folder sweep] $segments -kick 1 -decision 1]
    dict set cpu sweep $fit::last_cpu
    set points [lmap code $sweep_codes result $sweep {list $code [dict get $result swing]}]
    set calibrated [calibrated_code $sweep_codes [lmap result $sweep {dict get $result decision}]]
    set swing [fit_swing $points]
    lassign [swing_errors $swing $points] swing_max swing_rms
    set below [swing_model $swing [expr {$calibrated - 1}]]
    set above [swing_model $swing $calibrated]
    if {$below >= $above} {
        return -code error "the fitted swing does not rise from code [expr {$calibrated - 1}] to $calibrated"
    }
    dict set swing swing_target [expr {($below + $above) / 2.0}]
    if {[logic::calibrated_code $swing [dict get $swing swing_target]] != $calibrated} {
        return -code error "the fitted swing curve does not choose code $calibrated"
    }

    # TUNING CURVES
    # At the calibrated code, five vctrl points in each shape band and one at VDD/2 in every other.
    # The shape bands fix the shared v_centre and v_width, and their spans a quadratic in the
    # centre, which gives each other band its span and so, from its one point, its centre. The
    # curves are fitted on vctrl less the varactor gates' offset from vg's operating point, which a
    # 12 ns run has not yet lost through the gate resistors.
    set half_supply [format %.4f [expr {0.5 * $vdd}]]
    set requests {}
    for {set band 0} {$band < 16} {incr band} {
        foreach share [expr {$band in $shape_bands ? $vctrl_shares : 0.5}] {
            lappend requests [list $band $calibrated [format %.4f [expr {$share * $vdd}]]]
        }
    }
    set curves [dict create]
    set currents [dict create]
    set offsets {}
    set tuning [measure_points [file join $folder tuning] $requests curves currents offsets]
    dict set cpu tuning $fit::last_cpu
    set shape_data [dict filter [dict get $curves $calibrated] script {band points} {expr {$band in $shape_bands}}]
    set fit [fit_curves $shape_data]
    set v_centre [dict get $fit v_centre]
    set v_width [dict get $fit v_width]
    set law [polynomial [lmap {band line} [dict get $fit bands] {set line}] 2]
    set lines [dict create]
    for {set band 0} {$band < 16} {incr band} {
        if {$band in $shape_bands} {
            dict set lines $band [dict get $fit bands $band]
        } else {
            dict set lines $band [band_from_point $law $v_centre $v_width [lindex [dict get $curves $calibrated $band] 0]]
        }
    }
    set parameters [logic::parameters [file join $root model params_tt.spice]]
    dict set parameters supply $vdd
    dict set parameters v_centre [format %.6g $v_centre]
    dict set parameters v_width [format %.6g $v_width]
    dict set parameters tail_reference $calibrated
    dict for {band line} $lines {
        lassign $line centre span
        dict set parameters f_centre_$band [format %.6g $centre]
        dict set parameters f_span_$band [format %.6g $span]
        dict set parameters f_centre_code_$band 0
        dict set parameters f_span_code_$band 0
    }
    set search [logic::search_band $parameters $calibrated]

    # FALLBACK CURVES
    # Three vctrl points at FALLBACK_TAIL in each shape band give the code's shift of centre and
    # span there, and a quadratic in the band gives it elsewhere. VDD/2 in the search band and
    # its neighbours gives the core current at both codes for the saving, and checks the shift.
    if {$calibrated != $fallback_tail} {
        set fallback_requests {}
        for {set band 0} {$band < 16} {incr band} {
            if {$band in $shape_bands} {
                foreach share $fallback_shares {
                    lappend fallback_requests [list $band $fallback_tail [format %.4f [expr {$share * $vdd}]]]
                }
            } elseif {abs($band - $search) <= 1} {
                lappend fallback_requests [list $band $fallback_tail $half_supply]
            }
        }
        set fallback_results [measure_points [file join $folder fallback] $fallback_requests curves currents offsets]
        dict set cpu tuning [expr {[dict get $cpu tuning] + $fit::last_cpu}]
        lappend requests {*}$fallback_requests
        lappend tuning {*}$fallback_results

        set fallback_data [dict filter [dict get $curves $fallback_tail] script {band points} {expr {$band in $shape_bands}}]
        lassign [band_lines $fallback_data $v_centre $v_width] sum fallback_lines
        set fallback_errors [curve_errors $fallback_data $v_centre $v_width $fallback_lines]
        set centre_shifts {}
        set span_shifts {}
        foreach band $shape_bands {
            lassign [dict get $lines $band] centre span
            lassign [dict get $fallback_lines $band] fallback_centre fallback_span
            lappend centre_shifts [list $band [expr {$fallback_centre - $centre}]]
            lappend span_shifts [list $band [expr {$fallback_span - $span}]]
        }
        set centre_shift [polynomial $centre_shifts 2]
        set span_shift [polynomial $span_shifts 2]
        set steps [expr {double($fallback_tail - $calibrated)}]
        for {set band 0} {$band < 16} {incr band} {
            dict set parameters f_centre_code_$band [format %.6g [expr {[polynomial_value $centre_shift $band] / $steps}]]
            dict set parameters f_span_code_$band [format %.6g [expr {[polynomial_value $span_shift $band] / $steps}]]
        }
    }
    foreach name {tail_start swing_offset swing_slope swing_ceiling swing_knee swing_target} {
        dict set parameters $name [format %.6g [dict get $swing $name]]
    }

    # TUNING TABLE
    # Every point against the written parameters, which checks them end to end.
    set channel [open [file join $folder tuning_fit.txt] w]
    puts $channel "band code vctrl_v effective_v frequency_mhz model_mhz error_mhz core_ma"
    set model_error 0.0
    foreach request $requests result $tuning {
        lassign $request band code vctrl
        set effective [dict get $result vctrl_effective]
        set model [logic::frequency $parameters $band $effective $code]
        set error [expr {$model - [dict get $result frequency]}]
        set model_error [expr {max($model_error, abs($error))}]
        puts $channel [format "%d %d %.4f %.4f %.3f %.3f %.3f %.4f" $band $code $vctrl $effective \
            [expr {1e-6 * [dict get $result frequency]}] [expr {1e-6 * $model}] [expr {1e-6 * $error}] \
            [expr {1e3 * [dict get $result core_current]}]]
    }
    close $channel

    # DIVIDER AND PUMP
    set delay [fit::divider_delay [file join $folder divider] -band $search -tail $calibrated -vctrl [expr {$vdd / 2.0}]]
    dict set cpu divider $fit::last_cpu
    dict set parameters divider_delay [format %.6g $delay]
    set levels [lmap share $pump_shares {format %.4f [expr {$share * $vdd}]}]
    set pump [fit::pump_currents [file join $folder pump] $levels]
    dict set cpu pump $fit::last_cpu
    set middle [lsearch -exact $pump_shares 0.5]
    set pump_current [expr {([lindex [dict get $pump up] $middle] + [lindex [dict get $pump dn] $middle]) / 2.0}]
    if {$pump_current <= 0} {
        return -code error "the pump current at VDD/2 is [format %.3g $pump_current] A"
    }
    dict set parameters pump_current [format %.6g $pump_current]

    dict set parameters pump_high [fit::pump_high $vdd]

    set comment "Fitted by the model bench at $corner (transistor blocks with the extracted bank, VDD $vdd V, [dict get $context temp] C).
        Tuning curves at tail codes $calibrated and $fallback_tail, in full in bands [join $shape_bands {, }] and from one point elsewhere,
        swing from band 8, divider delay and pump current.
        swing_time, comparator_delay, the detector's window, the pump's window and varactor_load are not fitted."
    fit::write_parameters $parameters [file join $folder params_$corner.spice] $comment

    # COLD START
    lassign [cold_start $folder $parameters $run_reltol] run windows enable lock
    dict set cpu cold_start [dict get $run seconds]
    set data [dict get $run digital]
    set lock_band [vcd::number $data {band3 band2 band1 band0} $lock]
    set lock_tail [vcd::number $data {tail4 tail3 tail2 tail1 tail0} $lock]
    if {$lock_tail != $calibrated} {
        return -code error "the model locked at tail code $lock_tail, the transistors' calibration gives $calibrated"
    }
    set falls [lmap edge [vcd::edges $data locked fall] { if {$edge > $lock} {set edge} else continue }]
    if {[llength $falls]} {
        return -code error "locked fell again after lock"
    }
    set t [dict get $run analog time]
    set megahertz [expr {1e3 * [logic::mean $t [dict get $run analog v(frequency)] [expr {[lindex $t end] - 0.5e-6}] [lindex $t end]]}]
    set phase_error [model_phase_error [dict get $run analog] $parameters $windows]
    set edge_error [phase_error [dict get $run log] $windows]
    foreach code [list $calibrated $fallback_tail] {
        if {![dict exists $currents $code $lock_band $half_supply]} {
            return -code error "the model locked in band $lock_band, where no run measured the core current at code $code"
        }
    }
    set saving [core_saving [dict get $currents $calibrated $lock_band $half_supply] [dict get $currents $fallback_tail $lock_band $half_supply]]
    write_trace [file join $folder cold_start_$corner.txt] $run

    # FALLBACK COLD START
    # The mode bit set with enable, so that no calibration runs and FALLBACK_TAIL holds throughout.
    lassign [cold_start $folder $parameters $run_reltol fallback] fallback_run fallback_windows fallback_enable fallback_lock
    dict set cpu cold_start_fallback [dict get $fallback_run seconds]
    set fallback_lock_tail [vcd::number [dict get $fallback_run digital] {tail4 tail3 tail2 tail1 tail0} $fallback_lock]
    if {$fallback_lock_tail != $fallback_tail} {
        return -code error "the model locked in fallback mode at tail code $fallback_lock_tail, not FALLBACK_TAIL $fallback_tail"
    }

    # FIGURES
    set total [tcl::mathop::+ {*}[dict values $cpu]]
    puts [format "lock_time_us = %.3f" [expr {1e6 * ($lock - $enable)}]]
    puts [format "lock_time_fallback_us = %.3f" [expr {1e6 * ($fallback_lock - $fallback_enable)}]]
    puts "band = $lock_band"
    puts "tail_code = $lock_tail"
    puts [format "phase_max_rad = %.1f" [logic::largest [dict get $run analog v(phase)]]]
    puts [format "core_saving_pct = %.2f" $saving]
    puts [format "cpu_s = %.0f" $total]
    puts [format "lock_frequency_mhz = %.3f" $megahertz]
    puts [format "phase_error_ps = %.3f" [expr {1e12 * $phase_error}]]
    puts [format "edge_error_ps = %.3f" [expr {1e12 * $edge_error}]]
    puts "reltol = $run_reltol"
    puts "calibrated_code = $calibrated"
    puts [format "swing_target_mv = %.1f" [expr {1e3 * [dict get $swing swing_target]}]]
    puts [format "swing_error_mv = %.1f" [expr {1e3 * $swing_max}]]
    puts [format "curve_error_mhz = %.3f" [expr {1e-6 * [dict get $fit max_error]}]]
    if {$calibrated != $fallback_tail} {
        puts [format "fallback_curve_error_mhz = %.3f" [expr {1e-6 * [dict get $fallback_errors max_error]}]]
    }
    puts [format "model_error_mhz = %.3f" [expr {1e-6 * $model_error}]]
    puts "tuning_runs = [llength $requests]"
    puts [format "band7_code_shift_mhz = %.2f" [expr {1e-6 * ([logic::frequency $parameters 7 [expr {$vdd / 2.0}] $fallback_tail] \
        - [logic::frequency $parameters 7 [expr {$vdd / 2.0}] $calibrated])}]]
    puts [format "gate_offset_max_mv = %.1f" [expr {1e3 * [logic::largest $offsets]}]]
    puts [format "divider_delay_ns = %.4f" [expr {1e9 * $delay}]]
    puts [format "pump_current_ua = %.1f" [expr {1e6 * $pump_current}]]
    dict for {name seconds} $cpu {
        puts [format "cpu_%s_s = %.0f" $name $seconds]
    }
    if {1e6 * ($lock - $enable) > 1e6 * $lock_limit} {
        puts stderr [format "model: lock after %.2f us, above %.0f us" [expr {1e6 * ($lock - $enable)}] [expr {1e6 * $lock_limit}]]
    }

    set settled [logic::mean $t [dict get $run analog v(vctrl)] [expr {[lindex $t end] - 0.5e-6}] [lindex $t end]]
    jitter_budget $context $folder $parameters $lock_band $calibrated $settled
}

# JITTER

# Centre and span of a band's fitted curve at a tail code, as logic::frequency forms them.
proc coldstart::curve_terms {parameters band code} {
    set steps [expr {$code - [dict get $parameters tail_reference]}]
    set centre [expr {[dict get $parameters f_centre_$band] + $steps * [dict get $parameters f_centre_code_$band]}]
    set span [expr {[dict get $parameters f_span_$band] + $steps * [dict get $parameters f_span_code_$band]}]
    if {$span <= 0} {
        return -code error "coldstart::curve_terms: band $band has no span at code $code"
    }
    list $centre $span
}

# vctrl where a band's fitted curve at a tail code reaches frequency, and the gain there.
proc coldstart::curve_point {parameters band code frequency} {
    lassign [curve_terms $parameters $band $code] centre span
    set x [expr {($centre - $frequency) / $span}]
    if {abs($x) >= 1.0} {
        return -code error "coldstart::curve_point: band $band at code $code does not reach [format %.6g $frequency] Hz"
    }
    set vctrl [expr {[dict get $parameters v_centre] + [dict get $parameters v_shift]
        + [dict get $parameters v_width] * 0.5 * log((1.0 + $x) / (1.0 - $x))}]
    list $vctrl [curve_gain $parameters $band $code $vctrl]
}

# df/dvctrl in Hz/V, negative, as a higher vctrl lowers the frequency.
proc coldstart::curve_gain {parameters band code vctrl} {
    lassign [curve_terms $parameters $band $code] centre span
    set width [dict get $parameters v_width]
    set t [expr {tanh(($vctrl - [dict get $parameters v_shift] - [dict get $parameters v_centre]) / $width)}]
    expr {-$span / $width * (1.0 - $t * $t)}
}

# The "name = number" lines of a script's output, as a dict. Every name in required must be there.
proc coldstart::figure_lines {text required} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value] || [regexp -nocase {nan|inf|^[-+]?0x} $value]} {
            return -code error "coldstart::figure_lines: \"$line\" is not name = number"
        }
        if {[dict exists $result $name]} {
            return -code error "coldstart::figure_lines: $name is given twice"
        }
        dict set result $name $value
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            return -code error "coldstart::figure_lines: no $name"
        }
    }
    return $result
}

# Tail codes of the noise sweep: from three codes under the knee of the fitted swing curve to three
# over it. The knee is taken as the startup bench takes it, where the lines through the curve's
# values up to code 12 and from code 26 cross. The curve's own ceiling lies far above the swing
# with its soft knee (swing_knee near 1 at tt), so it can't stand for the knee.
proc coldstart::noise_codes {parameters} {
    foreach name {tail_start swing_offset swing_slope swing_ceiling swing_knee} {
        if {![dict exists $parameters $name] || ![string is double -strict [dict get $parameters $name]]} {
            return -code error "coldstart::noise_codes: no number $name"
        }
    }
    set swings [dict create]
    for {set code [dict get $parameters tail_start]} {$code <= 31} {incr code} {
        dict set swings $code [swing_model $parameters $code]
    }
    set knee [startup::knee $swings]
    set middle [expr {round($knee)}]
    if {$middle < 4 || $middle > 28} {
        return -code error "coldstart::noise_codes: the knee at code [format %.2f $knee] leaves no three codes on both sides"
    }
    list $knee [lmap step {-3 -2 -1 0 1 2 3} {expr {$middle + $step}}]
}

# How far the calibrated code's level in column lies above the lowest level of the sweep's
# results, in dB.
proc coldstart::calibrated_excess {results calibrated column} {
    set best ""
    set own ""
    foreach result $results {
        if {![dict exists $result code] || ![dict exists $result $column]
                || ![string is double -strict [dict get $result $column]]} {
            return -code error "coldstart::calibrated_excess: a result has no code or no number $column"
        }
        set level [dict get $result $column]
        if {$best eq "" || $level < $best} {
            set best $level
        }
        if {[dict get $result code] == $calibrated} {
            set own $level
        }
    }
    if {$own eq ""} {
        return -code error "coldstart::calibrated_excess: the sweep has no calibrated code $calibrated"
    }
    expr {$own - $best}
}

# Code of the least phase noise in {code pn_1mhz_dbc ...} pairs.
proc coldstart::quietest_code {pairs} {
    if {[catch {llength $pairs} count] || $count < 2 || $count % 2} {
        return -code error "coldstart::quietest_code: \"$pairs\" is not {code pn_1mhz_dbc ...} pairs"
    }
    set best ""
    foreach {code level} $pairs {
        if {![string is integer -strict $code] || ![string is double -strict $level]} {
            return -code error "coldstart::quietest_code: code \"$code\" with \"$level\""
        }
        if {$best eq "" || $level < $best_level} {
            set best $code
            set best_level $level
        }
    }
    return $best
}

# Random jitter of both modes: the oscillator's phase noise at its lock point, the loop side at
# the corner and model/jitter.py, which shapes every source by the loop and integrates it. The
# calibrated mode runs at the cold start's lock point, the fallback mode at FALLBACK_TAIL in the
# band that the search chooses at that code, where its own curve reaches 4.0 GHz.
proc coldstart::jitter_budget {context folder parameters lock_band calibrated settled} {
    variable root
    variable fallback_tail
    set budget [file join $folder jitter]
    file mkdir $budget
    set cpu [dict create oscillator 0.0 loop 0.0 sine 0.0 sweep 0.0]
    set edges [loopnoise::edges [file join $budget edges] $context]
    dict set cpu loop [dict get $edges cpu]

    set fallback_band [logic::search_band $parameters $fallback_tail]
    lassign [curve_point $parameters $fallback_band $fallback_tail $logic::target_frequency] fallback_vctrl fallback_gain
    set modes [list calibrated $lock_band $calibrated $settled [curve_gain $parameters $lock_band $calibrated $settled] \
        fallback $fallback_band $fallback_tail $fallback_vctrl $fallback_gain]
    set names {rj_ps pn_1mhz_dbc pn_10mhz_dbc rj_oscillator_ps rj_filter_ps rj_pump_ps rj_pfd_ps rj_divider_ps
        rj_buffer_ps bandwidth_mhz phase_margin_deg}
    foreach {mode band code vctrl gain} $modes {
        set oscillator [oscnoise::measure [file join $budget $mode oscillator] $band $code $vctrl]
        set loop [loopnoise::loop_side [file join $budget $mode loop] $context $vctrl [dict get $parameters varactor_load]]
        dict set cpu oscillator [expr {[dict get $cpu oscillator] + [dict get $oscillator cpu]}]
        dict set cpu loop [expr {[dict get $cpu loop] + [dict get $loop cpu]}]
        set table [file join $budget $mode loop_noise.txt]
        set values [file join $budget $mode loop_parameters.txt]
        loopnoise::write $table $values $loop $edges
        set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
        set command [list $python [file join $root model jitter.py] --oscillator [dict get $oscillator table] \
            --loop $table --parameters $values --kvco [expr {abs($gain)}] --amplitude [dict get $oscillator swing_v] \
            --output [file join $folder phase_noise_$mode.txt]]
        if {[catch {exec {*}$command 2>@1} output]} {
            return -code error "model/jitter.py failed in $mode mode: $output"
        }
        set figures($mode) [figure_lines $output $names]
        set point($mode) [list $band $code $vctrl $gain $oscillator]
    }

    # SINE INTO THE TAIL NODE
    # At the calibrated point, against the pushing that its budget used.
    lassign $point(calibrated) band code vctrl gain oscillator
    set sine [oscnoise::sine_check [file join $budget calibrated sine] $band $code $vctrl \
        [dict get $oscillator pushing_hz_per_a]]
    dict set cpu sine [dict get $sine cpu]

    # CODE SWEEP
    # Seven codes around the knee in the lock band at the settled vctrl, where the calibrated
    # mode's own run stands for its code.
    set sweep ""
    if {[dict get $context corner] eq "tt"} {
        lassign [noise_codes $parameters] knee codes
        set results [oscnoise::code_sweep [file join $budget sweep] $lock_band $codes $settled \
            [dict create $calibrated $oscillator]]
        foreach code $codes result $results {
            if {$code != $calibrated} {
                dict set cpu sweep [expr {[dict get $cpu sweep] + [dict get $result cpu]}]
            }
        }
        if {$calibrated ni $codes} {
            lappend results $oscillator
        }
        oscnoise::write_sweep [file join $folder phase_noise_code.txt] $results \
            "Free-running phase noise by tail code, band $lock_band at [format %.4f $settled] V, tt, model bench (estimate)"
        set pairs [concat {*}[lmap result $results {list [dict get $result code] [dict get $result pn_1mhz_dbc]}]]
        set sweep [quietest_code $pairs]
        if {$sweep == [lindex $codes 0] || $sweep == [lindex $codes end]} {
            puts stderr "model: the least phase noise of the code sweep lies at its end, code $sweep"
        }
        set excess_10mhz [calibrated_excess $results $calibrated pn_10mhz_dbc]
        set excess_1mhz [calibrated_excess $results $calibrated pn_1mhz_dbc]
    }

    # FIGURES
    # Every figure here is an estimate from .noise and the oscillator's sensitivity, since the
    # devices are silent in a transient.
    foreach {mode prefix} {calibrated "" fallback fallback_} {
        lassign $point($mode) band code vctrl gain oscillator
        puts [format "rj_%sps = %.4f" $prefix [dict get $figures($mode) rj_ps]]
        foreach offset {1mhz 10mhz} {
            puts [format "pn_%s%s_dbc = %.2f" $prefix $offset [dict get $figures($mode) pn_${offset}_dbc]]
        }
        foreach source {oscillator filter pump pfd divider buffer} {
            puts [format "rj_%s%s_ps = %.4f" $prefix $source [dict get $figures($mode) rj_${source}_ps]]
        }
        puts [format "osc_%spn_1mhz_dbc = %.2f" $prefix [dict get $oscillator pn_1mhz_dbc]]
        puts [format "osc_%spn_10mhz_dbc = %.2f" $prefix [dict get $oscillator pn_10mhz_dbc]]
        foreach source {tail bias nmos_pair pmos_pair coil} {
            foreach offset {1mhz 10mhz} {
                set name pn_${offset}_${source}_dbc
                if {[dict exists $oscillator $name]} {
                    puts [format "osc_%s%s = %.2f" $prefix $name [dict get $oscillator $name]]
                }
            }
        }
        puts [format "pushing_%smhz_per_ma = %.3f" $prefix [dict get $oscillator pushing_mhz_per_ma]]
        puts [format "isf_pushing_%smhz_per_ma = %.3f" $prefix [dict get $oscillator isf_pushing_mhz_per_ma]]
        puts [format "jitter_%sband = %d" $prefix $band]
        puts [format "jitter_%stail_code = %d" $prefix $code]
        puts [format "jitter_%svctrl_v = %.4f" $prefix $vctrl]
        puts [format "jitter_%skvco_mhz_per_v = %.2f" $prefix [expr {abs($gain) / 1e6}]]
        puts [format "jitter_%sbandwidth_mhz = %.3f" $prefix [dict get $figures($mode) bandwidth_mhz]]
        puts [format "jitter_%sphase_margin_deg = %.2f" $prefix [dict get $figures($mode) phase_margin_deg]]
    }
    foreach name {sine_error_db sine_pushing_mhz_per_ma sine_lag_deg sine_deviation_khz} {
        puts "$name = [dict get $sine $name]"
    }
    if {$sweep ne ""} {
        puts [format "pn_knee_code = %.2f" $knee]
        puts "pn_code_min = $sweep"
        puts "pn_code_offset = [expr {$calibrated - $sweep}]"
        puts [format "pn_calibrated_excess_10mhz = %.2f" $excess_10mhz]
        puts [format "pn_calibrated_excess_1mhz = %.2f" $excess_1mhz]
    }
    puts [format "cpu_jitter_s = %.0f" [tcl::mathop::+ {*}[dict values $cpu]]]
    dict for {part seconds} $cpu {
        puts [format "cpu_jitter_%s_s = %.0f" $part $seconds]
    }
}

# Band, tail code, vctrl, locked and frequency of a cold start, one line a sample.
proc coldstart::write_trace {path run} {
    set waves [dict get $run analog]
    set data [dict get $run digital]
    set channel [open $path w]
    puts $channel "time_us band_code tail_code vctrl_v locked frequency_mhz"
    foreach t [dict get $waves time] vctrl [dict get $waves v(vctrl)] frequency [dict get $waves v(frequency)] {
        puts $channel [format "%.4f %s %s %.5f %s %.4f" [expr {1e6 * $t}] \
            [vcd::number $data {band3 band2 band1 band0} $t] [vcd::number $data {tail4 tail3 tail2 tail1 tail0} $t] \
            $vctrl [vcd::value $data locked $t] [expr {1e3 * $frequency}]]
    }
    close $channel
}

# A cold start from reset to locked, as {run windows enable lock}, in the normal mode or with the
# mode bit (CTRL bit 1) set for fallback mode.
proc coldstart::cold_start {folder parameters run_reltol {mode normal}} {
    variable stop
    variable edge_cycles
    set windows [edge_windows $stop $edge_cycles]
    switch -- $mode {
        normal { set control 1; set name cold_start }
        fallback { set control 3; set name cold_start_fallback }
        default { return -code error "coldstart::cold_start: unknown mode \"$mode\"" }
    }
    set steps [list {read 1 0 3} [list write 0 $control] {locked} {read 3 0 3}]
    set run [run_case [file join $folder $name] $parameters $steps $stop -reltol $run_reltol -edges $windows]
    set enable [enable_time $run]
    if {$enable eq ""} {
        return -code error "the enable write was never taken"
    }
    set lock [lock_after $run $enable]
    if {$lock eq ""} {
        return -code error "locked never rose"
    }
    list $run $windows $enable $lock
}

# The cold start alone, on the parameters that an earlier run of the bench wrote, at another
# reltol. The calibrated code is the parameters' tail_reference.
proc coldstart::repeat {folder path run_reltol} {
    set parameters [logic::parameters $path]
    lassign [cold_start $folder $parameters $run_reltol] run windows enable lock
    set data [dict get $run digital]
    set lock_tail [vcd::number $data {tail4 tail3 tail2 tail1 tail0} $lock]
    if {$lock_tail != [dict get $parameters tail_reference]} {
        return -code error "the model locked at tail code $lock_tail, the parameters were fitted at [dict get $parameters tail_reference]"
    }
    puts [format "lock_time_us = %.3f" [expr {1e6 * ($lock - $enable)}]]
    puts "band = [vcd::number $data {band3 band2 band1 band0} $lock]"
    puts "tail_code = $lock_tail"
    puts [format "phase_max_rad = %.1f" [logic::largest [dict get $run analog v(phase)]]]
    puts [format "phase_error_ps = %.3f" [expr {1e12 * [model_phase_error [dict get $run analog] $parameters $windows]}]]
    puts [format "edge_error_ps = %.3f" [expr {1e12 * [phase_error [dict get $run log] $windows]}]]
    puts [format "cpu_s = %.0f" [dict get $run seconds]]
    puts "reltol = $run_reltol"
}
