# ROUTED DESIGN
read_db $::env(LAYOUT_RESULTS)/6_final.odb
set reports $::env(LAYOUT_REPORTS)
set block [ord::get_db_block]

# ROUTING AND ANTENNAS
# The router's own check runs again on the final database, which holds the
# fill and every repair after routing.
drt::check_drc -output_file $reports/drc.rpt
check_antennas -report_file $reports/antenna.rpt

# CELLS AND AREA
tee -file $reports/layout.rpt -quiet {report_cell_usage}
set microns [$block getDbUnitsPerMicron]
set channel [open $reports/layout.rpt a]
foreach {name box} [list Die [$block getDieArea] Core [$block getCoreArea]] {
    puts $channel [format "%s area: (%.3f, %.3f) - (%.3f, %.3f) um" $name \
        [expr {double([$box xMin]) / $microns}] [expr {double([$box yMin]) / $microns}] \
        [expr {double([$box xMax]) / $microns}] [expr {double([$box yMax]) / $microns}]]
}
close $channel
