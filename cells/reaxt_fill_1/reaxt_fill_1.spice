* reaxt_fill_1 schematic
.subckt reaxt_fill_1 VDD VSS
.ends reaxt_fill_1
