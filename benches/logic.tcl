#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches coldstart.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
}
set rundir [file normalize $env(SIGNOFF_DIR)]

# BUILD
if {[catch {coldstart::build} message]} {
    fail $message
}

set parameters [logic::parameters [file join $root model params_tt.spice]]
set supply [dict get $parameters supply]
set period 8e-9
set lock_limit 20e-6

# RUNS

proc run_case {name values steps stop} {
    global rundir
    if {[catch {coldstart::run_case [file join $rundir $name] $values $steps $stop} run]} {
        fail "case $name: $run"
    }
    return $run
}

# CHECKS

set failures 0
set listed_failures 0
set case_lines {}

# LISTED MISSES
# A case here still runs and prints its checks, but its failures are counted
# apart, and each stays listed in signoff/pending until the design meets it.
set listed_misses {
    shifted_curve "the searched band's lock point lies on the flat end of its curve, 30 mV above the sink's roll-off, and the retry's count reads fast while the loop still acquires, so it steps away from 4.0 GHz (D-12)"
}

proc check {case condition message} {
    global failures listed_failures listed_misses case_failures
    if {![uplevel 1 [list expr $condition]]} {
        if {[dict exists $listed_misses $case]} {
            incr listed_failures
        } else {
            incr failures
        }
        lappend case_failures($case) $message
    }
}

set band_bits {band3 band2 band1 band0}
set tail_bits {tail4 tail3 tail2 tail1 tail0}

proc enable_time {run} {
    coldstart::enable_time $run
}

proc lock_after {run t} {
    coldstart::lock_after $run $t
}

proc frequency_after {run from} {
    set t [dict get $run analog time]
    set to [lindex $t end]
    if {$from eq "" || $to - $from < 0.5e-6} { return "" }
    expr {1e3 * [logic::mean $t [dict get $run analog v(frequency)] [expr {$to - 0.5e-6}] $to]}
}

proc check_reads {case run expected} {
    set reads [lmap line [dict get $run registers] {
        if {[lindex $line 0] ne "read"} continue
        lrange $line 1 2
    }]
    check $case {[llength $reads] == [llength $expected]} \
        "[llength $reads] register reads, [llength $expected] expected"
    foreach read $reads want $expected {
        if {$read eq "" || $want eq ""} break
        lassign $read address data
        lassign $want want_address mask value
        check $case {$address == $want_address && ($data & $mask) == $value} \
            [format "register %d read 0x%02x, expected 0x%02x under mask 0x%02x" $address $data $value $mask]
    }
    return $reads
}

# Checks common to every case that must lock: lock within the limit of the
# enable write, no fall of locked afterwards, and the frequency in lock.
proc check_lock {case run} {
    global lock_limit
    set data [dict get $run digital]
    set enable [enable_time $run]
    check $case {$enable ne ""} "the enable write was never taken"
    if {$enable eq ""} { return "" }
    set lock [lock_after $run $enable]
    check $case {$lock ne ""} "locked never rose"
    if {$lock eq ""} { return "" }
    check $case {$lock - $enable <= $lock_limit} [format "lock after %.2f us" [expr {1e6 * ($lock - $enable)}]]
    set falls [lmap edge [vcd::edges $data locked fall] { if {$edge > $lock} {set edge} else continue }]
    check $case {![llength $falls]} "locked fell again after lock"
    set megahertz [frequency_after $run $lock]
    check $case {$megahertz ne ""} "the run ends less than 0.5 us after lock"
    if {$megahertz ne ""} {
        set megahertz [format %.3f $megahertz]
        check $case {3996 <= $megahertz && $megahertz <= 4004} "frequency in lock $megahertz MHz"
    }
    dict create enable $enable lock $lock megahertz $megahertz
}

proc codes_at {run t} {
    global band_bits tail_bits
    set data [dict get $run digital]
    list [vcd::number $data $band_bits $t] [vcd::number $data $tail_bits $t]
}

