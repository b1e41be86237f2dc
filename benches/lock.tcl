#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]
source [file join $root benches settle.tcl]

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "lock: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

set header  [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set rundir  [require_env SIGNOFF_DIR]
set vdd     [require_env SIGNOFF_VDD]

# PRESETS
# Band and tail code come from the osc and startup benches at typical. vctrl is fitted, except in
# bring-up, where it is the preset below.
array set preset {
    band_code  6
    tail_code  16
    vctrl      0.80
    phase_ns   1.0
    stop_ns    280
    step_ps    5
}
foreach arg $argv {
    if {[regexp {^(\w+)=(.+)$} $arg -> key value] && [info exists preset($key)]} {
        set preset($key) $value
    } else {
        error "lock: unknown argument $arg"
    }
}

set period_ns 8.0

proc bits {value count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {($value >> $i) & 1}]
    }
    return $result
}

# BRING-UP
# LOCK_MODEL names blocks that the behavioural models of model/blocks.spice replace
# (pfd pump filter osc divider), as used while the loop was first closed.
set swapped {}
if {[info exists env(LOCK_MODEL)]} {
    set swapped $env(LOCK_MODEL)
    foreach block $swapped {
        if {$block ni {pfd pump filter osc divider}} { error "lock: LOCK_MODEL names an unknown block $block" }
    }
    if {"divider" in $swapped && "osc" ni $swapped} { error "lock: the model divider needs the model oscillator" }
}
if {[info exists env(LOCK_STOP_NS)]} { set preset(stop_ns) $env(LOCK_STOP_NS) }
set osc_model "gain=-160e6 v0=0.9"
if {[info exists env(LOCK_OSC)]} { set osc_model $env(LOCK_OSC) }

proc write_mixed_top {out} {
    global root swapped osc_model
    puts $out ".include [file join $root model blocks.spice]"
    set text [read [set f [open [file join $root circuits pll.spice]]]][close $f]
    set lines {}
    foreach line [split $text \n] {
        set words [split [string trim $line]]
        switch -glob -- [lindex $words 0] {
            .subckt { set line [regsub {^\.subckt pll } $line ".subckt pll_mixed "] }
            xpfd - xpump - xfilter {
                set block [string range [lindex $words 0] 1 end]
                if {$block in $swapped} { set line "$line\_model" }
            }
            xvco {
                if {"osc" in $swapped} {
                    set fb [expr {"divider" in $swapped ? "fb" : "fb_model"}]
                    set line "xvco p n $fb vctrl vdd vss osc_model $osc_model"
                }
            }
            xdivider {
                if {"divider" in $swapped} { set line "* divider replaced by the model oscillator's fb" }
            }
        }
        lappend lines $line
    }
    puts $out [join $lines \n]
    return pll_mixed
}

# KIT CELLS OF THE BENCH
# signoff's netlist holds the kit cells that the blocks use; the bench's own buffers are copied here.
proc write_kit_cells {path names} {
    if {![info exists ::env(PDK_ROOT)]} { error "lock: PDK_ROOT is not set" }
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [read [set f [open $library]]][close $f]
    set out [open $path w]
    foreach name $names {
        set start [string first "\n.subckt $name " $text]
        set stop [string first "\n.ends" $text $start]
        if {$start < 0 || $stop < 0} {
            error "lock: $name is not in $library"
        }
        puts $out [string range $text [expr {$start + 1}] [expr {$stop + 5}]]
    }
    close $out
}

