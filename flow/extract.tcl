read_db $::env(FINAL_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -cc_factor $::env(CAPACITANCE_FACTOR) -gndc_factor $::env(CAPACITANCE_FACTOR)
write_spef $::env(SPEF)
