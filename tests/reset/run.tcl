set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set output [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root build reset]}]
file mkdir $output

set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $sources] == 0} {
    puts stderr "reset test: no RTL in [file join $root rtl]"
    exit 1
}

# BUILD
set image [file join $output reset_test.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$sources [file join $root tests reset reset_test.sv] 2>@1} message]} {
    puts stderr "reset test: iverilog failed\n$message"
    exit 1
}

# RUN
if {[catch {exec vvp -n $image 2>@1} log]} {
    puts stderr "reset test: vvp failed\n$log"
    exit 1
}
puts $log

if {![regexp -line {^reset_unknowns = (\d+)$} $log -> unknowns]} {
    puts stderr "reset test: no reset_unknowns line"
    exit 1
}
