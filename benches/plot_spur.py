#!/usr/bin/env python3
"""Lock transient of the spur bench: d4's stable crossing against ref's rising edge, one point a
reference cycle, from the phase.csv that benches/spur.py leaves in its run folder (written by
`edges phase --out`).

    python3 benches/plot_spur.py PHASE_CSV [docs/plots/spur_lock_typ.png] [TITLE]

Needs matplotlib.
"""
import sys


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    out = sys.argv[2] if len(sys.argv) > 2 else "docs/plots/spur_lock_typ.png"
    title = sys.argv[3] if len(sys.argv) > 3 else "spur bench, closed loop, typical"
    t, p = [], []
    for line in open(sys.argv[1]):
        if line.startswith("#") or line.startswith("t_ref") or not line.strip():
            continue
        a, b = line.split(",")
        t.append(float(a))
        p.append(float(b))
    if len(t) < 11:
        sys.exit("plot_spur: fewer than 11 reference cycles in %s" % sys.argv[1])
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("plot_spur: matplotlib is not installed; no plot written")
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(t, p, ".-")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("d4 crossing after ref rise (ps)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
