source [file join [file dirname [file normalize [info script]]] .. measure wave.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure div_post.tcl]

namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable step 5e-12             ;# largest time step on the tank, 50 a cycle at 4 GHz
    variable code_edge 100e-12      ;# a kit buffer's edge on a code line's load
    variable line_resistance 1e3    ;# output resistance of the kit buffer that a code line stands for
    variable vctrl_edge 50e-12
    variable logic_cycle 16e-9
    variable clock_lead 2e-9        ;# pd_clk rises this long before its segment ends
    variable decision_wait 5e-9     ;# pd_clk's rise to the reading of pd_out
    variable least_points 5
    variable charge_window 2e-9     ;# 16 ripple cycles at 4 GHz
    variable tuning_stop 24e-9      ;# default length of a tuning run
    variable tuning_window 4e-9     ;# late window of each tuning run
    variable least_swing 0.1        ;# V, half the peak-to-peak tank swing
    variable swing_drift 0.01       ;# share of the swing, window's first half to its second
    variable pump_rail_share 0.831  ;# the clamp's top rail over VDD, 0.826 to 0.834 over the corners (pump bench, top_rail_v)
}

# Top rail of the behavioural pump, where the transistor pump's clamp holds cp.
proc fit::pump_high {vdd} {
    variable pump_rail_share
    format %.4f [expr {$pump_rail_share * $vdd}]
}

# ENVIRONMENT

proc fit::context {} {
    variable root
    set names {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR corner SIGNOFF_CORNER
        vdd SIGNOFF_VDD temp SIGNOFF_TEMP}
    set result [dict create]
    foreach {key name} $names {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            return -code error "fit::context: $name is not set; run the bench through signoff"
        }
        dict set result $key $::env($name)
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $result $key]]} {
            return -code error "fit::context: $key \"[dict get $result $key]\" is not a number"
        }
    }
    foreach key {header netlist} {
        if {![file isfile [dict get $result $key]]} {
            return -code error "fit::context: no $key file [dict get $result $key]"
        }
    }
    if {[info exists ::env(SIGNOFF_PROCESS)]} {
        dict set result process $::env(SIGNOFF_PROCESS)
    }
    dict set result root $root
    return $result
}

# RUNS

