#!/usr/bin/env python3
"""Tuning curves from the ring bench's table: f against vctrl for every band.

    python3 bench/plot_tuning.py TUNING_CSV PNG

TUNING_CSV is the ring bench's tuning_CORNER_TEMP.csv (band, vctrl, f_ghz) in its run folder.
"""
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(src, png):
    d = np.genfromtxt(src, delimiter=",", names=True)
    fig, ax = plt.subplots(figsize=(6, 4.5))
    for b in np.unique(d["band"]):
        s = d[d["band"] == b]
        o = np.argsort(s["vctrl"])
        ax.plot(s["vctrl"][o], s["f_ghz"][o], "-", lw=0.8, color=plt.cm.viridis(b / 31))
    ax.axhspan(3.52, 4.48, color="grey", alpha=0.12, label="3.52 to 4.48 GHz")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"bosring ring, 32 bands ({src.split('/')[-1]})", fontsize=9)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