proc report {case run summary} {
    global case_failures case_lines listed_misses
    set phase [logic::largest [dict get $run analog v(phase)]]
    set count [expr {[info exists case_failures($case)] ? [llength $case_failures($case)] : 0}]
    set state [expr {$count ? ([dict exists $listed_misses $case] ? "MISS (listed)" : "FAIL") : "pass"}]
    set line [format "case %-16s %s, %s, largest phase deviation %.0f rad, %.0f s" \
        $case $state $summary $phase [dict get $run seconds]]
    if {$count} { append line " ([join $case_failures($case) {; }])" }
    lappend case_lines $line
    return $phase
}

set expected_tail [logic::calibrated_code $parameters [dict get $parameters swing_target]]
set expected_band [logic::search_band $parameters $expected_tail]
set largest_phase 0.0
set total_seconds 0.0
set lock_time ""
set cold_start_data ""

# A failing case stops the cases after it, because a broken logic fails them all at a minute each.
proc go_on {case} {
    global failures skipped
    if {$failures} {
        lappend skipped $case
        return 0
    }
    return 1
}
set skipped {}

proc finish_case {case run summary} {
    global largest_phase total_seconds
    set phase [report $case $run $summary]
    if {$phase > $largest_phase} { set largest_phase $phase }
    set total_seconds [expr {$total_seconds + [dict get $run seconds]}]
}

# CASE 1: NORMAL COLD START
if {[go_on normal]} {
    set case normal
    set steps {{read 1 0 3} {write 0 1} {locked} {read 3 0 3}}
    set run [run_case $case $parameters $steps 21e-6]
    set times [check_lock $case $run]
    if {$times ne ""} {
        lassign [codes_at $run [dict get $times lock]] band tail
        check $case {$band == $expected_band} "band $band at lock, $expected_band expected"
        check $case {$tail == $expected_tail} "tail code $tail at lock, $expected_tail expected"
        set lock_time [expr {1e6 * ([dict get $times lock] - [dict get $times enable])}]
        set summary [format "locked after %.2f us in band %s with tail code %s at %s MHz" \
            $lock_time $band $tail [dict get $times megahertz]]
    } else {
        set summary "no lock"
    }
    check_reads $case $run [list [list 1 0xe0 0] {3 0x07 0x01}]
    check $case {[vcd::edges [dict get $run digital] cal_failed rise] eq ""} "cal_failed rose"
    set cold_start_data $run
    finish_case $case $run $summary
}

# CASE 2: CALIBRATION CANNOT REACH THE TARGET
if {[go_on no_target]} {
    set case no_target
    set values $parameters
    dict set values swing_target [expr {1.05 * [dict get $parameters swing_ceiling]}]
    set steps {{read 1 0 3} {write 0 1} {locked} {read 3 0 3}}
    set run [run_case $case $values $steps 21e-6]
    set reads [check_reads $case $run {{1 0xe0 0} {3 0x07 0x05}}]
    set fallback_tail [lindex $reads 0 1]
    set times [check_lock $case $run]
    set summary "no lock"
    if {$times ne "" && $fallback_tail ne ""} {
        lassign [codes_at $run [dict get $times lock]] band tail
        check $case {$tail == $fallback_tail} "tail code $tail at lock, FALLBACK_TAIL $fallback_tail expected"
        set summary [format "locked after %.2f us with tail code %s, FALLBACK_TAIL %s" \
            [expr {1e6 * ([dict get $times lock] - [dict get $times enable])}] $tail $fallback_tail]
    }
    check $case {[vcd::edges [dict get $run digital] cal_failed rise] ne ""} "cal_failed never rose"
    finish_case $case $run $summary
}

# CASE 3: SHIFTED TUNING CURVE
# The curve is shifted by 0.2 V for the whole run, so band search and lock both see it.
if {[go_on shifted_curve]} {
    set case shifted_curve
    set values $parameters
    dict set values v_shift 0.2
    set searched [logic::search_band $values $expected_tail]
    set steps {{read 3 0 3} {write 0 1} {locked}}
    set run [run_case $case $values $steps 21e-6]
    check_reads $case $run {{3 0x0f 0}}
    set times [check_lock $case $run]
    set summary "no lock"
    if {$times ne ""} {
        set band [lindex [codes_at $run [dict get $times lock]] 0]
        set retried [expr {[logic::band_holds $values $searched $expected_tail] ? "no retry needed" : "retry needed"}]
        check $case {[logic::band_holds $values $band $expected_tail]} "band $band at lock can't hold 4.0 GHz in the model"
        set summary [format "band %s searched (%s), locked after %.2f us in band %s" $searched $retried \
            [expr {1e6 * ([dict get $times lock] - [dict get $times enable])}] $band]
    }
    finish_case $case $run $summary
}

