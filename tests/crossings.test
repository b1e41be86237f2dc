package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases tests/cases
source [file join $root benches crossings.tcl]

# HELPERS

proc case {name} {
    file join $::root $::cases $name
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc row {args} {
    dict create {*}$args
}

# CONFIGURATIONS

test toml-1 {an included file comes first, and values are read as written} -body {
    set tables [crossings::read_toml $root $cases/crossings_config.toml]
    set spec [crossings::entries $tables spec]
    set library [lindex [crossings::entries $tables library] 0]
    set slow [lindex [crossings::entries $tables corner] 1]
    list [lmap table $tables {lindex $table 0}] \
        [dict get [lindex $spec 0] max] [dict get [lindex $spec 0] about] \
        [dict get [lindex $spec 1] reason] [dict get [lindex $spec 1] at] [dict get [lindex $spec 2] stretch] \
        [dict get $library cells] [dict get $library schematic] [dict get $slow temp] [dict get $slow res]
} -result [list {{} corner corner corner spec {} library spec spec} \
    3900 "lowest frequency of the 16 bands # over the pump's window" \
    {the crossing where the "first" core did not start} {{temp = [-40]}} 1 \
    {["bias", "core", "bank"]} {circuits/{cell}.spice} 110 high]

test toml-2 {a missing file fails} -body {
    crossings::read_toml $root $cases/crossings_absent.toml
} -returnCodes error -match glob -result {*no such file*crossings_absent.toml}

test toml-3 {a garbled line fails with its number} -body {
    crossings::read_toml $root $cases/crossings_garbled.toml
} -returnCodes error -match glob -result {*crossings_garbled.toml line 5 is garbled*}

test toml-4 {a string left open fails} -body {
    crossings::read_toml $root $cases/crossings_unclosed.toml
} -returnCodes error -match glob -result {*crossings_unclosed.toml line 2: a string is not closed}

test toml-5 {a bracket left open fails} -body {
    crossings::read_toml $root $cases/crossings_bracket.toml
} -returnCodes error -match glob -result {*crossings_bracket.toml ends inside a bracket}

# CROSSINGS

test corners-1 {each crossing takes the supply, temperature and passives of the right corner} -body {
    # slow_hot is ss, 1.62 V, 110 C, high, and fast_cold ff, 1.98 V, -30 C, low
    set corners [crossings::corners [crossings::read_toml $root $cases/crossings_limits.toml]]
    lmap name {ss_cold ff_hot_low ss_passive_low ff_passive_high} {
        set entry [dict get $corners $name]
        list $name [dict get $entry process] [dict get $entry vdd] [dict get $entry temp] [dict get $entry res] [dict get $entry cap]
    }
} -result {{ss_cold ss 1.62 -30 high high} {ff_hot_low ff 1.62 110 low low} {ss_passive_low ss 1.62 110 low low} {ff_passive_high ff 1.98 -30 high high}}

test corners-2 {a configuration without fast_cold fails} -body {
    crossings::corners [crossings::read_toml $root $cases/crossings_missing_corner.toml]
} -returnCodes error -match glob -result {*no corner fast_cold}

# VERDICTS

test verdicts-1 {met, missed, not measured and a stretch row, as signoff printed them} -body {
    lmap verdict [crossings::read_verdicts [case crossings_verdicts.log]] {
        list [dict get $verdict row] [dict get $verdict kind] [dict get $verdict text]
    }
} -result [list \
    {reference_spur met {met on the schematic: -68.27 dBc (at most -40) at ff_passive_high}} \
    {pump_sink_full missed {missed on the schematic: 0.9494 (at least 0.95) at ff_passive_high}} \
    {band_low_edge {not measured} {not measured: 1 of 1 runs gave no value: at ss_cold, the post of bench osc exited with 1}} \
    {power_corners printed {measured on the schematic (stretch): 13.74 mW at ff_passive_high}}]

test verdicts-2 {a row line of another form fails with its number} -body {
    crossings::read_verdicts [case crossings_verdicts_garbled.log]
} -returnCodes error -match glob -result {*line 2 is garbled: row pump sink full missed}

test verdicts-3 {a missing log fails} -body {
    crossings::read_verdicts [case crossings_verdicts_absent.log]
} -returnCodes error -match glob -result {*no such file*}

# PRINTED FIGURES

test figures-1 {figures of a log, the last value of a name kept} -body {
    crossings::read_figures [case crossings_figures.log]
} -result {trial 1.500000e+01 cp_max 1.760973e+00 fmin_mhz 3820.8 kvco_mhz_per_v 175.48 reached failed}

test figures-2 {text where a number belongs fails} -body {
    crossings::read_figures [case crossings_figures_garbled.log]
} -returnCodes error -match glob -result {*line 3 is garbled: duty_pct = fifty}

test figures-3 {a missing log fails} -body {
    crossings::read_figures [case crossings_figures_absent.log]
} -returnCodes error -match glob -result {*no such file*}

# RUN LOGS

test run-1 {exit status, CPU time of the children and the reason of a broken run} -body {
    set run [crossings::read_run_log [case crossings_run.log]]
    list [dict get $run status] [format %.2f [dict get $run cpu_s]] [string match "startup ss_passive_low temp=-40: ngspice: Timestep*" [dict get $run reason]]
} -result {1 153.00 1}

test run-2 {a log without its exit line fails} -body {
    crossings::read_run_log [case crossings_run_unfinished.log]
} -returnCodes error -match glob -result {*did not finish}

test run-3 {a log without the CPU times fails} -body {
    crossings::read_run_log [case crossings_run_no_times.log]
} -returnCodes error -match glob -result {*does not end with the CPU times*}

test run-4 {a missing log fails} -body {
    crossings::read_run_log [case crossings_run_absent.log]
} -returnCodes error -match glob -result {*no such file*}

# TABLES

# Two runs of the pfd bench, one with a condition at 125 C. Each has a
# verdict met and one missed or not measured, in opposite orders.
proc pfd_records {} {
    set first [dict create bench pfd corner ss_cold status 1 cpu_s 10 state ran \
        conditions [dict create \
            ss_cold [dict create where ss_cold figures [dict create window_ps 200.0 skew_ps 4.0]] \
            ss_cold_temp_125 [dict create where "ss_cold temp=125" figures [dict create window_ps 290.0]]] \
        verdicts [list \
            [row row pfd_window kind missed text "missed on the schematic: 290 ps (at least 120, at most 280) at ss_cold temp=125"] \
            [row row pfd_reset_pulse kind met text "met on the schematic: 300 ps (at least 150, at most 600) at ss_cold"]]]
    set second [dict create bench pfd corner ff_hot_low status 0 cpu_s 8 state ran \
        conditions [dict create ff_hot_low [dict create where ff_hot_low figures [dict create window_ps 150.0 reset_pulse_ps 700.0]]] \
        verdicts [list \
            [row row pfd_window kind met text "met on the schematic: 150 ps (at least 120, at most 280) at ff_hot_low"] \
            [row row pfd_reset_pulse kind {not measured} text "not measured: 1 of 1 runs gave no value"]]]
    list $first $second
}

test table-1 {figures by condition, a figure missing at one condition, and no limit of the script's own} -body {
    lassign [crossings::bench_table pfd [pfd_records]] lines
    list [lsearch -inline $lines "window_ps *"] [lsearch -inline $lines "skew_ps *"] [lsearch -inline $lines "reset_pulse_ps *"]
} -result [list \
    "window_ps       200.0    290.0             150.0" \
    "skew_ps         4.0      none              none" \
    "reset_pulse_ps  none     none              700.0"]

test table-2 {a missed and a not measured verdict are misses, whichever comes first, and a met one is not} -body {
    lassign [crossings::bench_table pfd [pfd_records]] lines misses
    lassign [crossings::bench_table pfd [lreverse [pfd_records]]] reversed_lines reversed
    list [lsort $misses] [expr {[lsort $misses] eq [lsort $reversed]}]
} -result [list [list \
    {pfd pfd_reset_pulse ff_hot_low {not measured: 1 of 1 runs gave no value}} \
    {pfd pfd_window ss_cold {missed on the schematic: 290 ps (at least 120, at most 280) at ss_cold temp=125}}] 1]

test table-3 {signoff's verdicts are printed as it wrote them} -body {
    lassign [crossings::bench_table pfd [pfd_records]] lines
    lsearch -all -inline -glob $lines "pfd_* *"
} -result [list \
    "pfd_window       ss_cold     missed on the schematic: 290 ps (at least 120, at most 280) at ss_cold temp=125" \
    "pfd_reset_pulse  ss_cold     met on the schematic: 300 ps (at least 150, at most 600) at ss_cold" \
    "pfd_window       ff_hot_low  met on the schematic: 150 ps (at least 120, at most 280) at ff_hot_low" \
    "pfd_reset_pulse  ff_hot_low  not measured: 1 of 1 runs gave no value"]

# GATHERING

set work [makeDirectory crossings_runs]

test gather-1 {conditions of a run, their names and a condition without figures} -body {
    set out [file join $work pfd_ss_cold]
    write $out.log "pfd ss_cold: window_ps=200\nrow pfd_window, met on the schematic: 200 ps (at least 120, at most 280) at ss_cold\nexit 0\n0m0.0s 0m0.0s\n0m12.5s 0m0.5s\n"
    write [file join $out spec pfd ss_cold post.log] "window_ps = 200.0\nskew_ps = 4.0\n"
    write [file join $out spec pfd ss_cold_temp_125_vdd_1.71 run.log] "Circuit: pfd testbench\n"
    set record [crossings::gather_run $out pfd ss_cold]
    list [dict get $record state] [dict get $record detail] [dict get $record cpu_s] \
        [lmap condition [dict values [dict get $record conditions]] {dict get $condition where}] \
        [dict get $record conditions ss_cold figures] [lmap verdict [dict get $record verdicts] {dict get $verdict row}]
} -result {{no figures} {no figures in ss_cold_temp_125_vdd_1.71} 13.0 {ss_cold {ss_cold temp=125 vdd=1.71}} {window_ps 200.0 skew_ps 4.0} pfd_window}

test gather-2 {a run without its log is a crash} -body {
    set record [crossings::gather_run [file join $work osc_ss_cold] osc ss_cold]
    list [dict get $record state] [dict get $record detail]
} -result {crashed {crossings: no such file */osc_ss_cold.log}} -match glob

test gather-3 {a garbled figure makes the run unreadable} -body {
    set out [file join $work div_ss_cold]
    write $out.log "exit 0\n0m0.0s 0m0.0s\n0m2.0s 0m0.1s\n"
    write [file join $out spec div ss_cold post.log] "ratio = 32\ndelay_ns = late\n"
    set record [crossings::gather_run $out div ss_cold]
    list [dict get $record state] [dict get $record detail]
} -match glob -result {unreadable {*line 2 is garbled: delay_ns = late}}

test gather-4 {a failed run keeps its reason} -body {
    set out [file join $work pump_ss_cold]
    write $out.log "pump ss_cold: ngspice: Timestep too small; see build/crossings/pump_ss_cold/spec/pump/ss_cold/run.log\nexit 1\n0m0.0s 0m0.0s\n0m9.0s 0m0.1s\n"
    write [file join $out spec pump ss_cold run.log] "current = 1.0e-04\n"
    set record [crossings::gather_run $out pump ss_cold]
    list [dict get $record state] [dict get $record detail]
} -match glob -result {failed {pump ss_cold: ngspice: Timestep too small; see *}}

test gather-5 {a garbled verdict line makes the run unreadable} -body {
    set out [file join $work tail_ss_cold]
    write $out.log "row tail_step_min met\nexit 0\n0m0.0s 0m0.0s\n0m2.0s 0m0.1s\n"
    write [file join $out spec tail ss_cold post.log] "step_min = 0.9\n"
    set record [crossings::gather_run $out tail ss_cold]
    list [dict get $record state] [dict get $record detail]
} -match glob -result {unreadable {*line 1 is garbled: row tail_step_min met}}

cleanupTests
