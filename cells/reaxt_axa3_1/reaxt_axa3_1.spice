* reaxt_axa3_1 schematic
.subckt reaxt_axa3_1 X Y Cin Sum Cout VDD VSS

* input inverter
XNXB XB X VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPXB XB X VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* XNOR: I is X when Y is high and XB when Y is low
XNI I Y X VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPI I Y XB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* sum AND: Sum is Cin when I is high and VSS when I is low
XNS Sum I Cin VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPS Sum I VSS VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* carry multiplexer: Cout is X when I is high and Cin when I is low
XNC Cout I X VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPC Cout I Cin VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends reaxt_axa3_1
