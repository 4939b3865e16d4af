#!/usr/bin/env python3
"""model: each block's fit at the corner, written as the loop model's parameter file, then
build/bin/fortiq_model on it (Fortiq architecture, Loop model). Jitter: docs/noise.md."""

import math
import os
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
GRAY = (0, 1, 3, 2, 6, 7, 5, 4)
T_START = 8e-9
T_BIT = (2e-9, 3e-9, 6e-9)   # a point after a change of bank bit 0, 1, 2: 20 kohm pulls on 20, 40, 80 fF
T_VSTEP = 5e-9       # a point after a vctl step: the tail mirror's gate (about 1 ns) settles
T_MEAS = 0.8e-9      # f over the last 0.8 ns of a point (five periods)
T_EDGE = 50e-12
KICK_Q = 8e-15       # 8 % of a node's charge swing: 0.1..0.4 ps a kick, well above the copies' wander
KICK_W = 10e-12
T_KICK0 = 6e-9
T_KICK = T_REF / 4   # two kicks between the sampler's clock edges, 0.25 ns after one; the node's
                     # disturbance is gone 0.5 ns after its kick, and the phase is read from there on
T_SETTLE = 30e-9     # lock run without kicks: held as long as the kicked run
DV_KVCO = 0.05
T_KV = 3e-9
DET_DF = 45 / 360 / T_REF
DET_CYCLES = 8
PFD_STEP = 100e-12
PFD_LEADS = 17
BOLTZ = 1.380649e-23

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
    x = crossings(t, v)
    x = x[(x >= a) & (x <= b)]
    if len(x) < 4:
        raise bl.BenchError(f"fewer than 4 periods between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
    p = np.diff(x)
    if p.max() - p.min() > 0.05 * p.mean():
        raise bl.BenchError(f"period spread {p.min() * 1e12:.1f}..{p.max() * 1e12:.1f} ps near {b * 1e9:.2f} ns")
    return (len(x) - 1) / (x[-1] - x[0])


def iq_deg(t, i, q, a, b):
    """Rising I to rising Q spacing less 90 degrees, mean over the window."""
    xi, xq = crossings(t, i), crossings(t, q)
    xi = xi[(xi >= a) & (xi <= b - 0.2e-9)]
    per = np.mean(np.diff(xi))
    d = [(xq[xq > x][0] - x) / per * 360 for x in xi if np.any(xq > x)]
    return float(np.mean(d)) - 90


# bias_gen and the oscillator's loads (Fortiq architecture, Oscillator, loads row): the sampler and
# its dummy, clocked by a 200 MHz logic source; div2_cml into 5 fF a side (cml2cmos's input pair);
# quad_buf I and Q at trim code 8 into 100 fF and the comparator's 10 fF. ref_buf and cml2cmos
# sit in the det and div decks: their rail-to-rail edges here cost more than their loads tell.
# {s} makes a second copy's nets distinct.
SURROUND = """xbias{s} vdd ib_osc{s} ib_ss{s} ib_fll{s} ib_div{s} ib_qi{s} ib_qq{s} ib_cmp{s} ib_lf{s} ib_c2c{s} vref{s} vdd 0 bias_gen
xosc{s} g1p{s} g1n{s} g3p{s} g3n{s} d4p{s} d4n{s} vctl vref{s} band0 band1 band2 osc_en ib_osc{s} vdd 0 dvco
xsm{s} d4p{s} d4n{s} refb ref hp{s} hn{s} vdd 0 ss_sampler
xsd{s} d4p{s} d4n{s} ref refb dp{s} dn{s} vdd 0 ss_sampler
xdv{s} d4p{s} d4n{s} ib_div{s} c2p{s} c2n{s} vdd 0 div2_cml
cc2p{s} c2p{s} 0 5f
cc2n{s} c2n{s} 0 5f
xqi{s} g1p{s} g1n{s} ib_qi{s} vdd 0 0 0 vdd ip{s} in{s} vdd 0 quad_buf
xqq{s} g3p{s} g3n{s} ib_qq{s} 0 0 0 0 vdd qp{s} qn{s} vdd 0 quad_buf
cip{s} ip{s} 0 110f
cin{s} in{s} 0 110f
cqp{s} qp{s} 0 110f
cqn{s} qn{s} 0 110f
* 20 fC into d1n at 0.5 ns: a balanced deck has no noise to start from (both copies alike)
ist{s} 0 xosc{s}.d1n pwl(0 0 0.5n 0 0.51n 2m 0.52n 0)
"""


def sources(c, vc, bandpts):
    b = [[(t, bits(band)[k] * c["vdd"]) for t, band in bandpts] for k in range(3)]
    return f"""vsup vdd 0 {c['vdd']}
vc vc0 0 pwl({pwl_steps(vc)})
rc vc0 vctl 100
vb0 band0 0 pwl({pwl_steps(b[0])})
vb1 band1 0 pwl({pwl_steps(b[1])})
vb2 band2 0 pwl({pwl_steps(b[2])})
vos osc_en 0 pwl(0 0 {T_EN - 0.1e-9:.4g} 0 {T_EN:.4g} {c['vdd']})
vrf rfs 0 pulse(0 {c['vdd']} 1.1n 100p 100p 2.4n 5n)
rrf rfs ref 100
vrb rbs 0 pulse({c['vdd']} 0 1.1n 100p 100p 2.4n 5n)
rrb rbs refb 100
"""


def schedule():
    """(band, vctl, start, end) after the start (band 0 at 0.6 V): bands in Gray order at vctl 0.3,
    back at 0.6, again at 0.9, so vctl steps three times and each band change moves one bit."""
    pts, t = [], T_START
    for j, v in enumerate(VCTLS):
        order = GRAY if j % 2 == 0 else GRAY[::-1]
        for n, band in enumerate(order):
            seg = T_VSTEP if n == 0 else T_BIT[(band ^ order[n - 1]).bit_length() - 1]
            pts.append((band, v, t, t + seg))
            t += seg
    return pts


def table(c, out):
    sched = schedule()
    tend = sched[-1][3]
    vc = [(0, 0.6)] + [(t0, v) for _, v, t0, _ in sched]
    bp = [(0, GRAY[0])] + [(t0, band) for band, _, t0, _ in sched]
    deck = f"""* model bench, table: f(band, vctl) at the {c['name']} corner
{include(c)}
.option method=trap rshunt=1e8
{sources(c, vc, bp)}{SURROUND.replace('{s}', '')}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d4p) v(d4n) v(ip) v(in) v(qp) v(qn) v(vref)
tran 1p {tend:.6g} 0 3p
let d4 = v(d4p) - v(d4n)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata table.dat d4 vi vq
meas tran vref_v avg v(vref) from={T_START - 2e-9:.4g} to={T_START:.4g}
.endc
.end
"""
    log = bl.run(c, "table", deck, minutes=10)
    w = read(c["dir"] / "table.dat")
    t = w["time"]
    f, iq = {}, {}
    for band, v, t0, t1 in sched:
        try:
            f[band, v] = freq(t, w["d4"], t1 - T_MEAS, t1)
        except bl.BenchError as e:
            raise bl.BenchError(f"table, band {band}, vctl {v}: {e}") from None
        iq[band, v] = iq_deg(t, w["vi"], w["vq"], t1 - T_MEAS, t1)
    out["v_pre"] = bl.measured(log, "vref_v")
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
    band = best[0]
    x = np.array(VCTLS)
    y = np.array([iq[band, v] for v in VCTLS])
    k, b0 = np.polyfit(x, y, 1)
    out["iq_raw"] = float(b0 + k * out["v_pre"])
    out["iq_dvctl"] = float(k)
    return f, best


def kick_sources(c, t_kicks):
    lines = []
    for n, ((cls, node), tk) in enumerate(zip(KICKS, t_kicks)):
        i = 2 * KICK_Q / KICK_W
        lines.append(f"ik{n} 0 {node.replace('xd.', 'xosck.', 1)} pwl(0 0 {tk:.6e} 0 {tk + KICK_W / 2:.6e} {i:.4g} {tk + KICK_W:.6e} 0)")
    return "\n".join(lines) + "\n"


def kick_times():
    """Kick n at 0.25 ns past a clock edge of the sampler plus a golden-ratio share of 6.4 GHz's
    period, so the kicks fall across the oscillator's cycle."""
    k0 = math.ceil((T_KICK0 - 1.35e-9) / T_KICK)
    return [1.35e-9 + (k0 + n) * T_KICK + (n * 0.618034 % 1) / F_LOCK for n in range(len(KICKS))]


def lock(c, band, vx, kicked, out):
    """The lock band at vx, then vx +/- 50 mV; with kicked, a second copy takes the kicks."""
    t_kicks = kick_times()
    t_hold = t_kicks[-1] + T_KICK if kicked else T_SETTLE
    tend = t_hold + 2 * T_KV
    vc = [(0, vx), (t_hold, vx + DV_KVCO), (t_hold + T_KV, vx - DV_KVCO)]
    copy2 = SURROUND.replace("{s}", "k") + kick_sources(c, t_kicks) if kicked else ""
    tap = [f"v(xosc.{n})" for n in ("d1n", "ga1p", "ga1n", "xcore.sa1", "xcore.nda")]
    deck = f"""* model bench, lock: band {band} at vctl {vx:.4f} V{', with a kicked copy' if kicked else ''}, {c['name']} corner
{include(c)}
.option method=trap rshunt=1e8
{sources(c, vc, [(0, band)])}{SURROUND.replace('{s}', '')}{copy2}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d4p) v(d4n) v(g1p) v(g1n) {' '.join(tap)} {'v(d4pk) v(d4nk)' if kicked else ''}
tran 1p {tend:.6g} 0 3p
let d4 = v(d4p) - v(d4n)
let gd = v(xosc.ga1p) - v(xosc.ga1n)
wrdata lock.dat d4 {'v(d4pk)-v(d4nk)' if kicked else ''} v(d4p) v(g1p) gd {' '.join(tap)}
.endc
.end
"""
    bl.run(c, "lock", deck, minutes=12)
    w = read(c["dir"] / "lock.dat")
    t = w["time"]
    a = (t >= t_hold - 2e-9) & (t <= t_hold)
    out["d4_amp"] = float((w["v(d4p)"][a].max() - w["v(d4p)"][a].min()) / 2)
    out["d4_dc"] = float(w["v(d4p)"][a].mean())
    out["g1_amp"] = float((w["v(g1p)"][a].max() - w["v(g1p)"][a].min()) / 2)
    out["g1_dc"] = float(w["v(g1p)"][a].mean())
    f0 = freq(t, w["d4"], t_hold - T_MEAS, t_hold)
    f_hi = freq(t, w["d4"], t_hold + T_KV - T_MEAS, t_hold + T_KV)
    f_lo = freq(t, w["d4"], tend - T_MEAS, tend)
    out["f_lock_free"] = f0
    out["kvco_lock"] = (f_hi - f_lo) / (2 * DV_KVCO)
    return w, t_kicks


def isf(w, t_kicks):
    """Phase shift per kick (rad/C): the kicked copy's d4 crossings against the other's, paired by
    time, averaged over the second half of each kick's slot, away from the sampler's clock edges;
    and the kicked device's local phase (rad, from its gate pair's rising crossing)."""
    t = w["time"]
    ref = np.sort(np.concatenate([crossings(t, w["d4"]), crossings(t, w["d4"], rising=False)]))
    kck = np.sort(np.concatenate([crossings(t, w["v(d4pk)-v(d4nk)"]), crossings(t, w["v(d4pk)-v(d4nk)"], rising=False)]))
    near = kck[np.clip(np.searchsorted(kck, ref), 1, len(kck) - 1)]
    prev = kck[np.clip(np.searchsorted(kck, ref) - 1, 0, len(kck) - 1)]
    lag = np.where(np.abs(near - ref) < np.abs(prev - ref), near - ref, prev - ref)
    edges = np.arange(1.1e-9, t[-1], T_REF / 2)
    clean = np.array([np.min(np.abs(x - edges - 0.1e-9)) > 0.2e-9 for x in ref])
    per = 2 * np.mean(np.diff(ref[(ref > t_kicks[0] - 3e-9) & (ref < t_kicks[0])]))

    def shift(a, b):
        s = (ref > a) & (ref < b) & clean
        if s.sum() < 2:
            raise bl.BenchError(f"isf: fewer than 2 clean crossings in {a * 1e9:.2f}..{b * 1e9:.2f} ns")
        return float(np.mean(lag[s]))
    gate = crossings(t, w["gd"])
    h, phase = [], []
    before = shift(t_kicks[0] - 1e-9, t_kicks[0])
    for n, tk in enumerate(t_kicks):
        after = shift(tk + 0.5e-9, t_kicks[n + 1] if n + 1 < len(t_kicks) else tk + T_KICK)
        h.append(-2 * math.pi * (after - before) / per / KICK_Q)
        g = gate[gate <= tk]
        phase.append(2 * math.pi * ((tk - g[-1]) / per % 1) if len(g) else 0.0)
        before = after
    return np.array(h), np.array(phase), per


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


def osc_phase_noise(c, w, t_kicks, out):
    """L(f) = sum over devices of <h^2 S_i> / (2 (2 pi f)^2), white; flicker from <h sqrt(K)>^2."""
    h, ph, per = isf(w, t_kicks)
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
    t1 = T_START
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
tran 1p {tend:.6g} 0 3p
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
    t0 = 2e-9
    tend = t0 + PFD_LEADS * T_REF
    deck = f"""* model bench, pfd: pfd_dz into fll_pump, {c['name']} corner
{include(c, ())}
vsup vdd 0 {vdd}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
vrf rfs 0 pulse(0 {vdd} {t0:.6g} 40p 40p {T_REF / 2 - 40e-12:.6g} {T_REF:.6g})
rrf rfs ref 100
vdv dvs 0 pulse(0 {vdd} {t0 + lead0:.6g} 40p 40p {(T_REF - PFD_STEP) / 2 - 40e-12:.6g} {T_REF - PFD_STEP:.6g})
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
        r = t0 + k * T_REF
        e = lead0 - k * PFD_STEP
        s = (t >= r + min(0, e) - 0.2e-9) & (t <= r + max(0, e) + 2e-9)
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
    tend = 14e-9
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
tran 1p {tend:.6g} 0 3p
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
        xb = xb[xb > 4e-9]
        if len(xb) < 2 or len(xa) < 2:
            raise bl.BenchError(f"div: too few edges on {b}")
        pa = np.mean(np.diff(xa[xa > 4e-9]))
        d = [(e - xa[xa < e][-1]) % pa for e in xb]
        total += float(np.mean(d))
        out[f"div_{b}_ps"] = float(np.mean(d)) * 1e12
    out["div_delay"] = total
    p = np.mean(np.diff(crossings(t, w["dv"])[-2:]))
    out["div_ratio"] = float(p * F_LOCK)
    if abs(out["div_ratio"] - N_DIV) > 0.1:
        raise bl.BenchError(f"div: div32 divides by {out['div_ratio']:.2f}")
    return out


def quad(c, out):
    """trim_step: two quad_buf copies (codes 0 and 15) from one sine at the lock run's g1.
    cmp_slope, cmp_offset, dac_step: three phase_cmp copies from CML sources (0.1 V a side
    through 200 ohm), at I/Q spacings 85 and 95 degrees with the offset DAC at code 16 and at 85
    degrees with code 20; preamplifier 2's output qp2 - qn2, where the DAC acts, just before the
    second decision (clk's falling edge)."""
    vdd = c["vdd"]
    spac = (85, 95, 85)
    codes = (16, 16, 20)
    ibs = ("ib_cmp", "ib_lf", "ib_fll")
    cmp = "\n".join(
        f"vi{k}p i{k}p 0 sin(1.0 0.1 {F_LOCK:.6g} 0 0 0)\nvi{k}n i{k}n 0 sin(1.0 -0.1 {F_LOCK:.6g} 0 0 0)\n"
        f"vq{k}p q{k}p 0 sin(1.0 0.1 {F_LOCK:.6g} 0 0 {-d})\nvq{k}n q{k}n 0 sin(1.0 -0.1 {F_LOCK:.6g} 0 0 {-d})\n"
        f"rip{k} i{k}p ci{k}p 200\nrin{k} i{k}n ci{k}n 200\nrqp{k} q{k}p cq{k}p 200\nrqn{k} q{k}n cq{k}n 200\n"
        f"xc{k} ci{k}p ci{k}n cq{k}p cq{k}n 0 clk {ibs[k]} "
        + " ".join("vdd" if codes[k] >> b & 1 else "0" for b in range(5)) + f" pe{k} vdd 0 phase_cmp"
        for k, d in enumerate(spac))
    tdec = 2e-9 + 5e-9 + 10e-9
    deck = f"""* model bench, quad: trim step and the phase comparator's slope, {c['name']} corner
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
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
{cmp}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {tdec + 0.1e-9:.6g} 0 3p
let o0 = v(o0p) - v(o0n)
let o15 = v(o15p) - v(o15n)
wrdata quad.dat o0 o15
{chr(10).join(f"let l{k} = v(xc{k}.qp2) - v(xc{k}.qn2){chr(10)}meas tran lab{k} find l{k} at={tdec - 0.1e-9:.6g}" for k in range(3))}
.endc
.end
"""
    log = bl.run(c, "quad", deck, minutes=5)
    w = read(c["dir"] / "quad.dat")
    t = w["time"]
    a, b = 2e-9, 4e-9
    x0, x15 = crossings(t, w["o0"]), crossings(t, w["o15"])
    x0 = x0[(x0 > a) & (x0 < b)]
    d = np.mean([x15[x15 > x - 20e-12][0] - x for x in x0])
    out["trim_step"] = float(d * F_LOCK * 360 / 15)
    lv = [bl.measured(log, f"lab{k}") for k in range(3)]
    out["cmp_slope"] = float((lv[1] - lv[0]) / (spac[1] - spac[0]))
    out["cmp_offset"] = float((lv[0] + lv[1]) / 2)
    out["dac_step"] = float((lv[2] - lv[0]) / (codes[2] - codes[0]))
    return out


def inband(c, out):
    """The in-band current noise at the filter input (A^2/Hz, white): the held pair's kT/C noise
    and ref_buf's edge noise, each sampled once a reference period, and the pump's own noise
    while it is on."""
    vdd = c["vdd"]
    deck = f"""* model bench, in-band noise: sampler tracking, pump on, ref_buf at its trip point, {c['name']} corner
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
.control
set num_threads=1
noise v(hp,hn) vsp dec 10 1e5 1e11
let s = noise2.onoise_total
echo inb kt $&s
noise v(io) vip dec 10 1e6 1e7
let s = noise3.onoise_spectrum[0]
let s10 = noise3.onoise_spectrum[length(noise3.onoise_spectrum)-1]
echo inb pump $&s $&s10
noise v(ref) vrin dec 10 1e5 1e11
let s = noise6.onoise_total
echo inb ref $&s
.endc
.end
"""
    log = bl.run(c, "inband", deck, minutes=3)
    r = noise_lines(log, "inb")
    # the pump's noise at 1 MHz, the loop's band, with what flicker it carries there
    s_kt, s_pump, s_ref = r["kt"][0] ** 2, r["pump"][0] ** 2, r["ref"][0] ** 2
    out["pump_noise_10m"] = r["pump"][1] ** 2
    k_h = out["hold_frac"] * out["gm_ss"] / 2
    kpd = k_h * out["ad"]
    sigma_t2 = s_ref / out["ref_slew"] ** 2
    parts = {"kt": 2 * T_REF * k_h ** 2 * s_kt,
             "ref": 2 * T_REF * (kpd * 2 * math.pi * F_LOCK) ** 2 * sigma_t2,
             "pump": out["hold_frac"] * s_pump}
    for k, v in parts.items():
        out[f"in_{k}"] = v
    out["held_kt_mv"] = 1e3 * math.sqrt(s_kt)
    out["ref_jitter_fs"] = 1e15 * math.sqrt(sigma_t2)
    out["in_inband"] = sum(parts.values())
    return out


KEYS = ["f_ref", "n_div", "vctl_pts"] + [f"f_band{b}" for b in BANDS] + [
    "kvco_lock", "ad", "gm_ss", "hold_frac", "i_fll_up", "i_fll_dn", "dead_zone", "div_delay",
    "r_lf", "c1_lf", "c2_lf", "v_pre", "rail_hi", "rail_lo", "inner_hi", "inner_lo", "cmp_slope",
    "cmp_offset", "iq_raw", "iq_dvctl", "trim_step", "dac_step", "pn_osc_1m", "pn_osc_corner",
    "in_inband", "temp"]
NOISE_KEYS = ("pn_osc_1m", "pn_osc_corner", "in_inband")
# keys whose circuit is not in the cells yet: the bench fails naming them, never types a value
ABSENT = {"inner_hi": "loop_filter has no inner window comparator",
          "inner_lo": "loop_filter has no inner window comparator",
}


def bench():
    import datetime
    import time
    c = bl.corner()
    # noise at typ alone, where the specification sets jitter: the kicked copy doubles the lock run
    noise = c["name"] == "typ"
    out, clock = {}, {}
    t = time.time()
    f, (band, vx) = table(c, out)
    clock["table"] = time.time() - t
    t = time.time()
    w, t_kicks = lock(c, band, vx, noise, out)
    clock["lock"] = time.time() - t
    out["band_lock"], out["vctl_lock"] = band, vx
    for name, step in (("det", det), ("filt", filt), ("pump", pump), ("pfd", pfd), ("div", div), ("quad", quad)):
        t = time.time()
        step(c, out)
        clock[name] = time.time() - t
    if noise:
        t = time.time()
        h, ph = osc_phase_noise(c, w, t_kicks, out)
        inband(c, out)
        clock["noise"] = time.time() - t
        with open(c["dir"] / "isf.csv", "w") as fh:
            fh.write("class,node,phase_rad,h_rad_per_c\n")
            for (cls, node), p, v in zip(KICKS, ph, h):
                fh.write(f"{cls},{node},{p:.5f},{v:.6g}\n")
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
    bl.main(bench)
