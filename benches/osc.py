#!/usr/bin/env python3
# ib_osc and the loads' bias are copies of a current typed from bias_gen's own bench at each
# corner (IB_CORNER), not a bias_gen instance

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

BANDS = range(8)
VCTLS = (0.3, 0.5, 0.7, 0.9)
START_BAND = 3
T_EN = 0.3e-9        # osc_en rises here, as in the closed-loop bench
T_START = 20e-9      # start segment: band 3, vctl 0.6 V, no initial conditions
T_SEG = 2.0e-9       # each band x vctl point of the sweep, which follows in the same run
T_SEG_BAND = 3.8e-9  # the first point after a band change: the bank's switch nodes (10 kohm) and
                     # the amplitude loop settle before its last 1 ns is measured
T_MEAS = 1.0e-9      # frequency over the last 1 ns of each point (about 6 cycles)
T_EDGE = 50e-12      # band bits and vctl steps


def schedule():
    """(band, vctl, start, end) of each sweep point: bands 0..7, vctl rising 0.3 to 0.9 V in each.
    Every point after the first of a band follows the same 0.2 V rise, so the tuning path's lag
    (about 0.5 ns) shifts those readings alike and cancels from slopes and band steps; a snaking
    sweep made adjacent bands lag in opposite directions and hid bit 0."""
    pts, t = [], T_START
    for band in BANDS:
        for j, v in enumerate(VCTLS):
            seg = T_SEG_BAND if j == 0 else T_SEG
            pts.append((band, v, t, t + seg))
            t += seg
    return pts


T_END = schedule()[-1][3]

# ---- LOADS: the next stages, as the cells (Fortiq architecture, Oscillator, loads row) ----
LOADS = """* ---- LOADS: sampler and its dummy and div2_cml on d4; quad_buf on g1 (I) and g3 (Q) ----
* bias for the loads as bias_gen gives it: one reference (bias_gen's output at the corner) into a
* PMOS diode (16u x 1u, as bias_gen's outputs), copied by PMOS outputs that cannot pull a node
* above vdd; the 200 uA sink
* is an NMOS mirror. Ideal current sources straight into the cells left nodes with no bound in
* the operating point, which then failed at -40 C (failure note "dvco: osc bench .ac operating
* point does not converge at fast").
ibr pbr 0 {ib}
xpbr pbr pbr vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
xpdv ib_dv pbr vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
xpqi ib_qi pbr vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
xpqq ib_qq pbr vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
xpl1 slp1 pbr vdd vdd sg13_lv_pmos w=6.4u l=1u ng=2 ad=0.96p as=1.92p pd=4.4u ps=8.8u
xpl2 slp2 pbr vdd vdd sg13_lv_pmos w=6.4u l=1u ng=2 ad=0.96p as=1.92p pd=4.4u ps=8.8u
xpnb nlb pbr vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
xnlb nlb nlb 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=4.6u ps=4.6u
xnlc slc nlb 0 0 sg13_lv_nmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
* 200 MHz reference: a logic source through 100 ohm with 100 ps edges, then two kit inverters
vrs rs0 0 pulse(0 {vdd} 1.1n 100p 100p 2.4n 5n)
rrs rs0 rs 100
xir1 refb rs vdd 0 sg13g2_inv_2
xir2 ref refb vdd 0 sg13g2_inv_2
* the sampler (tracks while refb high, holds on ref's rising edge) and its dummy (clocks exchanged)
xss d4p d4n refb ref sop son vdd 0 ss_sampler
xsd d4p d4n ref refb sdp sdn vdd 0 ss_sampler
* the dummy's outputs are unused (as in the loop): hold capacitors with no DC path at all while it
* holds, which left the .ac operating point unsolvable at -40 C (failure note "dvco: osc bench .ac
* operating point does not converge at fast"). 100 Mohm x 20 fF = 2 us, far longer than the run: no effect on the transient.
rsdp sdp 0 100meg
rsdn sdn 0 100meg
* the sampler's held pair into a copy of ss_pump's input devices (P1, P2 on 20 uA from xpl1, xpl2)
xlp1 0 sop slp1 slp1 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
xlp2 0 son slp2 slp2 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
* div2_cml on d4, 50 uA into ib, its outputs into a copy of cml2cmos's input pair (0.2 mA from xnlc)
xdv d4p d4n ib_dv dvp dvn vdd 0 div2_cml
xlc1 vdd dvp slc 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
xlc2 vdd dvn slc 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
* quad_buf on g1 and g3, 50 uA into ib, trim code 8 (trim3 high), 100 fF a side on the outputs
xqi g1p g1n ib_qi vdd 0 0 0 vdd ip in vdd 0 quad_buf
xqq g3p g3n ib_qq 0 0 0 0 vdd qp qn vdd 0 quad_buf
cli1 ip 0 100f
cli2 in 0 100f
clq1 qp 0 100f
clq2 qn 0 100f
* ---- end of LOADS ----
"""


