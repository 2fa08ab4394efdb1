* reaxt_tap_1 schematic
.subckt reaxt_tap_1 VDD VSS
.ends reaxt_tap_1
