#!/usr/bin/env python3
"""osc: the DVCO bench (Fortiq architecture, Oscillator; design review R1, R2, R3).

A signoff command bench, run once a corner from the project's root. Three decks, one at a time:

  start  band 3, vctl 0.6 V: osc_en rises at 0.1 ns with no initial conditions, so a wrong
         mode would show. Frequency, amplitude a side at d4, g1, g3, the g1 -> g3 phase, the
         least Vds - Vdsat of every stacked RF device over the last cycles, the supply current
         and the amplitude loop's settled control node ns.
  sweep  eight bands x vctl 0.3, 0.6, 0.9 V, one .control loop (the models load once); each run
         starts with ns preset to the start run's settled value and a 100 fC kick on g1.
  ac     the loop broken at the coupler (cg0 -> g0), Middlebrook double injection: loop gain
         and phase at 6.4 GHz and the largest gain at a 0-degree crossing from 9 to 20 GHz.

Frequency and phase come from build/bin/edges. Loads as docs/interfaces.md says: the quad
buffers' input pairs on g1 and g3, the sampler, its dummy and div2_cml's clock pair on d4; until
those cells land the deck carries copies of their input devices (the LOADS block below).
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

BANDS = range(8)
VCTLS = (0.3, 0.6, 0.9)
START_BAND = 3
T_START = 40e-9      # start run: osc_en at 0.1 ns, amplitude loop near settled by 40 ns
T_SWEEP = 8e-9       # sweep runs: kicked at 0.2 ns, frequency over 4..8 ns

# ---- LOADS: copies of the next stages' input devices; swap for the cells when they land ----
LOADS = """* ---- LOADS (copies of the input devices of quad_buf, ss_sampler x2, div2_cml) ----
* quad_buf tap pairs on g1 and g3: w 4u l 0.13u ng 4, sources tied, 400 uA tail
xqi1 vdd g1p sqi 0 sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u
xqi2 vdd g1n sqi 0 sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u
iqi sqi 0 dc 400u
xqq1 vdd g3p sqq 0 sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u
xqq2 vdd g3n sqq 0 sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u
iqq sqq 0 dc 400u
* ss_sampler (tracking) and its dummy (holding) on d4: switch w 4u l 0.13u into 20 fF
xss1 d4p vdd hs1 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xss2 d4n vdd hs2 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
chs1 hs1 0 20f
chs2 hs2 0 20f
xsd1 d4p 0 hd1 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xsd2 d4n 0 hd2 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
chd1 hd1 0 20f
chd2 hd2 0 20f
* div2_cml clock pair on d4: w 8u l 0.13u ng 4, 1 mA tail, 300 ohm loads
xdv1 dvo1 d4p sdv 0 sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=4.4u ps=6.6u
xdv2 dvo2 d4n sdv 0 sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=4.4u ps=6.6u
rdv1 vdd dvo1 300
rdv2 vdd dvo2 300
idv sdv 0 dc 1m
* ---- end of LOADS ----
"""

# every stacked RF device: the gain pairs and their tails, four sections
RF_DEVICES = [f"xm{p}{k}{s}" for k in range(1, 5) for p in "ab" for s in "pn"] + \
             [f"xmt{p}{k}" for k in range(1, 5) for p in "ab"]


def bits(band):
    return [(band >> b) & 1 for b in range(3)]


def supplies(vdd, band, vctl, en_delay):
    """Bench sources: supply, vref and vctl through the filter's impedance, the 50 uA bias,
    band bits tied to the rails, osc_en from a logic driver's 1 kohm with 50 ps edges."""
    b = bits(band)
    return f"""vsup vdd 0 {vdd}
vc vc0 0 {vctl}
rc vc0 vctl 100
vr vr0 0 0.6
rr vr0 vref 100
vb0 band0 0 {b[0] * vdd}
vb1 band1 0 {b[1] * vdd}
vb2 band2 0 {b[2] * vdd}
ven en0 0 pulse(0 {vdd} {en_delay} 50p 50p 1 2)
ren en0 osc_en 1k
iib vdd ib_osc dc 50u
"""


def en_high(src, vdd):
    """The supplies with osc_en held high (runs that start from a preset state)."""
    keep = [ln for ln in src.splitlines() if not ln.startswith(("ven", "ren"))]
    return "\n".join(keep) + f"\nven osc_en 0 dc {vdd}\n"


