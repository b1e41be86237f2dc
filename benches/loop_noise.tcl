source [file join [file dirname [file normalize [info script]]] .. measure wave.tcl]

namespace eval loopnoise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sweep {dec 20 1k 100g}
    variable reset_width 0.33e-9    ;# widest up and dn overlap of the pfd bench, 327 ps at slow_hot
    variable reference_frequency 125e6
    variable buffer_frequency 4.0e9
    variable cml_low 0.5            ;# below VDD, the low level of cml_div2_2g's outputs
}

# DECKS

proc loopnoise::line {out name level} {
    puts $out [format "v_%s %s_drive 0 %.6g" $name $name $level]
    puts $out "r_$name ${name}_drive $name 1k"
}

proc loopnoise::Header {path context title} {
    set out [open $path w]
    puts $out $title
    puts $out ".include [dict get $context header]"
    puts $out ".include [dict get $context netlist]"
    puts $out "vdd vdd 0 [dict get $context vdd]"
    return $out
}

# .noise gives wrong results under KLU, so these decks keep the default sparse solver.
proc loopnoise::Control {out} {
    puts $out "\n* RUNS"
    puts $out ".control"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "set numdgt=9"
}

# Filter with the idle pump beside it and the varactors' load on vctrl: its impedance from cp
# current to vctrl, and the noise at vctrl of each device.
proc loopnoise::filter_deck {path context vctrl load} {
    variable sweep
    set vdd [dict get $context vdd]
    set out [Header $path $context "loop noise filter testbench"]
    puts $out "\n* PUMP AND FILTER"
    puts $out "* The pump sits beside the filter, idle, as in the gain bench. A large inductor holds cp at the"
    puts $out "* lock point for the operating point and leaves it free above 1 kHz."
    line $out cp_en $vdd
    line $out vc_hold 0
    line $out up 0
    line $out dn 0
    puts $out "xpump up dn cp_en vc_hold cp vdd 0 pump"
    puts $out "xfilter cp vctrl 0 filter"
    puts $out "cw_cp cp 0 10f"
    puts $out "cw_vctrl vctrl 0 10f"
    puts $out [format "cvaractors vctrl 0 %.6g" $load]
    puts $out "i_pump 0 cp dc 0 ac 1"
    puts $out "l_hold cp hold 1e3"
    puts $out [format "v_hold hold 0 %.6g" $vctrl]
    Control $out
    puts $out "ac $sweep"
    puts $out "let z_re = real(v(vctrl))"
    puts $out "let z_im = imag(v(vctrl))"
    puts $out "wrdata impedance.txt z_re z_im"
    puts $out "noise v(vctrl) i_pump $sweep 1"
    puts $out "setplot noise1"
    puts $out "wrdata noise_filter.txt all"
    puts $out ".endc"
    puts $out ".end"
    close $out
}

# Three pumps with cp held at the lock point: up alone and dn alone give the currents, and the
# third, with both conducting, its output noise current.
proc loopnoise::pump_deck {path context vctrl} {
    variable sweep
    set vdd [dict get $context vdd]
    set out [Header $path $context "loop noise pump testbench"]
    puts $out "\n* PUMPS"
    puts $out [format "v_hold hold 0 dc %.6g ac 1" $vctrl]
    foreach {name up dn} [list up $vdd 0 dn 0 $vdd both $vdd $vdd] {
        line $out up_$name $up
        line $out dn_$name $dn
        line $out cp_en_$name $vdd
        line $out vc_hold_$name 0
        puts $out "xpump_$name up_$name dn_$name cp_en_$name vc_hold_$name cp_$name vdd 0 pump"
        puts $out "v_sense_$name cp_$name hold 0"
    }
    puts $out "h_sense sense 0 v_sense_both 1"
    Control $out
    puts $out "op"
    puts $out "let current_up = i(v_sense_up)"
    puts $out "let current_dn = i(v_sense_dn)"
    puts $out "let current_both = i(v_sense_both)"
    puts $out "wrdata pump_currents.txt current_up current_dn current_both"
    puts $out "noise v(sense) v_hold $sweep"
    puts $out "setplot noise1"
    puts $out "wrdata noise_pump.txt onoise_spectrum"
    puts $out ".endc"
    puts $out ".end"
    close $out
}

