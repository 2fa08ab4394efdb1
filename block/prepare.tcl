# Domain supplies and untouched domains, before the floorplan
source $::env(REAXT_FLOORPLAN)
set block [ord::get_db_block]

# one supply net for each domain
foreach entry $reaxt_domains {
  lassign $entry domain prefix vdd box
  set net [odb::dbNet_create $block $vdd]
  $net setSpecial
  $net setSigType POWER
}

# Connect the domains' supplies before any instance is marked.
source $::env(REAXT_ROOT)/block/supplies.tcl
reaxt_connect_supplies $reaxt_domains 0

# Mark the domains only now: a dont_touch instance is left out of global_connect.
set kept_instances 0
set kept_nets 0
foreach entry $reaxt_domains {
  lassign $entry domain prefix vdd box
  set members [reaxt_domain_instances $prefix]
  if {[llength $members] == 0} {
    utl::error FLW 1 "domain $domain has no instance named ${prefix}*"
  }
  foreach inst $members {
    set_dont_touch [get_cells [$inst getName]]
    incr kept_instances
  }
  # nets that stay inside the domain
  foreach net [$block getNets] {
    if {[$net getSigType] ne "SIGNAL" || [llength [$net getBTerms]] > 0} {
      continue
    }
    set inside 1
    foreach iterm [$net getITerms] {
      if {![string match "${prefix}*" [[$iterm getInst] getName]]} {
        set inside 0
        break
      }
    }
    if {$inside && [llength [$net getITerms]] > 0} {
      set_dont_touch [get_nets [$net getName]]
      incr kept_nets
    }
  }
}

# each ring's tap, which leaves its domain for the divider, and the divider's first flip-flop
foreach entry $reaxt_rings {
  lassign $entry domain gate first
  set gate_inst [$block findInst $gate]
  set first_inst [$block findInst $first]
  if {$gate_inst eq "NULL" || $first_inst eq "NULL"} {
    utl::error FLW 4 "ring $domain has no instance $gate or no divider flip-flop $first"
  }
  set tap [[$gate_inst findITerm Y] getNet]
  if {$tap eq "NULL" || [[$first_inst findITerm CLK] getNet] ne $tap} {
    utl::error FLW 5 "the clock of $first is not the output of $gate"
  }
  set_dont_touch [get_nets -of_objects [get_pins $gate/Y]]
  set_dont_touch [get_cells $first]
  incr kept_nets
  incr kept_instances
}
puts "reaxt: domain supplies connected, $kept_instances instances and $kept_nets nets of the domains kept as written"
