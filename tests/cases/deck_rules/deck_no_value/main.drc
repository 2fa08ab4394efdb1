drc_rules = get_drc_values(logger)
m1_b_value = drc_rules['M1_b'].to_f
lbe_h_value = drc_rules['LBE_h'].to_f
