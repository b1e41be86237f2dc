package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases tests/cases
source [file join $root doc datasheet.tcl]

# HELPERS

proc case {name} {
    file join $::root $::cases $name
}

set config [case datasheet_config.toml]
set limits [case datasheet_limits.toml]

# A copy of the two-corner run, with files replaced or removed
proc copy_run {name {replace {}} {remove {}}} {
    set out [file join [makeDirectory $name] run]
    file delete -force $out
    file copy [case datasheet_run] $out
    foreach {source target} $replace {
        file copy -force [case $source] [file join $out spec $target]
    }
    foreach path $remove {
        file delete -force [file join $out spec $path]
    }
    return $out
}

# The test run folder prints no figures at slow_hot but the power rows, so
# these figures stand as not measured yet there.
set unprinted {
    model.rj_ps model.rj_fallback_ps
    model.pn_1mhz_dbc model.pn_10mhz_dbc model.pn_fallback_1mhz_dbc model.pn_fallback_10mhz_dbc
    model.lock_time_fallback_us model.jitter_fallback_bandwidth_mhz model.jitter_fallback_phase_margin_deg
    flow.logic_power_uw
}

proc table_rows {out {listed ""}} {
    if {$listed eq ""} {
        set listed $::unprinted
    }
    lassign [datasheet::table $out $::config $::limits $listed] text missing
    set rows [dict create]
    set row {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            if {[llength $row]} {
                dict set rows [lindex $row 0] [lrange $row 1 end]
            }
            set row [list $cell]
        } elseif {[regexp {^     -(?: (.*))?$} $line -> cell]} {
            lappend row $cell
        }
    }
    dict set rows [lindex $row 0] [lrange $row 1 end]
    return $rows
}

# Cells of one row: the limit, then tt and slow_hot, calibrated and fallback
proc cells {rows label} {
    lrange [dict get $rows $label] 0 4
}

proc row {args} {
    dict create {*}$args
}

# FIGURE OF MERIT

test fom-1 {1 ps at 10 mW, and a factor of 2 in jitter or in power} -body {
    list [format %.2f [datasheet::fom 1.0 10.0]] [format %.2f [datasheet::fom 2.0 10.0]] [format %.2f [datasheet::fom 1.0 20.0]]
} -result {-230.00 -223.98 -226.99}

test fom-2 {no jitter fails} -body {
    datasheet::fom 0 10.0
} -returnCodes error -match glob -result {*needs a positive jitter and power*}

# WORST SAMPLE

test worst-1 {the largest under a lone maximum, in any order} -body {
    set rows [list [row name static_phase_error max 50]]
    lmap values {{3 8 5} {8 3 5} {5 3 8}} {datasheet::worst $values $rows}
} -result {8 8 8}

test worst-2 {the smallest over a lone minimum, in any order} -body {
    set rows [list [row name phase_margin min 55]]
    lmap values {{70 58 64} {58 70 64} {64 70 58}} {datasheet::worst $values $rows}
} -result {58 58 58}

test worst-3 {the one nearest either end of a window, in both orders} -body {
    set rows [list [row name duty_cycle min 47 max 53]]
    lmap values {{49.53 50.427} {50.427 49.53} {52.9 47.2} {47.2 52.9}} {datasheet::worst $values $rows}
} -result {49.53 49.53 52.9 52.9}

test worst-4 {a binding row decides over a stretch row} -body {
    set rows [list [row name goal min 10 stretch 1] [row name static_phase_error max 50]]
    list [datasheet::worst {3 8} $rows] [datasheet::worst {8 3} $rows]
} -result {8 8}

test worst-5 {rows without a limit fail} -body {
    datasheet::worst {3 8} [list [row name power_corners stretch 1]]
} -returnCodes error -match glob -result {*no row gives a limit*}

# VALUES

test values-1 {rows, corners and samples as written} -body {
    set values [datasheet::read_values [case datasheet_run/spec/values.csv]]
    list [dict size $values] [dict get $values {reference_spur tt}] [dict get $values {duty_cycle {slow_hot sample 2}}] \
        [dict get $values {band_low_edge_cold {tt temp=-40}}]
} -result {36 -67.7 52.1 3600.5}

test values-2 {a missing file fails} -body {
    datasheet::read_values [case datasheet_values_absent.csv]
} -returnCodes error -match glob -result {*no such file*datasheet_values_absent.csv}