# Returns the CPU seconds of the run, read from the shell's times after ngspice has exited.
proc fit::run_deck {folder name} {
    set deck [file join $folder $name.sp]
    if {![file isfile $deck]} {
        return -code error "fit::run_deck: no deck $deck"
    }
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $init

    set log [file join $folder $name.log]
    set command "cd '[file normalize $folder]' && ngspice -b '$name.sp' > '$name.log' 2>&1; status=\$?; times; exit \$status"
    if {[catch {exec sh -c $command} output options]} {
        set output [dict get $options -errorinfo]
        return -code error "fit::run_deck: ngspice failed on $name; see $log"
    }
    set lines [split [string trim $output] \n]
    if {![regexp {^\s*(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s} [lindex $lines end] -> user_minutes user system_minutes system]} {
        return -code error "fit::run_deck: no CPU time from the shell for $name"
    }
    set cpu [expr {60 * $user_minutes + $user + 60 * $system_minutes + $system}]

    set text [read [set channel [open $log]]][close $channel]
    check_log $text $log
    return $cpu
}

# ngspice can end a batch run with exit status 0 after a failed analysis, so the log is read too.
proc fit::check_log {text log} {
    foreach pattern {
        {(?:^|\n)[^\n]*\merror\M[^\n]*}
        {(?:^|\n)[^\n]*\maborted\M[^\n]*}
        {(?:^|\n)[^\n]*timestep too small[^\n]*}
        {(?:^|\n)[^\n]*singular matrix[^\n]*}
        {(?:^|\n)[^\n]*no such vector[^\n]*}
    } {
        if {[regexp -nocase $pattern $text match]} {
            return -code error "fit::run_deck: ngspice reported \"[string trim $match]\" in $log"
        }
    }
}

# signoff's netlist holds the kit cells that the blocks use, and the bench's own are copied here.
proc fit::kit_cells {folder names} {
    if {![info exists ::env(PDK_ROOT)]} {
        return -code error "fit::kit_cells: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [read [set channel [open $library]]][close $channel]
    set path [file join $folder bench_cells.spice]
    set out [open $path w]
    foreach name $names {
        set start [string first "\n.subckt $name " $text]
        set stop [string first "\n.ends" $text $start]
        if {$start < 0 || $stop < 0} {
            close $out
            return -code error "fit::kit_cells: $name is not in $library"
        }
        puts $out [string range $text [expr {$start + 1}] [expr {$stop + 5}]]
    }
    close $out
    return $path
}

# TUNING CURVE

# Least squares of f = f_centre - f_span * tanh((v - v_centre) / v_width) by Levenberg-Marquardt,
# from several starts, the best kept. Frequencies are scaled to their spread inside.
proc fit::curve {points} {
    variable least_points

    if {[catch {llength $points} count]} {
        return -code error "fit::curve: points are not a list"
    }
    set voltages {}
    set frequencies {}
    foreach point $points {
        if {[catch {llength $point} size] || $size != 2} {
            return -code error "fit::curve: point \"$point\" is not a {vctrl frequency} pair"
        }
        lassign $point v f
        foreach value [list $v $f] {
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
                return -code error "fit::curve: point \"$point\" holds \"$value\", which is not a number"
            }
        }
        lappend voltages [expr {double($v)}]
        lappend frequencies [expr {double($f)}]
    }
    set distinct [llength [lsort -unique -real $voltages]]
    if {$distinct < $least_points} {
        return -code error "fit::curve: $distinct distinct vctrl points, at least $least_points are needed"
    }

    # SCALING
    set n [llength $voltages]
    set mean [expr {[tcl::mathop::+ {*}$frequencies] / $n}]
    set scale 0.0
    foreach f $frequencies {
        set scale [expr {max($scale, abs($f - $mean))}]
    }
    if {$scale == 0.0} {
        return -code error "fit::curve: every point has the same frequency, so the curve has no shape"
    }
    set scaled [lmap f $frequencies {expr {($f - $mean) / $scale}}]
    set low [tcl::mathfunc::min {*}$voltages]
    set high [tcl::mathfunc::max {*}$voltages]
    set range [expr {$high - $low}]

    # STARTS
    # The slope of a straight line through the points sets the span for each trial width.
    set vmean [expr {[tcl::mathop::+ {*}$voltages] / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach v $voltages g $scaled {
        set sxy [expr {$sxy + ($v - $vmean) * $g}]
        set sxx [expr {$sxx + ($v - $vmean) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set best {}
    foreach centre_share {0.5 0.25 0.75} {
        foreach width_share {0.25 0.5 1.0 2.0} {
            set centre [expr {$low + $centre_share * $range}]
            set width [expr {$width_share * $range}]
            set start [list 0.0 [expr {-$slope * $width}] $centre $width]
            set result [Marquardt $voltages $scaled $start]
            if {$best eq "" || [lindex $result 1] < [lindex $best 1]} {
                set best $result
            }
        }
    }
    lassign [lindex $best 0] centre_scaled span_scaled v_centre v_width

    # A negative width is the same curve with the span's sign turned.
    if {$v_width < 0} {
        set v_width [expr {-$v_width}]
        set span_scaled [expr {-$span_scaled}]
    }
    set f_centre [expr {$mean + $scale * $centre_scaled}]
    set f_span [expr {$scale * $span_scaled}]
    foreach value [list $f_centre $f_span $v_centre $v_width] {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            return -code error "fit::curve: the fit did not converge"
        }
    }

    # RESIDUALS
    set squares 0.0
    set largest 0.0
    foreach v $voltages f $frequencies {
        set error [expr {$f - ($f_centre - $f_span * tanh(($v - $v_centre) / $v_width))}]
        set squares [expr {$squares + $error ** 2}]
        set largest [expr {max($largest, abs($error))}]
    }
    dict create f_centre $f_centre f_span $f_span v_centre $v_centre v_width $v_width \
        rms [expr {sqrt($squares / $n)}] max_error $largest v_low $low v_high $high
}

# vctrl where a fitted curve crosses frequency. A curve from fit::curve carries the range of its
# points, and a crossing outside it is refused rather than read from the extrapolated tanh.
proc fit::vctrl_at {curve frequency} {
    foreach key {f_centre f_span v_centre v_width} {
        if {[catch {dict get $curve $key} value] || ![string is double -strict $value]} {
            return -code error "fit::vctrl_at: the curve has no number $key"
        }
        set $key $value
    }
    if {![string is double -strict $frequency]} {
        return -code error "fit::vctrl_at: frequency \"$frequency\" is not a number"
    }
    if {$f_span == 0.0 || $v_width <= 0.0} {
        return -code error "fit::vctrl_at: the curve is flat or has no width"
    }
    set x [expr {($f_centre - $frequency) / $f_span}]
    if {abs($x) >= 1.0} {
        return -code error "fit::vctrl_at: the curve does not reach [format %.6g $frequency] Hz"
    }
    set vctrl [expr {$v_centre + $v_width * 0.5 * log((1.0 + $x) / (1.0 - $x))}]
    if {[dict exists $curve v_low] && [dict exists $curve v_high]} {
        set low [dict get $curve v_low]
        set high [dict get $curve v_high]
        if {$vctrl < $low || $vctrl > $high} {
            return -code error "fit::vctrl_at: the curve crosses [format %.6g $frequency] Hz at [format %.4g $vctrl] V, outside its points \[[format %.4g $low], [format %.4g $high]\] V"
        }
    }
    return $vctrl
}

# Slope df/dv in Hz/V of a fitted curve where it crosses frequency.
proc fit::gain_at {curve frequency} {
    if {[catch {vctrl_at $curve $frequency} vctrl]} {
        return -code error [string map {fit::vctrl_at: fit::gain_at:} $vctrl]
    }
    set t [expr {tanh(($vctrl - [dict get $curve v_centre]) / [dict get $curve v_width])}]
    expr {-[dict get $curve f_span] / [dict get $curve v_width] * (1.0 - $t * $t)}
}

# Residuals and Jacobian of the scaled tanh curve at parameters {centre span v_centre width}.
proc fit::Residuals {voltages values parameters} {
    lassign $parameters centre span v_centre width
    set residuals {}
    set rows {}
    foreach v $voltages g $values {
        set u [expr {($v - $v_centre) / $width}]
        set t [expr {tanh($u)}]
        set s [expr {1.0 - $t * $t}]
        lappend residuals [expr {$g - ($centre - $span * $t)}]
        lappend rows [list 1.0 [expr {-$t}] [expr {$span * $s / $width}] [expr {$span * $s * $u / $width}]]
    }
    list $residuals $rows
}

proc fit::SumSquares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Gaussian elimination with partial pivoting; returns "" for a singular system.
proc fit::Solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            return ""
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0.0} continue
            set line [lindex $matrix $row]
            set top [lindex $matrix $column]
            lset matrix $row [lmap a $line b $top {expr {$a - $factor * $b}}]
        }
    }
    set solution [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# A fixed count of iterations, ended early once a step no longer lowers the sum of squares by a
# part in 1e12. Returns {parameters sum_of_squares}.
proc fit::Marquardt {voltages values parameters} {
    set damping 1e-3
    lassign [Residuals $voltages $values $parameters] residuals rows
    set sum [SumSquares $residuals]
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        # normal equations
        set normal {}
        set gradient {}
        for {set i 0} {$i < 4} {incr i} {
            set line {}
            for {set j 0} {$j < 4} {incr j} {
                set total 0.0
                foreach row $rows {
                    set total [expr {$total + [lindex $row $i] * [lindex $row $j]}]
                }
                lappend line $total
            }
            lappend normal $line
            set total 0.0
            foreach row $rows residual $residuals {
                set total [expr {$total + [lindex $row $i] * $residual}]
            }
            lappend gradient $total
        }

        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < 4} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal + $damping * ($diagonal + 1e-12)}]
            }
            set delta [Solve $damped $gradient]
            if {$delta ne ""} {
                set trial [lmap p $parameters d $delta {expr {$p + $d}}]
                if {[lindex $trial 3] != 0.0} {
                    lassign [Residuals $voltages $values $trial] trial_residuals trial_rows
                    set trial_sum [SumSquares $trial_residuals]
                    if {$trial_sum <= $sum} {
                        set gain [expr {$sum - $trial_sum}]
                        set parameters $trial
                        set residuals $trial_residuals
                        set rows $trial_rows
                        set sum $trial_sum
                        set damping [expr {max($damping / 10.0, 1e-12)}]
                        set improved 1
                        break
                    }
                }
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved || $gain <= 1e-12 * $sum + 1e-30} break
    }
    list $parameters $sum
}

