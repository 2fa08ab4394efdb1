* Stand-in for reaxt_fa10_1 from kit cells
.subckt reaxt_fa10_1 X Y Cin Sum Cout VDD VSS
XP p X Y VDD VSS sg13g2_xor2_1
XS Sum p Cin VDD VSS sg13g2_xor2_1
XC Cout X Cin p VDD VSS sg13g2_mux2_1
.ends
