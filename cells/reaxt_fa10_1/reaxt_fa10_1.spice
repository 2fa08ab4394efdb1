* reaxt_fa10_1 schematic
.subckt reaxt_fa10_1 X Y Cin Sum Cout VDD VSS

* XNOR: each NMOS passes one input while the other is high, and the PMOS pair pulls I up when both are low
XN1 I X Y VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN2 I Y X VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP1 IP X VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP2 I Y IP VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* inverter of I
XNIB IB I VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPIB IB I VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* sum XNOR: Sum is I when Cin is high and IB when Cin is low
XNS Sum Cin I VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPS Sum Cin IB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* Select the carry with IB, which swings from rail to rail, so that no carry level is passed through two thresholds.
* carry multiplexer: Cout is Cin when IB is high and X when IB is low
XNC Cout IB Cin VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPC Cout IB X VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends reaxt_fa10_1
