package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root measure wave.tcl]
source [file join $root benches settle.tcl]
source [file join $root model fit.tcl]

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc all_within {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, [llength $expected] expected"
    }
    foreach value $values want $expected {
        set verdict [within $value $want $tolerance]
        if {$verdict ne "ok"} {return $verdict}
    }
    return ok
}

# Tank rising crossings at 4.0 GHz and fb edges every 32 of them, 10 ps after the crossing.
proc tank_and_fb {cycles} {
    set tank {}
    set fb {}
    for {set i 0} {$i < 32 * $cycles + 1} {incr i} {
        lappend tank [expr {$i * 250e-12}]
        if {$i % 32 == 0} { lappend fb [expr {$i * 250e-12 + 10e-12}] }
    }
    list $tank $fb
}

# PHASES

test phases-known {fb less ref at each reference edge} -body {
    all_within [settle::phases {0 8e-9 16e-9} {10e-12 8.02e-9 15.97e-9}] {10e-12 20e-12 -30e-12} 1e-15
} -result ok

test phases-sign {a lagging fb gives a positive phase, a leading one a negative phase} -body {
    list [expr {[settle::phases {1e-9} {1.2e-9}] > 0}] [expr {[settle::phases {1e-9} {0.8e-9}] < 0}]
} -result {1 1}

test phases-nearest {the nearest of several fb edges is taken} -body {
    all_within [settle::phases {8e-9} {0.05e-9 7.9e-9 16.1e-9}] {-0.1e-9} 1e-15
} -result ok

test phases-missing {a missing fb edge fails} -body {
    settle::phases {0 8e-9 16e-9} {10e-12 16.01e-9}
} -returnCodes error -match glob -result {*no feedback edge within half a period*}

test phases-shared {one fb edge cannot serve two reference edges} -body {
    settle::phases {0 3e-9} {1.5e-9} 8e-9
} -returnCodes error -match glob -result {*nearest to two reference edges*}

test phases-garbled {a garbled edge fails} -body {
    settle::phases {0 8e-9} {0 8.0.1e-9}
} -returnCodes error -match glob -result {*not a number*}

test phases-empty {no reference edges fail} -body {
    settle::phases {} {0}
} -returnCodes error -match glob -result {*no reference edges*}

# DIFFERENCE OF TWO RUNS

test response-known {stepped less unstepped, edge by edge} -body {
    all_within [settle::response {-190e-12 -150e-12 -98e-12} {10e-12 11e-12 12e-12}] {-200e-12 -161e-12 -110e-12} 1e-16
} -result ok

test response-unequal {a run with an edge less fails} -body {
    settle::response {1 2 3} {1 2}
} -returnCodes error -match glob -result {*equal counts*}

test response-garbled {a garbled phase fails} -body {
    settle::response {1 x} {1 2}
} -returnCodes error -match glob -result {*not a number*}

# RATIO COUNTING

test counts-known {32 tank cycles in each fb cycle} -body {
    lassign [tank_and_fb 4] tank fb
    settle::cycle_counts $tank $fb
} -result {32 32 32 32}

test counts-missing-edge {a lost tank crossing shows as 31} -body {
    lassign [tank_and_fb 3] tank fb
    settle::cycle_counts [lreplace $tank 40 40] $fb
} -result {32 31 32}

test counts-half {a divider by 16 is counted as 16} -body {
    lassign [tank_and_fb 1] tank fb
    settle::cycle_counts $tank [list [lindex $fb 0] [expr {[lindex $fb 0] + 16 * 250e-12}] [lindex $fb 1]]
} -result {16 16}

test counts-too-few {one fb edge fails} -body {
    settle::cycle_counts {0 1 2} {0.5}
} -returnCodes error -match glob -result {*two are needed*}

test ratio-worst-both-orders {the count furthest from 32 is reported, wherever it stands} -body {
    list [settle::divide_ratio {31 32 32}] [settle::divide_ratio {32 32 31}] \
        [settle::divide_ratio {32 33 31 30}] [settle::divide_ratio {30 31 33 32}] [settle::divide_ratio {32 32}]
} -result {31 31 30 30 32}

