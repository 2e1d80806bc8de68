# Parasitics and the cell list of the routed design
read_db $::env(FLOW_ROUTED)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)

set cells [open $::env(FLOW_CELLS) w]
foreach inst [[ord::get_db_block] getInsts] {
  puts $cells "[$inst getName] [[$inst getMaster] getName] [$inst isDoNotTouch]"
}
close $cells
