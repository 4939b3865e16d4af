#!/bin/sh
# sspd_run.sh CORNER THETA AMP [RUNDIR]: one run of benches/sspd_unit.sp at one corner and
# sampling phase; leaves out.txt and stress.txt (the sampler's node voltages for sspd_stress.py)
# in RUNDIR (default build/run/sspd). ngspice, one thread.
set -e
corner=$1; theta=$2; amp=$3
here=$(cd "$(dirname "$0")/.." && pwd)
run=${4:-$here/build/run/sspd}
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  typ)  mos=mos_tt; res=res_typ; cap=cap_typ; t=27;  v=1.2 ;;
  slow) mos=mos_ss; res=res_wcs; cap=cap_wcs; t=125; v=1.14 ;;
  fast) mos=mos_ff; res=res_bcs; cap=cap_bcs; t=-40; v=1.26 ;;
  *) echo "corner: typ, slow or fast" >&2; exit 2 ;;
esac
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"
cat > "$run/corner.inc" <<EOC
.lib $m/cornerMOSlv.lib $mos
.lib $m/cornerRES.lib $res
.lib $m/cornerCAP.lib $cap
.temp $t
.param vdd=$v
EOC
for f in ss_sampler ss_pump loop_filter; do cp "$here/circuits/$f.sp" "$run/"; done
nodes=$(python3 "$here/benches/sspd_stress.py" --nodes "$here/circuits/ss_sampler.sp")
sed -e "s/^.param theta=0 amp=0.25/.param theta=$theta amp=$amp/" \
    -e "s#RUN/out.txt#$run/out.txt#" -e "s#RUN/stress.txt#$run/stress.txt#" \
    -e "s#STRESS_NODES#$nodes#" "$here/benches/sspd_unit.sp" > "$run/deck.sp"
cd "$run" && PDK=ihp-sg13g2 ngspice -b deck.sp > log.txt 2>&1
grep -qi "error\|abort" log.txt && { grep -i "error\|abort" log.txt >&2; exit 1; }
test -s out.txt && test -s stress.txt