test ratio-garbled {a garbled count fails} -body {
    settle::divide_ratio {32 3x2}
} -returnCodes error -match glob -result {*not a number*}

# SIGN

test sign-reduced {a step that shrinks is corrected} -body {
    list [settle::correction_sign {-200e-12 -180e-12 -120e-12}] [settle::correction_sign {200e-12 150e-12}]
} -result {1 1}

test sign-grown {a step that grows or turns larger is not corrected} -body {
    list [settle::correction_sign {-200e-12 -230e-12}] [settle::correction_sign {200e-12 -250e-12}]
} -result {-1 -1}

test sign-no-step {a response without a step fails} -body {
    settle::correction_sign {0 1e-12}
} -returnCodes error -match glob -result {*no step*}

test sign-short {one value fails} -body {
    settle::correction_sign {-200e-12}
} -returnCodes error -match glob -result {*two are needed*}

# STEP ERROR

set transistor {-200e-12 -170e-12 -130e-12 -90e-12}

test error-known {largest gap over the largest transistor response} -body {
    within [settle::step_error_pct {-200e-12 -160e-12 -136e-12 -90e-12} $transistor] 5.0 1e-9
} -result ok

test error-factor-two {a model response twice the transistors' is 100 %} -body {
    within [settle::step_error_pct [lmap value $transistor {expr {2 * $value}}] $transistor] 100.0 1e-9
} -result ok

test error-swapped-sign {a model of the wrong sign is 200 %} -body {
    within [settle::step_error_pct [lmap value $transistor {expr {-$value}}] $transistor] 200.0 1e-9
} -result ok

test error-both-orders {the largest gap is found wherever it stands} -body {
    list [within [settle::step_error_pct {-220e-12 -170e-12 -130e-12 -90e-12} $transistor] 10.0 1e-9] \
        [within [settle::step_error_pct {-200e-12 -170e-12 -130e-12 -70e-12} $transistor] 10.0 1e-9]
} -result {ok ok}

test error-missing-edge {a model run with an edge less fails} -body {
    settle::step_error_pct {-200e-12 -170e-12 -130e-12} $transistor
} -returnCodes error -match glob -result {*equal counts*}

test error-garbled {a garbled value fails} -body {
    settle::step_error_pct {-200e-12 abc -130e-12 -90e-12} $transistor
} -returnCodes error -match glob -result {*not a number*}

test error-flat {a zero transistor response fails} -body {
    settle::step_error_pct {1 2} {0 0}
} -returnCodes error -match glob -result {*zero*}

# DRIFT

test drift-both-orders {largest move from the first phase} -body {
    list [within [settle::drift {1e-12 2e-12 -2e-12 1.5e-12}] 3e-12 1e-18] \
        [within [settle::drift {1e-12 -2e-12 2e-12 1.5e-12}] 3e-12 1e-18]
} -result {ok ok}

test drift-empty {no phases fail} -body {
    settle::drift {}
} -returnCodes error -match glob -result {*no phases*}

test drift-ramp {a phase that moves 0.5 ps a cycle drifts 5 ps over eleven edges, either way} -body {
    set rising [lmap k {0 1 2 3 4 5 6 7 8 9 10} { expr {3e-12 + 0.5e-12 * $k} }]
    set falling [lmap phase $rising { expr {-$phase} }]
    list [within [settle::drift $rising] 5e-12 1e-18] [within [settle::drift $falling] 5e-12 1e-18]
} -result {ok ok}

test drift-garbled {a garbled phase fails} -body {
    settle::drift {1e-12 2e-1x2}
} -returnCodes error -match glob -result {*not a number*}

# TREND

test trend-known {last phase less the first of a record with a known trend} -body {
    within [settle::trend [lmap k {0 1 2 3 4 5 6 7 8 9} { expr {10e-12 - 3.6e-12 * $k + ($k % 2 ? 1e-12 : 0.0)} }]] -31.4e-12 1e-18
} -result ok

test trend-sign {a record run backwards has the opposite trend} -body {
    list [within [settle::trend {-5e-12 -1e-12 2e-12}] 7e-12 1e-18] [within [settle::trend {2e-12 -1e-12 -5e-12}] -7e-12 1e-18]
} -result {ok ok}