# DECK PARTS

proc fit::bits {value count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {($value >> $i) & 1}]
    }
    return $result
}

# A static line from its source through a kit buffer's output resistance. Nine kit buffers holding
# the code lines took about 40 % of a tuning run's CPU time, and the line needs only a real source impedance.
proc fit::driven_line {out name level} {
    variable line_resistance
    puts $out "v_$name ${name}_drive 0 $level"
    puts $out "r_$name ${name}_drive $name [format %g $line_resistance]"
}

# The oscillator level of circuits/vco.spice, with a 0 V source between the supply and the core
# so that the core's current (the tail current) can be read.
proc fit::sensed_vco {} {
    variable root
    set path [file join $root circuits vco.spice]
    set text [read [set channel [open $path]]][close $channel]
    set lines {}
    set found 0
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "vco"} {
            set line [regsub {^\.subckt\s+vco\s} $line ".subckt vco_sensed "]
        } elseif {[lindex $words 0] eq "xcore"} {
            if {[llength $words] != 7 || [lindex $words 4] ne "vdd"} {
                return -code error "fit::sensed_vco: $path has an xcore line of an unknown form: $line"
            }
            lappend lines "vcore vdd core_vdd 0"
            set line [join [lreplace $words 4 4 core_vdd]]
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        return -code error "fit::sensed_vco: $path has no xcore line"
    }
    join $lines \n
}

# Writes a PWL source, four points a line.
proc fit::pwl {name plus minus points} {
    set text "$name $plus $minus pwl("
    set count 0
    foreach {time value} $points {
        if {$count > 0 && $count % 4 == 0} {
            append text "\n+"
        }
        append text [format " %.6g %.6g" $time $value]
        incr count
    }
    append text ")"
}

# The supplies, reference and bias of the oscillator decks.
proc fit::supplies {out vdd} {
    puts $out "\n* SUPPLIES AND REFERENCE"
    puts $out "* The logic's cells have their own supply, so vdd carries the analog part alone."
    puts $out "vdd vdd 0 $vdd"
    puts $out "vdd_logic vdd_logic 0 $vdd"
    puts $out "iref vdd iref 20u"
    puts $out "xbias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd 0 bias"
    puts $out "xc2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   \$ diode of cml2cmos, which is not in this bench"
}

proc fit::start_kick {out} {
    puts $out "\n* KICKS"
    puts $out "* A noiseless transient does not leave the balanced point, so a 0.4 pC pulse across the tank"
    puts $out "* starts the oscillator, as in the osc bench."
    puts $out "ikick p n pulse(0 2m 0.1n 0.05n 0.05n 0.2n 1)"
}

proc fit::tank_loads {out} {
    puts $out "\n* TANK LOADS"
    puts $out "xdiv p n div_p div_n ib_div1 vdd 0 cml_div2_4g"
    puts $out "xdiv2 div_p div_n div2_p div2_n ib_div2 vdd 0 cml_div2_2g"
    puts $out "cdiv2p div2_p 0 10f       \$ input of cml2cmos, which is not in this bench"
    puts $out "cdiv2n div2_n 0 10f"
    puts $out "xbuf p n out_p out_n ib_buf vdd 0 outbuf"
    puts $out "coutp out_p 0 100f"
    puts $out "coutn out_n 0 100f"
}

# The peak detector with the logic's input on its output. A clocked pd_clk comes from its kit
# buffer, whose edges set the decision. With pd_clk held low, pd_clk is a static line and pd_out
# stays put, so the synchroniser's inverter is its input capacitance alone.
proc fit::detector {out {clocked 1}} {
    variable line_resistance
    if {$clocked} {
        puts $out "x_clk clk_drive 0 0 vdd_logic vdd_logic pd_clk sky130_fd_sc_hd__buf_2"
    } else {
        puts $out "r_clk clk_drive pd_clk [format %g $line_resistance]"
    }
    puts $out "xpeak p n pd_clk pd_out ib_peak vdd 0 peak"
    if {$clocked} {
        puts $out "x_sync pd_out 0 0 vdd_logic vdd_logic sync sky130_fd_sc_hd__inv_1    \$ input of the logic's synchroniser"
    } else {
        puts $out "csync pd_out 0 2.3f          \$ input of the logic's synchroniser, inv_1 in the kit's typical liberty"
    }
    puts $out "cpd pd_out 0 5f           \$ 50 um to the logic"
}

# Times of the segments, checked: {band tail vctrl duration} each.
proc fit::Segments {segments vdd decision} {
    variable logic_cycle
    variable clock_lead
    if {[catch {llength $segments} count] || $count == 0} {
        return -code error "fit::oscillator: no segments"
    }
    set table {}
    set start 0.0
    foreach segment $segments {
        if {[catch {llength $segment} size] || $size != 4} {
            return -code error "fit::oscillator: segment \"$segment\" is not {band tail vctrl duration}"
        }
        lassign $segment band tail vctrl duration
        if {![string is integer -strict $band] || $band < 0 || $band > 15} {
            return -code error "fit::oscillator: band code \"$band\" is not 0 to 15"
        }
        if {![string is integer -strict $tail] || $tail < 0 || $tail > 31} {
            return -code error "fit::oscillator: tail code \"$tail\" is not 0 to 31"
        }
        if {![string is double -strict $vctrl] || $vctrl < 0 || $vctrl > $vdd} {
            return -code error "fit::oscillator: vctrl \"$vctrl\" is not 0 to $vdd V"
        }
        set shortest [expr {$decision ? $logic_cycle + 2 * $clock_lead : 1e-9}]
        if {![string is double -strict $duration] || $duration < $shortest || $duration > 1e-5} {
            return -code error "fit::oscillator: duration \"$duration\" is not [format %g $shortest] to 1e-5 s"
        }
        set stop [expr {$start + $duration}]
        lappend table [dict create band [expr {int($band)}] tail [expr {int($tail)}] vctrl [expr {double($vctrl)}] \
            start $start stop $stop]
        set start $stop
    }
    return $table
}