# Hold of an edge's output node at mid-swing. The source's current is the edge's charging current,
# its imaginary part in .ac the node's capacitance, and the CCVS turns it into a voltage for .noise.
proc loopnoise::hold {out name node level} {
    puts $out [format "v_hold_%s hold_%s 0 dc %.6g ac 1" $name $name $level]
    puts $out "v_sense_$name $node hold_$name 0"
    puts $out "h_sense_$name sense_$name 0 v_sense_$name 1"
}

# circuits/pfd.spice with each side's driver input brought out as a port, so that a bench can hold it.
proc loopnoise::held_pfd {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root circuits pfd.spice]
    }
    if {![file isfile $path]} {
        return -code error "loopnoise::held_pfd: no file $path"
    }
    set text [read [set channel [open $path]]][close $channel]
    set header ".subckt pfd ref fb up dn phase_bad phase_early vdd vss"
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne $header} {
        return -code error "loopnoise::held_pfd: $path does not begin with \"$header\""
    }
    foreach node {up_n dn_n} {
        if {![regexp "\\m$node\\M" $text]} {
            return -code error "loopnoise::held_pfd: $path has no node $node"
        }
    }
    join [lreplace $lines 0 0 "$header up_n dn_n" ] \n
}

# Each PFD side's output driver caught halfway through its rising edge, with its input held low and
# the pump as its load. The flip-flop keeps either state with its clock static (at fast_cold the
# keeper held it disarmed with the clock anywhere from 0.2 to 0.5 of VDD), so the driver's input is
# held from outside, where the armed flip-flop's set path holds it in the edge. Returns
# {name gate pull-up ...}.
proc loopnoise::pfd_circuit {out context} {
    set vdd [dict get $context vdd]
    set middle [expr {$vdd / 2.0}]
    puts $out [string map {".subckt pfd " ".subckt pfd_held "} [held_pfd]]
    puts $out "\n* PFD AND PUMP"
    foreach {side ref fb} [list up $vdd 0 dn 0 $vdd] {
        line $out ref_$side $ref
        line $out fb_$side $fb
        line $out cp_en_$side $vdd
        line $out vc_hold_$side 0
        puts $out "v_${side}_n_$side ${side}_n_$side 0 0"
        puts $out "xpfd_$side ref_$side fb_$side up_$side dn_$side bad_$side early_$side vdd 0 up_n_$side dn_n_$side pfd_held"
        puts $out "xpump_$side up_$side dn_$side cp_en_$side vc_hold_$side cp_$side vdd 0 pump"
        puts $out "v_cp_$side cp_$side 0 $middle"
        puts $out "x_bad_$side bad_$side 0 0 vdd vdd bad_load_$side sky130_fd_sc_hd__inv_1"
        puts $out "x_early_$side early_$side 0 0 vdd vdd early_load_$side sky130_fd_sc_hd__inv_1"
        puts $out "cw_up_$side up_$side 0 5f"
        puts $out "cw_dn_$side dn_$side 0 5f"
    }
    hold $out pfd_up up_up $middle
    hold $out pfd_dn dn_dn $middle
    list pfd_up up_n_up m.xpfd_up.xup_drive_p.msky130_fd_pr__pfet_01v8 \
        pfd_dn dn_n_dn m.xpfd_dn.xdn_drive_p.msky130_fd_pr__pfet_01v8
}

