* Stand-in for reaxt_rinv_1 from a kit inverter
.subckt reaxt_rinv_1 A Y VDD VSS
XI Y A VDD VSS sg13g2_inv_1
.ends
