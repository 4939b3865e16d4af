#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
from benchlib import BenchError  # noqa: E402

failed = []


def check(name, ok):
    print(("ok    " if ok else "FAIL  ") + name)
    if not ok:
        failed.append(name)


def raises(name, fn):
    try:
        fn()
    except BenchError:
        check(name, True)
        return
    check(name, False)


def record(f_osc=6.4e9, gap=None):
    """Ten reference cycles: ref rising at 1 ns + k 5 ns, x at f_osc, div32 at f_osc / 32 with
    its rise 100 ps after ref's, vctl 0.6 V + 1 mV a ns, C1 0.6 V + 2 mV a ns."""
    t = np.arange(0, 51.5e-9, 1e-12)
    ref = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 200e6 * (t - 1e-9)) + 1e-9)
    x = np.sin(2 * np.pi * f_osc * (t - 1e-9 - 20e-12))
    if gap is not None:
        x[(t > gap) & (t < gap + 1 / f_osc)] = -1
    div = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * f_osc / 32 * (t - 1.1e-9)) + 1e-9)
    return t, x, ref, 0.6 + 1e6 * t, 0.6 + 2e6 * t, div


rows = loop.cycles(*record())
check("ten whole cycles", len(rows) == 10)
check("32 oscillator cycles and one div32 edge in each", all(r["count"] == 32 and r["div"] == 1 for r in rows))
check("frequency 6.4 GHz within 1e-6", all(abs(r["f"] / 6.4e9 - 1) < 1e-6 for r in rows))
# the span runs from the crossing nearest one ref edge (20 ps after it) to the one nearest the next
check("vctl's mean over the cycle within 1 uV", all(abs(r["v"] - (0.6 + 1e6 * (r["t"] + 20e-12 + 2.5e-9))) < 1e-6 for r in rows))
check("C1 at the cycle's start within 1 uV", all(abs(r["c1"] - (0.6 + 2e6 * r["t"])) < 1e-6 for r in rows))
rows = loop.cycles(*record(gap=18.3e-9))
check("a missing crossing reads 31 in its cycle", [r["count"] for r in rows][3] == 31
      and sum(r["count"] == 32 for r in rows) == 9)
rows = loop.cycles(*record(f_osc=3.2e9))
check("half the frequency reads 16 a cycle, and div32 one edge in two cycles",
      [r["count"] for r in rows] == [16] * 10 and [r["div"] for r in rows] == [1, 0] * 5)
t, x, ref, v, c1, div = record()
raises("a record with no reference edge fails", lambda: loop.cycles(t, x, 0 * ref, v, c1, div))

phase = np.array([-4.0, -3.1, -2.4, -1.8, -1.3, -0.9])
check("correction: slope 2 uV/ps", abs(loop.correction(phase, 2e-6 * phase + 1e-6) - 2e-6) < 1e-12)
check("correction: reversed sign reads -2 uV/ps", abs(loop.correction(phase[::-1], -2e-6 * phase[::-1]) + 2e-6) < 1e-12)
raises("correction: unequal lengths fail", lambda: loop.correction(phase, phase[:-1]))
raises("correction: a phase that does not move fails", lambda: loop.correction(0 * phase, phase))

with tempfile.TemporaryDirectory() as d:
    good = Path(d) / "good.wrdata"
    good.write_text(" time v(a)\n 0 1\n 1e-12 2\n")
    check("columns: a wrdata file reads", list(loop.columns(good)) == ["time", "v(a)"])
    bad = Path(d) / "bad.wrdata"
    bad.write_text(" time v(a)\n 0 1\n 1e-12 x\n")
    raises("columns: a garbled number fails", lambda: loop.columns(bad))
    short = Path(d) / "short.wrdata"
    short.write_text(" time v(a) v(b)\n 0 1\n 1e-12 2\n")
    raises("columns: a missing column fails", lambda: loop.columns(short))
    raises("columns: a missing file fails", lambda: loop.columns(Path(d) / "none.wrdata"))

# the kick fit (model.kick_fit) on records of known frequency: the kick run's clock and windows,
# d4 a sine whose stable (falling) crossing sits 20 ps after ref's first measured rise
import model  # noqa: E402

p = model.kick_plan(model.KICK_T0)
t = np.arange(0, p["t_end"], 0.5e-12)
lvl = np.zeros_like(t)
for k, e in enumerate(p["edges"]):
    lvl = np.where(t >= e, 1.0 - k % 2, lvl)
vref = 1.2 * lvl
t_mid = np.mean(p["windows"])


def kick_record(f_of_t):
    ph = np.concatenate([[0], np.cumsum(f_of_t(t[1:]) * np.diff(t))])
    ph -= np.interp(model.KICK_T0 + 2.5e-9 + 20e-12, t, ph) + 0.5
    return {"time": t, "d4": np.sin(2 * np.pi * ph), "v(ref)": vref}


k = model.kick_fit(kick_record(lambda s: 6.402e9 + 0 * s), p["windows"], 1.2, True)
check(f"kick fit: 6.402 GHz, no kick: f_c within 1 kHz, kick under 1 kHz ({k['f_c'] / 1e9:.7f} GHz, "
      f"{np.hypot(k['fc'], k['fs']):.0f} Hz)", abs(k["f_c"] - 6.402e9) < 1e3 and np.hypot(k["fc"], k["fs"]) < 1e3)
k = model.kick_fit(kick_record(lambda s: 6.4e9 + 0 * s), p["windows"], 1.2, True)
check(f"kick fit: at 6.4 GHz the hold phases 20 ps and a quarter period earlier each group "
      f"({', '.join(f'{x * 1e12:.2f}' for x in k['x'])} ps)",
      np.all(np.abs(k["x"] - (20e-12 - 39.0625e-12 * np.arange(len(k["x"])) + 78.125e-12) % 156.25e-12
                    + 78.125e-12) < 0.5e-12))
k = model.kick_fit(kick_record(lambda s: 6.402e9 + 0.1e6 * (s - t_mid) / 1e-9), p["windows"], 1.2, True)
check(f"kick fit: a drift of 0.1 MHz a ns reads {k['drift'] / 1e15:.4f}, kick under 1 kHz",
      abs(k["drift"] / 1e15 - 0.1) < 1e-3 and np.hypot(k["fc"], k["fs"]) < 1e3)
# a kick of 0.5 MHz cos(2 pi x/P) in each window, x its group's hold phase as planned
xg = [20e-12 - g * 39.0625e-12 for g in range(len(p["windows"]))]


def kicked(s):
    f = np.full_like(s, 6.4e9)
    for (a, b), x in zip(p["windows"], xg):
        f[(s >= a) & (s < b)] += 0.5e6 * np.cos(2 * np.pi * x * 6.4e9)
    return f


k = model.kick_fit(kick_record(kicked), p["windows"], 1.2, True)
check(f"kick fit: 0.5 MHz cos(2 pi x/P) reads fc {k['fc'] / 1e6:.4f}, fs {k['fs'] / 1e6:.4f} MHz",
      abs(k["fc"] - 0.5e6) < 0.01e6 and abs(k["fs"]) < 0.01e6 and abs(k["f_c"] - 6.4e9) < 0.01e6)

print(f"{len(failed)} failed")
sys.exit(1 if failed else 0)
