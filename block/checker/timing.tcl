# Read from the environment: CHECKER_CORNER, CHECKER_NETLIST, CHECKER_SDC and, when set,
# CHECKER_SPEF for the routed wires and CHECKER_SDF for the delay file to write.
set corner $::env(CHECKER_CORNER)
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib

# LIBRARIES AND NETLIST
read_liberty $kit_lib
read_liberty lib/finedelay_$corner.lib
read_verilog $::env(CHECKER_NETLIST)
link_design checker_block
read_sdc $::env(CHECKER_SDC)
if {[info exists ::env(CHECKER_SPEF)]} {
  read_spef $::env(CHECKER_SPEF)
}

# ENDPOINT SLACKS
foreach pin [get_pins -hierarchical */D] {
  foreach kind {min max} {
    set path [lindex [find_timing_paths -to $pin -path_delay $kind] 0]
    puts "slack $kind [get_full_name $pin] [format %.4f [get_property $path slack]]"
  }
}

# CLOCK ARRIVALS
# Read arrivals only after the slack search has updated the timing: OpenSTA 3.1.0 crashes on
# an arrival property asked for before.
foreach pin [get_pins -hierarchical */CLK] {
  puts "arrival [get_full_name $pin] [format %.4f [get_property $pin arrival_max_rise]]"
}

# CELL DELAYS
foreach inst [get_cells *] {
  set worst 0.0
  foreach edge [join [get_timing_edges -of_objects $inst]] {
    foreach value [list [get_property $edge delay_max_rise] [get_property $edge delay_max_fall]] {
      if {[string is double -strict $value] && $value > $worst} {
        set worst $value
      }
    }
  }
  puts "delay [get_full_name $inst] [get_property $inst ref_name] [format %.4f $worst]"
}

# CLOCK PULSE
report_check_types -min_pulse_width -violators

if {[info exists ::env(CHECKER_SDF)]} {
  write_sdf -divider . -digits 4 -include_typ -no_timestamp $::env(CHECKER_SDF)
}
