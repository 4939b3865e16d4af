#!/bin/sh
# run_corners.sh BENCH [CORNER...]: run benches/BENCH.sp in ngspice at each corner (default:
# typ slow fast), one run at a time, in ${RUN_DIR:-build/run}/BENCH/CORNER; the log is
# BENCH.log there. Exits non-zero if ngspice fails or a .meas failed at any corner.
set -e
here=$(cd "$(dirname "$0")" && pwd)
bench=$1; shift
[ -f "$here/$bench.sp" ] || { echo "run_corners.sh: no bench $here/$bench.sp" >&2; exit 2; }
[ $# -gt 0 ] || set -- typ slow fast
export PDK=ihp-sg13g2
status=0
for c in "$@"; do
  d=${RUN_DIR:-$(cd "$here/.." && pwd)/build/run}/$bench/$c
  "$here/corner.sh" "$c" "$d"
  cp "$here/$bench.sp" "$d/$bench.sp"
  if (cd "$d" && ngspice -b "$bench.sp" > "$bench.log" 2>&1); then :; else
    echo "$bench $c: ngspice failed, see $d/$bench.log" >&2; status=1; fi
  if grep -qi "meas.*failed\|error" "$d/$bench.log"; then
    echo "$bench $c: failed measurement or error, see $d/$bench.log" >&2; status=1; fi
  echo "== $bench $c ($d/$bench.log)"
  grep -E "^[a-z_0-9().]+ *= " "$d/$bench.log" | grep -v "^Doing" || true
done
exit $status
