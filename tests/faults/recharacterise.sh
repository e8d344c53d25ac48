#!/usr/bin/env bash
# Fault build: rebuild dewl and characterise the patched cell again
set -euo pipefail
cd "$(dirname "$0")/../.."
cell=sky130_fd_sc_hd__lpflow_isobufsrc_4
started=$(date +%s)
step_start=$started

step() {
  local now
  now=$(date +%s)
  echo "fault build: step '$1' took $((now - step_start)) s"
  step_start=$now
}

# Rebuild the patched tree
bash tests/faults/rebuild.sh
step rebuild

# Characterise only the cell whose netlist the patch reads differently; dewl char keeps the other cells of the copy's
# library as the clean build wrote them
[ -s "build/extracted/$cell.spice" ] || { echo "fault build: build/extracted/$cell.spice is missing" >&2; exit 1; }
[ -s build/lib/tt/dewl_lpflow_tt.lib ] || { echo "fault build: build/lib/tt holds no clean library" >&2; exit 1; }
jobs=${DEWL_JOBS:-$(getconf _NPROCESSORS_ONLN 2>/dev/null || nproc)}
echo "fault build: characterising $cell into build/lib/tt, $jobs ngspice runs at once"
build/dewl char --cells "$cell" --corner tt --netlist-dir build/extracted --out build/lib/tt -j "$jobs"
step "characterise $cell"

echo "fault build: all steps took $(( $(date +%s) - started )) s"
