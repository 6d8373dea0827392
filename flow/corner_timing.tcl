read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics from the kit's rules for this corner
define_process_corner -ext_model_index 0 $::env(CORNER)
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $::env(CHECKS_DIR)/$::env(CORNER).spef

# 5% derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

report_checks -path_delay max -digits 4 > $::env(CHECKS_DIR)/$::env(CORNER)_setup.rpt
report_checks -path_delay min -digits 4 > $::env(CHECKS_DIR)/$::env(CORNER)_hold.rpt
puts "constraints_clean = [check_setup -verbose]"
puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"
