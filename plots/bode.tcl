#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# The gain bench's folders of a signoff run, or the folder named on the command line, which holds
# one folder a corner.
set corners {tt slow_hot fast_cold}
if {[llength $argv] > 1} {
    puts stderr "bode: usage: tclsh plots/bode.tcl ?folder with tt, slow_hot and fast_cold?"
    exit 2
}
set base [expr {[llength $argv] ? [lindex $argv 0] : [file join build signoff pll.sim.gain spec gain]}]

set files {}
foreach corner $corners {
    set path [file join $base $corner bode.txt]
    if {![file isfile $path]} {
        puts stderr "bode: no Bode data for $corner at $path; run the gain bench at that corner"
        exit 1
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 10} {
        puts stderr "bode: $path holds [llength $lines] lines"
        exit 1
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
            puts stderr "bode: $path has a garbled line \"$line\""
            exit 1
        }
    }
    lappend files $path
}

set curves {}
foreach corner $corners path $files {
    lappend curves "'$path' using (\$1/1e6):COLUMN with lines lw 1.5 title '$corner'"
}
set magnitude [string map {COLUMN 2} [join $curves ", "]]
set phase [string map {COLUMN 3} [join $curves ", "]]

set plot "set terminal pngcairo size 800,720 font ',10' noenhanced
set output 'plots/bode.png'
set multiplot layout 2,1 title 'Open loop at the measured gain, model with bench-fitted gains, gain bench'
set logscale x
set xrange \[0.01:1000\]
set grid
set key top right
set ylabel 'magnitude (dB)'
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead dt 2 lc rgb 'red'
plot $magnitude
unset arrow 1
set xlabel 'frequency (MHz)'
set ylabel 'phase (deg)'
set yrange \[-270:-90\]
set arrow 2 from graph 0, first -180 to graph 1, first -180 nohead dt 2 lc rgb 'red'
plot $phase
unset multiplot"

set pipe [open "|gnuplot 2>@stderr" w]
puts $pipe $plot
close $pipe