test trend-short {one phase fails} -body {
    settle::trend {1e-12}
} -returnCodes error -match glob -result {*two are needed*}

test trend-garbled {a garbled phase fails} -body {
    settle::trend {1e-12 abc 3e-12}
} -returnCodes error -match glob -result {*not a number*}

# BAND AND TRIM

test band-nearest {the band nearest 4.0 GHz, in both orders} -body {
    list [settle::nearest_band {{8 4.05e9} {9 3.99e9} {10 3.93e9}} 4e9] \
        [settle::nearest_band {{10 3.93e9} {9 3.99e9} {8 4.05e9}} 4e9] \
        [settle::nearest_band {{8 4.02e9} {9 3.97e9}} 4e9]
} -result {9 9 8}

test band-garbled {a garbled pair fails} -body {
    settle::nearest_band {{8 4.0.5e9}} 4e9
} -returnCodes error -match glob -result {*not a number*}

test trim-secant {the secant through two trials hits a straight line} -body {
    within [settle::next_vctrl {{0.80 4.01e9} {0.85 3.999e9}} -100e6 4e9] 0.845454545 1e-6
} -result ok

test trim-slope {one trial steps on the given slope} -body {
    within [settle::next_vctrl {{0.80 4.01e9}} -200e6 4e9] 0.85 1e-9
} -result ok

test slope-known {slope of a tanh curve at its centre} -body {
    within [settle::slope {f_centre 4e9 f_span 100e6 v_centre 0.9 v_width 0.5} 0.9] -200e6 1e-3
} -result ok

# GATE LIFT

proc decay {amplitude time_constant stop} {
    set times {}
    set values {}
    for {set i 0} {$i <= 2400} {incr i} {
        set time [expr {$i * $stop / 2400.0}]
        lappend times $time
        lappend values [expr {$amplitude * exp(-$time / $time_constant)}]
    }
    list $times $values
}

test lift-known {an exponential decay is traced back to its start} -body {
    lassign [decay 20e-3 100e-9 24e-9] times values
    lassign [settle::gate_lift $times $values] lift time_constant
    list [within $lift 20e-3 0.05e-3] [within $time_constant 100e-9 1e-9]
} -result {ok ok}

test lift-negative {a negative offset keeps its sign} -body {
    lassign [decay -10e-3 50e-9 24e-9] times values
    within [lindex [settle::gate_lift $times $values] 0] -10e-3 0.05e-3
} -result ok

test lift-growing {an offset still growing gives its last value} -body {
    lassign [decay 20e-3 -100e-9 24e-9] times values
    lassign [settle::gate_lift $times $values] lift time_constant
    list [within $lift [wave::mean $times $values 20e-9 24e-9] 1e-9] $time_constant
} -result {ok Inf}

test lift-garbled {a garbled offset fails} -body {
    settle::gate_lift {0 1e-8 2e-8} {0 x 1}
} -returnCodes error -match glob -result {*not a number*}

test lift-short {a run shorter than 12 ns fails} -body {
    settle::gate_lift {0 5e-9} {1 2}
} -returnCodes error -match glob -result {*shorter than 12 ns*}

# GATE OFFSET

# gp and gn swinging in antiphase about vg plus an offset that steps from early to late at 10 ns.
proc gate_run {early late} {
    set data [dict create]
    foreach column {time v(xpll.xvco.xbank.gp) v(xpll.xvco.xbank.gn) v(xpll.xvco.xbank.vg)} { dict set data $column {} }
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {$i * 10e-12}]
        set offset [expr {$time < 10e-9 ? $early : $late}]
        set swing [expr {0.3 * sin(2 * acos(-1) * 4e9 * $time)}]
        dict lappend data time $time
        dict lappend data v(xpll.xvco.xbank.gp) [expr {0.37 + $offset + $swing}]
        dict lappend data v(xpll.xvco.xbank.gn) [expr {0.37 + $offset - $swing}]
        dict lappend data v(xpll.xvco.xbank.vg) 0.37
    }
    return $data
}