# The last stage of each static block of the divider chain caught halfway through the rising edge
# that leads to a rising fb, with its input static and its next stage as the load.
proc loopnoise::divider_circuit {out context} {
    variable cml_low
    set vdd [dict get $context vdd]
    set middle [expr {$vdd / 2.0}]
    puts $out "\n* DIVIDER STAGES"
    puts $out "iref vdd iref 20u"
    puts $out "xbias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd 0 bias"
    line $out convert_p $vdd
    line $out convert_n [expr {$vdd - $cml_low}]
    puts $out "xconvert convert_p convert_n clk1g ib_c2c vdd 0 cml2cmos"
    puts $out "xconvert_load clk1g clk500m_load vdd 0 tspc_div2"
    hold $out divider_convert clk1g $middle
    puts $out "* The load's TSPC stage has its clock at mid-swing and no DC state of its own, and without a"
    puts $out "* guess its operating point took minutes at slow_hot."
    puts $out ".nodeset v(xconvert_load.stage1)=$middle v(xconvert_load.stage2)=$middle v(xconvert_load.qn)=$middle v(clk500m_load)=$middle"
    puts $out "* div4's output stage is its kit inverter alone, driven low as q2_n is before a rising fb. The"
    puts $out "* whole div4 holds either state with its clock static, and the .noise runs found the other one."
    line $out q2_n 0
    puts $out "xdrive q2_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4"
    puts $out "xdrive_load 0 fb up_fb dn_fb bad_fb early_fb vdd 0 pfd"
    puts $out "cfb fb 0 10f            \$ the logic's input"
    hold $out divider_div4 fb $middle
    list divider_convert xconvert.drive m.xconvert.xmp2.msky130_fd_pr__pfet_01v8 \
        divider_div4 q2_n m.xdrive.x2.msky130_fd_pr__pfet_01v8_hvt
}

# One ngspice run for each analysis, so that each finds its operating point from the same start.
# Run after run on one circuit, the .ac and .noise operating points were found otherwise at slow_hot,
# and div4's flip-flops came out in the other state. Each run writes the drain current of every
# pull-up, which edge_figures compares with the operating point's. The runs give the operating
# point (each hold's current and its pull-up's gate), .ac at 1 GHz for the node's capacitance, and
# .noise of each hold's current. Returns the CPU seconds.
proc loopnoise::edge_runs {folder context deck} {
    variable sweep
    set runs [list operating [list op] capacitance [list "ac lin 1 1g 1g"]]
    set channel [open /dev/null w]
    set edges [${deck}_circuit $channel $context]
    close $channel
    foreach {name gate device} $edges {
        lappend runs $name [list "noise v(sense_$name) v_hold_$name $sweep" "setplot noise1" \
            "wrdata noise_$name.txt onoise_spectrum"]
    }
    set cpu 0.0
    foreach {run lines} $runs {
        set title "loop noise $deck testbench, $run run"
        set out [Header [file join $folder ${deck}_$run.sp] $context $title]
        ${deck}_circuit $out $context
        Control $out
        puts $out [join $lines \n]
        set names {}
        foreach {name gate device} $edges {
            if {$run eq "operating"} {
                puts $out "let current_$name = i(v_sense_$name)"
                puts $out "let gate_$name = v($gate)"
                lappend names current_$name gate_$name
            } elseif {$run eq "capacitance"} {
                puts $out "let current_im_$name = imag(i(v_sense_$name))"
                lappend names current_im_$name
            }
        }
        if {[llength $names]} {
            puts $out "wrdata ${run}_$deck.txt [join $names]"
        }
        puts $out "setplot new"
        puts $out "let run = 0"
        foreach {name gate device} $edges {
            puts $out "let pull_up_$name = @$device\[id\]"
        }
        puts $out "wrdata state_${deck}_$run.txt run [join [lmap {name gate device} $edges {set name pull_up_$name}]]"
        puts $out ".endc"
        puts $out ".end"
        close $out
        set cpu [expr {$cpu + [fit::run_deck $folder ${deck}_$run]}]
    }
    return $cpu
}

