#!/usr/bin/env bash
# Characterise the sample cells at tt
set -euo pipefail
cd "$(dirname "$0")/.."
cells="sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2"

# Extract the kit's layouts as signoff simulates them
echo "characterise: extracting $cells"
signoff extract signoff/dewl.toml $cells

# Count the cores, unless DEWL_JOBS sets the ngspice runs; nproc follows OMP_NUM_THREADS, which signoff sets to 1
# inside a fault's build
jobs=${DEWL_JOBS:-$(getconf _NPROCESSORS_ONLN 2>/dev/null || nproc)}

# Write the Liberty, lumped waveforms and driver models
echo "characterise: dewl char at tt, $jobs ngspice runs at once"
build/dewl char --cells "$(echo $cells | tr ' ' ',')" --corner tt --netlist-dir build/extracted --out build/lib/tt \
  -j "$jobs"
