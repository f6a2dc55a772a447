# DESIGN AND VIEWS
set run_dir $::env(HOLD_RUN_DIR)
set summary [open $run_dir/summary.txt w]

read_db $::env(HOLD_REPAIRED_ODB)
foreach lib $::env(HOLD_LIBS) {
  read_liberty $lib
}
read_sdc $::env(HOLD_PLACED_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
source $::env(PLATFORM_DIR)/fastroute.tcl

# ROUTING
pin_access
global_route -congestion_iterations 30 -verbose
detailed_route -or_seed $::env(OR_SEED) -output_drc $run_dir/route_drc.rpt -verbose 1
puts $summary "routed [design_is_routed]"

# VIA1 LANDINGS ON FINEDELAY PINS
# Record every Via1 that lands inside the box of a finedelay pin, so that
# the report can hold it against the track grid.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc microns { value } {
  global dbu
  return [expr { double($value) / $dbu }]
}

foreach {layer axis} {Metal1 Y Metal2 X} {
  set grid [$block findTrackGrid [[ord::get_db_tech] findLayer $layer]]
  lassign [$grid getGridPattern$axis 0] origin count step
  puts $summary "tracks $layer [string tolower $axis] [microns $origin] [microns $step]"
}

proc via1_landings { net box } {
  set decoder [odb::dbWireDecoder]
  set landings {}
  set point {}
  $decoder begin [$net getWire]
  while { [set opcode [$decoder next]] != $odb::dbWireDecoder_END_DECODE } {
    if { $opcode == $odb::dbWireDecoder_POINT || $opcode == $odb::dbWireDecoder_POINT_EXT } {
      set point [$decoder getPoint]
      continue
    }
    if { $opcode == $odb::dbWireDecoder_TECH_VIA } {
      set via [$decoder getTechVia]
    } elseif { $opcode == $odb::dbWireDecoder_VIA } {
      set via [$decoder getVia]
    } else {
      set point {}
      continue
    }
    if { [[$via getBottomLayer] getName] != "Metal1" || [llength $point] != 2 } {
      continue
    }
    lassign $point x y
    if { $x >= [$box xMin] && $x <= [$box xMax] && $y >= [$box yMin] && $y <= [$box yMax] } {
      lappend landings [list $x $y]
    }
  }
  return $landings
}

foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [lsearch -exact $::env(HOLD_OUR_CELLS) $master] < 0 } {
    continue
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" || [$net getSigType] != "SIGNAL" } {
      continue
    }
    set box [$iterm getBBox]
    set pin "[$inst getName]/[[$iterm getMTerm] getName]"
    set landings {}
    if { [$net getWire] != "NULL" } {
      set landings [via1_landings $net $box]
    }
    foreach landing $landings {
      lassign $landing x y
      puts $summary "landing $pin [microns $x] [microns $y]"
    }
    puts $summary "pin $pin $master [llength $landings] [microns [$box xMin]] [microns [$box xMax]]"
  }
}
close $summary
write_db $run_dir/routed.odb
