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
# oscnoise::write_sweep's file: comment lines, the last of them the title, a header, then a row a code.
set columns {code pn_1mhz_dbc pn_10mhz_dbc fom_1mhz_db fom_10mhz_db}
if {![file isfile $sweep]} {
    puts stderr "phase_noise_code: no sweep file $sweep"
    exit 1
}
set channel [open $sweep]
set lines [split [string trim [read $channel]] \n]
close $channel
set header {}
set rows {}
set title ""
foreach line $lines {
    if {[string match #* $line]} {
        set title [string trim [string range $line 1 end]]
        continue
    }
    if {![llength $header]} {
        set header $line
        foreach name $columns {
            if {$name ni $header} {
                puts stderr "phase_noise_code: $sweep has no column $name"
                exit 1
            }
        }
        continue
    }
    if {[llength $line] != [llength $header] || ![string is integer -strict [lindex $line 0]]} {
        puts stderr "phase_noise_code: $sweep has a garbled line \"$line\""
        exit 1
    }
    set row {}
    foreach name $columns {
        set value [lindex $line [lsearch -exact $header $name]]
        if {![string is double -strict $value]} {
            puts stderr "phase_noise_code: $sweep has a garbled line \"$line\""
            exit 1
        }
        lappend row $value
    }
    lappend rows $row
}
if {[llength $rows] < 3} {
    puts stderr "phase_noise_code: $sweep holds [llength $rows] codes, three are needed"
    exit 1
}
set codes [lmap row $rows {lindex $row 0}]
if {$calibrated ni $codes} {
    puts stderr "phase_noise_code: the sweep has no point at the calibrated code $calibrated"
    exit 1
}

set data [file join [file dirname [file normalize $output]] phase_noise_code.dat]
set out [open $data w]
puts $out [join [lsort -integer -index 0 $rows] \n]
close $out

# PLOT
# Phase noise above, figure of merit below, the calibrated code marked in both.
set low [expr {[tcl::mathfunc::min {*}$codes] - 1}]
set high [expr {[tcl::mathfunc::max {*}$codes] + 1}]
set pipe [open "|gnuplot 2>@stderr" w]
puts $pipe "set terminal pngcairo size 800,720 font ',10'
set output '$output'
set multiplot layout 2,1 title \"Free-running phase noise against tail code, estimated from the ISF, .noise and the measured pushing\\n$title\"
set grid
set key center left
set xrange \[$low:$high\]
set xtics 1
set arrow 1 from $calibrated, graph 0 to $calibrated, graph 1 nohead dt 2 lc rgb 'red'
set label 1 'calibrated code $calibrated' at $calibrated, graph 0.5 left offset 0.5,0 tc rgb 'red'
set ylabel 'L (dBc/Hz)'
plot '$data' using 1:2 with linespoints pt 7 ps 0.8 lw 1.5 title 'L(1 MHz)', \\
     '$data' using 1:3 with linespoints pt 5 ps 0.8 lw 1.5 title 'L(10 MHz)'
set xlabel 'tail code'
set ylabel 'FOM (dB)'
plot '$data' using 1:4 with linespoints pt 7 ps 0.8 lw 1.5 title 'FOM at 1 MHz', \\
     '$data' using 1:5 with linespoints pt 5 ps 0.8 lw 1.5 title 'FOM at 10 MHz'
unset multiplot"
close $pipe
file delete $data
