import copy

import numpy as np
import pytest

from docalf import measure, model, poles
from docalf.benches import model as model_bench

GM = 5e-3
FREQUENCY = np.logspace(6, 9, 61)


def ideal_cell(gm=GM, noise=0.0):
    """An inverting cell with no excess phase, no feedthrough and no drains."""
    zero = np.zeros(FREQUENCY.size, dtype=complex)
    cell = model.Cell(FREQUENCY, zero, zero, -gm + zero, zero, FREQUENCY, np.full(FREQUENCY.size, noise))
    return cell


def ideal_filter(band_hz=264e6, scale_c=1.0, mode="wide"):
    """The Chebyshev pole set built from nodes and cells, with word-independent nodes."""
    rc, one, two = poles.sections(band_hz)
    source = 1 / 500.0
    reference = band_hz
    figures = {
        "rc": model.NodeFigures(source, scale_c / (500.0 * 2 * np.pi * rc.f0_hz), 0.0, reference),
        "a1": model.NodeFigures(GM / one.q, scale_c * GM / (2 * np.pi * one.f0_hz), 0.0, reference),
        "a2": model.NodeFigures(0.0, scale_c * GM / (2 * np.pi * one.f0_hz), 0.0, reference),
        "b1": model.NodeFigures(GM / two.q, scale_c * GM / (2 * np.pi * two.f0_hz), 0.0, reference),
        "b2": model.NodeFigures(0.0, scale_c * GM / (2 * np.pi * two.f0_hz), 0.0, reference),
    }
    nodes = {name: {word: value for word in model.array_words()} for name, value in figures.items()}
    cells = {position: ideal_cell(GM) for position in model.POSITIONS}
    cells["gm2_one"] = ideal_cell(GM / one.q)  # the damping is a cell, so the nodes hold no passive part
    cells["gm2_two"] = ideal_cell(GM / two.q)
    return model.Filter(mode, source, nodes, cells)


def test_ideal_filter_meets_the_chebyshev_edge_and_ripple():
    figures = ideal_filter().figures(32)
    assert figures["cutoff"] == pytest.approx(poles.edge_3db(264e6), rel=2e-3)
    assert figures["ripple"] == pytest.approx(0.5, abs=0.02)
    assert figures["attenuation"] == pytest.approx(48.3, abs=0.3)


def test_doubled_capacitance_halves_the_edge():
    wide = ideal_filter().figures(32)["cutoff"]
    doubled = ideal_filter(scale_c=2.0).figures(32)["cutoff"]
    assert doubled == pytest.approx(wide / 2, rel=2e-3)


def test_crossed_feedback_sign_is_negative():
    filter_ = ideal_filter()
    right = filter_.figures(32)["cutoff"]
    filter_.cells["gm4_two"] = ideal_cell(-GM)  # gm4 wired without its crossing
    assert filter_.figures(32)["cutoff"] < 0.8 * right


def test_excess_phase_raises_the_peak():
    filter_ = ideal_filter()
    frequency = model.sweep("wide")
    flat = filter_.figures(32)["ripple"]
    delay = 50e-12
    for position in ("gm3_two", "gm4_two"):
        cell = filter_.cells[position]
        cell.y21 = -GM * np.exp(-2j * np.pi * cell.frequency * delay)
    assert filter_.figures(32)["ripple"] > flat + 0.3
    assert frequency[0] == model.START_HZ


def test_passive_noise_of_the_pole_resistors():
    """Two resistors R, one per side, give 8kTR across the output below the poles."""
    filter_ = ideal_filter()
    density, _ = filter_.output_noise(32, np.array([1e6]))
    expected = np.sqrt(8 * model.BOLTZMANN * filter_.temperature_k * 500.0)
    assert density[0] == pytest.approx(expected, rel=1e-2)


def test_cell_noise_adds_by_power_and_is_counted_by_block():
    filter_ = ideal_filter()
    quiet = model.integrated_noise(filter_, 32)
    filter_.cells["gm3_two"] = ideal_cell(GM, noise=1e-22)
    noisy = model.integrated_noise(filter_, 32)
    assert noisy > quiet
    shares = model.noise_shares(filter_, 32)
    assert sum(shares.values()) == pytest.approx(1.0)
    assert shares["biquad 2 cells"] > shares["biquad 1 cells"]


def test_array_is_exact_on_a_linear_array():
    array = model.Array.fit({word: 10.0 + 0.5 * word for word in model.array_words()})
    for word in (0, 5, 21, 44, 63):
        assert array.value(word) == pytest.approx(10.0 + 0.5 * word)


def coupled(word, coupling):
    """An array whose bits take back coupling[j] * coupling[k] when both are on."""
    bits = model.bits_of(word)
    on = bits @ coupling
    return 100.0 + float(word) - (on ** 2 - bits @ coupling ** 2) / 2


def test_array_recovers_coupled_bits_at_every_word():
    coupling = np.array([0.1, 0.2, 0.4, 0.7, 1.1, 1.0])
    array = model.Array.fit({word: coupled(word, coupling) for word in model.array_words()})
    for word in (3, 7, 21, 30, 31, 32, 48):
        assert array.value(word) == pytest.approx(coupled(word, coupling), abs=1e-6)
    steps = model.monotonic_steps([array.value(word) for word in model.WORDS])
    assert steps[31] > 1.5  # the carry into bit 5 gives back the couplings
    assert steps.min() > 0


def test_exchanged_bits_break_monotonic_steps():
    weights = {bit: 1 << bit for bit in range(6)}
    weights[3], weights[4] = weights[4], weights[3]
    measured = {word: sum(weights[bit] for bit in range(6) if word >> bit & 1) for word in model.array_words()}
    array = model.Array.fit(measured)
    assert model.monotonic_steps([array.value(word) for word in model.WORDS]).min() < 0


