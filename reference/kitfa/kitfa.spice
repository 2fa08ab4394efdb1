* kitfa schematic, the kit reference full adder of kit cells
.subckt kitfa X Y Cin Sum Cout VDD VSS

* P = X xor Y, Sum = P xor Cin, Cout = P ? Cin : X
Xadd_p P X Y VDD VSS sg13g2_xor2_1
Xadd_sum Sum P Cin VDD VSS sg13g2_xor2_1
Xadd_cout Cout X Cin P VDD VSS sg13g2_mux2_1
.ends kitfa
