* reaxt_axa1_1 schematic
.subckt reaxt_axa1_1 X Y Cin Cout VDD VSS

* Every NMOS is 0.96 um wide, the most that the row holds below the NWell's edge (NW.d), so that the high that N
* takes through two NMOS thresholds after 010 to 011 passes the output inverter's trip point within 20 ns on slow
* silicon at 25 C.

* input inverter
XNXB XB X VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XPXB XB X VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* XOR: I is XB when Y is high and X when Y is low
XNI I Y XB VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XPI I Y X VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* carry multiplexer: N is Cin when I is high and XB when I is low
XNM N I Cin VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XPM N I XB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* Narrow the output PMOS to put the inverter's trip point between the weakest levels of N at 20 ns,
* that high and the low passed through a PMOS at X = Y = 1.
* output inverter
XNO Cout N VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XPO Cout N VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
.ends reaxt_axa1_1
