import argparse
import dataclasses
import itertools
import json
import sys
from pathlib import Path

import numpy as np

from docalf import measure, mismatch, model, poles

CORNERS = ("tt", "slow_cold", "fast_hot")
MODES = ("wide", "narrow")
BAND_HZ = {"wide": measure.WIDE_BAND_HZ, "narrow": measure.NARROW_BAND_HZ}
SECTION_NAMES = ("rc", "one", "two")
DAMPING_NODE = {"one": "a1", "two": "b1"}
BIQUAD_TWO_NODES = ("b1", "b2")

# allocations of the architecture's budgets, in %
TERMS = ("q1", "q2", "pole", "w0", "trim")
ALLOCATION_PCT = {"q1": 2.0, "q2": 2.0, "pole": 2.0, "w0": 0.5, "trim": 2.1}
NOISE_ALLOCATION_UVRMS = 350.0
RIPPLE_LIMIT_DB = 1.0
STACK_DB = 0.95

STEP = 0.01              # 1% for every term but the V2I load
V2I_LOAD_F = 250e-15     # per side, the middle of 225 to 275 fF
V2I_STEP_F = 25e-15
SOLVE_TOLERANCE = 1e-5   # relative, on the fitted figure
SOLVE_ITERATIONS = 20

PRINTED = [f"{name}_{mode}{unit}" for mode in MODES for name, unit in
           (("word", ""), ("cutoff", "_transistors_mhz"), ("ripple", "_transistors_db"))]
PRINTED += ["noise_transistors_uvrms"]
SAMPLE_PRINTED = [f"{name}_{mode}{unit}" for mode in MODES for name, unit in
                  (("word", ""), ("ripple", "_db"), ("f0_rc", "_mhz"), ("f0_1", "_mhz"), ("q1", ""),
                   ("f0_2", "_mhz"), ("q2", ""))]

TERM_LABELS = {
    "q1": "Q of biquad 1",
    "q2": "Q of biquad 2",
    "pole": "Passive pole against biquad 1",
    "w0": "w0 of biquad 2 against biquad 1",
    "trim": "Trim step (cutoff above target)",
    "v2i": "V2I load, 225 to 275 fF per side",
    "gm": "gm loop (all gm against R)",
}
TERM_NAMES = {"q1": "Q1", "q2": "Q2", "pole": "the passive pole", "w0": "biquad 2's w0", "trim": "the trim step"}
NOISE_KEYS = [f"{block} {kind}" for block in ("rc pole", "biquad 1", "biquad 2") for kind in ("cells", "passives")]
NOISE_LABELS = {key: key.replace("rc pole", "RC pole").replace("biquad", "Biquad") for key in NOISE_KEYS}


class BudgetError(RuntimeError):
    """A run, record or fit that the budget cannot be built from."""


# RUNS

@dataclasses.dataclass
class Run:
    folder: Path
    corner: str
    temperature_c: float
    record: dict
    printed: dict


def read_printed(log, names):
    """Figures printed as 'name = number' in a command bench's log; every name must be there once."""
    try:
        found = mismatch.read_run(log, names)
    except mismatch.SampleError as error:
        raise BudgetError(str(error)) from None
    printed = {}
    for name in names:
        if len(found[name]) != 1:
            raise BudgetError(f"{log}: {name} is printed {len(found[name])} times")
        if not np.isfinite(found[name][0]):
            raise BudgetError(f"{log}: {name} is not finite")
        printed[name] = found[name][0]
    return printed


def read_run(folder):
    """One model bench run: its record and what it printed."""
    folder = Path(folder)
    path = folder / "model.json"
    if not path.exists():
        raise BudgetError(f"{path} is missing, so the run at {folder.name} failed or did not run")
    try:
        record = json.loads(path.read_text())
        corner = str(record["corner"])
        temperature = float(record["temperature_c"])
    except (ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"{path} is garbled: {error!r}") from None
    return Run(folder, corner, temperature, record, read_printed(folder / "command.log", PRINTED))


def run_folder(root, corner, temperature=None):
    """A signoff sim run's folder; a swept temperature adds _temp_T to the corner's name."""
    name = corner if temperature is None else f"{corner}_temp_{float(temperature):.1f}"
    return Path(root) / "spec" / "model" / name


def read_runs(root, corners=CORNERS, temperatures=None):
    """Every expected run under one output folder, keyed by (corner, temperature or None)."""
    runs = {}
    for corner in corners:
        for temperature in (temperatures or [None]):
            run = read_run(run_folder(root, corner, temperature))
            if run.corner != corner:
                raise BudgetError(f"{run.folder} holds a record of corner {run.corner!r}")
            if temperature is not None and abs(run.temperature_c - temperature) > 1e-6:
                raise BudgetError(f"{run.folder} holds a record at {run.temperature_c:g} C")
            runs[corner, temperature] = run
    return runs


