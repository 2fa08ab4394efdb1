* A small netlist in the form that signoff extract writes, made by hand for tests/test_kitfa.py.
* signoff writes the inner net P as p. Wiring: P 1.25 fF, X 1.5 fF, 1.95 fF in all.
.subckt kitfa X Y Cin Sum Cout VDD VSS
X0 p X VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Sum p VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 Cout Cin VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 X p 1e-15
Cw1 VSS X 5e-16
Cw2 VDD p 2.5e-16
Cw3 Cin Sum 2e-16
.ends kitfa