# bias_gen's constant-gm output at each corner (Fortiq bias and reference datasheet, bias_gen: each
# ib_* into a 2u x 0.5u NMOS diode) and at the crossings (Crossings, bias_gen): the bench's 50 uA
# references take these values, and vref is vdd/2 as bias_gen's divider gives it.
IB_CORNER = {"typ": 49.4e-6, "slow": 58.1e-6, "fast": 45.0e-6,
             "slow_cold": 30.2e-6, "fast_hot_low": 80.8e-6, "ss_bcs": 69.9e-6, "ff_wcs": 33.2e-6}


def ib(c):
    if c["name"] not in IB_CORNER:
        raise bl.BenchError(f"no bias_gen current for corner {c['name']}")
    return IB_CORNER[c["name"]]


# every stacked RF device: the gain pairs and their tails, four sections
RF_DEVICES = [f"xm{p}{k}{s}" for k in range(1, 5) for p in "ab" for s in "pn"] + \
             [f"xmt{p}{k}" for k in range(1, 5) for p in "ab"]


def loads_text(c):
    return LOADS.replace("{vdd}", str(c["vdd"])).replace("{ib}", f"{ib(c):.4g}")


def steps(points):
    """PWL text from (time, value) steps: each value held until the next step, T_EDGE edges."""
    out = [f"0 {points[0][1]:.4g}"]
    for (t, v), (_, v_prev) in zip(points[1:], points[:-1]):
        out.append(f"{t:.6g} {v_prev:.4g} {t + T_EDGE:.6g} {v:.4g}")
    return " ".join(out)


def bits(band):
    return [(band >> b) & 1 for b in range(3)]


def supplies(c):
    """Bench sources: supply, vref and vctl through the filter's impedance, the 50 uA bias, band
    bits as logic levels, osc_en from a logic driver's 1 kohm with 50 ps edges. Band 3 and vctl
    0.6 V until T_START, then the sweep's schedule."""
    vdd = c["vdd"]
    sched = schedule()
    vc = [(0, 0.6)] + [(t0, v) for _, v, t0, _ in sched]
    bit = [[(0, bits(START_BAND)[k] * vdd)] + [(t0, bits(b)[k] * vdd) for b, _, t0, _ in sched]
           for k in range(3)]
    return f"""vsup vdd 0 {vdd}
vc vc0 0 pwl({steps(vc)})
rc vc0 vctl 100
vr vr0 0 {vdd / 2:.4g}
rr vr0 vref 100
vb0 band0 0 pwl({steps(bit[0])})
vb1 band1 0 pwl({steps(bit[1])})
vb2 band2 0 pwl({steps(bit[2])})
ven en0 0 pulse(0 {vdd} {T_EN} 50p 50p 1 2)
ren en0 osc_en 1k
* ib_osc as bias_gen gives it at the corner: a 16u x 1u PMOS output copying the reference
ibo pbo 0 {ib(c):.4g}
xpbo pbo pbo vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
xpo ib_osc pbo vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
"""


def dut():
    return ("vosc vdd vdd_osc 0\n"
            "xd g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd_osc 0 dvco\n")


def includes(c, parents=("circuits/dvco.sp",)):
    with open(c["netlist"]) as f:
        has_cells = ".subckt sg13g2_inv_2" in f.read().lower()
    return bl.includes(c, parents=parents, stdcells=not has_cells)