def read_samples(folder, corner="tt"):
    """The trim bench's mismatch samples of a signoff run, in seed order."""
    paths = list(Path(folder).glob(f"{corner}_sample_*"))
    if not paths:
        raise BudgetError(f"no {corner} samples in {folder}")
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in paths)
    if numbers != list(range(1, len(numbers) + 1)):
        raise BudgetError(f"the samples in {folder} are not numbered 1 to {len(numbers)}")
    return [read_printed(Path(folder) / f"{corner}_sample_{number}" / "command.log", SAMPLE_PRINTED)
            for number in numbers]


# MODEL SECTIONS

def build(run, mode):
    try:
        return model.build(run.record, mode)
    except model.ModelError as error:
        raise BudgetError(f"{run.folder}: {error}") from None


def design(mode):
    return dict(zip(SECTION_NAMES, poles.sections(BAND_HZ[mode])))


def design_ratios(mode):
    sections = design(mode)
    return {"pole": sections["rc"].f0_hz / sections["one"].f0_hz,
            "w0": sections["two"].f0_hz / sections["one"].f0_hz}


def node_voltages(filter_, word, frequency):
    """Every node's voltage over the DAC's open-circuit voltage."""
    drive = np.zeros((frequency.size, len(model.NODES)), dtype=complex)
    drive[:, 0] = filter_.source_conductance
    return np.linalg.solve(filter_.matrix(word, frequency), drive[..., None])[..., 0]


def sections(filter_, word):
    """RC pole, biquad 1 and biquad 2 fitted to their own responses up to the cutoff target."""
    frequency = model.sweep(filter_.mode)
    voltage = node_voltages(filter_, word, frequency)
    rc, a2, b2 = (voltage[:, model.NODES.index(name)] for name in ("rc", "a2", "b2"))
    limit = model.SETTINGS[filter_.mode]["target"]
    try:
        return {"rc": measure.fit_pole(frequency, rc, limit),
                "one": measure.fit_biquad(frequency, a2 / rc, limit),
                "two": measure.fit_biquad(frequency, b2 / a2, limit)}
    except measure.MeasurementError as error:
        raise BudgetError(f"section fit at word {word}: {error}") from None


def trim_step(edges, word):
    """Cutoff step in % from the chosen word to the nearest edge below it (above, if none is below)."""
    edges = np.asarray(edges, dtype=float)
    below = edges[edges < edges[word]]
    if below.size:
        return 100 * (edges[word] / below.max() - 1)
    above = edges[edges > edges[word]]
    if not above.size:
        raise BudgetError("every word has the same edge")
    return 100 * (above.min() / edges[word] - 1)


def terms(filter_, word, edges=None):
    """Each section's f0 and Q and every budget term in %, at one word."""
    fitted = sections(filter_, word)
    wanted = design(filter_.mode)
    ratios = design_ratios(filter_.mode)
    figures = filter_.figures(word)
    edges = filter_.edges() if edges is None else edges
    target = model.SETTINGS[filter_.mode]["target"]
    return {
        "sections": fitted,
        "q1": 100 * (fitted["one"].q / wanted["one"].q - 1),
        "q2": 100 * (fitted["two"].q / wanted["two"].q - 1),
        "pole": 100 * (fitted["rc"].f0 / fitted["one"].f0 / ratios["pole"] - 1),
        "w0": 100 * (fitted["two"].f0 / fitted["one"].f0 / ratios["w0"] - 1),
        "trim": trim_step(edges, word),
        "excess": 100 * (figures["cutoff"] / target - 1),
        "cutoff": figures["cutoff"],
        "ripple": figures["ripple"],
    }


# PERTURBATIONS

def perturbed(filter_, capacitance=None, conductance=None, scale=None, source=0.0):
    """A copy of a filter with capacitance and conductance added at nodes and gm scaled at positions."""
    copy = dataclasses.replace(filter_, extra_capacitance=dict(filter_.extra_capacitance),
                               extra_conductance=dict(filter_.extra_conductance), scale=dict(filter_.scale),
                               source_conductance=filter_.source_conductance + source)
    for node, value in (capacitance or {}).items():
        copy.extra_capacitance[node] = copy.extra_capacitance.get(node, 0.0) + value
    for node, value in (conductance or {}).items():
        copy.extra_conductance[node] = copy.extra_conductance.get(node, 0.0) + value
    for position, factor in (scale or {}).items():
        copy.scale[position] = copy.scale.get(position, 1.0) * factor
    return copy


def capacitance_scaled(filter_, word, factor, nodes=model.NODES):
    return perturbed(filter_, capacitance={name: (factor - 1) * filter_.node(name, word).capacitance
                                           for name in nodes})


