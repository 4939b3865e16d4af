#!/usr/bin/env python3
"""Dead-zone transfer of pfd_dz: up and dn pulse width against ref's lead over div, from
benches/pfd_measure.py's printed lines (# lead E ps up U dn D ...), one file a corner.

    python3 benches/plot_pfd.py OUT.png typ:TXT [slow:TXT fast:TXT]

dn is drawn negative, so the curve reads as the pump's net output against phase error.
Needs matplotlib.
"""
import re
import sys


def read(path):
    rows = re.findall(r"(?m)^# lead +(\S+) ps +up +(\S+) +dn +(\S+)", open(path).read())
    if len(rows) < 10:
        sys.exit(f"plot_pfd: {path}: too few comparisons")
    dz = re.search(r"(?m)^dead_zone_up_ps = (\S+)", open(path).read())
    return [(float(e), float(u) - float(d)) for e, u, d in rows], float(dz.group(1)) if dz else None


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for arg in sys.argv[2:]:
        name, _, path = arg.partition(":")
        rows, dz = read(path)
        e, w = zip(*sorted(rows))
        ax.plot(e, w, marker=".", label=f"{name} (dead zone {dz:.0f} ps)" if dz else name)
    ax.axhline(0, color="0.6", lw=0.5)
    ax.set_xlabel("lead of ref over div (ps)")
    ax.set_ylabel("up width - dn width (ps)")
    ax.set_title("pfd_dz into fll_pump, schematic (benches/pfd_unit.sp)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(sys.argv[1])


if __name__ == "__main__":
    main()
