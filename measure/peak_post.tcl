source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval peak {
    variable first_code 8
    variable last_code 31
    variable cycle 16e-9         ;# logic cycle from pd_clk to the read
    variable window 2e-9         ;# swing window ending at pd_clk
    variable hold_from 8e-9      ;# pd_out must not move from here after pd_clk to the end
    # The target is 90 % of the saturated swing at slow_hot (1283 mV at code 31,
    # so 1154 mV at 1.71 V). The divider in circuits/peak.spice sets the
    # threshold as a share of the supply, so the target follows vdd by that share.
    variable target_share 0.6751
}

# ONE CODE

# Reads one code's run: the swing before the decision pulse, the level of
# pd_out a logic cycle after it, and whether pd_out was cleared before the
# pulse and held still from half a cycle after it to the end of the run.
proc peak::code_result {data vdd} {
    variable cycle
    variable window
    variable hold_from

    foreach name {time v(p) v(n) v(pd_out) v(pd_clk)} {
        if {![dict exists $data $name]} {
            return -code error "peak::code_result: no column $name"
        }
    }
    set t [dict get $data time]
    set out [dict get $data v(pd_out)]
    set half [expr {$vdd / 2.0}]

    set launches [wave::crossings $t [dict get $data v(pd_clk)] $half rise]
    if {[llength $launches] != 1} {
        return -code error "peak::code_result: [llength $launches] rising edges of pd_clk, one is needed"
    }
    set launch [lindex $launches 0]
    set read [expr {$launch + $cycle}]
    if {[lindex $t 0] > $launch - $window} {
        return -code error "peak::code_result: the run starts after the swing window"
    }
    if {[lindex $t end] < $read + 1e-9} {
        return -code error "peak::code_result: the run ends before the read and its margin"
    }

    set difference [lmap p [dict get $data v(p)] n [dict get $data v(n)] {expr {$p - $n}}]
    set swing [wave::amplitude $t $difference [expr {$launch - $window}] $launch]

    set level [wave::value $t $out $read]
    set decision [expr {$level > $half}]
    set valid [expr {$level > 0.9 * $vdd || $level < 0.1 * $vdd}]
    set cleared [expr {[wave::value $t $out $launch] < 0.1 * $vdd}]
    set moves 0
    foreach edge {rise fall} {
        foreach time [wave::crossings $t $out $half $edge] {
            if {$time > $launch + $hold_from} {incr moves}
        }
    }
    set stable [expr {$valid && $cleared && $moves == 0}]
    dict create swing $swing decision $decision stable $stable
}

# ALL CODES

# results: dict code -> code_result. A code that never reaches the target
# counts as one past the last code, where calibration fails.
proc peak::summary {results target} {
    variable last_code

    set codes [lsort -integer [dict keys $results]]
    set decision_code [expr {$last_code + 1}]
    set swing_code [expr {$last_code + 1}]
    set monotonic 1
    set stable 1
    set reached 0
    foreach code $codes {
        set result [dict get $results $code]
        if {[dict get $result decision]} {
            if {$code < $decision_code} {set decision_code $code}
            set reached 1
        } elseif {$reached} {
            set monotonic 0
        }
        if {[dict get $result swing] >= $target && $code < $swing_code} {
            set swing_code $code
        }
        if {![dict get $result stable]} {set stable 0}
    }
    dict create decision_code $decision_code swing_code $swing_code \
        code_gap [expr {abs($decision_code - $swing_code)}] monotonic $monotonic stable $stable
}

proc peak::run {folder vdd} {
    variable first_code
    variable last_code
    variable target_share

    if {![string is double -strict $vdd] || $vdd <= 0} {
        return -code error "peak::run: supply \"$vdd\" is not a positive number"
    }
    set results [dict create]
    for {set code $first_code} {$code <= $last_code} {incr code} {
        set data [wave::read [file join $folder peak_$code.txt]]
        dict set results $code [code_result $data $vdd]
    }
    set target [expr {$target_share * $vdd}]
    set figures [summary $results $target]
    set lines {}
    foreach name {decision_code swing_code code_gap monotonic stable} {
        lappend lines "$name = [dict get $figures $name]"
    }
    lappend lines [format "target_mv = %.1f" [expr {1e3 * $target}]]
    dict for {code result} $results {
        lappend lines [format "swing_mv_%d = %.1f" $code [expr {1e3 * [dict get $result swing]}]]
    }
    join $lines \n
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            puts stderr "peak_post: $name is not set"
            exit 1
        }
    }
    if {[catch {peak::run $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)} text]} {
        puts stderr "peak_post: $text"
        exit 1
    }
    puts $text
}
