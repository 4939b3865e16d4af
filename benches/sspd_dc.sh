#!/bin/sh
# sspd_dc.sh CORNER [RUNDIR]: benches/sspd_dc.sp at one corner (same corner block as sspd_run.sh)
set -e
corner=$1; run=${2:-$(cd "$(dirname "$0")/.." && pwd)/build/run/sspd/dc_$1}
b=$(cd "$(dirname "$0")" && pwd)
"$b/sspd_run.sh" "$corner" 0 0 "$run" >/dev/null 2>&1 || true   # writes corner.inc and the cells
cp "$b/sspd_dc.sp" "$run/dc.sp"
cd "$run" && PDK=ihp-sg13g2 ngspice -b dc.sp 2>&1 | grep -E "^(r_ohm|i0_ua|gm0_us|iq_|trip_)" | sed 's/e-06/e-06/'
