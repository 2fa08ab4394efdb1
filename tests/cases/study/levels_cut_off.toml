# Levels cut off
[[cell]]
name = "reaxt_fa10_1"
levels = {Sum = [0.29, 
