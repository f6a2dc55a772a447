# DESIGN AND VIEWS
set run_dir $::env(HOLD_RUN_DIR)
source [file join [file dirname [info script]] read_design.tcl]
estimate_parasitics -placement

# Escape the brackets of generate-loop names, which odb keeps escaped
proc exact { name } {
  return [string map {[ \\[ ] \\]} $name]
}

proc centre { cell } {
  set inst [[ord::get_db_block] findInst [exact [get_full_name $cell]]]
  set box [$inst getBBox]
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  return [list [expr { ([$box xMin] + [$box xMax]) / 2.0 / $dbu }] \
    [expr { ([$box yMin] + [$box yMax]) / 2.0 / $dbu }]]
}

# PROBES
# Put one buffer where the hold repair would, at a launching Q pin before
# every load with a hold violation, read the Q pin's slew, then take it out.
# Every Q pin with such a load is probed, grouped by the path it starts.
proc path_group { driver } {
  if { $driver == "fanout_source/Q" } {
    return fanout
  }
  if { [regexp {^stage\[(\d+)\]\.lane\[\d+\]\.flop/Q$} $driver -> stage] } {
    return [expr { $stage % 2 ? "xor" : "direct" }]
  }
  return ""
}

set instance_count [llength [[ord::get_db_block] getInsts]]
set out [open $run_dir/probes.txt w]
set index 0
foreach driver_pin [get_pins -of_objects [all_registers] -filter "direction == output"] {
  set driver [get_full_name $driver_pin]
  set group [path_group $driver]
  if { $group == "" } {
    continue
  }
  set loads {}
  set net [get_nets -of_objects $driver_pin]
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    if { [get_property $pin slack_min] < 0 } {
      lappend loads $pin
    }
  }
  if { [llength $loads] == 0 } {
    continue
  }
  lassign [centre [get_cells -of_objects $driver_pin]] x1 y1
  lassign [centre [get_cells -of_objects [lindex $loads 0]]] x2 y2

  foreach cell $::env(HOLD_PROBE_CELLS) {
    set slew_before [get_property $driver_pin slew_max]
    set location [list [expr { ($x1 + $x2) / 2 }] [expr { ($y1 + $y2) / 2 }]]
    set buffer [insert_buffer -buffer_cell [get_lib_cells */$cell] -load_pins $loads \
      -location $location -buffer_name probe_[incr index]]
    estimate_parasitics -placement
    set slew_after [get_property $driver_pin slew_max]
    set names [join [lmap pin $loads { get_full_name $pin }] ,]
    puts $out "probe $group $driver $cell $names $slew_before $slew_after"
    remove_buffers [get_full_name $buffer]
    estimate_parasitics -placement
    if { [llength [[ord::get_db_block] getInsts]] != $instance_count } {
      error "probe $driver: removing [get_full_name $buffer] did not restore the netlist"
    }
  }
}
close $out
