#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set results [file join $work results sky130hd pll_ctrl base]
set reports [file join $work reports sky130hd pll_ctrl base]

proc fail {message {log ""}} {
    if {$log ne "" && [file exists $log]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-40 end] \n]
    }
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}

# FRESH WORK FOLDER
file delete -force $work
file mkdir $work
cd $work

# Yosys's abc hangs where TERM is unset and TMPDIR is long, as in CI.
set env(TMPDIR) /tmp
set cores [string trim [exec nproc]]

# ROUTED DESIGN
set log [file join $work flow.log]
set started [clock milliseconds]
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores \
        > $log 2>@1}]} {
    fail "the flow stopped, see $log" $log
}

# POWER AT TYPICAL
set env(POWER_RESULTS) $results
set env(POWER_REPORT) [file join $reports 6_power_typical.rpt]
set env(POWER_SDC) [file join $root flow pll_ctrl.sdc]
set power_log [file join $work power.log]
if {[catch {exec openroad -no_init -exit [file join $root flow power.tcl] > $power_log 2>@1}]
        || ![file exists $env(POWER_REPORT)]} {
    file delete [file join $results 6_final.odb]
    fail "the power report was not written, see $power_log" $power_log
}

puts "flow: routed on $cores cores in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