def solve(figure, target, first, second):
    """The parameter at which figure(parameter) meets target, by secants from two guesses."""
    points = [(first, figure(first)), (second, figure(second))]
    for _ in range(SOLVE_ITERATIONS):
        (x0, y0), (x1, y1) = points[-2:]
        if abs(y1 - target) <= SOLVE_TOLERANCE * abs(target):
            return x1
        if y1 == y0:
            break
        x2 = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
        points.append((x2, figure(x2)))
    raise BudgetError(f"no parameter meets {target:g}; the last tries gave {[y for _, y in points[-3:]]}")


def set_q(filter_, word, section, value):
    """Q of a biquad moved to value by conductance at its n1."""
    node = DAMPING_NODE[section]
    present = sections(filter_, word)[section]
    damping = 2 * np.pi * present.f0 * filter_.node(node, word).capacitance / present.q
    guess = damping * (present.q / value - 1)

    def q(conductance):
        return sections(perturbed(filter_, conductance={node: conductance}), word)[section].q

    conductance = solve(q, value, 0.0, guess if guess else 1e-3 * damping)
    return perturbed(filter_, conductance={node: conductance})


def set_pole(filter_, word, ratio):
    """The passive pole moved to ratio times biquad 1's f0, by conductance at the RC node and its source."""
    present = sections(filter_, word)
    conductance = filter_.node("rc", word).conductance
    guess = conductance * (ratio * present["one"].f0 / present["rc"].f0 - 1)

    def shifted(change):
        return perturbed(filter_, conductance={"rc": change}, source=change)

    def pole(change):
        fitted = sections(shifted(change), word)
        return fitted["rc"].f0 / fitted["one"].f0

    return shifted(solve(pole, ratio, 0.0, guess if guess else 1e-3 * conductance))


def set_w0(filter_, word, ratio):
    """Biquad 2's f0 moved to ratio times biquad 1's, by scaling both its nodes' capacitance."""
    present = sections(filter_, word)
    guess = present["two"].f0 / (ratio * present["one"].f0)

    def w0(factor):
        fitted = sections(capacitance_scaled(filter_, word, factor, BIQUAD_TWO_NODES), word)
        return fitted["two"].f0 / fitted["one"].f0

    factor = solve(w0, ratio, 1.0, guess if guess != 1 else 1.001)
    return capacitance_scaled(filter_, word, factor, BIQUAD_TWO_NODES)


def set_cutoff(filter_, word, cutoff):
    """Every capacitance scaled so that the -3 dB edge meets cutoff, as a trim with no steps."""
    present = filter_.figures(word)["cutoff"]

    def edge(factor):
        return capacitance_scaled(filter_, word, factor).figures(word)["cutoff"]

    factor = solve(edge, cutoff, 1.0, present / cutoff if present != cutoff else 1.001)
    return capacitance_scaled(filter_, word, factor)


def put_back(filter_, word, term):
    """The filter with one term at its design value."""
    wanted = design(filter_.mode)
    if term == "q1":
        return set_q(filter_, word, "one", wanted["one"].q)
    if term == "q2":
        return set_q(filter_, word, "two", wanted["two"].q)
    if term == "pole":
        return set_pole(filter_, word, design_ratios(filter_.mode)["pole"])
    if term == "w0":
        return set_w0(filter_, word, design_ratios(filter_.mode)["w0"])
    if term == "trim":
        return set_cutoff(filter_, word, model.SETTINGS[filter_.mode]["target"])
    raise BudgetError(f"no term {term!r}")


def moved(filter_, word, term, step):
    """The filter with one term moved by step (a fraction) from where it is."""
    if term in ("q1", "q2"):
        section = "one" if term == "q1" else "two"
        return set_q(filter_, word, section, sections(filter_, word)[section].q * (1 + step))
    if term in ("pole", "w0"):
        fitted = sections(filter_, word)
        if term == "pole":
            return set_pole(filter_, word, fitted["rc"].f0 / fitted["one"].f0 * (1 + step))
        return set_w0(filter_, word, fitted["two"].f0 / fitted["one"].f0 * (1 + step))
    if term == "trim":
        return set_cutoff(filter_, word, filter_.figures(word)["cutoff"] * (1 + step))
    if term == "v2i":
        return perturbed(filter_, capacitance={"b2": step * V2I_LOAD_F})
    if term == "gm":
        # gm2 sits in n1's own conductance, so its share of the damping is added there
        forward = {position: 1 + step for position, (_, source, output, _) in model.POSITIONS.items()
                   if source != output}
        damping = {DAMPING_NODE[biquad]: step * filter_.cells[f"gm2_{biquad}"].gm for biquad in ("one", "two")}
        return perturbed(filter_, conductance=damping, scale=forward)
    raise BudgetError(f"no term {term!r}")


