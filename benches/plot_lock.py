#!/usr/bin/env python3
"""Plot the loop bench's phase error against time: docs/plots/lock_typ.png.

usage: plot_lock.py PHASE_CSV OUT_PNG [TITLE]
PHASE_CSV is the file that `edges phase --out` wrote in the loop bench's run folder (a comment
line, a header t_ref_ns,phase_ps, then one row a reference cycle). The phase error is drawn
against its settled value (the mean of the last ten cycles), as the bench's figures are.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(args):
    if len(args) not in (2, 3):
        sys.exit(__doc__)
    rows = []
    with open(args[0]) as f:
        lines = [line for line in f if not line.startswith("#")]
    if not lines or lines[0].strip() != "t_ref_ns,phase_ps":
        sys.exit(f"plot_lock.py: {args[0]} has no header t_ref_ns,phase_ps")
    for number, line in enumerate(lines[1:], 2):
        try:
            t, p = (float(x) for x in line.split(","))
        except ValueError:
            sys.exit(f"plot_lock.py: {args[0]}: row {number} is not two numbers: {line.strip()!r}")
        rows.append((t, p))
    if len(rows) < 11:
        sys.exit(f"plot_lock.py: {args[0]} has {len(rows)} cycles, fewer than 11")
    final = sum(p for _, p in rows[-10:]) / 10
    t0 = rows[0][0]
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot([t - t0 for t, _ in rows], [p - final for _, p in rows], ".-", ms=3, lw=0.8)
    ax.axhline(0, color="0.6", lw=0.6)
    ax.set_xlabel("time after the first hold (ns)")
    ax.set_ylabel("phase error (ps)")
    ax.set_title(args[2] if len(args) == 3 else "Fortiq loop, transistors, typical corner")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(args[1])


if __name__ == "__main__":
    main(sys.argv[1:])
