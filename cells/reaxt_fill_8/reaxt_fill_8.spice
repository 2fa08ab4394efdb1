* reaxt_fill_8 schematic
.subckt reaxt_fill_8 VDD VSS
.ends reaxt_fill_8
