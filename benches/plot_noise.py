#!/usr/bin/env python3
"""plot_noise.py NOISE.csv OUT.png TITLE: phase noise by source from fortiq_model --noise-csv
(first column the offset in Hz, then one column a source in dBc/Hz, names in the header, the
total last)."""

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"osc": "oscillator", "tune": "tuning path", "kt": "sampler kT/C", "pump": "ss_pump",
          "ref": "ref_buf", "filter": "filter"}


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
        label = name.replace("_dbc_hz", "")
        label = LABELS.get(label, label.replace("_", " "))
        ax.semilogx(off, [r[k] for r in body], lw=2 if label == "total" else 1, label=label)
    top = max(r[-1] for r in body)
    ax.set_ylim(min(r[-1] for r in body) - 40, top + 10)
    ax.set_xlabel("offset from 6.4 GHz, Hz")
    ax.set_ylabel("L(f), dBc/Hz")
    ax.set_title(sys.argv[3].replace("\\n", "\n"), fontsize=9)   # a two-character \n breaks the line
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left", ncol=2)
    fig.tight_layout()
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
