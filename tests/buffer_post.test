package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root measure buffer_post.tcl]
source $script

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Writes a file as ngspice wrdata does under wr_singlescale and wr_vecnames.
# Each side is a trapezoid clock around 1.5 V with the given high share of
# the period, and outn is its mirror image, so outp - outn is high for
# exactly that share. Time steps are uneven.
proc write_outputs {path cycles duty amplitude {growth 0.0}} {
    set period 250e-12
    set edge 20e-12
    set stop [expr {$cycles * $period}]
    expr {srand(7)}
    set channel [open $path w]
    puts $channel " time              v(outp)           v(outn)"
    set time 0.0
    while {$time <= $stop} {
        set phase [expr {fmod($time + $edge / 2.0, $period)}]
        set high [expr {$duty * $period}]
        if {$phase < $edge} {
            set level [expr {-1.0 + 2.0 * $phase / $edge}]
        } elseif {$phase < $high} {
            set level 1.0
        } elseif {$phase < $high + $edge} {
            set level [expr {1.0 - 2.0 * ($phase - $high) / $edge}]
        } else {
            set level -1.0
        }
        set swing [expr {$amplitude * (1.0 + $growth * $time / $stop) / 2.0}]
        puts $channel [format " %.10e  %.10e  %.10e" $time \
            [expr {1.5 + $swing * $level}] [expr {1.5 - $swing * $level}]]
        set time [expr {$time + 2e-12 * (0.5 + rand())}]
    }
    close $channel
}

proc run_script {directory} {
    set ::env(SIGNOFF_DIR) $directory
    set code [catch {exec [info nameofexecutable] $::script 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    list $code $output
}

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] buffer_post.[pid]]
file mkdir $work

# FIGURES

test figures-1 {40 % duty and 0.6 V differential peak} -body {
    set path [file join $work forty.txt]
    write_outputs $path 40 0.40 0.6
    set figures [buffer::figures $path]
    list [within [dict get $figures duty_pct] 40 0.05] [within [dict get $figures swing_mv] 600 1]
} -result {ok ok}

test figures-2 {the same outputs swapped read 60 %} -body {
    set path [file join $work forty.txt]
    set data [wave::read $path]
    set channel [open [file join $work swapped.txt] w]
    puts $channel " time  v(outp)  v(outn)"
    foreach t [dict get $data time] p [dict get $data v(outp)] n [dict get $data v(outn)] {
        puts $channel "$t $n $p"
    }
    close $channel
    within [dict get [buffer::figures [file join $work swapped.txt]] duty_pct] 60 0.05
} -result ok

test figures-3 {53.5 % is not read as 50} -body {
    set path [file join $work high.txt]
    write_outputs $path 30 0.535 0.4
    set figures [buffer::figures $path]
    list [within [dict get $figures duty_pct] 53.5 0.05] [within [dict get $figures swing_mv] 400 1]
} -result {ok ok}

# REFUSALS

test refuse-1 {a swing still growing must fail} -body {
    set path [file join $work growing.txt]
    write_outputs $path 40 0.5 0.5 0.3
    buffer::figures $path
} -returnCodes error -match glob -result "*has not settled"

test refuse-2 {fewer than ten cycles must fail} -body {
    set path [file join $work short.txt]
    write_outputs $path 6 0.5 0.5
    buffer::figures $path
} -returnCodes error -match glob -result "*whole cycles*at least 10*"

test refuse-3 {a missing file must fail} -body {
    buffer::figures [file join $work missing.txt]
} -returnCodes error -match glob -result "*no such file*"

test refuse-4 {a file without outn must fail} -body {
    set path [file join $work single.txt]
    set channel [open $path w]
    puts $channel " time  v(outp)"
    puts $channel " 0.0  1.5"
    puts $channel " 1e-12  1.6"
    close $channel
    buffer::figures $path
} -returnCodes error -match glob -result "*no column v(outn)"

test refuse-5 {a garbled row must fail} -body {
    set path [file join $work garbled.txt]
    set channel [open $path w]
    puts $channel " time  v(outp)  v(outn)"
    puts $channel " 0.0  1.5  1.5"
    puts $channel " 1e-12  1.6x  1.4"
    close $channel
    buffer::figures $path
} -returnCodes error -match glob -result "*not a number*"

test refuse-6 {an outp equal to outn has no crossing and must fail} -body {
    set path [file join $work flat.txt]
    set channel [open $path w]
    puts $channel " time  v(outp)  v(outn)"
    foreach t {0.0 1e-9 2e-9 3e-9} {puts $channel " $t  1.5  1.5"}
    close $channel
    buffer::figures $path
} -returnCodes error -match glob -result "*0 whole cycles*"

# SCRIPT

test script-1 {prints both figures from SIGNOFF_DIR} -body {
    set directory [file join $work run]
    file mkdir $directory
    write_outputs [file join $directory buffer.txt] 40 0.45 0.5
    lassign [run_script $directory] code output
    list $code [regexp -all -line {^(duty_pct|swing_mv) = [-0-9.e+]+$} $output] \
        [regexp {duty_pct = 45\.0[0-4]} $output] [regexp {swing_mv = 50[0-1]\.} $output]
} -result {0 2 1 1}

test script-2 {a run folder without buffer.txt exits with an error} -body {
    set directory [file join $work empty_run]
    file mkdir $directory
    lassign [run_script $directory] code output
    list $code [regexp {= } $output]
} -result {1 0}

file delete -force $work
cleanupTests