# DECK
proc write_deck {path stop_ns ref_delay_ns} {
    global header netlist root vdd preset
    set out [open $path w]
    puts $out "lock testbench"
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out ".include [file join $::rundir bench_cells.spice]"
    foreach level {vco divider pll} {
        puts $out ".include [file join $root circuits $level.spice]"
    }
    puts $out "vdd vdd 0 $vdd"
    puts $out "iiref vdd iref 20u"

    # code lines through kit buffers, from sources with real edges
    set lines {}
    foreach bit [bits $preset(band_code) 4] index {0 1 2 3} { lappend lines b$index $bit }
    foreach bit [bits $preset(tail_code) 5] index {0 1 2 3 4} { lappend lines t$index $bit }
    lappend lines vc_hold 0 pd_clk 0 cp_en 1
    foreach {name bit} $lines {
        puts $out "v_$name ${name}_drive 0 [expr {$bit * $vdd}]"
        puts $out "x_$name ${name}_drive 0 0 vdd vdd $name sky130_fd_sc_hd__buf_2"
    }

    # reference clock: 100 ps edges through 50 ohm into a kit buffer
    set high [expr {$::period_ns / 2 - 0.1}]
    puts $out "v_ref ref_drive 0 pulse(0 $vdd ${ref_delay_ns}n 100p 100p ${high}n ${::period_ns}n)"
    puts $out "r_ref ref_drive ref_in 50"
    puts $out "x_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4"

    set top pll
    if {[llength $::swapped]} {
        set top [write_mixed_top $out]
    }
    puts $out "xpll ref iref b0 b1 b2 b3 t0 t1 t2 t3 t4 cp_en vc_hold pd_clk fb pd_out phase_bad phase_early outp outn vdd 0 $top"
    puts $out "c_outp outp 0 100f"
    puts $out "c_outn outn 0 100f"
    puts $out "c_fb_logic fb 0 10f"

    # preset state: every filter node at the preset vctrl, and a 0.4 pC pulse across the tank, as in
    # the osc bench, because a noiseless run does not leave the balanced point
    set v $preset(vctrl)
    if {"filter" ni $::swapped} {
        settle::preset_filter $out xpll. [settle::filter_nodes [file join $root circuits filter.spice]] $v
    } else {
        settle::preset_filter $out xpll. {c1} $v
    }
    if {"osc" ni $::swapped} {
        puts $out "ikick xpll.p xpll.n pulse(0 2m 0.1n 0.05n 0.05n 0.2n 1)"
    }

    # the PFD starts idle: its reset is held at the operating point and released at once
    if {"pfd" ni $::swapped} {
        puts $out ".ic v(xpll.xpfd.reset_n)=0"
    }

    # a balanced CML stage stays balanced in a noiseless run, so each gets a state
    if {"divider" ni $::swapped} {
        puts $out ".ic v(xpll.xdivider.xcml4g.masterp)=$vdd v(xpll.xdivider.xcml4g.mastern)=[expr {$vdd - 0.6}]"
        puts $out ".ic v(xpll.xdivider.xcml2g.masterp)=$vdd v(xpll.xdivider.xcml2g.mastern)=[expr {$vdd - 0.5}]"
    }

    # KLU takes about a third off the run, and the run has no noise analysis.
    # The behavioural oscillator stalls the time step near 300 ns at reltol 1e-3, so model runs are tighter.
    set reltol [expr {"osc" in $::swapped ? "1e-4" : "1e-3"}]
    puts $out ".options method=trap reltol=$reltol klu"
    # keeping every node of 300k time points takes 6 GB, so only what is measured is saved
    puts $out ".save v(ref) v(fb) v(xpll.vctrl) v(xpll.p) v(xpll.n) i(vdd)"
    puts $out ".tran $preset(step_ps)p ${stop_ns}n 0 $preset(step_ps)p"
    puts $out ".control"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "run"
    puts $out "wrdata waves.txt v(ref) v(fb) v(xpll.vctrl) v(xpll.p) v(xpll.n) i(vdd)"
    puts $out ".endc"
    puts $out ".end"
    close $out
}

proc run_deck {name} {
    global rundir
    set spiceinit [open [file join $rundir .spiceinit] w]
    puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $spiceinit
    set log [file join $rundir $name.log]
    if {[catch {exec sh -c "cd '$rundir' && ngspice -b $name.sp > '$log' 2>&1"} message]} {
        error "lock: ngspice failed on $name ($message); see $log"
    }
    set text [read [set f [open $log]]][close $f]
    if {[regexp -nocase {(^|\n)\s*error[^\n]*} $text match]} {
        error "lock: ngspice reported [string trim $match] in $log"
    }
    file rename -force [file join $rundir waves.txt] [file join $rundir $name.txt]
    return [wave::read [file join $rundir $name.txt]]
}


# FIGURES over the last ten reference cycles
proc lock_figures {waves} {
    global vdd period_ns rundir
    set t [dict get $waves time]
    set stop [expr {[lindex $t end]}]
    set from [expr {$stop - 10 * $period_ns * 1e-9 - 0.5e-9}]
    set tank {}
    foreach p [dict get $waves v(xpll.p)] n [dict get $waves v(xpll.n)] { lappend tank [expr {$p - $n}] }
    set frequency [wave::frequency $t $tank 0.0 $from $stop]
    set offsets [wave::edge_offsets $t [dict get $waves v(ref)] $t [dict get $waves v(fb)] [expr {$vdd / 2}] $from $stop]
    if {[llength $offsets] < 9} {
        error "lock: only [llength $offsets] reference edges in the last ten cycles"
    }
    set worst 0.0
    set sum 0.0
    foreach offset $offsets {
        set sum [expr {$sum + $offset}]
        if {abs($offset) > $worst} { set worst [expr {abs($offset)}] }
    }
    set mean [expr {$sum / [llength $offsets]}]
    set spread 0.0
    foreach offset $offsets {
        if {abs($offset - $mean) > $spread} { set spread [expr {abs($offset - $mean)}] }
    }
    set supply [lmap current [dict get $waves i(vdd)] { expr {-$current} }]
    set power [expr {$vdd * [wave::mean $t $supply $from $stop]}]
    set vctrl [wave::mean $t [dict get $waves v(xpll.vctrl)] $from $stop]

    puts "frequency_mhz = [format %.4f [expr {$frequency / 1e6}]]"
    puts "phase_error_ps = [format %.2f [expr {$worst * 1e12}]]"
    puts "phase_mean_ps = [format %.2f [expr {$mean * 1e12}]]"
    puts "phase_spread_ps = [format %.2f [expr {$spread * 1e12}]]"
    puts "phase_trend_ps = [format %.2f [expr {[settle::trend $offsets] * 1e12}]]"
    puts "vctrl_v = [format %.4f $vctrl]"
    puts "power_mw = [format %.2f [expr {$power * 1e3}]]"

    # per-cycle phase for the plot
    set plot [open [file join $rundir lock_phase.txt] w]
    foreach offset [wave::edge_offsets $t [dict get $waves v(ref)] $t [dict get $waves v(fb)] [expr {$vdd / 2}] 0 $stop] \
            edge [wave::crossings $t [dict get $waves v(ref)] [expr {$vdd / 2}] rise] {
        if {$offset eq "" || $edge eq ""} break
        puts $plot "$edge $offset"
    }
    close $plot
}

