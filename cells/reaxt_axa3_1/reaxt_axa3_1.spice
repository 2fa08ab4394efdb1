* reaxt_axa3_1 schematic
.subckt reaxt_axa3_1 X Y Cin Sum Cout VDD VSS

* Every device is 0.5 um long, because the lv NMOS threshold falls with channel length, so that the highs passed through two
* NMOS thresholds at X = Y = 1 still clear the restoring inverter on slow silicon at 25 C.

* XNOR: each NMOS passes one input while the other is high, and the PMOS pair pulls I up when both are low
XN1 I X Y VSS sg13_lv_nmos w=0.64u l=0.5u ng=1 m=1
XN2 I Y X VSS sg13_lv_nmos w=0.64u l=0.5u ng=1 m=1
XP1 IP X VDD VDD sg13_lv_pmos w=1.0u l=0.5u ng=1 m=1
XP2 I Y IP VDD sg13_lv_pmos w=1.0u l=0.5u ng=1 m=1

* sum AND: Sum is Cin when I is high and VSS when I is low
XNS Sum I Cin VSS sg13_lv_nmos w=0.64u l=0.5u ng=1 m=1
XPS Sum I VSS VDD sg13_lv_pmos w=1.0u l=0.5u ng=1 m=1

* carry multiplexer: Cout is X when I is high and Cin when I is low
XNC Cout I X VSS sg13_lv_nmos w=0.64u l=0.5u ng=1 m=1
XPC Cout I Cin VDD sg13_lv_pmos w=1.0u l=0.5u ng=1 m=1
.ends reaxt_axa3_1