test values-3 {text where a number belongs fails} -body {
    datasheet::read_values [case datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*datasheet_values_garbled.csv line 6 gives "low" where a number belongs}

test values-4 {a short row fails with its number} -body {
    datasheet::read_values [case datasheet_values_short.csv]
} -returnCodes error -match glob -result {*datasheet_values_short.csv line 22 is garbled: phase_margin,tt,66.82,deg}

test values-5 {another header fails} -body {
    datasheet::read_values [case datasheet_values_header.csv]
} -returnCodes error -match glob -result {*does not begin with the header*}

test values-6 {a header alone fails} -body {
    datasheet::read_values [case datasheet_values_header_only.csv]
} -returnCodes error -match glob -result {*holds no figures}

test values-7 {a row given twice at one corner fails} -body {
    datasheet::read_values [case datasheet_values_twice.csv]
} -returnCodes error -match glob -result {*line 38 gives cold_start at tt a second time}

# LOGS

test log-1 {figures of every log of a run, other lines passed over} -body {
    set out [case datasheet_run]
    set datasheet::runs [dict create]
    list [datasheet::printed $out osc.fmin_mhz tt] [datasheet::printed $out osc.overlap_pct slow_hot] \
        [datasheet::printed $out osc.absent_mhz tt] [datasheet::printed $out flow.logic_power_uw slow_hot]
} -result {3560.92 40.72 {} {}}

test log-2 {text where a needed figure belongs fails} -body {
    set out [copy_run log_garbled {datasheet_post_garbled.log osc/tt/post.log}]
    set datasheet::runs [dict create]
    datasheet::printed $out osc.fmin_mhz tt
} -returnCodes error -match glob -result {*post.log (osc.fmin_mhz) gives "low" where a number belongs}

test log-3 {a figure printed with two values fails} -body {
    set out [copy_run log_twice {datasheet_post_twice.log osc/tt/post.log}]
    set datasheet::runs [dict create]
    datasheet::printed $out osc.fmin_mhz tt
} -returnCodes error -match glob -result {*osc.fmin_mhz is printed as both 3560.92 and 3580.1 in spec/osc/tt}

test log-4 {a run folder without a log fails} -body {
    set out [copy_run log_none {} {osc/tt/post.log osc/tt/run.log}]
    set datasheet::runs [dict create]
    datasheet::printed $out osc.fmin_mhz tt
} -returnCodes error -match glob -result {*osc/tt holds no run.log, post.log or command.log}

# TABLE

test table-1 {power, total, jitter and figure of merit on known values} -body {
    set rows [table_rows [case datasheet_run]]
    list [cells $rows "Analog power (mW)"] [cells $rows "Logic power (mW)"] [cells $rows "Total power (mW)"] \
        [cells $rows "Random jitter, 10 kHz to 62.5 MHz (ps rms)"] [cells $rows "Figure of merit (dB)"]
} -result [list \
    {{≤ 40 at tt, stretch ≤ 30 at tt} 9.50 19.50 8.00 16.00} \
    {{} 0.50 0.50 0.50 0.50} \
    {{} 10.00 20.00 8.50 16.50} \
    {{≤ 1.5, stretch ≤ 1.2} 1.000 2.000 {not measured yet} {not measured yet}} \
    {{} -230.0 -221.0 {not measured yet} {not measured yet}}]

test table-2 {the worst mismatch sample, first, middle or last, in both columns} -body {
    set rows [table_rows [case datasheet_run]]
    list [cells $rows "Static phase error under mismatch (ps)"] [cells $rows "Duty cycle under mismatch (%)"]
} -result {{{≤ 50} 8.00 8.00 9.50 9.50} {{47 to 53} 50.90 50.90 47.60 47.60}}

test table-3 {fallback figures of their own, and limits of the project and of crossings} -body {
    set rows [table_rows [case datasheet_run]]
    list [cells $rows "Loop bandwidth (MHz)"] [cells $rows "Lock time from cold start (µs)"] \
        [cells $rows "Lowest band frequency (MHz)"] [cells $rows "Oscillator gain at 4.0 GHz (MHz/V)"] \
        [lindex [dict get $rows "Reference spur (dBc)"] end]
} -result [list \
    {{1.5 to 4.5} 2.85 2.61 2.25 {not measured yet}} \
    {{≤ 20} 13.06 11.85 13.06 {not measured yet}} \
    {{≤ 3900} 3560.9 3560.9 3371.2 3371.2} \
    {{110 to 220 (project row)} 173.7 173.7 157.0 157.0} \
    {pump bench, schematic, both modes}]

test table-4 {figures not printed yet are listed with their corners} -body {
    lassign [datasheet::table [case datasheet_run] $config $limits $unprinted] text missing
    lrange $missing 0 2
} -result {{model.rj_ps slow_hot} {model.rj_fallback_ps slow_hot} {model.pn_1mhz_dbc slow_hot}}

test table-5 {a missing figure that is not on the list fails with its name} -body {
    datasheet::table [case datasheet_run] $config $limits {flow.logic_power_uw}
} -returnCodes error -match glob -result {*model.rj_ps is not printed at slow_hot*}

test table-6 {a missing values.csv fails} -body {
    datasheet::table [copy_run table_no_values {} values.csv] $config $limits
} -returnCodes error -match glob -result {*no such file*values.csv}

test table-7 {half the printed power in values.csv fails} -body {
    datasheet::table [copy_run table_half {datasheet_values_power_half.csv values.csv}] $config $limits
} -returnCodes error -match glob -result {*prints loop.power_mw = 9.5 at tt, but values.csv gives row power 4.75}

test table-8 {a value in values.csv that no log prints fails} -body {
    datasheet::table [copy_run table_extra {datasheet_values_extra.csv values.csv}] $config $limits
} -returnCodes error -match glob -result {*values.csv holds row random_jitter at slow_hot, but no log of the run prints model.rj_ps there}

test table-9 {a missing run folder fails with the figure's name} -body {
    datasheet::table [copy_run table_no_osc {} osc/slow_hot] $config $limits $unprinted
} -returnCodes error -match glob -result {*row band_low_edge at slow_hot, but no log of the run prints osc.fmin_mhz there}

test table-10 {a missing post.log fails with the figure's name} -body {
    datasheet::table [copy_run table_no_post {} osc/tt/post.log] $config $limits $unprinted
} -returnCodes error -match glob -result {*row band_low_edge at tt, but no log of the run prints osc.fmin_mhz there}

test table-11 {a missing mismatch sample fails with the figure's name} -body {
    datasheet::table [copy_run table_no_sample {} buffer/slow_hot_sample_3] $config $limits $unprinted
} -returnCodes error -match glob -result {*row duty_cycle at slow_hot sample 3, but no log of the run prints buffer.duty_pct there}

test table-12 {a garbled log fails the table} -body {
    datasheet::table [copy_run table_garbled {datasheet_post_garbled.log osc/tt/post.log}] $config $limits $unprinted
} -returnCodes error -match glob -result {*gives "low" where a number belongs}

# RUN

test run-1 {folder within its clone, commit and date} -body {
    datasheet::run_sentence [case datasheet_run]
} -match regexp -result {^The figures come from the sign-off output ``tests/cases/datasheet_run`` of commit ``[0-9a-f]{7}``( with \d+ changed or new files in its working tree)?, whose values.csv was written at \d{4}-\d\d-\d\d \d\d:\d\d UTC\.$}

test run-2 {a folder outside any git clone fails} -setup {
    set outside [exec mktemp -d]
    file copy [case datasheet_run] [file join $outside run]
} -body {
    datasheet::run_sentence [file join $outside run]
} -cleanup {
    file delete -force $outside
} -returnCodes error -match glob -result {*the commit of * is unknown*}

# DOCUMENT

test splice-1 {the block is replaced and the prose kept} -body {
    set path [file join [makeDirectory splice] datasheet.rst]
    file copy -force [case datasheet_document.rst] $path
    datasheet::splice $path "datasheet performance" "A new table."
    datasheet::splice $path "datasheet performance" "A newer table."
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -result "Model\n=====\n\nProse before the table.\n\n.. datasheet performance start\n\nA newer table.\n\n.. datasheet performance end\n\nProse after the table.\n"

test splice-2 {a document without its markers fails} -body {
    set path [file join [makeDirectory splice_none] datasheet.rst]
    file copy -force [case datasheet_document_no_marker.rst] $path
    datasheet::splice $path "datasheet performance" "A new table."
} -returnCodes error -match glob -result {*lacks the lines .. datasheet performance start and .. datasheet performance end}

# PLOTS

test plots-1 {a plot not made yet is said so, and a made one is shown} -body {
    set folder [makeDirectory plots_made]
    foreach plot $datasheet::plots {
        lassign $plot name caption source pending
        if {!$pending} {
            file copy -force [file join $root plots $name] $folder
        }
    }
    file copy -force [file join $root plots bode.png] [file join $folder phase_noise_code.png]
    set lines [split [datasheet::plot_block $folder] \n]
    list [lsearch -inline -glob $lines "*phase_noise_tt.png*"] [lsearch -inline -glob $lines "*phase_noise_code.png*"] \
        [llength [lsearch -all -glob $lines ".. figure::*"]]
} -result [list \
    "The plot of phase noise by source at typical, calibrated against fallback mode (``plots/phase_noise_tt.png``, model bench, estimate) is not made yet." \
    ".. figure:: ../plots/phase_noise_code.png" 6]

test plots-2 {a made plot that is missing fails} -body {
    datasheet::plot_block [makeDirectory plots_empty]
} -returnCodes error -match glob -result {*no such plot*tuning_curves_tt.png}

# MAIN

test main-1 {one folder is needed} -body {
    datasheet::main {}
} -returnCodes error -result {datasheet: give one sign-off output folder, such as build/signoff/pll}

cleanupTests