def run_deck(c):
    """One transient: start-up from osc_en (no initial conditions), then every band x vctl."""
    saves = " ".join(f"@n.xd.xcore.{d}.nsg13_lv_nmos[vdss]" for d in RF_DEVICES)
    t0, t1 = T_START - 2e-9, T_START
    headroom = "\n".join(
        f"let vh_{d} = {nodev(nd)} - {nodev(ns)} - @n.xd.xcore.{d}.nsg13_lv_nmos[vdss]\n"
        f"meas tran hr_{d} min vh_{d} from={t0} to={t1}\n"
        + "\n".join(f"meas tran hs{i}_{d} min vh_{d} from={b1 - T_MEAS:.6g} to={b1:.6g}"
                    for i, (_, _, _, b1) in enumerate(schedule()))
        for d, nd, ns in device_nodes())
    amps = "\n".join(f"meas tran {n}{s}_{m} {m} v({n}{s}) from={t0} to={t1}"
                     for n in ("d4", "g1", "g3") for s in "pn" for m in ("max", "min"))
    return f"""* osc bench: start-up from osc_en at band {START_BAND}, vctl 0.6 V, then eight bands x vctl
* 0.3/0.6/0.9 V in {T_SEG * 1e9:g} ns steps ({T_SEG_BAND * 1e9:g} ns after a band change), corner {c['name']}
{includes(c)}
.option method=trap
{supplies(c)}{dut()}{loads_text(c)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d4p) v(d4n) v(g1p) v(g1n) v(g3p) v(g3n) v(xd.ns) i(vsup) i(vosc) {all_nodes()} {saves}
tran 1p {T_END:.6g} 0 3p
wrdata run.dat v(d4p) v(d4n) v(g1p) v(g1n) v(g3p) v(g3n) v(xd.ns)
{headroom}
meas tran ns_end avg v(xd.ns) from={t0} to={t1}
meas tran isup avg i(vsup) from={t0} to={t1}
meas tran iosc avg i(vosc) from={t0} to={t1}
{amps}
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


def ac_deck(c):
    ports_l = ("g0p g0n ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n "
               "d0p d0n da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n")
    ports_c = ("ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n "
               "da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n")
    vdd = c["vdd"]
    loads = (".subckt osc_loads g1p g1n g3p g3n d4p d4n vdd\n"
             + loads_text(c) + ".ends osc_loads\n")
    b = bits(START_BAND)
    return f"""* osc bench: the loop broken at the coupler, Middlebrook double injection, corner {c['name']}
{includes(c)}
* dvco broken at the couplers' gate-side plates (cg0) -> g0; band {START_BAND}, vctl 0.6 V
.subckt dvco_brk g0p g0n cg0p cg0n g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd vss
xlines {ports_l} cg0p cg0n vdd vss dvco_lines
xcore {ports_c} vctl vref band0 band1 band2 ns osc_en ib_osc vdd vss dvco_core
xamp d4p d4n ns ib_osc vdd vss dvco_amp
.ends dvco_brk
vsup vdd 0 {vdd}
vc vctl 0 0.6
vr vref 0 {vdd / 2:.4g}
vb0 band0 0 {b[0] * vdd}
vb1 band1 0 {b[1] * vdd}
vb2 band2 0 {b[2] * vdd}
ven osc_en 0 {vdd}
* ib_osc for each copy as bias_gen gives it at the corner: 16u x 1u PMOS outputs copying the reference
ibo pbo 0 {ib(c):.4g}
xpbo pbo pbo vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
xpo ib_osc pbo vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
xpo2 ib2 pbo vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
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


def mos_count():
    """Transistors in the oscillator's three cells (the loads are other blocks)."""
    n = 0
    for cell in ("dvco_core", "dvco_lines", "dvco_amp"):
        for ln in (bl.ROOT / "circuits" / f"{cell}.sp").read_text().splitlines():
            if not ln.startswith("*") and (" sg13_lv_nmos " in ln or " sg13_lv_pmos " in ln):
                n += 1
    return n


def settle_time(rows, ins, t_end, tol):
    """Last time before t_end at which the amplitude loop's node ns was tol away from its value
    at t_end (mean of the last ns), measured from osc_en."""
    tail = [r[ins] for r in rows if t_end - 1e-9 <= r[0] <= t_end]
    final = sum(tail) / len(tail)
    last = T_EN
    for r in rows:
        if r[0] > t_end:
            break
        if abs(r[ins] - final) > tol:
            last = r[0]
    return last - T_EN


