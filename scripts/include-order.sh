#!/usr/bin/env bash
# Include order check
set -uo pipefail

# Read the folder order from the tree's CMakeLists.txt
root=${1:-$(cd "$(dirname "$0")/.." && pwd)}
cmake_file="$root/CMakeLists.txt"
if [ ! -f "$cmake_file" ]; then
  echo "include-order: $cmake_file is missing" >&2
  exit 1
fi
order_lines=$(grep -c '^set(DEWL_LAYERS' "$cmake_file")
if [ "$order_lines" -ne 1 ]; then
  echo "include-order: $cmake_file needs exactly one set(DEWL_LAYERS ...) line, found $order_lines" >&2
  exit 1
fi
layers=$(sed -n 's/^set(DEWL_LAYERS\( [a-z_]\{1,\}\)\{1,\})$/&/p' "$cmake_file" | sed 's/^set(DEWL_LAYERS //; s/)$//')
if [ -z "$layers" ]; then
  echo "include-order: the set(DEWL_LAYERS ...) line of $cmake_file is not a list of folder names" >&2
  exit 1
fi
repeated=$(printf '%s\n' $layers | sort | uniq -d)
if [ -n "$repeated" ]; then
  echo "include-order: folder $(echo $repeated) stands twice in the order" >&2
  exit 1
fi

# List the sources, each in a folder of the order
if [ ! -d "$root/src" ]; then
  echo "include-order: $root/src is missing" >&2
  exit 1
fi
cd "$root" || exit 1
count=0
status=0
while IFS= read -r -d '' file; do
  count=$((count + 1))
  inner=${file#src/}
  folder=${inner%%/*}
  case " $layers " in *" $folder "*) known=yes ;; *) known=no ;; esac
  if [ "$folder" = "$inner" ] || [ "$known" = no ]; then
    echo "$file: lies in no folder of the order" >&2
    status=1
  fi
done < <(find src -type f -print0)
if [ "$count" -eq 0 ]; then
  echo "include-order: $root/src holds no files" >&2
  exit 1
fi
echo "include-order: $count files under src, folders from the bottom up: $layers"

# Check every include line; awk exits 1 on any breach
find src -type f -print0 | LC_ALL=C sort -z | xargs -0 awk -v layers="$layers" '
  BEGIN {
    count = split(layers, names, " ")
    for (i = 1; i <= count; ++i) rank[names[i]] = i
    breaches = 0
  }
  function breach(message) {
    print FILENAME ":" FNR ": " message > "/dev/stderr"
    ++breaches
  }
  /^[ \t]*#[ \t]*include/ {
    split(FILENAME, parts, "/")
    folder = parts[2]
    if (!(folder in rank)) next
    line = $0
    sub(/^[ \t]*#[ \t]*include[ \t]*/, "", line)
    sub(/[ \t]*(\/\/.*)?$/, "", line)

    # Library headers in angle brackets are outside the order
    if (line ~ /^<[^<> \t]+>$/) next
    if (line !~ /^"[a-z_]+\/[A-Za-z0-9_.\/-]+"$/) {
      breach("garbled include: " $0)
      next
    }
    target = substr(line, 2, length(line) - 2)
    if (target ~ /(^|\/)\.\.?(\/|$)/) {
      breach("garbled include: " $0)
      next
    }
    split(target, pieces, "/")
    above = pieces[1]
    if (!(above in rank)) {
      breach(folder " includes " target ", whose folder is not in the order")
      next
    }
    if ((getline probe < ("src/" target)) < 0) {
      breach(folder " includes " target ", which is not a file under src")
      next
    }
    close("src/" target)
    if (rank[above] > rank[folder]) breach(folder " includes " target ", from a folder above it")
  }
  END { exit breaches > 0 ? 1 : 0 }
' || status=1
if [ "$status" -ne 0 ]; then
  echo "include-order: the includes break the folder order" >&2
  exit 1
fi
echo "include-order: every include runs downward"
