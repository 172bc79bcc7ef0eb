#!/usr/bin/env bash
# Replace cell groups of a merged library with remade cell files
set -euo pipefail

usage="usage: tools/splice_cells.sh LIBRARY NOTE CELL_FILE..."
[ $# -ge 3 ] || { echo "$usage" >&2; exit 2; }
library=$1
note=$2
shift 2
test -f "$library" || { echo "splice_cells: $library is missing" >&2; exit 1; }
for file; do test -f "$file" || { echo "splice_cells: $file is missing" >&2; exit 1; }; done

# Swap each named cell group, dropping the cell file's first-line comment
awk '
  FILENAME != library && FNR == 1 { next }
  FILENAME != library {
    if (match($0, /^  cell \(([^)]+)\) \{$/)) { name = substr($0, 9, RLENGTH - 11); names[name] = 1 }
    text[name] = text[name] $0 "\n"
    next
  }
  FNR == 2 { print "/* " note " */" }
  skipping { if ($0 == "  }") skipping = 0; next }
  match($0, /^  cell \(([^)]+)\) \{$/) {
    name = substr($0, 9, RLENGTH - 11)
    if (name in names) { printf "%s", text[name]; done[name] = 1; skipping = 1; next }
  }
  { print }
  END {
    for (name in names) if (!(name in done)) { print "splice_cells: no cell " name " in " library > "/dev/stderr"; exit 1 }
  }' library="$library" note="$note" "$@" "$library" > "$library.part" || { rm -f "$library.part"; exit 1; }
mv "$library.part" "$library"
echo "splice_cells: replaced $# cells in $library"
