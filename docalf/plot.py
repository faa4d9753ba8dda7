"""Datasheet plots from the bench folders of one sign-off run."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from docalf import measure, model, poles
from docalf.benches import im3

MODES = ("wide", "narrow")
TARGETS = {"wide": measure.WIDE_TARGET_HZ, "narrow": measure.NARROW_TARGET_HZ}
WORDS = 64
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
SIZE = (9, 3.6)
DPI = 100
SPECTRUM_STOP_HZ = 300e6
FLOOR_DB = -100.0
PLOTS = ("response", "cutoff_word", "noise", "im3")


# RUN FOLDERS

def corners(run, bench):
    """The corners at which a bench ran, the usual three first; mismatch samples are left out."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing: the run has no {bench} bench")
    found = sorted(path.name for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name)
    if not found:
        raise FileNotFoundError(f"{folder} holds no corner")
    usual = list(COLOURS)
    return sorted(found, key=lambda corner: (usual.index(corner) if corner in usual else len(usual), corner))


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing: the run has no {bench} bench at {corner}")
    return folder


def read_table(path, columns):
    """A table that the benches write (one title line, then numbers), as one array per column."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise measure.MeasurementError(
            f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, expected {columns} columns")
    if not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path} holds a non-finite value")
    return table.T


def trim_edges(folder, mode):
    """-3 dB edge in Hz of every word, indexed by word."""
    words, edges = read_table(Path(folder) / f"edges_{mode}.txt", 2)
    if not np.array_equal(words, np.arange(WORDS)):
        raise measure.MeasurementError(f"edges_{mode}.txt in {folder} does not list words 0 to {WORDS - 1}")
    return edges * 1e6


def best_response(folder, mode):
    choice = measure.best_word(trim_edges(folder, mode), TARGETS[mode])
    frequency, gain = read_table(Path(folder) / f"ac_{mode}_{choice.word}.txt", 2)
    return choice, frequency, gain


def transistor_kind(folder):
    """Which cells a bench simulated from their extraction, from the header lines of its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    extracted = re.findall(r"^\* (\w+), extracted\b", path.read_text(), re.MULTILINE)
    if not extracted:
        return "transistors (schematic)"
    names = [re.sub(r"(\D)(\d+)$", r"\1 \2", name) for name in extracted]
    return f"transistors (schematic blocks, {' and '.join(names)} extracted)"


def load_model(run, corner, mode):
    path = bench_folder(run, "model", corner) / "model.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise model.ModelError(f"{path} is garbled: {error}") from None
    return model.build(record, mode)


# SPECTRUM

def spectrum(time, value, common_hz, cycles):
    """Peak amplitude of every DFT bin of the last whole periods of a record, from DC up."""
    grid, samples = measure.uniform_record(time, value, 1 / common_hz, cycles)
    duration = grid.size * (grid[1] - grid[0])
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / samples.size
    amplitude[0] /= 2
    if samples.size % 2 == 0:
        amplitude[-1] /= 2
    return np.arange(amplitude.size) / duration, amplitude


def level_at(frequency, amplitude, at):
    """Amplitude of the bin on which a frequency falls."""
    step = frequency[1] - frequency[0]
    index = int(round(at / step))
    if abs(at / step - index) > 1e-6 or not 0 <= index < frequency.size:
        raise measure.MeasurementError(f"{at:g} Hz is not on a bin of the spectrum")
    return float(amplitude[index])


def relative_db(amplitude, reference):
    """dB against a reference amplitude, floored so that empty bins stay on the axes."""
    if reference <= 0:
        raise measure.MeasurementError("the reference amplitude must be positive")
    level = 20 * np.log10(np.maximum(np.asarray(amplitude, dtype=float), np.finfo(float).tiny) / reference)
    return np.maximum(level, FLOOR_DB)


def tones_and_products(low=im3.TONE_LOW_HZ, high=im3.TONE_HIGH_HZ):
    return {"f1": low, "f2": high, "2f1-f2": 2 * low - high, "2f2-f1": 2 * high - low}


def weaker_tone(frequency, amplitude, marked):
    return min(level_at(frequency, amplitude, marked["f1"]), level_at(frequency, amplitude, marked["f2"]))


# FIGURES

def colour(corner):
    return COLOURS.get(corner, "tab:grey")


