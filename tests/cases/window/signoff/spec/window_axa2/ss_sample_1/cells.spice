* The cells of bench window_axa2, stand-ins for the window study's tests
.subckt reaxt_axa2_1 X Y Cin Sum Cout VDD VSS
X0 Sum Y X VSS sg13_lv_nmos w=0.64u l=0.13u
Cw0 Cout VSS 1e-16
.ends reaxt_axa2_1

.subckt reaxt_rinv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
Cw0 A VSS 1e-16
.ends reaxt_rinv_1
