# CLOCK ROOT BUFFER
# A plain buffer, because the tree builder skips a net that a clock buffer
# already drives. insert_buffer crashes without -buffer_name and -net_name,
# and it adds a number to both.
set divider [get_cells {logic_clock$*}]
set divided [get_nets -of_objects [get_pins -of_objects $divider -filter "direction == output"]]
insert_buffer -net $divided -buffer_cell sky130_fd_sc_hd__buf_2 \
    -buffer_name logic_clock_root -net_name logic_clock_divider

# CONSTRAINTS ON THE BUFFER
read_sdc $::env(LOGIC_SDC)
