set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design unapa28_seq
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
puts "corner $corner"
puts "check_setup = [expr {[check_setup -verbose] ? "clean" : "issues"}]"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACKS
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
