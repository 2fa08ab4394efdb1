* Stand-in for reaxt_axa1_1 from kit cells
.subckt reaxt_axa1_1 X Y Cin Cout VDD VSS
XP p X Y VDD VSS sg13g2_xor2_1
XN cinb Cin VDD VSS sg13g2_inv_1
XC Cout X cinb p VDD VSS sg13g2_mux2_1
.ends
