"""Frequency response at the best trim word, from a trim bench run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from docalf import measure, poles

TARGETS = {"wide": measure.WIDE_TARGET_HZ, "narrow": measure.NARROW_TARGET_HZ}


def read_table(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run the trim bench first")
    return np.loadtxt(path, skiprows=1)


def best_response(folder, mode):
    edges = read_table(folder / f"edges_{mode}.txt")[:, 1] * 1e6
    choice = measure.best_word(edges, TARGETS[mode])
    table = read_table(folder / f"ac_{mode}_{choice.word}.txt")
    return choice, table[:, 0], table[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the trim bench's run folder of one corner")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for axis, mode in zip(axes, ("wide", "narrow")):
        choice, frequency, gain = best_response(args.folder, mode)
        band = poles.BAND_EDGE_HZ[mode]
        axis.semilogx(frequency / 1e6, gain - gain[0], label=f"transistors, word {choice.word}")
        axis.semilogx(frequency / 1e6, poles.response_db(band, frequency), "--", label="ideal 0.5 dB Chebyshev")
        axis.axvline(band / 1e6, color="grey", linewidth=0.5)
        axis.set_ylim(-60, 3)
        axis.set_xlabel("frequency (MHz)")
        axis.set_title(f"{mode} mode, edge {choice.edge / 1e6:.1f} MHz")
        axis.grid(True, which="both", linewidth=0.3)
        inset = axis.inset_axes([0.08, 0.1, 0.45, 0.4])
        passband = frequency <= band * 1.05
        inset.plot(frequency[passband] / 1e6, gain[passband] - gain[0])
        inset.plot(frequency[passband] / 1e6, poles.response_db(band, frequency[passband]), "--")
        inset.set_ylim(-1.5, 0.5)
        inset.tick_params(labelsize=6)
        inset.grid(True, linewidth=0.3)
    axes[0].set_ylabel("gain against DC (dB)")
    axes[0].legend(loc="lower left", bbox_to_anchor=(0.0, 0.55), fontsize=7)
    if args.title:
        figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    sys.exit(main())