def test_array_refuses_a_missing_word():
    measured = {word: float(word) for word in model.array_words()}
    del measured[47]
    with pytest.raises(model.ModelError):
        model.Array.fit(measured)


def record_of(filter_):
    """The bench's record for one mode, from a Filter."""
    def pairs(values):
        return np.column_stack([np.real(values), np.imag(values)]).tolist()

    cells = {}
    for position, cell in filter_.cells.items():
        cells[position] = {"sizes": {"main": 10, "diode": 3.667, "cross": 4}, "modes": {filter_.mode: {
            "frequency": cell.frequency.tolist(), "y11": pairs(cell.y11), "y12": pairs(cell.y12),
            "y21": pairs(cell.y21), "y22": pairs(cell.y22),
            "noise_frequency": cell.noise_frequency.tolist(), "noise": cell.noise.tolist()}}}
    words = {}
    for word in model.array_words():
        entry = {}
        for name in model.NODES:
            figures = filter_.node(name, word)
            entry[name] = pairs([figures.admittance(1e6), figures.admittance(figures.reference_hz)])
        entry["source"] = filter_.source_conductance
        words[str(word)] = entry
    return {"temperature_c": 27.0, "positions": {position: position for position in model.POSITIONS},
            "cells": cells, "nodes": {filter_.mode: {"frequency": [1e6, 264e6], "words": words}}}


def test_build_reads_back_a_record():
    filter_ = ideal_filter()
    built = model.build(record_of(filter_), "wide")
    assert built.figures(32)["cutoff"] == pytest.approx(filter_.figures(32)["cutoff"], rel=1e-3)


def test_build_refuses_a_missing_word():
    record = record_of(ideal_filter())
    del record["nodes"]["wide"]["words"]["63"]
    with pytest.raises(model.ModelError):
        model.build(record, "wide")


def test_build_refuses_a_garbled_cell():
    record = record_of(ideal_filter())
    broken = copy.deepcopy(record)
    broken["cells"]["gm1_one"]["modes"]["wide"]["y21"] = [[1.0, 2.0, 3.0]]
    with pytest.raises(model.ModelError):
        model.build(broken, "wide")
    del record["cells"]["gm3_two"]
    with pytest.raises(model.ModelError):
        model.build(record, "wide")


def test_best_word_takes_the_edge_at_or_above_the_target():
    edges = np.linspace(300e6, 250e6, 64)
    choice = measure.best_word(edges, measure.WIDE_TARGET_HZ)
    assert choice.edge >= measure.WIDE_TARGET_HZ
    assert edges[choice.word + 1] < measure.WIDE_TARGET_HZ


def test_bench_finds_every_cell_position_in_the_schematics():
    sizes = model_bench.cell_sizes()
    assert set(sizes) == set(model.POSITIONS)
    assert sizes["gm2_two"][0] == "nauta_long"
    cells, positions = model_bench.cells_in_use(sizes)
    assert cells["gm1_two"]["rail"] == "vddf2" and cells["gm1_two"]["input"] == "a2"
    assert cells["gm1_two"]["ground"] == "vss2" and cells["gm4_one"]["ground"] == "vss1"
    assert cells["gm4_one"]["crossed"] and not cells["gm3_one"]["crossed"]


def with_arrays(filter_, weights):
    """Every node's capacitance grows by 1% of its word-0 value for each unit of the word."""
    for name, table in filter_.nodes.items():
        base = table[0]
        filter_.nodes[name] = {
            word: model.NodeFigures(base.conductance, base.capacitance * (1 + 0.01 * sum(
                weights[bit] for bit in range(6) if word >> bit & 1)), 0.0, base.reference_hz)
            for word in model.array_words()}
    filter_.__post_init__()
    return filter_


def test_trim_step_figure_goes_negative_on_exchanged_bits():
    weights = {bit: 1 << bit for bit in range(6)}
    assert model_bench.trim_step_min_pct(with_arrays(ideal_filter(), weights)) == pytest.approx(100.0)
    weights[3], weights[4] = weights[4], weights[3]
    assert model_bench.trim_step_min_pct(with_arrays(ideal_filter(), weights)) < -100


def test_cells_that_outgrow_their_node_are_refused():
    filter_ = ideal_filter()
    filter_.cells["gm3_two"].y22 = filter_.cells["gm3_two"].y22 + 1e-3  # 1 mS of drains on an undamped node
    with pytest.raises(model.ModelError):
        filter_.output_noise(32, np.array([1e6]))


def test_narrow_mode_takes_the_wide_array_shifted_by_its_ends():
    wide = with_arrays(ideal_filter(), {bit: 1 << bit for bit in range(6)})
    record = record_of(wide)
    narrow = copy.deepcopy(record["nodes"]["wide"])
    narrow["words"] = {word: {name: [[re, im + 1e-6] for re, im in values] if name != "source" else values
                              for name, values in entry.items()}
                       for word, entry in narrow["words"].items() if word in ("0", "63")}
    record["nodes"]["narrow"] = narrow
    for cell in record["cells"].values():
        cell["modes"]["narrow"] = cell["modes"]["wide"]
    built = model.build(record, "narrow")
    added = 1e-6 / (2 * np.pi * 264e6)  # the extra susceptance at the reference frequency, as capacitance
    for word in (0, 21, 63):
        assert built.node("b2", word).capacitance == pytest.approx(wide.node("b2", word).capacitance + added)
    del record["nodes"]["narrow"]["words"]["63"]
    with pytest.raises(model.ModelError):
        model.build(record, "narrow")
