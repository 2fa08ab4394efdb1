* reaxt_axa1_1 schematic with the X and Cin nets exchanged
.subckt reaxt_axa1_1 X Y Cin Cout VDD VSS

* input inverter
XNXB XB Cin VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPXB XB Cin VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* XOR: I is XB when Y is high and Cin when Y is low
XNI I Y XB VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPI I Y Cin VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* carry multiplexer: N is X when I is high and XB when I is low
XNM N I X VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPM N I XB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* output inverter
XNO Cout N VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPO Cout N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends reaxt_axa1_1
