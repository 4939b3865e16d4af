#!/bin/sh
# corner.sh CORNER DIR: write DIR/corner.inc (kit libraries, temperature, supply) for one corner
# of the Fortiq limits (typ: tt 1.20 V 27 C; slow: ss wcs 1.14 V 125 C; fast: ff bcs 1.26 V -40 C)
# link the repository's circuits/ into DIR, and copy the kit's .spiceinit (PSP OSDI models) into DIR.
set -e
corner=$1; dir=$2
[ -n "$PDK_ROOT" ] || { echo "corner.sh: PDK_ROOT is not set" >&2; exit 2; }
case $corner in
  typ)  mos=mos_tt; res=res_typ; cap=cap_typ; temp=27;  vdd=1.20 ;;
  slow) mos=mos_ss; res=res_wcs; cap=cap_wcs; temp=125; vdd=1.14 ;;
  fast) mos=mos_ff; res=res_bcs; cap=cap_bcs; temp=-40; vdd=1.26 ;;
  *) echo "corner.sh: unknown corner '$corner' (typ, slow, fast)" >&2; exit 2 ;;
esac
mkdir -p "$dir"
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
cp "$m/.spiceinit" "$dir/.spiceinit"
# decks include circuits/<block>.sp relative to the run folder
ln -sfn "$(cd "$(dirname "$0")/.." && pwd)/circuits" "$dir/circuits"
cat > "$dir/corner.inc" <<EOI
* corner $corner
.lib $m/models/cornerMOSlv.lib $mos
.lib $m/models/cornerRES.lib $res
.lib $m/models/cornerCAP.lib $cap
.temp $temp
.param vdd=$vdd
EOI