# CASE 4: ONE-BAND RETRY
# A static shift moves the search point with the lock point, so it takes 4.0 GHz out of
# the searched band only where adjacent bands overlap little. The model is therefore pushed
# in frequency as the loop closes, by the smallest of a half, three quarters and one band
# step that the searched band can't follow while a neighbour holds 4.0 GHz 0.1 V inside the
# pump's window. A step of the curve in vctrl does not serve since the clamp's top rail near
# 1.5 V widened each band's reach: at the typical fit no step of 0.5 V takes 4.0 GHz out of
# the searched band, and larger steps leave the neighbours on the flat ends of the curve.
proc pushed_curve {parameters push} {
    for {set band 0} {$band < 16} {incr band} {
        dict set parameters f_centre_$band [expr {[dict get $parameters f_centre_$band] + $push}]
    }
    return $parameters
}

if {[go_on band_retry]} {
    set case band_retry
    set searched [logic::search_band $parameters $expected_tail]
    set middle [expr {$supply / 2}]
    set step [expr {[logic::frequency $parameters [expr {$searched - 1}] $middle $expected_tail] \
        - [logic::frequency $parameters $searched $middle $expected_tail]}]
    set retry_push ""
    foreach share {-0.5 0.5 -0.75 0.75 -1.0 1.0} {
        set push [expr {$share * $step}]
        set values [pushed_curve $parameters $push]
        if {[logic::band_holds $values $searched $expected_tail]} continue
        set inner $values
        dict set inner pump_low [expr {[dict get $values pump_low] + 0.1}]
        dict set inner pump_high [expr {[dict get $values pump_high] - 0.1}]
        if {[logic::band_holds $inner [expr {$searched - 1}] $expected_tail]
            || [logic::band_holds $inner [expr {$searched + 1}] $expected_tail]} {
            set retry_push $push
            break
        }
    }
    set values $parameters
    if {$retry_push eq ""} {
        check $case 0 "no push of up to one band step takes 4.0 GHz out of band $searched and into a neighbour"
    } else {
        dict set values f_push [format %.6g $retry_push]
    }
    set steps {{read 3 0 3} {write 0 1} {closed} {push 0 1} {locked}}
    set run [run_case $case $values $steps 21e-6]
    check_reads $case $run {{3 0x0f 0}}
    set times [check_lock $case $run]
    set data [dict get $run digital]
    set closes [vcd::edges $data vc_hold_d fall]
    set summary "no lock"
    if {[llength $closes]} {
        set first_close [lindex $closes 0]
        set first_band [lindex [codes_at $run $first_close] 0]
        check $case {$first_band == $searched} "band $first_band searched, $searched expected"
        set later [vcd::number_changes $data $band_bits $first_close [lindex [dict get $run analog time] end]]
        check $case {[llength $later] >= 1} "the band never changed after the loop was first closed"
        if {$times ne ""} {
            set pushed [pushed_curve $parameters [dict get $values f_push]]
            set final [lindex [codes_at $run [dict get $times lock]] 0]
            check $case {[logic::band_holds $pushed $final $expected_tail]} "band $final at lock can't hold 4.0 GHz in the model"
            check $case {abs($final - $first_band) == 1} "band $final at lock, one step from $first_band expected"
            set summary [format "pushed %.1f MHz at close, band %s then %s, locked after %.2f us" \
                [expr {$retry_push / 1e6}] $first_band $final [expr {1e6 * ([dict get $times lock] - [dict get $times enable])}]]
        }
    } else {
        check $case 0 "vc_hold never fell"
    }
    finish_case $case $run $summary
}

