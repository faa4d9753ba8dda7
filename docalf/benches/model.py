import json
import os
import re

import numpy as np

from docalf import measure, model
from docalf.benches import bench, search

MODES = ("wide", "narrow")
LOW_HZ = 1e6
CELL_SWEEP = "dec 10 1e6 1e9"
CELL_FILES = {"one": "biquad1.sp", "two": "biquad2.sp"}
RAIL_OF_BIQUAD = {"one": "vddf1", "two": "vddf2"}
GROUND_OF_BIQUAD = {"one": "vss1", "two": "vss2"}
NOISE_POINTS = 133  # 2 MHz apart

# integrating nodes inside the top level, p and n
NODE_NETS = {
    "rc": ("xdut{s}.rcp", "xdut{s}.rcn"),
    "a1": ("xdut{s}.xbq1.n1p", "xdut{s}.xbq1.n1n"),
    "a2": ("xdut{s}.b1p", "xdut{s}.b1n"),
    "b1": ("xdut{s}.q2n1p", "xdut{s}.q2n1n"),
    "b2": ("outp{s}", "outn{s}"),
}


# CELL SIZES

def cell_sizes():
    """Each biquad's cells as drawn in its schematic: subcircuit and sizes by position."""
    found = {}
    for biquad, file_name in CELL_FILES.items():
        text = (bench.ROOT / "spice" / file_name).read_text()
        for match in re.finditer(r"^x(gm\d)\s[^$\n]*?\s(nauta(?:_long)?)\s+([^$\n]*)", text, re.MULTILINE):
            sizes = dict(pair.split("=") for pair in match.group(3).split())
            found[f"{match.group(1)}_{biquad}"] = (match.group(2), {key: float(value) for key, value in sizes.items()})
    missing = set(model.POSITIONS) - set(found)
    if missing:
        raise bench.SimulationError(f"no cell found for {sorted(missing)} in the biquad schematics")
    return found


def cells_in_use(sizes):
    """One cell for each position, since each sits on its own rail and node voltages."""
    cells = {}
    for position, (subckt, values) in sorted(sizes.items()):
        biquad, source, output, sign = model.POSITIONS[position]
        cells[position] = {"subckt": subckt, "sizes": values, "rail": RAIL_OF_BIQUAD[biquad],
                           "ground": GROUND_OF_BIQUAD[biquad],
                           "input": source, "output": output, "crossed": sign < 0}
    return cells, {position: position for position in cells}


# OPERATING POINT

def operating_point(environment):
    """vddf at the tuning loop, vddf and vss at each biquad, vcm, and every node's p and n, in both modes."""
    names = ["vddf", "vddf1", "vddf2", "vss1", "vss2", "vcm"]
    vectors = ["v(xdut.vddf)", "v(xdut.vddf1)", "v(xdut.vddf2)", "v(xdut.vss1)", "v(xdut.vss2)", "v(vcm)"]
    for name, (positive, negative) in NODE_NETS.items():
        names += [f"{name}p", f"{name}n"]
        vectors += [f"v({positive.format(s='')})", f"v({negative.format(s='')})"]
    lines = []
    for mode in MODES:
        lines += [f"alter vnarrow dc = {environment.vdd if mode == 'narrow' else 0}", "op"]
        lines += [f"let point{index} = {vector}" for index, vector in enumerate(vectors)]
        lines.append(f'echo "point {mode} ' + " ".join(f"$&point{index}" for index in range(len(vectors))) + '"')
    deck = "* Docalf operating point for the model\n" + bench.circuit(environment, bench.AC_DAC) + \
        bench.control(lines) + ".end\n"
    output = bench.run(environment, "operating_point", deck)
    found = {}
    for match in re.finditer(r"^point (\w+) (.*)$", output, re.MULTILINE):
        values = match.group(2).split()
        if len(values) != len(names):
            raise bench.SimulationError(f"garbled operating point line: {match.group(0)}")
        found[match.group(1)] = dict(zip(names, (float(value) for value in values)))
    for mode in MODES:
        if mode not in found:
            raise bench.SimulationError(f"no operating point printed in {mode} mode")
        bench.check_operating_point(f"operating point {mode}", found[mode]["vddf"], found[mode]["vcm"])
    return found


