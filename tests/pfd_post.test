package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure pfd_post.tcl]

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc grid {stop step} {
    set times {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# 0 to 1.8 V clock with 50 ps edges, crossing 0.9 V upward at delay + k*period.
proc clock {times period delay} {
    lmap t $times {
        set u [expr {fmod($t - $delay + 25e-12 + 1000.0 * $period, $period)}]
        set half [expr {$period / 2.0}]
        if {$u < 50e-12} {
            expr {1.8 * $u / 50e-12}
        } elseif {$u < $half} {
            expr {1.8}
        } elseif {$u < $half + 50e-12} {
            expr {1.8 * (1.0 - ($u - $half) / 50e-12)}
        } else {
            expr {0.0}
        }
    }
}

# Levels (0 or 1) that change with a 50 ps edge at the given times.
proc steps {times changes levels} {
    set points [list [lindex $times 0] [expr {1.8 * [lindex $levels 0]}]]
    set previous [lindex $levels 0]
    foreach change $changes level [lrange $levels 1 end] {
        lappend points $change [expr {1.8 * $previous}] [expr {$change + 50e-12}] [expr {1.8 * $level}]
        set previous $level
    }
    lappend points [lindex $times end] [expr {1.8 * $previous}]
    set t [dict keys $points]
    set v [dict values $points]
    lmap time $times {wave::value $t $v $time}
}

# Ref at 8 ns from 1 ns, fb offset by the given time, and outputs registered
# 300 ps after each falling ref edge with the given levels.
proc window_case {offset bad early {cycles 7}} {
    set t [grid [expr {$cycles * 8e-9}] 10e-12]
    set ref [clock $t 8e-9 1e-9]
    set fb [clock $t 8e-9 [expr {1e-9 + $offset}]]
    set changes {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend changes [expr {1e-9 + 4e-9 + $k * 8e-9 + 300e-12}]
    }
    set bad [steps $t $changes [lrepeat [expr {$cycles + 1}] $bad]]
    set early [steps $t $changes [lrepeat [expr {$cycles + 1}] $early]]
    pfd::readings $t $ref $fb $bad $early
}

proc offsets {result} {
    lmap reading [dict get $result readings] {format %.1f [expr {1e12 * [lindex $reading 0]}]}
}

# EXPECTED READINGS

foreach {name offset result} {
    1 0 {0 0}
    2 100e-12 {0 0}
    3 -100e-12 {0 0}
    4 200e-12 {}
    5 -200e-12 {}
    6 300e-12 {1 0}
    7 -300e-12 {1 1}
    8 3000e-12 {1 0}
    9 -3000e-12 {1 1}
    10 3.6e-9 {}
} {
    test expected-$name "reading expected at $offset s" -body {
        pfd::expected $offset
    } -result $result
}

# WINDOW READINGS

test readings-1 {fb lagging 400 ps reads bad and not early} -body {
    set result [window_case 400e-12 1 0]
    list [lsort -unique [offsets $result]] [pfd::errors [dict get $result readings]] [dict get $result glitches]
} -result {400.0 0 0}

test readings-2 {fb leading 400 ps has a negative offset and reads early} -body {
    set result [window_case -400e-12 1 1]
    list [lsort -unique [offsets $result]] [pfd::errors [dict get $result readings]] [dict get $result glitches]
} -result {-400.0 0 0}

test readings-3 {a swapped sign is wrong in every reading} -body {
    set result [window_case -400e-12 1 0]
    expr {[pfd::errors [dict get $result readings]] == [llength [dict get $result readings]]}
} -result 1

test readings-4 {fb lagging 50 ps must read good} -body {
    set result [window_case 50e-12 1 0]
    expr {[pfd::errors [dict get $result readings]] == [llength [dict get $result readings]]}
} -result 1

test readings-5 {early asserted inside the window is wrong} -body {
    pfd::errors [dict get [window_case -50e-12 0 1] readings]
} -result 6

test readings-6 {offsets between the limits are not judged} -body {
    pfd::errors [dict get [window_case 200e-12 0 1] readings]
} -result 0

test readings-7 {the first cycle is left out and each later one is read} -body {
    llength [dict get [window_case 400e-12 1 0] readings]
} -result 6

test readings-8 {a glitch in mid-cycle counts its two edges} -body {
    set t [grid 56e-9 10e-12]
    set ref [clock $t 8e-9 1e-9]
    set fb [clock $t 8e-9 1.4e-9]
    set bad [steps $t {31e-9 31.2e-9} {1 0 1}]
    set early [steps $t {} {0}]
    set result [pfd::readings $t $ref $fb $bad $early]
    list [dict get $result glitches] [pfd::errors [dict get $result readings]]
} -result {2 0}

test readings-9 {an output that changes on the rising ref edge is a glitch} -body {
    set t [grid 56e-9 10e-12]
    set ref [clock $t 8e-9 1e-9]
    set fb [clock $t 8e-9 1.4e-9]
    set bad [steps $t {33.1e-9} {1 0}]
    set early [steps $t {} {0}]
    dict get [pfd::readings $t $ref $fb $bad $early] glitches
} -result 1

test readings-10 {flat fb must fail} -body {
    set t [grid 56e-9 10e-12]
    set ref [clock $t 8e-9 1e-9]
    set flat [lrepeat [llength $t] 0.0]
    pfd::readings $t $ref $flat $flat $flat
} -returnCodes error -match glob -result {*no fb edge*}

test readings-11 {two ref edges must fail} -body {
    set t [grid 12e-9 10e-12]
    set ref [clock $t 8e-9 1e-9]
    pfd::readings $t $ref $ref $ref $ref
} -returnCodes error -match glob -result {*2 rising ref edges*}

test readings-12 {flat ref must fail} -body {
    set t [grid 56e-9 10e-12]
    set flat [lrepeat [llength $t] 0.9]
    pfd::readings $t $flat $flat $flat $flat
} -returnCodes error -match glob -result {*ref swings only*}

# WINDOW EDGES

proc sweep {lead lag {order increasing}} {
    set result {}
    for {set ps -300} {$ps <= 300} {incr ps 10} {
        set offset [expr {$ps * 1e-12}]
        set bad [expr {$ps < 0 ? -$ps > $lead : $ps > $lag}]
        lappend result [list $offset $bad [expr {$bad && $ps < 0}]]
    }
    if {$order eq "decreasing"} {
        set result [lreverse $result]
    }
    return $result
}

test edges-1 {unequal edges are kept on their own sides} -body {
    set edges [pfd::edges [sweep 145 165]]
    list [within [dict get $edges lead] 145e-12 1e-15] [within [dict get $edges lag] 165e-12 1e-15]
} -result {ok ok}

test edges-2 {the same edges from a sweep the other way} -body {
    set edges [pfd::edges [sweep 165 145 decreasing]]
    list [within [dict get $edges lead] 165e-12 1e-15] [within [dict get $edges lag] 145e-12 1e-15]
} -result {ok ok}

test edges-3 {a bad reading inside the window must fail} -body {
    set readings [sweep 145 165]
    lset readings 28 1 1
    pfd::edges $readings
} -returnCodes error -match glob -result {*reads bad inside the window}

test edges-4 {a side that never reads bad must fail} -body {
    pfd::edges [sweep 145 400]
} -returnCodes error -match glob -result {*lag side of the sweep does not cross*}

test edges-5 {a wide gap at the edge must fail} -body {
    set readings [lmap reading [sweep 145 165] {
        if {[lindex $reading 0] > 100e-12 && [lindex $reading 0] < 200e-12} continue
        set reading
    }]
    pfd::edges $readings
} -returnCodes error -match glob -result {*lag window edge lies in a gap*}

proc half_sweep {lead lag side} {
    lmap reading [sweep $lead $lag] {
        set ps [expr {round(1e12 * [lindex $reading 0])}]
        if {abs($ps) < 100 || ($side eq "lead") != ($ps < 0)} continue
        set reading
    }
}

test sweep-edges-1 {two half-sweeps give each side its own edge} -body {
    set edges [pfd::sweep_edges [half_sweep 145 165 lead] [half_sweep 145 165 lag]]
    list [within [dict get $edges lead] 145e-12 1e-15] [within [dict get $edges lag] 165e-12 1e-15]
} -result {ok ok}

test sweep-edges-2 {swapped half-sweeps must fail} -body {
    pfd::sweep_edges [half_sweep 145 165 lag] [half_sweep 145 165 lead]
} -returnCodes error -match glob -result {*lead sweep holds a reading at 100*}

test sweep-edges-3 {a half-sweep that starts outside the window must fail} -body {
    pfd::sweep_edges [half_sweep 90 165 lead] [half_sweep 90 165 lag]
} -returnCodes error -match glob -result {*lead side of the sweep does not cross*}

# PULSES

# Up from 100 ps to 600 ps after each ref edge and dn from dn_start to 610 ps.
proc pulse_case {dn_start {cycles 6}} {
    set t [grid [expr {$cycles * 8e-9}] 5e-12]
    set ref [clock $t 8e-9 1e-9]
    set up_changes {}
    set dn_changes {}
    for {set k 0} {$k < $cycles} {incr k} {
        set edge [expr {1e-9 + $k * 8e-9}]
        lappend up_changes [expr {$edge + 75e-12}] [expr {$edge + 575e-12}]
        lappend dn_changes [expr {$edge + $dn_start - 25e-12}] [expr {$edge + 585e-12}]
    }
    set levels [lrepeat $cycles 1 0]
    set up [steps $t $up_changes [list 0 {*}$levels]]
    set dn [steps $t $dn_changes [list 0 {*}$levels]]
    list $t $ref $up $dn
}

test pulses-1 {dn 30 ps late gives up 20 ps wider and 470 ps of overlap} -body {
    set result [pfd::pulses {*}[pulse_case 130e-12]]
    list [within [dict get $result net] 20e-12 0.1e-12] [within [dict get $result overlap] 470e-12 0.1e-12]
} -result {ok ok}

test pulses-2 {dn 50 ps early gives dn 60 ps wider} -body {
    set result [pfd::pulses {*}[pulse_case 50e-12]]
    list [within [dict get $result net] -60e-12 0.1e-12] [within [dict get $result overlap] 500e-12 0.1e-12]
} -result {ok ok}

test pulses-3 {a missing dn pulse must fail} -body {
    lassign [pulse_case 130e-12] t ref up dn
    pfd::pulses $t $ref $up [lrepeat [llength $t] 0.0]
} -returnCodes error -match glob -result {*no dn pulse*}

test pulses-4 {a pulse that never ends must fail} -body {
    lassign [pulse_case 130e-12] t ref up dn
    pfd::pulses $t $ref [steps $t {9.075e-9 14e-9} {0 1 0}] $dn
} -returnCodes error -match glob -result {*up pulse*does not end*}

# FILES

test load-1 {a missing column must fail} -setup {
    set path [makeFile "time v(ref)\n0 0\n1e-9 1.8\n" pfd_columns.txt]
} -body {
    pfd::load $path {v(ref) v(fb)}
} -cleanup {
    removeFile pfd_columns.txt
} -returnCodes error -match glob -result {*has no column v(fb)}

test figures-1 {an empty run folder must fail} -setup {
    set folder [makeDirectory pfd_empty]
} -body {
    pfd::figures $folder
} -cleanup {
    removeDirectory pfd_empty
} -returnCodes error -match glob -result {*no such file*pulses_-20.txt}

cleanupTests