# SENSITIVITY, CONTRIBUTIONS, STACK

def term_step(term):
    """The step of a term as a fraction, and the same in % of the term."""
    if term == "v2i":
        return V2I_STEP_F / V2I_LOAD_F, 100 * V2I_STEP_F / V2I_LOAD_F
    return STEP, 100 * STEP


def worst_slope(changes, steps_pct):
    """The largest rise of ripple per % among the steps, and 0 when none raises it."""
    slopes = [change / abs(step) for change, step in zip(changes, steps_pct)]
    return max(max(slopes), 0.0)


def sensitivity(filter_, word, term):
    """Ripple change at minus and plus one step, with the word held and with the cutoff held."""
    base = filter_.figures(word)
    fraction, percent = term_step(term)
    row = {"step_pct": percent, "held_word": [], "held_cutoff": [], "cutoff_pct": []}
    for sign in (-1, 1):
        changed = moved(filter_, word, term, sign * fraction)
        figures = changed.figures(word)
        row["held_word"].append(figures["ripple"] - base["ripple"])
        row["cutoff_pct"].append(100 * (figures["cutoff"] / base["cutoff"] - 1) / (sign * percent))
        if term == "trim":
            row["held_cutoff"].append(None)
        else:
            retrimmed = set_cutoff(changed, word, base["cutoff"])
            row["held_cutoff"].append(retrimmed.figures(word)["ripple"] - base["ripple"])
    steps = [-percent, percent]
    row["worst_held_word"] = worst_slope(row["held_word"], steps)
    row["worst_held_cutoff"] = None if term == "trim" else worst_slope(row["held_cutoff"], steps)
    if term == "v2i":
        row["sections"] = [sections(moved(filter_, word, term, sign * fraction), word)["two"] for sign in (-1, 1)]
    return row


def contributions(filter_, word):
    """Each term's share of ripple (dB) and cutoff (%): as it is, less with the term at design.

    The ripple share is taken with the cutoff held where it is, because a term that moves the cutoff
    would otherwise show the band edge's roll-off as its own ripple. The trim term is the cutoff itself.
    """
    base = filter_.figures(word)
    shares = {}
    for term in TERMS:
        restored = put_back(filter_, word, term)
        figures = restored.figures(word)
        held = figures if term == "trim" else set_cutoff(restored, word, base["cutoff"]).figures(word)
        shares[term] = {"ripple": base["ripple"] - held["ripple"],
                        "cutoff": 100 * (base["cutoff"] / figures["cutoff"] - 1)}
    return shares


def at_design(filter_, word):
    """Every term at design and the cutoff on its target; twice, because each step moves the others a little."""
    for _ in range(2):
        for term in TERMS:
            filter_ = put_back(filter_, word, term)
    return filter_


def stack(filter_, word):
    """The worst ripple with Q1, Q2, the passive pole and w0 each at one end of its allocation."""
    start = at_design(filter_, word)
    wanted = design(filter_.mode)
    ratios = design_ratios(filter_.mode)
    target = model.SETTINGS[filter_.mode]["target"]
    worst = None
    for signs in itertools.product((-1, 1), repeat=4):
        moved_filter = set_q(start, word, "one", wanted["one"].q * (1 + signs[0] * ALLOCATION_PCT["q1"] / 100))
        moved_filter = set_q(moved_filter, word, "two", wanted["two"].q * (1 + signs[1] * ALLOCATION_PCT["q2"] / 100))
        moved_filter = set_pole(moved_filter, word, ratios["pole"] * (1 + signs[2] * ALLOCATION_PCT["pole"] / 100))
        moved_filter = set_w0(moved_filter, word, ratios["w0"] * (1 + signs[3] * ALLOCATION_PCT["w0"] / 100))
        ripple = set_cutoff(moved_filter, word, target).figures(word)["ripple"]
        if worst is None or ripple > worst[0]:
            worst = (ripple, signs)
    return {"design": start.figures(word)["ripple"], "worst": worst[0], "signs": worst[1]}


# TABLES

def signed(value, digits=2):
    return f"{value:+.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def describe_runs(root, corners, temperatures=None):
    if temperatures is None:
        return (f"`signoff sim signoff/docalf.toml model --corner {','.join(corners)} --samples 0`, "
                f"one run at each corner at its own temperature, in `{root}`")
    return (f"`signoff sim signoff/docalf.toml model --corner {','.join(corners)} --samples 0 "
            f"--at temp={','.join(f'{value:g}' for value in temperatures)}`, every corner at every "
            f"temperature, in `{root}`")


