#!/usr/bin/env bash
# Seconds per transient: bare ngspice against cevtqa's sessions
set -euo pipefail
cd "$(dirname "$0")/../.."
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PDK=ihp-sg13g2 OMP_NUM_THREADS=1
summary=${1:-build/lib/typ_1p20V_25C/summary.txt}
runs=${RUNS:-5}
folder=build/bench
rm -rf "$folder" && mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"

# Write a plain deck: nand3_1 A to Y at 96.6 ps and 23.4 fF, one transient, or none
deck() {
  cat <<DECK
* bare ngspice: nand3_1 A to Y, one transient
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
vdd vdd 0 1.2
va a 0 pwl(0 0 10p 0 171p 1.2 1n 1.2 1.161n 0)
vb b 0 1.2
vc c 0 1.2
xdut y a b c vdd 0 sg13g2_nand3_1
cload y 0 23.4f
.control
set num_threads=1
option temp=25
$1
quit
.endc
.end
DECK
}
deck "tran 1p 2n" > "$folder/tran.sp"
deck "tran 2.5p 2n" > "$folder/tran_coarse.sp"
deck "op" > "$folder/load.sp"

# Time several runs of each
mean() {
  local file=$1 start end
  start=$(date +%s.%N)
  for _ in $(seq "$runs"); do (cd "$folder" && ngspice -b "$file" >/dev/null 2>&1); done
  end=$(date +%s.%N)
  echo "scale=3; ($end - $start) / $runs" | bc
}
echo "bench: $runs runs each, one thread"
tran=$(mean tran.sp)
coarse=$(mean tran_coarse.sp)
load=$(mean load.sp)
echo "bench: bare ngspice, one transient in its own process, 1 ps step: $tran s"
echo "bench: bare ngspice, one transient in its own process, 2.5 ps step: $coarse s"
echo "bench: bare ngspice, models and netlist loaded, operating point only: $load s"

# cevtqa's figures from the corner summary
test -f "$summary" || { echo "bench: $summary is missing; run make lib first"; exit 1; }
transients=$(awk '$1 == "transients" { print $2 }' "$summary")
seconds=$(awk '$1 == "session_seconds" { print $2 }' "$summary")
sessions=$(awk '$1 == "sessions" { print $2 }' "$summary")
echo "bench: cevtqa: $transients transients in $sessions sessions, $seconds s of ngspice"
echo "bench: cevtqa: $(echo "scale=3; $seconds / $transients" | bc) s a transient, models loaded once a session"
