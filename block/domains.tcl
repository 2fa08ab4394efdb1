# Domains and their row gaps, after the floorplan
source $::env(REAXT_FLOORPLAN)
source $::env(REAXT_ROOT)/block/supplies.tcl
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set site [[lindex [$block getRows] 0] getSite]
set site_width [$site getWidth]
set row_height [$site getHeight]

# a fenced region and its group for each domain
set boxes {}
foreach entry $reaxt_domains {
  lassign $entry domain prefix vdd box
  lassign $box x0 y0 x1 y1
  create_voltage_domain $domain -area $box
  [$block findRegion $domain] setRegionType EXCLUSIVE
  set group [$block findGroup $domain]
  set members [reaxt_domain_instances $prefix]
  foreach inst $members {
    $group addInst $inst
  }
  lappend boxes [list $domain [expr {round($x0 * $dbu)}] [expr {round($y0 * $dbu)}] \
    [expr {round($x1 * $dbu)}] [expr {round($y1 * $dbu)}]]
  puts "reaxt: domain $domain at $box holds [llength $members] instances"
}

# Cut the rows by hand: initialize_floorplan writes overlapping rows when several domains share a band.
set gap_x [expr {$reaxt_gap_sites * $site_width}]
set gap_y [expr {$reaxt_gap_rows * $row_height}]
set rows {}
foreach row [$block getRows] {
  set bbox [$row getBBox]
  lappend rows [list [$row getName] [$bbox xMin] [$bbox yMin] [$bbox xMax] [$row getOrient]]
  odb::dbRow_destroy $row
}
set made 0
foreach row $rows {
  lassign $row name rx0 ry rx1 orient
  set ry1 [expr {$ry + $row_height}]
  set cuts {}
  foreach entry $boxes {
    lassign $entry domain dx0 dy0 dx1 dy1
    if {$ry < $dy1 + $gap_y && $ry1 > $dy0 - $gap_y} {
      lappend cuts [list [expr {$dx0 - $gap_x}] [expr {$dx1 + $gap_x}]]
      if {$ry >= $dy0 && $ry1 <= $dy1} {
        set sites [expr {($dx1 - $dx0) / $site_width}]
        odb::dbRow_create $block "${name}_${domain}" $site $dx0 $ry $orient HORIZONTAL $sites $site_width
        incr made
      }
    }
  }
  # what is left of the core row between the cuts
  set start $rx0
  foreach cut [lsort -integer -index 0 $cuts] {
    lassign $cut cx0 cx1
    if {$cx0 > $start} {
      set sites [expr {($cx0 - $start) / $site_width}]
      odb::dbRow_create $block "${name}_${start}" $site $start $ry $orient HORIZONTAL $sites $site_width
      incr made
    }
    if {$cx1 > $start} {
      set start $cx1
    }
  }
  if {$rx1 > $start} {
    set sites [expr {($rx1 - $start) / $site_width}]
    odb::dbRow_create $block "${name}_${start}" $site $start $ry $orient HORIZONTAL $sites $site_width
    incr made
  }
}
puts "reaxt: [llength $rows] core rows cut into $made rows around [llength $boxes] domains"
