# Slack of the routed trim engine at one corner

read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(TINE_ROOT)/flow/tine_trim.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst setup and hold paths
puts "== check_setup"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -format full_clock_expanded -digits 3
puts "== hold"
report_checks -path_delay min -format full_clock_expanded -digits 3