# The buffer's differential output noise with its inputs balanced, and its gain at the carrier.
proc loopnoise::buffer_deck {path context} {
    variable sweep
    variable buffer_frequency
    set vdd [dict get $context vdd]
    set out [Header $path $context "loop noise buffer testbench"]
    puts $out "\n* BUFFER"
    puts $out "* The inputs come straight from sources, because the tank's own noise is the oscillator's share."
    puts $out "iref vdd iref 20u"
    puts $out "xbias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd 0 bias"
    puts $out "v_common common 0 [expr {$vdd / 2.0}]"
    puts $out "v_inp inp common dc 0 ac 0.5"
    puts $out "v_inn common inn dc 0 ac 0.5"
    puts $out "xbuffer inp inn outp outn ib_buf vdd 0 outbuf"
    puts $out "coutp outp 0 100f"
    puts $out "coutn outn 0 100f"
    Control $out
    puts $out [format "ac lin 1 %g %g" $buffer_frequency $buffer_frequency]
    puts $out "let buffer_gain = abs(v(outp) - v(outn))"
    puts $out "wrdata buffer_gain.txt buffer_gain"
    puts $out "noise v(outp, outn) v_inp $sweep"
    puts $out "setplot noise1"
    puts $out "wrdata noise_buffer.txt onoise_spectrum"
    puts $out ".endc"
    puts $out ".end"
    close $out
}

# READING

proc loopnoise::Column {data name path} {
    if {![dict exists $data $name]} {
        return -code error "loopnoise: $path has no column $name"
    }
    dict get $data $name
}

# One row of an operating point or single-frequency .ac file, as a dict.
proc loopnoise::row {path} {
    set data [wave::read $path]
    set result [dict create]
    dict for {name values} $data {
        if {[llength $values] != 1} {
            return -code error "loopnoise::row: $path has [llength $values] rows, one is expected"
        }
        dict set result $name [lindex $values 0]
    }
    return $result
}

# Noise densities as written (rms per root hertz) squared, on the frequencies given.
proc loopnoise::spectrum {path frequencies {column onoise_spectrum}} {
    set data [wave::read $path]
    set values [Column $data $column $path]
    if {[dict get $data time] ne $frequencies} {
        return -code error "loopnoise::spectrum: $path is not on the sweep of the impedance run"
    }
    lmap value $values {expr {$value * $value}}
}

# The scale, onoise_spectrum and each device's total of a per-device .noise file, as a dict of
# columns. A device's total is a name that no shorter name leads into with "_" or ".", and its
# components (thermal, 1overf, id ...) are left unread, because at fast_cold an off device in the
# pump gave its id component as -nan while its total was a number. Every column kept must be numbers.
proc loopnoise::device_totals {path} {
    if {![file isfile $path]} {
        return -code error "loopnoise::device_totals: no such file $path"
    }
    set channel [open $path]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*$}]
    close $channel
    if {[llength $lines] < 2} {
        return -code error "loopnoise::device_totals: $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set outputs [lsearch -all -inline -glob $names onoise*]
    set keep [dict create time 0]
    set index 0
    foreach name $names {
        if {$index > 0 && [string match onoise* $name]} {
            set component 0
            foreach other $outputs {
                if {$other ne $name && $other ne "onoise_spectrum"
                        && ([string first ${other}_ $name] == 0 || [string first $other. $name] == 0)} {
                    set component 1
                    break
                }
            }
            if {!$component} {
                if {[dict exists $keep $name]} {
                    return -code error "loopnoise::device_totals: $path names $name twice"
                }
                dict set keep $name $index
            }
        }
        incr index
    }
    set result [dict create]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            return -code error "loopnoise::device_totals: $path line $row has [llength $words] values under [llength $names] names"
        }
        dict for {name column} $keep {
            set value [lindex $words $column]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf|^[-+]?0x} $value]} {
                return -code error "loopnoise::device_totals: $path line $row gives $name as \"$value\""
            }
            dict lappend result $name $value
        }
    }
    return $result
}

