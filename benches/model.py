#!/usr/bin/env python3
"""model: each block's fit at the corner, written as the loop model's parameter file, then
build/bin/fortiq_model on it (Fortiq architecture, Loop model). Jitter: docs/noise.md."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

MODEL = bl.ROOT / "build" / "bin" / "fortiq_model"
F_REF = 200e6
T_REF = 1 / F_REF
N_DIV = 32
F_LOCK = N_DIV * F_REF
VCTLS = (0.3, 0.6, 0.9)
BANDS = range(8)
T_EN = 0.3e-9
T_EDGE = 50e-12
CLK0 = 1.1e-9        # the sampler clock's first rise (100 ps edges); it rises every T_REF
LOW, HIGH = (0, 1, 3, 2), (4, 5, 7, 6)
# the table half a column at a time from band 4 at 0.6 V (the kicks' point): vctl steps three
# times, bank bit 2 changes twice. Without kicks it runs the other way, so that the 0.6 V points,
# which set the lock point, come after the start-up's amplitude tail (25 MHz at 13 ns at fast)
ORDER = [(b, 0.6) for b in HIGH] + [(b, 0.3) for b in HIGH[::-1]] + [(b, 0.3) for b in LOW] \
    + [(b, 0.6) for b in LOW[::-1]] + [(b, 0.9) for b in LOW] + [(b, 0.9) for b in HIGH[::-1]]
# the first table point without kicks: at slow f is within 1.4 MHz of its 13 ns value by 11 ns; at
# fast the amplitude loop's overshoot still moves it 5 MHz a ns at 13 ns
T_START = {"slow": 11e-9, "fast": 13e-9, "typ": 13e-9}
SETTLE = (0.6e-9, 0.8e-9, 2.0e-9)   # after a change of bank bit 0, 1, 2 (20 kohm on 20, 40, 80 fF)
SETTLE_V = 2.5e-9    # after a 0.3 V vctl step: the tail mirror's gate and the amplitude loop
W = 0.35e-9          # a whole period or two, both edges
CLEAR = 0.05e-9      # a lock window ends this long before a clock edge
DV_KVCO = 0.05
T_LOCK = 7.65e-9     # the table's last point (band 4, 0.9 or 0.6 V) to vx + 50 mV: f within 0.3 MHz of settled
# 2.5 ns less when the step to vx + 50 mV keeps bank bit 2 and moves vctl under 0.1 V: f then lies
# within 0.05 MHz (fast, bit 0 and 42 mV) and 0.26 MHz (typ, 50 mV) of its value 2.5 ns later
T_LOCK_SHORT = 5.15e-9
T_KV = 7.5e-9        # vx + 50 mV to vx - 50 mV: at 5 ns f still sits 1 MHz under its settled value
KICK_AT = {"typ": (4, 0.6)}     # the lock point of this bench's runs, where the kicks fall during the start
KICK_TOL = 0.02      # a lock point further than this from KICK_AT, or in another band, gets its own kick run
# the kick run (kick_at): its first group's fall, after the start's overshoot (5 ns means at
# slow, clocked: 24.3 MHz high at 10 ns, 6.6 at 25 ns, 5.6..5.8 from 30 ns), and its groups
KICK_T0 = 28.65e-9
KICK_GROUPS = 5
KV_TOL = 0.03        # a second pair of plateaus when the clocked 6.4 GHz point lies further from the first's centre
KICK_Q = 8e-15       # 8 % of a node's charge swing: 0.1..0.4 ps a kick
KICK_W = 10e-12
T_KICK0 = 6.35e-9
T_KICK = 0.8e-9      # a node's disturbance is over 0.5 ns after its kick (0.6 ns for g4n)
KNOT = 2e-9          # the phase drift between kicks, a cubic spline
DET_DF = 45 / 360 / T_REF
DET_CYCLES = 8
DET_T0 = 8e-9         # first hold: bias_gen and ref_buf's coupling settle
PFD_STEP = 100e-12
PFD_LEADS = 7        # leads of -0.3..0.3 ns
PFD_PERIOD = 2e-9    # the PFD resets within 1 ns: a 500 MHz cycle reads the 200 MHz dead zone
BOLTZ = 1.380649e-23
NOISE_DEC = 5        # the noise spectra's grid: 10 kHz to 100 MHz, 5 points a decade
NOISE_F = 10.0 ** (4 + np.arange(4 * NOISE_DEC + 1) / NOISE_DEC)

# kicked nodes of the dvco instance, by class. The tail mirror's gate (nda) is not kicked: a charge there moves the frequency for several ns,
# longer than a slot, so its phase shift can't be read between kicks (docs/failures.md).
KICKS = ([("pair", f"xd.d{k}n") for k in (1, 3)] + [("pair", f"xd.da{k}n") for k in (2, 4)]) * 2 \
    + [("pair", "xd.d2n")] * 2 \
    + [("tail", f"xd.xcore.s{p}{k}") for p, k in (("a", 1), ("b", 2), ("a", 3), ("b", 4), ("b", 1), ("a", 2))] \
    + [("dterm", "xd.d0n")] * 2 + [("gterm", "xd.g4n")] * 2
# device: (cell, instance, drain, gate, source nodes in the dvco instance, count of its kind)
DEVICES = {
    "pair": ("dvco_core", "xma1p", "xd.d1n", "xd.ga1p", "xd.xcore.sa1", 16),
    "tail": ("dvco_core", "xmta1", "xd.xcore.sa1", "xd.xcore.nda", "0", 8),
}


def include(c, parents=("circuits/dvco.sp",)):
    with open(c["netlist"]) as f:
        has_cells = ".subckt sg13g2_inv_1" in f.read().lower()
    return bl.includes(c, parents=parents, stdcells=not has_cells)


def pwl_steps(points):
    out = [f"0 {points[0][1]:.5g}"]
    for (t, v), (_, v0) in zip(points[1:], points[:-1]):
        out.append(f"{t:.6g} {v0:.5g} {t + T_EDGE:.6g} {v:.5g}")
    return " ".join(out)


def bits(band):
    return [(band >> b) & 1 for b in range(3)]


def read(path):
    lines = Path(path).read_text().split("\n", 1)
    names = [n.lower() for n in lines[0].split()]
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise bl.BenchError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, v, rising=True):
    s = np.signbit(v)
    i = np.nonzero(s[:-1] & ~s[1:])[0] if rising else np.nonzero(~s[:-1] & s[1:])[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def freq(t, v, a, b):
    """d4's frequency over a..b from its crossings, over the most whole periods they span."""
    w = v[(t >= a) & (t <= b)]
    if len(w) < 2 or w.max() - w.min() < 0.2:
        raise bl.BenchError(f"no oscillation between {a * 1e9:.2f} and {b * 1e9:.2f} ns "
                            f"({1e3 * (w.max() - w.min()) if len(w) else 0:.0f} mV pk-pk on d4)")
    # the amplitude loop must have settled: a ringing amplitude pulls f (failure note, fast corner)
    w0 = v[(t >= 2 * a - b) & (t < a)]
    swing = [x.max() - x.min() for x in (w0, w)]
    if abs(swing[1] - swing[0]) > 0.2 * swing[1]:
        raise bl.BenchError(f"amplitude still moving near {b * 1e9:.2f} ns: d4 {1e3 * swing[0]:.0f} then "
                            f"{1e3 * swing[1]:.0f} mV pk-pk over {1e9 * (b - a):.1f} ns")
    x = np.sort(np.concatenate([crossings(t, v), crossings(t, v, rising=False)]))
    x = x[(x >= a) & (x <= b)]
    m = (len(x) - 1) // 2 * 2
    if m < 2:
        raise bl.BenchError(f"no whole period between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
    p = x[2:m + 1] - x[:m - 1]
    if p.max() - p.min() > 0.05 * p.mean():
        raise bl.BenchError(f"period spread {p.min() * 1e12:.1f}..{p.max() * 1e12:.1f} ps near {b * 1e9:.2f} ns")
    return m / 2 / (x[m] - x[0])


def iq_deg(t, i, q, a, b):
    """Rising I to the next rising Q less 90 degrees, mean over I's rising crossings in a..b."""
    xi, xq = crossings(t, i), crossings(t, q)
    per = np.mean(np.diff(xi[(xi >= a - 0.5e-9) & (xi <= b + 0.5e-9)]))
    xi = xi[(xi >= a) & (xi <= b) & (xi < xq.max())]
    return float(np.mean([(xq[xq > x][0] - x) / per * 360 for x in xi])) - 90


# bias_gen and the oscillator's loads (Fortiq architecture, Oscillator, loads row): the sampler and
# its dummy, clocked by a 200 MHz logic source (held low through the start and the table); div2_cml into 5 fF a side (cml2cmos's input pair);
# quad_buf I and Q at trim code 8 into 100 fF and the comparator's 10 fF. ref_buf and cml2cmos
# sit in the det and div decks: their rail-to-rail edges here cost more than their loads tell.
SURROUND = """xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
xosc g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd 0 dvco
xsm d4p d4n refb ref hp hn vdd 0 ss_sampler
xsd d4p d4n ref refb dp dn vdd 0 ss_sampler
xdv d4p d4n ib_div c2p c2n vdd 0 div2_cml
cc2p c2p 0 5f
cc2n c2n 0 5f
xqi g1p g1n ib_qi vdd 0 0 0 vdd ip in vdd 0 quad_buf
xqq g3p g3n ib_qq 0 0 0 0 vdd qp qn vdd 0 quad_buf
cip ip 0 110f
cin in 0 110f
cqp qp 0 110f
cqn qn 0 110f
* 20 fC into d1n at 0.5 ns: a balanced deck has no noise to start from
ist 0 xosc.d1n pwl(0 0 0.5n 0 0.51n 2m 0.52n 0)
"""


def kick_times():
    """Kick n every T_KICK from T_KICK0 plus a golden-ratio share of 6.4 GHz's period, so the kicks
    fall across the oscillator's cycle."""
    return [T_KICK0 + n * T_KICK + (n * 0.618034 % 1) / F_LOCK for n in range(len(KICKS))]


def plan(corner, start=None, table=True, order=None, t_start=None):
    """Times of one oscillator run. The sampler's clock stops low at its fall at 3.65 ns and
    starts again after the table: the table is the oscillator with the samplers held (their
    edges' kick on it is a term of its own, design review E24). With kicks (start given), they
    fall during the start-up and the table follows; otherwise the table's first point waits
    T_START. Returns the start, the kicks, the clock's edges (midpoints), the table's windows,
    and the lock segment's windows: vx + 50 mV and vx - 50 mV, twice if the second pair runs."""
    kicks = kick_times() if start else []
    t_run = kicks[-1] + T_KICK if kicks else 0.0
    order = order or (ORDER if kicks else ORDER[::-1])
    state, t, pts = (start or order[0]), t_run, []
    for band, v in (order if table else []):
        if not pts and (band, v) == state:
            settle = 0 if kicks else (t_start or T_START[corner])
        else:
            settle = max(SETTLE_V if v != state[1] else 0,
                         SETTLE[(band ^ state[0]).bit_length() - 1] if band != state[0] else 0)
        pts.append((band, v, t + settle, t + settle + W))
        t, state = t + settle + W, (band, v)
    # the lock segment's windows end just before edges of the restarted clock, late in a half
    # period, where the edges' pull on f (1.4 MHz over a half period) is alike within 0.2 MHz. A
    # second pair follows when the first puts 6.4 GHz over KV_TOL from its centre.
    lock = [(t + T_LOCK + k * T_KV, t + T_LOCK + W + k * T_KV) for k in range(4)] if table else []
    rises = [CLK0 + T_EDGE] + [lock[0][1] + CLEAR + (k - 1) * T_REF for k in range(8) if table]
    edges = sorted(rises + [r + T_REF / 2 for r in rises])
    return {"start": start or order[0], "kicks": kicks, "t_run": t_run, "edges": edges, "table": pts,
            "t_tab": t, "lock": lock, "t_mid": lock[1][1] if table else t_run,
            "t_end": lock[3][1] if table else t_run}


def clock(c, p):
    """The sampler's clock as PWL: low until CLK0, then 100 ps edges at the plan's edges."""
    pts, level = [(0, 0)], 0
    for e in p["edges"]:
        if e > p["t_end"]:
            break
        pts += [(e - T_EDGE, level), (e + T_EDGE, 1 - level)]
        level = 1 - level
    on = " ".join(f"{t:.6e} {v * c['vdd']:g}" for t, v in pts)
    off = " ".join(f"{t:.6e} {(1 - v) * c['vdd']:g}" for t, v in pts)
    return f"vrf rfs 0 pwl({on})\nrrf rfs ref 100\nvrb rbs 0 pwl({off})\nrrb rbs refb 100\n"


def osc_deck(c, p, pick=True, hold=None, extra=()):
    """One oscillator run: the kicks (if any) during the start-up, the table, then a stop at the
    table's end where `model.py --pick` reads the table and sets the lock point (vcl, vbl0..2) for
    the lock segment: vx + 50 mV, then vx - 50 mV. With hold = (band, vx) there is no pick: vcl
    and vbl0..2 hold that point from the start."""
    vdd = c["vdd"]
    v0 = hold[1] if hold else 0.0
    vc, bp, t0 = [(0, p["start"][1] - v0)], [(0, None if hold else p["start"][0])], p["t_run"]
    for band, v, _, b in p["table"]:
        if t0 > 0:
            vc.append((t0, v - v0))
            bp.append((t0, None if hold else band))
        t0 = b
    if p["table"]:
        # from here vctl is vcl plus these offsets, and the bits are vbl0..2; with pick the plateaus
        # are vcl's alters at the stops
        steps = [p["t_tab"]] + ([] if pick else [b for _, b in p["lock"][:3]])
        vc += [(t, dv) for t, dv in zip(steps, (DV_KVCO, -DV_KVCO) * 2)]
        bp.append((p["t_tab"], None))
    bit = [[(t, 0 if band is None else bits(band)[k] * vdd) for t, band in bp] for k in range(3)]
    kicks = "".join(f"ik{n} 0 {node.replace('xd.', 'xosc.', 1)} pwl(0 0 {tk:.6e} 0 {tk + KICK_W / 2:.6e} "
                    f"{2 * KICK_Q / KICK_W:.4g} {tk + KICK_W:.6e} 0)\n"
                    for n, ((_, node), tk) in enumerate(zip(KICKS, p["kicks"])))
    tap = [f"v(xosc.{n})" for n in ("d1n", "ga1p", "ga1n", "xcore.sa1", "xcore.nda", "xcore.ndb", "xcore.nt", "ns")]
    run = f"tran 1p {p['t_end']:.6e} 0 3p"
    if pick:
        script = bl.ROOT / "benches" / "model.py"
        run = f"""stop when time > {p['t_tab']:.6e}
{run}
delete all
let d4 = v(d4p) - v(d4n)
wrdata table.dat d4
shell python3 {script} --pick {c['name']} 1
source pick.ngs
delete all
let d4 = v(d4p) - v(d4n)
wrdata lock.dat d4
shell python3 {script} --pick {c['name']} 2
source pick.ngs"""
    what = (f"kicks at band {p['start'][0]}, vctl {p['start'][1]:.4f} V, " if p["kicks"] else "") \
        + ("the table, then the lock point, " if p["table"] else "")
    return f"""* model bench, oscillator: {what}{c['name']} corner
{include(c)}
.option method=trap rshunt=1e8
vsup vdd 0 {vdd}
vc vc0 vcl pwl({pwl_steps(vc)})
vcl vcl 0 dc {v0:.6f}
rc vc0 vctl 100
{chr(10).join(f"vb{k} band{k} vbl{k} pwl({pwl_steps(bit[k])}){chr(10)}vbl{k} vbl{k} 0 dc {bits(hold[0])[k] * vdd if hold else 0:g}" for k in range(3))}
vos osc_en 0 pwl(0 0 {T_EN - 0.1e-9:.4g} 0 {T_EN:.4g} {vdd})
{clock(c, p)}{SURROUND}{kicks}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d4p) v(d4n) v(ip) v(in) v(qp) v(qn) v(vref) v(g1p) {' '.join(tap + list(extra))}
{run}
let d4 = v(d4p) - v(d4n)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let gd = v(xosc.ga1p) - v(xosc.ga1n)
wrdata osc.dat d4 vi vq v(d4p) v(g1p) gd {' '.join(tap + list(extra))}
{'meas tran vref_v avg v(vref) from=%.6e to=%.6e' % (p['t_tab'] - 2e-9, p['t_tab']) if p['table'] else ''}
.endc
.end
"""


def lock_point(p, w):
    """The table's frequencies and the band that holds 6.4 GHz nearest mid-range, with its vctl."""
    t = w["time"]
    f = {}
    for band, v, a, b in p["table"]:
        try:
            f[band, v] = freq(t, w["d4"], a, b)
        except bl.BenchError as e:
            raise bl.BenchError(f"table, band {band}, vctl {v}: {e}") from None
    best = None
    for band in BANDS:
        for (va, vb) in zip(VCTLS, VCTLS[1:]):
            fa, fb = f[band, va], f[band, vb]
            if min(fa, fb) <= F_LOCK <= max(fa, fb) and fa != fb:
                vx = va + (F_LOCK - fa) * (vb - va) / (fb - fa)
                if best is None or abs(vx - 0.6) < abs(best[1] - 0.6):
                    best = (band, vx)
    if best is None:
        raise bl.BenchError("table: no band reaches 6.4 GHz between vctl 0.3 and 0.9 V")
    return f, best


def refine(p, w, vx):
    """Kvco and the clocked 6.4 GHz point from a pair of lock plateaus (vx + 50 mV, vx - 50 mV)."""
    f_hi, f_lo = (freq(w["time"], w["d4"], a, b) for a, b in p)
    k = (f_hi - f_lo) / (2 * DV_KVCO)
    return k, vx - DV_KVCO + (F_LOCK - f_lo) / k


def kvco_at(c, band, v):
    """Kvco at band and v alone (the loop bench's block run): the oscillator run's start and its
    first pair of lock plateaus, vx + 50 mV and vx - 50 mV, with the samplers clocked."""
    p = plan(c["name"], order=[(band, v)], t_start=13e-9)
    p["t_end"] = p["t_mid"]
    bl.run(c, "kvco", osc_deck(c, p, pick=False, hold=(band, v)), minutes=10)
    return refine(p["lock"][:2], read(c["dir"] / "osc.dat"), v)[0]


def kick_plan(t_f0):
    """The kick run's clock: 200 MHz from CLK0 as in the closed loop. From the fall at t_f0,
    KICK_GROUPS groups of three edges, each P/4 later on the oscillator than the one before; a
    group's window, from a quarter period after its first edge to a quarter period after its
    third, holds one rise and one fall at its phase and the tail of an edge at the same phase."""
    per = 1 / F_LOCK
    rises = [CLK0 + T_EDGE + k * T_REF for k in range(int((t_f0 - CLK0) / T_REF) + 1)]
    edges = sorted(r for r in rises + [r + T_REF / 2 for r in rises] if r < t_f0 - T_REF / 4)
    groups = [[t_f0 + (3 * g + j) * T_REF / 2 + g * per / 4 for j in range(3)] for g in range(KICK_GROUPS)]
    windows = [(e[0] + T_REF / 4, e[2] + T_REF / 4) for e in groups]
    t_end = windows[-1][1] + 0.3e-9
    return {"kicks": [], "t_run": 0.0, "edges": edges + [e for g in groups for e in g], "table": [], "t_tab": 0.0,
            "lock": [], "t_mid": t_end, "t_end": t_end, "windows": windows}


def kick_at(c, band, v, falling):
    """The samplers' edge kick on the oscillator as frequency against hold phase (design review
    E24), and the frequency at (band, v) with the samplers clocked, its mean over hold phases: one
    run of the oscillator deck held at that point, its samplers clocked at 200 MHz throughout (as
    in lock), from KICK_T0 at KICK_GROUPS hold phases a quarter period apart, the last the first's
    again. A window's frequency is its phase gain over T_REF; its hold phase x is the stable
    crossing (d4 falling when falling) less ref's rise at vdd/2, as the loop bench counts it. Fit:
    f = f_c + d (t - t_mid) + fc cos(2 pi x/P) + fs sin(2 pi x/P), d the oscillator's own drift."""
    p = kick_plan(KICK_T0)
    p["start"] = (band, v)
    bl.run(c, "kick", osc_deck(c, p, pick=False, hold=(band, v), extra=("v(ref)",)), minutes=10)
    return kick_fit(read(c["dir"] / "osc.dat"), p["windows"], c["vdd"], falling)


def kick_fit(w, windows, vdd, falling):
    """kick_at's fit on a record w (time, d4, v(ref)) over the windows."""
    per = 1 / F_LOCK
    t, d4 = w["time"], (-w["d4"] if falling else w["d4"])
    xs = crossings(t, d4)
    wins = np.array(windows)
    if wins[0][0] < xs[0] or wins[-1][1] > xs[-1]:
        raise bl.BenchError("kick run: the oscillator's crossings do not span the windows")
    k = np.searchsorted(xs, wins.ravel()) - 1
    ph = k + (wins.ravel() - xs[k]) / (xs[k + 1] - xs[k])
    f = (ph[1::2] - ph[0::2]) / (wins[:, 1] - wins[:, 0])
    r = crossings(t, w["v(ref)"] - vdd / 2)
    x = []
    for a, b in wins:
        rr = r[(r > a) & (r < b)]
        if len(rr) != 1:
            raise bl.BenchError(f"kick run: {len(rr)} rises of ref in the window {a * 1e9:.2f}..{b * 1e9:.2f} ns")
        s = xs[np.argmin(np.abs(xs - rr[0]))] - rr[0]
        x.append(s - per * np.floor(s / per + 0.5))
    x, tm = np.array(x), wins.mean(axis=1)
    t_mid = tm.mean()
    a = np.column_stack([np.ones_like(x), tm - t_mid, np.cos(2 * np.pi * x / per), np.sin(2 * np.pi * x / per)])
    coef, *_ = np.linalg.lstsq(a, f, rcond=None)
    return {"f_c": coef[0], "drift": coef[1], "fc": coef[2], "fs": coef[3], "x": x, "f": f, "t": tm,
            "rms": float(np.sqrt(np.mean((a @ coef - f) ** 2)))}


def kick_hz(k, x):
    """The fitted kick's part that moves with the hold phase x, s: Hz."""
    w = 2 * np.pi * x * F_LOCK
    return k["fc"] * np.cos(w) + k["fs"] * np.sin(w)


def kick_slope(k, x):
    """d f_kick / d x at x, Hz a second."""
    w = 2 * np.pi * F_LOCK
    return w * (-k["fc"] * np.sin(w * x) + k["fs"] * np.cos(w * x))


def lock_windows(p, band, vx):
    """The plateaus' windows for the lock point: T_LOCK_SHORT after the table when the step to
    vx + 50 mV keeps bank bit 2 and moves vctl under 0.1 V. The clock stays as planned: the
    windows move by a half period."""
    last, v_last = p["table"][-1][:2]
    short = bits(last)[2] == bits(band)[2] and abs(vx + DV_KVCO - v_last) < 0.1
    shift = T_LOCK - T_LOCK_SHORT if short else 0.0
    return [(a - shift, b - shift) for a, b in p["lock"]]


def plateaus(vx, a, b):
    """ngspice commands: vctl at vx + 50 mV until a, then vx - 50 mV until b."""
    return (f"alter vcl dc={vx:.6f}\nstop when time > {a:.6e}\nresume\ndelete all\n"
            f"alter vcl dc={vx - 2 * DV_KVCO:.6f}\nstop when time > {b:.6e}\nresume\n")


def pick(corner, stage):
    """At a stop, in the run's folder, as ngspice commands (pick.ngs): at the table's end the lock
    point and its pair of plateaus; after them a second pair at the clocked 6.4 GHz point when it
    lies over KV_TOL away. With no lock point, or no second pair needed, the run ends there."""
    p = plan(corner, KICK_AT.get(corner))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if stage == "1":
        try:
            _, (band, vx) = lock_point(p, read("table.dat"))
        except bl.BenchError as e:
            Path("pick.ngs").write_text(f"*ng_script\necho no lock point: {e}\n")
            return
        lock = lock_windows(p, band, vx)
        alters = "".join(f"alter vbl{k} dc={bits(band)[k] * vdd}\n" for k in range(3))
        Path("pick.ngs").write_text(f"*ng_script\necho lock point: band {band}, vctl {vx:.5f} V\n{alters}"
                                    + plateaus(vx, lock[0][1], lock[1][1]))
        Path("pick.txt").write_text(f"{band} {vx}\n")
        return
    if not Path("pick.txt").exists():
        return
    band, vx = Path("pick.txt").read_text().split()
    lock = lock_windows(p, int(band), float(vx))
    try:
        _, vx6 = refine(lock[:2], read("lock.dat"), float(vx))
    except bl.BenchError as e:
        Path("pick.ngs").write_text(f"*ng_script\necho no Kvco: {e}\n")
        return
    if abs(vx6 - float(vx)) > KV_TOL:
        Path("pick.ngs").write_text(f"*ng_script\necho second pair at vctl {vx6:.5f} V\n"
                                    + plateaus(vx6, lock[2][1], lock[3][1]))
    else:
        Path("pick.ngs").write_text("*ng_script\necho one pair\n")


def osc(c, out, noise):
    """The tuning table, the lock point and its Kvco from one run; with noise, the kicks."""
    p = plan(c["name"], KICK_AT.get(c["name"]) if noise else None)
    (c["dir"] / "pick.txt").unlink(missing_ok=True)
    log = bl.run(c, "osc", osc_deck(c, p), minutes=15)
    w = read(c["dir"] / "osc.dat")
    t = w["time"]
    f, (band, vx) = lock_point(p, {"time": t[t <= p["t_tab"]], "d4": w["d4"][t <= p["t_tab"]]})
    lock = lock_windows(p, band, vx)
    if t[-1] < lock[1][1] - 1e-12:
        raise bl.BenchError(f"osc: the run stopped at {t[-1] * 1e9:.2f} ns; see {c['dir'] / 'osc.log'}")
    out["v_pre"] = bl.measured(log, "vref_v")
    out["vctl_lock_table"] = vx
    out["t_lock_ns"] = 1e9 * (lock[0][0] - p["t_tab"])
    k, vx6 = refine(lock[:2], w, vx)
    pair = lock[:2]
    if t[-1] >= lock[3][1] - 1e-12:
        vx, pair = vx6, lock[2:]
        k, vx6 = refine(pair, w, vx)
    out["kvco_lock"], out["vctl_6g4"] = k, vx6
    # the I/Q error where the buffers' duty loops have settled: the table's points come 1..5 ns after a step
    iq_hi, iq_lo = (iq_deg(t, w["vi"], w["vq"], a, b) for a, b in pair)
    out["iq_dvctl"] = (iq_hi - iq_lo) / (2 * DV_KVCO)
    out["iq_raw"] = (iq_hi + iq_lo) / 2 + out["iq_dvctl"] * (out["v_pre"] - vx)
    # the amplitudes at vx: the two plateaus' mean, over their windows' last 1.2 ns
    for node, key in (("v(d4p)", "d4"), ("v(g1p)", "g1")):
        amp, dc = [], []
        for _, b in pair:
            m = (t >= b - 1.2e-9) & (t <= b)
            amp.append((w[node][m].max() - w[node][m].min()) / 2)
            dc.append(w[node][m].mean())
        out[f"{key}_amp"], out[f"{key}_dc"] = float(np.mean(amp)), float(np.mean(dc))
    out["band_lock"], out["vctl_lock"] = band, vx
    # the tuning path's slow bias at vx, held by its .noise deck
    for node in ("xcore.nt", "ns", "xcore.nda", "xcore.ndb"):
        out[f"osc_{node.split('.')[-1]}_v"] = float(np.mean([w[f"v(xosc.{node})"][(t >= b - 1.2e-9) & (t <= b)].mean()
                                                              for _, b in pair]))
    if noise:
        at = KICK_AT[c["name"]]
        out["kick_vctl_off_mv"] = 1e3 * (at[1] - vx6)
        if at[0] != band or abs(at[1] - vx6) > KICK_TOL:
            # the kicks fell away from the lock point: a run of its own at it
            p = plan(c["name"], (band, vx6), table=False)
            bl.run(c, "kick", osc_deck(c, p, pick=False), minutes=10)
            w = read(c["dir"] / "osc.dat")
        out["kick_run"] = 0 if p["table"] else 1
    return f, w, p


def device_line(c, cell, inst):
    text = Path(c["netlist"]).read_text().lower().splitlines()
    inside = False
    for ln in text:
        if ln.startswith(".subckt"):
            inside = ln.split()[1] == cell
        elif inside and ln.split() and ln.split()[0] == inst:
            return ln.split(";")[0].split("$")[0]
    raise bl.BenchError(f"no {inst} in {cell}")


def noise_lines(text, key):
    """'key tag a b ...' lines echoed by a deck, as {tag: [floats]}."""
    found = {}
    for ln in text.splitlines():
        p = ln.split()
        if len(p) >= 3 and p[0] == key:
            try:
                found[p[1]] = [float(x) for x in p[2:]]
            except ValueError:
                raise bl.BenchError(f"unparsed line '{ln}'") from None
    return found


def device_noise(c, w, per, phases=8):
    """Drain current noise density (A^2/Hz) of one device of each class at `phases` bias points
    across the cycle (its terminal voltages in the lock run), at 10 kHz and 100 MHz."""
    t = w["time"]
    gate = crossings(t, w["gd"])
    t0 = gate[-8]
    lines, tags = [], []
    for cls, (cell, inst, nd, ng, ns, _) in DEVICES.items():
        dev = device_line(c, cell, inst).split()
        model, params = dev[5], " ".join(dev[6:])
        for j in range(phases):
            tj = t0 + j * per / phases
            vd, vg = (float(np.interp(tj, t, w[f"v({n.replace('xd.', 'xosc.', 1)})"])) for n in (nd, ng))
            vs = 0.0 if ns == "0" else float(np.interp(tj, t, w[f"v({ns.replace('xd.', 'xosc.', 1)})"]))
            tag = f"{cls}{j}"
            tags.append(tag)
            lines.append(f"vd{tag} d{tag} 0 {vd:.5f}\nvg{tag} g{tag} 0 dc {vg:.5f} ac 1\nvs{tag} s{tag} 0 {vs:.5f}\n"
                         f"x{tag} d{tag} g{tag} s{tag} 0 {model} {params}\nh{tag} o{tag} 0 vd{tag} 1")
    # each noise run makes two plots: noise(2k+1) the spectra, noise(2k+2) the totals
    runs = "\n".join(f"noise v(o{tag}) vg{tag} dec 10 1e4 1e8\nlet a = noise{2 * k + 1}.onoise_spectrum[0]\n"
                     f"let b = noise{2 * k + 1}.onoise_spectrum[length(noise{2 * k + 1}.onoise_spectrum)-1]\n"
                     f"echo nz {tag} $&a $&b" for k, tag in enumerate(tags))
    deck = f"""* model bench, device noise at bias points across the cycle, {c['name']} corner
{bl.includes(c)}
{chr(10).join(lines)}
.control
set num_threads=1
{runs}
.endc
.end
"""
    log = bl.run(c, "devnoise", deck, minutes=3)
    nz = noise_lines(log, "nz")
    res = {}
    for cls in DEVICES:
        v = np.array([nz[f"{cls}{j}"] for j in range(phases)]) ** 2
        res[cls] = (v[:, 0], v[:, 1])          # 10 kHz, 100 MHz, at phases 0..2 pi
    return res


def rppd_noise(c):
    """4kT/R of the lines' terminations, each measured as drawn at the corner."""
    text = Path(c["netlist"]).read_text().lower().splitlines()
    inside, found = False, {}
    for ln in text:
        if ln.startswith(".subckt"):
            inside = ln.split()[1] == "dvco_lines"
        elif inside and " rppd " in ln:
            p = ln.split(";")[0].split()
            nodes = p[1:3]
            for cls, node in (("dterm", "d0n"), ("gterm", "g4n")):
                if node in nodes and cls not in found:
                    found[cls] = " ".join(p[4:])      # the model and its size, bulk dropped
    if len(found) != 2:
        raise bl.BenchError("dvco_lines: no rppd termination on d0n or g4n")
    body = "\n".join(f"v{k} a{k} 0 1\nx{k} a{k} 0 0 {v}" for k, v in found.items())
    log = bl.run(c, "rterm", f"* terminations\n{bl.includes(c)}\n{body}\n.control\nop\n"
                 + "\n".join(f"let r = -1/i(v{k})\necho rt {k} $&r" for k in found) + "\n.endc\n.end\n", minutes=2)
    r = noise_lines(log, "rt")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    return {k: 4 * BOLTZ * temp / r[k][0] for k in found}, {k: r[k][0] for k in found}


def isf(w, p):
    """Phase shift per kick (rad/C), read against the oscillator's own phase: d4's crossings from
    1 ns before the first kick to the clock's restart, less a line, fitted by a cubic spline (knots
    every KNOT: the start-up's drift) plus a step at each kick, crossings within 0.5 ns after a kick
    left out; and the kicked device's local phase (rad, from its gate pair's rising crossing)."""
    t, kicks = w["time"], np.array(p["kicks"])
    t0, t1 = kicks[0] - 1e-9, p["t_run"]
    x = np.sort(np.concatenate([crossings(t, w["d4"]), crossings(t, w["d4"], rising=False)]))
    x = x[(x > t0) & (x < t1)]
    keep = ~np.any([(x > k) & (x < k + 0.5e-9) for k in kicks], axis=0)
    n = np.arange(len(x))
    half = np.polyfit(n[keep], x[keep], 1)[0]
    tau = (x - t0) / KNOT
    basis = [tau ** j for j in range(4)] + [np.maximum(tau - j, 0) ** 3 for j in range(1, int((t1 - t0) / KNOT) + 1)]
    steps = [(x > k).astype(float) for k in kicks]
    a = np.column_stack(basis + steps)
    coef, *_ = np.linalg.lstsq(a[keep], (x - n * half)[keep] - x[0], rcond=None)
    resid = (x - n * half - x[0] - a @ coef)[keep]
    per = 2 * half
    h = -2 * math.pi * coef[-len(kicks):] / per / KICK_Q
    gate = crossings(t, w["gd"])
    phase = [2 * math.pi * ((tk - gate[gate <= tk][-1]) / per % 1) for tk in kicks]
    return h, np.array(phase), per, float(np.sqrt(np.mean(resid ** 2)))


def osc_phase_noise(c, w, p, out):
    """L(f) = sum over devices of <h^2 S_i> / (2 (2 pi f)^2), white; flicker from <h sqrt(K)>^2."""
    h, ph, per, resid = isf(w, p)
    out["isf_fit_resid_fs"] = resid * 1e15
    dev = device_noise(c, w, per)
    term, r = rppd_noise(c)
    cls = [k for k, _ in KICKS]
    white, flick = 0.0, 0.0
    for name in sorted(set(cls)):
        m = np.array([k == name for k in cls])
        hk, pk = h[m], ph[m]
        out[f"isf_rms_{name}"] = float(np.sqrt(np.mean(hk ** 2)))
        out[f"isf_dc_{name}"] = float(np.mean(hk))
        if name in DEVICES:
            # a device's bias points are stage 1's; stage k runs (k - 1) x 45 degrees later
            stage = np.array([int(next(ch for ch in node.split(".")[-1] if ch.isdigit())) for k, node in KICKS if k == name])
            pk = pk - (stage - 1) * math.pi / 4
            s10k, s100m = dev[name]
            grid = np.linspace(0, 2 * math.pi, len(s100m), endpoint=False)
            sw = np.interp(pk, grid, s100m, period=2 * math.pi)
            kf = np.interp(pk, grid, np.maximum(s10k - s100m, 0) * 1e4, period=2 * math.pi)
            n = DEVICES[name][5]
            white += n * np.mean(hk ** 2 * sw)
            flick += n * np.mean(hk * np.sqrt(kf)) ** 2
        elif name in term:
            white += 2 * np.mean(hk ** 2) * term[name]   # both sides' terminations
    out["pn_osc_1m"] = 10 * math.log10(white / (2 * (2 * math.pi * 1e6) ** 2))
    out["pn_osc_corner"] = flick / white if white > 0 else 0.0
    out["osc_term_r_ohm"] = r["dterm"]
    return h, ph


def det(c, out):
    """Sampler, dummy and pump behind ref_buf; d4 a sine at the lock run's amplitude and level,
    DET_DF above 32 f_ref; the pump into vctl held at vref through an ammeter."""
    f = F_LOCK + DET_DF
    # 10 ps steps: against 8 ps ad moves 0.1..0.6 %, q_ss0 0.9..2.5 % (its fit's standard error
    # 10 %) and ref_slew 4..6 % (ref_buf's noise, 0.2 % of the in-band current)
    t1 = DET_T0
    tend = t1 + (DET_CYCLES + 1) * T_REF
    deck = f"""* model bench, det: sampler, dummy and pump, {c['name']} corner
{include(c, ())}
.option method=trap rshunt=1e8
vsup vdd 0 {c['vdd']}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
{bl.reference(t1, T_REF)}
rrs refs refin 50
crs refin 0 100f
xrb refin ref refb vdd 0 ref_buf
vsp sp 0 sin({out['d4_dc']:.4f} {out['d4_amp']:.4f} {f:.6g} 0 0 0)
vsn sn 0 sin({out['d4_dc']:.4f} {-out['d4_amp']:.4f} {f:.6g} 0 0 0)
rsp sp d4p 25
rsn sn d4n 25
xsm d4p d4n refb ref hp hn vdd 0 ss_sampler
xsd d4p d4n ref refb dp dn vdd 0 ss_sampler
xp hp hn ref ib_ss vctl vdd 0 ss_pump
vim vr vctl 0
evr vr 0 vref 0 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(hp) v(hn) i(vim) v(vref)
tran 1p {tend:.6g} 0 10p
let dv = v(hp) - v(hn)
let iv = -i(vim)
let rf = v(ref) - {c['vdd'] / 2}
let cm = (v(hp) + v(hn)) / 2
wrdata det.dat dv iv rf cm
.endc
.end
"""
    bl.run(c, "det", deck, minutes=5)
    w = read(c["dir"] / "det.dat")
    t, dv, iv, rf = w["time"], w["dv"], w["iv"], w["rf"]
    up = crossings(t, rf)
    dn = crossings(t, rf, rising=False)
    up = up[up > t1 - 1e-9]
    th, held, q = [], [], []
    for a, b in zip(up[:-1], up[1:]):
        fall = dn[(dn > a) & (dn < b)]
        if not len(fall):
            raise bl.BenchError("det: no falling reference edge in a cycle")
        th.append((2 * math.pi * f * a) % (2 * math.pi))
        held.append(float(np.interp(a + 0.5 * (fall[0] - a), t, dv)))
        s = (t >= a) & (t <= b)
        q.append(float(np.trapezoid(iv[s], t[s])))
    th, held, q = np.array(th), np.array(held), np.array(q)
    A = np.column_stack([np.sin(th), np.cos(th), np.ones_like(th)])
    (sa, ca, c0), *_ = np.linalg.lstsq(A, held, rcond=None)
    out["ad"] = float(math.hypot(sa, ca))
    out["det_fit_resid_v"] = float(np.max(np.abs(A @ [sa, ca, c0] - held)))
    out["det_offset_v"] = float(c0)
    hi = []
    for a in up[1:-1]:
        fall = dn[dn > a][0]
        hi.append((fall - a) / T_REF)
    out["hold_frac"] = float(np.mean(hi))
    slope, q0 = np.polyfit(held, q, 1)
    out["gm_ss"] = float(2 * slope / (T_REF * out["hold_frac"]))
    out["pump_q0_fc"] = float(q0 * 1e15)
    i50 = int(np.argmin(np.abs(crossings(t, rf) - (t1 + 2 * T_REF))))
    e = crossings(t, rf)[i50]
    s = (t > e - 30e-12) & (t < e + 30e-12)
    out["ref_slew"] = float(np.polyfit(t[s], rf[s], 1)[0])
    out["held_cm"] = float(np.mean(np.interp(up[1:-1] + 1e-9, t, w["cm"])))
    return out


def ports(c, cell):
    for ln in Path(c["netlist"]).read_text().lower().splitlines():
        p = ln.split()
        if len(p) > 1 and p[0] == ".subckt" and p[1] == cell:
            return p[2:]
    raise bl.BenchError(f"no {cell} in the netlist")


def filt(c, out):
    """loop_filter's admittance at vctl, fitted by R, C1, C2 (Gauss-Newton from the high- and
    low-frequency asymptotes); its comparators' trip points, vctl swept at DC (C1 follows)."""
    inner = [p for p in ("inner_hi", "inner_lo") if p in ports(c, "loop_filter")]
    pins = " ".join({"vctl": "vctl", "vref": "vref", "pre": "0", "ib": "ib_lf", "vdd": "vdd", "vss": "0"}.get(p, p)
                    for p in ports(c, "loop_filter"))
    trips = "\n".join(f"meas dc trip_{p} when v({p})={c['vdd'] / 2} cross=1" for p in ["rail_hi", "rail_lo"] + inner)
    deck = f"""* model bench, filt: loop_filter's admittance at vctl and its window, {c['name']} corner
{include(c, ())}
.option rshunt=1e12
vsup vdd 0 {c['vdd']}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
va vctl 0 dc {c['vdd'] / 2} ac 1
xf {pins} loop_filter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 1e9
let yr = -real(i(va))
let yi = -imag(i(va))
wrdata filt.dat yr yi
dc va 0 {c['vdd']} 0.001
{trips}
.endc
.end
"""
    log = bl.run(c, "filt", deck, minutes=2)
    w = read(c["dir"] / "filt.dat")
    fr, y = w["frequency"], w["yr"] + 1j * w["yi"]
    om = 2 * math.pi * fr
    ctot = y[0].imag / om[0]
    hf = np.argmin(np.abs(fr - 300e6))
    x = np.array([1 / max(y[hf].real, 1e-9), y[hf].imag / om[hf], ctot])      # R, C2, C1
    x[2] = ctot - x[1]
    s = (fr >= 1e4) & (fr <= 3e8)

    def model_y(p):
        r, c2, c1 = p
        return 1j * om[s] * c2 + 1 / (r + 1 / (1j * om[s] * c1))

    def resid(p):
        e = (model_y(p) - y[s]) / np.abs(y[s])
        return np.concatenate([e.real, e.imag])
    for _ in range(30):
        r0 = resid(x)
        jac = np.column_stack([(resid(x * (1 + 1e-6 * (np.arange(3) == k))) - r0) / (1e-6 * x[k]) for k in range(3)])
        dx, *_ = np.linalg.lstsq(jac, -r0, rcond=None)
        x = x + dx
    out["r_lf"], out["c2_lf"], out["c1_lf"] = (float(v) for v in x)
    out["filt_fit_resid"] = float(np.max(np.abs(resid(x))))
    if out["filt_fit_resid"] > 0.05:
        raise bl.BenchError(f"filt: R, C1, C2 fit the admittance only within {out['filt_fit_resid']:.2%}")
    for p in ["rail_hi", "rail_lo"] + inner:
        out[p] = bl.measured(log, f"trip_{p}")
    return out


def pump(c, out):
    deck = f"""* model bench, pump: fll_pump at vctl = vref, {c['name']} corner
{include(c, ())}
vsup vdd 0 {c['vdd']}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
vup up 0 {c['vdd']}
vdn dn 0 0
ven en 0 {c['vdd']}
vo vctl 0 {out['v_pre']:.5f}
xcp up dn en ib_fll vctl vdd 0 fll_pump
.control
set num_threads=1
op
let i_up = i(vo)
echo fll up $&i_up
alter vup dc=0
alter vdn dc={c['vdd']}
op
let i_dn = -i(vo)
echo fll dn $&i_dn
.endc
.end
"""
    log = bl.run(c, "pump", deck, minutes=2)
    r = noise_lines(log, "fll")
    out["i_fll_up"], out["i_fll_dn"] = r["up"][0], r["dn"][0]
    return out


def pfd(c, out):
    """ref and div (period PFD_STEP shorter) through 100 ohm, 40 ps edges; the lead steps from
    +(n-1)/2 to -(n-1)/2 steps; dead zone where up (dn) first reaches vdd/2, mean of the two."""
    vdd = c["vdd"]
    lead0 = (PFD_LEADS - 1) / 2 * PFD_STEP
    t0 = 1e-9
    tend = t0 + PFD_LEADS * PFD_PERIOD
    deck = f"""* model bench, pfd: pfd_dz into fll_pump, {c['name']} corner
{include(c, ())}
vsup vdd 0 {vdd}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
vrf rfs 0 pulse(0 {vdd} {t0:.6g} 40p 40p {PFD_PERIOD / 2 - 40e-12:.6g} {PFD_PERIOD:.6g})
rrf rfs ref 100
vdv dvs 0 pulse(0 {vdd} {t0 + lead0:.6g} 40p 40p {(PFD_PERIOD - PFD_STEP) / 2 - 40e-12:.6g} {PFD_PERIOD - PFD_STEP:.6g})
rdv dvs div 100
xpfd ref div up dn slip vdd 0 pfd_dz
ven en 0 {vdd}
vo vctl 0 {out['v_pre']:.5f}
xcp up dn en ib_fll vctl vdd 0 fll_pump
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {tend:.6g} 0 5p
wrdata pfd.dat v(up) v(dn)
.endc
.end
"""
    bl.run(c, "pfd", deck, minutes=5)
    w = read(c["dir"] / "pfd.dat")
    t = w["time"]
    lead, pu, pd = [], [], []
    for k in range(PFD_LEADS):
        r = t0 + k * PFD_PERIOD
        e = lead0 - k * PFD_STEP
        s = (t >= r + min(0, e) - 0.2e-9) & (t <= r + PFD_PERIOD + min(0, e - PFD_STEP) - 0.1e-9)
        lead.append(e)
        pu.append(w["v(up)"][s].max())
        pd.append(w["v(dn)"][s].max())
    lead, pu, pd = np.array(lead), np.array(pu), np.array(pd)
    zones = []
    for x, p in ((lead, pu), (-lead, pd)):
        o = np.argsort(x)
        xs, ps = x[o], p[o]
        j = np.nonzero((ps[:-1] < vdd / 2) & (ps[1:] >= vdd / 2) & (xs[:-1] >= 0))[0]
        if not len(j):
            raise bl.BenchError("pfd: an output never reaches vdd/2 within the leads run")
        j = j[0]
        zones.append(xs[j] + (vdd / 2 - ps[j]) * (xs[j + 1] - xs[j]) / (ps[j + 1] - ps[j]))
    out["dead_zone"] = float(np.mean(zones))
    out["dead_zone_up_ps"], out["dead_zone_dn_ps"] = zones[0] * 1e12, zones[1] * 1e12
    return out


def div(c, out):
    """The divider chain from a sine at the lock run's d4; div_delay is d4's rising crossing to
    div32's rising edge, the chain's stage delays summed (each within its input's period)."""
    vdd = c["vdd"]
    tend = 9.5e-9
    deck = f"""* model bench, div: div2_cml, cml2cmos, div_tspc into pfd_dz, {c['name']} corner
{include(c, ())}
.option method=trap rshunt=1e8
vsup vdd 0 {vdd}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
vsp sp 0 sin({out['d4_dc']:.4f} {out['d4_amp']:.4f} {F_LOCK:.6g} 0 0 0)
vsn sn 0 sin({out['d4_dc']:.4f} {-out['d4_amp']:.4f} {F_LOCK:.6g} 0 0 0)
rsp sp d4p 25
rsn sn d4n 25
vos osc_en 0 pwl(0 0 0.2n 0 0.3n {vdd})
xdv d4p d4n ib_div c2p c2n vdd 0 div2_cml
xcc c2p c2n ib_c2c ckd vdd 0 cml2cmos
xts ckd osc_en div32 ckcnt vdd 0 div_tspc
cpf div32 0 3f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {tend:.6g} 0 8p
let d4 = v(d4p) - v(d4n)
let c2 = v(c2p) - v(c2n)
let ck = v(ckd) - {vdd / 2}
let q1 = v(xts.q1) - {vdd / 2}
let q2 = v(xts.q2) - {vdd / 2}
let q3 = v(xts.q3) - {vdd / 2}
let dv = v(div32) - {vdd / 2}
wrdata div.dat d4 c2 ck q1 q2 q3 dv
.endc
.end
"""
    bl.run(c, "div", deck, minutes=4)
    w = read(c["dir"] / "div.dat")
    t = w["time"]
    chain = ["d4", "c2", "ck", "q1", "q2", "q3", "dv"]
    total = 0.0
    for a, b in zip(chain, chain[1:]):
        xa = crossings(t, w[a])
        xb = crossings(t, w[b])
        xb = xb[xb > 2.5e-9]
        if len(xb) < 2 or len(xa) < 2:
            raise bl.BenchError(f"div: too few edges on {b}")
        pa = np.mean(np.diff(xa[xa > 2.5e-9]))
        d = [(e - xa[xa < e][-1]) % pa for e in xb]
        total += float(np.mean(d))
        out[f"div_{b}_ps"] = float(np.mean(d)) * 1e12
    out["div_delay"] = total
    p = np.mean(np.diff(crossings(t, w["dv"])[-2:]))
    out["div_ratio"] = float(p * F_LOCK)
    if abs(out["div_ratio"] - N_DIV) > 0.1:
        raise bl.BenchError(f"div: div32 divides by {out['div_ratio']:.2f}")
    return out


def trim(c, out):
    """trim_step: two quad_buf copies (codes 0 and 15) from one sine at the lock run's g1."""
    vdd = c["vdd"]
    deck = f"""* model bench, trim: quad_buf's trim step, {c['name']} corner
{include(c, ())}
.option method=trap rshunt=1e8
vsup vdd 0 {vdd}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
vgp gp 0 sin({out['g1_dc']:.4f} {out['g1_amp']:.4f} {F_LOCK:.6g} 0 0 0)
vgn gn 0 sin({out['g1_dc']:.4f} {-out['g1_amp']:.4f} {F_LOCK:.6g} 0 0 0)
rgp gp inp 25
rgn gn inn 25
xq0 inp inn ib_qi 0 0 0 0 0 o0p o0n vdd 0 quad_buf
xq15 inp inn ib_qq 0 vdd vdd vdd vdd o15p o15n vdd 0 quad_buf
c0p o0p 0 110f
c0n o0n 0 110f
c15p o15p 0 110f
c15n o15n 0 110f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 4.1n 0 3p
let o0 = v(o0p) - v(o0n)
let o15 = v(o15p) - v(o15n)
wrdata trim.dat o0 o15
.endc
.end
"""
    bl.run(c, "trim", deck, minutes=2)
    w = read(c["dir"] / "trim.dat")
    t = w["time"]
    x0, x15 = crossings(t, w["o0"]), crossings(t, w["o15"])
    x0 = x0[(x0 > 2e-9) & (x0 < 4e-9)]
    d = np.mean([x15[x15 > x - 20e-12][0] - x for x in x0])
    out["trim_step"] = float(d * F_LOCK * 360 / 15)
    return out


def cmp(c, out):
    """cmp_slope, cmp_offset, dac_step: four phase_cmp copies from CML sources (0.1 V a side
    through 200 ohm), at I/Q spacings 85 and 95 degrees with the offset DAC at code 16 and at 90
    degrees with codes 20 and 12; preamplifier 2's output qp2 - qn2 just before the second decision
    (clk's falling edge). The DAC acts on the XOR's loads, ahead of preamplifier 2, whose output is
    limited 5 degrees off: at 85 degrees it read 1.5 / 4.1 / 2.6 mV a code at fast / typ / slow."""
    vdd = c["vdd"]
    spac = (85, 95, 90, 90)
    codes = (16, 16, 20, 12)
    ibs = ("ib_cmp", "ib_lf", "ib_fll", "ib_div")
    cells = "\n".join(
        f"vi{k}p i{k}p 0 sin(1.0 0.1 {F_LOCK:.6g} 0 0 0)\nvi{k}n i{k}n 0 sin(1.0 -0.1 {F_LOCK:.6g} 0 0 0)\n"
        f"vq{k}p q{k}p 0 sin(1.0 0.1 {F_LOCK:.6g} 0 0 {-d})\nvq{k}n q{k}n 0 sin(1.0 -0.1 {F_LOCK:.6g} 0 0 {-d})\n"
        f"rip{k} i{k}p ci{k}p 200\nrin{k} i{k}n ci{k}n 200\nrqp{k} q{k}p cq{k}p 200\nrqn{k} q{k}n cq{k}n 200\n"
        f"xc{k} ci{k}p ci{k}n cq{k}p cq{k}n 0 clk {ibs[k]} "
        + " ".join("vdd" if codes[k] >> b & 1 else "0" for b in range(5)) + f" pe{k} vdd 0 phase_cmp"
        for k, d in enumerate(spac))
    tdec = 2e-9 + 5e-9 + 10e-9
    # 12.5 ps steps: against 10 ps the slope moves 0.6 % and the offset 0.8 mV at most. The first
    # decision (7 ns) reads the offset 70 mV off, and a 2 ns first low phase cuts the slope by 70 %
    deck = f"""* model bench, cmp: the phase comparator's slope, offset and DAC step, {c['name']} corner
{include(c, ())}
.option method=trap rshunt=1e8
vsup vdd 0 {vdd}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
{cells}
.control
set num_threads=1
tran 1p {tdec + 0.1e-9:.6g} 0 12.5p
{chr(10).join(f"let l{k} = v(xc{k}.qp2) - v(xc{k}.qn2){chr(10)}meas tran lab{k} find l{k} at={tdec - 0.1e-9:.6g}" for k in range(4))}
.endc
.end
"""
    log = bl.run(c, "cmp", deck, minutes=5)
    lv = [bl.measured(log, f"lab{k}") for k in range(4)]
    out["cmp_slope"] = float((lv[1] - lv[0]) / (spac[1] - spac[0]))
    out["cmp_offset"] = float((lv[0] + lv[1]) / 2)
    out["dac_step"] = float((lv[2] - lv[3]) / (codes[2] - codes[3]))
    return out


def spectrum(path, key="onoise_spectrum"):
    """A .noise spectrum written by wrdata, squared (V^2/Hz or A^2/Hz), on NOISE_F."""
    w = read(path)
    f, v = w["frequency"], w[key] ** 2
    if f[0] > NOISE_F[0] * 1.001 or f[-1] < NOISE_F[-1] * 0.999:
        raise bl.BenchError(f"{path}: spectrum spans {f[0]:.3g}..{f[-1]:.3g} Hz, not {NOISE_F[0]:.3g}..{NOISE_F[-1]:.3g}")
    return np.exp(np.interp(np.log(NOISE_F), np.log(f), np.log(np.maximum(v, 1e-300))))


def transient_op(log, name):
    """A .noise point found by a transient op is not the deck's DC point (known-here, ngspice)."""
    if "Transient op started" in log:
        raise bl.BenchError(f"{name}: the operating point fell back to a transient one")


def flicker(sp):
    """The 1/f part K/f of a spectrum on NOISE_F, K from its two lowest points (none if it rises)."""
    k = max((sp[0] - sp[1]) / (1 / NOISE_F[0] - 1 / NOISE_F[1]), 0.0)
    return k / NOISE_F


def inband(c, out):
    """The in-band sources as spectra on NOISE_F: the held pair's kT/C noise and ref_buf's edge
    noise, each sampled once a reference period, the pump's own noise while it is on (A^2/Hz at
    the filter input), and the filter's open-circuit noise at vctl (V^2/Hz)."""
    vdd = c["vdd"]
    f_lf = {"vctl": "fv", "vref": "vref", "pre": "0", "ib": "ib_lf", "vdd": "vdd", "vss": "0"}
    pins = " ".join(f_lf.get(q, q) for q in ports(c, "loop_filter"))
    # four noise runs: noise(2k+1) holds run k's spectra, noise(2k+2) its totals
    deck = f"""* model bench, in-band noise: sampler tracking, pump on, ref_buf at its trip point, loop_filter open at vctl, {c['name']} corner
{include(c, ())}
vsup vdd 0 {vdd}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
vsp d4p 0 dc {out['d4_dc']:.4f} ac 1
vsn d4n 0 {out['d4_dc']:.4f}
vck ck 0 {vdd}
vckb ckb 0 0
xsm d4p d4n ck ckb hp hn vdd 0 ss_sampler
vcm cm 0 {out['held_cm']:.4f}
vip pi cm dc 0 ac 1
rin ni cm 1
ven en 0 {vdd}
vo vctl 0 {out['v_pre']:.5f}
xp pi ni en ib_ss vctl vdd 0 ss_pump
ho io 0 vo 1
vrin refin 0 dc 0 ac 1
xrb refin ref refb vdd 0 ref_buf
xf {pins} loop_filter
* a noiseless 1 MH sets vctl's DC and loads it by 3e-6 at 10 kHz; with 1 Tohm there every op
* fell back to a transient one and the deck took 7 s in place of 1
lfv fv fset 1e6
vfs fset 0 {out['v_pre']:.5f}
ifv 0 fv dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(hp,hn) vsp dec {NOISE_DEC} {NOISE_F[0]:g} 1e11
let s = noise2.onoise_total
echo inb kt $&s
setplot noise1
wrdata nz_kt.dat onoise_spectrum
noise v(io) vip dec {NOISE_DEC} {NOISE_F[0]:g} {NOISE_F[-1]:g}
setplot noise3
wrdata nz_pump.dat onoise_spectrum
noise v(ref) vrin dec {NOISE_DEC} {NOISE_F[0]:g} 1e11
let s = noise6.onoise_total
echo inb ref $&s
setplot noise5
wrdata nz_ref.dat onoise_spectrum
noise v(fv) ifv dec {NOISE_DEC} {NOISE_F[0]:g} {NOISE_F[-1]:g}
setplot noise7
wrdata nz_filt.dat onoise_spectrum
.endc
.end
"""
    log = bl.run(c, "inband", deck, minutes=3)
    transient_op(log, "inband")
    r = noise_lines(log, "inb")
    d = c["dir"]
    s_kt, s_ref = r["kt"][0] ** 2, r["ref"][0] ** 2
    kt_c, pump, ref_c = (spectrum(d / f"nz_{k}.dat") for k in ("kt", "pump", "ref"))
    k_h = out["hold_frac"] * out["gm_ss"] / 2
    kpd = k_h * out["ad"]
    sigma_t2 = s_ref / out["ref_slew"] ** 2
    # a value sampled once a period is white at 2 T var below f_ref / 2; its flicker, slow
    # against the period, passes as it is
    fl_kt, fl_pump, fl_ref = (flicker(x) for x in (kt_c, pump, ref_c))
    held = 2 * T_REF * s_kt + fl_kt
    edge = 2 * T_REF * sigma_t2 + fl_ref / out["ref_slew"] ** 2
    # the pump is on for hold_frac d of each period: d S_white, and d^2 S_flicker, as the flicker is slow
    d_on = out["hold_frac"]
    spectra = {"kt": k_h ** 2 * held,
               "ref": (kpd * 2 * math.pi * F_LOCK) ** 2 * edge,
               "pump": d_on * (pump - fl_pump) + d_on ** 2 * fl_pump}
    out["pump_corner_mhz"] = float(fl_pump[0] * NOISE_F[0] / (pump[-1] - fl_pump[-1]) / 1e6)
    for k, v in spectra.items():
        out[f"in_{k}"] = " ".join(f"{x:.5e}" for x in v)
    out["vn_filt"] = " ".join(f"{x:.5e}" for x in spectrum(d / "nz_filt.dat"))
    out["pump_noise_1m"] = float(np.interp(6, np.log10(NOISE_F), pump))
    out["held_kt_mv"] = 1e3 * math.sqrt(s_kt)
    out["ref_jitter_fs"] = 1e15 * math.sqrt(sigma_t2)
    return out


# the tuning path's devices by group, in dvco_core
TUNE_GROUPS = {"pdiode": ("xmpda", "xmpdb"), "pmirror": ("xmpma", "xmpmb"), "ndiode": ("xmnda", "xmndb"),
               "steer": ("xmsc", "xmsr", "xmst1", "xmst2", "xmfa", "xmfb", "xmsw")}


def tune_noise(c, out):
    """The tuning path (steering pair, its mirrors, the tail diodes) referred to vctl: .noise of
    v(nda) - v(ndb) from vctl, the dvco at the lock point with nt and ns held at their oscillating
    values (an oscillator's .noise point has no swing, so its amplitude loop would move them), and
    each group's share at 1 MHz."""
    vdd = c["vdd"]
    band, vx = out["band_lock"], out["vctl_lock"]
    idx = int(np.argmin(np.abs(NOISE_F - 1e6)))
    shares = []
    for g, insts in TUNE_GROUPS.items():
        terms = " + ".join(f"onoise_n.xosc.xcore.{i}.n{device_line(c, 'dvco_core', i).split()[5]}[{idx}]^2"
                           for i in insts)
        shares.append(f"let x = ({terms}) / onoise_spectrum[{idx}]^2\necho tn {g} $&x")
    deck = f"""* model bench, tuning-path noise: dvco at band {band}, vctl {vx:.4f} V, nt and ns held, {c['name']} corner
{include(c)}
vsup vdd 0 {vdd}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
xosc g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd 0 dvco
vct vctl 0 dc {vx:.5f} ac 1
{chr(10).join(f"vb{k} band{k} 0 {bits(band)[k] * vdd:g}" for k in range(3))}
vos osc_en 0 {vdd}
vnt xosc.xcore.nt 0 dc {out['osc_nt_v']:.5f}
vns xosc.ns 0 dc {out['osc_ns_v']:.5f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let a = v(xosc.xcore.nda)
let b = v(xosc.xcore.ndb)
echo tn nda $&a
echo tn ndb $&b
noise v(xosc.xcore.nda, xosc.xcore.ndb) vct dec {NOISE_DEC} {NOISE_F[0]:g} {NOISE_F[-1]:g} 1
setplot noise1
wrdata nz_tune.dat inoise_spectrum
{chr(10).join(shares)}
.endc
.end
"""
    log = bl.run(c, "tune", deck, minutes=2)
    transient_op(log, "tune")
    r = noise_lines(log, "tn")
    sv = spectrum(c["dir"] / "nz_tune.dat", "inoise_spectrum")
    out["vn_tune"] = " ".join(f"{x:.5e}" for x in sv)
    for g in TUNE_GROUPS:
        out[f"tune_share_{g}"] = r[g][0]
    # the held point against the oscillating one: the diodes' gates
    out["tune_nda_dc_mv"] = 1e3 * (r["nda"][0] - out["osc_nda_v"])
    out["tune_ndb_dc_mv"] = 1e3 * (r["ndb"][0] - out["osc_ndb_v"])
    # white level and flicker corner, S = S_w (1 + f_c / f), a least-squares fit on the grid
    (sw, kf), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(NOISE_F), 1 / NOISE_F]) / sv[:, None], np.ones_like(sv),
                                   rcond=None)
    out["tune_white_nv"] = 1e9 * math.sqrt(sw)
    out["tune_corner_mhz"] = kf / sw / 1e6
    return out