# OSCILLATOR

# Transient, saved vectors and the start of the control block, common to the oscillator decks.
proc fit::run_lines {out saved step stop} {
    puts $out "\n* RUN"
    puts $out ".options method=trap klu"
    puts $out ".save $saved"
    puts $out [format ".tran %g %.6g 0 %g" $step $stop $step]
    puts $out ".control"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "set numdgt=9"
    puts $out "run"
}

proc fit::oscillator {folder segments args} {
    variable root
    variable step
    variable code_edge
    variable vctrl_edge
    variable logic_cycle
    variable clock_lead
    variable decision_wait
    variable line_resistance

    if {[llength $args] % 2} {
        return -code error "fit::oscillator: option without a value"
    }
    set options [dict create -kick 0 -decision 1]
    foreach {key value} $args {
        if {![dict exists $options $key] || ![string is boolean -strict $value]} {
            return -code error "fit::oscillator: unknown option \"$key $value\" (use -kick 0|1, -decision 0|1)"
        }
        dict set options $key [string is true $value]
    }
    set context [context]
    set vdd [dict get $context vdd]
    set decision [dict get $options -decision]
    set table [Segments $segments $vdd $decision]
    set end [dict get [lindex $table end] stop]
    # The latch holds pd_out between pulses, so it is read 5 ns after pd_clk rises rather than at
    # the logic's reading three cycles later. It settled 1.4 ns after the rise at typical.
    set stop [expr {$decision ? $end - $clock_lead + $decision_wait + 0.5e-9 : $end}]

    file mkdir $folder
    kit_cells $folder {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_1}

    set out [open [file join $folder oscillator.sp] w]
    puts $out "fit oscillator testbench"
    puts $out ".include [dict get $context header]"
    puts $out ".include [dict get $context netlist]"
    puts $out ".include [file join [file normalize $folder] bench_cells.spice]"
    puts $out [sensed_vco]

    supplies $out $vdd

    puts $out "\n* CODE LINES"
    set lines {}
    foreach segment $table {
        set start [dict get $segment start]
        foreach bit [bits [dict get $segment band] 4] index {0 1 2 3} { dict lappend lines b$index $start $bit }
        foreach bit [bits [dict get $segment tail] 5] index {0 1 2 3 4} { dict lappend lines t$index $start $bit }
    }
    dict for {line changes} $lines {
        set points {}
        set level [lindex $changes 1]
        lappend points 0 [expr {$level * $vdd}]
        foreach {time bit} [lrange $changes 2 end] {
            if {$bit == $level} continue
            lappend points $time [expr {$level * $vdd}] [expr {$time + $code_edge}] [expr {$bit * $vdd}]
            set level $bit
        }
        puts $out [pwl v_$line ${line}_drive 0 $points]
        puts $out "r_$line ${line}_drive $line [format %g $line_resistance]"
    }

    puts $out "\n* CONTROL VOLTAGE"
    puts $out "* vctrl is driven straight, without the filter, so the sense source reads the varactors' charge alone."
    set points [list 0 [dict get [lindex $table 0] vctrl]]
    set level [dict get [lindex $table 0] vctrl]
    foreach segment [lrange $table 1 end] {
        set next [dict get $segment vctrl]
        if {$next == $level} continue
        set time [dict get $segment start]
        lappend points $time $level [expr {$time + $vctrl_edge}] $next
        set level $next
    }
    puts $out [pwl v_vctrl vctrl_drive 0 $points]
    puts $out "v_sense vctrl_drive vctrl 0"

    puts $out "\n* OSCILLATOR"
    puts $out "* vc_hold is asserted, as in calibration, so the tail's gate-line filter is bypassed when a"
    puts $out "* segment steps the code."
    puts $out "xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail vdd vdd 0 vco_sensed"

    start_kick $out
    if {[dict get $options -kick]} {
        puts $out "* Nor does it restart one that a low tail code stopped, so every segment starts with 5 fC,"
        puts $out "* too little to move a running tank."
        set index 0
        foreach segment [lrange $table 1 end] {
            incr index
            puts $out [format "ikick%d n p pulse(0 0.1m %.6g 10p 10p 40p 1)" $index [expr {[dict get $segment start] + 0.5e-9}]]
        }
    }

    tank_loads $out

    puts $out "\n* DETECTOR"
    set points {0 0}
    if {$decision} {
        puts $out "* pd_clk rises [format %g [expr {$clock_lead * 1e9}]] ns before each segment ends and stays high for one logic cycle."
        foreach segment $table {
            set rise [expr {[dict get $segment stop] - $clock_lead}]
            set fall [expr {$rise + $logic_cycle - 0.1e-9}]
            lappend points $rise 0 [expr {$rise + 0.1e-9}] $vdd $fall $vdd [expr {$fall + 0.1e-9}] 0
        }
    }
    puts $out [pwl v_clk clk_drive 0 $points]
    detector $out $decision

    run_lines $out {v(p) v(n) v(vctrl) v(xvco.xbank.gp) v(xvco.xbank.gn) v(xvco.xbank.vg) i(v_sense) i(vdd) i(v.xvco.vcore) v(pd_out)} $step $stop
    puts $out "let vd = v(p) - v(n)"
    puts $out "let gate_offset = (v(xvco.xbank.gp) + v(xvco.xbank.gn)) / 2 - v(xvco.xbank.vg)"
    puts $out "let charge_current = i(v_sense)"
    puts $out "let supply_current = -i(vdd)"
    puts $out "let core_current = i(v.xvco.vcore)"
    puts $out "wrdata oscillator.txt vd v(vctrl) gate_offset charge_current supply_current core_current v(pd_out)"
    puts $out ".endc"
    puts $out ".end"
    close $out

    file delete -force [file join $folder oscillator.txt] [file join $folder oscillator_cycles.txt]
    set cpu [run_deck $folder oscillator]
    set data [wave::read [file join $folder oscillator.txt]]
    set results [measure_segments $data $table $vdd $decision]

    # SEGMENTS AND CYCLES for fit::frequency_trace
    set rises [wave::crossings [dict get $data time] [dict get $data vd] 0.0 rise]
    set channel [open [file join $folder oscillator_cycles.txt] w]
    puts $channel "# start stop of each segment, then the tank's rising crossings"
    puts $channel [join [lmap segment $table {list [dict get $segment start] [dict get $segment stop]}]]
    puts $channel $rises
    close $channel

    variable last_cpu $cpu
    variable last_stop $stop
    return $results
}

