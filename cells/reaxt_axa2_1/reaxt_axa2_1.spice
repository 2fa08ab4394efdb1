* reaxt_axa2_1 schematic
.subckt reaxt_axa2_1 X Y Cin Sum Cout VDD VSS

* input inverter
XNXB XB X VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPXB XB X VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* XNOR: Sum is X when Y is high and XB when Y is low
XNI Sum Y X VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPI Sum Y XB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* carry multiplexer: Cout is X when Sum is high and Cin when Sum is low
XNC Cout Sum X VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPC Cout Sum Cin VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends reaxt_axa2_1
