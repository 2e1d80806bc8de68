# Routed design at one corner, with the derate that the SDC sets
read_db $::env(FLOW_ROUTED)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# worst slack, and each endpoint's worst path
report_worst_slack -max -digits 4 > $::env(FLOW_WORST)
report_worst_slack -min -digits 4 >> $::env(FLOW_WORST)
report_checks -path_delay min_max -group_path_count 10000 -format json > $::env(FLOW_CHECKS)
report_checks -path_delay min_max -group_path_count 3 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