# CELL FIGURES

def cell_lines(name, cell, mode, point):
    """Two copies of a cell, one driven at its inputs and one at its outputs.

    Every terminal sits at the voltage that its node has in the filter, because gm moves
    about 0.4% for each mV of input away from the trip point.
    """
    s = f"{name}{mode[0]}"
    sizes = " ".join(f"{key}={value:g}" for key, value in cell["sizes"].items())
    enable = f"en{mode[0]} enb{mode[0]}"
    source, output = cell["input"], cell["output"]
    outputs = (f"{output}n", f"{output}p") if cell["crossed"] else (f"{output}p", f"{output}n")
    return [
        f"vrail{s} rail{s} 0 dc {point[cell['rail']]:.6f}",
        f"vground{s} ground{s} 0 dc {point[cell['ground']]:.6f}",
        f"vinp{s} inp{s} 0 dc {point[source + 'p']:.6f}",
        f"vinn{s} inn{s} 0 dc {point[source + 'n']:.6f}",
        f"voutp{s} outp{s} 0 dc {point[outputs[0]]:.6f}",
        f"voutn{s} outn{s} 0 dc {point[outputs[1]]:.6f}",
        f"vfip{s} fip{s} inp{s} dc 0 ac 0.5",
        f"vfin{s} fin{s} inn{s} dc 0 ac -0.5",
        f"xf{s} fip{s} fin{s} fop{s} fon{s} {enable} rail{s} ground{s} {cell['subckt']} {sizes}",
        f"vfop{s} fop{s} outp{s} dc 0",
        f"vfon{s} fon{s} outn{s} dc 0",
        f"vrip{s} rip{s} inp{s} dc 0",
        f"vrin{s} rin{s} inn{s} dc 0",
        f"xr{s} rip{s} rin{s} rop{s} ron{s} {enable} rail{s} ground{s} {cell['subckt']} {sizes}",
        f"vrop{s} rop{s} outp{s} dc 0 ac 0.5",
        f"vron{s} ron{s} outn{s} dc 0 ac -0.5",
        f"hsensep{s} sensep{s} 0 vfop{s} 1",
        f"hsense{s} sense{s} sensep{s} vfon{s} -1",
    ]


