# one corner a session, so no clock latency mixes the slow and fast libraries
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $::env(TIMING_REPORT).setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $::env(TIMING_REPORT).hold.rpt
check_setup -verbose > $::env(TIMING_REPORT).check.rpt

puts "corner_setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "corner_hold_slack_ns = [format %.4f [worst_slack -min]]"
exit
