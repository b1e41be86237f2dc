source [file join [file dirname [file normalize [info script]]] .. measure div_post.tcl]

namespace eval settle {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 8e-9
    variable target 4e9
    variable ratio 32
    variable step_size 200e-12      ;# phase step on ref
    variable step_edge 1            ;# first ref edge of the ten cycles that carries the step
    variable edges 11               ;# ref edges of the ten-cycle runs
    variable fallback_tail 25
    variable settle_stop 2e-6       ;# the clamp on cp slows the slew, and the error left then decays with R1 C1
    variable settle_error 1e-9      ;# phase error handed over by the cold start
    variable transistor_step 5e-12  ;# 50 steps a tank cycle
    variable model_step 25e-12
    variable settle_step 200e-12
    variable trim_tolerance 0.1e6
    variable trim_trials 4

    # Band and tail code of the osc and startup benches, where the local searches start.
    variable starts {tt {6 16} slow_hot {3 16} fast_cold {10 14}}

    # Divider stages of the whole loop under the names of fit::chain_delay, as node pairs or nodes.
    variable chain_nodes {
        stage1_p v(xpll.xdivider.clk2g_p) stage1_n v(xpll.xdivider.clk2g_n)
        stage2_p v(xpll.xdivider.clk1g_p) stage2_n v(xpll.xdivider.clk1g_n)
        clk1g v(xpll.xdivider.clk1g) clk500m v(xpll.xdivider.clk500m)
    }

    # Storage nodes of the TSPC stage and of div4's two flip-flops (master and slave)
    variable divider_nodes {
        v(xpll.xdivider.xtspc.stage1) v(xpll.xdivider.xtspc.stage2) v(xpll.xdivider.xtspc.qn)
        v(xpll.xdivider.xdiv4.xff1.a_466_413#) v(xpll.xdivider.xdiv4.xff1.a_891_413#)
        v(xpll.xdivider.xdiv4.xff2.a_466_413#) v(xpll.xdivider.xdiv4.xff2.a_891_413#)
    }
}

# EDGE MEASUREMENTS

proc settle::Numbers {caller name values} {
    if {[catch {llength $values}]} {
        return -code error "$caller: $name is not a list"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            return -code error "$caller: $name holds \"$value\", which is not a number"
        }
    }
}

# Phase at the PFD for each reference edge: the nearest feedback edge less the reference edge.
# A feedback edge serves one reference edge only, and each reference edge needs one within half a
# period, so a missing edge fails.
proc settle::phases {references feedbacks {period 8e-9}} {
    Numbers settle::phases references $references
    Numbers settle::phases feedbacks $feedbacks
    if {[llength $references] == 0} {
        return -code error "settle::phases: no reference edges"
    }
    set result {}
    set used -1
    foreach reference $references {
        set best -1
        set index 0
        foreach feedback $feedbacks {
            if {$best < 0 || abs($feedback - $reference) < abs([lindex $feedbacks $best] - $reference)} {
                set best $index
            }
            incr index
        }
        if {$best < 0 || abs([lindex $feedbacks $best] - $reference) >= $period / 2.0} {
            return -code error "settle::phases: no feedback edge within half a period of the reference edge at [format %.4g $reference] s"
        }
        if {$best <= $used} {
            return -code error "settle::phases: the feedback edge at [format %.4g [lindex $feedbacks $best]] s is nearest to two reference edges"
        }
        set used $best
        lappend result [expr {[lindex $feedbacks $best] - $reference}]
    }
    return $result
}

# Step run less the run without the step, edge by edge.
proc settle::response {stepped unstepped} {
    Numbers settle::response "the stepped run" $stepped
    Numbers settle::response "the unstepped run" $unstepped
    if {[llength $stepped] == 0 || [llength $stepped] != [llength $unstepped]} {
        return -code error "settle::response: [llength $stepped] and [llength $unstepped] phases, equal counts are needed"
    }
    lmap a $stepped b $unstepped { expr {$a - $b} }
}

# Tank rising crossings counted in each feedback cycle, as the div bench counts them.
proc settle::cycle_counts {tank feedbacks} {
    Numbers settle::cycle_counts "tank crossings" $tank
    Numbers settle::cycle_counts "feedback edges" $feedbacks
    div::cycle_counts $tank $feedbacks
}

# The count of every cycle where they agree, otherwise the count furthest from the nominal ratio.
proc settle::divide_ratio {counts {nominal 32}} {
    Numbers settle::divide_ratio counts $counts
    if {[llength $counts] == 0} {
        return -code error "settle::divide_ratio: no counts"
    }
    set worst [lindex $counts 0]
    foreach count $counts {
        if {abs($count - $nominal) > abs($worst - $nominal)} { set worst $count }
    }
    return $worst
}

# +1 where the step response is smaller at the last edge than at the first, -1 where it is not.
proc settle::correction_sign {response} {
    Numbers settle::correction_sign response $response
    if {[llength $response] < 2} {
        return -code error "settle::correction_sign: [llength $response] values, two are needed"
    }
    set first [lindex $response 0]
    if {$first == 0.0} {
        return -code error "settle::correction_sign: the response has no step at its first edge"
    }
    expr {abs([lindex $response end]) < abs($first) ? 1 : -1}
}

# Largest gap between the model's and the transistors' step responses, in percent of the largest
# transistor response.
proc settle::step_error_pct {model transistor} {
    Numbers settle::step_error_pct "the model's response" $model
    Numbers settle::step_error_pct "the transistors' response" $transistor
    if {[llength $model] == 0 || [llength $model] != [llength $transistor]} {
        return -code error "settle::step_error_pct: [llength $model] and [llength $transistor] values, equal counts are needed"
    }
    set gap 0.0
    set largest 0.0
    foreach m $model t $transistor {
        set gap [expr {max($gap, abs($m - $t))}]
        set largest [expr {max($largest, abs($t))}]
    }
    if {$largest == 0.0} {
        return -code error "settle::step_error_pct: the transistors' response is zero"
    }
    expr {100.0 * $gap / $largest}
}

# Largest move of the phase from its first value.
proc settle::drift {phases} {
    Numbers settle::drift phases $phases
    if {[llength $phases] == 0} {
        return -code error "settle::drift: no phases"
    }
    set first [lindex $phases 0]
    set largest 0.0
    foreach phase $phases {
        set largest [expr {max($largest, abs($phase - $first))}]
    }
    return $largest
}

# Last phase less the first, the trend that a run leaves over its phases.
proc settle::trend {phases} {
    Numbers settle::trend phases $phases
    if {[llength $phases] < 2} {
        return -code error "settle::trend: [llength $phases] phases, two are needed"
    }
    expr {[lindex $phases end] - [lindex $phases 0]}
}

# Offset of a preset that cancels the phases of a late window, by least squares on two runs that
# differ only in that preset: phases without it, and with it moved by step.
proc settle::preset_offset {unmoved moved step} {
    Numbers settle::preset_offset "the unmoved run's phases" $unmoved
    Numbers settle::preset_offset "the moved run's phases" $moved
    if {[llength $unmoved] == 0 || [llength $unmoved] != [llength $moved]} {
        return -code error "settle::preset_offset: [llength $unmoved] and [llength $moved] phases, equal counts are needed"
    }
    set product 0.0
    set square 0.0
    foreach a $unmoved b $moved {
        set gain [expr {$b - $a}]
        set product [expr {$product + $a * $gain}]
        set square [expr {$square + $gain * $gain}]
    }
    if {$square == 0.0} {
        return -code error "settle::preset_offset: moving the preset does not move the phases"
    }
    expr {-$step * $product / $square}
}

# Band whose frequency lies nearest the target, from {band frequency} pairs. With frequencies
# falling as the code rises, a band nearer than both neighbours is the nearest of all bands.
proc settle::nearest_band {pairs target} {
    if {[catch {llength $pairs}] || [llength $pairs] == 0} {
        return -code error "settle::nearest_band: no bands"
    }
    set best ""
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            return -code error "settle::nearest_band: \"$pair\" is not a {band frequency} pair"
        }
        lassign $pair band frequency
        Numbers settle::nearest_band "pair" $pair
        if {$best eq "" || abs($frequency - $target) < $distance} {
            set best $band
            set distance [expr {abs($frequency - $target)}]
        }
    }
    return $best
}

