drc_rules = get_drc_values(logger)
m1_b_value = drc_rules['M1_b'].to_f
m1_zz_value = drc_rules['M1_zz'].to_f
