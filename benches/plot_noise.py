#!/usr/bin/env python3
"""plot_noise.py NOISE.csv OUT.png TITLE: phase noise by source from fortiq_model --noise-csv
(first column the offset in Hz, then one column a source in dBc/Hz, names in the header)."""

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_noise.py NOISE.csv OUT.png TITLE")
    with open(sys.argv[1]) as f:
        rows = list(csv.reader(r for r in f if not r.startswith("#")))
    head, body = rows[0], [[float(x) for x in r] for r in rows[1:] if r]
    if len(head) < 2 or len(body) < 2:
        sys.exit(f"plot_noise: {sys.argv[1]} has no sources")
    off = [r[0] for r in body]
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for k, name in enumerate(head[1:], 1):
        label = name.replace("_dbc_hz", "").replace("_", " ")
        ax.semilogx(off, [r[k] for r in body], lw=2 if label == "total" else 1, label=label)
    ax.set_xlabel("offset from 6.4 GHz, Hz")
    ax.set_ylabel("L(f), dBc/Hz")
    ax.set_title(sys.argv[3], fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