# vctrl for the target on the straight line through two trials, or on the curve's slope from one.
proc settle::next_vctrl {trials slope target} {
    set last [lindex $trials end]
    lassign $last v f
    if {[llength $trials] >= 2} {
        lassign [lindex $trials end-1] v0 f0
        if {$f != $f0} {
            set slope [expr {($f - $f0) / ($v - $v0)}]
        }
    }
    if {$slope == 0.0} {
        return -code error "settle::next_vctrl: the slope is zero"
    }
    expr {$v + ($target - $f) / $slope}
}

# Slope df/dv of a fitted curve at v.
proc settle::slope {curve v} {
    dict with curve {}
    set u [expr {($v - $v_centre) / $v_width}]
    expr {-$f_span / $v_width * (1.0 - tanh($u) ** 2)}
}

# Offset of the varactor gates extrapolated back to the start of a run, from its means over 4 ns
# windows 12 and 4 ns before the end, as an exponential decay. Returns {lift time_constant}.
proc settle::gate_lift {times offsets} {
    Numbers settle::gate_lift times $times
    Numbers settle::gate_lift offsets $offsets
    set late [lindex $times end]
    if {$late eq "" || $late < 12e-9} {
        return -code error "settle::gate_lift: the run is shorter than 12 ns"
    }
    set early_offset [wave::mean $times $offsets [expr {$late - 12e-9}] [expr {$late - 8e-9}]]
    set late_offset [wave::mean $times $offsets [expr {$late - 4e-9}] $late]
    # A swing that is still growing at the end has not started the decay, and its last offset is taken.
    if {$early_offset * $late_offset <= 0 || abs($early_offset) <= abs($late_offset)} {
        return [list $late_offset Inf]
    }
    set time_constant [expr {8e-9 / log($early_offset / $late_offset)}]
    list [expr {$late_offset * exp(($late - 2e-9) / $time_constant)}] $time_constant
}

# Mean offset of the varactor gates from their bias over a window of a run of the whole loop.
proc settle::gate_offset {data from to} {
    foreach column {time v(xpll.xvco.xbank.gp) v(xpll.xvco.xbank.gn) v(xpll.xvco.xbank.vg)} {
        if {![dict exists $data $column]} {
            return -code error "settle::gate_offset: the run has no column $column"
        }
        Numbers settle::gate_offset $column [dict get $data $column]
    }
    set offsets [lmap p [dict get $data v(xpll.xvco.xbank.gp)] n [dict get $data v(xpll.xvco.xbank.gn)] g [dict get $data v(xpll.xvco.xbank.vg)] {
        expr {($p + $n) / 2.0 - $g}
    }]
    wave::mean [dict get $data time] $offsets $from $to
}

# FILTER NODES

# Nodes inside the filter level of the netlist, read from its device lines, so that a changed
# filter is preset by its own node names.
proc settle::filter_nodes {path} {
    set text [read [set channel [open $path]]][close $channel]
    set inside 0
    set ports {}
    set nodes {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] in {* +}} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "filter"} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        set terminals {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0 || [string index $word 0] eq "\$"} break
            lappend terminals $word
        }
        switch -- [string index $first 0] {
            x { set terminals [lrange $terminals 0 end-1] }
            r - c { set terminals [lrange $terminals 0 1] }
            default { return -code error "settle::filter_nodes: $path has a device line of an unknown kind: $line" }
        }
        foreach node $terminals {
            if {$node ni $ports && $node ni $nodes} { lappend nodes $node }
        }
    }
    if {!$inside} {
        return -code error "settle::filter_nodes: $path has no filter level"
    }
    if {[lrange $ports 0 1] ne {cp vctrl}} {
        return -code error "settle::filter_nodes: the filter's ports are \"$ports\", not cp vctrl vss"
    }
    return $nodes
}

# DECK PARTS

proc settle::Header {out context title} {
    variable root
    puts $out $title
    puts $out ".include [dict get $context header]"
    puts $out ".include [dict get $context netlist]"
}