test gate-offset-known {the gates' mean less vg over each window} -body {
    set data [gate_run 12e-3 -2e-3]
    list [within [settle::gate_offset $data 4e-9 8e-9] 12e-3 1e-6] [within [settle::gate_offset $data 12e-9 20e-9] -2e-3 1e-6]
} -result {ok ok}

test gate-offset-missing {a run without vg fails} -body {
    settle::gate_offset [dict remove [gate_run 1e-3 1e-3] v(xpll.xvco.xbank.vg)] 4e-9 8e-9
} -returnCodes error -match glob -result {*no column v(xpll.xvco.xbank.vg)*}

test gate-offset-garbled {a gate value that is not a number fails} -body {
    set data [gate_run 1e-3 1e-3]
    dict set data v(xpll.xvco.xbank.gn) [lreplace [dict get $data v(xpll.xvco.xbank.gn)] 5 5 0.3.7]
    settle::gate_offset $data 4e-9 8e-9
} -returnCodes error -match glob -result {*not a number*}

# FILTER NODES

test filter-nodes {internal nodes from device lines, ports left out} -body {
    settle::filter_nodes [file join $cases settle_filter.spice]
} -result {mid}

test filter-unknown-device {a device line of an unknown kind fails} -body {
    settle::filter_nodes [file join $cases settle_filter_bad.spice]
} -returnCodes error -match glob -result {*unknown kind*}

test filter-missing {a netlist without the filter fails} -body {
    settle::filter_nodes [file join $cases empty.txt]
} -returnCodes error -match glob -result {*no filter level*}

# MODEL EDGE

test model-edge {first fb edge of the model at 4.0 GHz with 0.6 ns of divider delay} -body {
    within [settle::model_first_edge 4e9 0.6e-9] 4.2033e-9 0.0001e-9
} -result ok

test preset-filter {cp, vctrl and each filter node under the prefix} -body {
    set path [file join [temporaryDirectory] preset.sp]
    set out [open $path w]
    settle::preset_filter $out xpll. {r1a c1} 0.825000
    close $out
    set text [string trim [read [set channel [open $path]]][close $channel]]
    file delete $path
    set text
} -result ".ic v(xpll.cp)=0.825000 v(xpll.vctrl)=0.825000\n.ic v(xpll.xfilter.r1a)=0.825000\n.ic v(xpll.xfilter.c1)=0.825000"

# PRESET OFFSET

test preset-offset-known {the offset that brings the late phases to zero along the measured gain} -body {
    within [settle::preset_offset {10e-12 20e-12 30e-12} {5e-12 10e-12 15e-12} 0.02] 0.04 1e-12
} -result ok

test preset-offset-order {the runs swapped give the offset from the other run's side} -body {
    within [settle::preset_offset {5e-12 10e-12 15e-12} {10e-12 20e-12 30e-12} 0.02] -0.02 1e-12
} -result ok

test preset-offset-step-sign {a step the other way gives the offset the other way} -body {
    within [settle::preset_offset {10e-12 20e-12 30e-12} {5e-12 10e-12 15e-12} -0.02] -0.04 1e-12
} -result ok

test preset-offset-least-squares {phases that no offset cancels give the least-squares offset} -body {
    within [settle::preset_offset {10e-12 10e-12} {20e-12 0.0} 0.01] 0.0 1e-12
} -result ok

test preset-offset-counts {unequal counts fail} -body {
    settle::preset_offset {1e-12 2e-12} {1e-12} 0.02
} -returnCodes error -match glob -result {*equal counts*}

test preset-offset-still {a preset that moves no phase fails} -body {
    settle::preset_offset {1e-12 2e-12} {1e-12 2e-12} 0.02
} -returnCodes error -match glob -result {*does not move*}

test preset-offset-garbled {a phase that is not a number fails} -body {
    settle::preset_offset {1e-12 x} {1e-12 2e-12} 0.02
} -returnCodes error -match glob -result {*not a number*}

# LOOP DIVIDER DELAY

