set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set rtl [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root rtl]}]
set output [expr {$argc > 1 ? [file normalize [lindex $argv 1]] : [file join $root build logic]}]
file mkdir $output

set sources [lsort [glob -nocomplain -directory $rtl *.sv]]
if {[llength $sources] == 0} {
    puts stderr "logic testbench: no RTL in $rtl"
    exit 1
}

# BUILD
set image [file join $output pll_ctrl_tb.vvp]
set testbench [file join $root tests logic pll_ctrl_tb.sv]
if {[catch {exec iverilog -g2012 -o $image {*}$sources $testbench 2>@1} message]} {
    puts stderr "logic testbench: iverilog failed\n$message"
    exit 1
}

# RUN
if {[catch {exec vvp -n $image 2>@1} log]} {
    puts stderr "logic testbench: vvp failed\n$log"
    exit 1
}
puts $log

if {![regexp -line {^failures = (\d+)$} $log -> failures]} {
    puts stderr "logic testbench: no failures line"
    exit 1
}
exit [expr {$failures == 0 ? 0 : 1}]