proc settle::StaticLine {out vdd line level} {
    fit::driven_line $out $line [expr {$level * $vdd}]
}

proc settle::CodeLines {out vdd band tail} {
    foreach bit [concat [fit::bits $band 4] [fit::bits $tail 5]] line {b0 b1 b2 b3 t0 t1 t2 t3 t4} {
        StaticLine $out $vdd $line $bit
    }
}

# ref from a PWL source with 100 ps edges through 50 ohm into a kit buffer. Each time in rises is
# where the source crosses half the supply.
proc settle::Reference {out vdd supply rises} {
    variable period
    set points [list 0 0]
    foreach rise $rises {
        set start [expr {$rise - 50e-12}]
        set fall [expr {$rise + $period / 2.0 - 50e-12}]
        lappend points $start 0 [expr {$start + 100e-12}] $vdd $fall $vdd [expr {$fall + 100e-12}] 0
    }
    puts $out [fit::pwl v_ref ref_drive 0 $points]
    puts $out "r_ref ref_drive ref_in 50"
    puts $out "x_ref ref_in 0 0 $supply $supply ref sky130_fd_sc_hd__buf_4"
}

proc settle::Control {out saved step stop reltol {osdi {}}} {
    puts $out ".options method=trap reltol=$reltol klu"
    puts $out ".save [join $saved]"
    puts $out ".control"
    if {$osdi ne ""} { puts $out "pre_osdi $osdi" }
    puts $out [format "tran %g %.6g 0 %g" $step $stop $step]
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "set numdgt=12"
    puts $out "wrdata waves.txt [join $saved]"
    puts $out ".endc"
    puts $out ".end"
}

# cp, vctrl and every internal node of the filter at one voltage, for a filter instance xfilter
# under the hierarchy prefix.
proc settle::preset_filter {out prefix nodes v} {
    puts $out ".ic v(${prefix}cp)=$v v(${prefix}vctrl)=$v"
    foreach node $nodes {
        puts $out ".ic v(${prefix}xfilter.$node)=$v"
    }
}

# TEN CYCLES ON TRANSISTORS

# The whole transistor loop of circuits/pll.spice from a preset lock state. The code, enable and
# reference buffers have their own supply, so vdd carries the loop alone.
proc settle::write_transistor_deck {path context state rises stop cp_en} {
    variable root
    variable transistor_step
    set vdd [dict get $context vdd]
    set out [open $path w]
    Header $out $context "ten cycles on transistors"
    puts $out ".include [file join [file dirname $path] bench_cells.spice]"
    foreach level {vco divider pll} {
        puts $out ".include [file join $root circuits $level.spice]"
    }

    puts $out "\n* SUPPLIES AND LINES"
    puts $out "vdd vdd 0 $vdd"
    puts $out "vdd_logic vdd_logic 0 $vdd"
    puts $out "iiref vdd iref 20u"
    CodeLines $out $vdd [dict get $state band] [dict get $state tail]
    foreach {line level} [list vc_hold 0 pd_clk 0 cp_en $cp_en] {
        StaticLine $out $vdd $line $level
    }
    Reference $out $vdd vdd_logic $rises

    puts $out "\n* LOOP"
    puts $out "xpll ref iref b0 b1 b2 b3 t0 t1 t2 t3 t4 cp_en vc_hold pd_clk fb pd_out phase_bad phase_early outp outn vdd 0 pll"
    puts $out "c_outp outp 0 100f"
    puts $out "c_outn outn 0 100f"
    puts $out "c_fb_logic fb 0 10f"

    puts $out "\n* LOCK STATE"
    puts $out "* Every filter node at the trimmed vctrl, since no current flows in the filter in lock."
    set v [format %.6f [dict get $state vctrl]]
    preset_filter $out xpll. [dict get $state filter_nodes] $v
    puts $out "* A noiseless run does not leave the balanced point, so a 0.4 pC pulse across the tank starts"
    puts $out "* the oscillator, as in the osc bench, and each CML stage gets a state, as in the lock bench. The"
    puts $out "* PFD starts idle."
    puts $out "ikick xpll.p xpll.n pulse(0 2m 0.1n 0.05n 0.05n 0.2n 1)"
    puts $out ".ic v(xpll.xpfd.reset_n)=0"
    if {[dict exists $state gates]} {
        puts $out "* The growing swing lifts the varactor gates' mean, which then decays through the gate"
        puts $out "* resistors for longer than the run, so the gates start that far below their bias."
        set gate [format %.6f [dict get $state gates]]
        puts $out ".ic v(xpll.xvco.xbank.gp)=$gate v(xpll.xvco.xbank.gn)=$gate"
    }
    puts $out ".ic v(xpll.xdivider.xcml4g.masterp)=$vdd v(xpll.xdivider.xcml4g.mastern)=[expr {$vdd - 0.6}]"
    puts $out ".ic v(xpll.xdivider.xcml2g.masterp)=$vdd v(xpll.xdivider.xcml2g.mastern)=[expr {$vdd - 0.5}]"
    if {[dict exists $state divider]} {
        puts $out "* The operating point settles the TSPC stage and div4's flip-flops either way, and at"
        puts $out "* fast_cold a ten-cycle run once started half an fb period from its anchor, so this run"
        puts $out "* starts them at the values of an earlier run's start."
        foreach {node value} [dict get $state divider] {
            puts $out ".ic $node=[format %.6f $value]"
        }
    }

    puts $out "\n* RUN"
    variable divider_nodes
    if {$stop == 0} {
        puts $out ".control"
        puts $out "op"
        puts $out "set wr_singlescale"
        puts $out "set wr_vecnames"
        puts $out "set numdgt=9"
        puts $out "wrdata waves.txt v(xpll.xvco.xbank.vg) [join $divider_nodes]"
        puts $out ".endc"
        puts $out ".end"
        close $out
        return
    }
    variable chain_nodes
    Control $out [concat {v(ref) v(fb) v(xpll.p) v(xpll.n) v(xpll.vctrl) v(xpll.xvco.xbank.gp) v(xpll.xvco.xbank.gn) v(xpll.xvco.xbank.vg) v(xpll.xvco.xtail.gate) i(vdd)} \
        [dict values $chain_nodes] $divider_nodes] $transistor_step $stop 1e-3
    close $out
}

