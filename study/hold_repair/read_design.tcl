# Read the extra LEF before any Liberty: a Liberty cell read before its
# master exists is marked dont-use (ORD-2056) and never becomes a buffer.
read_db $::env(HOLD_PLACED_ODB)
foreach lef $::env(HOLD_EXTRA_LEFS) {
  read_lef $lef
}
foreach lib $::env(HOLD_LIBS) {
  read_liberty $lib
}
read_sdc $::env(HOLD_PLACED_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
set_dont_use $::env(HOLD_DONT_USE)
