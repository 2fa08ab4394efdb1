* reaxt_fa10_1 schematic
.subckt reaxt_fa10_1 X Y Cin Sum Cout VDD VSS

* input inverter
XNXB XB X VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPXB XB X VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* XNOR: I is X when Y is high and XB when Y is low
XNI I Y X VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPI I Y XB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* inverter of I
XNIB IB I VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPIB IB I VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* sum XNOR: Sum is I when Cin is high and IB when Cin is low
XNS Sum Cin I VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPS Sum Cin IB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* carry multiplexer: Cout is X when I is high and Cin when I is low
XNC Cout I X VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPC Cout I Cin VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends reaxt_fa10_1
