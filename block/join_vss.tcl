# Domain VSS joined to the core's, after pdngen
source $::env(REAXT_FLOORPLAN)
set block [ord::get_db_block]

# Join every domain's VSS straps to the core's TopMetal2 VSS strap above them, because pdngen keeps each grid apart.
set vss [$block findNet VSS]
set core_straps {}
set slot_straps {}
foreach swire [$vss getSWires] {
  foreach box [$swire getWires] {
    if {[$box isVia]} {
      continue
    }
    set layer [[$box getTechLayer] getName]
    set rect [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    if {$layer eq "TopMetal2"} {
      lappend core_straps $rect
    } elseif {$layer eq "TopMetal1"} {
      lappend slot_straps $rect
    }
  }
}
set dbu [$block getDbUnitsPerMicron]
set width [expr {round($reaxt_strap_width * $dbu)}]
set join_via ""
foreach via [$block getVias] {
  set fits 0
  foreach box [$via getBoxes] {
    set layer [[$box getTechLayer] getName]
    if {$layer eq "TopMetal1" && [$box getDX] <= $width} {
      incr fits
    } elseif {$layer eq "TopMetal2" && [$box getDY] <= $width} {
      incr fits
    }
  }
  if {$fits == 2} {
    set join_via $via
    break
  }
}
if {$join_via eq ""} {
  utl::error FLW 2 "pdngen made no TopMetal1 to TopMetal2 via to copy for the VSS joins"
}
set join_wire [odb::dbSWire_create $vss ROUTED]

# Take a domain's straps to reach up to 2 um past its rows, as pdngen ends them past the outer rails.
set reach [expr {2 * $dbu}]
foreach entry $reaxt_domains {
  lassign $entry domain prefix vdd box
  lassign $box x0 y0 x1 y1
  set dx0 [expr {round($x0 * $dbu)}]
  set dy0 [expr {round($y0 * $dbu)}]
  set dx1 [expr {round($x1 * $dbu)}]
  set dy1 [expr {round($y1 * $dbu)}]
  set joins 0
  foreach piece $slot_straps {
    lassign $piece sx0 sy0 sx1 sy1
    if {$sx0 < $dx0 || $sx1 > $dx1 || $sy0 < $dy0 - $reach || $sy1 > $dy1 + $reach} {
      continue
    }
    foreach core $core_straps {
      lassign $core cx0 cy0 cx1 cy1
      if {$cx0 <= $sx0 && $cx1 >= $sx1 && $cy0 >= $sy0 && $cy1 <= $sy1} {
        odb::dbSBox_create $join_wire $join_via [expr {($sx0 + $sx1) / 2}] [expr {($cy0 + $cy1) / 2}] STRIPE
        incr joins
      }
    }
  }
  if {$joins == 0} {
    utl::error FLW 3 "no core VSS strap crosses a VSS strap of domain $domain"
  }
  puts "reaxt: domain $domain VSS joined to the core's by $joins vias"
}
