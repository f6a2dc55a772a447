# Lift the hold-repair buffer cap of ORFS's timing repair. At the default of
# 20 % of the instances the repair stops this block with RSZ-0060 before every
# endpoint is met, whatever the hold cell.
rename repair_timing_helper orfs_repair_timing_helper
proc repair_timing_helper { args } {
  orfs_repair_timing_helper {*}$args -max_buffer_percent 100
}
