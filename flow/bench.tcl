#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure flow_post.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this bench through signoff"
}
set rundir [file normalize $env(SIGNOFF_DIR)]
set results [file join $root build flow results sky130hd pll_ctrl base]
set kit_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set cpu 0.0

# Runs a command in its own folder with its output in log, and adds its CPU time.
proc run {folder log command} {
    global cpu
    file mkdir $folder
    set script "cd '$folder' && $command > '$log' 2>&1; status=\$?; times > cpu.txt; exit \$status"
    if {[catch {exec bash -c $script}]} {
        fail "\"$command\" failed, see [file join $folder $log]"
    }
    set cpu [expr {$cpu + [flow::cpu_seconds [file join $folder cpu.txt]]}]
}

# ROUTED DESIGN
# make rebuilds the flow only where the routed design is older than its sources.
run [file join $rundir build] make.log "make -C '$root' flow"

# TIMING AT EACH CORNER
# One Liberty at a time, so that no generated clock's latency mixes corners.
set env(STA_RESULTS) $results
set env(STA_SDC) [file join $root flow pll_ctrl.sdc]
foreach corner {slow fast} library {ss_100C_1v60 ff_n40C_1v95} {
    set folder [file join $rundir $corner]
    set env(STA_LIBERTY) [file join $kit_lib sky130_fd_sc_hd__$library.lib]
    set env(STA_REPORTS) $folder
    foreach report {check_setup violators setup hold} {
        file delete [file join $folder $report.rpt]
    }
    run $folder sta.log "openroad -no_init -exit '[file join $root flow sta.tcl]'"
    if {[catch {
        flow::clean [file join $folder check_setup.rpt] "check_setup at the $corner corner"
        flow::clean [file join $folder violators.rpt] "the slew, capacitance, fanout and pulse width checks at the $corner corner"
        set setup($corner) [flow::worst_slack [file join $folder setup.rpt]]
        set hold($corner) [flow::worst_slack [file join $folder hold.rpt]]
    } message]} {
        fail $message
    }
}

# LAYOUT
set folder [file join $rundir layout]
set env(LAYOUT_RESULTS) $results
set env(LAYOUT_REPORTS) $folder
foreach report {drc antenna layout} {
    file delete [file join $folder $report.rpt]
}
run $folder layout.log "openroad -no_init -exit '[file join $root flow layout.tcl]'"
if {[catch {
    set violations [expr {[flow::drc_count [file join $folder drc.rpt]] + [flow::antenna_count [file join $folder layout.log]]}]
    set cells [flow::cell_count [file join $folder layout.rpt]]
    set core [flow::box_area [file join $folder layout.rpt] Core]
    set power [flow::power_uw [file join $root build flow reports sky130hd pll_ctrl base 6_power_typical.rpt]]
} message]} {
    fail $message
}

# FIGURES
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.3f" $corner $setup($corner)]
    puts [format "hold_slack_%s_ns = %.3f" $corner $hold($corner)]
}
puts "violations = $violations"
puts [format "logic_power_uw = %.1f" $power]
puts "cells = $cells"
puts [format "core_area_um2 = %.1f" $core]
puts [format "cpu_s = %.0f" $cpu]