def finish(figure, out, title, source):
    figure.suptitle(f"{title}\n{source}, generated by docalf/plot.py", fontsize=8)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def plot_response(run, out, label=None):
    found = corners(run, "trim")
    kind = transistor_kind(bench_folder(run, "trim", found[0]))
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axis, mode in zip(axes, MODES):
        band = poles.BAND_EDGE_HZ[mode]
        inset = axis.inset_axes([0.08, 0.1, 0.42, 0.38])
        for corner in found:
            choice, frequency, gain = best_response(bench_folder(run, "trim", corner), mode)
            relative = gain - gain[0]
            axis.semilogx(frequency / 1e6, relative, color=colour(corner), linewidth=1,
                          label=f"{corner}, word {choice.word}, {choice.edge / 1e6:.1f} MHz")
            passband = frequency <= band * 1.05
            inset.plot(frequency[passband] / 1e6, relative[passband], color=colour(corner), linewidth=0.8)
        ideal = np.logspace(6, np.log10(frequency[-1]), 400)
        axis.semilogx(ideal / 1e6, poles.response_db(band, ideal), "k--", linewidth=0.8,
                      label="ideal 0.5 dB Chebyshev")
        inside = ideal <= band * 1.05
        inset.plot(ideal[inside] / 1e6, poles.response_db(band, ideal[inside]), "k--", linewidth=0.8)
        axis.axvline(band / 1e6, color="grey", linewidth=0.5)
        axis.set_ylim(-60, 3)
        axis.set_xlabel("frequency (MHz)")
        axis.set_title(f"{mode} mode, band edge {band / 1e6:.0f} MHz", fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(loc="lower left", bbox_to_anchor=(0.0, 0.5), fontsize=6)
        inset.set_ylim(-1.5, 0.5)
        inset.tick_params(labelsize=6)
        inset.grid(True, linewidth=0.3)
    axes[0].set_ylabel("gain against DC (dB)")
    finish(figure, out, f"Response at each mode's best trim word, {kind}, at {listing(found)}",
           f"trim bench of {label or run}")


def plot_cutoff_word(run, out, label=None):
    found = corners(run, "trim")
    kind = transistor_kind(bench_folder(run, "trim", found[0]))
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    words = np.arange(WORDS)
    for axis, mode in zip(axes, MODES):
        for corner in found:
            edges = trim_edges(bench_folder(run, "trim", corner), mode)
            predicted = load_model(run, corner, mode).edges()
            axis.plot(words, edges / 1e6, color=colour(corner), linewidth=1, label=f"{corner}, transistors")
            axis.plot(words, predicted / 1e6, "o", color=colour(corner), markersize=2.5, markerfacecolor="none",
                      markeredgewidth=0.6, label=f"{corner}, model")
        axis.axhline(TARGETS[mode] / 1e6, color="k", linestyle="--", linewidth=0.8,
                     label=f"target {TARGETS[mode] / 1e6:.1f} MHz")
        axis.set_xlim(0, WORDS - 1)
        axis.set_xlabel("trim word")
        axis.set_title(f"{mode} mode", fontsize=9)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, ncol=2)
    axes[0].set_ylabel("-3 dB edge (MHz)")
    finish(figure, out, f"-3 dB edge against trim word at {listing(found)}, "
           f"{kind} as lines, model as markers", f"trim and model benches of {label or run}")


def plot_noise(run, out, label=None):
    folder = bench_folder(run, "noise", "tt")
    kind = transistor_kind(folder)
    choice = measure.best_word(trim_edges(folder, "wide"), TARGETS["wide"])
    frequency, density = read_table(folder / "noise.txt", 2)
    predicted, _ = load_model(run, "tt", "wide").output_noise(choice.word, frequency)
    low, high = frequency[0], frequency[-1]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for values, style, source in ((density, "-", "transistors"), (predicted, "--", "model")):
        total = measure.integrated_noise(frequency, values, low, high)
        axis.plot(frequency / 1e6, values * 1e9, style, linewidth=1,
                  label=f"{source}, {total:.0f} uV rms from {low / 1e6:g} to {high / 1e6:g} MHz")
    axis.set_xlim(0, high / 1e6)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    finish(figure, out, f"Differential output noise density at tt, wide mode, word {choice.word}, "
           f"{kind} and model", f"noise and model benches of {label or run}")


def plot_im3(run, out, label=None):
    folder = bench_folder(run, "im3", "tt")
    kind = transistor_kind(folder)
    choice = measure.best_word(trim_edges(folder, "wide"), TARGETS["wide"])
    time, value, _ = read_table(folder / "im3.txt", 3)
    frequency, amplitude = spectrum(time, value, im3.COMMON_HZ, im3.CYCLES)
    marked = tones_and_products()
    reference = weaker_tone(frequency, amplitude, marked)
    shown = frequency <= SPECTRUM_STOP_HZ
    level = relative_db(amplitude[shown], reference)
    result = measure.two_tone(time, value, im3.TONE_LOW_HZ, im3.TONE_HIGH_HZ, im3.COMMON_HZ, im3.CYCLES)

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.vlines(frequency[shown] / 1e6, FLOOR_DB, level, color="tab:blue", linewidth=1.5)
    axis.plot(frequency[shown] / 1e6, level, "o", color="tab:blue", markersize=3)
    for name, at in marked.items():
        height = relative_db(level_at(frequency, amplitude, at), reference)
        side = "right" if at == marked["f1"] else "left" if at == marked["f2"] else "center"
        shift = {"right": -4, "left": 4, "center": 0}[side]
        axis.annotate(f"{name}\n{at / 1e6:g} MHz, {height:.1f} dB", (at / 1e6, height),
                      textcoords="offset points", xytext=(shift, 6), ha=side, multialignment=side, fontsize=7)
    axis.set_xlim(0, SPECTRUM_STOP_HZ / 1e6)
    axis.set_ylim(FLOOR_DB, 20)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level against the weaker tone (dB)")
    axis.grid(True, linewidth=0.3)
    tone_mvpp = 4 * im3.TONE_AMPLITUDE * 1e3
    finish(figure, out, f"Two-tone output spectrum at tt, wide mode, word {choice.word}, "
           f"IM3 {result.im3_dbc:.1f} dBc, {kind}",
           f"{tone_mvpp:.0f} mVpp differential tones, {im3.CYCLES} periods of {im3.COMMON_HZ / 1e6:g} MHz "
           f"from the im3 bench of {label or run}")


DRAWERS = {"response": plot_response, "cutoff_word": plot_cutoff_word, "noise": plot_noise, "im3": plot_im3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a sign-off run folder, the parent of spec/")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNGs")
    parser.add_argument("--only", choices=PLOTS, nargs="+", default=list(PLOTS))
    parser.add_argument("--label", help="the run's name in the titles, in place of its folder")
    args = parser.parse_args(argv)

    if not (args.run / "spec").is_dir():
        print(f"{args.run}/spec is missing: no sign-off run is there", file=sys.stderr)
        return 1
    for name in args.only:
        try:
            DRAWERS[name](args.run, args.out / f"{name}.png", args.label)
        except (OSError, ValueError) as error:
            print(f"{name}.png not made: {error}", file=sys.stderr)
            plt.close("all")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