def dut():
    return "xd g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd 0 dvco\n"


def start_deck(c):
    saves = " ".join(f"@n.xd.xcore.{d}.nsg13_lv_nmos[vdss]" for d in RF_DEVICES)
    headroom = "\n".join(
        f"let hr_{d} = {nodev(nd)} - {nodev(ns)} - @n.xd.xcore.{d}.nsg13_lv_nmos[vdss]\n"
        f"meas tran hr_{d} min hr_{d} from={T_START - 2e-9} to={T_START}"
        for d, nd, ns in device_nodes())
    return f"""* osc bench: start-up from osc_en, band {START_BAND}, vctl 0.6 V, corner {c['name']}
{bl.includes(c, parents=("circuits/dvco.sp",))}
.option method=trap
{supplies(c['vdd'], START_BAND, 0.6, 0.1e-9)}{dut()}{LOADS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d4p) v(d4n) v(g1p) v(g1n) v(g3p) v(g3n) v(xd.ns) i(vsup) {all_nodes()} {saves}
tran 1p {T_START} 0 3p
wrdata start.dat v(d4p) v(d4n) v(g1p) v(g1n) v(g3p) v(g3n)
{headroom}
meas tran ns_end avg v(xd.ns) from={T_START - 2e-9} to={T_START}
meas tran isup avg i(vsup) from={T_START - 2e-9} to={T_START}
meas tran d4p_max max v(d4p) from={T_START - 2e-9} to={T_START}
meas tran d4p_min min v(d4p) from={T_START - 2e-9} to={T_START}
meas tran d4n_max max v(d4n) from={T_START - 2e-9} to={T_START}
meas tran d4n_min min v(d4n) from={T_START - 2e-9} to={T_START}
meas tran g1p_max max v(g1p) from={T_START - 2e-9} to={T_START}
meas tran g1p_min min v(g1p) from={T_START - 2e-9} to={T_START}
meas tran g1n_max max v(g1n) from={T_START - 2e-9} to={T_START}
meas tran g1n_min min v(g1n) from={T_START - 2e-9} to={T_START}
meas tran g3p_max max v(g3p) from={T_START - 2e-9} to={T_START}
meas tran g3p_min min v(g3p) from={T_START - 2e-9} to={T_START}
meas tran g3n_max max v(g3n) from={T_START - 2e-9} to={T_START}
meas tran g3n_min min v(g3n) from={T_START - 2e-9} to={T_START}
.endc
.end
"""


def device_nodes():
    """(device, drain node, source node) of each stacked RF device, as wired in dvco_core."""
    out = []
    for k in range(1, 5):
        glt = k in (1, 3)
        da = (f"d{k}p", f"d{k}n")
        db = da if glt else (f"da{k}p", f"da{k}n")
        out += [(f"xma{k}p", da[1], f"xcore.sa{k}"), (f"xma{k}n", da[0], f"xcore.sa{k}"),
                (f"xmb{k}p", db[1], f"xcore.sb{k}"), (f"xmb{k}n", db[0], f"xcore.sb{k}"),
                (f"xmta{k}", f"xcore.sa{k}", None), (f"xmtb{k}", f"xcore.sb{k}", None)]
    return [(d, nd, ns if ns else "0") for d, nd, ns in out]


def nodev(n):
    """A node of the dvco instance as a vector; its ports are the deck's own nets."""
    if n == "0":
        return "0"
    return f"v({n})" if n in ("d4p", "d4n") else f"v(xd.{n})"


def all_nodes():
    names = set()
    for _, nd, ns in device_nodes():
        for n in (nd, ns):
            if n != "0":
                names.add(nodev(n))
    return " ".join(sorted(names))


def sweep_deck(c, ns_preset):
    runs = []
    for band in BANDS:
        b = bits(band)
        for v in VCTLS:
            tag = f"b{band}_v{int(round(v * 10)):02d}"
            runs.append(f"""alter vb0 dc={b[0] * c['vdd']}
alter vb1 dc={b[1] * c['vdd']}
alter vb2 dc={b[2] * c['vdd']}
alter vc dc={v}
tran 1p {T_SWEEP} 0 3p
wrdata {tag}.dat v(d4p) v(d4n)
destroy all""")
    return f"""* osc bench: eight bands x vctl 0.3/0.6/0.9 V, corner {c['name']}
{bl.includes(c, parents=("circuits/dvco.sp",))}
.option method=trap
{en_high(supplies(c['vdd'], 0, 0.6, 0), c['vdd'])}{dut()}{LOADS}
* a 100 fC kick on g1+ starts the oscillation; ns preset to the start run's settled value
ikick 0 g1p pulse(0 2m 0.3n 10p 10p 40p 1)
.ic v(xd.ns)={ns_preset:.4f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d4p) v(d4n)
{chr(10).join(runs)}
.endc
.end
"""