# Sums the squared densities of the devices whose names hold each pattern in the per-device
# output of .noise. A device's total is a name that no shorter name leads into with "_" or ".",
# whose components (thermal, 1overf, id ...) are left out. Every device must fall in one group,
# and the groups must add up to onoise_spectrum within 1 %. groups is {name pattern ...}, and a
# pattern of "" takes the rest.
proc loopnoise::device_groups {path groups {frequencies ""}} {
    set data [device_totals $path]
    if {$frequencies ne "" && [dict get $data time] ne $frequencies} {
        return -code error "loopnoise::device_groups: $path is not on the sweep of the impedance run"
    }
    set total [Column $data onoise_spectrum $path]
    set devices [lsearch -all -inline -not -exact [lrange [dict keys $data] 1 end] onoise_spectrum]
    if {![llength $devices]} {
        return -code error "loopnoise::device_groups: $path holds no device's noise"
    }
    set result [dict create]
    foreach {group pattern} $groups {
        dict set result $group [lrepeat [llength $total] 0.0]
    }
    foreach device $devices {
        set owner ""
        foreach {group pattern} $groups {
            if {($pattern ne "" && [string first $pattern $device] >= 0) || ($pattern eq "" && $owner eq "")} {
                set owner $group
                if {$pattern ne ""} break
            }
        }
        if {$owner eq ""} {
            return -code error "loopnoise::device_groups: $device falls in no group"
        }
        dict set result $owner [lmap sum [dict get $result $owner] value [dict get $data $device] {
            expr {$sum + $value * $value}
        }]
    }
    set index 0
    foreach level $total {
        set sum 0.0
        foreach group [dict keys $result] {
            set sum [expr {$sum + [lindex [dict get $result $group] $index]}]
        }
        if {abs($sum - $level * $level) > 0.01 * $level * $level} {
            return -code error "loopnoise::device_groups: the devices of $path add up to [format %.4g $sum] V^2/Hz at row $index, onoise_spectrum to [format %.4g [expr {$level * $level}]]"
        }
        incr index
    }
    return $result
}

# Charging current, capacitance and noise current of each held edge. The current must flow out of
# the node into the hold, and the pull-up's gate must sit low, or the stage is not in a rising edge.
# Every run must find each pull-up's drain current within 5 % of the operating point's.
proc loopnoise::edge_figures {folder deck names vdd frequencies} {
    set operating [row [file join $folder operating_$deck.txt]]
    set admittance [row [file join $folder capacitance_$deck.txt]]
    set reference [row [file join $folder state_${deck}_operating.txt]]
    foreach run [concat capacitance $names] {
        set state [row [file join $folder state_${deck}_$run.txt]]
        foreach name $names {
            set key pull_up_$name
            if {![dict exists $state $key] || ![dict exists $reference $key]} {
                return -code error "loopnoise: the $run run of $deck gives no drain current for the pull-up of $name"
            }
            set expected [dict get $reference $key]
            if {abs([dict get $state $key] - $expected) > 0.05 * abs($expected)} {
                return -code error "loopnoise: the $run run of $deck found the pull-up of $name at [format %.4g [dict get $state $key]] A, the operating point at [format %.4g $expected] A"
            }
        }
    }
    set result [dict create]
    foreach name $names {
        foreach key [list current_$name gate_$name] {
            if {![dict exists $operating $key]} {
                return -code error "loopnoise: operating_$deck.txt has no $key"
            }
        }
        set current [dict get $operating current_$name]
        set gate [dict get $operating gate_$name]
        if {$current <= 0 || $gate > 0.1 * $vdd} {
            return -code error "loopnoise: $name is not in a rising edge (current [format %.3g $current] A, pull-up gate [format %.3f $gate] V)"
        }
        set frequency [dict get $admittance time]
        set capacitance [expr {-[dict get $admittance current_im_$name] / (2.0 * acos(-1.0) * $frequency)}]
        if {$capacitance <= 0} {
            return -code error "loopnoise: $name has a capacitance of [format %.3g $capacitance] F"
        }
        dict set result $name [dict create current $current capacitance $capacitance swing $vdd \
            noise [spectrum [file join $folder noise_$name.txt] $frequencies]]
    }
    return $result
}

# RUNS

