* stand-in for the extracted reaxt_axa2_1, hand-made for the window study's tests
.subckt reaxt_axa2_1 X Y Cin Sum Cout VDD VSS
X0 Sum Y X VSS sg13_lv_nmos w=0.64u l=0.13u
Cw0 Cout VSS 1e-16
.ends reaxt_axa2_1
