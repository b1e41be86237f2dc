package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root measure tail_post.tcl]
source $script

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Tail current of each code from the units that its groups turn on, with
# group g holding units(g) units of 150 uA.
proc ladder {units {codes {}}} {
    if {$codes eq ""} {
        for {set code 0} {$code < 32} {incr code} {lappend codes $code}
    }
    lmap code $codes {
        set count 0
        foreach group {0 1 2 3 4} {
            if {($code >> $group) & 1} {incr count [lindex $units $group]}
        }
        expr {150e-6 * $count}
    }
}

proc write_ladder {path currents {codes {}} {header " v-sweep tail_current"}} {
    if {$codes eq ""} {
        for {set code 0} {$code < [llength $currents]} {incr code} {lappend codes $code}
    }
    set channel [open $path w]
    puts $channel $header
    foreach code $codes current $currents {
        puts $channel [format " %.10e  %.10e" $code $current]
    }
    close $channel
}

proc run_script {directory} {
    set ::env(SIGNOFF_DIR) $directory
    set code [catch {exec [info nameofexecutable] $::script 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    list $code $output
}

set work [makeDirectory tail_runs]
foreach name {good short swapped group3 group4 flat missing garbled} {
    file mkdir [file join $work $name]
}
write_ladder [file join $work good tail.txt] [ladder {1 2 4 8 16}]

# STEPS

test steps-1 {an exact ladder has every step at one unit} -body {
    lassign [tail::steps [ladder {1 2 4 8 16}]] unit ratios
    list [within $unit 150e-6 1e-12] [within [tcl::mathfunc::min {*}$ratios] 1.0 1e-9] \
        [within [tcl::mathfunc::max {*}$ratios] 1.0 1e-9]
} -result {ok ok ok}

test steps-2 {group 3 with four units steps back at code 8 and jumps at code 16} -body {
    lassign [tail::steps [ladder {1 2 4 4 16}]] unit ratios
    # 27 units over 31 codes, code 8 holds 4 units against 7 at code 7
    list [within $unit [expr {150e-6 * 27 / 31.0}] 1e-12] \
        [within [lindex $ratios 7] [expr {-3 * 31 / 27.0}] 1e-9] \
        [within [lindex $ratios 15] [expr {5 * 31 / 27.0}] 1e-9]
} -result {ok ok ok}

test steps-3 {group 1 with four units doubles the step at code 2} -body {
    lassign [tail::steps [ladder {1 4 4 8 16}]] unit ratios
    within [lindex $ratios 1] [expr {3 * 31 / 33.0}] 1e-9
} -result ok

test steps-4 {a current that falls with the code fails} -body {
    tail::steps [lreverse [ladder {1 2 4 8 16}]]
} -returnCodes error -match glob -result {*does not rise*}

test steps-5 {31 codes fail} -body {
    tail::steps [lrange [ladder {1 2 4 8 16}] 0 30]
} -returnCodes error -match glob -result {*31 codes, 32 are needed*}

# FIGURES

test figures-1 {figures of an exact ladder} -body {
    set figures [tail::figures [file join $work good tail.txt]]
    list [within [dict get $figures unit_ua] 150.0 1e-6] [within [dict get $figures step_min] 1.0 1e-6] \
        [within [dict get $figures step_max] 1.0 1e-6] [within [dict get $figures current_ma_31] 4.65 1e-6]
} -result {ok ok ok ok}

test figures-2 {the smallest and the largest step are found in either order} -body {
    # group 3 short: the smallest step is at code 8 and the largest at 16
    write_ladder [file join $work group3 tail.txt] [ladder {1 2 4 4 16}]
    # group 1 long and group 4 short: the largest step is at code 2 and the
    # smallest at code 16
    write_ladder [file join $work group4 tail.txt] [ladder {1 4 4 8 12}]
    set low [tail::figures [file join $work group3 tail.txt]]
    set high [tail::figures [file join $work group4 tail.txt]]
    list [dict get $low step_min_code] [dict get $low step_max_code] [expr {[dict get $low step_min] < 0}] \
        [dict get $high step_max_code] [dict get $high step_min_code] \
        [within [dict get $high step_min] [expr {-5 * 31 / 29.0}] 1e-6]
} -result {8 16 1 2 16 ok}

test figures-3 {a flat ladder fails} -body {
    write_ladder [file join $work flat tail.txt] [lrepeat 32 1e-3]
    tail::figures [file join $work flat tail.txt]
} -returnCodes error -match glob -result {*does not rise*}

test figures-4 {codes out of order fail} -body {
    set codes {}
    for {set code 0} {$code < 32} {incr code} {lappend codes $code}
    set codes [lreplace $codes 4 5 5 4]
    write_ladder [file join $work swapped tail.txt] [ladder {1 2 4 8 16} $codes] $codes
    tail::figures [file join $work swapped tail.txt]
} -returnCodes error -match glob -result {*code 5* where code 4 belongs*}

test figures-5 {a short sweep fails} -body {
    write_ladder [file join $work short tail.txt] [lrange [ladder {1 2 4 8 16}] 0 15]
    tail::figures [file join $work short tail.txt]
} -returnCodes error -match glob -result {*16 codes, 32 are needed*}

test figures-6 {a missing column fails} -body {
    write_ladder [file join $work missing tail.txt] [ladder {1 2 4 8 16}] {} " v-sweep i(vdd)"
    tail::figures [file join $work missing tail.txt]
} -returnCodes error -match glob -result {*no column tail_current*}

test figures-7 {a garbled row fails} -body {
    set path [file join $work garbled tail.txt]
    write_ladder $path [ladder {1 2 4 8 16}]
    set channel [open $path a]
    puts $channel " 3.2000000000e+01  nan"
    close $channel
    tail::figures $path
} -returnCodes error -match glob -result {*garbled*tail.txt line 34*}

# RELEASE

# A release run as the deck writes it, on a 1 ns grid: vc_hold at 1.8 V falls
# at release, the current sits at base and then moves by shift, plus spike for
# the first 5 ns after the edge. Currents are in units of 150 uA.
proc write_release {path args} {
    set options [dict merge {stop 900e-9 release 400e-9 base 31.0 shift 0.0 spike 0.0 hold 1.8 rises 0
        header " time  tail_current  v(vc_hold)"} $args]
    dict with options {}
    set channel [open $path w]
    puts $channel $header
    for {set k 0} {$k * 1e-9 <= $stop + 1e-15} {incr k} {
        set time [expr {$k * 1e-9}]
        set level [expr {$time < $release ? $hold : 0.0}]
        if {$rises && $time >= $release + 200e-9} {set level $hold}
        set units $base
        if {$time >= $release} {set units [expr {$units + $shift}]}
        if {$time >= $release && $time < $release + 5e-9} {set units [expr {$units + $spike}]}
        puts $channel [format " %.10e  %.10e  %.10e" $time [expr {150e-6 * $units}] $level]
    }
    close $channel
}

foreach name {release_good release_up release_early release_short release_rises release_missing} {
    file mkdir [file join $work $name]
}
write_release [file join $work release_good release.txt] shift -0.1 spike -0.4
file copy -force [file join $work good tail.txt] [file join $work release_good tail.txt]

test release-1 {a lasting shift is read apart from the spike at the edge} -body {
    lassign [tail::release [file join $work release_good release.txt] 150e-6] shift peak
    list [within $shift -0.1 1e-6] [within $peak -0.5 1e-6]
} -result {ok ok}

test release-2 {a rise and a spike of the other sign are read with their signs} -body {
    set path [file join $work release_up release.txt]
    write_release $path shift 0.2 spike 0.6
    lassign [tail::release $path 150e-6] shift peak
    list [within $shift 0.2 1e-6] [within $peak 0.8 1e-6]
} -result {ok ok}

test release-3 {a release too early to read the current before it fails} -body {
    set path [file join $work release_early release.txt]
    write_release $path release 50e-9
    tail::release $path 150e-6
} -returnCodes error -match glob -result {*releases vc_hold 49.5 ns in, too early*}

test release-4 {a run that ends too soon after the release fails} -body {
    set path [file join $work release_short release.txt]
    write_release $path stop 600e-9
    tail::release $path 150e-6
} -returnCodes error -match glob -result {*ends 200 ns after the release, 300 ns are needed*}

test release-5 {vc_hold that rises again fails} -body {
    set path [file join $work release_rises release.txt]
    write_release $path rises 1
    tail::release $path 150e-6
} -returnCodes error -match glob -result {*vc_hold rises again*}

test release-6 {a missing column fails} -body {
    set path [file join $work release_missing release.txt]
    write_release $path header " time  tail_current  v(hold)"
    tail::release $path 150e-6
} -returnCodes error -match glob -result {*no column v(vc_hold)*}

# SCRIPT

test script-1 {the script prints the figures} -body {
    lassign [run_script [file join $work release_good]] code output
    list $code [regexp -line {^step_min = 1.0000$} $output] [regexp -line {^step_max_code = \d+$} $output] \
        [regexp -line {^release_shift = 0.1000$} $output] [regexp -line {^release_shift_signed = -0.1000$} $output]
} -result {0 1 1 1 1}

test script-4 {the script fails without the release run} -body {
    lassign [run_script [file join $work good]] code output
    list $code [string match "*no such file*release.txt*" $output]
} -result {1 1}

test script-2 {the script fails without its file} -body {
    lassign [run_script [file join $work]] code output
    list $code [string match "*no such file*" $output]
} -result {1 1}

test script-3 {the script fails without its folder} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    array set ::env $saved
    list $code [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

cleanupTests
