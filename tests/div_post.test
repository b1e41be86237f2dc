package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure div_post.tcl]

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Signal that starts at low and steps at each edge time, the first step rising,
# with linear ramps of width ramp centred on the edges.
proc stepped {times edges low high ramp} {
    set half [expr {$ramp / 2.0}]
    set index 0
    set count [llength $edges]
    lmap time $times {
        while {$index < $count && [lindex $edges $index] + $half <= $time} {
            incr index
        }
        set level [expr {$index % 2 ? $high : $low}]
        if {$index < $count && [lindex $edges $index] - $half < $time} {
            set fraction [expr {($time - [lindex $edges $index] + $half) / $ramp}]
            set target [expr {$index % 2 ? $low : $high}]
            set level [expr {$level + $fraction * ($target - $level)}]
        }
        set level
    }
}

proc later {edges delay} {
    lmap edge $edges {expr {$edge + $delay}}
}

proc rises {edges} {
    set index -1
    lmap edge $edges {
        if {[incr index] % 2} continue
        set edge
    }
}

# Chain of ideal stages behind a 4.8 GHz tank with these stage delays, stage 1
# first. Each divide-by-two stage toggles on its input's rising edges, and the
# converter follows both edges of its input. The last stage divides by four.
proc chain_file {directory vdd delays {columns {tank stage1 stage2 clk1g clk500m fb current}}} {
    lassign $delays stage1_delay stage2_delay convert_delay tspc_delay div4_delay
    set period [expr {1.0 / 4.8e9}]
    set stop 24e-9
    set step 4e-12
    set times {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        lappend times [expr {$k * $step}]
    }
    set tank_rises {}
    for {set k 0} {$k * $period <= $stop} {incr k} {
        lappend tank_rises [expr {$k * $period}]
    }

    set stage1 [later $tank_rises $stage1_delay]
    set stage2 [later [rises $stage1] $stage2_delay]
    set clk1g [later $stage2 $convert_delay]
    set clk500m [later [rises $clk1g] $tspc_delay]
    set feedback [later [rises [rises $clk500m]] $div4_delay]

    set pi [expr {acos(-1.0)}]
    set signals [dict create \
        tank [lmap time $times {expr {sin(2.0 * $pi * 4.8e9 * $time)}}] \
        stage1 [stepped $times $stage1 -0.3 0.3 10e-12] \
        stage2 [stepped $times $stage2 -0.3 0.3 15e-12] \
        clk1g [stepped $times $clk1g 0.0 $vdd 40e-12] \
        clk500m [stepped $times $clk500m 0.0 $vdd 40e-12] \
        fb [stepped $times $feedback 0.0 $vdd 60e-12] \
        current [lmap time $times {expr {1.5e-3 + 0.4e-3 * sin(2.0 * $pi * 150e6 * $time)}}]]

    set channel [open [file join $directory div.txt] w]
    puts $channel "time [join $columns]"
    set index 0
    foreach time $times {
        set row [list [format %.10e $time]]
        foreach column $columns {
            lappend row [format %.10e [lindex [dict get $signals $column] $index]]
        }
        puts $channel [join $row]
        incr index
    }
    close $channel
}

set scratch [makeDirectory div_post]
set delays {40e-12 45e-12 150e-12 100e-12 400e-12}
set total [expr {(40 + 45 + 150 + 100 + 400) * 1e-3}]

# COUNTS

test counts-1 {32 tank cycles in each fb cycle} -body {
    set tank {}
    for {set k 0} {$k < 100} {incr k} {lappend tank [expr {double($k)}]}
    div::cycle_counts $tank {3.5 35.5 67.5}
} -result {32 32}

test counts-2 {a slipped cycle shows in its own count} -body {
    set tank {}
    for {set k 0} {$k < 100} {incr k} {lappend tank [expr {double($k)}]}
    div::cycle_counts $tank {3.5 34.5 67.5}
} -result {31 33}

test counts-3 {one fb edge must fail} -body {
    div::cycle_counts {1 2 3} {1.5}
} -returnCodes error -match glob -result {*two are needed}

test worst-1 {the count farthest from 32 wins, low first} -body {
    div::worst_count {32 30 33} 32
} -result 30

test worst-2 {the count farthest from 32 wins, low last} -body {
    div::worst_count {33 32 30} 32
} -result 30

test worst-3 {the count farthest from 32 wins, high} -body {
    list [div::worst_count {31 34 32} 32] [div::worst_count {34 31 32} 32]
} -result {34 34}

test worst-4 {no counts must fail} -body {
    div::worst_count {} 32
} -returnCodes error -result {div::worst_count: no counts}

# DELAY

test trace-1 {delay adds up the stages back to the tank rising crossing} -body {
    # tank rises every 10, stage 1 toggles 2 after each, stage 2 3 after stage 1 rises,
    # fb 0.5 after stage 2
    set tank {0 10 20 30 40 50 60 70 80}
    set stage1 {2 12 22 32 42 52 62 72 82}
    set stage2 {25 45 65}
    set feedback 65.5
    div::trace_delay $feedback [list $stage2 $stage1] $tank
} -result 5.5

test trace-2 {an earlier stage edge is not taken for the causal one} -body {
    # with stage 2 at 65 the latest stage 1 edge is 62, not 52
    set tank {0 10 20 30 40 50 60 70}
    div::trace_delay 66 [list {45 65} {42 52 62}] $tank
} -result 6

test trace-3 {a stage without an earlier edge must fail} -body {
    div::trace_delay 5 [list {6 7} {1 2}] {0 1}
} -returnCodes error -match glob -result {*stage 1 has no edge*}

test trace-4 {no tank crossing before the first stage must fail} -body {
    div::trace_delay 50 [list {40} {30}] {35 45}
} -returnCodes error -match glob -result {*no tank rising crossing*}

# WHOLE FILE

test figures-1 {ideal chain gives f/32, 32, the summed delay and the mean current} -body {
    chain_file $scratch 1.71 $delays
    set figures [div::figures $scratch 1.71]
    list [within [dict get $figures fb_mhz] 150.0 0.01] [dict get $figures ratio] \
        [within [dict get $figures delay_ns] $total 0.002] \
        [within [dict get $figures current_ma] 1.5 0.001]
} -result {ok 32 ok ok}

test figures-2 {a slower stage lengthens the delay by exactly its own change} -body {
    chain_file $scratch 1.8 {40e-12 45e-12 150e-12 100e-12 800e-12}
    within [dict get [div::figures $scratch 1.8] delay_ns] [expr {$total + 0.4}] 0.002
} -result ok

test figures-3 {fb at the wrong level for vdd finds no edges and fails} -body {
    chain_file $scratch 1.0 $delays
    div::figures $scratch 2.5
} -returnCodes error -match glob -result {*fb rising edges*three are needed}

test figures-4 {a missing column must fail} -body {
    chain_file $scratch 1.8 $delays {tank stage1 stage2 clk1g clk500m fb}
    div::figures $scratch 1.8
} -returnCodes error -result {div: div.txt has no column current}

test figures-5 {a missing file must fail} -body {
    file delete [file join $scratch div.txt]
    div::figures $scratch 1.8
} -returnCodes error -match glob -result {*no such file*}

test figures-6 {a garbled file must fail} -body {
    set channel [open [file join $scratch div.txt] w]
    puts $channel "time tank stage1 stage2 clk1g clk500m fb current"
    puts $channel "0 0 0 0 0 0 0 oops"
    close $channel
    div::figures $scratch 1.8
} -returnCodes error -match glob -result {*not a number*}

removeDirectory div_post
cleanupTests
