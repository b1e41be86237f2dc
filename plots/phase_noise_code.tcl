#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "phase_noise_code: usage: tclsh plots/phase_noise_code.tcl SWEEP CALIBRATED_CODE ?PNG?"
    exit 2
}
lassign $argv sweep calibrated output
if {$output eq ""} {
    set output [file join $root plots phase_noise_code.png]
}
if {![string is integer -strict $calibrated] || $calibrated < 0 || $calibrated > 31} {
    puts stderr "phase_noise_code: calibrated code \"$calibrated\" is not 0 to 31"
    exit 2
}

# SWEEP
# oscnoise::write_sweep's file: comment lines, the last of them the title, then code and L(1 MHz) a line.
if {![file isfile $sweep]} {
    puts stderr "phase_noise_code: no sweep file $sweep"
    exit 1
}
set channel [open $sweep]
set lines [split [string trim [read $channel]] \n]
close $channel
set points {}
set title ""
foreach line $lines {
    if {[string match #* $line]} {
        set title [string trim [string range $line 1 end]]
        continue
    }
    if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
        puts stderr "phase_noise_code: $sweep has a garbled line \"$line\""
        exit 1
    }
    lappend points $line
}
if {[llength $points] < 3} {
    puts stderr "phase_noise_code: $sweep holds [llength $points] codes, three are needed"
    exit 1
}
set codes [lmap point $points {lindex $point 0}]
if {$calibrated ni $codes} {
    puts stderr "phase_noise_code: the sweep has no point at the calibrated code $calibrated"
    exit 1
}
set marked [lindex $points [lsearch -exact $codes $calibrated] 1]

set data [file join [file dirname [file normalize $output]] phase_noise_code.dat]
set out [open $data w]
puts $out [join [lsort -integer -index 0 $points] \n]
close $out

set pipe [open "|gnuplot 2>@stderr" w]
puts $pipe "set terminal pngcairo size 800,520 font ',10'
set output '$output'
set title \"Free-running L(1 MHz) against tail code, estimated from the ISF and .noise\\n$title\"
set xlabel 'tail code'
set ylabel 'L(1 MHz) (dBc/Hz)'
set grid
set key off
set xrange \[[expr {[tcl::mathfunc::min {*}$codes] - 1}]:[expr {[tcl::mathfunc::max {*}$codes] + 1}]\]
set arrow 1 from $calibrated, graph 0 to $calibrated, graph 1 nohead dt 2 lc rgb 'red'
set label 1 sprintf('calibrated code %d, %.1f dBc/Hz', $calibrated, $marked) at $calibrated, $marked right offset -1,1 tc rgb 'red'
plot '$data' using 1:2 with linespoints pt 7 ps 0.8 lw 1.5"
close $pipe
file delete $data
