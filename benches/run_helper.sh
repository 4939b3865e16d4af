#!/bin/bash
# run_helper.sh DECK CORNER [fin]: runs a helper-loop bench at a corner in $HELPER_RUN (default build/run/helper).
# Corners as in the Fortiq specification: typ (tt, 1.20 V, 27 C), slow (ss, wcs, 1.14 V, 125 C),
# fast (ff, bcs, 1.26 V, -40 C), and the crossings sc (ss, 1.14 V, -40 C) and fh (ff, 1.14 V, 125 C).
set -e
deck=$(realpath "$1"); corner=$2; fin=${3:-6.4g}
case $corner in
  typ)  M=mos_tt; R=res_typ; C=cap_typ; T=27;  V=1.2 ;;
  slow) M=mos_ss; R=res_wcs; C=cap_wcs; T=125; V=1.14 ;;
  fast) M=mos_ff; R=res_bcs; C=cap_bcs; T=-40; V=1.26 ;;
  sc)   M=mos_ss; R=res_wcs; C=cap_wcs; T=-40; V=1.14 ;;
  fh)   M=mos_ff; R=res_bcs; C=cap_bcs; T=125; V=1.14 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
run=${HELPER_RUN:-$(cd "$(dirname "$0")/.." && pwd)/build/run/helper}/$(basename "$deck" .sp)_${corner}_${fin}
mkdir -p "$run"; cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
sed -e "s/mos_tt/$M/; s/res_typ/$R/; s/cap_typ/$C/; s/^\.temp 27/.temp $T/" \
    -e "s/^\.param vdd=1.2/.param vdd=$V/; s/fin=6.4g/fin=$fin/" \
    -e "s#\.\./circuits/#$(dirname "$deck")/../circuits/#" "$deck" > "$run/deck.sp"
cd "$run" && PDK=ihp-sg13g2 ngspice -b deck.sp > log.txt 2>&1
echo "$run"