# Reference edges up to half a period before a run's end, so that each has its fb edge, and the
# phase at the PFD of each.
proc run_edges {run period level} {
    set times [dict get $run time]
    set end [expr {[lindex $times end] - $period / 2.0}]
    set references [lmap edge [wave::crossings $times [dict get $run v(ref)] $level rise] { if {$edge >= $end} continue; set edge }]
    list $references [settle::phases $references [wave::crossings $times [dict get $run v(fb)] $level rise] $period]
}

proc run_phases {run period level} {
    lindex [run_edges $run $period $level] 1
}

# BRING-UP RUNS
# A tri-state PFD keeps whichever order of edges it saw first, so the run must show it a ref edge
# before any fb edge. The first run finds that fb edge, and ref is placed the phase error ahead of it.
if {[llength $swapped]} {
    write_kit_cells [file join $rundir bench_cells.spice] {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4}
    write_deck [file join $rundir anchor.sp] 20 100
    set waves [run_deck anchor]
    set fb_edges [wave::crossings [dict get $waves time] [dict get $waves v(fb)] [expr {$vdd / 2}] rise]
    if {![llength $fb_edges]} {
        error "lock: fb shows no rising edge in the first 20 ns"
    }
    set anchor [expr {[lindex $fb_edges 0] * 1e9}]
    # 0.3 ns is the kit buffer's delay on ref, rounded to 1 ps because breakpoints at odd times stall the step
    set ref_delay_ns [format %.3f [expr {$anchor - $preset(phase_ns) - 0.3}]]
    if {$ref_delay_ns < 0.2} {
        error "lock: the first fb edge at $anchor ns leaves no room for a ref edge $preset(phase_ns) ns ahead"
    }
    write_deck [file join $rundir lock.sp] $preset(stop_ns) $ref_delay_ns
    lock_figures [run_deck lock]
    exit 0
}

set context [fit::context]
set band $preset(band_code)
set tail $preset(tail_code)
set middle [expr {$vdd / 2.0}]
set target 4e9
set period [expr {$period_ns * 1e-9}]
set phase [expr {$preset(phase_ns) * 1e-9}]
set stop [expr {$preset(stop_ns) * 1e-9}]
set fits [file join $rundir fits]
set cpu 0.0

# TUNING CURVE AND TRIM
set curve [settle::tuning_curve [file join $fits tuning] $band $tail $middle]
set cpu [settle::Spend $cpu "tuning curve" [dict get $curve cpu]]
set trim [settle::trim [file join $fits trim] $band $tail $curve $cpu]
set vctrl [dict get $trim vctrl]
set lift [dict get $trim lift]
set cpu [dict get $trim cpu]
set slope [settle::slope $curve $vctrl]

# ANCHOR
# The loop's own frequency in the anchor moves the preset once more on the curve's slope, as in
# the loop bench.
set state [dict create band $band tail $tail vctrl $vctrl \
    filter_nodes [settle::filter_nodes [file join $root circuits filter.spice]]]
set anchor [settle::anchor [file join $rundir transistor] $context $state $lift $cpu]
set state [dict get $anchor state]
set cpu [dict get $anchor cpu]
set buffer_delay [dict get $anchor buffer_delay]
set delay [dict get $anchor divider_delay]
set loop_frequency [dict get $anchor loop_frequency]
set first [expr {[lindex [dict get $anchor fb] 0] * $loop_frequency / $target}]
set lock_vctrl [expr {$vctrl + ($target - $loop_frequency) / $slope}]
if {$first - $phase - $buffer_delay < 0.2e-9} {
    error "lock: the first fb edge at [format %.3g $first] s leaves no room for a ref edge $preset(phase_ns) ns ahead"
}

