source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval div {}

# Tank rising crossings in each fb cycle, from one fb rising edge to the next.
proc div::cycle_counts {input_rises feedback_rises} {
    if {[llength $feedback_rises] < 2} {
        return -code error "div::cycle_counts: [llength $feedback_rises] feedback edges, two are needed"
    }
    set counts {}
    foreach start [lrange $feedback_rises 0 end-1] stop [lrange $feedback_rises 1 end] {
        set count 0
        foreach time $input_rises {
            if {$time > $start && $time <= $stop} {incr count}
        }
        lappend counts $count
    }
    return $counts
}

# The count farthest from the target, so a single slipped cycle shows.
proc div::worst_count {counts target} {
    if {[llength $counts] == 0} {
        return -code error "div::worst_count: no counts"
    }
    set worst [lindex $counts 0]
    foreach count $counts {
        if {abs($count - $target) > abs($worst - $target)} {
            set worst $count
        }
    }
    return $worst
}

proc div::Latest {times before} {
    set latest {}
    foreach time $times {
        if {$time >= $before} break
        set latest $time
    }
    return $latest
}

# Walks back from one fb edge through the stages, nearest fb first, taking at
# each stage its latest edge of either direction before the edge it caused,
# and ends on the latest tank rising crossing. Every stage's delay is shorter
# than half its input period, which keeps that choice causal.
proc div::trace_delay {feedback_edge stage_edges tank_rises} {
    set time $feedback_edge
    set stage 0
    foreach edges $stage_edges {
        incr stage
        set time [Latest [lsort -real $edges] $time]
        if {$time eq ""} {
            return -code error "div::trace_delay: stage $stage has no edge before $feedback_edge"
        }
    }
    set start [Latest [lsort -real $tank_rises] $time]
    if {$start eq ""} {
        return -code error "div::trace_delay: no tank rising crossing before $feedback_edge"
    }
    expr {$feedback_edge - $start}
}

proc div::both_edges {t v level} {
    lsort -real [concat [wave::crossings $t $v $level rise] [wave::crossings $t $v $level fall]]
}

proc div::figures {directory vdd} {
    set data [wave::read [file join $directory div.txt]]
    foreach column {tank stage1 stage2 clk1g clk500m fb current} {
        if {![dict exists $data $column]} {
            return -code error "div: div.txt has no column $column"
        }
    }
    set t [dict get $data time]
    set half [expr {$vdd / 2.0}]

    # WINDOW
    # Skip 2 ns so that every fb edge has its whole chain of causes in the file.
    set from [expr {[lindex $t 0] + 2e-9}]
    set to [lindex $t end]
    set feedback_rises [lmap time [wave::crossings $t [dict get $data fb] $half rise] {
        if {$time < $from} continue
        set time
    }]
    if {[llength $feedback_rises] < 3} {
        return -code error "div: [llength $feedback_rises] fb rising edges after [format %.3g $from] s, three are needed"
    }
    set first [lindex $feedback_rises 0]
    set last [lindex $feedback_rises end]

    # FREQUENCY AND RATIO
    set tank_rises [wave::crossings $t [dict get $data tank] 0.0 rise]
    set counts [cycle_counts $tank_rises $feedback_rises]
    set fb_hz [wave::frequency $t [dict get $data fb] $half $first $last]
    set tank_hz [wave::frequency $t [dict get $data tank] 0.0 $first $last]

    # DELAY
    set stages [list \
        [both_edges $t [dict get $data clk500m] $half] \
        [both_edges $t [dict get $data clk1g] $half] \
        [both_edges $t [dict get $data stage2] 0.0] \
        [both_edges $t [dict get $data stage1] 0.0]]
    set delays [lmap edge $feedback_rises {trace_delay $edge $stages $tank_rises}]
    set sorted [lsort -real $delays]
    set spread [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    if {$spread > 10e-12} {
        return -code error "div: chain delay varies by [format %.1f [expr {$spread * 1e12}]] ps between fb edges"
    }
    set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]

    set current [wave::mean $t [dict get $data current] $first $last]

    dict create tank_mhz [expr {$tank_hz / 1e6}] counts $counts \
        fb_mhz [expr {$fb_hz / 1e6}] ratio [worst_count $counts 32] \
        delay_ns [expr {$delay * 1e9}] current_ma [expr {$current * 1e3}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "div_post: $name is not set; run this through signoff"
            exit 1
        }
    }
    if {[catch {div::figures $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)} figures]} {
        puts stderr "div_post: $figures"
        exit 1
    }
    puts [format "tank %.2f MHz, tank cycles in each fb cycle: %s" \
        [dict get $figures tank_mhz] [dict get $figures counts]]
    puts [format "fb_mhz = %.4f" [dict get $figures fb_mhz]]
    puts "ratio = [dict get $figures ratio]"
    puts [format "delay_ns = %.4f" [dict get $figures delay_ns]]
    puts [format "current_ma = %.4f" [dict get $figures current_ma]]
}
