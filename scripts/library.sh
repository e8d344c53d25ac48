#!/usr/bin/env bash
# Characterise and sign off the whole library
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${1:-tt}
[ "$corner" = tt ] || { echo "library: only tt is built yet, not '$corner'" >&2; exit 2; }
cells="sky130_fd_sc_hd__lpflow_isobufsrc_1 sky130_fd_sc_hd__lpflow_isobufsrc_2 sky130_fd_sc_hd__lpflow_isobufsrc_4
sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_isobufsrc_16 sky130_fd_sc_hd__lpflow_inputiso1p_1
sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
cells=$(echo $cells)
jobs=${DEWL_JOBS:-$(getconf _NPROCESSORS_ONLN 2>/dev/null || nproc)}
out=build/library/$corner
times=build/library/$corner.times
command="bash scripts/library.sh $corner"
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- || commit="$commit with uncommitted changes"
mkdir -p build/library
: >"$times"
started=$(date +%s)
step_start=$started

# Note each step's time for the report
step() {
  local now
  now=$(date +%s)
  echo "library: step '$1' took $((now - step_start)) s"
  echo "$1	$((now - step_start))" >>"$times"
  step_start=$now
}

# Leave out each cell that the pending list names as missing from the library at this corner
left_out=$(sed -n "s|^dewl-library:liberty:\([a-z0-9_]*\)/$corner/present .*|\1|p" signoff/pending)
kept=""
for cell in $cells; do
  if echo "$left_out" | grep -qx "$cell"; then
    echo "library: leaving out $cell, as signoff/pending lists it"
  else
    kept="$kept $cell"
  fi
done
kept=$(echo $kept)
[ -n "$kept" ] || { echo "library: every cell is left out at $corner" >&2; exit 1; }

echo "library: $(echo $kept | wc -w) of $(echo $cells | wc -w) cells at $corner, $jobs ngspice runs at once, into $out"
bash scripts/setup.sh
step "packages and build"

echo "library: extracting the cells as signoff simulates them"
signoff extract signoff/dewl-library.toml $cells
step "extraction"

echo "library: dewl char at $corner"
rm -rf "$out"
build/dewl char --cells "$(echo $kept | tr ' ' ',')" --corner "$corner" --netlist-dir build/extracted --out "$out" \
  -j "$jobs"
step "characterisation"

# Sign off the whole library; its verdict is reported and returned, never hidden
echo "library: signoff run signoff/dewl-library.toml"
status=0
signoff run signoff/dewl-library.toml || status=$?
step "signoff run"

echo "library: writing doc/library.rst"
python3 scripts/library_report.py --run build/signoff/dewl-library --times "$times" \
  --commit "$commit" --command "$command" --cores "$jobs" --corner "$corner" \
  --cells "$cells" --pending signoff/pending --out doc/library.rst
echo "library: all steps took $(( $(date +%s) - started )) s, signoff exit status $status"
exit "$status"
