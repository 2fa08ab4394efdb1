* inverter as Magic writes it for a tapless cell
.subckt case_inv VDD VSS A Y
X0 Y A VSS sub sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.64u l=0.13u
X1 Y A VDD w_n48_350# sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.13u
C0 Y sub 0.1f
C1 A w_n48_350# 0.05f
C2 subway Y 0.01f
.ends