# The divider's storage nodes at a run's first point, as {node value} pairs for the state of a deck.
proc settle::divider_state {data} {
    variable divider_nodes
    set pairs {}
    foreach node $divider_nodes {
        if {![dict exists $data $node]} {
            return -code error "settle::divider_state: the run has no column $node"
        }
        set value [lindex [dict get $data $node] 0]
        Numbers settle::divider_state $node [list $value]
        lappend pairs $node $value
    }
    return $pairs
}

# Divider delay of a run of the whole transistor loop, traced from its fb rising edges after
# settle back to the tank, as fit::divider_delay does on the oscillator and divider alone.
proc settle::loop_divider_delay {data vdd settle} {
    variable chain_nodes
    foreach column [concat time v(xpll.p) v(xpll.n) v(fb) [dict values $chain_nodes]] {
        if {![dict exists $data $column]} {
            return -code error "settle::loop_divider_delay: the run has no column $column"
        }
    }
    set chain [dict create time [dict get $data time] fb [dict get $data v(fb)]]
    foreach {name plus minus} [list tank v(xpll.p) v(xpll.n) \
            stage1 [dict get $chain_nodes stage1_p] [dict get $chain_nodes stage1_n] \
            stage2 [dict get $chain_nodes stage2_p] [dict get $chain_nodes stage2_n]] {
        dict set chain $name [lmap a [dict get $data $plus] b [dict get $data $minus] { expr {$a - $b} }]
    }
    foreach name {clk1g clk500m} {
        dict set chain $name [dict get $data [dict get $chain_nodes $name]]
    }
    fit::chain_delay $chain $vdd $settle
}

proc settle::run {folder name} {
    file delete -force [file join $folder waves.txt]
    set cpu [fit::run_deck $folder $name]
    file rename -force [file join $folder waves.txt] [file join $folder $name.txt]
    list $cpu [wave::read [file join $folder $name.txt]]
}

proc settle::tank_rises {data} {
    set t [dict get $data time]
    set tank [lmap p [dict get $data v(xpll.p)] n [dict get $data v(xpll.n)] { expr {$p - $n} }]
    wave::crossings $t $tank 0.0 rise
}

# MODEL DECKS

# The fitted oscillator. Every band gets the chosen band's curve, so the code lines are tied low.
proc settle::Oscillator {out parameters supply} {
    variable root
    puts $out "\n* FITTED OSCILLATOR AND DIVIDERS"
    foreach pin {b0 b1 b2 b3 t0 t1 t2 t3 t4 push} {
        puts $out "v_$pin $pin 0 0"
    }
    puts $out "noscillator vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 push fb swing phase frequency oscillator"
    set line ".model oscillator oscillator_model"
    for {set band 0} {$band < 16} {incr band} {
        append line [format "\n+ f_centre_%d=%.10g f_span_%d=%.10g" $band [dict get $parameters f_centre] $band [dict get $parameters f_span]]
    }
    append line [format "\n+ v_centre=%.10g v_width=%.10g divider_delay=%.10g supply=%.6g" \
        [dict get $parameters v_centre] [dict get $parameters v_width] [dict get $parameters divider_delay] $supply]
    puts $out $line
}

# First rising fb edge of the model oscillator at a steady frequency, from its divider phase.
proc settle::model_first_edge {frequency delay} {
    set start 2.83
    expr {32.0 * $start / (2.0 * acos(-1) * $frequency) + $delay}
}

# The model's run of the step: fitted oscillator, behavioural PFD and pump, kit filter.
proc settle::write_model_deck {path context parameters rises stop} {
    variable root
    variable model_step
    set vdd [dict get $context vdd]
    set out [open $path w]
    Header $out $context "ten cycles on the model"
    puts $out ".param supply=$vdd"
    foreach part {pfd pump} {
        puts $out ".include [file join $root model $part.spice]"
    }
    puts $out "vdd vdd 0 $vdd"
    puts $out "v_cp_en cp_en 0 $vdd"
    puts $out "v_vc_hold vc_hold 0 0"
    set points [list 0 0]
    foreach rise $rises {
        set fall [expr {$rise + 3.95e-9}]
        lappend points [expr {$rise - 50e-12}] 0 [expr {$rise + 50e-12}] $vdd [expr {$fall - 50e-12}] $vdd [expr {$fall + 50e-12}] 0
    }
    puts $out [fit::pwl v_ref ref 0 $points]
    Oscillator $out $parameters $vdd

    puts $out "\n* PFD, PUMP AND FILTER"
    puts $out "aref_in \[ref\] \[ref_d\] logic_in"
    puts $out "afb_in \[fb\] \[fb_d\] logic_in"
    puts $out ".model logic_in adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1e-12 fall_delay=1e-12)"
    puts $out "xpfd ref_d fb_d up dn phase_bad phase_early pfd_behaviour window=150p reset_delay=200p"
    puts $out [format "xpump up dn cp_en vc_hold cp vdd 0 pump_behaviour icp=%.6g low=0.45 high=[fit::pump_high $vdd] hold_resistance=1k" \
        [dict get $parameters pump_current]]
    puts $out "xfilter cp vctrl 0 filter"
    puts $out "cw_cp cp 0 10f"
    puts $out "cw_vctrl vctrl 0 10f"
    puts $out [format "cvaractor vctrl 0 %.6g" [dict get $parameters varactor_load]]

    puts $out "\n* LOCK STATE"
    set v [format %.6f [dict get $parameters vctrl]]
    preset_filter $out {} [dict get $parameters filter_nodes] $v
    puts $out "\n* RUN"
    puts $out "* The phase deviation is kept to reltol 1e-6, and the step bounds the bridges' edge jitter."
    Control $out {v(ref) v(fb) v(vctrl) v(phase)} $model_step $stop 1e-6 [dict get $parameters osdi]
    close $out
}

