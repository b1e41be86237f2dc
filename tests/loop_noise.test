package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model fit.tcl]
source [file join $root benches coldstart.tcl]

# A copy of a case in a folder of the test's own, because device_groups writes
# its totals beside the file that it reads.
proc work_copy {name} {
    set folder [makeDirectory loop_noise_cases]
    file copy -force [file join $::cases $name] [file join $folder $name]
    file join $folder $name
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {100 * $tolerance}] % of $expected"
}

# OUTPUT FILES

test row-read {one row of an operating point, by name} -body {
    set row [loopnoise::row [file join $cases jitter_row.txt]]
    list [dict get $row current_up] [dict get $row current_dn]
} -result {-3.951188809e-04 3.950446442e-04}

test row-two {a second row fails} -body {
    loopnoise::row [file join $cases jitter_row_two.txt]
} -returnCodes error -match glob -result {*2 rows, one is expected}

test row-missing {a missing file fails} -body {
    loopnoise::row [file join $cases jitter_no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test spectrum-squared {densities are squared} -body {
    set values [loopnoise::spectrum [file join $cases jitter_edges noise_pfd_up.txt] {1.0e3 1.0e4}]
    list [within [lindex $values 0] 4e-22 1e-9] [within [lindex $values 1] 1e-22 1e-9]
} -result {ok ok}

test spectrum-other-sweep {a file on another sweep fails} -body {
    loopnoise::spectrum [file join $cases jitter_edges noise_shifted.txt] {1.0e3 1.0e4}
} -returnCodes error -match glob -result {*not on the sweep*}

test spectrum-garbled {a garbled file fails} -body {
    loopnoise::spectrum [file join $cases jitter_oscillator_garbled.txt] {1.0e3 1.0e4}
} -returnCodes error -match glob -result {*}

# DEVICE GROUPS

test groups-sum {device totals fall in their groups and their components are left out} -body {
    set groups [loopnoise::device_groups [work_copy jitter_devices.txt] {filter .xfilter. pump_idle .xpump. bench ""}]
    list [within [lindex [dict get $groups filter] 0] 64e-18 1e-6] [within [lindex [dict get $groups filter] 1] 16e-18 1e-6] \
        [within [lindex [dict get $groups pump_idle] 0] 36e-18 1e-6] [within [lindex [dict get $groups bench] 1] 1e-18 1e-6]
} -result {ok ok ok ok}

test groups-order {the group named first in the list does not take the others' devices} -body {
    set groups [loopnoise::device_groups [work_copy jitter_devices.txt] {bench "" pump_idle .xpump. filter .xfilter.}]
    list [within [lindex [dict get $groups filter] 1] 16e-18 1e-6] [within [lindex [dict get $groups pump_idle] 1] 9e-18 1e-6] \
        [within [lindex [dict get $groups bench] 1] 1e-18 1e-6]
} -result {ok ok ok}

test groups-mismatch {groups that do not add up to onoise_spectrum fail} -body {
    loopnoise::device_groups [work_copy jitter_devices_mismatch.txt] {filter .xfilter. pump_idle .xpump. bench ""}
} -returnCodes error -match glob -result {*add up to*}

test groups-unowned {a device in no group fails} -body {
    loopnoise::device_groups [work_copy jitter_devices.txt] {filter .xfilter. pump_idle .xpump.}
} -returnCodes error -match glob -result {*onoise_r_up falls in no group}

test groups-nan-component {a component that is not a number is left unread} -body {
    set groups [loopnoise::device_groups [file join $cases jitter_devices_nan_component.txt] {filter .xfilter. pump_idle .xpump. bench ""}]
    list [within [lindex [dict get $groups pump_idle] 0] 36e-18 1e-6] [within [lindex [dict get $groups filter] 0] 64e-18 1e-6]
} -result {ok ok}

test groups-nan-total {a device total that is not a number fails} -body {
    loopnoise::device_groups [file join $cases jitter_devices_nan_total.txt] {filter .xfilter. pump_idle .xpump. bench ""}
} -returnCodes error -match glob -result {*line 3 gives onoise.m.xpump.xsink_on1.msky130_fd_pr__nfet_01v8 as "-nan"}

test groups-sweep {a file on another sweep fails} -body {
    loopnoise::device_groups [file join $cases jitter_devices.txt] {filter .xfilter. pump_idle .xpump. bench ""} {1.0e3 2.0e4}
} -returnCodes error -match glob -result {*not on the sweep*}

test groups-short-row {a short row fails} -body {
    loopnoise::device_groups [file join $cases jitter_oscillator_short_row.txt] {filter .xfilter.}
} -returnCodes error -match glob -result {*values under*}

test groups-none {a file without devices fails} -body {
    loopnoise::device_groups [work_copy jitter_devices_none.txt] {filter .xfilter.}
} -returnCodes error -match glob -result {*no device's noise}

# EDGES

test edge-rising {current, capacitance and noise of a rising edge} -body {
    set edges [loopnoise::edge_figures [file join $cases jitter_edges] pfd pfd_up 1.8 {1.0e3 1.0e4}]
    set edge [dict get $edges pfd_up]
    list [within [dict get $edge current] 1.2e-3 1e-9] [within [dict get $edge capacitance] 40e-15 1e-6] \
        [dict get $edge swing] [within [lindex [dict get $edge noise] 1] 1e-22 1e-9]
} -result {ok ok 1.8 ok}

test edge-falling {a hold that sinks current is a falling edge and fails} -body {
    loopnoise::edge_figures [file join $cases jitter_edges] falling fall 1.8 {1.0e3 1.0e4}
} -returnCodes error -match glob -result {*fall is not in a rising edge*}

test edge-gate {a pull-up whose gate is not low fails} -body {
    loopnoise::edge_figures [file join $cases jitter_edges] gate gate 1.8 {1.0e3 1.0e4}
} -returnCodes error -match glob -result {*gate is not in a rising edge*}

test edge-other-state {a .noise run whose pull-up is off found another operating point and fails} -body {
    loopnoise::edge_figures [file join $cases jitter_edges] flipped flip 1.8 {1.0e3 1.0e4}
} -returnCodes error -match glob -result {*the flip run of flipped found the pull-up of flip at 2.1e-12 A*}

test edge-missing {a missing run fails} -body {
    loopnoise::edge_figures [file join $cases jitter_edges] divider divider_div4 1.8 {1.0e3 1.0e4}
} -returnCodes error -match glob -result {*no such file*}

# HELD PFD

test held-pfd {the PFD with its driver inputs as ports, every other line as in circuits/pfd.spice} -body {
    set held [split [loopnoise::held_pfd] \n]
    set channel [open [file join $root circuits pfd.spice]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $held 0] [expr {[lrange $held 1 end] eq [lrange $lines 1 end]}]
} -result {{.subckt pfd ref fb up dn phase_bad phase_early vdd vss up_n dn_n} 1}

test held-pfd-ports {a PFD of other ports fails} -body {
    loopnoise::held_pfd [file join $cases jitter_pfd_ports.spice]
} -returnCodes error -match glob -result {*does not begin with*}

test held-pfd-node {a PFD without up_n fails} -body {
    loopnoise::held_pfd [file join $cases jitter_pfd_no_node.spice]
} -returnCodes error -match glob -result {*has no node up_n}

test held-pfd-missing {a missing file fails} -body {
    loopnoise::held_pfd [file join $cases jitter_no_such_file.spice]
} -returnCodes error -match glob -result {*no file*}

# TABLE

test write-table {the loop table and its values are written by name} -body {
    set folder [makeDirectory loop_noise_write]
    set loop [dict create frequencies {1e3 1e4} z_re {1 2} z_im {-3 -4} filter {5e-17 6e-17} pump_idle {7e-18 8e-18} \
        pump_on {9e-22 1e-22} icp_up 4e-4 icp_dn 3e-4 vctrl 0.9]
    set edge [dict create current 1e-3 capacitance 2e-14 swing 1.8 noise {1e-22 2e-22}]
    set edges [dict create frequencies {1e3 1e4} edges [dict create pfd_up $edge] buffer {3e-17 4e-17} \
        buffer_gain 1.1 buffer_frequency 4e9]
    loopnoise::write [file join $folder table.txt] [file join $folder values.txt] $loop $edges
    set lines [split [string trim [viewFile table.txt $folder]] \n]
    set values [split [string trim [viewFile values.txt $folder]] \n]
    list [lindex $lines 1] [lindex $lines 3] [lsearch -inline $values icp_dn_a*] [lsearch -inline $values pfd_up_capacitance_f*]
} -cleanup {
    removeDirectory loop_noise_write
} -result {{frequency_hz z_re z_im filter pump_idle pump_on pfd_up buffer} {1.000000e+04 2.000000e+00 -4.000000e+00 6.000000e-17 8.000000e-18 1.000000e-22 2.000000e-22 4.000000e-17} {icp_dn_a = 3.000000e-04} {pfd_up_capacitance_f = 2.000000e-14}}

test write-sweeps {a loop side and edges on different sweeps fail} -body {
    loopnoise::write /dev/null /dev/null [dict create frequencies {1e3 1e4}] [dict create frequencies {1e3 2e4}]
} -returnCodes error -match glob -result {*not on one sweep}

# FIGURES OF model/jitter.py

test figures-read {name = number lines} -body {
    coldstart::figure_lines "rj_ps = 0.2103\npn_1mhz_dbc = -112.40\n" {rj_ps pn_1mhz_dbc}
} -result {rj_ps 0.2103 pn_1mhz_dbc -112.40}

test figures-missing {a missing figure fails} -body {
    coldstart::figure_lines "rj_ps = 0.2103\n" {rj_ps pn_1mhz_dbc}
} -returnCodes error -result {coldstart::figure_lines: no pn_1mhz_dbc}

test figures-garbled {a line that is not name = number fails} -body {
    coldstart::figure_lines "rj_ps = 0.21ps\n" {rj_ps}
} -returnCodes error -match glob -result {*is not name = number}

test figures-nan {nan is not a number} -body {
    coldstart::figure_lines "rj_ps = nan\n" {rj_ps}
} -returnCodes error -match glob -result {*is not name = number}

test figures-twice {a figure given twice fails} -body {
    coldstart::figure_lines "rj_ps = 0.2\nrj_ps = 0.3\n" {rj_ps}
} -returnCodes error -match glob -result {*given twice}

# CODE SWEEP

test quietest-both-orders {the least L(1 MHz) is found wherever it lies} -body {
    list [coldstart::quietest_code {14 -110.2 15 -111.7 16 -111.1}] [coldstart::quietest_code {16 -111.1 15 -111.7 14 -110.2}] \
        [coldstart::quietest_code {14 -111.9 15 -111.7}] [coldstart::quietest_code {14 -111.7 15 -111.9}]
} -result {15 15 14 15}

test quietest-garbled {a pair that is not code and level fails} -body {
    coldstart::quietest_code {14 -110.2 15}
} -returnCodes error -match glob -result {*is not {code pn_1mhz_dbc ...} pairs}

test quietest-level {a level that is not a number fails} -body {
    coldstart::quietest_code {14 -110.2 15 low}
} -returnCodes error -match glob -result {*code "15" with "low"}

# FITTED CURVE

set curve [dict create v_centre 0.9 v_width 0.3 v_shift 0 tail_reference 16 \
    f_centre_5 4.05e9 f_span_5 60e6 f_centre_code_5 -6e6 f_span_code_5 -1e6]

test curve-point {vctrl of 4.0 GHz and the gain there, f = centre - span tanh((v - v_centre) / width)} -body {
    lassign [coldstart::curve_point $curve 5 16 4.0e9] vctrl gain
    set expected [expr {0.9 + 0.3 * 0.5 * log(110.0 / 10.0)}]
    set slope [expr {-60e6 / 0.3 * (1 - (50.0 / 60.0) ** 2)}]
    list [within $vctrl $expected 1e-9] [within $gain $slope 1e-9] [within [logic::frequency $curve 5 $vctrl 16] 4.0e9 1e-12]
} -result {ok ok ok}

test curve-code {the tail code moves centre and span} -body {
    lassign [coldstart::curve_point $curve 5 18 4.0e9] vctrl gain
    set expected [expr {0.9 + 0.3 * 0.5 * log(96.0 / 20.0)}]
    list [within $vctrl $expected 1e-9] [within $gain [expr {-58e6 / 0.3 * (1 - (38.0 / 58.0) ** 2)}] 1e-9]
} -result {ok ok}

test curve-out-of-reach {a band that does not reach the frequency fails} -body {
    coldstart::curve_point $curve 5 16 4.2e9
} -returnCodes error -match glob -result {*does not reach*}

test totals-nan-component {a nan component is left out, and the totals still add up} -body {
    set data [loopnoise::device_totals [file join $cases jitter_noise_nan.txt]]
    set groups [loopnoise::device_groups [file join $cases jitter_noise_nan.txt] {first .xa. rest ""}]
    list [lsort [dict keys $data]] [format %.3g [lindex [dict get $groups first] 0]] [format %.3g [lindex [dict get $groups rest] 0]]
} -result {{onoise.m.xa.m1 onoise.r.xb.r1 onoise_spectrum time} 9e-18 1.6e-17}

test totals-short-row {a row shorter than the header fails} -body {
    loopnoise::device_totals [file join $cases jitter_noise_short_row.txt]
} -returnCodes error -match glob -result {*has 3 values under 4 names}

test totals-missing {a missing file fails} -body {
    loopnoise::device_totals [file join $cases jitter_no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
