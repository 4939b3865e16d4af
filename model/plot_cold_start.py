#!/usr/bin/env python3
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_cold_start.py TRACE_CSV PNG TITLE")
    src, png, title = sys.argv[1:]
    title = title.replace("\\n", "\n")   # a two-character \n breaks the line
    with open(src) as f:
        rows = list(csv.DictReader(line for line in f if not line.startswith("#")))
    if not rows:
        sys.exit(f"plot_cold_start.py: no rows in {src}")
    t = [float(r["t_us"]) for r in rows]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                   gridspec_kw={"height_ratios": [3, 1]})
    ax1.plot(t, [float(r["vctl_v"]) for r in rows], lw=0.6, label="vctl")
    ax1.plot(t, [float(r["vc1_v"]) for r in rows], lw=1.2, label="C1")
    ax1.set_ylabel("V")
    ax1.legend(loc="upper right", fontsize=8)
    ax1.grid(alpha=0.3)
    ax2.step(t, [int(r["band"]) for r in rows], where="post", lw=1, label="band")
    ax2.step(t, [4 * int(r["lock"]) for r in rows], where="post", lw=1, label="lock x4")
    ax2.set_ylabel("code")
    ax2.set_xlabel("time, us")
    ax2.legend(loc="upper right", fontsize=8)
    ax2.grid(alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main()
