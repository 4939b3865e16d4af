#!/usr/bin/env python3
"""pfd_measure.py RUN VDD: reduce a pfd_unit run (RUN/pfd_unit.dat, RUN/pfd_unit.log).

For each ref rising edge t_r, the nearest div rising edge t_d gives the lead e = t_d - t_r
(positive: ref leads, up side). In the window [t_r - 1.5 ns, t_r + 2 ns]:
  width of up, dn  = time above vdd/2,
  reset width      = the shorter of the qu and qd pulses (the lagging flip-flop's),
  peak of up, dn   = highest level reached.
Dead zone: the lead |e| at which the output's peak first reaches vdd/2 (linear interpolation
between comparisons): dead_zone_*; and the zero of a line fitted to width against |e| over the
comparisons with a width above 40 ps: dead_zone_fit_*. Rail to rail: a pulse whose peak lies
between 10% and 90% of vdd is a runt; runts_* counts them and runt_lead_*_ps gives the lead of
the largest. slip (qu or qd): its width at the smallest and the largest |lead|. Prints
name = value lines; exits 1 if a figure can't be formed.
"""
import sys
import numpy as np

run, vdd = sys.argv[1], float(sys.argv[2])
with open(f"{run}/pfd_unit.dat") as f:
    names = f.readline().split()
d = np.loadtxt(f"{run}/pfd_unit.dat", skiprows=1)
col = {n.lower(): d[:, i] for i, n in enumerate(names)}
t = col["time"]
th = vdd / 2


def rising(v):
    i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def high_time(v, a, b):
    m = (t >= a) & (t <= b)
    tt, vv = t[m], v[m]
    hi = (vv[:-1] >= th) & (vv[1:] >= th)
    return float(np.sum(np.diff(tt)[hi]))


def peak(v, a, b):
    m = (t >= a) & (t <= b)
    return float(v[m].max())


ref, div = col["v(ref)"], col["v(div)"]
slip = col["v(slip)"]
up, dn = col["v(up)"], col["v(dn)"]
qu, qd = col["v(xpfd.qu)"], col["v(xpfd.qd)"]
tr, td = rising(ref), rising(div)
rows = []
for r in tr:
    if r + 2e-9 > t[-1] or len(td) == 0:
        continue
    dd = td[np.argmin(np.abs(td - r))]
    e = dd - r
    a, b = min(r, dd) - 0.2e-9, max(r, dd) + 1.8e-9
    rows.append((e, high_time(up, a, b), high_time(dn, a, b),
                 min(high_time(qu, a, b), high_time(qd, a, b)), peak(up, a, b), peak(dn, a, b),
                 high_time(slip, a, b)))
rows = np.array(rows)
if len(rows) < 10:
    sys.exit("pfd_measure: too few comparisons")
e, wu, wd, wr, pu, pd, ws = rows.T
print(f"comparisons = {len(rows)}")
print(f"reset_width_ps = {1e12 * np.median(wr):.1f}")
print(f"reset_width_min_ps = {1e12 * wr.min():.1f}")
print(f"reset_width_max_ps = {1e12 * wr.max():.1f}")
for name, w, s in (("up", wu, 1), ("dn", wd, -1)):
    x, y = s * e, w
    m = y > 40e-12
    if m.sum() < 3:
        sys.exit(f"pfd_measure: fewer than 3 {name} pulses")
    k, c = np.polyfit(x[m], y[m], 1)
    dz = -c / k
    pk = pu if name == "up" else pd
    o = np.argsort(x)
    xs, ps = x[o], pk[o]
    j = np.nonzero((ps[:-1] < th) & (ps[1:] >= th) & (xs[:-1] > 0))[0]
    if len(j) == 0:
        sys.exit(f"pfd_measure: {name} never reaches vdd/2")
    j = j[0]
    dzp = xs[j] + (th - ps[j]) * (xs[j + 1] - xs[j]) / (ps[j + 1] - ps[j])
    print(f"dead_zone_{name}_ps = {1e12 * dzp:.1f}")
    print(f"dead_zone_fit_{name}_ps = {1e12 * dz:.1f}")
    print(f"slope_{name} = {k:.3f}")
    # inside the dead zone (40 ps margin): the output must stay low
    inside = (x < dz - 40e-12)
    print(f"peak_{name}_inside_v = {np.max(np.where(inside, pu if name == 'up' else pd, 0)):.3f}")
    print(f"width_{name}_at_600ps_ps = {1e12 * y[np.argmin(np.abs(x - 600e-12))]:.1f}")
o = np.argsort(np.abs(e))
print(f"slip_width_at_lead_{1e12 * abs(e[o[0]]):.0f}ps_ps = {1e12 * ws[o[0]]:.1f}")
print(f"slip_width_at_lead_{1e12 * abs(e[o[-1]]):.0f}ps_ps = {1e12 * ws[o[-1]]:.1f}")
for name, pk in (("up", pu), ("dn", pd)):
    r = (pk > 0.1 * vdd) & (pk < 0.9 * vdd)
    print(f"runts_{name} = {int(r.sum())}")
    if r.any():
        j = np.argmax(np.where(r, pk, 0))
        print(f"runt_lead_{name}_ps = {1e12 * e[j]:.1f}")
        print(f"runt_peak_{name}_v = {pk[j]:.3f}")
for ei, a, b, c, p, q in zip(e, wu, wd, wr, pu, pd):
    print(f"# lead {1e12 * ei:7.1f} ps  up {1e12 * a:6.1f}  dn {1e12 * b:6.1f}  reset {1e12 * c:6.1f}  peaks {p:.2f} {q:.2f}")
