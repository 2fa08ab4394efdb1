* reaxt_axa2_1 schematic
.subckt reaxt_axa2_1 X Y Cin Sum Cout VDD VSS

* Every device is 0.5 um long, because the lv NMOS threshold falls with channel length, so that the carry high passed
* through two NMOS thresholds after 010 to 110 still clears the restoring inverter on slow silicon at 25 C.

* XNOR: each NMOS passes one input while the other is high, and the PMOS pair pulls Sum up when both are low
XN1 Sum X Y VSS sg13_lv_nmos w=0.64u l=0.5u ng=1 m=1
XN2 Sum Y X VSS sg13_lv_nmos w=0.64u l=0.5u ng=1 m=1
XP1 SP X VDD VDD sg13_lv_pmos w=1.0u l=0.5u ng=1 m=1
XP2 Sum Y SP VDD sg13_lv_pmos w=1.0u l=0.5u ng=1 m=1

* carry multiplexer: Cout is X when Sum is high and Cin when Sum is low
XNC Cout Sum X VSS sg13_lv_nmos w=0.64u l=0.5u ng=1 m=1
XPC Cout Sum Cin VDD sg13_lv_pmos w=1.0u l=0.5u ng=1 m=1
.ends reaxt_axa2_1
