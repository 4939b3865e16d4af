#!/bin/sh
# sspd_sweep.sh CORNER [RUNDIR]: sspd_unit over 12 sampling phases at 250 mV a side, then one run at
# zero amplitude (kick and pump imbalance); prints per-phase figures, the fit (sspd_fit.py), then
# the largest Vgs and Vgd of the sampler's devices over all 13 runs (sspd_stress.py).
set -e
corner=$1; run=${2:-$(cd "$(dirname "$0")/.." && pwd)/build/run/sspd/$1}
b=$(cd "$(dirname "$0")" && pwd)
case $corner in typ) v=1.2 ;; slow) v=1.14 ;; fast) v=1.26 ;; *) echo "corner: typ, slow or fast" >&2; exit 2 ;; esac
: > "$run.sweep"
for th in 0 30 60 90 120 150 180 210 240 270 300 330; do
  "$b/sspd_run.sh" "$corner" $th 0.25 "$run"
  echo "theta = $th" >> "$run.sweep"
  python3 "$b/sspd_measure.py" "$run/out.txt" 0.25 >> "$run.sweep"
  cp "$run/stress.txt" "$run/stress_$th.txt"
done
"$b/sspd_run.sh" "$corner" 0 0 "$run"
echo "theta = zero_amplitude" >> "$run.sweep"
python3 "$b/sspd_measure.py" "$run/out.txt" 0 >> "$run.sweep"
cp "$run/stress.txt" "$run/stress_zero.txt"
python3 "$b/sspd_fit.py" "$run.sweep"
python3 "$b/sspd_stress.py" "$b/../circuits/ss_sampler.sp" $v "$run"/stress_*.txt | grep -v "^#"
