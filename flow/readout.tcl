# Routed luzquad_ctrl at one corner

set corner $::env(LUZQUAD_CORNER)
set reports $::env(LUZQUAD_REPORTS)

# Load the one corner's cells and the routed block
read_liberty $::env(LUZQUAD_LIBERTY)
read_db $::env(LUZQUAD_ODB)
set ::clock_tree_built 1
read_sdc $::env(LUZQUAD_SDC)

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(LUZQUAD_RCX_RULES)
write_spef $reports/$corner.spef
read_spef $reports/$corner.spef

# Derate every cell and net by 5 percent, late slower and early faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Write the paths, then the figures that are read back
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $reports/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $reports/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/$corner.electrical.rpt
check_setup -verbose > $reports/$corner.check_setup.rpt
check_antennas -report_file $reports/$corner.antenna.rpt

report_worst_slack -max -digits 4 > $reports/$corner.worst_setup.rpt
report_worst_slack -min -digits 4 > $reports/$corner.worst_hold.rpt
set summary [open $reports/$corner.routing.rpt w]
puts $summary "antenna violations [ant::antenna_violation_count]"
puts $summary "routed [design_is_routed]"
close $summary
