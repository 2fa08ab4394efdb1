* reaxt_rinv_1 schematic
.subckt reaxt_rinv_1 A Y VDD VSS

* Long channels and a stacked NMOS hold the crowbar current down while a degraded
* level sits at A, and the PMOS width puts the trip point between the passed levels.
XN1 Y A NS VSS sg13_lv_nmos w=0.3u l=1.0u ng=1 m=1
XN2 NS A VSS VSS sg13_lv_nmos w=0.3u l=1.0u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.35u l=1.0u ng=1 m=1
XP2 Y A VDD VDD sg13_lv_pmos w=0.35u l=1.0u ng=1 m=1
.ends reaxt_rinv_1
