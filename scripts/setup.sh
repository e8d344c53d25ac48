#!/usr/bin/env bash
# Packages and build
set -euo pipefail
cd "$(dirname "$0")/.."

# Install the Debian packages dewl builds with, where missing
packages="cmake g++ make bc ccache libeigen3-dev catch2 libcli11-dev nlohmann-json3-dev"
missing=""
for package in $packages; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  echo "setup: installing$missing"
  sudo_prefix=""
  [ "$(id -u)" -eq 0 ] || sudo_prefix="sudo"
  $sudo_prefix apt-get update -q
  DEBIAN_FRONTEND=noninteractive $sudo_prefix apt-get install -y -q $missing
fi

# Check the machine's tools
for tool in ngspice yosys sta signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# Build with -O2 and never -march=native
echo "setup: building"
. scripts/compiler-cache.sh
cmake -S . -B build -DCMAKE_BUILD_TYPE=Release $cache_flags >/dev/null
cmake --build build -j "$(nproc)"