# Figures of each segment from the oscillator run's columns.
proc fit::measure_segments {data table vdd decision} {
    variable clock_lead
    variable decision_wait
    foreach column {vd v(vctrl) gate_offset charge_current supply_current core_current v(pd_out)} {
        if {![dict exists $data $column]} {
            return -code error "fit::oscillator: the run has no column $column"
        }
    }
    set t [dict get $data time]
    set charges [segment_charges $t [dict get $data charge_current] $table]
    set results {}
    set index 0
    foreach segment $table charge $charges {
        set start [dict get $segment start]
        set stop [dict get $segment stop]
        set half [expr {($start + $stop) / 2.0}]
        set first [expr {max(0, [lsearch -sorted -real -bisect $t $start] - 1)}]
        set last [expr {min([llength $t] - 1, [lsearch -sorted -real -bisect $t $stop] + 1)}]
        set times [lrange $t $first $last]
        set values {}
        foreach column {vd v(vctrl) gate_offset charge_current supply_current core_current} {
            dict set values $column [lrange [dict get $data $column] $first $last]
        }
        if {[catch {wave::frequency $times [dict get $values vd] 0.0 $half $stop} frequency]} {
            return -code error "fit::oscillator: segment $index (band [dict get $segment band], tail [dict get $segment tail]) does not oscillate in its second half: $frequency"
        }
        set vctrl [expr {[wave::mean $times [dict get $values v(vctrl)] $half $stop] - [wave::mean $times [dict get $values gate_offset] $half $stop]}]
        set result [dict create \
            frequency $frequency \
            vctrl $vctrl \
            swing [wave::amplitude $times [dict get $values vd] $half $stop] \
            core_current [wave::mean $times [dict get $values core_current] $half $stop] \
            supply_current [wave::mean $times [dict get $values supply_current] $half $stop] \
            charge $charge]
        if {$decision} {
            set read [expr {$stop - $clock_lead + $decision_wait}]
            set level [wave::value $t [dict get $data v(pd_out)] $read]
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                return -code error "fit::oscillator: pd_out is at [format %.3f $level] V, between the rails, when segment $index's decision is read"
            }
            dict set result decision [expr {$level >= 0.5 * $vdd ? 1 : 0}]
        }
        lappend results $result
        incr index
    }
    return $results
}

