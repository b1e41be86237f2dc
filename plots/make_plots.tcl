#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source measure/wave.tcl
source measure/osc_post.tcl

proc bench_dir {bench} {
    return [file join build signoff pll.sim.$bench spec $bench tt]
}

# Sections named on the command line are made, every section where none is named.
set sections [lsearch -all -inline -not -exact $argv fresh]
if {![llength $sections]} { set sections {curves lock coldstart} }

proc gnuplot {script} {
    set pipe [open "|gnuplot 2>@stderr" w]
    puts $pipe $script
    close $pipe
}

# TUNING CURVES
if {"curves" in $sections} {
if {![file exists [file join [bench_dir osc] osc_band15.txt]] || "fresh" in $argv} {
    exec signoff sim signoff/pll.toml osc --corner tt >@stdout 2>@stderr
}
file mkdir build
set curves build/tuning_curves.txt
set out [open $curves w]
dict for {code points} [osc::read_curves [bench_dir osc]] {
    foreach point $points {
        puts $out "$code [lindex $point 0] [expr {[lindex $point 1] / 1e6}]"
    }
}
close $out
set plot "set terminal pngcairo size 800,560 font ',10'
set output 'plots/tuning_curves_tt.png'
set title 'Tuning curves of the 16 bands, extracted bank, osc bench at tt'
set xlabel 'vctrl (V), pump window shaded'
set xrange \[0.3:1.5\]
set ylabel 'frequency (GHz)'
set grid
set key off
set object 1 rect from 0.45, graph 0 to 1.35, graph 1 fc rgb '#eeeeee' behind fs solid noborder
set arrow 1 from graph 0, first 3.9 to graph 1, first 3.9 nohead dt 2 lc rgb 'red'
set arrow 2 from graph 0, first 4.1 to graph 1, first 4.1 nohead dt 2 lc rgb 'red'
plot for \[code=0:15\] '$curves' using 2:(\$1==code ? \$3/1000 : NaN) with linespoints pt 7 ps 0.4 lw 1.2"
gnuplot $plot
}

# LOCK TRANSIENT
if {"lock" in $sections} {
if {![file exists [file join [bench_dir lock] transistor lock.txt]] || "fresh" in $argv} {
    exec signoff sim signoff/pll.toml lock --corner tt >@stdout 2>@stderr
}
set waves [wave::read [file join [bench_dir lock] transistor lock.txt]]
# vctrl carries the varactors' ripple at twice the tank frequency, so it is plotted as a mean over each reference cycle
set t [dict get $waves time]
set out [open build/lock_vctrl.txt w]
set edges [wave::crossings $t [dict get $waves v(ref)] 0.9 rise]
foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
    puts $out "[expr {$start * 1e9}] [wave::mean $t [dict get $waves v(xpll.vctrl)] $start $stop]"
}
close $out
set phase [file join [bench_dir lock] lock_phase.txt]
set plot "set terminal pngcairo size 800,640 font ',10'
set output 'plots/lock_tt.png'
set multiplot layout 2,1 title 'Whole transistor loop at tt from a 1 ns phase error, extracted bank, lock bench'
set grid
set key off
set ylabel 'vctrl, mean over each cycle (V)'
plot 'build/lock_vctrl.txt' using 1:2 with linespoints pt 7 ps 0.4 lw 1.2
set xlabel 'time (ns)'
set ylabel 'fb - ref at the PFD (ps)'
plot '$phase' using (\$1*1e9):(\$2*1e12) with linespoints pt 7 ps 0.4 lw 1.2
unset multiplot"
gnuplot $plot
}
# MODEL COLD START
if {"coldstart" in $sections} {
set start [file join [bench_dir logic] cold_start_tt.txt]
if {![file exists $start] || "fresh" in $argv} {
    exec signoff sim signoff/pll.toml logic >@stdout 2>@stderr
}
set plot "set terminal pngcairo size 800,800 font ',10' noenhanced
set output 'plots/cold_start_tt.png'
set multiplot layout 4,1 title 'Cold start of the model at typical parameters, logic bench (model with pll_ctrl co-simulated)'
set grid
set key off
set lmargin 10
set format x ''
set ylabel 'band code'
set yrange \[-0.5:15.5\]
plot '$start' every ::1 using 1:2 with steps lw 1.5
set ylabel 'tail code'
set yrange \[-0.5:31.5\]
plot '$start' every ::1 using 1:3 with steps lw 1.5
set ylabel 'vctrl (V)'
set autoscale y
plot '$start' every ::1 using 1:4 with lines lw 1.2
set format x
set xlabel 'time (us)'
set ylabel 'locked'
set yrange \[-0.2:1.2\]
plot '$start' every ::1 using 1:5 with steps lw 1.5
unset multiplot"
gnuplot $plot
}

puts "plots written for: $sections"
