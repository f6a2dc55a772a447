# INSTANCE LIST
read_db $::env(HOLD_STAGE_ODB)
set out [open $::env(HOLD_STAGE_LIST) w]
foreach inst [[ord::get_db_block] getInsts] {
  puts $out "[$inst getName] [[$inst getMaster] getName]"
}
close $out