# Charge through the vctrl source in each segment. The varactors draw a ripple of about 1 mA at
# twice the tank frequency, whose charge over part of a cycle is as large as that of a 20 mV step,
# so the running charge is averaged over a window that ends at each segment's stop. A segment's
# charge then runs from half a window before its start (from the run's start for the first) to
# half a window before its stop.
proc fit::segment_charges {t current table} {
    variable charge_window
    if {[llength $t] != [llength $current] || [llength $t] < 2} {
        return -code error "fit::segment_charges: [llength $t] times but [llength $current] currents"
    }
    if {[llength $table] && [dict get [lindex $table 0] start] != [lindex $t 0]} {
        return -code error "fit::segment_charges: the first segment does not start with the run"
    }
    set running {0.0}
    set total 0.0
    foreach t0 [lrange $t 0 end-1] t1 [lrange $t 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
        set total [expr {$total + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        lappend running $total
    }
    set before 0.0
    set charges {}
    foreach segment $table {
        set stop [dict get $segment stop]
        set window [expr {min($charge_window, $stop - [dict get $segment start])}]
        set after [wave::mean $t $running [expr {$stop - $window}] $stop]
        lappend charges [expr {$after - $before}]
        set before $after
    }
    return $charges
}

# Cycle by cycle {time frequency} in one segment of the last oscillator run in folder. Each
# cycle runs from one rising crossing of the tank to the next, and its time is its middle,
# counted from the segment's start.
proc fit::frequency_trace {folder index} {
    set path [file join $folder oscillator_cycles.txt]
    if {![file isfile $path]} {
        return -code error "fit::frequency_trace: no oscillator run in $folder"
    }
    set lines [split [string trim [read [set channel [open $path]]][close $channel]] \n]
    if {[llength $lines] != 3} {
        return -code error "fit::frequency_trace: $path is garbled"
    }
    lassign $lines comment bounds rises
    foreach value [concat $bounds $rises] {
        if {![string is double -strict $value]} {
            return -code error "fit::frequency_trace: $path holds \"$value\", which is not a number"
        }
    }
    if {[llength $bounds] % 2} {
        return -code error "fit::frequency_trace: $path is garbled"
    }
    set count [expr {[llength $bounds] / 2}]
    if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
        return -code error "fit::frequency_trace: segment \"$index\" is not 0 to [expr {$count - 1}]"
    }
    set start [lindex $bounds [expr {2 * $index}]]
    set stop [lindex $bounds [expr {2 * $index + 1}]]
    set inside [lmap time $rises {
        if {$time < $start || $time > $stop} continue
        set time
    }]
    if {[llength $inside] < 2} {
        return -code error "fit::frequency_trace: segment $index has [llength $inside] rising crossings, two are needed"
    }
    set trace {}
    foreach from [lrange $inside 0 end-1] to [lrange $inside 1 end] {
        lappend trace [list [expr {($from + $to) / 2.0 - $start}] [expr {1.0 / ($to - $from)}]]
    }
    return $trace
}

# TUNING POINTS

# Each point is its own transient from the DC operating point in one deck. Returns a dict a
# point: band tail vctrl frequency swing core_current supply_current gate_offset vctrl_effective.
# The varactor gates start at their bias, but the growing swing still moves their mean, by 18 mV
# at typical in band 8, and that offset decays through the gate resistors for longer than a run.
# Fit curves on vctrl_effective (vctrl less the gate offset), where the frequency settles far
# sooner than at the applied vctrl. In runs of 150 and 200 ns at typical (four points in band 9)
# the offset decays to zero, and the frequency ends within 1.3 MHz of the curve on vctrl_effective
# but up to 4.9 MHz below the 24 ns figure.
# The swing lifts the bias node vg as well, and -settled 1 reads the offset against vg's operating
# point instead of vg itself. A 12 ns run (-stop 12e-9) then gives the curve of a 40 ns run within
# 0.15 MHz at typical and 0.33 MHz at fast_cold, in the band and code that the gain bench chooses,
# where 24 ns runs read against vg itself were 0.65 MHz off at fast_cold. At slow_hot the tail's
# gate line drifts through its filter, and the 12 ns curve lies up to 1.0 MHz above the 40 ns one,
# against 0.5 MHz for 24 ns.
proc fit::tuning {folder points args} {
    variable step
    variable tuning_stop
    variable tuning_window
    if {[llength $args] % 2} {
        return -code error "fit::tuning: option without a value"
    }
    set options [dict create -kick 0 -settled 0 -stop $tuning_stop]
    foreach {key value} $args {
        if {$key in {-kick -settled} && [string is boolean -strict $value]} {
            dict set options $key [string is true $value]
        } elseif {$key eq "-stop" && [string is double -strict $value] && $value >= 2 * $tuning_window && $value <= 1e-6} {
            dict set options $key [expr {double($value)}]
        } else {
            return -code error "fit::tuning: unknown option \"$key $value\" (use -kick 0|1, -settled 0|1, -stop [format %g [expr {2 * $tuning_window}]] to 1e-6 s)"
        }
    }
    set stop [dict get $options -stop]
    set offset_column [expr {[dict get $options -settled] ? "settled_offset" : "gate_offset"}]
    if {[catch {llength $points} count] || $count == 0} {
        return -code error "fit::tuning: no points"
    }
    foreach point $points {
        if {[catch {llength $point} size] || $size != 3} {
            return -code error "fit::tuning: point \"$point\" is not {band tail vctrl}"
        }
    }
    set context [context]
    set vdd [dict get $context vdd]
    if {[catch {Segments [lmap point $points {concat $point $stop}] $vdd 0} table]} {
        return -code error [string map {fit::oscillator: fit::tuning: segment point} $table]
    }

    file mkdir $folder
    set out [open [file join $folder tuning.sp] w]
    puts $out "fit tuning testbench"
    puts $out ".include [dict get $context header]"
    puts $out ".include [dict get $context netlist]"
    puts $out [sensed_vco]
    set lines {b0 b1 b2 b3 t0 t1 t2 t3 t4}
    puts $out ".param [join [lmap line $lines {string cat code_ $line =0}]] level_vctrl=0.9"
    supplies $out $vdd

    puts $out "\n* CODE LINES"
    foreach line $lines {
        driven_line $out $line "{$vdd*code_$line}"
    }

    puts $out "\n* CONTROL VOLTAGE"
    puts $out "v_vctrl vctrl_drive 0 {level_vctrl}"
    puts $out "v_sense vctrl_drive vctrl 0"

    puts $out "\n* OSCILLATOR"
    puts $out "xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail 0 vdd 0 vco_sensed"
    start_kick $out
    if {[dict get $options -kick]} {
        puts $out "* The 5 fC kick that fit::oscillator gives each segment, 0.5 ns after the start."
        puts $out "ikick1 n p pulse(0 0.1m 0.5n 10p 10p 40p 1)"
    }
    tank_loads $out
    puts $out "\n* DETECTOR"
    puts $out "* pd_clk stays low."
    puts $out "v_clk clk_drive 0 0"
    detector $out 0

    puts $out "\n* RUNS"
    puts $out ".options method=trap klu"
    puts $out ".save v(p) v(n) v(xvco.xbank.gp) v(xvco.xbank.gn) v(xvco.xbank.vg) i(vdd) i(v.xvco.vcore)"
    puts $out ".control"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "set numdgt=9"
    set index 0
    foreach point $table {
        foreach bit [concat [bits [dict get $point band] 4] [bits [dict get $point tail] 5]] line $lines {
            puts $out "alterparam code_$line=$bit"
        }
        puts $out "alterparam level_vctrl=[dict get $point vctrl]"
        puts $out "reset"
        puts $out [format "tran %g %.6g 0 %g" $step $stop $step]
        puts $out "let vd = v(p) - v(n)"
        puts $out "let gate_offset = (v(xvco.xbank.gp) + v(xvco.xbank.gn)) / 2 - v(xvco.xbank.vg)"
        puts $out "let settled_offset = (v(xvco.xbank.gp) + v(xvco.xbank.gn)) / 2 - v(xvco.xbank.vg)\[0\]"
        puts $out "let supply_current = -i(vdd)"
        puts $out "let core_current = i(v.xvco.vcore)"
        puts $out "wrdata tuning_$index.txt vd gate_offset settled_offset supply_current core_current"
        puts $out "destroy all"
        incr index
    }
    puts $out ".endc"
    puts $out ".end"
    close $out

    foreach path [glob -nocomplain -directory $folder tuning_*.txt] {
        file delete $path
    }
    set cpu [run_deck $folder tuning]
    variable last_cpu $cpu
    variable last_cpu_point [expr {$cpu / $count}]

    set results {}
    set index 0
    foreach point $table {
        set path [file join $folder tuning_$index.txt]
        set from [expr {$stop - $tuning_window}]
        if {[catch {measure_point $path $from $stop $offset_column} figures]} {
            return -code error "fit::tuning: point $index (band [dict get $point band], tail [dict get $point tail], vctrl [dict get $point vctrl]): $figures"
        }
        set vctrl [dict get $point vctrl]
        lappend results [dict merge [dict create band [dict get $point band] tail [dict get $point tail] vctrl $vctrl] \
            $figures [dict create vctrl_effective [expr {$vctrl - [dict get $figures gate_offset]}]]]
        incr index
    }
    return $results
}

# Figures of one tuning run over the window [from, to], its gate offset read from offset_column.
# A run whose swing is small or still changing fails, because its frequency is not that of the
# running oscillator.
proc fit::measure_point {path from to {offset_column gate_offset}} {
    variable least_swing
    variable swing_drift
    set data [wave::read $path]
    foreach column [list vd $offset_column supply_current core_current] {
        if {![dict exists $data $column]} {
            return -code error "fit::measure_point: $path has no column $column"
        }
    }
    set t [dict get $data time]
    set vd [dict get $data vd]
    set swing [wave::amplitude $t $vd $from $to]
    set window [format {[%g, %g]} $from $to]
    if {$swing < $least_swing} {
        return -code error "fit::measure_point: does not oscillate, the swing is [format %.3g $swing] V in $window"
    }
    set half [expr {($from + $to) / 2.0}]
    set early [wave::amplitude $t $vd $from $half]
    set late [wave::amplitude $t $vd $half $to]
    if {abs($late - $early) > $swing_drift * $swing} {
        return -code error "fit::measure_point: the swing moves from [format %.4g $early] to [format %.4g $late] V across $window, so the oscillator has not settled"
    }
    if {[catch {wave::frequency $t $vd 0.0 $from $to} frequency]} {
        return -code error "fit::measure_point: does not oscillate: $frequency"
    }
    dict create \
        frequency $frequency \
        swing $swing \
        core_current [wave::mean $t [dict get $data core_current] $from $to] \
        supply_current [wave::mean $t [dict get $data supply_current] $from $to] \
        gate_offset [wave::mean $t [dict get $data $offset_column] $from $to]
}

# DIVIDER DELAY

# Delay from a rising crossing of the tank to the fb edge that it causes, through the divider
# level of circuits/divider.spice driven by the transistor oscillator. Options -band, -tail and
# -vctrl set the oscillator.
proc fit::divider_delay {folder args} {
    variable root
    variable step
    set context [context]
    set vdd [dict get $context vdd]
    set options [dict create -band 8 -tail 15 -vctrl [expr {$vdd / 2.0}]]
    if {[llength $args] % 2} {
        return -code error "fit::divider_delay: option without a value"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "fit::divider_delay: unknown option \"$key\" (use -band, -tail, -vctrl)"
        }
        dict set options $key $value
    }
    # the same checks as a segment
    Segments [list [list [dict get $options -band] [dict get $options -tail] [dict get $options -vctrl] 40e-9]] $vdd 0
    set band [dict get $options -band]
    set tail [dict get $options -tail]
    # fb rises every 8 ns, so two rises fall between the settling and the stop. On the last 46 ns
    # runs, the rises in this window gave the mean delay of those after 14 ns within 0.1 ps at each corner.
    set settle 12e-9
    set stop 29e-9

    file mkdir $folder
    set out [open [file join $folder divider.sp] w]
    puts $out "fit divider testbench"
    puts $out ".include [dict get $context header]"
    puts $out ".include [dict get $context netlist]"
    puts $out ".include [file join $root circuits vco.spice]"
    puts $out ".include [file join $root circuits divider.spice]"

    puts $out "\n* SUPPLIES AND REFERENCE"
    puts $out "vdd vdd 0 $vdd"
    puts $out "iref vdd iref 20u"
    puts $out "xbias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd 0 bias"

    puts $out "\n* CODE LINES"
    foreach bit [concat [bits $band 4] [bits $tail 5]] line {b0 b1 b2 b3 t0 t1 t2 t3 t4} {
        driven_line $out $line [expr {$bit * $vdd}]
    }
    driven_line $out pd_clk 0
    puts $out "v_vctrl vctrl 0 [dict get $options -vctrl]"

    puts $out "\n* OSCILLATOR AND CHAIN"
    puts $out "xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail 0 vdd 0 vco"
    puts $out "xdivider p n fb ib_div1 ib_div2 ib_c2c vdd 0 divider"
    puts $out "* A noiseless transient does not leave the balanced point, so a 0.4 pC pulse across the tank"
    puts $out "* starts the oscillator, as in the osc bench."
    puts $out "ikick p n pulse(0 2m 0.1n 0.05n 0.05n 0.2n 1)"
    puts $out "* A balanced CML stage stays balanced in a noiseless run, so each gets a state, as in the lock bench."
    puts $out ".ic v(xdivider.xcml4g.masterp)=$vdd v(xdivider.xcml4g.mastern)=[expr {$vdd - 0.6}]"
    puts $out ".ic v(xdivider.xcml2g.masterp)=$vdd v(xdivider.xcml2g.mastern)=[expr {$vdd - 0.5}]"

    puts $out "\n* LOADS"
    puts $out "xpeak p n pd_clk pd_out ib_peak vdd 0 peak"
    puts $out "cpd pd_out 0 5f"
    puts $out "xbuf p n out_p out_n ib_buf vdd 0 outbuf"
    puts $out "coutp out_p 0 100f"
    puts $out "coutn out_n 0 100f"
    puts $out "* The PFD loads fb with ref held low, and the logic's input is 10 fF, as in the lock bench."
    puts $out "xpfd 0 fb up dn phase_bad phase_early vdd 0 pfd"
    puts $out "cfb fb 0 10f"

    run_lines $out {v(p) v(n) v(xdivider.clk2g_p) v(xdivider.clk2g_n) v(xdivider.clk1g_p) v(xdivider.clk1g_n) v(xdivider.clk1g) v(xdivider.clk500m) v(fb)} $step $stop
    puts $out "let tank = v(p) - v(n)"
    puts $out "let stage1 = v(xdivider.clk2g_p) - v(xdivider.clk2g_n)"
    puts $out "let stage2 = v(xdivider.clk1g_p) - v(xdivider.clk1g_n)"
    puts $out "let clk1g = v(xdivider.clk1g)"
    puts $out "let clk500m = v(xdivider.clk500m)"
    puts $out "let fb = v(fb)"
    puts $out "wrdata divider.txt tank stage1 stage2 clk1g clk500m fb"
    puts $out ".endc"
    puts $out ".end"
    close $out

    file delete -force [file join $folder divider.txt]
    variable last_cpu [run_deck $folder divider]
    chain_delay [wave::read [file join $folder divider.txt]] $vdd $settle
}

