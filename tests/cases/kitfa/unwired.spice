* wired.spice with the capacitors on P and X taken out by hand, for tests/test_kitfa.py.
.subckt kitfa X Y Cin Sum Cout VDD VSS
X0 p X VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Sum p VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 Cout Cin VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw3 Cin Sum 2e-16
.ends kitfa
