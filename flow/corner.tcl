# Routed controller timing at one corner

read_liberty $::env(CORNER_LIBERTY)
read_verilog $::env(CORNER_NETLIST)
link_design $::env(DESIGN_NAME)
read_sdc $::env(CORNER_SDC)
read_spef $::env(CORNER_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths for the log
report_clock_properties
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
check_setup -verbose

# Print the figures
puts "clocks = [llength [all_clocks]]"
puts "cells = [llength [get_cells *]]"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