def bench():
    c = bl.corner()
    out = {}

    # ---- one transient: start-up, then the tuning sweep from the settled state
    log = bl.run(c, "run", run_deck(c), minutes=15)
    data = c["dir"] / "run.dat"
    w0, w1 = T_START - 5e-9, T_START
    per = bl.edges("period", data, "v(d4p)-v(d4n)", "--from", f"{w0:.6g}", "--to", f"{w1:.6g}")
    if per["period_max_ps"] - per["period_min_ps"] > 0.05 * per["period_ps"]:
        raise bl.BenchError(f"start run not settled to one mode: period {per['period_min_ps']:.1f}"
                            f"..{per['period_max_ps']:.1f} ps")
    out["f_start_ghz"] = per["f_ghz"]
    # frequency in 5 ns windows after start: how far the amplitude loop still pulls it
    for a in range(10, int(round(T_START * 1e9)), 5):
        p = bl.edges("period", data, "v(d4p)-v(d4n)", "--from", f"{a}n", "--to", f"{a + 5}n")
        out[f"f_{a}_{a + 5}ns_ghz"] = p["f_ghz"]
    te = int(round(T_START * 1e9))
    out["drift_5ns_mhz"] = 1e3 * (out[f"f_{te - 5}_{te}ns_ghz"] - out[f"f_{te - 10}_{te - 5}ns_ghz"])
    head, rows = read_table(data)
    try:
        ins = head.index("v(xd.ns)")
    except ValueError:
        raise bl.BenchError("run.dat: v(xd.ns) missing") from None
    out["amp_settle_5mv_ns"] = 1e9 * settle_time(rows, ins, T_START, 5e-3)
    out["amp_settle_1mv_ns"] = 1e9 * settle_time(rows, ins, T_START, 1e-3)
    for node in ("d4", "g1", "g3"):
        amp = min(bl.measured(log, f"{node}{s}_max") - bl.measured(log, f"{node}{s}_min") for s in "pn") / 2
        out[f"amp_{node}_mv"] = 1e3 * amp
    iq = bl.edges("iq", data, "v(g1p)-v(g1n)", "v(g3p)-v(g3n)", "--from", f"{w0:.6g}", "--to", f"{w1:.6g}")
    out["phase_g1_g3_deg"] = iq["iq_rise_deg"]
    heads = {d: bl.measured(log, f"hr_{d}") for d in RF_DEVICES}
    out["headroom_pair_min_mv"] = 1e3 * min(v for d, v in heads.items() if not d.startswith("xmt"))
    out["headroom_tail_min_mv"] = 1e3 * min(v for d, v in heads.items() if d.startswith("xmt"))
    out["headroom_min_mv"] = 1e3 * min(heads.values())
    # over each sweep point's measured window: every band at vctl 0.3..0.9 V (a measure named as its
    # vector overwrites it, so the difference is vh_ and the results hr_ and hs_)
    sweep = [(1e3 * bl.measured(log, f"hs{i}_{d}"), band, v, d)
             for i, (band, v, _, _) in enumerate(schedule()) for d in RF_DEVICES]
    worst = min(sweep)
    out["headroom_sweep_min_mv"] = worst[0]
    out["headroom_sweep_min_band"], out["headroom_sweep_min_vctl_v"] = worst[1], worst[2]
    out["ns_settled_v"] = bl.measured(log, "ns_end")
    out["idd_ma"] = -1e3 * bl.measured(log, "isup")
    out["idd_dvco_ma"] = 1e3 * bl.measured(log, "iosc")  # the oscillator's own supply, ib_osc not included

    f = {}
    for band, v, t0, t1 in schedule():
        tag = f"b{band}_v{int(round(v * 10)):02d}"
        p = bl.edges("period", data, "v(d4p)-v(d4n)", "--from", f"{t1 - T_MEAS:.6g}", "--to", f"{t1:.6g}")
        if p["period_max_ps"] - p["period_min_ps"] > 0.05 * p["period_ps"]:
            raise bl.BenchError(f"{tag}: period spread {p['period_min_ps']:.1f}..{p['period_max_ps']:.1f} ps")
        f[band, v] = p["f_ghz"]
        out[f"f_{tag}_ghz"] = p["f_ghz"]
    mid = {band: (f[band, 0.5] + f[band, 0.7]) / 2 for band in BANDS}  # 0.6 V, between its neighbours
    for band in BANDS:
        lo, hi = min(f[band, 0.3], f[band, 0.9]), max(f[band, 0.3], f[band, 0.9])
        out[f"fine_b{band}_pct"] = 100 * (hi - lo) / mid[band]
        seg = [(f[band, b] - f[band, a]) / (b - a) for a, b in zip(VCTLS, VCTLS[1:])]
        for (a, b), k in zip(zip(VCTLS, VCTLS[1:]), seg):
            out[f"kvco_b{band}_v{int(round(a * 10)):02d}{int(round(b * 10)):02d}_ghz_per_v"] = k
        out[f"kvco_b{band}_ghz_per_v"] = seg[1]  # local, 0.5..0.7 V
        out[f"kvco_flat_b{band}"] = min(seg) / max(seg)
    out["fine_min_pct"] = min(out[f"fine_b{band}_pct"] for band in BANDS)
    out["kvco_min_ghz_per_v"] = min(out[f"kvco_b{band}_ghz_per_v"] for band in BANDS)
    out["kvco_max_ghz_per_v"] = max(out[f"kvco_b{band}_ghz_per_v"] for band in BANDS)
    out["kvco_flat_min"] = min(out[f"kvco_flat_b{band}"] for band in BANDS)
    ends = {band: (min(f[band, 0.3], f[band, 0.9]), max(f[band, 0.3], f[band, 0.9])) for band in BANDS}
    out["f_lo_ghz"] = min(lo for lo, _ in ends.values())
    out["f_hi_ghz"] = max(hi for _, hi in ends.values())
    shares, steps_pct = [], []
    order = sorted(BANDS, key=lambda band: ends[band][0])
    for a, b in zip(order, order[1:]):
        overlap = min(ends[a][1], ends[b][1]) - max(ends[a][0], ends[b][0])
        smaller = min(ends[a][1] - ends[a][0], ends[b][1] - ends[b][0])
        if smaller <= 0:
            raise bl.BenchError(f"bands {a}, {b}: no fine range")
        shares.append(overlap / smaller)
        steps_pct.append(100 * abs(mid[b] - mid[a]) / mid[a])
        out[f"step_b{a}_b{b}_pct"] = steps_pct[-1]
    out["overlap_frac"] = min(shares)
    out["band_step_max_pct"] = max(steps_pct)
    out["band_step_min_pct"] = min(steps_pct)
    # each bit's move at 0.6 V, averaged over the four band pairs it separates
    move = [sum(mid[band] - mid[band | 1 << k] for band in BANDS if not band >> k & 1) / 4 for k in range(3)]
    out["bit1_over_bit0"] = move[1] / move[0]
    out["bit2_over_bit1"] = move[2] / move[1]
    # vctl for 6.4 GHz in the band whose fine range holds it nearest the middle (linear between
    # points); the local Kvco there is that segment's slope
    best = None
    for band in BANDS:
        pts = [(v, f[band, v]) for v in VCTLS]
        for (va, fa), (vb, fb) in zip(pts, pts[1:]):
            if min(fa, fb) <= 6.4 <= max(fa, fb) and fa != fb:
                vx = va + (6.4 - fa) * (vb - va) / (fb - fa)
                if best is None or abs(vx - 0.6) < abs(best[1] - 0.6):
                    best = (band, vx, (fb - fa) / (vb - va))
    if best is None:
        # not an error of the bench: cover_low or cover_high carries it as a failing figure
        print("osc: no band reaches 6.4 GHz between vctl 0.3 and 0.9 V", file=sys.stderr)
    else:
        out["band_6g4"], out["vctl_6g4_v"], out["kvco_6g4_ghz_per_v"] = best

    # ---- loop broken at the coupler
    bl.run(c, "ac", ac_deck(c), minutes=10)
    head, rows = read_table(c["dir"] / "loop.dat")
    try:
        im, ip = head.index("lg_mag"), head.index("lg_deg")
    except ValueError:
        raise bl.BenchError("loop.dat: lg_mag or lg_deg missing") from None
    fr = [r[0] for r in rows]
    k = min(range(len(fr)), key=lambda j: abs(fr[j] - 6.4e9))
    if abs(fr[k] - 6.4e9) > 0.1e9:
        raise bl.BenchError("loop.dat: no point near 6.4 GHz")
    out["gain_6g4"] = rows[k][im]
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
    out["gain_mode2"] = max(mode2) if mode2 else 0.0  # largest broken-loop gain at a 0-degree crossing, 9..20 GHz
    out["mos_count"] = mos_count()
    for name, value in out.items():
        if not math.isfinite(value):
            raise bl.BenchError(f"{name} is not finite")
    return out


if __name__ == "__main__":
    bl.main(bench)
