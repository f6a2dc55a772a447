# BUFFER LIST OF THE RUN
read_db $::env(HOLD_STAGE_ODB)
foreach lib $::env(HOLD_LIBS) {
  read_liberty $lib
}
set_dont_use $::env(HOLD_DONT_USE)
report_buffers -filtered
