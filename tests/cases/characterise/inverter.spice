* Test cell of the characteriser: an inverter from A to Y
.subckt inverter A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends inverter