# Mean chain delay over the fb rising edges after settle, each traced back stage by stage.
proc fit::chain_delay {data vdd settle} {
    foreach column {tank stage1 stage2 clk1g clk500m fb} {
        if {![dict exists $data $column]} {
            return -code error "fit::divider_delay: the run has no column $column"
        }
    }
    set t [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set edges [lmap time [wave::crossings $t [dict get $data fb] $half rise] {
        if {$time < $settle} continue
        set time
    }]
    if {[llength $edges] < 2} {
        return -code error "fit::divider_delay: [llength $edges] fb rising edges after [format %g $settle] s, two are needed"
    }
    set stages [list \
        [div::both_edges $t [dict get $data clk500m] $half] \
        [div::both_edges $t [dict get $data clk1g] $half] \
        [div::both_edges $t [dict get $data stage2] 0.0] \
        [div::both_edges $t [dict get $data stage1] 0.0]]
    set rises [wave::crossings $t [dict get $data tank] 0.0 rise]
    set delays [lmap edge $edges {div::trace_delay $edge $stages $rises}]
    set sorted [lsort -real $delays]
    if {[lindex $sorted end] - [lindex $sorted 0] > 10e-12} {
        return -code error "fit::divider_delay: the delay varies by [format %.1f [expr {([lindex $sorted end] - [lindex $sorted 0]) * 1e12}]] ps between fb edges"
    }
    expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}
}

