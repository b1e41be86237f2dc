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

# VALUES

test values-1 {rows, conditions with spaces, a quoted field and nan are read} -body {
    set values [crossings::read_values [case crossings_values.csv]]
    list [llength $values] [dict get [lindex $values 1] where] [dict get [lindex $values 1] value] \
        [dict get [lindex $values 2] unit] [dict get [lindex $values 3] where] [dict get [lindex $values 4] value]
} -result {5 {ss_passive_low temp=-40} 1.604 mV {ff_hot_low, quoted} nan}

test values-2 {a missing file fails} -body {
    crossings::read_values [case crossings_values_absent.csv]
} -returnCodes error -match glob -result {*no such file*}

test values-3 {a value with text in it fails with its line} -body {
    crossings::read_values [case crossings_values_garbled.csv]
} -returnCodes error -match glob -result {*line 3 is garbled*}

test values-4 {a short row fails} -body {
    crossings::read_values [case crossings_values_short.csv]
} -returnCodes error -match glob -result {*line 2 is garbled*}

test values-5 {columns in another order fail} -body {
    crossings::read_values [case crossings_values_header.csv]
} -returnCodes error -match glob -result {*does not begin with the line row,where,value,unit,netlist}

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

# LIMITS

test within-1 {both edges, a value past each, the wrong sign and nan} -body {
    set lead [row name pfd_net_lead20 figure pfd.up_minus_dn_lead20_ps min -30 max -10]
    lmap value {-20 -30 -10 -30.1 -9.9 20 nan} {crossings::within $lead $value}
} -result {1 1 1 0 0 0 0}

test limit-1 {limits as the tables print them} -body {
    list [crossings::limit_text [row min 110 max 220 unit MHz/V]] \
        [crossings::limit_text [row max 50 unit ps samples 10 corners {["tt", "slow_hot", "fast_cold"]}]] \
        [crossings::limit_text [row max 0.8 corners {["tt"]}]] \
        [crossings::limit_text [row min -1 max 1 corners {["slow_hot"]} at {{temp = [-40]}}]] \
        [crossings::limit_text [row stretch 1 unit ps]] \
        [crossings::limit_text [row unit ns]]
} -result {{at least 110 MHz/V, at most 220 MHz/V} {at most 50 ps, 10 samples} {at most 0.8, tt only} {at least -1, at most 1} {no limit (stretch)} {no limit}}

test binding-1 {which rows hold at a crossing} -body {
    list [crossings::binding [row max 1]] [crossings::binding [row max 1 stretch 1]] \
        [crossings::binding [row max 0.8 corners {["tt"]}]] [crossings::binding [row max 1 corners {["slow_hot"]} at {{temp = [-40]}}]] \
        [crossings::binding [row max 50 samples 10 corners {["tt"]}]] [crossings::binding [row unit ps]]
} -result {1 0 0 1 1 0}

# TABLES

# Two conditions of a pfd run. Two rows judge window_ps with different limits,
# so that one passes and one misses at the first condition.
proc pfd_record {} {
    set figures_low [dict create window_ps 200.0 skew_ps 4.0 reset_pulse_ps 700.0]
    set figures_high [dict create window_ps 290.0 skew_ps 5.0]
    dict create bench pfd corner ss_cold status 1 cpu_s 10 state ran \
        conditions [dict create \
            ss_cold [dict create where ss_cold figures $figures_low] \
            ss_cold_temp_125 [dict create where "ss_cold temp=125" figures $figures_high]] \
        values [list \
            [row row window_wide where ss_cold value 200.0] [row row window_narrow where ss_cold value 200.0] \
            [row row window_wide where "ss_cold temp=125" value 290.0] [row row window_narrow where "ss_cold temp=125" value 290.0] \
            [row row reset where ss_cold value 700.0]]
}

set wide [row name window_wide figure pfd.window_ps min 120 max 280 unit ps]
set narrow [row name window_narrow figure pfd.window_ps min 120 max 150 unit ps]
set reset [row name reset figure pfd.reset_pulse_ps min 150 max 600 unit ps]

test table-1 {a miss of either row shows, whichever row comes first} -body {
    lassign [crossings::bench_table pfd [list [pfd_record]] [list $wide $narrow $reset]] first
    lassign [crossings::bench_table pfd [list [pfd_record]] [list $narrow $wide $reset]] second
    list [lsearch -inline $first "window_ps *"] [lsearch -inline $second "window_ps *"]
} -result [list \
    "window_ps       at least 120 ps, at most 280 ps; at least 120 ps, at most 150 ps  200.0 miss  290.0 miss" \
    "window_ps       at least 120 ps, at most 150 ps; at least 120 ps, at most 280 ps  200.0 miss  290.0 miss"]