def chosen_word(run, filter_):
    """The model's best word, which must be the word that the bench printed and simulated."""
    choice = filter_.best()
    printed = int(run.printed[f"word_{filter_.mode}"])
    if choice.word != printed:
        raise BudgetError(f"{run.folder}: the record gives word {choice.word} in {filter_.mode} mode and the "
                          f"bench printed {printed}, so they come from different models")
    return choice


def calibration_rows(runs):
    rows = []
    for (corner, temperature), run in runs.items():
        row = [corner, f"{temperature:g}"]
        for mode in MODES:
            choice = chosen_word(run, build(run, mode))
            row += [f"{choice.word}" + ("" if choice.reached else " (not reached)"),
                    f"{choice.edge / 1e6:.1f}", f"{run.printed[f'cutoff_{mode}_transistors_mhz']:.1f}"]
        rows.append(row)
    return rows


def short_words(runs):
    """A sentence on the words whose transistor cutoff falls below the target."""
    short = []
    for run in runs.values():
        for mode in MODES:
            target = model.SETTINGS[mode]["target"] / 1e6
            cutoff = run.printed[f"cutoff_{mode}_transistors_mhz"]
            if cutoff < target:
                short.append(100 * (1 - cutoff / target))
    if not short:
        return "On the transistors every word's cutoff is at or above its target."
    return (f"On the transistors {len(short)} of {2 * len(runs)} words leave the cutoff below its target, "
            f"by at most {max(short):.2f}%, because the model places the edge slightly high.")


def calibration_document(root, runs, corners, temperatures):
    header = ["Corner", "Temperature (C)", "Word, wide", "Cutoff, wide, model (MHz)",
              "Cutoff, wide, transistors (MHz)", "Word, narrow", "Cutoff, narrow, model (MHz)",
              "Cutoff, narrow, transistors (MHz)"]
    rows = calibration_rows(runs)
    words = {mode: [int(row[2 + 3 * index].split()[0]) for row in rows] for index, mode in enumerate(MODES)}
    grid = {(row[0], row[1]): f"{row[2]} / {row[5]}" for row in rows}
    temperature_names = [f"{value:g}" for value in temperatures]
    grid_rows = [[corner] + [grid[corner, name] for name in temperature_names] for corner in corners]
    text = [
        "# Trim calibration",
        "",
        "These tables give the trim word that the filter model picks at each process corner over temperature, "
        "in both modes. The model takes the word whose -3 dB edge is nearest at or above its target "
        "(279.6 MHz wide, 139.8 MHz narrow). The transistors' cutoff is that of the whole filter simulated on "
        "the same word in the same run, so the two cutoff columns also show how far the model can be trusted. "
        "Each corner keeps its own process, supply and passives and only the temperature is swept.",
        "",
        f"This file is generated by docalf/budget.py (`make calibration`) from the model bench, run as "
        f"{describe_runs(root, corners, temperatures)}. The figures come from the model built on the schematic "
        "blocks with biquad 2 from its C-only extraction.",
        "",
        table(["Corner"] + [f"{name} C, wide / narrow" for name in temperature_names], grid_rows),
        "The cutoff of each word, from the model and from the transistors on the same word:",
        "",
        table(header, rows),
        f"Over these runs the wide word spans {min(words['wide'])} to {max(words['wide'])} and the narrow word "
        f"{min(words['narrow'])} to {max(words['narrow'])}. {short_words(runs)}",
        "",
    ]
    return "\n".join(text)


def noise_row(run):
    filter_ = build(run, "wide")
    word = int(run.printed["word_wide"])
    try:
        shares = model.noise_shares(filter_, word)
        total = model.integrated_noise(filter_, word)
    except (model.ModelError, measure.MeasurementError) as error:
        raise BudgetError(f"{run.folder}: noise: {error}") from None
    missing = set(NOISE_KEYS) - set(shares)
    if missing:
        raise BudgetError(f"{run.folder}: no noise share for {sorted(missing)}")
    return [run.corner, str(word)] + [f"{100 * shares[key]:.1f}" for key in NOISE_KEYS] + [
        f"{total:.0f}", f"{run.printed['noise_transistors_uvrms']:.0f}"], shares, total


