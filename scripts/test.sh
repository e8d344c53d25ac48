#!/usr/bin/env bash
# Tests and sign-off
set -euo pipefail
cd "$(dirname "$0")/.."
started=$(date +%s)
step_start=$started

step() {
  local now
  now=$(date +%s)
  echo "test: step '$1' took $((now - step_start)) s"
  step_start=$now
}

# Build
bash scripts/setup.sh
step build

# Characterise the fixed sample afresh
rm -rf build/lib
bash scripts/characterise.sh
step characterise

# Run the unit and script tests
(cd build && ctest --output-on-failure -j "$(nproc)")
step "unit tests"

# Map a small design onto every library written
synth/map.sh build/lib/*/*.lib
step "yosys mapping"

# Print the benchmark of dewl net beside one transistor-level run; a figure, never a gate
bash bench/net_time.sh
step "net benchmark"

# Print the benchmark of dewl ring beside the transistor-level run of the user's ring; a figure, never a gate
bash bench/ring_time.sh
step "ring benchmark"

# Print the open items and refuse accuracy gates among them
bash scripts/pending-gate.sh signoff/pending
step "pending list"

# Sign off what was just built
signoff run signoff/dewl.toml
step signoff

echo "test: all steps took $(( $(date +%s) - started )) s"