test table-2 {a figure with no row, a missing figure and a miss past the max} -body {
    lassign [crossings::bench_table pfd [list [pfd_record]] [list $wide $reset]] lines misses
    list [lsearch -inline $lines "window_ps *"] [lsearch -inline $lines "skew_ps *"] \
        [lsearch -inline $lines "reset_pulse_ps *"] [lsort $misses]
} -result [list \
    "window_ps       at least 120 ps, at most 280 ps  200.0 pass  290.0 miss" \
    "skew_ps         no limit                         4.0         5.0" \
    "reset_pulse_ps  at least 150 ps, at most 600 ps  700.0 miss  none miss" \
    [list {pfd reset_pulse_ps ss_cold 700.0 {at least 150 ps, at most 600 ps}} \
        {pfd reset_pulse_ps {ss_cold temp=125} none {at least 150 ps, at most 600 ps}} \
        {pfd window_ps {ss_cold temp=125} 290.0 {at least 120 ps, at most 280 ps}}]]

test table-3 {a mismatch row left out is compared on the nominal run, a typical row is not} -body {
    set record [dict create bench buffer corner ff_hot_low status 0 cpu_s 5 state ran values {} \
        conditions [dict create ff_hot_low [dict create where ff_hot_low figures [dict create duty_pct 53.4 swing_mv 410.8]]]]
    set duty [row name duty_cycle figure buffer.duty_pct min 47 max 53 unit % samples 10 corners {["tt"]}]
    set swing [row name swing figure buffer.swing_mv min 500 corners {["tt"]}]
    lassign [crossings::bench_table buffer [list $record] [list $duty $swing]] lines
    lrange $lines 3 4
} -result [list \
    "duty_pct  at least 47 %, at most 53 %, 10 samples  53.4 miss (nominal)" \
    "swing_mv  at least 500, tt only                    410.8"]

test table-4 {a plain row holds at every condition, a crossing row only where it was run} -body {
    set figures_base [dict create knee_offset 0.8 stress_v 1.9]
    set figures_cold [dict create knee_offset 0.8 stress_v 2.0]
    set record [dict create bench startup corner ss_passive_low status 1 cpu_s 20 state ran \
        conditions [dict create \
            ss_passive_low [dict create where ss_passive_low figures $figures_base] \
            ss_passive_low_temp_-40 [dict create where "ss_passive_low temp=-40" figures $figures_cold]] \
        values [list [row row knee where ss_passive_low value 0.8] [row row knee_cold where "ss_passive_low temp=-40" value 0.8] \
            [row row stress where ss_passive_low value 1.9]]]
    set knee [row name knee figure startup.knee_offset min -1 max 1]
    set knee_cold [row name knee_cold figure startup.knee_offset min -0.5 max 0.5 corners {["slow_hot"]} at {{temp = [-40]}}]
    set stress [row name stress figure startup.stress_v max 1.95 unit V]
    lassign [crossings::bench_table startup [list $record] [list $knee $knee_cold $stress]] lines
    lrange $lines 3 4
} -result [list \
    "knee_offset  at least -1, at most 1; at least -0.5, at most 0.5  0.8 pass        0.8 miss" \
    "stress_v     at most 1.95 V                                      1.9 pass        2.0 miss"]

# GATHERING

set work [makeDirectory crossings_runs]

test gather-1 {conditions of a run, their names and a condition without figures} -body {
    set out [file join $work pfd_ss_cold]
    write $out.log "pfd ss_cold: window_ps=200\nexit 0\n0m0.0s 0m0.0s\n0m12.5s 0m0.5s\n"
    write [file join $out spec values.csv] "row,where,value,unit,netlist\npfd_window,ss_cold,200.0,ps,schematic\n"
    write [file join $out spec pfd ss_cold post.log] "window_ps = 200.0\nskew_ps = 4.0\n"
    write [file join $out spec pfd ss_cold_temp_125_vdd_1.71 run.log] "Circuit: pfd testbench\n"
    set record [crossings::gather_run $out pfd ss_cold]
    list [dict get $record state] [dict get $record detail] [dict get $record cpu_s] \
        [lmap condition [dict values [dict get $record conditions]] {dict get $condition where}] \
        [dict get $record conditions ss_cold figures]
} -result {{no figures} {no figures in ss_cold_temp_125_vdd_1.71} 13.0 {ss_cold {ss_cold temp=125 vdd=1.71}} {window_ps 200.0 skew_ps 4.0}}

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

cleanupTests
