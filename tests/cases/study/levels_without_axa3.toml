# Levels of a few cells, with no entry for reaxt_axa3_1
[[cell]]
name = "reaxt_axa1_1"
ports = "X Y Cin Cout VDD VSS"

[[cell]]
name = "reaxt_fa10_1"
ports = "X Y Cin Sum Cout VDD VSS"
levels = {Sum = [0.29, 0.80], Cout = [0.52, 0.65]}

[[cell]]
name = "reaxt_axa2_1"
ports = "X Y Cin Sum Cout VDD VSS"
levels = {Cout = [0.56, 0.62]}

[[cell]]
name = "reaxt_other_1"
ports = "A Y VDD VSS"
levels = {Y = [0.30, 0.90]}