def cell_figures(environment, cells, points):
    """y-parameters of every cell in both modes, and the output current noise in wide mode.

    A y-parameter is the current into the cell's terminals, p less n, per volt of p less n.
    A source's current flows into its positive node, so the cell takes minus it.
    """
    lines = [".include " + str(environment.header), ".include " + str(environment.netlist),
             ".include " + str(bench.ROOT / "spice" / "nauta.sp"), ""]
    for mode in MODES:
        on = environment.vdd if mode == "wide" else 0
        lines += [f"ven{mode[0]} en{mode[0]} 0 dc {on}", f"venb{mode[0]} enb{mode[0]} 0 dc {environment.vdd - on}"]
        for name, cell in cells.items():
            lines += cell_lines(name, cell, mode, points[mode])
    control = [f"ac {CELL_SWEEP}"]
    for mode in MODES:
        for name in cells:
            s = f"{name}{mode[0]}"
            control += [
                f"let y11_re = -real(i(vfip{s}) - i(vfin{s}))",
                f"let y11_im = -imag(i(vfip{s}) - i(vfin{s}))",
                f"let y21_re = -real(i(vfop{s}) - i(vfon{s}))",
                f"let y21_im = -imag(i(vfop{s}) - i(vfon{s}))",
                f"let y12_re = -real(i(vrip{s}) - i(vrin{s}))",
                f"let y12_im = -imag(i(vrip{s}) - i(vrin{s}))",
                f"let y22_re = -real(i(vrop{s}) - i(vron{s}))",
                f"let y22_im = -imag(i(vrop{s}) - i(vron{s}))",
                f"wrdata cell_{s}.txt y11_re y11_im y12_re y12_im y21_re y21_im y22_re y22_im",
            ]
    # Keep the default solver here, because KLU gives wrong .noise results.
    for index, name in enumerate(cells):
        s = f"{name}w"
        control += [
            f"noise v(sense{s}) vfip{s} {CELL_SWEEP}",
            f"setplot noise{2 * index + 1}",
            f"wrdata noise_{s}.txt onoise_spectrum",
        ]
    deck = "* Docalf cells for the model\n" + "\n".join(lines) + "\n" + bench.control(control) + ".end\n"
    bench.run(environment, "cells", deck)

    names = ["frequency", "y11_re", "y11_im", "y12_re", "y12_im", "y21_re", "y21_im", "y22_re", "y22_im"]
    for name, cell in cells.items():
        cell["modes"] = {}
        for mode in MODES:
            columns = bench.read_columns(environment, f"cell_{name}{mode[0]}.txt", names)
            entry = {"frequency": columns[0].tolist()}
            for index, key in enumerate(("y11", "y12", "y21", "y22")):
                entry[key] = np.column_stack(columns[1 + 2 * index: 3 + 2 * index]).tolist()
            cell["modes"][mode] = entry
        frequency, density = bench.read_columns(environment, f"noise_{name}w.txt", ["frequency", "onoise_spectrum"])
        cell["modes"]["wide"]["noise_frequency"] = frequency.tolist()
        cell["modes"]["wide"]["noise"] = (density ** 2).tolist()
        if cell["modes"]["wide"]["y21"][0][0] >= 0:
            raise bench.SimulationError(f"{name} does not invert: y21 is {cell['modes']['wide']['y21'][0][0]:g}")


# NODE FIGURES

HOLD_F = 1.0      # AC ground at 1 MHz and up, and no load on the operating point
RELEASED_F = 1e-18  # a held node let go, 2 nS at the band edge


def hold_lines():
    """A test current and a hold on every integrating node; alter picks which node is driven."""
    lines = ["* TEST CURRENTS AND HOLDS"]
    for name, (positive, negative) in NODE_NETS.items():
        p, n = positive.format(s=""), negative.format(s="")
        lines += [f"itestp_{name} 0 {p} dc 0 ac 0", f"itestn_{name} 0 {n} dc 0 ac 0",
                  f"choldp_{name} {p} 0 {HOLD_F}", f"choldn_{name} {n} 0 {HOLD_F}"]
    return lines


def drive_lines(injected):
    lines = []
    for name in NODE_NETS:
        driven = name == injected
        lines += [f"alter @itestp_{name}[acmag] = {0.5 if driven else 0}",
                  f"alter @itestn_{name}[acmag] = {0.5 if driven else 0}",
                  f"alter @itestn_{name}[acphase] = 180",
                  f"alter choldp_{name} = {RELEASED_F if driven else HOLD_F}",
                  f"alter choldn_{name} = {RELEASED_F if driven else HOLD_F}"]
    return lines


def words_of(mode):
    """Both directions of every bit in the array mode; words 0 and 63 in the other, whose array is the same."""
    return model.array_words() if mode == model.ARRAY_MODE else [0, 63]


