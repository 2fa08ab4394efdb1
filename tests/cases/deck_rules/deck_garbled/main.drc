drc_rules = get_drc_values(logger)
m1_b_value = drc_rules['M1_b'].to_f
value = drc_rules[name].to_f
