#!/usr/bin/env python3
"""sspd_stress.py SAMPLER.sp VDD STRESS.txt...: largest |Vgs| and |Vgd| of every MOS in the sampler
and its dummy (instances xs and xd of benches/sspd_unit.sp) over one reference cycle, 6..11 ns,
over all the runs given (one a sampling phase). --nodes SAMPLER.sp prints the vectors to save.

Devices and their nodes come from the subcircuit's own lines; port nodes map to the bench's nets.
Prints the worst device of each kind and the margin to the corner's supply; exits 1 when a
node is missing from STRESS.txt (a device not measured is a failure, not a pass).
"""
import re
import sys
import numpy as np

BENCH = {"xs": {"inp": "d4pi", "inn": "d4ni", "clk": "refb", "clkb": "ref", "outp": "hp",
                "outn": "hn", "vdd": "vdd", "vss": "0"},
         "xd": {"inp": "d4pi", "inn": "d4ni", "clk": "ref", "clkb": "refb", "outp": "dp",
                "outn": "dn", "vdd": "vdd", "vss": "0"}}


def devices(path):
    ports, out = None, []
    for line in open(path):
        f = line.split(";")[0].split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            ports = [p.lower() for p in f[2:]]
        elif f[0].lower().startswith("xm") and len(f) > 5 and "mos" in f[5]:
            out.append((f[0].lower(), [n.lower() for n in f[1:5]]))
    return ports, out


def nodes(path):
    """The wrdata vector list the stress check needs (sspd_run.sh puts it into the deck)."""
    ports, devs = devices(path)
    want = set()
    for inst, pm in BENCH.items():
        for _, ns in devs:
            for n in ns[:3]:
                net = pm[n] if n in ports else f"{inst}.{n}"
                if net != "0":
                    want.add(f"v({net})")
    return " ".join(sorted(want))


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--nodes":
        print(nodes(sys.argv[2]))
        return
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    ports, devs = devices(sys.argv[1])
    vdd = float(sys.argv[2])
    worst = {}
    for path in sys.argv[3:]:
        with open(path) as fh:
            names = [n.lower() for n in fh.readline().split()]
        d = np.loadtxt(path, skiprows=1)
        col = {n: d[:, i] for i, n in enumerate(names)}
        t = col["time"]
        if t[-1] < 11e-9:
            sys.exit(f"sspd_stress: {path} ends before 11 ns")
        m = (t >= 6e-9) & (t <= 11e-9)

        def v(inst, node):
            net = BENCH[inst][node] if node in ports else f"{inst}.{node}"
            if net == "0":
                return np.zeros(m.sum())
            key = f"v({net})"
            if key not in col:
                sys.exit(f"sspd_stress: {key} not in {path}")
            return col[key][m]

        for inst in BENCH:
            for name, (dn, gn, sn, _) in devs:
                g, dd, s = v(inst, gn), v(inst, dn), v(inst, sn)
                k = f"{inst}.{name}"
                a, b = worst.get(k, (0.0, 0.0))
                worst[k] = (max(a, np.abs(g - s).max()), max(b, np.abs(g - dd).max()))
    rows = [(k, a, b) for k, (a, b) in worst.items()]
    for i, what in ((1, "vgs"), (2, "vgd")):
        w = max(rows, key=lambda r: r[i])
        print(f"{what}_max_v = {w[i]:.4f}")
        print(f"{what}_max_device = {w[0]}")
    worst = max(max(r[1], r[2]) for r in rows)
    print(f"stress_margin_mv = {1e3 * (vdd - worst):.1f}")
    for r in sorted(rows, key=lambda r: -max(r[1], r[2])):
        print(f"# {r[0]:10s} vgs {r[1]:.3f}  vgd {r[2]:.3f}")


if __name__ == "__main__":
    main()
