tech_rules = tech_drc_data['drc_rules'] || {}
drc_rules = get_drc_values(logger)
m1_b_value = drc_rules['M1_b'].to_f
m1_j_val = drc_rules['M1_j'].to_f
cnt_c_value = drc_rules['cnt_c_digibnd'].to_f
