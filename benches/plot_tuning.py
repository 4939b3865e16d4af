#!/usr/bin/env python3
"""usage: plot_tuning.py OSC_OUTPUT CORNER [PNG]  (the osc bench's name = number lines at one corner)"""
import re
import sys


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    corner = sys.argv[2]
    out = sys.argv[3] if len(sys.argv) > 3 else f"docs/plots/tuning_{corner}.png"
    f = {}
    for band, v, ghz in re.findall(r"(?m)^\s*f_b(\d)_v(\d\d)_ghz\s*=\s*(\S+)", open(sys.argv[1]).read()):
        f.setdefault(int(band), {})[int(v) / 10] = float(ghz)
    if len(f) != 8 or any(len(c) < 3 for c in f.values()):
        sys.exit("plot_tuning: expected 8 bands of at least 3 vctl points")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("plot_tuning: matplotlib is not installed; no plot written")
    fig, ax = plt.subplots(figsize=(5, 4))
    for band in sorted(f):
        vs = sorted(f[band])
        ax.plot(vs, [f[band][v] for v in vs], "o-", label=f"band {band}")
    ax.axhspan(6.30, 6.50, color="0.9", label="6.30..6.50 GHz")
    ax.set_xlabel("vctl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"DVCO tuning, schematic, osc bench at {corner}")
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


if __name__ == "__main__":
    main()
