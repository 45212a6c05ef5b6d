read_liberty $::env(COUNTER_LIB)
read_db $::env(COUNTER_RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(COUNTER_ROOT)/flow/constraint.sdc

# Parasitics are the flow's OpenRCX extraction, one nominal rule set for both
# corners. The SPEF comes after the SDC, because OpenSTA times a set_load
# wrongly until the SPEF is read again.
read_spef $::env(COUNTER_RESULTS)/6_final.spef

# paths for the log
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}

puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
