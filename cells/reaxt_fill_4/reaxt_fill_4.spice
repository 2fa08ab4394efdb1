* reaxt_fill_4 schematic
.subckt reaxt_fill_4 VDD VSS
.ends reaxt_fill_4