def corner_tables(runs):
    """Section fits, terms and contributions at every corner and mode."""
    fits, shares, found = [], [], {}
    for mode in MODES:
        for (corner, _), run in runs.items():
            filter_ = build(run, mode)
            word = chosen_word(run, filter_).word
            values = terms(filter_, word)
            parts = contributions(filter_, word)
            found[corner, mode] = (values, parts)
            fitted = values["sections"]
            fits.append([corner, mode, str(word), f"{fitted['rc'].f0 / 1e6:.1f}", f"{fitted['one'].f0 / 1e6:.1f}",
                         f"{fitted['one'].q:.3f}", f"{fitted['two'].f0 / 1e6:.1f}", f"{fitted['two'].q:.3f}",
                         f"{values['cutoff'] / 1e6:.1f}", f"{run.printed[f'cutoff_{mode}_transistors_mhz']:.1f}",
                         f"{values['ripple']:.2f}", f"{run.printed[f'ripple_{mode}_transistors_db']:.2f}"])
            for term in TERMS:
                value = values[term]
                shown = signed(value) if term != "trim" else f"{value:.2f} (edge {signed(values['excess'])})"
                over = abs(value) > ALLOCATION_PCT[term]
                shares.append([corner, mode, TERM_LABELS[term], shown + (" **over**" if over else ""),
                               f"{ALLOCATION_PCT[term]:.1f}", signed(parts[term]["ripple"]),
                               signed(parts[term]["cutoff"])])
    return fits, shares, found


def sensitivity_tables(filter_by_mode, words):
    rows, found = [], {}
    for mode in MODES:
        filter_, word = filter_by_mode[mode], words[mode]
        for term in ("q1", "q2", "pole", "w0", "trim", "v2i", "gm"):
            row = sensitivity(filter_, word, term)
            found[mode, term] = row
            step = "25 fF (10%)" if term == "v2i" else "1%"
            held = "-" if term == "trim" else " / ".join(signed(change, 3) for change in row["held_cutoff"])
            worst_cutoff = "-" if row["worst_held_cutoff"] is None else f"{row['worst_held_cutoff']:.3f}"
            rows.append([mode, TERM_LABELS[term], step,
                         f"{signed(row['held_word'][0], 3)} / {signed(row['held_word'][1], 3)}",
                         f"{row['worst_held_word']:.3f}", held, worst_cutoff,
                         f"{signed(row['cutoff_pct'][0])} / {signed(row['cutoff_pct'][1])}"])
    return rows, found


def sample_errors(sample, mode):
    """A mismatch sample's Q1, Q2, passive pole and biquad 2's w0 in % from design."""
    wanted = design(mode)
    ratios = design_ratios(mode)
    one = sample[f"f0_1_{mode}_mhz"]
    return {"q1": 100 * (sample[f"q1_{mode}"] / wanted["one"].q - 1),
            "q2": 100 * (sample[f"q2_{mode}"] / wanted["two"].q - 1),
            "pole": 100 * (sample[f"f0_rc_{mode}_mhz"] / one / ratios["pole"] - 1),
            "w0": 100 * (sample[f"f0_2_{mode}_mhz"] / one / ratios["w0"] - 1)}


def mismatch_rows(samples):
    rows = []
    for index, sample in enumerate(samples, start=1):
        row = [str(index)]
        for mode in MODES:
            errors = sample_errors(sample, mode)
            row += [str(int(sample[f"word_{mode}"])), f"{sample[f'ripple_{mode}_db']:.2f}"]
            row += [signed(errors[term], 1) for term in ("q1", "q2", "pole", "w0")]
        rows.append(row)
    return rows


def largest_terms(found, corner, mode, count=2):
    _, parts = found[corner, mode]
    ranked = sorted(parts, key=lambda term: parts[term]["ripple"], reverse=True)
    return [(term, parts[term]["ripple"]) for term in ranked[:count]]


