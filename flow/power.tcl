read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(POWER_RESULTS)/6_final.odb
read_spef $::env(POWER_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(POWER_SDC)

# ACTIVITY
# OpenSTA's own default, written out so that the report's assumption is plain:
# 0.1 transitions on every data input in each cycle of the fastest clock (fb),
# and every clock running throughout at its constrained frequency.
set_power_activity -input -activity 0.1 -duty 0.5
report_power > $::env(POWER_REPORT)
