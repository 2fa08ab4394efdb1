# Supplies and flip-flops of the domains, shared by the flow's scripts

# Add every domain's rules before the core's, because global_connect keeps the
# first rule that matches a pin. Region rules wait until the regions exist.
proc reaxt_connect_supplies {domains with_regions} {
  clear_global_connect
  foreach entry $domains {
    lassign $entry domain prefix vdd box
    add_global_connection -net $vdd -inst_pattern "^${prefix}.*" -pin_pattern {^VDD$} -power
    if {$with_regions} {
      add_global_connection -net $vdd -region $domain -pin_pattern {^VDD$} -power
    }
  }
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect
}

# Put every tap and filler that lies in a domain into its region, which is
# what a -region rule of global_connect matches.
proc reaxt_claim_domain_cells {domains} {
  set block [ord::get_db_block]
  set claimed 0
  foreach entry $domains {
    lassign $entry domain prefix vdd box
    set region [$block findRegion $domain]
    foreach boundary [$region getBoundaries] {
      foreach inst [$block getInsts] {
        if {[$inst getGroup] ne "NULL" || [$inst getRegion] ne "NULL"} {
          continue
        }
        set bbox [$inst getBBox]
        if {[$bbox xMin] >= [$boundary xMin] && [$bbox xMax] <= [$boundary xMax] &&
            [$bbox yMin] >= [$boundary yMin] && [$bbox yMax] <= [$boundary yMax]} {
          $region addInst $inst
          incr claimed
        }
      }
    }
  }
  puts "reaxt: $claimed taps and fillers joined their domains"
}

# The instances of one domain, by the prefix that flattening gave their names
proc reaxt_domain_instances {prefix} {
  set found {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[string match "${prefix}*" [$inst getName]]} {
      lappend found $inst
    }
  }
  return $found
}

# Every flip-flop of every slot, by its CLK pin
proc reaxt_slot_flip_flops {domains} {
  set found {}
  foreach entry $domains {
    lassign $entry domain prefix vdd box
    foreach inst [reaxt_domain_instances $prefix] {
      if {[$inst findITerm CLK] ne "NULL"} {
        lappend found [$inst getName]
      }
    }
  }
  return $found
}
