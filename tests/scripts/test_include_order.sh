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

# Plant a line after the first line of one file of a fresh tree, then check the tree
planted() {
  local want=$1 name=$2 file=$3 line=$4 text=${5:-}
  fresh
  sed -i "1a\\$line" "$work/tree/$file"
  expect "$want" "$name" "$work/tree" "$text"
}

# Edit the build file of a fresh tree with a sed script, then check the tree
reordered() {
  local want=$1 name=$2 script=$3 text=${4:-}
  fresh
  sed -i "$script" "$work/tree/CMakeLists.txt"
  expect "$want" "$name" "$work/tree" "$text"
}

# Check the committed tree itself
expect pass "committed tree" "$root"

# Refuse an include one folder up, and one from the top
planted fail "views including timing" src/views/drivers.hpp '#include "timing/driver_model.hpp"' \
  "src/views/drivers.hpp:2: views includes timing/driver_model.hpp"
planted fail "model including cli" src/model/cell.hpp '#include "cli/commands.hpp"' "src/model/cell.hpp:2:"
planted fail "indented upward include" src/timing/net.cpp '  #  include "char/driver.hpp"' \
  "src/timing/net.cpp:2: timing includes char/driver.hpp"

# Keep an include one folder down, one within the folder and one with a trailing comment
planted pass "timing including views" src/timing/engine.cpp '#include "views/drivers.hpp"'
planted pass "model including its own folder" src/model/cell.hpp '#include "model/driver.hpp"'
planted pass "include with a trailing comment" src/util/units.cpp '#include "util/files.hpp"  // files'

# Refuse garbled include lines
planted fail "unclosed quote" src/timing/net.cpp '#include "timing/engine.hpp' "src/timing/net.cpp:2: garbled include"
planted fail "include without a folder" src/timing/net.cpp '#include "engine.hpp"' \
  "src/timing/net.cpp:2: garbled include"
planted fail "include of a macro" src/timing/net.cpp '#include DEWL_HEADER' "src/timing/net.cpp:2: garbled include"
planted fail "include through a parent folder" src/timing/net.cpp '#include "timing/../char/driver.hpp"' \
  "src/timing/net.cpp:2: garbled include"
planted fail "include of a folder" src/timing/net.cpp '#include "util/."' "src/timing/net.cpp:2: garbled include"

# Refuse includes of an unknown folder or a missing file
planted fail "folder outside the order" src/line/line.cpp '#include "nowhere/thing.hpp"' "nowhere/thing.hpp"
planted fail "missing header" src/line/line.cpp '#include "util/absent.hpp"' "util/absent.hpp"

# Refuse sources outside the folders of the order
fresh
mkdir -p "$work/tree/src/extra"
printf '// Extra\n#include "util/error.hpp"\n' > "$work/tree/src/extra/extra.cpp"
expect fail "file in a folder outside the order" "$work/tree" "src/extra/extra.cpp"
fresh
printf '// Stray\n' > "$work/tree/src/stray.cpp"
expect fail "file directly in src" "$work/tree" "src/stray.cpp"

# Refuse a missing, garbled, doubled or repeating order
reordered fail "no order line" '/^set(DEWL_LAYERS/d'
reordered fail "garbled order line" 's/^set(DEWL_LAYERS .*/set(DEWL_LAYERS util, line)/'
reordered fail "empty order" 's/^set(DEWL_LAYERS .*/set(DEWL_LAYERS)/'
reordered fail "two order lines" '/^set(DEWL_LAYERS/p'
reordered fail "folder named twice" 's/^set(DEWL_LAYERS util /set(DEWL_LAYERS util line /' "line stands twice"
fresh
rm "$work/tree/CMakeLists.txt"
expect fail "missing CMakeLists.txt" "$work/tree"

# Refuse a missing or empty source folder
fresh
rm -rf "$work/tree/src"
expect fail "missing src" "$work/tree"
mkdir "$work/tree/src"
expect fail "empty src" "$work/tree"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
