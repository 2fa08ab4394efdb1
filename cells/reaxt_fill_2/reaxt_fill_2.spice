* reaxt_fill_2 schematic
.subckt reaxt_fill_2 VDD VSS
.ends reaxt_fill_2
