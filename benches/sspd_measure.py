#!/usr/bin/env python3
"""sspd_measure.py OUT.txt AMP: figures from one sspd_unit run (wrdata, single scale, names).

Windows follow the bench: ref rises at 1, 6, 11 ns and falls at 3.5, 8.5 ns.
  iavg_ua    mean current into vctl over one reference cycle, 5.8..10.8 ns (pump on 6..8.5 ns)
  q_cyc_fc   the same as charge a cycle
  kick_*_fc  charge into the sampler pair (main + dummy) on d4p / d4n in 6.0-0.05..6.0+0.3 ns
             (ref rise) and 8.5-0.05..8.5+0.3 ns (ref fall); cm = mean of the sides, dm = half
             the difference. Meaningful with AMP = 0 (no capacitive signal current).
  c_trk_ff / c_hld_ff  d4p's load capacitance (main + dummy) from the 6.4 GHz phasors of v and i
             over 8 VCO periods while the main sampler tracks (4.0..5.25 ns) and holds (6.5..7.75)
  droop_mv   held difference hp-hn at 8.4 ns minus at 6.15 ns; ripple_mv its peak-peak in between
"""
import sys
import numpy as np

def load(path):
    with open(path) as f:
        names = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != len(names):
        sys.exit("sspd_measure: garbled %s" % path)
    return {n.lower(): d[:, i] for i, n in enumerate(names)}

def integ(t, y, a, b):
    m = (t >= a) & (t <= b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return np.trapezoid(yy, tt)

def phasor(t, y, a, b, f):
    tt = np.linspace(a, b, 4001)
    yy = np.interp(tt, t, y)
    return 2 * np.trapezoid(yy * np.exp(-2j * np.pi * f * tt), tt) / (b - a)

def main():
    if len(sys.argv) != 3:
        sys.exit("usage: sspd_measure.py OUT.txt AMP")
    w = load(sys.argv[1])
    amp = float(sys.argv[2])
    t = w["time"]
    if t[-1] < 10.8e-9:
        sys.exit("sspd_measure: run too short")
    ivc = -w["i(vim)"]         # Vim runs vc -> vctl: minus its current is what the pump puts into vctl
    q = integ(t, ivc, 5.8e-9, 10.8e-9)
    print("iavg_ua = %.5f" % (q / 5e-9 * 1e6))
    print("q_cyc_fc = %.4f" % (q * 1e15))
    ip, inn = w["i(vip)"], w["i(vin)"]     # Vip runs d4p -> the samplers: current into them
    for name, e in (("rise", 6.0e-9), ("fall", 8.5e-9)):
        qp = integ(t, ip, e - 0.05e-9, e + 0.3e-9)
        qn = integ(t, inn, e - 0.05e-9, e + 0.3e-9)
        print("kick_%s_p_fc = %.4f" % (name, qp * 1e15))
        print("kick_%s_n_fc = %.4f" % (name, qn * 1e15))
        print("kick_%s_cm_fc = %.4f" % (name, (qp + qn) / 2 * 1e15))
        print("kick_%s_dm_fc = %.4f" % (name, (qp - qn) / 2 * 1e15))
    if amp > 0:
        f = 6.4e9
        for name, (a, b) in (("trk", (4.0e-9, 5.25e-9)), ("hld", (6.5e-9, 7.75e-9))):
            V = phasor(t, w["v(d4p)"], a, b, f)
            I = phasor(t, ip, a, b, f)
            y = I / V
            print("c_%s_ff = %.3f" % (name, y.imag / (2 * np.pi * f) * 1e15))
            print("g_%s_us = %.3f" % (name, y.real * 1e6))
    dv = w["v(hp)"] - w["v(hn)"]
    d0 = np.interp(6.15e-9, t, dv); d1 = np.interp(8.4e-9, t, dv)
    m = (t >= 6.15e-9) & (t <= 8.4e-9)
    print("held_mv = %.3f" % (d0 * 1e3))
    print("droop_mv = %.4f" % ((d1 - d0) * 1e3))
    print("ripple_mv = %.4f" % ((dv[m].max() - dv[m].min()) * 1e3))
    print("held_cm_v = %.4f" % np.interp(7e-9, t, (w["v(hp)"] + w["v(hn)"]) / 2))

if __name__ == "__main__":
    main()
