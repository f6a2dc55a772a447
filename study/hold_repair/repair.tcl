# STATE WRITERS

proc write_instances { path } {
  set out [open $path w]
  foreach inst [[ord::get_db_block] getInsts] {
    puts $out "[$inst getName] [[$inst getMaster] getName]"
  }
  close $out
}

proc write_endpoint_slacks { path } {
  set out [open $path w]
  foreach pin [all_registers -data_pins] {
    set hold [get_property $pin slack_min]
    set setup [get_property $pin slack_max]
    puts $out "[get_full_name $pin] $hold $setup"
  }
  close $out
}

# Walk back from each fanout sink to the source flop through whatever
# buffers the repair put in between.
proc write_fanout_chains { path } {
  set out [open $path w]
  foreach inst [[ord::get_db_block] getInsts] {
    if { ![string match {fanout_sink*} [$inst getName]] } {
      continue
    }
    set chain {}
    set iterm [$inst findITerm D]
    for { set step 0 } { $step < 16 } { incr step } {
      set driver [[$iterm getNet] getFirstOutput]
      if { $driver == "NULL" } {
        lappend chain "undriven"
        break
      }
      set driver_inst [$driver getInst]
      if { [$driver_inst getName] == "fanout_source" } {
        lappend chain "source"
        break
      }
      lappend chain "[$driver_inst getName]:[[$driver_inst getMaster] getName]"
      set iterm [$driver_inst findITerm A]
      if { $iterm == "NULL" } {
        lappend chain "no_input_A"
        break
      }
    }
    puts $out "[$inst getName] $chain"
  }
  close $out
}

# Count the pins that each one-input, one-output cell drives
proc write_buffer_loads { path } {
  set out [open $path w]
  foreach inst [[ord::get_db_block] getInsts] {
    set input [$inst findITerm A]
    set output [$inst findITerm X]
    if { $input == "NULL" || $output == "NULL" || [$inst findITerm B] != "NULL" } {
      continue
    }
    set loads 0
    foreach iterm [[$output getNet] getITerms] {
      if { [$iterm isInputSignal] } {
        incr loads
      }
    }
    puts $out "[$inst getName] [[$inst getMaster] getName] $loads"
  }
  close $out
}

proc write_state { name } {
  global run_dir summary
  estimate_parasitics -placement
  write_instances $run_dir/${name}_instances.txt
  write_endpoint_slacks $run_dir/${name}_slacks.txt
  write_fanout_chains $run_dir/${name}_fanout.txt
  write_buffer_loads $run_dir/${name}_buffers.txt
  puts $summary "${name}_worst_hold_ps [expr { [sta::worst_slack_cmd min] * 1e12 }]"
  puts $summary "${name}_worst_setup_ps [expr { [sta::worst_slack_cmd max] * 1e12 }]"
  flush $summary
}

# DESIGN AND VIEWS
set run_dir $::env(HOLD_RUN_DIR)
set summary [open $run_dir/summary.txt w]

source [file join [file dirname [info script]] read_design.tcl]

# MASTER SIZES
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set width [expr { double([$master getWidth]) / $dbu }]
    set height [expr { double([$master getHeight]) / $dbu }]
    puts $summary "master [$master getName] $width $height"
  }
}

# PLACED STATE
write_state placed

# HOLD BUFFER CHOICE
report_buffers -filtered
puts $summary "target_slew_rise_ps [expr { [rsz::resize_target_slew rise] * 1e12 }]"
puts $summary "target_slew_fall_ps [expr { [rsz::resize_target_slew fall] * 1e12 }]"

# HOLD REPAIR
# Count buffers from the debug lines, one "insert" for each tried and one
# journal restore for each undone. RSZ-0032 restarts its count at every undo.
set_debug_level RSZ repair_hold 3
set_debug_level RSZ resizer 1
set_debug_level RSZ journal 1
puts "HOLD REPAIR BEGINS"
repair_timing -hold -setup_margin 0 -hold_margin 0 -max_buffer_percent 100 \
  -match_cell_footprint -verbose
puts "HOLD REPAIR ENDS"
set_debug_level RSZ repair_hold 0
set_debug_level RSZ resizer 0
set_debug_level RSZ journal 0
detailed_placement
write_state repaired

# RESIZING STEP
repair_design -match_cell_footprint -verbose
detailed_placement
check_placement
write_state resized

close $summary
write_db $run_dir/repaired.odb
