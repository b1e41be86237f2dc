package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure peak_post.tcl]

# HELPERS

set pi [expr {acos(-1.0)}]

# One code's run as wave::read returns it: a differential sine of amplitude
# swing at 4 GHz, pd_clk high for one cycle from launch, and pd_out moving
# to each level in steps at the given times.
proc synthetic {swing launch steps {vdd 1.8} {stop {}}} {
    global pi
    if {$stop eq ""} {set stop [expr {$launch + 17.5e-9}]}
    set times {}
    for {set k 0} {1} {incr k} {
        set time [expr {$k * 5e-12}]
        if {$time > $stop} break
        lappend times $time
    }
    set p {}
    set n {}
    set clk {}
    set out {}
    foreach time $times {
        set phase [expr {2.0 * $pi * 4e9 * $time}]
        lappend p [expr {0.9 + 0.5 * $swing * sin($phase)}]
        lappend n [expr {0.9 - 0.5 * $swing * sin($phase)}]
        lappend clk [expr {$time >= $launch && $time < $launch + 16e-9 ? $vdd : 0.0}]
        set level 0.0
        foreach {at value} $steps {
            if {$time >= $at} {set level $value}
        }
        lappend out $level
    }
    dict create time $times v(p) $p v(n) $n v(pd_out) $out v(pd_clk) $clk
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc write_run {folder swings decisions {vdd 1.8}} {
    file mkdir $folder
    set code 8
    foreach swing $swings decision $decisions {
        set launch 3e-9
        set steps [list [expr {$launch + 0.5e-9}] [expr {$decision ? $vdd : 0.0}]]
        set data [synthetic $swing $launch $steps $vdd]
        set channel [open [file join $folder peak_$code.txt] w]
        puts $channel "time v(p) v(n) v(pd_out) v(pd_clk)"
        foreach t [dict get $data time] p [dict get $data v(p)] n [dict get $data v(n)] \
                o [dict get $data v(pd_out)] c [dict get $data v(pd_clk)] {
            puts $channel [format "%.6e %.6e %.6e %.6e %.6e" $t $p $n $o $c]
        }
        close $channel
        incr code
    }
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        return -code error "no figure $name"
    }
    return $value
}

set folder [makeDirectory peak_runs]

# ONE CODE

test code-1 {swing and a high decision} -body {
    set result [peak::code_result [synthetic 1.2 3e-9 {3.5e-9 1.8}] 1.8]
    list [within [dict get $result swing] 1.2 0.005] [dict get $result decision] [dict get $result stable]
} -result {ok 1 1}

test code-2 {half the swing reads as half, and a low decision} -body {
    set result [peak::code_result [synthetic 0.6 3e-9 {}] 1.8]
    list [within [dict get $result swing] 0.6 0.003] [dict get $result decision] [dict get $result stable]
} -result {ok 0 1}

test code-3 {pd_out that falls after the read is not stable} -body {
    set result [peak::code_result [synthetic 1.2 3e-9 {3.5e-9 1.8 19.5e-9 0.0}] 1.8]
    list [dict get $result decision] [dict get $result stable]
} -result {1 0}

test code-4 {pd_out that settles just before the read is not stable} -body {
    set result [peak::code_result [synthetic 1.2 3e-9 {18.9e-9 1.8}] 1.8]
    list [dict get $result decision] [dict get $result stable]
} -result {1 0}

test code-5 {pd_out high before the pulse was not cleared} -body {
    set result [peak::code_result [synthetic 1.2 3e-9 {0 1.8}] 1.8]
    list [dict get $result decision] [dict get $result stable]
} -result {1 0}

test code-6 {pd_out between the rails at the read is not stable} -body {
    set result [peak::code_result [synthetic 1.2 3e-9 {3.5e-9 1.0}] 1.8]
    list [dict get $result decision] [dict get $result stable]
} -result {1 0}

test code-7 {the read is taken a cycle after pd_clk, not at its end} -body {
    # pd_out falls 0.5 ns before the read: decision low, and not stable
    set result [peak::code_result [synthetic 1.2 3e-9 {3.5e-9 1.8 18.5e-9 0.0}] 1.8]
    list [dict get $result decision] [dict get $result stable]
} -result {0 0}

test code-8 {the swing window ends at pd_clk} -body {
    # the swing doubles 1 ns after pd_clk, which must not count
    set data [synthetic 0.5 3e-9 {}]
    set p {}
    set n {}
    foreach t [dict get $data time] vp [dict get $data v(p)] vn [dict get $data v(n)] {
        set gain [expr {$t > 4e-9 ? 2.0 : 1.0}]
        lappend p [expr {0.9 + $gain * ($vp - 0.9)}]
        lappend n [expr {0.9 + $gain * ($vn - 0.9)}]
    }
    dict set data v(p) $p
    dict set data v(n) $n
    within [dict get [peak::code_result $data 1.8] swing] 0.5 0.003
} -result ok

test code-9 {a missing column fails} -body {
    peak::code_result [dict remove [synthetic 1.2 3e-9 {}] v(pd_clk)] 1.8
} -returnCodes error -match glob -result {*no column v(pd_clk)*}

test code-10 {two pd_clk pulses fail} -body {
    set data [synthetic 1.2 8e-9 {}]
    dict set data v(pd_clk) [lmap t [dict get $data time] c [dict get $data v(pd_clk)] {
        expr {$t > 1e-9 && $t < 2e-9 ? 1.8 : $c}
    }]
    peak::code_result $data 1.8
} -returnCodes error -match glob -result {*2 rising edges*}

