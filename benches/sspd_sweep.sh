#!/bin/sh
# sspd_sweep.sh CORNER [RUNDIR]: sspd_unit over 12 sampling phases at 250 mV a side, then one run at
# zero amplitude (kick and pump imbalance); prints per-phase figures, then the fit (sspd_fit.py).
set -e
corner=$1; run=${2:-/tmp/run/sspd/$1}
b=$(cd "$(dirname "$0")" && pwd)
: > "$run.sweep"
for th in 0 30 60 90 120 150 180 210 240 270 300 330; do
  "$b/sspd_run.sh" "$corner" $th 0.25 "$run"
  echo "theta = $th" >> "$run.sweep"
  python3 "$b/sspd_measure.py" "$run/out.txt" 0.25 >> "$run.sweep"
done
"$b/sspd_run.sh" "$corner" 0 0 "$run"
echo "theta = zero_amplitude" >> "$run.sweep"
python3 "$b/sspd_measure.py" "$run/out.txt" 0 >> "$run.sweep"
python3 "$b/sspd_fit.py" "$run.sweep"
