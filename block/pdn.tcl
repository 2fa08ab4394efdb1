# Supply grids of the core and of every domain
source $::env(REAXT_FLOORPLAN)

# connections
source $::env(REAXT_ROOT)/block/supplies.tcl
reaxt_connect_supplies $reaxt_domains 1

# voltage domains
set_voltage_domain -name CORE -power VDD -ground VSS
foreach entry $reaxt_domains {
  lassign $entry domain prefix vdd box
  set_voltage_domain -name $domain -region $domain -power $vdd -ground VSS
}

# core grid: ring, rails, TopMetal1 pairs between the domains, TopMetal2 across the bands
define_pdn_grid -name core -voltage_domains CORE -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid core -layers {TopMetal1 TopMetal2} -widths 5.0 -spacings 2.0 \
  -core_offsets 4.5 -connect_to_pads
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_stripe -grid core -layer TopMetal1 -width $reaxt_strap_width -pitch $reaxt_core_strap_pitch \
  -offset $reaxt_core_strap_offset -spacing $reaxt_core_strap_spacing -extend_to_core_ring
set middle_low [lindex $reaxt_band_middles 0]
set middle_high [lindex $reaxt_band_middles 1]
set band_pitch [expr {$middle_high - $middle_low}]
add_pdn_stripe -grid core -layer TopMetal2 -width $reaxt_strap_width -nets VSS \
  -pitch $band_pitch -offset $middle_low -extend_to_core_ring
add_pdn_stripe -grid core -layer TopMetal2 -width $reaxt_strap_width -nets VDD \
  -pitch $band_pitch -offset [expr {$middle_low + $band_pitch / 2}] -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {TopMetal1 TopMetal2}

# one grid for each domain, its TopMetal1 straps the domain's supply pins
foreach entry $reaxt_domains {
  lassign $entry domain prefix vdd box
  define_pdn_grid -name $domain -voltage_domains $domain -pins TopMetal1
  add_pdn_stripe -grid $domain -layer Metal1 -width 0.44 -followpins
  add_pdn_stripe -grid $domain -layer TopMetal1 -width $reaxt_strap_width \
    -pitch $reaxt_domain_strap_pitch -offset $reaxt_domain_strap_offset
  add_pdn_connect -grid $domain -layers {Metal1 TopMetal1}
}
