#!/bin/bash
# helper_measure.sh RUN VDD: reduces a helper_unit run (RUN holds helper_unit.dat and log.txt)
# with build/bin/edges: division ratios, stage delays, duty, supply and bias currents. Exits non-zero when
# a measurement fails (missing file, too few edges).
set -e -o pipefail
run=$1; vdd=$2
E="$(dirname "$0")/../build/bin/edges"; f=$run/helper_unit.dat; from=10n
get() { "$E" "$@" | sed -n "s/^$key = //p"; }
key=period_ps; t4=$(get period $f d4p-d4n --from $from); t2=$(get period $f c32p-c32n --from $from)
tk=$(get period $f ck32 --from $from --vdd $vdd); t32=$(get period $f div32 --from $from --vdd $vdd)
tc=$(get period $f ckcnt --from $from --vdd $vdd)
awk -v a=$t4 -v b=$t2 -v c=$tk -v d=$t32 -v e=$tc 'BEGIN{printf "f_in_ghz = %.4f\nratio_c32 = %.4f\nratio_ck32 = %.4f\nratio_div32 = %.4f\nratio_ckcnt = %.4f\n", 1000/a, b/a, c/a, d/a, e/a}'
# stage delays: the first rising edge of each stage after a rising edge of the one before it
key=offset_ps
# offset is put in [-P/2, P/2) of SIG's period; a delay is taken modulo REF's period instead
dl() { v=$(get offset $f "$1" "$2" --from $from --vdd $vdd)
       p=$(key=period_ps get period $f "$2" --from $from --vdd $vdd)
       awk -v v=$v -v p=$p -v n=$3 'BEGIN{d=v-p*int(v/p); if (d<0) d+=p; printf "delay_%s_ps = %.1f\n", n, d}'; }
dl c32p-c32n d4p-d4n div2; dl ck32 c32p-c32n c2c
dl v\(xtspc.q1\) ck32 q1; dl v\(xtspc.q2\) v\(xtspc.q1\) q2; dl v\(xtspc.q3\) v\(xtspc.q2\) q3
dl v\(xtspc.q4\) v\(xtspc.q3\) q4
# div32 = not q4 (one buffer inverter): it rises on q4's falling edges, so its delay is read from q3
dl div32 v\(xtspc.q3\) div32_from_q3
key=duty_pct
for s in ck32 div32 ckcnt; do echo "duty_${s}_pct = $(get duty $f $s --from $from --vdd $vdd)"; done
for i in div2 c2c tspc pfd; do
  v=$(sed -n "s/^i_$i *= *\([-0-9.e+]*\).*/\1/p" $run/log.txt); [ -n "$v" ]
  awk -v v=$v -v n=$i 'BEGIN{printf "i_%s_ua = %.1f\n", n, -v*1e6}'
done
for i in div c2c; do
  v=$(sed -n "s/^ib_$i *= *\([-0-9.e+]*\).*/\1/p" $run/log.txt); [ -n "$v" ]
  awk -v v=$v -v n=$i 'BEGIN{printf "ib_%s_ua = %.1f\n", n, v*1e6}'
done
