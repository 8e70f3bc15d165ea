# one Liberty corner per session, on the routed netlist with the flow's extracted parasitics
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design qtank_cal
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derates. They are set again here so that the figures never depend on it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

read_spef $::env(TIMING_SPEF)
report_parasitic_annotation -report_unannotated

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