# Filter impedance, the filter's and the idle pump's noise at vctrl, and the pump's currents and
# its noise current with up and dn both conducting, at the lock point vctrl.
proc loopnoise::loop_side {folder context vctrl load} {
    file mkdir $folder
    filter_deck [file join $folder filter.sp] $context $vctrl $load
    set cpu [fit::run_deck $folder filter]
    pump_deck [file join $folder pump.sp] $context $vctrl
    set cpu [expr {$cpu + [fit::run_deck $folder pump]}]

    set impedance [wave::read [file join $folder impedance.txt]]
    set frequencies [dict get $impedance time]
    set groups [device_groups [file join $folder noise_filter.txt] {filter .xfilter. pump_idle .xpump. bench ""} $frequencies]
    set noise [spectrum [file join $folder noise_pump.txt] $frequencies]
    set currents [row [file join $folder pump_currents.txt]]
    set up [expr {-[dict get $currents current_up]}]
    set dn [dict get $currents current_dn]
    if {$up <= 0 || $dn <= 0} {
        return -code error "loopnoise: the pump sinks [format %.3g $up] A on up and sources [format %.3g $dn] A on dn"
    }
    dict create frequencies $frequencies z_re [Column $impedance z_re impedance.txt] \
        z_im [Column $impedance z_im impedance.txt] filter [dict get $groups filter] \
        pump_idle [dict get $groups pump_idle] pump_on $noise icp_up $up icp_dn $dn vctrl $vctrl cpu $cpu
}

# PFD, divider and buffer, which do not depend on the lock point.
proc loopnoise::edges {folder context} {
    variable buffer_frequency
    file mkdir $folder
    set vdd [dict get $context vdd]
    set cpu 0.0
    set cpu [expr {$cpu + [edge_runs $folder $context pfd]}]
    set cpu [expr {$cpu + [edge_runs $folder $context divider]}]
    buffer_deck [file join $folder buffer.sp] $context
    set cpu [expr {$cpu + [fit::run_deck $folder buffer]}]
    set frequencies [dict get [wave::read [file join $folder noise_buffer.txt]] time]
    set edges [dict merge \
        [edge_figures $folder pfd {pfd_up pfd_dn} $vdd $frequencies] \
        [edge_figures $folder divider {divider_convert divider_div4} $vdd $frequencies]]
    set gain [dict get [row [file join $folder buffer_gain.txt]] buffer_gain]
    if {$gain <= 0} {
        return -code error "loopnoise: the buffer's gain is $gain"
    }
    dict create frequencies $frequencies edges $edges buffer [spectrum [file join $folder noise_buffer.txt] $frequencies] \
        buffer_gain $gain buffer_frequency $buffer_frequency cpu $cpu
}

# Writes the loop-side table and its values for model/jitter.py: impedance in ohm, filter and
# idle pump in V^2/Hz at vctrl, the pump's and the edges' currents in A^2/Hz, the buffer's output
# in V^2/Hz.
proc loopnoise::write {table_path parameters_path loop edges} {
    variable reset_width
    variable reference_frequency
    if {[dict get $loop frequencies] ne [dict get $edges frequencies]} {
        return -code error "loopnoise::write: the loop side and the edges are not on one sweep"
    }
    set names [dict keys [dict get $edges edges]]
    set channel [open $table_path w]
    puts $channel "# Generated by benches/loop_noise.tcl."
    puts $channel "frequency_hz z_re z_im filter pump_idle pump_on [join $names] buffer"
    set columns [list [dict get $loop frequencies] [dict get $loop z_re] [dict get $loop z_im] \
        [dict get $loop filter] [dict get $loop pump_idle] [dict get $loop pump_on]]
    foreach name $names {
        lappend columns [dict get $edges edges $name noise]
    }
    lappend columns [dict get $edges buffer]
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        puts $channel [join [lmap column $columns {format %.6e [lindex $column $index]}]]
    }
    close $channel

    set channel [open $parameters_path w]
    puts $channel "# Generated by benches/loop_noise.tcl."
    foreach {name value} [list icp_up_a [dict get $loop icp_up] icp_dn_a [dict get $loop icp_dn] \
            vctrl_v [dict get $loop vctrl] reset_width_s $reset_width reference_hz $reference_frequency \
            buffer_gain [dict get $edges buffer_gain] buffer_frequency_hz [dict get $edges buffer_frequency]] {
        puts $channel [format "%s = %.6e" $name $value]
    }
    dict for {name figures} [dict get $edges edges] {
        foreach {key unit} {current a capacitance f swing v} {
            puts $channel [format "%s_%s_%s = %.6e" $name $key $unit [dict get $figures $key]]
        }
    }
    close $channel
}
