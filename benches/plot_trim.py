#!/usr/bin/env python3
"""Trim curve of quad_buf: output delay and phase against code, from benches/quad_trim.sp's
printed lines (trim code C delay_ps D ... pp_v P), one file a corner.

    python3 benches/plot_trim.py OUT.png typ:LOG [slow:LOG fast:LOG]

Degrees are at 6.4 GHz (1 degree = 0.434 ps). Needs matplotlib.
"""
import re
import sys

F_GHZ = 6.4


def read(path):
    rows = re.findall(r"(?m)^trim code (\d+) delay_ps (\S+) fall_ps \S+ pp_v (\S+)", open(path).read())
    if len(rows) != 16:
        sys.exit(f"plot_trim: {path}: expected 16 codes, found {len(rows)}")
    return [(int(c), float(d), float(p)) for c, d, p in rows]


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    curves = {}
    for arg in sys.argv[2:]:
        name, _, path = arg.partition(":")
        curves[name] = read(path)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.6))
    for name, rows in curves.items():
        d8 = rows[8][1]
        ax.plot([r[0] for r in rows], [(r[1] - d8) * F_GHZ * 360e-3 for r in rows], "o-", ms=3, label=name)
    ax.axhline(0, color="grey", lw=0.5)
    ax.set_xlabel("trim code")
    ax.set_ylabel("phase against code 8 (degrees at 6.4 GHz)")
    ax.set_title("quad_buf skew trim (schematic, buffer alone)")
    ax.grid(True, lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(sys.argv[1], dpi=90)


if __name__ == "__main__":
    main()
