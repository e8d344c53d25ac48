#!/usr/bin/env bash
# Fault build: rebuild dewl in this tree
set -euo pipefail
cd "$(dirname "$0")/../.."

# Configure a fresh build folder by relative path, so a copied tree never writes to the original's build. It lies
# as deep as build/, so that the compiler cache sees the same relative paths and serves the unpatched files.
echo "fault build: compiling the patched tree in fault-build"
started=$(date +%s)
. scripts/compiler-cache.sh
cmake -S . -B fault-build -DCMAKE_BUILD_TYPE=Release -DDEWL_TESTS=OFF $cache_flags >/dev/null
cmake --build fault-build -j "$(getconf _NPROCESSORS_ONLN 2>/dev/null || nproc)" --target dewl >/dev/null
cp fault-build/dewl build/dewl
echo "fault build: build/dewl replaced in $(( $(date +%s) - started )) s"
