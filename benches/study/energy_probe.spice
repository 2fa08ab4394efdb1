* REAXT energy probe in the place of an adder: a kit buffer from X charges 200 fF on Cout
.subckt energy_probe X Y Cin Sum Cout VDD VSS
XCOUT Cout X VDD VSS sg13g2_buf_1
CCOUT Cout VSS 200f
XSUM Sum Y VDD VSS sg13g2_buf_1
.ends
