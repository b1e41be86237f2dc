package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure flow_post.tcl]
set cases [file join $root tests cases]

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return "$value is not within $tolerance of $expected"
}

# SLACK

test slack-1 {every group of a setup report from the bench} -body {
    flow::group_slacks [file join $cases flow_setup.txt]
} -result {asynchronous 6.682 {path delay} 1.645 fb 3.343 logic_clock 1.346 ref 0.905}

test slack-2 {the worst group of a setup report is the last one} -body {
    flow::worst_slack [file join $cases flow_setup.txt]
} -result 0.905

test slack-3 {the worst group of a hold report is the first one} -body {
    flow::worst_slack [file join $cases flow_hold.txt]
} -result 0.119

test slack-4 {a negative slack is the worst, listed first} -body {
    flow::worst_slack [file join $cases flow_slack_negative_first.txt]
} -result -0.240

test slack-5 {a negative slack is the worst, listed last} -body {
    flow::worst_slack [file join $cases flow_slack_negative_last.txt]
} -result -0.240

foreach {name file message} {
    6 flow_slack_none.txt {*holds no path*}
    7 flow_slack_header_only.txt {*empty slack table*}
    8 flow_slack_inf.txt {*"INF" where a number belongs*}
    9 flow_slack_garbled.txt {*"(MET)" where a number belongs*}
    10 flow_slack_repeated.txt {*the group ref a second time*}
    11 flow_slack_no_rule.txt {*no rule under its header*}
    12 flow_clean.txt {*no slack table*}
    13 flow_power.txt {*no slack table*}
    14 flow_slack_short_row.txt {*line "ref" cannot be read*}
    15 flow_slack_preamble.txt {*"Warning: There is 1 input port missing set_input_delay." stands before the table*}
    16 no_such.txt {*no such report*}
} {
    test slack-$name "a bad report fails: $file" -body {
        flow::worst_slack [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# WORST CORNER

proc slow_reports {hot cold {order hot_first}} {
    global cases
    set hot [list ss_100C_1v60 [file join $cases $hot]]
    set cold [list ss_n40C_1v60 [file join $cases $cold]]
    if {$order eq "hot_first"} {
        return [concat $hot $cold]
    }
    concat $cold $hot
}

test corner-1 {each slow corner's worst setup slack} -body {
    flow::corner_slacks [slow_reports flow_setup.txt flow_setup_cold.txt]
} -result {ss_100C_1v60 0.905 ss_n40C_1v60 0.344}

test corner-2 {each slow corner's worst hold slack} -body {
    flow::corner_slacks [slow_reports flow_hold_slow.txt flow_hold_cold.txt]
} -result {ss_100C_1v60 0.279 ss_n40C_1v60 0.185}

test corner-3 {the cold corner sets setup, listed second} -body {
    flow::worst_corner [flow::corner_slacks [slow_reports flow_setup.txt flow_setup_cold.txt]]
} -result {ss_n40C_1v60 0.344}

test corner-4 {the cold corner sets setup, listed first} -body {
    flow::worst_corner [flow::corner_slacks [slow_reports flow_setup.txt flow_setup_cold.txt cold_first]]
} -result {ss_n40C_1v60 0.344}

test corner-5 {the hot corner's negative slack, listed first} -body {
    flow::worst_corner [flow::corner_slacks [slow_reports flow_slack_negative_first.txt flow_setup_cold.txt]]
} -result {ss_100C_1v60 -0.240}

test corner-6 {the hot corner's negative slack, listed second} -body {
    flow::worst_corner [flow::corner_slacks [slow_reports flow_slack_negative_first.txt flow_setup_cold.txt cold_first]]
} -result {ss_100C_1v60 -0.240}

test corner-7 {a tie names the corner listed first} -body {
    flow::worst_corner {ss_n40C_1v60 0.344 ss_100C_1v60 0.344}
} -result {ss_n40C_1v60 0.344}

test corner-8 {one corner alone} -body {
    flow::worst_corner [flow::corner_slacks [list ff_n40C_1v95 [file join $cases flow_hold.txt]]]
} -result {ff_n40C_1v95 0.119}

foreach {name hot cold order message} {
    9 flow_setup.txt no_such.txt hot_first {*no such report*(the ss_n40C_1v60 corner)}
    10 flow_setup.txt no_such.txt cold_first {*no such report*(the ss_n40C_1v60 corner)}
    11 flow_setup.txt flow_slack_garbled.txt hot_first {*"(MET)" where a number belongs*(the ss_n40C_1v60 corner)}
    12 flow_slack_garbled.txt flow_setup_cold.txt cold_first {*"(MET)" where a number belongs*(the ss_100C_1v60 corner)}
    13 flow_setup.txt flow_slack_none.txt hot_first {*holds no path*(the ss_n40C_1v60 corner)}
} {
    test corner-$name "a bad corner fails: $hot and $cold, $order" -body {
        flow::worst_corner [flow::corner_slacks [slow_reports $hot $cold $order]]
    } -returnCodes error -match glob -result $message
}

test corner-14 {no corner fails} -body {
    flow::worst_corner {}
} -returnCodes error -match glob -result {*no corner to compare*}

test corner-15 {a value that is no number fails} -body {
    flow::worst_corner {ss_100C_1v60 0.905 ss_n40C_1v60 (MET)}
} -returnCodes error -match glob -result {*the ss_n40C_1v60 corner gives "(MET)" where a number belongs*}

# CLEAN REPORTS

test clean-1 {an empty report is clean} -body {
    flow::clean [file join $cases flow_clean.txt] check_setup
} -result ok

test clean-2 {a report with warnings is not clean, and shows them} -body {
    flow::clean [file join $cases flow_check_setup.txt] check_setup
} -returnCodes error -match glob -result {*check_setup is not clean*2 unconstrained endpoints*pd_out_sync*}

test clean-3 {a missing report is not clean} -body {
    flow::clean [file join $cases no_such.txt] check_setup
} -returnCodes error -match glob -result {*no such report*}

# ROUTING DRC

test drc-1 {an empty router report has no violation} -body {
    flow::drc_count [file join $cases flow_clean.txt]
} -result 0

test drc-2 {each violation of the router's report counts once} -body {
    flow::drc_count [file join $cases flow_drc.txt]
} -result 5

foreach {name file message} {
    3 flow_drc_cut.txt {*ends inside a violation*}
    4 flow_drc_garbled.txt {*"layer met1 spacing 0.14" is not the start of a violation*}
    5 flow_power.txt {*is not the start of a violation*}
    6 no_such.txt {*no such report*}
} {
    test drc-$name "a bad report fails: $file" -body {
        flow::drc_count [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# ANTENNAS

test antenna-1 {a clean antenna check} -body {
    flow::antenna_count [file join $cases flow_antenna_clean.txt]
} -result 0

test antenna-2 {violating nets are counted, not pins} -body {
    flow::antenna_count [file join $cases flow_antenna.txt]
} -result 3

foreach {name file message} {
    3 flow_antenna_missing.txt {*no ANT-0002 line*}
    4 flow_antenna_mixed.txt {*0 net violations and 2 pin violations*}
    5 flow_antenna_twice.txt {*more than one ANT-0002 line*}
    6 no_such.txt {*no such report*}
} {
    test antenna-$name "a bad log fails: $file" -body {
        flow::antenna_count [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# POWER

test power-1 {total power of the typical report in uW} -body {
    within [flow::power_uw [file join $cases flow_power.txt]] 1970.0 1e-6
} -result ok

foreach {name file message} {
    2 flow_power_corners.txt {*2 Total rows where one belongs*}
    3 flow_power_sum.txt {*add up to 0.00198 W against a total of 0.00394 W*}
    4 flow_power_garbled.txt {*"1.97e-O3" where a number belongs*}
    5 flow_power_no_total.txt {*0 Total rows*}
    6 flow_power_no_table.txt {*no power table*}
    7 no_such.txt {*no such report*}
} {
    test power-$name "a bad report fails: $file" -body {
        flow::power_uw [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# CELLS AND AREA

test cells-1 {cells less fill and tap, without Liberty} -body {
    flow::cell_count [file join $cases flow_layout.txt]
} -result 1136

test cells-2 {cells less fill and tap, with Liberty's categories} -body {
    flow::cell_count [file join $cases flow_layout_liberty.txt]
} -result 1136

foreach {name file message} {
    3 flow_layout_sum.txt {*categories of 3415 cells against a total of 3712*}
    4 flow_layout_no_total.txt {*no Total row*}
    5 flow_layout_garbled.txt {*the count "1136.0"*}
    6 flow_power.txt {*no cell usage table*}
    7 no_such.txt {*no such report*}
} {
    test cells-$name "a bad report fails: $file" -body {
        flow::cell_count [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test area-1 {core area from its corners} -body {
    within [flow::box_area [file join $cases flow_layout.txt] Core] [expr {159.62 * 157.76}] 1e-6
} -result ok

test area-2 {die area from its corners} -body {
    within [flow::box_area [file join $cases flow_layout.txt] Die] 32400.0 1e-6
} -result ok

foreach {name file message} {
    3 flow_layout_no_core.txt {*no Core area line*}
    4 flow_layout_empty_box.txt {*empty Core box*}
    5 flow_layout_two_cores.txt {*Core area more than once*}
    6 no_such.txt {*no such report*}
} {
    test area-$name "a bad report fails: $file" -body {
        flow::box_area [file join $cases $file] Core
    } -returnCodes error -match glob -result $message
}

# RUN TIME

test cpu-1 {user and system time of the children} -body {
    within [flow::cpu_seconds [file join $cases flow_times.txt]] [expr {283.681 + 12.345}] 1e-9
} -result ok

test cpu-2 {one line of times fails} -body {
    flow::cpu_seconds [file join $cases flow_times_short.txt]
} -returnCodes error -match glob -result {*two lines of bash's times*}

cleanupTests
