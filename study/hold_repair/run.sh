#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

study=study/hold_repair
work=build/hold_repair
library=${HOLD_FINEDELAY_LIB:-lib/finedelay_typ_1p20V_25C.lib}
lef_dir=${HOLD_FINEDELAY_LEF_DIR:-lef}
report=${HOLD_REPORT:-reports/hold_repair.md}
cores=${HOLD_CORES:-$(( $(nproc) < 3 ? $(nproc) : 3 ))}
python=${HOLD_PYTHON:-.venv/bin/python}
withheld_buffer=${HOLD_WITHHELD_BUFFER:-sg13g2_buf_1}

# Fix the detailed router's seed so that two runs agree. ORFS calls
# improve_placement with its built-in default seed.
export OR_SEED=42

fail() {
  echo "hold-repair: $*" >&2
  exit 1
}

# TOOLS AND INPUTS
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
[ -x "$python" ] || fail "missing Python environment: $python"
[ -f "$library" ] || fail "missing Liberty: $library"
shopt -s nullglob
lefs=("$lef_dir"/*.lef)
shopt -u nullglob
[ ${#lefs[@]} -gt 0 ] || fail "no LEF in $lef_dir"
for lef in "${lefs[@]}"; do
  cell=$(basename "$lef" .lef)
  [ -f "build/gds/$cell.gds" ] || fail "missing build/gds/$cell.gds: run make gds first"
done

# CLEAN START
rm -rf "$work/orfs" "$work/views" "$work/kit" "$work/finedelay" "$work/offered" "$work/probe" \
  "$work/route" "$work/user" "$work/user_dont_use"
mkdir -p "$work/views/lef" "$work/kit" "$work/finedelay" "$work/offered" "$work/route"
: > "$work/times.txt"

stage_start() {
  stage_name=$1
  stage_began=$(date +%s)
}

stage_end() {
  echo "$stage_name $(( $(date +%s) - stage_began ))" >> "$work/times.txt"
}

# VIEW SNAPSHOT
# Copy the views once, so that a Liberty or LEF rewritten during the study
# cannot reach one run and miss another.
cp "$library" "$work/views/"
cp "${lefs[@]}" "$work/views/lef/"
view_library=$work/views/$(basename "$library")
{
  echo "lib $library $view_library"
  for lef in "${lefs[@]}"; do
    echo "lef $lef $work/views/lef/$(basename "$lef")"
  done
} > "$work/views/list.txt"

# OFFERED LIBRARY
# Give every X = A cell a delay-cell footprint in a copy for run offered only
offered_library=${view_library%.lib}_offered.lib
"$python" "$study/report.py" --offer "$view_library" "$offered_library" \
  || fail "cannot make the offered Liberty"
echo "offered_lib $library $offered_library" >> "$work/views/list.txt"

# PLACEMENT
# Run ORFS apart from the calling make, whose flags would reach it through MAKEFLAGS
orfs=(env -u MAKEFLAGS -u MFLAGS make -s -f "$FLOW_HOME/Makefile"
  DESIGN_CONFIG="$PWD/$study/config.mk" WORK_HOME="$PWD/$work/orfs" NUM_CORES="$cores")
stage_start placement
"${orfs[@]}" place > "$work/orfs.log" 2>&1 || fail "ORFS placement failed, see $work/orfs.log"
stage_end

orfs_value() {
  "${orfs[@]}" "print-$1" | sed -n "s/^$1: *//p"
}

results=$work/orfs/results/ihp-sg13g2/holdpipe/base
export PLATFORM_DIR=$(orfs_value PLATFORM_DIR)
export MIN_ROUTING_LAYER=$(orfs_value MIN_ROUTING_LAYER)
export MAX_ROUTING_LAYER=$(orfs_value MAX_ROUTING_LAYER)
export HOLD_DONT_USE=$(orfs_value DONT_USE_CELLS)
kit_libs=$(orfs_value LIB_FILES)
export HOLD_PLACED_ODB=$results/3_place.odb
export HOLD_PLACED_SDC=$results/3_place.sdc
[ -f "$HOLD_PLACED_ODB" ] || fail "ORFS wrote no $HOLD_PLACED_ODB"

[ -n "$PLATFORM_DIR" ] && [ -n "$kit_libs" ] && [ -n "$HOLD_DONT_USE" ] \
  || fail "ORFS did not print the platform's settings"
for kit_lib in $kit_libs; do
  echo "kit_lib $kit_lib $kit_lib" >> "$work/views/list.txt"