# The settling run: fitted oscillator and dividers with the transistor PFD, pump and filter.
proc settle::write_settling_deck {path context parameters rises stop} {
    variable root
    variable settle_step
    set vdd [dict get $context vdd]
    set out [open $path w]
    Header $out $context "settling run"
    puts $out ".include [file join [file dirname $path] bench_cells.spice]"
    puts $out "vdd vdd 0 $vdd"
    puts $out "vdd_logic vdd_logic 0 $vdd"
    foreach {line level} {vc_hold 0 cp_en 1} {
        StaticLine $out $vdd $line $level
    }
    Reference $out $vdd vdd_logic $rises
    Oscillator $out $parameters $vdd

    puts $out "\n* PFD, PUMP AND FILTER"
    puts $out "xpfd ref fb up dn phase_bad phase_early vdd 0 pfd"
    puts $out "xpump up dn cp_en vc_hold cp vdd 0 pump"
    puts $out "xfilter cp vctrl 0 filter"
    puts $out "x_bad_load phase_bad 0 0 vdd_logic vdd_logic bad_load sky130_fd_sc_hd__inv_1"
    puts $out "x_early_load phase_early 0 0 vdd_logic vdd_logic early_load sky130_fd_sc_hd__inv_1"
    puts $out "cw_up up 0 5f"
    puts $out "cw_dn dn 0 5f"
    puts $out "cw_cp cp 0 10f"
    puts $out "cw_vctrl vctrl 0 10f"
    puts $out "c_fb fb 0 10f"
    puts $out [format "cvaractor vctrl 0 %.6g" [dict get $parameters varactor_load]]

    puts $out "\n* HANDOVER STATE"
    set v [format %.6f [expr {$vdd / 2.0}]]
    preset_filter $out {} [dict get $parameters filter_nodes] $v
    puts $out ".ic v(xpfd.reset_n)=0"
    puts $out "\n* RUN"
    puts $out "* reltol 1e-4, not the 1e-6 of the model's own decks: with the transistor PFD and pump the"
    puts $out "* run failed on a time step too small at 1e-6 and cost 0.6 CPU-s a ns at 1e-5. The phase"
    puts $out "* deviation stays near the start's frequency offset times the settling time, and the bench"
    puts $out "* prints it."
    Control $out {v(ref) v(fb) v(vctrl) v(phase) v(frequency)} $settle_step $stop 1e-4 [dict get $parameters osdi]
    close $out
}

# FITS

# The model's parameters besides the curve, measured at vctrl: divider delay (unless the loop's
# own run gave it), pump current and the varactors' load on vctrl. Returns them merged with the
# curve, with the CPU seconds as cpu.
proc settle::model_parameters {dir band tail vctrl curve {delay {}}} {
    variable root
    set cpu 0.0
    if {$delay eq ""} {
        set delay [fit::divider_delay [file join $dir divider] -band $band -tail $tail -vctrl $vctrl]
        set cpu [Spend $cpu "divider delay fit" $fit::last_cpu]
    }
    set currents [fit::pump_currents [file join $dir pump] [list $vctrl]]
    set cpu [Spend $cpu "pump currents" $fit::last_cpu]
    set pump_current [expr {([lindex [dict get $currents up] 0] + [lindex [dict get $currents dn] 0]) / 2.0}]

    # The charge into vctrl over a 100 mV step, the gates' settling included, gives the load.
    set results [fit::oscillator [file join $dir load] [list [list $band $tail [expr {$vctrl - 0.05}] 20e-9] [list $band $tail [expr {$vctrl + 0.05}] 50e-9]] -decision 0]
    set cpu [Spend $cpu "varactor load" $fit::last_cpu]
    set varactor_load [expr {[dict get [lindex $results 1] charge] / 0.1}]
    Note [format "divider delay %.1f ps, pump current %.1f uA, varactor load %.3f pF" [expr {$delay * 1e12}] [expr {$pump_current * 1e6}] [expr {$varactor_load * 1e12}]]

    dict merge $curve [dict create divider_delay $delay pump_current $pump_current varactor_load $varactor_load \
        filter_nodes [filter_nodes [file join $root circuits filter.spice]] \
        osdi [file join $root build model oscillator.osdi] cpu $cpu]
}

# Tuning curve of one band on five points, VDD/2 and 0.225 V and 0.45 V either side, each on its
# effective vctrl. Pairs already measured are given as {vctrl_effective frequency}.
proc settle::tuning_curve {folder band tail middle {pairs {}}} {
    set offsets {-0.45 -0.225 0.225 0.45}
    if {![llength $pairs]} { lappend offsets 0.0 }
    set points [lmap offset $offsets { list $band $tail [expr {$middle + $offset}] }]
    foreach point $points result [fit::tuning $folder $points] {
        lappend pairs [list [dict get $result vctrl_effective] [dict get $result frequency]]
    }
    set curve [fit::curve $pairs]
    Note "tuning curve [join [lmap pair [lsort -real -index 0 $pairs] { format {%.3f V %.2f MHz} [lindex $pair 0] [expr {[lindex $pair 1] / 1e6}] }] {, }]; fit $curve"
    dict set curve cpu $fit::last_cpu
    return $curve
}

# BENCH

proc settle::Note {text} {
    puts stderr "settle: $text"
}

# Notes the CPU seconds of one run and returns the total with them.
proc settle::Spend {total name seconds} {
    Note [format "%s %.1f CPU-s" $name $seconds]
    expr {$total + $seconds}
}