# A square wave between low and high with 20 ps ramps that toggles at each edge time, on sorted
# times and edges.
proc square {times edges low high} {
    set values {}
    set index 0
    set level 0.0
    set count [llength $edges]
    foreach time $times {
        while {$index < $count && $time >= [lindex $edges $index] + 10e-12} {
            set level [expr {1.0 - $level}]
            incr index
        }
        set share 0.0
        if {$index < $count && $time > [lindex $edges $index] - 10e-12} {
            set share [expr {($time - [lindex $edges $index] + 10e-12) / 20e-12}]
        }
        set value [expr {$level + ($level < 0.5 ? $share : -$share)}]
        lappend values [expr {$low + $value * ($high - $low)}]
    }
    return $values
}

# Tank at 4.0 GHz for 30 ns, the stages toggling 1/8, 2/8, 4/8 and 6/8 of the delay after each
# tank rise, and fb rising the delay after every 32nd tank rise.
proc chain_run {fb_delay} {
    set times {}
    for {set i 0} {$i <= 6000} {incr i} { lappend times [expr {$i * 5e-12}] }
    set rises {}
    for {set k 0} {$k < 120} {incr k} { lappend rises [expr {$k * 250e-12}] }
    set data [dict create time $times]
    dict set data v(xpll.p) [lmap t $times { expr {0.9 + 0.3 * sin(2 * acos(-1) * 4e9 * $t)} }]
    dict set data v(xpll.n) [lmap t $times { expr {0.9 - 0.3 * sin(2 * acos(-1) * 4e9 * $t)} }]
    foreach {name share} {stage1 0.125 stage2 0.25} {
        set edges [lmap rise $rises { expr {$rise + $share * $fb_delay} }]
        dict set data [dict get $settle::chain_nodes ${name}_p] [square $times $edges 0.6 1.2]
        dict set data [dict get $settle::chain_nodes ${name}_n] [square $times $edges 1.2 0.6]
    }
    foreach {name share} {clk1g 0.5 clk500m 0.75} {
        dict set data [dict get $settle::chain_nodes $name] [square $times [lmap rise $rises { expr {$rise + $share * $fb_delay} }] 0.0 1.8]
    }
    set fb_edges {}
    foreach k {0 16 32 48 64 80 96 112} {
        lappend fb_edges [expr {$k * 250e-12 + $fb_delay}]
    }
    dict set data v(fb) [square $times $fb_edges 0.0 1.8]
    return $data
}

test loop-divider-delay-known {fb rising 400 ps after a tank rise gives 400 ps} -body {
    within [settle::loop_divider_delay [chain_run 400e-12] 1.8 14e-9] 400e-12 1e-12
} -result ok

test loop-divider-delay-shorter {a chain twice as fast is read half as long} -body {
    within [settle::loop_divider_delay [chain_run 200e-12] 1.8 14e-9] 200e-12 1e-12
} -result ok

test loop-divider-delay-missing {a run without a divider node fails} -body {
    set data [chain_run 400e-12]
    settle::loop_divider_delay [dict remove $data [dict get $settle::chain_nodes clk1g]] 1.8 14e-9
} -returnCodes error -match glob -result {*no column v(xpll.xdivider.clk1g)*}

# DIVIDER STATE

test divider-state-known {each storage node's value at the run's first point, in the nodes' order} -body {
    set data [dict create]
    set index 0
    foreach node $settle::divider_nodes {
        dict set data $node [list [expr {$index * 0.25}] 9.0]
        incr index
    }
    set values {}
    foreach {node value} [settle::divider_state $data] { lappend values $value }
    set values
} -result {0.0 0.25 0.5 0.75 1.0 1.25 1.5}

test divider-state-missing {a run without a storage node fails} -body {
    settle::divider_state [dict create v(xpll.xdivider.xtspc.stage1) {0.1}]
} -returnCodes error -match glob -result {*no column v(xpll.xdivider.xtspc.stage2)*}

test divider-state-garbled {a storage node that is not a number fails} -body {
    set data [dict create]
    foreach node $settle::divider_nodes { dict set data $node {1.8} }
    dict set data v(xpll.xdivider.xtspc.qn) {nan?}
    settle::divider_state $data
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