def node_figures(environment):
    """Each node's admittance at both directions of every bit, and at words 0 and 63 in the other mode.

    The whole filter runs once for each node, with 0.5 A into its p side and out of its
    n side and every other node held, so the admittance per side is 1 / (vp - vn).
    The RC node also reads the pole's conductance from the current in the DAC's sources.
    """
    dac = ["vdacp dacp vcm dc 0", "vdacn dacn vcm dc 0"]
    control = []
    for mode in MODES:
        reference = model.SETTINGS[mode]["band"]
        for word in words_of(mode):
            label = f"{mode}_{word}"
            control.append(f"alter vnarrow dc = {environment.vdd if mode == 'narrow' else 0}")
            for pin, bit in zip(bench.TRIM_PINS, bench.word_bits(word)):
                control.append(f"alter v{pin} dc = {environment.vdd if bit else 0}")
            control += bench.operating_point_lines(label)
            for name, (positive, negative) in NODE_NETS.items():
                p, n = positive.format(s=""), negative.format(s="")
                control += drive_lines(name) + [
                    f"ac lin 3 {LOW_HZ:g} {reference:g}",  # lin 2 gives one point
                    f"let y_{name} = 1 / (v({p}) - v({n}))",
                    f"let {name}_re = real(y_{name})",
                    f"let {name}_im = imag(y_{name})",
                ]
                if name == "rc":
                    control.append("let source = real((i(vdacp) - i(vdacn)) / (v(xdut.rcp) - v(xdut.rcn)))")
                control.append(f"wrdata nodes_{label}_{name}.txt {name}_re {name}_im" +
                               (" source" if name == "rc" else ""))
            control.append("destroy all")
    saves = [f"v({net.format(s='')})" for nets in NODE_NETS.values() for net in nets]
    saves += ["i(vdacp)", "i(vdacn)", "v(xdut.vddf)", "v(vcm)"]
    # KLU gives the same admittances to eight digits here and runs the 80 operating points 40% faster.
    # The decks with .noise keep the default solver.
    deck = "* Docalf integrating nodes for the model\n" + bench.circuit(environment, dac) + \
        "\n".join(hold_lines()) + "\n.save " + " ".join(saves) + "\n.options klu\n" + bench.control(control) + \
        ".end\n"
    output = bench.run(environment, "nodes", deck)

    points = bench.operating_points(output)
    table = {}
    for mode in MODES:
        entry = {"frequency": [LOW_HZ, model.SETTINGS[mode]["band"]], "words": {}}
        for word in words_of(mode):
            label = f"{mode}_{word}"
            if label not in points:
                raise bench.SimulationError(f"no operating point printed for {label}")
            bench.check_operating_point(label, *points[label])
            values = {}
            for name in NODE_NETS:
                names = ["frequency", f"{name}_re", f"{name}_im"] + (["source"] if name == "rc" else [])
                columns = bench.read_columns(environment, f"nodes_{label}_{name}.txt", names)
                ends = [0, -1]
                if columns[0].size != 3 or not np.allclose(columns[0][ends], entry["frequency"]):
                    raise bench.SimulationError(f"nodes_{label}_{name}.txt is not at the node frequencies")
                values[name] = np.column_stack([column[ends] for column in columns[1:3]]).tolist()
                if name == "rc":
                    values["source"] = float(columns[3][0])
            entry["words"][str(word)] = values
        table[mode] = entry
    return table


# TRANSISTORS ON THE MODEL'S WORD

def transistors(environment, words):
    """The whole filter's response at the model's word in each mode, and its noise in wide mode."""
    lines = []
    for mode in MODES:
        stop = 2.5 * model.SETTINGS[mode]["target"]
        label = f"{mode}_{words[mode]}"
        lines.append(f"alter vnarrow dc = {environment.vdd if mode == 'narrow' else 0}")
        for pin, bit in zip(bench.TRIM_PINS, bench.word_bits(words[mode])):
            lines.append(f"alter v{pin} dc = {environment.vdd if bit else 0}")
        lines += bench.operating_point_lines(label) + [
            f"ac dec {search.POINTS_PER_DECADE} {search.START_HZ:g} {stop:g}",
            "let gain = db(v(outp) - v(outn))",
            f"wrdata ac_{label}.txt gain",
            "destroy all",
        ]
        if mode == "wide":
            lines += [
                f"noise v(outp,outn) vdacp lin {NOISE_POINTS} {LOW_HZ:g} {measure.WIDE_BAND_HZ:g}",
                "setplot noise1",
                "wrdata noise.txt onoise_spectrum",
            ]
    deck = "* Docalf on the model's words\n" + bench.circuit(environment, bench.AC_DAC) + \
        bench.control(lines) + ".end\n"
    output = bench.run(environment, "transistors", deck)
    points = bench.operating_points(output)
    found = {}
    for mode in MODES:
        label = f"{mode}_{words[mode]}"
        if label not in points:
            raise bench.SimulationError(f"no operating point printed for {label}")
        bench.check_operating_point(label, *points[label])
        frequency, gain = bench.read_columns(environment, f"ac_{label}.txt", ["frequency", "gain"])
        settings = model.SETTINGS[mode]
        found[mode] = {
            "cutoff": measure.cutoff(frequency, gain),
            "ripple": measure.ripple(frequency, gain, settings["band"]),
            "attenuation": measure.attenuation(frequency, gain, settings["stopband"]),
        }
    frequency, density = bench.read_columns(environment, "noise.txt", ["frequency", "onoise_spectrum"])
    found["noise"] = measure.integrated_noise(frequency, density, LOW_HZ, measure.WIDE_BAND_HZ)
    return found


