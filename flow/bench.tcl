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
# One Liberty a session, so that no generated clock's latency mixes corners.
# Both slow Liberty corners are timed. At 1.60 V some paths are slower cold
# than hot, so neither corner bounds every path.
set corners {
    slow {ss_100C_1v60 ss_n40C_1v60}
    fast {ff_n40C_1v95}
}
set env(STA_RESULTS) $results
set env(STA_SDC) [file join $root flow pll_ctrl.sdc]
dict for {group libraries} $corners {
    foreach check {setup hold} {
        set reports($check,$group) [dict create]
    }
    foreach library $libraries {
        set folder [file join $rundir $library]
        set env(STA_LIBERTY) [file join $kit_lib sky130_fd_sc_hd__$library.lib]
        set env(STA_REPORTS) $folder
        foreach report {check_setup violators setup hold} {
            file delete [file join $folder $report.rpt]
        }
        run $folder sta.log "openroad -no_init -exit '[file join $root flow sta.tcl]'"
        if {[catch {
            flow::clean [file join $folder check_setup.rpt] "check_setup at $library"
            flow::clean [file join $folder violators.rpt] "the slew, capacitance, fanout and pulse width checks at $library"
        } message]} {
            fail $message
        }
        foreach check {setup hold} {
            dict set reports($check,$group) $library [file join $folder $check.rpt]
        }
    }
}

# WORST CORNER OF EACH FIGURE
foreach group [dict keys $corners] {
    foreach check {setup hold} {
        if {[catch {
            set figures($check,$group) [flow::corner_slacks $reports($check,$group)]
            lassign [flow::worst_corner $figures($check,$group)] worst($check,$group) slack($check,$group)
        } message]} {
            fail $message
        }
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
foreach group [dict keys $corners] {
    foreach check {setup hold} {
        set figure [format "%s_slack_%s_ns" $check $group]
        puts [format "%s = %.3f" $figure $slack($check,$group)]
        set each {}
        dict for {library value} $figures($check,$group) {
            lappend each [format "%.3f at %s" $value $library]
        }
        puts "$figure is set at $worst($check,$group) ([join $each {, }])"
    }
}
puts "violations = $violations"
puts [format "logic_power_uw = %.1f" $power]
puts "cells = $cells"
puts [format "core_area_um2 = %.1f" $core]
puts [format "cpu_s = %.0f" $cpu]
