#!/usr/bin/env bash
# The step rule against an 8 times finer step, point by point, on the last session decks of a run
set -euo pipefail
cd "$(dirname "$0")/../.."
run=${1:-build/run}
factor=${FACTOR:-8}
jobs=${JOBS:-$(nproc)}
out=build/fine_step_points
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PDK=ihp-sg13g2 OMP_NUM_THREADS=1
rm -rf "$out" && mkdir -p "$out"

# Copy each worker's last deck twice, the second with every point's step divided by the factor
decks=$(ls "$run"/w*/session.sp)
test -n "$decks" || { echo "fine_step_points: no session decks under $run" >&2; exit 1; }
for deck in $decks; do
  worker=$(basename "$(dirname "$deck")")
  for side in product reference; do
    mkdir -p "$out/$worker/$side"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/$worker/$side/"
    cp "$deck" "$out/$worker/$side/session.sp"
  done
  awk -v f="$factor" '/^let p_step\[[0-9]+\] = / { $4 = $4 / f } { print }' "$deck" > "$out/$worker/reference/session.sp"
  echo "fine_step_points: $worker: $(head -1 "$deck" | cut -c3-)"
done

# Run both sides, one ngspice per core
ls -d "$out"/w*/* | xargs -P "$jobs" -I{} sh -c 'cd {} && ngspice -b session.sp > session.log 2>&1'

# Compare delays and slews of every point
python3 - "$out" <<'PY'
import glob, os, re, sys
out = sys.argv[1]
def points(path):
    found = {}
    for line in open(path):
        if line.startswith("cevtqa point="):
            fields = dict(item.split("=", 1) for item in line.split()[1:])
            found[int(fields["point"])] = fields
    return found
worst = (0.0, "")
count = 0
for worker in sorted(glob.glob(os.path.join(out, "w*"))):
    product = points(os.path.join(worker, "product", "session.log"))
    reference = points(os.path.join(worker, "reference", "session.log"))
    if not product or set(product) != set(reference):
        sys.exit(f"fine_step_points: {worker}: the two runs printed different points")
    for number, fields in product.items():
        # Enable and disable points print their one edge as d1 and s1
        for name in ("d1", "s1", "d2", "s2"):
            if name not in fields:
                continue
            a, b = float(fields[name]), float(reference[number][name])
            # Near-zero delays (enable at slow control ramps) are measured against sign-off's 2 ps floor
            error = abs(a - b) / max(abs(b), 2e-12)
            count += 1
            if error > worst[0]:
                worst = (error, f"{os.path.basename(worker)} point {number} {name}: {a:.5g} s against {b:.5g} s")
print(f"fine_step_points: {count} delays and slews, largest difference {100 * worst[0]:.3f}% of the value or 2 ps ({worst[1]})")
PY