def ac_deck(c):
    ports_l = ("g0p g0n ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n "
               "d0p d0n da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n")
    ports_c = ("ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n "
               "da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n")
    loads = ".subckt osc_loads g1p g1n g3p g3n d4p d4n vdd\n" + LOADS + ".ends osc_loads\n"
    src = en_high(supplies(c['vdd'], START_BAND, 0.6, 0), c['vdd'])
    return f"""* osc bench: the loop broken at the coupler, Middlebrook double injection, corner {c['name']}
{bl.includes(c, parents=("circuits/dvco.sp",))}
* dvco broken at the couplers' gate-side plates (cg0) -> g0; band {START_BAND}, vctl 0.6 V
.subckt dvco_brk g0p g0n cg0p cg0n g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd vss
xlines {ports_l} cg0p cg0n ib_osc vdd vss dvco_lines
xcore {ports_c} vctl vref band0 band1 band2 ns osc_en ib_osc vdd vss dvco_core
xamp d4p d4n ns ib_osc vdd vss dvco_amp
.ends dvco_brk
{src}iib2 vdd ib2 dc 50u
* voltage injection: v(g0) - v(cg0) = injected, differential
xv g0p g0n cg0p cg0n g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd 0 dvco_brk
vvp g0p cg0p dc 0 ac 0.5
vvn g0n cg0n dc 0 ac 0.5 180
* current injection into g0, differential; vm measures what the coupler delivers
xi h0p h0n ch0p ch0n h1p h1n h3p h3n e4p e4n vctl vref band0 band1 band2 osc_en ib2 vdd 0 dvco_brk
vmp ch0p h0p dc 0
vmn ch0n h0n dc 0
iip 0 h0p dc 0 ac 0.5
iin 0 h0n dc 0 ac 0.5 180
{loads}xlv g1p g1n g3p g3n d4p d4n vdd osc_loads
xli h1p h1n h3p h3n e4p e4n vdd osc_loads
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 381 1g 20g
let tv = -(v(cg0p) - v(cg0n)) / (v(g0p) - v(g0n))
let iy = -(i(vmp) - i(vmn))
let ti = iy / ((i(vmp) - i(vmn)) + 1)
let lg = -(tv * ti - 1) / (tv + ti + 2)
let lg_mag = mag(lg)
let lg_deg = 180 / pi * ph(lg)
wrdata loop.dat lg_mag lg_deg
.endc
.end
"""


