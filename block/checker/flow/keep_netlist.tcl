# SUPPLY CONNECTIONS
# Connect the supply pins before dont_touch goes on. global_connect skips
# dont_touch instances, so the platform's PDN script would leave them floating.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# KEEP EVERY INSTANCE AND NET
# Floorplan's remove_buffers and eliminate_dead_logic would otherwise take
# out every X = A cell and every load inverter.
set kept_instances [get_cells -hierarchical *]
set kept_nets {}
foreach net [get_nets -hierarchical *] {
  if { [lsearch -exact {VDD VSS} [get_full_name $net]] < 0 } {
    lappend kept_nets $net
  }
}
set_dont_touch $kept_instances
set_dont_touch $kept_nets
puts "keep_netlist: dont_touch on [llength $kept_instances] instances and [llength $kept_nets] nets"
