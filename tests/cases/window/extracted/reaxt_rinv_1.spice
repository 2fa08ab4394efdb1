* stand-in for the extracted reaxt_rinv_1, hand-made for the window study's tests
.subckt reaxt_rinv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
Cw0 A VSS 1e-16
.ends reaxt_rinv_1