def read_table(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise bl.BenchError(f"{path}: too few rows")
    head = lines[0].split()
    rows = []
    for ln in lines[1:]:
        try:
            rows.append([float(x) for x in ln.split()])
        except ValueError:
            raise bl.BenchError(f"{path}: garbled row '{ln[:60]}'") from None
        if len(rows[-1]) != len(head):
            raise bl.BenchError(f"{path}: row with {len(rows[-1])} numbers for {len(head)} names")
    return head, rows


def bench():
    c = bl.corner()
    out = {}

    # ---- start-up run
    log = bl.run(c, "start", start_deck(c), minutes=10)
    start = c["dir"] / "start.dat"
    per = bl.edges("period", start, "v(d4p)-v(d4n)", "--from", f"{T_START - 5e-9:.3g}")
    if per["period_max_ps"] - per["period_min_ps"] > 0.05 * per["period_ps"]:
        raise bl.BenchError(f"start run not settled to one mode: period {per['period_min_ps']:.1f}"
                            f"..{per['period_max_ps']:.1f} ps")
    out["f_start_ghz"] = per["f_ghz"]
    for node in ("d4", "g1", "g3"):
        amp = min(bl.measured(log, f"{node}{s}_max") - bl.measured(log, f"{node}{s}_min") for s in "pn") / 2
        out[f"amp_{node}_mv"] = 1e3 * amp
    iq = bl.edges("iq", start, "v(g1p)-v(g1n)", "v(g3p)-v(g3n)", "--from", f"{T_START - 5e-9:.3g}")
    out["phase_g1_g3_deg"] = iq["iq_rise_deg"]
    heads = {d: bl.measured(log, f"hr_{d}") for d in RF_DEVICES}
    out["headroom_pair_min_mv"] = 1e3 * min(v for d, v in heads.items() if not d.startswith("xmt"))
    out["headroom_tail_min_mv"] = 1e3 * min(v for d, v in heads.items() if d.startswith("xmt"))
    out["headroom_min_mv"] = 1e3 * min(heads.values())
    ns_end = bl.measured(log, "ns_end")
    out["ns_settled_v"] = ns_end
    out["idd_ma"] = -1e3 * bl.measured(log, "isup")

    # ---- tuning sweep
    bl.run(c, "sweep", sweep_deck(c, ns_end), minutes=20)
    f = {}
    for band in BANDS:
        for v in VCTLS:
            tag = f"b{band}_v{int(round(v * 10)):02d}"
            p = bl.edges("period", c["dir"] / f"{tag}.dat", "v(d4p)-v(d4n)", "--from", "4n")
            if p["period_max_ps"] - p["period_min_ps"] > 0.05 * p["period_ps"]:
                raise bl.BenchError(f"{tag}: period spread {p['period_min_ps']:.1f}..{p['period_max_ps']:.1f} ps")
            f[band, v] = p["f_ghz"]
            out[f"f_{tag}_ghz"] = p["f_ghz"]
        lo, hi = min(f[band, 0.3], f[band, 0.9]), max(f[band, 0.3], f[band, 0.9])
        out[f"fine_b{band}_pct"] = 100 * (hi - lo) / f[band, 0.6]
        out[f"kvco_b{band}_ghz_per_v"] = (f[band, 0.9] - f[band, 0.3]) / 0.6
    ends = {band: (min(f[band, 0.3], f[band, 0.9]), max(f[band, 0.3], f[band, 0.9])) for band in BANDS}
    out["f_lo_ghz"] = min(lo for lo, _ in ends.values())
    out["f_hi_ghz"] = max(hi for _, hi in ends.values())
    shares = []
    order = sorted(BANDS, key=lambda band: ends[band][0])
    for a, b in zip(order, order[1:]):
        overlap = min(ends[a][1], ends[b][1]) - max(ends[a][0], ends[b][0])
        smaller = min(ends[a][1] - ends[a][0], ends[b][1] - ends[b][0])
        if smaller <= 0:
            raise bl.BenchError(f"bands {a}, {b}: no fine range")
        shares.append(overlap / smaller)
    out["overlap_frac"] = min(shares)

    # ---- loop broken at the coupler
    bl.run(c, "ac", ac_deck(c), minutes=5)
    head, rows = read_table(c["dir"] / "loop.dat")
    try:
        im, ip = head.index("lg_mag"), head.index("lg_deg")
    except ValueError:
        raise bl.BenchError("loop.dat: lg_mag or lg_deg missing") from None
    fr = [r[0] for r in rows]
    k = min(range(len(fr)), key=lambda j: abs(fr[j] - 6.4e9))
    if abs(fr[k] - 6.4e9) > 0.1e9:
        raise bl.BenchError("loop.dat: no point near 6.4 GHz")
    out["ac_gain_6g4"] = rows[k][im]
    out["ac_phase_6g4_deg"] = rows[k][ip]
    cross = []
    for j in range(1, len(rows)):
        p0, p1 = rows[j - 1][ip], rows[j][ip]
        if (p0 < 0 <= p1 or p1 < 0 <= p0) and abs(p1 - p0) < 90:
            cross.append((fr[j], rows[j][im]))
    fund = [x for x in cross if 4.5e9 <= x[0] <= 9e9]
    if not fund:
        raise bl.BenchError("no 0-degree crossing of the broken loop between 4.5 and 9 GHz")
    out["ac_f0_ghz"] = fund[0][0] / 1e9
    out["ac_gain_f0"] = fund[0][1]
    mode2 = [g for fx, g in cross if 9e9 <= fx <= 20e9]
    out["ac_mode2_gain_max"] = max(mode2) if mode2 else 0.0
    for name, value in out.items():
        if not math.isfinite(value):
            raise bl.BenchError(f"{name} is not finite")
    return out


if __name__ == "__main__":
    bl.main(bench)