test code-11 {no pd_clk pulse fails} -body {
    set data [synthetic 1.2 3e-9 {}]
    dict set data v(pd_clk) [lmap c [dict get $data v(pd_clk)] {expr {0.0}}]
    peak::code_result $data 1.8
} -returnCodes error -match glob -result {*0 rising edges*}

test code-12 {a run that stops before the read fails} -body {
    peak::code_result [synthetic 1.2 3e-9 {} 1.8 18e-9] 1.8
} -returnCodes error -match glob -result {*ends before the read*}

test code-13 {a run that starts inside the swing window fails} -body {
    peak::code_result [synthetic 1.2 1e-9 {}] 1.8
} -returnCodes error -match glob -result {*starts after the swing window*}

# ALL CODES

proc results {swings decisions {stables {}}} {
    set results [dict create]
    set code 8
    foreach swing $swings decision $decisions {
        set stable [expr {[llength $stables] ? [lindex $stables $code-8] : 1}]
        dict set results $code [dict create swing $swing decision $decision stable $stable]
        incr code
    }
    return $results
}

test summary-1 {decision one code above the swing} -body {
    peak::summary [results {0.9 1.0 1.1 1.2 1.3} {0 0 0 1 1}] 1.05
} -result {decision_code 11 swing_code 10 code_gap 1 monotonic 1 stable 1}

test summary-2 {decision two codes below the swing} -body {
    peak::summary [results {0.9 1.0 1.1 1.2 1.3} {0 1 1 1 1}] 1.15
} -result {decision_code 9 swing_code 11 code_gap 2 monotonic 1 stable 1}

test summary-3 {a decision that goes back to low is not monotonic} -body {
    dict get [peak::summary [results {0.9 1.0 1.1 1.2 1.3} {0 1 0 1 1}] 1.05] monotonic
} -result 0

test summary-4 {a low decision before the first high one is monotonic} -body {
    dict get [peak::summary [results {0.9 1.0 1.1 1.2 1.3} {0 0 0 0 1}] 1.05] monotonic
} -result 1

test summary-5 {nothing reached counts as one past the last code} -body {
    set figures [peak::summary [results {0.9 1.0 1.1 1.2 1.3} {0 0 0 0 0}] 1.4]
    list [dict get $figures decision_code] [dict get $figures swing_code] [dict get $figures code_gap]
} -result {32 32 0}

test summary-6 {one unstable code clears stable} -body {
    dict get [peak::summary [results {0.9 1.0 1.1} {0 1 1} {1 0 1}] 1.05] stable
} -result 0

test summary-7 {the swing code is the lowest code at the target} -body {
    # swings fall again above the knee; the first crossing counts
    dict get [peak::summary [results {0.9 1.1 1.0 1.2} {0 1 1 1}] 1.05] swing_code
} -result 9

# WHOLE RUN

test run-1 {figures from files} -body {
    set swings {}
    set decisions {}
    for {set code 8} {$code <= 31} {incr code} {
        lappend swings [expr {0.8 + 0.03 * ($code - 8)}]
        lappend decisions [expr {$code >= 18}]
    }
    write_run [file join $folder good] $swings $decisions
    set text [peak::run [file join $folder good] 1.8]
    # target 0.75 * 1.8 = 1.35 V, first reached at code 8 + ceil(0.55 / 0.03) = 27
    list [figure $text decision_code] [figure $text swing_code] [figure $text code_gap] \
        [figure $text monotonic] [figure $text stable] [figure $text target_mv] \
        [within [figure $text swing_mv_8] 800.0 4.0] [within [figure $text swing_mv_31] 1490.0 7.0]
} -setup {
    set saved $peak::target_share
    set peak::target_share 0.75
} -cleanup {
    set peak::target_share $saved
} -result {18 27 9 1 1 1350.0 ok ok}

test run-2 {the target follows the supply} -body {
    figure [peak::run [file join $folder good] 1.71] target_mv
} -setup {
    set saved $peak::target_share
    set peak::target_share 0.75
} -cleanup {
    set peak::target_share $saved
} -result 1282.5

test run-3 {a missing code file fails} -body {
    file copy -force [file join $folder good] [file join $folder short]
    file delete [file join $folder short peak_20.txt]
    peak::run [file join $folder short] 1.8
} -returnCodes error -match glob -result {*no such file*peak_20.txt*}

test run-4 {a garbled code file fails} -body {
    file copy -force [file join $folder good] [file join $folder garbled]
    set channel [open [file join $folder garbled peak_9.txt] a]
    puts $channel "1.0e-08 0.9 0.9 nan 0.0"
    close $channel
    peak::run [file join $folder garbled] 1.8
} -returnCodes error -match glob -result {*peak_9.txt*}

test run-5 {a supply that is not a number fails} -body {
    peak::run [file join $folder good] {}
} -returnCodes error -match glob -result {*not a positive number*}

test run-6 {the script fails without its folder} -body {
    set script [file join $root measure peak_post.tcl]
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    array set ::env $saved
    list $code [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

test run-7 {the script prints the figures of a folder} -body {
    set script [file join $root measure peak_post.tcl]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join $folder good]
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $code [figure $output decision_code] [llength [regexp -all -inline -line {^swing_mv_\d+ = } $output]] \
        [expr {[figure $output target_mv] == round(1e4 * $peak::target_share * 1.8) / 10.0}]
} -result {0 18 24 1}

cleanupTests