# vctrl trimmed by secant steps on the transistor oscillator in folder, from the curve's vctrl for
# 4.0 GHz, to 4000 +- 0.1 MHz of the frequency once the gates' offset has decayed. The decay in the
# last trial, extrapolated back to its start, is the lift that later runs start their gates below
# their bias. Returns a dict of vctrl, trials {vctrl frequency}, lift and cpu.
proc settle::trim {folder band tail curve cpu} {
    variable target
    variable trim_tolerance
    variable trim_trials
    set vctrl [fit::vctrl_at $curve $target]
    set trials {}
    while {1} {
        if {[llength $trials] == $trim_trials} {
            return -code error "settle::trim: vctrl is not trimmed to 4000 +- 0.1 MHz in $trim_trials trials: $trials"
        }
        set result [lindex [fit::tuning $folder [list [list $band $tail $vctrl]]] 0]
        set cpu [Spend $cpu "trim run" $fit::last_cpu]
        set offset [dict get $result gate_offset]
        set frequency [expr {[dict get $result frequency] + [slope $curve $vctrl] * $offset}]
        lappend trials [list $vctrl $frequency]
        Note [format "trim run vctrl %.5f V, %.4f MHz in the run's window with a gate offset of %.2f mV, %.4f MHz settled" \
            $vctrl [expr {[dict get $result frequency] / 1e6}] [expr {$offset * 1e3}] [expr {$frequency / 1e6}]]
        if {abs($frequency - $target) <= $trim_tolerance} break
        set vctrl [next_vctrl $trials [slope $curve $vctrl] $target]
    }
    set data [wave::read [file join $folder tuning_0.txt]]
    lassign [gate_lift [dict get $data time] [dict get $data gate_offset]] lift gate_time
    Note [format "gate offset decaying in %.1f ns, lift %.2f mV" [expr {$gate_time * 1e9}] [expr {$lift * 1e3}]]
    dict create vctrl $vctrl trials $trials lift $lift cpu $cpu
}

# Bias point and anchor of the whole transistor loop in folder. With the pump off and ref held
# low until one late edge, the anchor gives the fb edges of the lock state, the ref buffer's delay,
# the divider delay traced from two fb edges after 14 ns as fit::divider_delay traces it, and the
# tank's frequency from 12 to 24 ns. state gains the gates' start below bias by lift and the
# divider's storage nodes, which every later run takes from the anchor's first time point.
proc settle::anchor {folder context state lift cpu} {
    set middle [expr {[dict get $context vdd] / 2.0}]
    file mkdir $folder
    fit::kit_cells $folder {sky130_fd_sc_hd__buf_4}
    write_transistor_deck [file join $folder bias.sp] $context $state {} 0 0
    lassign [run $folder bias] run_cpu data
    set cpu [Spend $cpu "bias point" $run_cpu]
    dict set state gates [expr {[lindex [dict get $data v(xpll.xvco.xbank.vg)] 0] - $lift}]
    set anchor_edge 22e-9
    write_transistor_deck [file join $folder anchor.sp] $context $state [list $anchor_edge] 31e-9 0
    lassign [run $folder anchor] run_cpu data
    set cpu [Spend $cpu "anchor" $run_cpu]
    set t [dict get $data time]
    set fb [wave::crossings $t [dict get $data v(fb)] $middle rise]
    set ref [wave::crossings $t [dict get $data v(ref)] $middle rise]
    if {[llength $fb] == 0 || [llength $ref] != 1} {
        return -code error "settle::anchor: the anchor run shows [llength $fb] fb and [llength $ref] ref edges"
    }
    dict set state divider [divider_state $data]
    set tank [lmap p [dict get $data v(xpll.p)] n [dict get $data v(xpll.n)] { expr {$p - $n} }]
    set result [dict create state $state cpu $cpu fb $fb \
        buffer_delay [expr {[lindex $ref 0] - $anchor_edge}] \
        divider_delay [loop_divider_delay $data [dict get $context vdd] 14e-9] \
        loop_frequency [wave::frequency $t $tank 0.0 12e-9 24e-9]]
    Note [format "anchor fb edges (ns): %s, ref buffer delay %.1f ps, divider delay %.1f ps, tank %.4f MHz from 12 to 24 ns" \
        [lmap edge $fb { format %.4f [expr {$edge * 1e9}] }] [expr {[dict get $result buffer_delay] * 1e12}] \
        [expr {[dict get $result divider_delay] * 1e12}] [expr {[dict get $result loop_frequency] / 1e6}]]

    # The tail's gate line starts at its operating point, and its filter holds any kick far longer than a run.
    set tail_gate [dict get $data v(xpll.xvco.xtail.gate)]
    Note [format "anchor gate offset %.2f mV from 4 to 8 ns and %.2f mV from 24 to 31 ns, tail gate line %.2f and %.2f mV from its operating point" \
        [expr {[gate_offset $data 4e-9 8e-9] * 1e3}] [expr {[gate_offset $data 24e-9 31e-9] * 1e3}] \
        [expr {([wave::mean $t $tail_gate 4e-9 8e-9] - [lindex $tail_gate 0]) * 1e3}] \
        [expr {([wave::mean $t $tail_gate 24e-9 31e-9] - [lindex $tail_gate 0]) * 1e3}]]
    return $result
}

# An extra shift of the ten cycles' vctrl preset, from LOOP_PRESET_SHIFT in volts, for the design
# review's check that the difference figures do not follow the preset. It is 0 in sign-off.
proc settle::preset_shift {} {
    if {![info exists ::env(LOOP_PRESET_SHIFT)] || $::env(LOOP_PRESET_SHIFT) eq ""} {
        return 0.0
    }
    set shift $::env(LOOP_PRESET_SHIFT)
    if {![string is double -strict $shift] || abs($shift) > 0.05} {
        return -code error "LOOP_PRESET_SHIFT \"$shift\" is not a number of volts within 50 mV"
    }
    return [expr {double($shift)}]
}

