read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef

check_setup -verbose
report_checks -path_delay max -group_path_count 5
report_checks -path_delay min -group_path_count 5

puts "worst slack max [format %.4f [sta::worst_slack -max]]"
puts "worst slack min [format %.4f [sta::worst_slack -min]]"