# THE BENCH

def trim_step_min_pct(filter_):
    """The smallest capacitance step of any array from one word to the next, against its mean step."""
    smallest = np.inf
    for name in model.NODES:
        capacitance = [filter_.node(name, word).capacitance for word in model.WORDS]
        steps = model.monotonic_steps(capacitance)
        if not steps.mean() > 0:
            raise bench.SimulationError(f"the array on node {name} does not add capacitance over the word")
        smallest = min(smallest, 100 * steps.min() / steps.mean())
    return smallest


def measure_corner(environment):
    sizes = cell_sizes()
    cells, positions = cells_in_use(sizes)
    points = operating_point(environment)
    cell_figures(environment, cells, points)
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "vdd": environment.vdd,
        "operating_point": points,
        "cells": cells,
        "positions": positions,
        "nodes": node_figures(environment),
    }
    (environment.folder / "model.json").write_text(json.dumps(record))

    try:
        filters = {mode: model.build(record, mode) for mode in MODES}
        choices = {mode: filters[mode].best() for mode in MODES}
        predicted = {mode: filters[mode].figures(choices[mode].word) for mode in MODES}
        predicted_noise = model.integrated_noise(filters["wide"], choices["wide"].word)
    except model.ModelError as error:
        raise bench.SimulationError(str(error)) from None
    measured = transistors(environment, {mode: choices[mode].word for mode in MODES})

    figures = {
        "vddf_wide_v": points["wide"]["vddf"],
        "vddf_narrow_v": points["narrow"]["vddf"],
        "vcm_v": points["wide"]["vcm"],
    }
    for mode in MODES:
        figures[f"word_{mode}"] = choices[mode].word
        figures[f"word_{mode}_reached"] = int(choices[mode].reached)
        figures[f"cutoff_{mode}_model_mhz"] = predicted[mode]["cutoff"] / 1e6
        figures[f"cutoff_{mode}_transistors_mhz"] = measured[mode]["cutoff"] / 1e6
        figures[f"ripple_{mode}_model_db"] = predicted[mode]["ripple"]
        figures[f"ripple_{mode}_transistors_db"] = measured[mode]["ripple"]
        figures[f"atten_{mode}_model_db"] = predicted[mode]["attenuation"]
        figures[f"atten_{mode}_transistors_db"] = measured[mode]["attenuation"]
    figures["trim_step_min_pct"] = min(trim_step_min_pct(filter_) for filter_ in filters.values())
    figures["cutoff_error_narrow_pct"] = 100 * (predicted["narrow"]["cutoff"] / measured["narrow"]["cutoff"] - 1)
    figures["noise_model_uvrms"] = predicted_noise
    figures["noise_transistors_uvrms"] = measured["noise"]
    figures["cutoff_error_pct"] = 100 * (predicted["wide"]["cutoff"] / measured["wide"]["cutoff"] - 1)
    return figures


if __name__ == "__main__":
    bench.main(measure_corner)
