#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../../.."

flow=block/checker/flow
out=build/checker/route
netlist=${CHECKER_NETLIST:-block/checker/checker.v}
sdc=${CHECKER_SDC:-block/checker/checker.sdc}
python=${CHECKER_PYTHON:-.venv/bin/python}
cores=$(nproc)
[ "$cores" -le 3 ] || cores=3

fail() {
  echo "checker-route: $*" >&2
  exit 1
}

# TOOLS AND INPUTS
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
[ -x "$python" ] || fail "missing Python environment: $python"
for file in "$netlist" "$sdc" lib/finedelay_typ_1p20V_25C.lib lib/finedelay_slow_1p08V_125C.lib; do
  [ -f "$file" ] || fail "missing $file"
done
shopt -s nullglob
lefs=(lef/fd_*.lef)
shopt -u nullglob
[ ${#lefs[@]} -gt 0 ] || fail "no LEF in lef/"
for lef in "${lefs[@]}"; do
  cell=$(basename "$lef" .lef)
  [ -f "build/gds/$cell.gds" ] || fail "missing build/gds/$cell.gds: run finedelay build first"
done
top=$("$python" "$flow/structural.py" "$netlist") || fail "cannot find the top module of $netlist"

# CLEAN START
rm -rf "$out/orfs" "$out/orfs.log" "$out/6_final".* "$out/checker.spice" "$out/masters.txt" "$out/summary.txt"
mkdir -p "$out"

# SCHEMATIC FROM THE RTL
"$python" "$flow/schematic.py" --netlist "$netlist" --top "$top" --out "$out/checker.spice"

# PLACE AND ROUTE
# Run ORFS apart from the calling make, whose flags would reach it through MAKEFLAGS.
# A fixed router seed makes two runs agree.
began=$(date +%s)
env -u MAKEFLAGS -u MFLAGS OR_SEED=42 make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$PWD/$flow/config.mk" WORK_HOME="$PWD/$out/orfs" NUM_CORES="$cores" \
  CHECKER_TOP="$top" CHECKER_NETLIST="$PWD/$netlist" CHECKER_SDC="$PWD/$sdc" \
  > "$out/orfs.log" 2>&1 || fail "ORFS failed, see $out/orfs.log"
seconds=$(( $(date +%s) - began ))

# STABLE PATHS
results=$out/orfs/results/ihp-sg13g2/$top/base
for kind in odb gds def v sdc spef; do
  [ -f "$results/6_final.$kind" ] || fail "ORFS wrote no $results/6_final.$kind"
  cp "$results/6_final.$kind" "$out/6_final.$kind"
done

# MASTER COUNTS
"$python" "$flow/masters.py" --netlist "$netlist" --top "$top" --def "$out/6_final.def" \
  > "$out/masters.txt" || { cat "$out/masters.txt"; fail "the routed block is not the RTL, see $out/masters.txt"; }

# FIGURES
"$python" "$flow/figures.py" --logs "$out/orfs/logs/ihp-sg13g2/$top/base" \
  --cores "$cores" --seconds "$seconds" > "$out/summary.txt" \
  || fail "cannot read the router's figures"
cat "$out/masters.txt" "$out/summary.txt"
