# Parasitics of the routed block at the slow (max RC) and fast (min RC) corners.
# The kit's flow has one nominal rule set, so each corner scales it by 11 %.
read_db $::env(SAR_FLOW_ODB)
define_process_corner -ext_model_index 0 X

foreach {corner factor} {slow 1.11 fast 0.89} {
    extract_parasitics -ext_model_file $::env(SAR_FLOW_RCX_RULES)
    adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
    write_spef $::env(SAR_FLOW_RUN)/balance_search_$corner.spef
}