proc settle::bench {} {
    variable root
    variable starts
    variable target
    variable period
    variable ratio
    variable step_size
    variable step_edge
    variable edges
    variable fallback_tail
    variable settle_stop
    variable settle_error

    set context [fit::context]
    set vdd [dict get $context vdd]
    set corner [dict get $context corner]
    set dir [file normalize [dict get $context dir]]
    set middle [expr {$vdd / 2.0}]
    if {![dict exists $starts $corner]} {
        return -code error "settle::bench: no starting codes for corner $corner"
    }
    lassign [dict get $starts $corner] band tail
    set osdi [file join $root build model oscillator.osdi]
    if {![file isfile $osdi]} {
        return -code error "settle::bench: no $osdi; run make model"
    }
    set cpu 0.0
    set filter_nodes [filter_nodes [file join $root circuits filter.spice]]
    set preset_shift [preset_shift]

    # CALIBRATED CODE
    # Calibration keeps the lowest code whose decision is high in band 8 at VDD/2. The codes next
    # to the expected one are run as two segments of the calibration's timing, and the search moves
    # on until the lower reads low and the upper high.
    set folder [file join $dir code]
    for {set tries 0} {1} {incr tries} {
        if {$tries == 4} {
            return -code error "settle::bench: no calibrated code found within four steps of the startup bench's"
        }
        set results [fit::oscillator $folder [list [list 8 [expr {$tail - 1}] $middle 40e-9] [list 8 $tail $middle 40e-9]] -kick 1 -decision 1]
        set cpu [Spend $cpu "calibrated code" $fit::last_cpu]
        set decisions [lmap result $results { dict get $result decision }]
        Note "tail codes [expr {$tail - 1}] and $tail decide $decisions"
        if {$decisions eq {0 1}} break
        if {$decisions eq {1 1}} { incr tail -1 } elseif {$decisions eq {0 0}} { incr tail } else {
            return -code error "settle::bench: the decisions $decisions fall as the code rises"
        }
    }

    # CHOSEN BAND
    # The search keeps the band nearest 4.0 GHz at VDD/2. Frequency falls as the band code rises,
    # so a band nearer than both neighbours is the nearest of all.
    set folder [file join $dir band]
    set measured [dict create]
    set effective [dict create]
    for {set tries 0} {1} {incr tries} {
        if {$tries == 4} {
            return -code error "settle::bench: no chosen band found within four steps"
        }
        set points {}
        foreach candidate [list [expr {$band - 1}] $band [expr {$band + 1}]] {
            if {$candidate < 0 || $candidate > 15 || [dict exists $measured $candidate]} continue
            lappend points [list $candidate $tail $middle]
        }
        if {[llength $points]} {
            foreach point $points result [fit::tuning $folder $points] {
                dict set measured [lindex $point 0] [dict get $result frequency]
                dict set effective [lindex $point 0] [dict get $result vctrl_effective]
            }
            set cpu [Spend $cpu "band" $fit::last_cpu]
        }
        set pairs {}
        foreach candidate [list [expr {$band - 1}] $band [expr {$band + 1}]] {
            if {[dict exists $measured $candidate]} { lappend pairs [list $candidate [dict get $measured $candidate]] }
        }
        set nearest [nearest_band $pairs $target]
        if {$nearest == $band} break
        set band $nearest
    }
    Note "band $band at tail code $tail, f(VDD/2) [format %.2f [expr {[dict get $measured $band] / 1e6}]] MHz"

    # TUNING CURVE
    # on the effective vctrl, the applied less the gates' offset, which is where the frequency of a
    # short run has settled and where a long run ends
    set curve [tuning_curve [file join $dir tuning] $band $tail $middle [list [list [dict get $effective $band] [dict get $measured $band]]]]
    set cpu [Spend $cpu "tuning curve" [dict get $curve cpu]]

    # TRIM
    set trim [trim [file join $dir trim] $band $tail $curve $cpu]
    set vctrl [dict get $trim vctrl]
    set trials [dict get $trim trials]
    set lift [dict get $trim lift]
    set cpu [dict get $trim cpu]

    # ANCHOR
    # ref is placed on the anchor's fb edges, less the ref buffer's delay.
    set folder [file join $dir transistor]
    set state [dict create band $band tail $tail vctrl $vctrl filter_nodes $filter_nodes]
    set anchor [anchor $folder $context $state $lift $cpu]
    set state [dict get $anchor state]
    set cpu [dict get $anchor cpu]
    set buffer_delay [dict get $anchor buffer_delay]
    set delay [dict get $anchor divider_delay]

    set parameters [model_parameters $dir $band $tail $vctrl $curve $delay]
    set cpu [expr {$cpu + [dict get $parameters cpu]}]
    set pump_current [dict get $parameters pump_current]
    set varactor_load [dict get $parameters varactor_load]
    dict set parameters vctrl [fit::vctrl_at $curve $target]
    set first [lindex [dict get $anchor fb] 0]
    if {$first - $buffer_delay < 0.5e-9} {
        return -code error "settle::bench: the first fb edge at [format %.3g $first] s leaves no room for ref"
    }

    # LOOP TRIM
    # In the loop the varactors' charge under swing comes from the filter, not from a source, and
    # lifts vctrl by some 40 mV in the first cycles, so the frequency of the anchor from 12 to 24 ns
    # corrects the preset once more on the curve's slope. The fb edges follow the frequency.
    set loop_frequency [dict get $anchor loop_frequency]
    set correction [expr {($target - $loop_frequency) / [slope $curve $vctrl]}]
    Note [format "vctrl preset moved by %.2f mV" [expr {$correction * 1e3}]]
    set vctrl [expr {$vctrl + $correction}]
    if {$preset_shift != 0.0} {
        Note [format "vctrl preset moved by a further %.2f mV (LOOP_PRESET_SHIFT)" [expr {$preset_shift * 1e3}]]
        set vctrl [expr {$vctrl + $preset_shift}]
    }
    dict set state vctrl $vctrl
    set first [expr {$first * $loop_frequency / $target}]

    # TEN CYCLES
    set stop [expr {$first + ($edges - 1) * $period + 1e-9}]
    set runs [dict create]
    foreach {name shift} [list unstepped 0.0 stepped $step_size] {
        set rises {}
        for {set k 0} {$k < $edges} {incr k} {
            lappend rises [expr {$first - $buffer_delay + $k * $period + ($k >= $step_edge ? $shift : 0.0)}]
        }
        write_transistor_deck [file join $folder $name.sp] $context $state $rises $stop 1
        lassign [run $folder $name] run_cpu data
        set cpu [expr {$cpu + $run_cpu}]
        Note "transistor run $name [format %.1f $run_cpu] CPU-s"
        set t [dict get $data time]
        set ref [wave::crossings $t [dict get $data v(ref)] $middle rise]
        set fb [wave::crossings $t [dict get $data v(fb)] $middle rise]
        dict set runs $name phases [phases $ref $fb $period]
        dict set runs $name counts [cycle_counts [tank_rises $data] $fb]
        if {$name eq "unstepped"} {
            set supply [lmap current [dict get $data i(vdd)] { expr {-$current} }]
            set power [expr {$vdd * [wave::mean $t $supply [expr {$first + $period}] [expr {$first + ($edges - 1) * $period}]]}]
        }
    }
    set unstepped [dict get $runs unstepped phases]
    set stepped [dict get $runs stepped phases]
    set transistor [lrange [response $stepped $unstepped] $step_edge end]
    set counts [concat [dict get $runs unstepped counts] [dict get $runs stepped counts]]
    Note "phases without the step (ps): [lmap p $unstepped { format %.2f [expr {$p * 1e12}] }]"
    Note "transistor response (ps): [lmap p $transistor { format %.2f [expr {$p * 1e12}] }]"
    Note "tank cycles per fb cycle: $counts"

    # FALLBACK POWER
    set fallback [dict replace $state tail $fallback_tail]
    set short_stop [expr {$first + $period + 0.5e-9}]
    set rises [lmap k {0 1} { expr {$first - $buffer_delay + $k * $period} }]
    write_transistor_deck [file join $folder fallback.sp] $context $fallback $rises $short_stop 1
    lassign [run $folder fallback] run_cpu data
    set cpu [Spend $cpu "fallback power" $run_cpu]
    set t [dict get $data time]
    set supply [lmap current [dict get $data i(vdd)] { expr {-$current} }]
    set fallback_power [expr {$vdd * [wave::mean $t $supply $first [expr {$first + $period}]]}]

    # MODEL'S RUN OF THE STEP
    set folder [file join $dir model]
    file mkdir $folder
    set first_model [model_first_edge $target $delay]
    set stop [expr {$first_model + ($edges - 1) * $period + 1e-9}]
    foreach {name shift} [list unstepped 0.0 stepped $step_size] {
        set rises {}
        for {set k 0} {$k < $edges} {incr k} {
            lappend rises [expr {$first_model + $k * $period + ($k >= $step_edge ? $shift : 0.0)}]
        }
        write_model_deck [file join $folder $name.sp] $context $parameters $rises $stop
        lassign [run $folder $name] run_cpu data
        set cpu [Spend $cpu "model run" $run_cpu]
        set t [dict get $data time]
        dict set runs model_$name [phases [wave::crossings $t [dict get $data v(ref)] $middle rise] \
            [wave::crossings $t [dict get $data v(fb)] $middle rise] $period]
    }
    set model [lrange [response [dict get $runs model_stepped] [dict get $runs model_unstepped]] $step_edge end]
    Note "model response (ps): [lmap p $model { format %.2f [expr {$p * 1e12}] }]"

    # SETTLING RUN
    set folder [file join $dir settling]
    file mkdir $folder
    fit::kit_cells $folder {sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__inv_1}
    set start_frequency [expr {[dict get $curve f_centre] - [dict get $curve f_span] * tanh(($middle - [dict get $curve v_centre]) / [dict get $curve v_width])}]
    set first_settle [model_first_edge $start_frequency $delay]
    set rises {}
    for {set rise [expr {$first_settle - $settle_error - $buffer_delay}]} {$rise < $settle_stop} {set rise [expr {$rise + $period}]} {
        if {$rise >= 0.2e-9} { lappend rises $rise }
    }
    write_settling_deck [file join $folder settling.sp] $context $parameters $rises $settle_stop
    lassign [run $folder settling] run_cpu data
    set cpu [expr {$cpu + $run_cpu}]
    Note "settling run [format %.1f $run_cpu] CPU-s"
    set t [dict get $data time]
    set end [lindex $t end]
    # ten reference edges that end half a period before the run, so that each has its fb edge
    set to [expr {$end - $period / 2.0}]
    set from [expr {$to - 10 * $period}]
    set ref [wave::crossings $t [dict get $data v(ref)] $middle rise]
    set fb [wave::crossings $t [dict get $data v(fb)] $middle rise]
    set last_ref [lmap edge $ref { if {$edge < $from || $edge >= $to} continue; set edge }]
    set settle_phases [phases $last_ref $fb $period]
    set inside [lmap edge $fb { if {$edge < $from - $period / 2.0 || $edge >= $to + $period / 2.0} continue; set edge }]
    if {[llength $inside] < 10} {
        return -code error "settle::bench: [llength $inside] fb edges in the settling run's last ten cycles"
    }
    set settle_frequency [expr {$ratio * ([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
    set settle_phase [tcl::mathfunc::max {*}[lmap p $settle_phases { expr {abs($p)} }]]
    set deviation [tcl::mathfunc::max {*}[lmap p [dict get $data v(phase)] { expr {abs($p)} }]]

    # FIGURES
    puts "band = $band"
    puts "tail_code = $tail"
    puts [format "vctrl_v = %.5f" $vctrl]
    puts [format "divider_delay_ps = %.1f" [expr {$delay * 1e12}]]
    puts [format "pump_current_ua = %.1f" [expr {$pump_current * 1e6}]]
    puts [format "varactor_load_pf = %.3f" [expr {$varactor_load * 1e12}]]
    puts [format "frequency_mhz = %.4f" [expr {$settle_frequency / 1e6}]]
    puts [format "phase_error_ps = %.2f" [expr {$settle_phase * 1e12}]]
    puts [format "phase_max_rad = %.1f" $deviation]
    puts [format "divide_ratio = %d" [divide_ratio $counts $ratio]]
    puts [format "correction_sign = %d" [correction_sign $transistor]]
    puts [format "trim_trials = %d" [llength $trials]]
    puts [format "trim_error_mhz = %.4f" [expr {([lindex $trials end 1] - $target) / 1e6}]]
    puts [format "drift_ps = %.2f" [expr {[drift $unstepped] * 1e12}]]
    puts [format "step_error_pct = %.2f" [step_error_pct $model $transistor]]
    puts [format "preset_shift_mv = %.2f" [expr {$preset_shift * 1e3}]]
    puts [format "step_ps = %.1f" [expr {$step_size * 1e12}]]
    set index 0
    foreach value $transistor {
        puts [format "response_%d_ps = %.3f" [incr index] [expr {$value * 1e12}]]
    }
    puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
    puts [format "power_fallback_mw = %.3f" [expr {$fallback_power * 1e3}]]
    puts [format "cpu_s = %.1f" $cpu]
}
