#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "phase_noise: usage: tclsh plots/phase_noise.tcl RUN_FOLDER ?PNG?"
    exit 2
}
lassign $argv folder output
if {$output eq ""} {
    set output [file join $root plots phase_noise_tt.png]
}
set sources {total oscillator filter pump pfd divider buffer}

# TABLES
# model/jitter.py's tables: comment lines, a header, then S_phi in rad^2/Hz by source.
proc read_table {path sources} {
    if {![file isfile $path]} {
        puts stderr "phase_noise: no table $path; run the model bench at tt"
        exit 1
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header {}
    set rows {}
    foreach line $lines {
        if {[string match #* [string trim $line]]} continue
        if {![llength $header]} {
            set header $line
            foreach name [concat frequency_hz $sources] {
                if {$name ni $header} {
                    puts stderr "phase_noise: $path has no column $name"
                    exit 1
                }
            }
            continue
        }
        if {[llength $line] != [llength $header]} {
            puts stderr "phase_noise: $path has a garbled line \"$line\""
            exit 1
        }
        foreach value $line {
            if {![string is double -strict $value] || $value < 0} {
                puts stderr "phase_noise: $path has a garbled line \"$line\""
                exit 1
            }
        }
        set row {}
        foreach name [concat frequency_hz $sources] {
            lappend row [lindex $line [lsearch -exact $header $name]]
        }
        lappend rows $row
    }
    if {[llength $rows] < 10} {
        puts stderr "phase_noise: $path holds [llength $rows] rows"
        exit 1
    }
    return $rows
}

# L in dBc/Hz a column, frequency in MHz, a source without noise left out of the plot.
file mkdir [file join $root build]
set data {}
foreach mode {calibrated fallback} {
    set rows [read_table [file join $folder phase_noise_$mode.txt] $sources]
    set path [file join $root build phase_noise_$mode.txt]
    set channel [open $path w]
    foreach row $rows {
        set values [list [expr {[lindex $row 0] / 1e6}]]
        foreach value [lrange $row 1 end] {
            lappend values [expr {$value > 0 ? 10.0 * log10($value / 2.0) : "NaN"}]
        }
        puts $channel [join $values]
    }
    close $channel
    lappend data $path
}

# PLOT
set colours {black #1f77b4 #2ca02c #d62728 #9467bd #8c564b #e377c2}
proc curves {path other sources colours} {
    set result {}
    set column 2
    foreach name $sources colour $colours {
        set width [expr {$name eq "total" ? 2.5 : 1.3}]
        lappend result "'$path' using 1:$column with lines lw $width lc rgb '$colour' title '$name'"
        incr column
    }
    lappend result "'$other' using 1:2 with lines lw 1.5 dt 2 lc rgb 'gray50' title 'total, other mode'"
    join $result ", "
}
lassign $data calibrated fallback
set plot "set terminal pngcairo size 1000,520 font ',10' noenhanced
set output '$output'
set multiplot layout 1,2 title 'Output phase noise by source at tt, model bench (estimate from .noise and the oscillator sensitivity)'
set logscale x
set xrange \[0.001:100\]
set yrange \[-180:-60\]
set grid
set xlabel 'offset (MHz)'
set ylabel 'L (dBc/Hz)'
set key bottom left
set title 'calibrated mode'
plot [curves $calibrated $fallback $sources $colours]
set title 'fallback mode'
unset ylabel
plot [curves $fallback $calibrated $sources $colours]
unset multiplot"
set pipe [open "|gnuplot 2>@stderr" w]
puts $pipe $plot
close $pipe
puts "phase_noise: wrote $output"