# CASE 5: LOSS OF LOCK AND AUTOMATIC RESTART
# After lock the model is pushed fast by two band steps, beyond what the pump can pull back.
if {[go_on lost_lock]} {
    set case lost_lock
    set values $parameters
    set middle [expr {$supply / 2}]
    set step [expr {[logic::frequency $parameters 7 $middle $expected_tail] - [logic::frequency $parameters 8 $middle $expected_tail]}]
    dict set values f_push [format %.6g [expr {2 * $step}]]
    set steps {{read 3 0 3} {write 0 9} {locked} {wait 0 0 50} {push 0 1} {unlocked} {read 3 0 3} {locked}
        {read 3 0 3} {write 3 2} {read 3 0 3}}
    set run [run_case $case $values $steps 36e-6]
    set data [dict get $run digital]
    set pushed [lindex [vcd::edges $data push_d rise] 0]
    set summary "no push"
    check $case {$pushed ne ""} "the push was never applied"
    if {$pushed ne ""} {
        set fall [lindex [vcd::edges $data locked fall] 0]
        set lost [lindex [vcd::edges $data lost_lock rise] 0]
        check $case {$fall ne "" && $fall > $pushed} "locked did not fall after the push"
        check $case {$lost ne "" && $lost > $pushed} "lost_lock did not rise after the push"
        set relock [lock_after $run $pushed]
        check $case {$relock ne ""} "no lock after the restart"
        set restarts [lmap edge [vcd::edges $data vc_hold_d rise] { if {$edge > $pushed} {set edge} else continue }]
        check $case {[llength $restarts] >= 1} "no cold start after the loss of lock"
        if {$relock ne "" && $fall ne ""} {
            check $case {$relock - $fall <= $lock_limit} [format "relock %.2f us after the loss" [expr {1e6 * ($relock - $fall)}]]
            set megahertz [frequency_after $run $relock]
            check $case {$megahertz ne "" && 3996 <= $megahertz && $megahertz <= 4004} "frequency after relock $megahertz MHz"
            set summary [format "locked dropped %.2f us after the push, relocked in band %s after %.2f us" \
                [expr {1e6 * ($fall - $pushed)}] [lindex [codes_at $run $relock] 0] [expr {1e6 * ($relock - $fall)}]]
        }
    }
    check_reads $case $run {{3 0x0f 0} {3 0x03 0x02} {3 0x03 0x03} {3 0x03 0x01}}
    finish_case $case $run $summary
}

# CASE 6: REGISTER WRITES ON SUCCESSIVE REF CYCLES
# The first write is requested on the first ref edge after reset, as a host may do.
# Every other case reads STATUS first, so that its own writes come later.
# Groups of three writes are requested back to back. The waits between the groups
# differ by one ref cycle, so that the first writes of the groups meet both phases of the logic clock.
if {[go_on registers]} {
    set case registers
    set steps {
        {write 1 0x11} {write 2 0x83} {write 0 0x0a} {read 1 0 3} {read 2 0 3} {read 0 0 3}
        {wait 0 0 5}
        {write 1 0x0c} {write 2 0x05} {write 0 0x02} {read 1 0 3} {read 2 0 3} {read 0 0 3}
        {wait 0 0 6}
        {write 1 0x17} {write 2 0x8f} {write 0 0x08} {read 1 0 3} {read 2 0 3} {read 0 0 3}
    }
    set run [run_case $case $parameters $steps 2e-6]
    check_reads $case $run {{1 0xff 0x11} {2 0xff 0x83} {0 0x0f 0x0a} {1 0xff 0x0c} {2 0xff 0x05} {0 0x0f 0x02}
        {1 0xff 0x17} {2 0xff 0x8f} {0 0x0f 0x08}}
    set data [dict get $run digital]
    set writes [lmap line [dict get $run registers] { if {[lindex $line 0] eq "write"} {set line} else continue }]
    check $case {[llength $writes] == 9} "[llength $writes] writes taken, 9 expected"
    set accepted [logic::accepted_writes $data]
    set phases [lsort -unique [lmap time $accepted { expr {[logic::ref_count $data $time] % 2} }]]
    check $case {[llength $phases] == 2} "the writes met only one phase of the logic clock"
    set readies [logic::ready_cycles $data]
    foreach cycles $readies {
        check $case {$cycles ne "none" && $cycles <= 16} "reg_ready stayed low for $cycles ref cycles after a write"
    }
    check $case {[vcd::edges $data vc_hold_d fall] eq "" && [vcd::edges $data pd_clk rise] eq ""} \
        "a cold start ran although enable was never set"
    finish_case $case $run "[llength $accepted] writes taken in ref cycle phases [join $phases { and }], reg_ready back after [join $readies {, }] cycles"
}