set parameters [settle::model_parameters $fits $band $tail $vctrl $curve $delay]
set cpu [settle::Spend $cpu "pump and load" [dict get $parameters cpu]]
set model_lock [fit::vctrl_at $curve $target]

# FILTER PRESET
# A phase error started from lock leaves a slow tail, the loop's pole near the filter's zero: the
# model's run from lock with 1 ns still reads 86 ps from 300 to 500 ns at typical. The charge that
# the phase error pumps into the filter drives it, so the filter starts that charge short of lock
# and ends at lock. Two model runs, from lock and from 20 mV off it, give the offset that cancels
# their phases from 300 to 500 ns by least squares.
proc model_run {name offset lead stop} {
    global fits context parameters model_lock period middle target
    set run [dict replace $parameters vctrl [expr {$model_lock + $offset}]]
    set curve_frequency [expr {[dict get $run f_centre] - [dict get $run f_span] * tanh(([dict get $run vctrl] - [dict get $run v_centre]) / [dict get $run v_width])}]
    set first [settle::model_first_edge $curve_frequency [dict get $run divider_delay]]
    set rises {}
    for {set rise [expr {$first - $lead}]} {$rise < $stop} {set rise [expr {$rise + $period}]} {
        lappend rises $rise
    }
    settle::write_model_deck [file join $fits $name.sp] $context $run $rises $stop
    lassign [settle::run $fits $name] run_cpu data
    list $run_cpu {*}[run_edges $data $period $middle]
}

set search_stop 500e-9
set window_start 300e-9
set step 0.02
set phases {}
foreach name {model_lock model_moved} offset [list 0.0 $step] {
    lassign [model_run $name $offset $phase $search_stop] run_cpu references run_phases
    set cpu [settle::Spend $cpu $name $run_cpu]
    lappend phases [lmap value $run_phases reference $references { expr {$reference >= $window_start ? $value : [continue]} }]
}
set offset [settle::preset_offset {*}$phases $step]
if {abs($offset) > 0.1} {
    error "lock: the model asks for a filter preset [format %.1f [expr {$offset * 1e3}]] mV from lock, beyond 100 mV"
}
settle::Note [format "filter preset %.2f mV from lock, model phases from 300 to 500 ns up to %.1f ps at lock" \
    [expr {$offset * 1e3}] [expr {[tcl::mathfunc::max {*}[lmap value [lindex $phases 0] { expr {abs($value)} }]] * 1e12}]]

# LOCK RUN
dict set state vctrl [expr {$lock_vctrl + $offset}]
set rises {}
for {set rise [expr {$first - $phase - $buffer_delay}]} {$rise < $stop} {set rise [expr {$rise + $period}]} {
    lappend rises $rise
}
set folder [file join $rundir transistor]
settle::write_transistor_deck [file join $folder lock.sp] $context $state $rises $stop 1
lassign [settle::run $folder lock] run_cpu waves
set cpu [settle::Spend $cpu "lock run" $run_cpu]
lock_figures $waves

# MODEL'S RUN OF THE SAME START
# The fitted oscillator and dividers, the behavioural PFD and pump and the kit filter, from the same
# preset and the transistor run's first phase at the PFD, run on to the search's stop. Each run's
# phase is taken from its own settled value, the mean of its last ten cycles.
set transistor [run_phases $waves $period $middle]
lassign [model_run model $offset [lindex $transistor 0] $search_stop] run_cpu model_references model
set cpu [settle::Spend $cpu "model run" $run_cpu]
set count [expr {min([llength $transistor], [llength $model])}]
if {$count < 20} {
    error "lock: only $count reference cycles in both runs"
}
# the model's largest phase after the transistor run's last edge shows what a longer run would add
set later [lmap value [lrange $model $count end] { expr {abs($value)} }]
if {![llength $later]} {
    error "lock: the model run has no edge after the transistor run's"
}
set responses {}
foreach run [list $transistor $model] {
    set run [lrange $run 0 [expr {$count - 1}]]
    set tail_phases [lrange $run end-9 end]
    set settled [expr {[tcl::mathop::+ {*}$tail_phases] / [llength $tail_phases]}]
    lappend responses [lmap value $run { expr {$value - $settled} }]
}
lassign $responses transistor_response model_response
set plot [open [file join $rundir model_phase.txt] w]
foreach a $transistor_response b $model_response { puts $plot "$a $b" }
close $plot
puts "preset_offset_mv = [format %.2f [expr {$offset * 1e3}]]"
puts "model_after_stop_ps = [format %.2f [expr {[tcl::mathfunc::max {*}$later] * 1e12}]]"
puts "step_error_pct = [format %.2f [settle::step_error_pct $model_response $transistor_response]]"
puts "cpu_s = [format %.1f $cpu]"
