# ROUTED DESIGN AT ONE CORNER
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_spef $::env(STA_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
set reports $::env(STA_REPORTS)
check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks > $reports/check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators > $reports/violators.rpt
report_checks -path_delay max -format slack_only -digits 3 > $reports/setup.rpt
report_checks -path_delay min -format slack_only -digits 3 > $reports/hold.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $reports/setup_paths.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > $reports/hold_paths.rpt