KEYS = ["f_ref", "n_div", "vctl_pts"] + [f"f_band{b}" for b in BANDS] + [
    "kvco_lock", "ad", "gm_ss", "hold_frac", "i_fll_up", "i_fll_dn", "dead_zone", "div_delay",
    "r_lf", "c1_lf", "c2_lf", "v_pre", "rail_hi", "rail_lo", "inner_hi", "inner_lo", "cmp_slope",
    "cmp_offset", "iq_raw", "iq_dvctl", "trim_step", "dac_step", "pn_osc_1m", "pn_osc_corner",
    "noise_f", "in_kt", "in_pump", "in_ref", "vn_filt", "vn_tune", "temp"]
NOISE_KEYS = ("pn_osc_1m", "pn_osc_corner", "noise_f", "in_kt", "in_pump", "in_ref", "vn_filt", "vn_tune")
# keys whose circuit is not in the cells yet: the bench fails naming them, never types a value
ABSENT = {"inner_hi": "loop_filter has no inner window comparator",
          "inner_lo": "loop_filter has no inner window comparator",
}


def cpu():
    """CPU seconds of the bench's finished runs (ngspice and what it called)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def bench():
    import datetime
    c = bl.corner()
    # noise at typ alone, where the specification sets jitter
    noise = c["name"] == "typ"
    out, clock = {}, {}
    t = cpu()
    f, w, p = osc(c, out, noise)
    clock["osc"] = cpu() - t
    for name, step in (("det", det), ("filt", filt), ("pump", pump), ("pfd", pfd), ("div", div), ("trim", trim),
                       ("cmp", cmp)):
        t = cpu()
        step(c, out)
        clock[name] = cpu() - t
    if noise:
        t = cpu()
        h, ph = osc_phase_noise(c, w, p, out)
        inband(c, out)
        tune_noise(c, out)
        out["noise_f"] = " ".join(f"{x:.6g}" for x in NOISE_F)
        clock["noise"] = cpu() - t
        # each source's density at 100 kHz, 1 MHz and 10 MHz: A^2/Hz at the filter input, nV/rtHz at vctl
        for k in ("in_kt", "in_pump", "in_ref", "vn_filt", "vn_tune"):
            sv = np.array([float(x) for x in out[k].split()])
            for tag, fx in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7)):
                x = float(np.exp(np.interp(math.log(fx), np.log(NOISE_F), np.log(sv))))
                out[f"{k}_{tag}" if k.startswith("in_") else f"{k}_nv_{tag}"] = x if k.startswith("in_") else 1e9 * math.sqrt(x)
        # the oscillator's own L(f), free running, flicker included
        for tag, fx in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7)):
            out[f"pn_osc_dbc_{tag}"] = (out["pn_osc_1m"] + 20 * math.log10(1e6 / fx)
                                        + 10 * math.log10(1 + out["pn_osc_corner"] / fx))
        with open(c["dir"] / "isf.csv", "w") as fh:
            fh.write("class,node,phase_rad,h_rad_per_c\n")
            for (cls, node), q, v in zip(KICKS, ph, h):
                fh.write(f"{cls},{node},{q:.5f},{v:.6g}\n")
    clock["total"] = sum(clock.values())
    out["temp"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
    out["f_ref"], out["n_div"] = F_REF, N_DIV
    for b in BANDS:
        out[f"f_band{b}"] = " ".join(f"{f[b, v]:.6e}" for v in VCTLS)
    out["vctl_pts"] = " ".join(f"{v:g}" for v in VCTLS)
    lines = [f"source = model bench, {c['name']} corner, "
             f"{datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}, schematic transistors",
             f"corner = {c['name']}"]
    missing = []
    for k in KEYS:
        if k in NOISE_KEYS and not noise:
            continue
        if k in out:
            v = out[k]
            lines.append(f"{k} = {v if isinstance(v, str) else f'{v:.6g}'}")
        elif k in ABSENT:
            missing.append(f"{k} ({ABSENT[k]})")
        else:
            missing.append(f"{k} (not measured at {c['name']})")
    params = c["dir"] / "model_params.txt"
    params.write_text("\n".join(lines) + "\n")
    figures = {k: v for k, v in out.items() if not isinstance(v, str) and k not in ("f_ref", "n_div")}
    figures["kvco_lock_ghz_v"] = out["kvco_lock"] / 1e9
    figures.update({f"minutes_{k}": v / 60 for k, v in clock.items()})
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    if missing:
        raise bl.BenchError(f"{params} lacks " + "; ".join(missing))
    if not MODEL.exists():
        raise bl.BenchError(f"{MODEL} is not built (merge wip-logic, then make model)")
    args = [str(MODEL)] + (["--noise-csv", str(c["dir"] / "noise.csv")] if noise else []) + [str(params)]
    done = subprocess.run(args, capture_output=True, text=True, timeout=600)
    (c["dir"] / "model.log").write_text(done.stdout + done.stderr)
    # exit 3: no lock held in the cold start; the other figures stand and lock_us stays unprinted
    if done.returncode not in (0, 3):
        raise bl.BenchError(f"fortiq_model exited {done.returncode}: {done.stderr.strip()[:300]}")
    got = bl.values("\n".join(ln for ln in done.stdout.replace("model.", "").splitlines() if "=" in ln))
    need = ["bw_mhz", "peaking_db"] + (["lock_us"] if done.returncode == 0 else []) + (["rj_ps"] if noise else [])
    absent = [k for k in need if k not in got]
    if absent:
        raise bl.BenchError("fortiq_model printed no " + ", ".join(absent))
    return {k: v for k, v in got.items() if noise or k != "rj_ps"}


if __name__ == "__main__":
    if sys.argv[1:2] == ["--pick"]:
        pick(sys.argv[2], sys.argv[3])
    else:
        bl.main(bench)
