#!/usr/bin/env bash
# Include order check tests
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/scripts/include-order.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# Run the check on a tree and compare with the wanted outcome; an optional text must appear in its output
expect() {
  local want=$1 name=$2 tree=$3 text=${4:-}
  if bash "$check" "$tree" >"$work/out" 2>&1; then got=pass; else got=fail; fi
  if [ "$got" = "$want" ] && { [ -z "$text" ] || grep -qF -- "$text" "$work/out"; }; then
    passed=$((passed + 1)); echo "ok: $name ($got)"
  else
    failed=$((failed + 1)); echo "FAILED: $name (wanted $want${text:+ naming '$text'}, got $got)"; cat "$work/out"
  fi
}

# Copy the committed sources and build file to a fresh tree
fresh() {
  rm -rf "$work/tree"
  mkdir -p "$work/tree"
  cp -r "$root/src" "$root/CMakeLists.txt" "$work/tree/"
}

# Add a line after the first line of a file
plant() {
  sed -i "1a $2" "$work/tree/$1"
}

# Check the committed tree itself
expect pass "committed tree" "$root"

# Refuse an include one folder up, and one from the top
fresh
plant src/views/drivers.hpp '#include "timing/driver_model.hpp"'
expect fail "views including timing" "$work/tree" "src/views/drivers.hpp:2: views includes timing/driver_model.hpp"
fresh
plant src/model/cell.hpp '#include "cli/commands.hpp"'
expect fail "model including cli" "$work/tree" "src/model/cell.hpp:2:"

# Keep an include one folder down and one within the folder
fresh
plant src/timing/engine.cpp '#include "views/drivers.hpp"'
expect pass "timing including views" "$work/tree"
fresh
plant src/model/cell.hpp '#include "model/driver.hpp"'
expect pass "model including its own folder" "$work/tree"
fresh
plant src/util/units.cpp '#include "util/files.hpp"  // files'
expect pass "include with a trailing comment" "$work/tree"

# Refuse garbled include lines
fresh
plant src/timing/net.cpp '#include "timing/engine.hpp'
expect fail "unclosed quote" "$work/tree" "src/timing/net.cpp:2: garbled include"
fresh
plant src/timing/net.cpp '#include "engine.hpp"'
expect fail "include without a folder" "$work/tree" "src/timing/net.cpp:2: garbled include"
fresh
plant src/timing/net.cpp '#include DEWL_HEADER'
expect fail "include of a macro" "$work/tree" "src/timing/net.cpp:2: garbled include"
fresh
plant src/timing/net.cpp '#include "timing/../char/driver.hpp"'
expect fail "include through a parent folder" "$work/tree" "src/timing/net.cpp:2: garbled include"
fresh
plant src/timing/net.cpp '#include "util/."'
expect fail "include of a folder" "$work/tree" "src/timing/net.cpp:2: garbled include"
fresh
plant src/timing/net.cpp '  #  include "char/driver.hpp"'
expect fail "indented upward include" "$work/tree" "src/timing/net.cpp:2: timing includes char/driver.hpp"

# Refuse includes of an unknown folder or a missing file
fresh
plant src/line/line.cpp '#include "nowhere/thing.hpp"'
expect fail "folder outside the order" "$work/tree" "nowhere/thing.hpp"
fresh
plant src/line/line.cpp '#include "util/absent.hpp"'
expect fail "missing header" "$work/tree" "util/absent.hpp"

# Refuse sources outside the folders of the order
fresh
mkdir -p "$work/tree/src/extra"
printf '// Extra\n#include "util/error.hpp"\n' > "$work/tree/src/extra/extra.cpp"
expect fail "file in a folder outside the order" "$work/tree" "src/extra/extra.cpp"
fresh
printf '// Stray\n' > "$work/tree/src/stray.cpp"
expect fail "file directly in src" "$work/tree" "src/stray.cpp"

# Refuse a missing, garbled, doubled or repeating order
fresh
rm "$work/tree/CMakeLists.txt"
expect fail "missing CMakeLists.txt" "$work/tree"
fresh
sed -i '/^set(DEWL_LAYERS/d' "$work/tree/CMakeLists.txt"
expect fail "no order line" "$work/tree"
fresh
sed -i 's/^set(DEWL_LAYERS .*/set(DEWL_LAYERS util, line)/' "$work/tree/CMakeLists.txt"
expect fail "garbled order line" "$work/tree"
fresh
sed -i 's/^set(DEWL_LAYERS .*/set(DEWL_LAYERS)/' "$work/tree/CMakeLists.txt"
expect fail "empty order" "$work/tree"
fresh
grep '^set(DEWL_LAYERS' "$root/CMakeLists.txt" >> "$work/tree/CMakeLists.txt"
expect fail "two order lines" "$work/tree"
fresh
sed -i 's/^set(DEWL_LAYERS util /set(DEWL_LAYERS util line /' "$work/tree/CMakeLists.txt"
expect fail "folder named twice" "$work/tree" "line stands twice"

# Refuse a missing or empty source folder
fresh
rm -rf "$work/tree/src"
expect fail "missing src" "$work/tree"
mkdir "$work/tree/src"
expect fail "empty src" "$work/tree"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