# PUMP CURRENTS

# Sink (up) and source (dn) current of the transistor pump with cp held at each voltage, as the
# first part of the pump bench measures them: ref alone parks up high, fb alone parks dn high.
proc fit::pump_currents {folder levels} {
    if {[catch {llength $levels} count] || $count == 0} {
        return -code error "fit::pump_currents: no cp voltages"
    }
    set context [context]
    set vdd [dict get $context vdd]
    foreach level $levels {
        if {![string is double -strict $level] || $level < 0 || $level > $vdd} {
            return -code error "fit::pump_currents: cp voltage \"$level\" is not 0 to $vdd V"
        }
    }

    file mkdir $folder
    kit_cells $folder {sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__inv_1}
    set out [open [file join $folder pump.sp] w]
    puts $out "fit pump testbench"
    puts $out ".include [dict get $context header]"
    puts $out ".include [dict get $context netlist]"
    puts $out ".include [file join [file normalize $folder] bench_cells.spice]"
    puts $out ".param ref_on=1 fb_on=0 level=0.9"

    puts $out "\n* SUPPLIES"
    puts $out "vdd vdd 0 $vdd"
    puts $out "vdd_pump vdd_pump 0 $vdd"

    puts $out "\n* CLOCKS"
    puts $out "v_ref ref_drive 0 pulse(0 {$vdd*ref_on} 1e-9 100p 100p 3.9n 8n)"
    puts $out "r_ref ref_drive ref_in 50"
    puts $out "x_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4"
    puts $out "v_fb fb_drive 0 pulse(0 {$vdd*fb_on} 1e-9 100p 100p 3.9n 8n)"
    puts $out "r_fb fb_drive fb_in 50"
    puts $out "x_fb fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_4"

    puts $out "\n* CONTROL LINES"
    driven_line $out cp_en $vdd
    driven_line $out vc_hold 0

    puts $out "\n* PFD, PUMP AND FILTER"
    puts $out "xpfd ref fb up dn phase_bad phase_early vdd 0 pfd"
    puts $out "xpump up dn cp_en vc_hold cp_pump vdd_pump 0 pump"
    puts $out "v_sense cp_pump cp 0"
    puts $out "xfilter cp vctrl 0 filter"
    puts $out "x_bad_load phase_bad 0 0 vdd vdd bad_load sky130_fd_sc_hd__inv_1"
    puts $out "x_early_load phase_early 0 0 vdd vdd early_load sky130_fd_sc_hd__inv_1"
    puts $out "cw_up up 0 5f"
    puts $out "cw_dn dn 0 5f"
    puts $out "cw_cp cp 0 10f"

    puts $out "\n* CP HELD"
    puts $out "r_force cp cp_force 1"
    puts $out "v_force cp_force 0 {level}"
    puts $out ".ic v(xfilter.c1)={level} v(cp)={level} v(vctrl)={level}"

    puts $out "\n* RUNS"
    puts $out "* The parked side's dummy node runs to a rail and upsets the bias for about 20 ns, so the"
    puts $out "* current is read late, as in the pump bench."
    puts $out ".options method=trap reltol=1e-4"
    puts $out ".control"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "set numdgt=9"
    set index 0
    foreach level $levels {
        foreach {side ref fb} {up 1 0 dn 0 1} {
            puts $out "alterparam level=$level"
            puts $out "alterparam ref_on=$ref"
            puts $out "alterparam fb_on=$fb"
            puts $out "reset"
            puts $out "tran 10p 40n 0 200p"
            puts $out "wrdata pump_${side}_$index.txt i(v_sense)"
            puts $out "destroy all"
        }
        incr index
    }
    puts $out ".endc"
    puts $out ".end"
    close $out

    foreach path [glob -nocomplain -directory $folder pump_up_*.txt pump_dn_*.txt] {
        file delete $path
    }
    variable last_cpu [run_deck $folder pump]
    set result [dict create up {} dn {}]
    for {set index 0} {$index < [llength $levels]} {incr index} {
        foreach {side sign} {up -1.0 dn 1.0} {
            set data [wave::read [file join $folder pump_${side}_$index.txt]]
            set key [lindex [dict keys $data] 1]
            set current [wave::mean [dict get $data time] [dict get $data $key] 34e-9 40e-9]
            dict lappend result $side [expr {$sign * $current}]
        }
    }
    return $result
}

# PARAMETERS

# Writes .param lines for the model decks, in the order of the dictionary, after the comment lines.
proc fit::write_parameters {parameters path {comment {}}} {
    if {[catch {dict size $parameters} size] || $size == 0} {
        return -code error "fit::write_parameters: no parameters"
    }
    set lines [list "* MODEL PARAMETERS"]
    foreach line [split $comment \n] {
        if {[string trim $line] ne ""} {
            lappend lines "* [string trim $line]"
        }
    }
    lappend lines "* Written by fit::write_parameters in model/fit.tcl."
    dict for {name value} $parameters {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            return -code error "fit::write_parameters: \"$name\" is not a parameter name"
        }
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} [string trim $value]]} {
            return -code error "fit::write_parameters: $name is \"$value\", which is not a number"
        }
        if {abs($value) > 1e300} {
            return -code error "fit::write_parameters: $name is $value, out of range"
        }
        lappend lines [format ".param %s=%.10g" $name [string trim $value]]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
