from typing import NamedTuple

import numpy as np

from docalf import measure
from docalf.benches import bench

MODES = {
    "wide": {"narrow": 0, "target": measure.WIDE_TARGET_HZ, "band": measure.WIDE_BAND_HZ, "stopband": 600e6},
    "narrow": {"narrow": 1, "target": measure.NARROW_TARGET_HZ, "band": measure.NARROW_BAND_HZ, "stopband": 300e6},
}
POINTS_PER_DECADE = 200  # about 0.02% of edge error and 0.01 dB of ripple on the ideal response
START_HZ = 1e6


SECTION_NAMES = ["rc", "one", "two"]


class ModeResult(NamedTuple):
    mode: str
    choice: measure.WordChoice
    edges: np.ndarray
    frequency: np.ndarray
    gain: np.ndarray  # dB, at the chosen word
    sections: dict    # fitted measure.Section of the RC pole and each biquad, at the chosen word


def fit_sections(environment, mode, word):
    """Each section's own response at one word (its output over its input), fitted up to the edge."""
    columns = ["frequency"]
    for name in SECTION_NAMES:
        columns += [f"{name}_re", f"{name}_im"]
    frequency, *parts = bench.read_columns(environment, f"sections_{mode}_{word}.txt", columns)
    limit = MODES[mode]["target"]
    responses = {name: parts[2 * index] + 1j * parts[2 * index + 1] for index, name in enumerate(SECTION_NAMES)}
    return {
        "rc": measure.fit_pole(frequency, responses["rc"], limit),
        "one": measure.fit_biquad(frequency, responses["one"], limit),
        "two": measure.fit_biquad(frequency, responses["two"], limit),
    }


def sweep_lines(environment, mode, word):
    settings = MODES[mode]
    stop = 2.5 * settings["target"]  # past the stopband point of either mode
    label = f"{mode}_{word}"
    lines = [f"alter vnarrow dc = {environment.vdd if settings['narrow'] else 0}"]
    for pin, bit in zip(bench.TRIM_PINS, bench.word_bits(word)):
        lines.append(f"alter v{pin} dc = {environment.vdd if bit else 0}")
    lines += bench.operating_point_lines(label)
    lines += [
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {stop:g}",
        "let gain = db(v(outp) - v(outn))",
        f"wrdata ac_{label}.txt gain",
        "let rc = (v(xdut.rcp) - v(xdut.rcn)) / (v(dacp) - v(dacn))",
        "let one = (v(xdut.b1p) - v(xdut.b1n)) / (v(xdut.rcp) - v(xdut.rcn))",
        "let two = (v(outp) - v(outn)) / (v(xdut.b1p) - v(xdut.b1n))",
        "let rc_re = real(rc)",
        "let rc_im = imag(rc)",
        "let one_re = real(one)",
        "let one_im = imag(one)",
        "let two_re = real(two)",
        "let two_im = imag(two)",
        f"wrdata sections_{label}.txt rc_re rc_im one_re one_im two_re two_im",
        "destroy all",
    ]
    return lines


def search(environment, modes=("wide", "narrow")):
    """-3 dB edge of every word in each mode, in one ngspice run, and the best word."""
    labels = [(mode, word) for mode in modes for word in range(64)]
    lines = []
    for mode, word in labels:
        lines += sweep_lines(environment, mode, word)
    saves = ".save v(outp) v(outn) v(xdut.vddf) v(vcm) v(dacp) v(dacn) " \
        "v(xdut.rcp) v(xdut.rcn) v(xdut.b1p) v(xdut.b1n)\n"
    # KLU gives the same responses here and runs the search about a fifth faster. The decks with .noise
    # keep the default solver.
    deck = "* Docalf trim search\n" + bench.circuit(environment, bench.AC_DAC) + "\n" + saves + \
        ".options klu\n" + bench.control(lines) + ".end\n"
    output = bench.run(environment, "search", deck)

    points = bench.operating_points(output)
    results = {}
    for mode in modes:
        edges = np.empty(64)
        responses = {}
        for word in range(64):
            label = f"{mode}_{word}"
            if label not in points:
                raise bench.SimulationError(f"no operating point printed for {label}")
            bench.check_operating_point(label, *points[label])
            frequency, gain = bench.read_columns(environment, f"ac_{label}.txt", ["frequency", "gain"])
            edges[word] = measure.cutoff(frequency, gain)
            responses[word] = (frequency, gain)
        choice = measure.best_word(edges, MODES[mode]["target"])
        frequency, gain = responses[choice.word]
        results[mode] = ModeResult(mode, choice, edges, frequency, gain,
                                   fit_sections(environment, mode, choice.word))
        with open(environment.folder / f"edges_{mode}.txt", "w") as table:
            table.write("word edge_mhz\n")
            for word, edge in enumerate(edges):
                table.write(f"{word} {edge / 1e6:.4f}\n")
    return results


def section_figures(result):
    """Pole frequencies in MHz and the two biquads' Q, fitted at the chosen word."""
    mode = result.mode
    rc, one, two = (result.sections[name] for name in SECTION_NAMES)
    return {
        f"f0_rc_{mode}_mhz": rc.f0 / 1e6,
        f"f0_1_{mode}_mhz": one.f0 / 1e6,
        f"q1_{mode}": one.q,
        f"f0_2_{mode}_mhz": two.f0 / 1e6,
        f"q2_{mode}": two.q,
    }


def word_figures(result):
    """Word and, when no word reaches the target, a plain warning."""
    mode = result.mode
    if not result.choice.reached:
        target = MODES[mode]["target"] / 1e6
        print(f"warning: no {mode} word reaches {target:.1f} MHz; word {result.choice.word} "
              f"has the highest edge, {result.choice.edge / 1e6:.2f} MHz")
    return {f"word_{mode}": result.choice.word, f"word_{mode}_reached": int(result.choice.reached)}
