#!/usr/bin/env bash
# The user's example net and ring
set -euo pipefail
cd "$(dirname "$0")/.."

bash scripts/setup.sh
[ -s build/lib/tt/drivers/sky130_fd_sc_hd__lpflow_isobufsrc_4.bin ] || bash scripts/characterise.sh

# Time the example net
build/dewl net --driver sky130_fd_sc_hd__lpflow_isobufsrc_4 --layer met2 --length 1500um \
  --load sky130_fd_sc_hd__lpflow_inputiso1p_1 --lib build/lib/tt

# Time the user's ring
build/dewl ring --cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2 --stages 11 --wire met1:800um --lib build/lib/tt