def budget_document(root, runs, samples, mismatch_folder):
    tt = runs["tt", None]
    filters = {mode: build(tt, mode) for mode in MODES}
    words = {mode: chosen_word(tt, filters[mode]).word for mode in MODES}
    sensitivity_rows, sensitive = sensitivity_tables(filters, words)
    stacks = {mode: stack(filters[mode], words[mode]) for mode in MODES}
    fits, shares, found = corner_tables(runs)
    noise = [noise_row(run) for run in runs.values()]
    mismatch = mismatch_rows(samples)
    ripples = {mode: [sample[f"ripple_{mode}_db"] for sample in samples] for mode in MODES}

    text = ["# Error budget", ""]
    text += [
        "The filter model rebuilds the filter from the block figures that the model bench measures at one corner "
        "and temperature: each Nauta cell's differential y-parameters and output noise at its own rail and node "
        "voltages, and each integrating node's admittance with its neighbours held, at every trim bit in both "
        "directions in wide mode and at words 0 and 63 in narrow mode, whose arrays are the same. The model's figures use the same measurements as the trim bench (cutoff, ripple to the band "
        "edge, best word at or above the target), and its cutoff and noise are checked against the whole "
        "filter on the same word in the same run.",
        "",
        "Each term is read from a fit of the model's own section responses at the chosen word (the RC node over "
        "the DAC, biquad 1's output over the RC node, and the filter's output over biquad 1's output). A term is "
        "moved in the model by the element that sets it. Q moves with conductance at the biquad's first node, "
        "the passive pole with the same conductance added at the RC node and at its source, biquad 2's w0 with "
        "both its nodes' capacitance, and the cutoff with every node's capacitance, which stands for a trim "
        "without steps. The gm loop's error scales the forward gm of every cell and gm2's share of the damping, "
        "with the drains and the reverse terms held. Every moved term is solved to its value by refitting.",
        "",
        f"This file is generated by docalf/budget.py (`make budget`) from the model bench, run as "
        f"{describe_runs(root, CORNERS)}: " + ", ".join(f"{run.corner} at {run.temperature_c:g} C"
                                                        for run in runs.values()) + ". The figures come "
        "from the model built on the schematic blocks with biquad 2 from its C-only extraction. The mismatch "
        f"samples are read from the trim bench's logs in {mismatch_folder}.",
        "",
        "## Sensitivity at tt",
        "",
        f"Ripple change for a step of each term either way, at tt on the word the model picks (wide {words['wide']}, "
        f"narrow {words['narrow']}). With the word held the cutoff moves with the term. With the cutoff held every "
        "capacitance is scaled back to the unmoved cutoff, as the trim does for each part. The worst slope is the "
        "larger rise of ripple per % of the term, and the last column gives the cutoff's move per % of the term.",
        "",
        table(["Mode", "Term", "Step", "Ripple, word held, -/+ (dB)", "Worst, word held (dB/%)",
               "Ripple, cutoff held, -/+ (dB)", "Worst, cutoff held (dB/%)", "Cutoff -/+ (%/%)"],
              sensitivity_rows),
    ]
    for mode in MODES:
        low, high = sensitive[mode, "v2i"]["sections"]
        base = found["tt", mode][0]["sections"]["two"]
        text.append(f"In {mode} mode the V2I load at 225 and 275 fF moves biquad 2's f0 by "
                    f"{signed(100 * (low.f0 / base.f0 - 1))}% and {signed(100 * (high.f0 / base.f0 - 1))}% "
                    "and its Q by "
                    f"{signed(100 * (low.q / base.q - 1))}% and {signed(100 * (high.q / base.q - 1))}%.")
    text += [
        "",
        "The allocations stack as follows in the model at tt. Every term is first set to design with the cutoff "
        "on its target, then Q1, Q2, the passive pole and biquad 2's w0 are put at either end of their "
        "allocations (2%, 2%, 2% and 0.5%) in all 16 combinations, with the cutoff held on its target.",
        "",
        table(["Mode", "Ripple at design (dB)", "Worst stacked ripple (dB)", "Signs of Q1, Q2, pole, w0",
               "Planned stack (dB)"],
              [[mode, f"{stacks[mode]['design']:.2f}", f"{stacks[mode]['worst']:.2f}",
                " ".join("+" if sign > 0 else "-" for sign in stacks[mode]["signs"]), f"{STACK_DB:.2f}"]
               for mode in MODES]),
        "## Terms at each corner",
        "",
        "Section fits of the model at the word it picks, with the model's and the transistors' cutoff and ripple "
        "on that word.",
        "",
        table(["Corner", "Mode", "Word", "f0 RC (MHz)", "f0 biquad 1 (MHz)", "Q1", "f0 biquad 2 (MHz)", "Q2",
               "Cutoff, model (MHz)", "Cutoff, transistors (MHz)", "Ripple, model (dB)",
               "Ripple, transistors (dB)"], fits),
        "Each term's value against design and its allocation, and its share of ripple and cutoff: the figure as it "
        "is less the figure with that term alone put back to design. The ripple share is taken with the cutoff "
        "held where it is, so that a term's move of the cutoff against the band edge does not count as its "
        "ripple. The trim row gives the step from the chosen word to the next lower edge and, in parentheses, "
        "how far the chosen edge lies above its target. Its shares are those of putting the cutoff on the target.",
        "",
        table(["Corner", "Mode", "Term", "Value (%)", "Allocation (%)", "Ripple share (dB)", "Cutoff share (%)"],
              shares),
        "## Mismatch",
        "",
        f"The trim bench's {len(samples)} fixed-seed mismatch samples at tt from the whole sign-off run, with the "
        "same blocks as above (schematics, biquad 2 from its C-only extraction), fitted on the transistor response "
        "at each sample's own best word. Errors are against design.",
        "",
        table(["Sample", "Word, wide", "Ripple, wide (dB)", "Q1 wide (%)", "Q2 wide (%)", "Pole wide (%)",
               "w0 wide (%)", "Word, narrow", "Ripple, narrow (dB)", "Q1 narrow (%)", "Q2 narrow (%)",
               "Pole narrow (%)", "w0 narrow (%)"], mismatch),
    ]
    for mode in MODES:
        errors = [sample_errors(sample, mode) for sample in samples]
        spread = {term: [error[term] for error in errors] for term in ("q1", "q2", "pole", "w0")}
        text.append(f"In {mode} mode the samples put Q1 at {min(spread['q1']):+.1f} to {max(spread['q1']):+.1f}%, "
                    f"Q2 at {min(spread['q2']):+.1f} to {max(spread['q2']):+.1f}%, the passive pole at "
                    f"{min(spread['pole']):+.1f} to {max(spread['pole']):+.1f}% and biquad 2's w0 at "
                    f"{min(spread['w0']):+.1f} to {max(spread['w0']):+.1f}% from design.")
    text.append("")
    for mode in MODES:
        over = sum(value > RIPPLE_LIMIT_DB for value in ripples[mode])
        text.append(f"In {mode} mode the samples' ripple spans {min(ripples[mode]):.2f} to {max(ripples[mode]):.2f} dB "
                    f"against the limit of {RIPPLE_LIMIT_DB:.1f} dB, and {over} of {len(samples)} exceed it.")
    text += [
        "",
        "## Noise",
        "",
        "Each block's share of the output noise power from 1 to 264 MHz in wide mode, cells and passives apart, "
        f"and the model's total against the transistors' on the same word. The allocation is "
        f"{NOISE_ALLOCATION_UVRMS:.0f} uVrms.",
        "",
        table(["Corner", "Word"] + [f"{NOISE_LABELS[key]} (%)" for key in NOISE_KEYS] +
              ["Model (uVrms)", "Transistors (uVrms)"], [row for row, _, _ in noise]),
        "## Where the ripple goes",
        "",
    ]
    for mode in MODES:
        parts = []
        for corner in CORNERS:
            values, _ = found[corner, mode]
            term, share = largest_terms(found, corner, mode, 1)[0]
            if share < 0.01:
                parts.append(f"no term adds 0.01 dB at {corner} ({values['ripple']:.2f} dB)")
            else:
                parts.append(f"{TERM_NAMES[term]} takes the largest share at {corner} "
                             f"({signed(share)} of {values['ripple']:.2f} dB)")
        text.append(f"In {mode} mode " + ", ".join(parts[:-1]) + f" and {parts[-1]}.")
    text.append("The shares do not add up to the ripple, because ripple is a peak-to-peak figure, and a negative "
                "share marks a term that partly offsets another.")
    over = []
    for mode in MODES:
        for term in TERMS:
            corners = [corner for corner in CORNERS if abs(found[corner, mode][0][term]) > ALLOCATION_PCT[term]]
            if corners:
                over.append(f"{TERM_NAMES[term]} in {mode} mode ({', '.join(corners)})")
    if over:
        text.append("Beyond their allocations are " + ", ".join(over[:-1]) + (" and " if len(over) > 1 else "")
                    + over[-1] + ".")
    else:
        text.append("Every term is within its allocation at every corner.")
    for mode in MODES:
        text.append(f"Stacked at the ends of their allocations, Q1, Q2, the passive pole and biquad 2's w0 give "
                    f"{stacks[mode]['worst']:.2f} dB in {mode} mode against the plan's {STACK_DB:.2f} dB, from "
                    f"{stacks[mode]['design']:.2f} dB with every term at design (the pole set alone gives "
                    f"{poles.RIPPLE_DB:.2f} dB).")
    noisy = [row[0] for row, _, total in noise if total > NOISE_ALLOCATION_UVRMS]
    text.append(f"The model's noise is above {NOISE_ALLOCATION_UVRMS:.0f} uVrms at "
                + (", ".join(noisy) if noisy else "no corner") + ".")
    text.append("")
    return "\n".join(text)


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Trim calibration and error budget from the filter model")
    parser.add_argument("table", choices=["calibration", "budget"])
    parser.add_argument("runs", help="the output folder of signoff sim for the model bench")
    parser.add_argument("--temperatures", help="the swept temperatures, with commas (calibration)")
    parser.add_argument("--mismatch", help="the trim bench's folder of a signoff run with tt samples (budget)")
    parser.add_argument("--mismatch-label", help="that run's name in the text, in place of its folder")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        if options.table == "calibration":
            if not options.temperatures:
                raise BudgetError("calibration needs --temperatures")
            temperatures = [float(value) for value in options.temperatures.split(",")]
            runs = read_runs(options.runs, CORNERS, temperatures)
            text = calibration_document(options.runs, runs, CORNERS, temperatures)
        else:
            if not options.mismatch:
                raise BudgetError("budget needs --mismatch")
            runs = read_runs(options.runs, CORNERS)
            text = budget_document(options.runs, runs, read_samples(options.mismatch),
                                   options.mismatch_label or f"`{options.mismatch}`")
    except (BudgetError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
