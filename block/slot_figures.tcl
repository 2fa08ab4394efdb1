# Figures of every domain in the routed core
source $::env(REAXT_FLOORPLAN)
read_db $::env(REAXT_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# one line for each instance: its region or group, master, class and supply
set out [open $::env(REAXT_FIGURES) w]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set domain CORE
  if {[$inst getGroup] ne "NULL"} {
    set domain [[$inst getGroup] getName]
  } elseif {[$inst getRegion] ne "NULL"} {
    set domain [[$inst getRegion] getName]
  }
  set supply none
  set vdd [$inst findITerm VDD]
  if {$vdd ne "NULL" && [$vdd getNet] ne "NULL"} {
    set supply [[$vdd getNet] getName]
  }
  set area [expr {double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  set bbox [$inst getBBox]
  puts $out [format "instance %s %s %s %s %.4f %d %d %d %d" [$inst getName] $domain [$master getName] $supply $area \
    [$bbox xMin] [$bbox yMin] [$bbox xMax] [$bbox yMax]]
}

# the region boxes and the rows that lie in each
foreach entry $reaxt_domains {
  lassign $entry domain prefix vdd box
  set region [$block findRegion $domain]
  if {$region eq "NULL"} {
    close $out
    error "the routed core has no region $domain"
  }
  foreach boundary [$region getBoundaries] {
    puts $out [format "region %s %d %d %d %d" $domain [$boundary xMin] [$boundary yMin] [$boundary xMax] [$boundary yMax]]
  }
}
foreach row [$block getRows] {
  set bbox [$row getBBox]
  puts $out [format "row %s %d %d %d %d" [$row getName] [$bbox xMin] [$bbox yMin] [$bbox xMax] [$bbox yMax]]
}
puts $out "units $dbu"
close $out
puts "reaxt: wrote $::env(REAXT_FIGURES)"
