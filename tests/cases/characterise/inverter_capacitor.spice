* Test cell of the characteriser: 10 fF from A to VSS and an inverter from A to Y
.subckt inverter_capacitor A Y VDD VSS
C0 A VSS 10f
X0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends inverter_capacitor