done
view_lefs=$(ls "$work"/views/lef/*.lef | tr '\n' ' ')
our_cells=$(sed -n 's/^ *cell *( *"\{0,1\}\([^)" ]*\)"\{0,1\} *).*/\1/p' "$view_library" \
  | tr '\n' ' ')
[ -n "$our_cells" ] || fail "no cell in $library"

# REPAIR RUNS
repair() {
  local run=$1
  stage_start "repair_$run"
  HOLD_RUN_DIR=$work/$run HOLD_LIBS=$2 HOLD_EXTRA_LEFS=$3 \
    openroad -no_init -threads "$cores" -exit "$study/repair.tcl" \
    > "$work/$run/repair.log" 2>&1 || fail "repair run $run failed, see $work/$run/repair.log"
  stage_end
}

repair kit "$kit_libs" ""
repair finedelay "$kit_libs $view_library" "$view_lefs"
repair offered "$kit_libs $offered_library" "$view_lefs"

# SLEW PROBE
# Probe every chosen cell and every finedelay cell that was a candidate
chosen=$(sed -n 's/^\(\S*\) is the buffer chosen for hold fixing$/\1/p' \
  "$work/kit/repair.log" "$work/finedelay/repair.log" "$work/offered/repair.log")
[ -n "$chosen" ] || fail "no hold buffer choice in the repair logs"
candidates=$(sed -n 's/^\[DEBUG RSZ-resizer\] \(\S*\) added to hold buffer$/\1/p' \
  "$work/finedelay/repair.log" "$work/offered/repair.log" \
  | grep -Fx -f <(echo "$our_cells" | tr ' ' '\n') || true)
probe_cells=$(printf '%s\n' $chosen $candidates | sort -u | tr '\n' ' ')
stage_start slew_probe
mkdir -p "$work/probe"
HOLD_RUN_DIR=$work/probe HOLD_LIBS="$kit_libs $view_library" HOLD_EXTRA_LEFS=$view_lefs \
  HOLD_PROBE_CELLS=$probe_cells \
  openroad -no_init -threads "$cores" -exit "$study/slew_probe.tcl" \
  > "$work/probe/probe.log" 2>&1 || fail "slew probe failed, see $work/probe/probe.log"
stage_end

# ROUTING OF THE FINEDELAY RUN
stage_start routing
HOLD_RUN_DIR=$work/route HOLD_LIBS="$kit_libs $view_library" HOLD_OUR_CELLS=$our_cells \
  HOLD_REPAIRED_ODB=$work/finedelay/repaired.odb \
  openroad -no_init -threads "$cores" -exit "$study/route.tcl" \
  > "$work/route/route.log" 2>&1 || fail "routing failed, see $work/route/route.log"
stage_end

# USER-LIKE RUNS
# Take the block through ORFS to global routing with our views added as a
# user adds them, once with the platform's dont-use list and once with one
# kit buffer more on it
user_stages=(1_synth 2_1_floorplan 2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn
  3_1_place_gp_skip_io 3_2_place_iop 3_3_place_gp 3_4_place_resized 3_5_place_dp
  4_1_pre_repair_hold_setup 4_1_cts 5_1_grt)

user_run() {
  local run=$1 withheld=$2
  local home=$work/$run
  local user_orfs=(env -u MAKEFLAGS -u MFLAGS make -s -f "$FLOW_HOME/Makefile"
    DESIGN_CONFIG="$PWD/$study/user.mk" WORK_HOME="$PWD/$home/orfs" NUM_CORES="$cores"
    HOLD_LEF_DIR="$PWD/$work/views/lef" HOLD_TYP_LIB="$PWD/$view_library"
    HOLD_EXTRA_DONT_USE="$withheld")
  mkdir -p "$home/stages"
  echo "withheld $(echo ${withheld:-none} | tr ' ' ',')" > "$home/settings.txt"

  stage_start "$run"
  "${user_orfs[@]}" grt > "$home/orfs.log" 2>&1 || fail "ORFS run $run failed, see $home/orfs.log"
  stage_end

  # Instances of every stage
  local user_results=$home/orfs/results/ihp-sg13g2/holdpipe/base
  for stage in "${user_stages[@]}"; do
    [ -f "$user_results/$stage.odb" ] || fail "ORFS wrote no $user_results/$stage.odb"
    HOLD_STAGE_ODB=$user_results/$stage.odb HOLD_STAGE_LIST=$home/stages/$stage.txt \
      openroad -no_init -exit "$study/list_instances.tcl" >> "$home/stages.log" 2>&1 \
      || fail "cannot list the instances of $stage in run $run, see $home/stages.log"
  done

  # Buffer list as the run's stages see it
  local libs dont_use
  libs=$("${user_orfs[@]}" print-LIB_FILES | sed -n 's/^LIB_FILES: *//p')
  dont_use=$("${user_orfs[@]}" print-DONT_USE_CELLS | sed -n 's/^DONT_USE_CELLS: *//p')
  [ -n "$libs" ] && [ -n "$dont_use" ] || fail "ORFS did not print the settings of run $run"
  HOLD_STAGE_ODB=$user_results/3_place.odb HOLD_LIBS=$libs HOLD_DONT_USE=$dont_use \
    openroad -no_init -exit "$study/buffer_list.tcl" > "$home/buffers.log" 2>&1 \
    || fail "cannot report the buffers of run $run, see $home/buffers.log"
}

user_run user ""
user_run user_dont_use "$withheld_buffer"

# REPORT
"$python" "$study/report.py" --work "$work" --output "$report" --threads "$cores"
