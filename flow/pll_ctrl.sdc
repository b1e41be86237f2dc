source /opt/signoff/sdc.tcl

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# CLOCKS
create_clock -name ref -period 8.0 [get_ports ref]

# The tree builder crashes on a generated clock at a divider's own output, so
# flow/clock_root.tcl puts a buffer (logic_clock_root) after the divider and the
# clock starts at its output. Only the first read after synthesis, before that
# buffer exists, puts it on the divider.
set logic_clock_driver [get_cells -quiet logic_clock_root*]
if {![llength $logic_clock_driver]} {
    set logic_clock_driver [get_cells {logic_clock$*}]
}
create_generated_clock -name logic_clock -source [get_ports ref] -divide_by 2 \
    [get_pins -of_objects $logic_clock_driver -filter "direction == output"]

# fb is the oscillator divided by 32, 132 MHz at most (top band at slow_hot).
create_clock -name fb -period 7.4 [get_ports fb]

if {$tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {ref rst_n pd_out phase_bad phase_early reg_addr* reg_wdata* reg_write}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports fb] ;# the divider's output inverter
set_load 0.01 [all_outputs]

# REGISTER PORT
# The host launches and captures the register bus with its own flops on ref,
# so the host and its route take half of the ref period each way and the port
# logic the other half. The budgets count from the mean arrival of ref at the
# registers, as for a host whose clock is balanced with this tree.
set ref_outside [at_mean_arrival ref]
set bus_inputs [get_ports {reg_addr* reg_wdata* reg_write}]
set bus_outputs [get_ports {reg_rdata* reg_ready}]
set_input_delay {*}$ref_outside -max 4.0 $bus_inputs
set_input_delay {*}$ref_outside -min 0.5 $bus_inputs
set_output_delay {*}$ref_outside -max 4.0 $bus_outputs
set_output_delay {*}$ref_outside -min 0.0 $bus_outputs

# ASYNCHRONOUS INPUTS
# pd_out and phase_bad come from the analog blocks on no clock of this logic,
# and each enters a two-flop synchroniser. pd_out is read four logic edges
# after pd_clk and the synchroniser needs three, so half a logic cycle bounds
# the route to its first stage.
# The input delay on ref only gives the bound a start, because OpenSTA times
# no path from an unclocked input.
set input_first_stages [get_cells {pd_out_sync.first_stage$* phase_bad_sync.first_stage$*}]
set_input_delay 0.0 -clock ref [get_ports {pd_out phase_bad}]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports {pd_out phase_bad}] -to $input_first_stages
set_false_path -hold -from [get_ports {pd_out phase_bad}] -to $input_first_stages

# rst_n asserts both reset synchronisers at once and their release is
# synchronised, so only its route is bounded.
set reset_synchronisers [get_cells {ref_reset.* logic_reset.*}]
set_input_delay 0.0 -clock ref [get_ports rst_n]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n] -to $reset_synchronisers
set_false_path -hold -from [get_ports rst_n] -to $reset_synchronisers

# EDGE COUNTER CROSSINGS
# The window enters the fb domain through a two-flop synchroniser on each
# edge. Half an fb period keeps the rise and fall windows moving on
# neighbouring edges.
set window_first_stages [get_cells {fb_count.rise_first$* fb_count.fall_first$*}]
set_max_delay 3.7 -ignore_clock_latency -from [get_cells {control.window$*}] -to $window_first_stages
set_false_path -hold -from [get_cells {control.window$*}] -to $window_first_stages

# counter_run clears every fb flop. It is released three logic cycles before
# the window opens, while each flop already holds its reset value, so one logic
# cycle bounds it and removal is not checked.
set fb_flops [get_cells {fb_count.*}]
set_max_delay 16.0 -ignore_clock_latency -from [get_cells {control.counter_run$*}] -to $fb_flops
set_false_path -hold -from [get_cells {control.counter_run$*}] -to $fb_flops

# The count is read four logic cycles after the window closes, and the
# counters stop within two fb cycles of the close, so it is quasi-static when
# read. One logic cycle bounds its path and leaves about 30 ns of margin.
set fb_counters [get_cells {fb_count.rise_count* fb_count.fall_count*}]
set_max_delay 16.0 -ignore_clock_latency -from $fb_counters -to [get_clocks logic_clock]
set_false_path -hold -from $fb_counters -to [get_clocks logic_clock]

# ANALOG OUTPUTS
# The codes, pump and hold controls, pd_clk and status go to the analog
# blocks and the chip as levels on no clock. Each path from its flop is held to
# a quarter of a logic cycle, which also keeps pd_clk's pulse near one cycle.
set_max_delay 4.0 -ignore_clock_latency -to [get_ports {band* tail* cp_en vc_hold pd_clk locked lost_lock cal_failed}]