# CASE 7: LATE DECISION
# Only codes from 21 up reach the target. A read of the previous decision would keep 16.
if {[go_on late_decision]} {
    set case late_decision
    set values $parameters
    dict set values swing_target [format %.6g [expr {([logic::swing $parameters 20] + [logic::swing $parameters 21]) / 2}]]
    set steps {{read 3 0 3} {write 0 1}}
    set run [run_case $case $values $steps 2.5e-6]
    check_reads $case $run {{3 0x0f 0}}
    set data [dict get $run digital]
    set pulses [vcd::edges $data pd_clk rise]
    check $case {[llength $pulses] >= 5} "[llength $pulses] pd_clk pulses, five expected"
    set summary "no calibration"
    if {[llength $pulses] >= 5} {
        set after [expr {[lindex $pulses 4] + 6 * 2 * $period}]
        set tail [lindex [codes_at $run $after] 1]
        check $case {$tail == 21} "calibration kept tail code $tail, 21 expected"
        check $case {[vcd::value $data cal_failed $after] eq "0"} "cal_failed set"
        set summary "calibration kept tail code $tail"
    }
    finish_case $case $run $summary
}

# CASE 8: FALLBACK MODE
if {[go_on fallback_mode]} {
    set case fallback_mode
    set steps {{read 3 0 3} {write 1 26} {write 0 3} {locked} {read 3 0 3} {read 5 0 3}}
    set run [run_case $case $parameters $steps 21e-6]
    set data [dict get $run digital]
    set times [check_lock $case $run]
    check $case {[vcd::edges $data pd_clk rise] eq ""} "pd_clk pulsed, so calibration ran"
    check $case {[vcd::edges $data cal_failed rise] eq ""} "cal_failed rose"
    set summary "no lock"
    if {$times ne ""} {
        set tail [lindex [codes_at $run [dict get $times lock]] 1]
        check $case {$tail == 26} "tail code $tail at lock, 26 expected"
        set summary [format "locked after %.2f us with tail code %s" \
            [expr {1e6 * ([dict get $times lock] - [dict get $times enable])}] $tail]
    }
    check_reads $case $run {{3 0x0f 0} {3 0x07 0x01} {5 0x1f 26}}
    finish_case $case $run $summary
}

# RESET TEST
set reset_script [file join $root tests reset run.tcl]
if {![file isfile $reset_script]} {
    fail "the reset test $reset_script is missing"
}
if {[catch {exec tclsh $reset_script [file join $rundir reset] 2>@1} output]} {
    fail "the reset test failed to run: $output"
}
if {![regexp {(?:^|\n)reset_unknowns = (\d+)\s*(?:\n|$)} $output -> reset_unknowns]} {
    fail "the reset test printed no reset_unknowns line"
}

# COLD START FOR THE PLOT
coldstart::write_trace [file join $rundir cold_start_tt.txt] $cold_start_data

# FIGURES
foreach line $case_lines { puts $line }
if {[llength $skipped]} {
    puts "cases not run after the first failure: [join $skipped {, }]"
}
if {$lock_time ne ""} {
    puts [format "lock_time_us = %.3f" $lock_time]
}
puts [format "phase_max_rad = %.1f" $largest_phase]
puts [format "cpu_s = %.0f" $total_seconds]
dict for {case reason} $listed_misses {
    puts "listed miss $case: $reason"
}
puts "failures = $failures"
puts "listed_failures = $listed_failures"
puts "reset_unknowns = $reset_unknowns"
