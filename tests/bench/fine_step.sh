#!/usr/bin/env bash
# The step rule against a run with an 8 times finer step, on a copy of the project
set -euo pipefail
cd "$(dirname "$0")/../.."
corner=${CORNER:-typ_1p20V_25C}
cells=${CELLS:-sg13g2_inv_8,sg13g2_nand3_1}
jobs=${JOBS:-$(nproc)}
copy=build/fine_step
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# Copy the tracked files and apply the reference patch
rm -rf "$copy" && mkdir -p "$copy"
git ls-files | tar cf - -T - | (cd "$copy" && tar xf -)
(cd "$copy" && patch -p1 -s < tests/bench/fine_step.patch)
echo "fine_step: building the reference in $copy"
cmake -S "$copy" -B "$copy/build" -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
cmake --build "$copy/build" -j "$jobs" --target cevtqa >/dev/null

# Characterise with both, then compare the shared entries
for side in product reference; do
  binary=build/cmake/cevtqa
  [ "$side" = reference ] && binary=$copy/build/cevtqa
  echo "fine_step: characterising with the $side step"
  (cd "$copy" && CEVTQA_DECKS="$PWD/decks" "$OLDPWD/$binary" characterise --corner "$corner" --cells "$cells" -j "$jobs" \
     --lib-root "build/$side/lib" --run-root "build/$side/run" >/dev/null) || test $? -eq 3
  lib=$copy/build/$side/lib/$corner
  { cat "$lib/header.lib"; for cell in "$lib"/cells/*.lib; do cat "$cell"; done; echo "}"; } > "$copy/$side.lib"
  grep -E '^(transients|session_seconds)' "$lib/summary.txt" | sed "s/^/fine_step: $side /"
done
python3 tests/bench/compare_libs.py "$copy/product.lib" "$copy/reference.lib"
