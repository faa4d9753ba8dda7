import json

import numpy as np
import pytest

from docalf import budget, measure, model, poles

GM = 5e-3
FREQUENCY = np.logspace(6, 9, 61)
SOURCE = 1 / 500.0


def ideal_cell(gm=GM):
    zero = np.zeros(FREQUENCY.size, dtype=complex)
    return model.Cell(FREQUENCY, zero, zero, -gm + zero, zero, FREQUENCY, np.full(FREQUENCY.size, 1e-24))


def trim_factor(word):
    """C against word 32, 0.6 to 1.4 over the array."""
    return 0.6 + 0.8 * word / 63


def ideal_filter(mode="wide"):
    """The Chebyshev pole set from nodes and cells, on its target at word 32."""
    rc, one, two = poles.sections(budget.BAND_HZ[mode])
    reference = budget.BAND_HZ[mode]
    base = {
        "rc": (SOURCE, 1 / (500.0 * 2 * np.pi * rc.f0_hz)),
        "a1": (0.0, GM / (2 * np.pi * one.f0_hz)),
        "a2": (0.0, GM / (2 * np.pi * one.f0_hz)),
        "b1": (0.0, GM / (2 * np.pi * two.f0_hz)),
        "b2": (0.0, GM / (2 * np.pi * two.f0_hz)),
    }
    nodes = {name: {word: model.NodeFigures(conductance, capacitance * trim_factor(word) / trim_factor(32), 0.0,
                                            reference)
                    for word in model.array_words()}
             for name, (conductance, capacitance) in base.items()}
    cells = {position: ideal_cell() for position in model.POSITIONS}
    cells["gm2_one"] = ideal_cell(GM / one.q)
    cells["gm2_two"] = ideal_cell(GM / two.q)
    for position in ("gm2_one", "gm2_two"):
        biquad = position.split("_")[1]
        nodes[budget.DAMPING_NODE[biquad]] = {
            word: model.NodeFigures(cells[position].gm, figures.capacitance, 0.0, reference)
            for word, figures in nodes[budget.DAMPING_NODE[biquad]].items()}
    return model.Filter(mode, SOURCE, nodes, cells)


def record_of(corner="tt", temperature=27.0):
    """The model bench's record, both modes, of the ideal filter."""
    def pairs(values):
        return np.column_stack([np.real(values), np.imag(values)]).tolist()

    record = {"corner": corner, "temperature_c": temperature,
              "positions": {position: position for position in model.POSITIONS}, "cells": {}, "nodes": {}}
    for mode in budget.MODES:
        filter_ = ideal_filter(mode)
        for position, cell in filter_.cells.items():
            entry = record["cells"].setdefault(position, {"sizes": {"main": 10, "diode": 4, "cross": 4},
                                                          "modes": {}})
            entry["modes"][mode] = {"frequency": cell.frequency.tolist(), "y11": pairs(cell.y11),
                                    "y12": pairs(cell.y12), "y21": pairs(cell.y21), "y22": pairs(cell.y22),
                                    "noise_frequency": cell.noise_frequency.tolist(), "noise": cell.noise.tolist()}
        words = {}
        for word in model.array_words():
            entry = {name: pairs([filter_.node(name, word).admittance(1e6),
                                  filter_.node(name, word).admittance(budget.BAND_HZ[mode])])
                     for name in model.NODES}
            entry["source"] = SOURCE
            words[str(word)] = entry
        record["nodes"][mode] = {"frequency": [1e6, budget.BAND_HZ[mode]], "words": words}
    return record


def write_run(folder, record, printed):
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(record))
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))


def printed_of(record):
    printed = {}
    for mode in budget.MODES:
        filter_ = model.build(record, mode)
        choice = filter_.best()
        printed[f"word_{mode}"] = choice.word
        printed[f"cutoff_{mode}_transistors_mhz"] = choice.edge / 1e6
        printed[f"ripple_{mode}_transistors_db"] = filter_.figures(choice.word)["ripple"]
    printed["noise_transistors_uvrms"] = 300.0
    return printed


# TERMS

def test_ideal_filter_has_every_term_at_design():
    values = budget.terms(ideal_filter(), 32)
    for term in ("q1", "q2", "pole", "w0"):
        assert values[term] == pytest.approx(0.0, abs=0.05)
    assert values["sections"]["two"].q == pytest.approx(4.545, rel=1e-3)


def test_larger_biquad_two_capacitance_lowers_its_w0():
    filter_ = budget.capacitance_scaled(ideal_filter(), 32, 1.02, budget.BIQUAD_TWO_NODES)
    values = budget.terms(filter_, 32)
    assert values["w0"] == pytest.approx(100 * (1 / 1.02 - 1), abs=0.05)
    assert values["q2"] == pytest.approx(0.0, abs=0.05)


def test_larger_rc_capacitance_lowers_the_passive_pole():
    filter_ = budget.capacitance_scaled(ideal_filter(), 32, 1.03, ["rc"])
    assert budget.terms(filter_, 32)["pole"] == pytest.approx(100 * (1 / 1.03 - 1), abs=0.05)


def test_higher_gm_raises_the_biquads_against_the_pole_and_keeps_q():
    filter_ = budget.moved(ideal_filter(), 32, "gm", 0.02)
    values = budget.terms(filter_, 32)
    assert values["pole"] == pytest.approx(100 * (1 / 1.02 - 1), abs=0.05)
    assert values["q1"] == pytest.approx(0.0, abs=0.05)
    assert values["q2"] == pytest.approx(0.0, abs=0.05)
    assert values["w0"] == pytest.approx(0.0, abs=0.05)


def test_set_q_meets_its_target_either_way():
    for value in (4.3, 4.8):
        filter_ = budget.set_q(ideal_filter(), 32, "two", value)
        assert budget.sections(filter_, 32)["two"].q == pytest.approx(value, rel=1e-4)


def test_set_cutoff_meets_its_target():
    filter_ = ideal_filter()
    cutoff = filter_.figures(32)["cutoff"]
    scaled = budget.set_cutoff(filter_, 32, 0.98 * cutoff)
    assert scaled.figures(32)["cutoff"] == pytest.approx(0.98 * cutoff, rel=1e-4)


def test_put_back_undoes_a_moved_pole():
    moved = budget.moved(ideal_filter(), 32, "pole", 0.03)
    assert budget.terms(moved, 32)["pole"] == pytest.approx(3.0, abs=0.05)
    assert budget.terms(budget.put_back(moved, 32, "pole"), 32)["pole"] == pytest.approx(0.0, abs=0.01)


def test_contribution_of_a_low_w0_is_positive_ripple():
    moved = budget.moved(ideal_filter(), 32, "w0", -0.02)
    shares = budget.contributions(moved, 32)
    assert shares["w0"]["ripple"] > 0.1
    assert abs(shares["q1"]["ripple"]) < 0.01


def test_perturbed_leaves_the_original_alone():
    filter_ = ideal_filter()
    budget.perturbed(filter_, capacitance={"b2": 1e-15}, conductance={"a1": 1e-6}, scale={"gm1_one": 1.1},
                     source=1e-6)
    assert filter_.extra_capacitance == {} and filter_.extra_conductance == {} and filter_.scale == {}
    assert filter_.source_conductance == SOURCE


def test_unknown_term_fails():
    with pytest.raises(budget.BudgetError):
        budget.put_back(ideal_filter(), 32, "nokit")


# TRIM STEP AND WORST SLOPE

def test_trim_step_is_to_the_nearest_lower_edge():
    assert budget.trim_step([300.0, 290.0, 280.0, 270.0], 2) == pytest.approx(100 * (280 / 270 - 1))
    assert budget.trim_step([270.0, 280.0, 290.0, 300.0], 1) == pytest.approx(100 * (280 / 270 - 1))


def test_trim_step_of_the_lowest_edge_is_to_the_next_one_up():
    assert budget.trim_step([280.0, 290.0, 300.0], 0) == pytest.approx(100 * (290 / 280 - 1))


def test_worst_slope_in_both_orders():
    assert budget.worst_slope([0.1, 0.3], [-1, 1]) == pytest.approx(0.3)
    assert budget.worst_slope([0.3, 0.1], [-1, 1]) == pytest.approx(0.3)
    assert budget.worst_slope([0.5, 0.2], [-10, 10]) == pytest.approx(0.05)
    assert budget.worst_slope([-0.2, -0.1], [-1, 1]) == 0.0


def test_largest_terms_in_both_orders():
    parts = {"q1": {"ripple": 0.02}, "q2": {"ripple": 0.3}, "pole": {"ripple": 0.1}, "w0": {"ripple": -0.2},
             "trim": {"ripple": 0.0}}
    found = {("tt", "wide"): (None, parts)}
    assert budget.largest_terms(found, "tt", "wide") == [("q2", 0.3), ("pole", 0.1)]
    parts["q2"]["ripple"], parts["pole"]["ripple"] = 0.1, 0.3
    assert budget.largest_terms(found, "tt", "wide") == [("pole", 0.3), ("q2", 0.1)]


# RUNS

def test_read_printed_refuses_missing_garbled_and_repeated(tmp_path):
    log = tmp_path / "command.log"
    with pytest.raises(budget.BudgetError):
        budget.read_printed(log, ["word_wide"])
    log.write_text("word_wide = 21\n")
    assert budget.read_printed(log, ["word_wide"]) == {"word_wide": 21.0}
    with pytest.raises(budget.BudgetError):
        budget.read_printed(log, ["word_narrow"])
    log.write_text("word_wide = twenty\n")
    with pytest.raises(budget.BudgetError):
        budget.read_printed(log, ["word_wide"])
    log.write_text("word_wide = 21\nword_wide = 22\n")
    with pytest.raises(budget.BudgetError):
        budget.read_printed(log, ["word_wide"])
    log.write_text("word_wide = nan\n")
    with pytest.raises(budget.BudgetError):
        budget.read_printed(log, ["word_wide"])


def test_read_run_refuses_a_missing_or_garbled_record(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("")
    with pytest.raises(budget.BudgetError):
        budget.read_run(folder)
    (folder / "model.json").write_text("{not json")
    with pytest.raises(budget.BudgetError):
        budget.read_run(folder)
    (folder / "model.json").write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(budget.BudgetError):
        budget.read_run(folder)


def test_read_runs_checks_corner_and_temperature(tmp_path):
    record = {"corner": "tt", "temperature_c": 55.0}
    printed = {name: 1 for name in budget.PRINTED}
    write_run(budget.run_folder(tmp_path, "tt", 0), record, printed)
    with pytest.raises(budget.BudgetError, match="55"):
        budget.read_runs(tmp_path, ["tt"], [0.0])
    write_run(budget.run_folder(tmp_path / "other", "tt"), {"corner": "fast_hot", "temperature_c": 27}, printed)
    with pytest.raises(budget.BudgetError, match="fast_hot"):
        budget.read_runs(tmp_path / "other", ["tt"])


def test_run_folder_names_a_swept_temperature():
    assert budget.run_folder("runs", "tt", 55).name == "tt_temp_55.0"
    assert budget.run_folder("runs", "slow_cold").name == "slow_cold"


def test_read_samples_needs_every_sample(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_samples(tmp_path)
    for number in (1, 3):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "command.log").write_text("".join(f"{name} = 1\n" for name in budget.SAMPLE_PRINTED))
    with pytest.raises(budget.BudgetError, match="numbered"):
        budget.read_samples(tmp_path)


def test_mismatch_rows_give_errors_against_design():
    wide, narrow = (dict(zip(budget.SECTION_NAMES, poles.sections(budget.BAND_HZ[mode]))) for mode in budget.MODES)
    sample = {}
    for mode, sections in (("wide", wide), ("narrow", narrow)):
        sample.update({f"word_{mode}": 21, f"ripple_{mode}_db": 0.8, f"f0_rc_{mode}_mhz": sections["rc"].f0_hz / 1e6,
                       f"f0_1_{mode}_mhz": sections["one"].f0_hz / 1e6, f"q1_{mode}": sections["one"].q * 1.05,
                       f"f0_2_{mode}_mhz": sections["two"].f0_hz / 1e6 * 0.99, f"q2_{mode}": sections["two"].q})
    row = budget.mismatch_rows([sample])[0]
    assert row[3] == "+5.0" and row[4] == "+0.0" and row[5] == "+0.0" and row[6] == "-1.0"


# WHOLE TABLES

def test_calibration_document_from_runs(tmp_path):
    record = record_of()
    printed = printed_of(record)
    for corner in budget.CORNERS:
        for temperature in (0.0, 85.0):
            write_run(budget.run_folder(tmp_path, corner, temperature),
                      dict(record, corner=corner, temperature_c=temperature), printed)
    out = tmp_path / "calibration.md"
    assert budget.main(["calibration", str(tmp_path), "--temperatures", "0,85", "--out", str(out)]) == 0
    text = out.read_text()
    assert "generated by docalf/budget.py" in text
    assert f"| fast_hot | 85 | {printed['word_wide']} |" in text


def test_calibration_refuses_a_word_that_the_bench_did_not_print(tmp_path):
    record = record_of()
    printed = printed_of(record)
    printed["word_wide"] += 1
    for corner in budget.CORNERS:
        write_run(budget.run_folder(tmp_path, corner, 27.0), dict(record, corner=corner), printed)
    out = tmp_path / "calibration.md"
    assert budget.main(["calibration", str(tmp_path), "--temperatures", "27", "--out", str(out)]) == 1
    assert not out.exists()


def test_calibration_fails_on_a_missing_run(tmp_path):
    out = tmp_path / "calibration.md"
    assert budget.main(["calibration", str(tmp_path), "--temperatures", "27", "--out", str(out)]) == 1
    assert not out.exists()


def test_noise_row_sums_to_the_whole():
    record = record_of()
    run = budget.Run(None, "tt", 27.0, record, printed_of(record))
    row, shares, total = budget.noise_row(run)
    assert sum(shares.values()) == pytest.approx(1.0)
    assert total > 0
    assert row[0] == "tt" and row[-1] == "300"


def test_design_ratios_follow_the_pole_set():
    rc, one, two = poles.sections(measure.WIDE_BAND_HZ)
    ratios = budget.design_ratios("wide")
    assert ratios["pole"] == pytest.approx(rc.f0_hz / one.f0_hz)
    assert ratios["w0"] == pytest.approx(two.f0_hz / one.f0_hz)
    assert ratios["pole"] < 1 < ratios["w0"]


def test_sensitivity_moves_the_cutoff_the_right_way():
    filter_ = ideal_filter()
    trim = budget.sensitivity(filter_, 32, "trim")
    assert trim["cutoff_pct"] == pytest.approx([1.0, 1.0], abs=0.01)
    assert trim["held_cutoff"] == [None, None]
    gm = budget.sensitivity(filter_, 32, "gm")
    assert gm["cutoff_pct"][0] == pytest.approx(gm["cutoff_pct"][1], abs=0.1)
    assert 0.5 < gm["cutoff_pct"][1] < 1.1
    load = budget.sensitivity(filter_, 32, "v2i")
    assert load["step_pct"] == pytest.approx(10.0)
    assert load["sections"][0].f0 > budget.sections(filter_, 32)["two"].f0 > load["sections"][1].f0


def test_at_design_restores_every_term():
    moved = budget.moved(ideal_filter(), 32, "gm", 0.03)
    moved = budget.moved(moved, 32, "q2", -0.04)
    values = budget.terms(budget.at_design(moved, 32), 32)
    for term in ("q1", "q2", "pole", "w0"):
        assert values[term] == pytest.approx(0.0, abs=0.02)
    assert values["excess"] == pytest.approx(0.0, abs=0.01)


def test_short_words_gives_the_largest_shortfall_in_both_orders():
    def run(wide, narrow):
        return budget.Run(None, "tt", 27.0, {}, {"cutoff_wide_transistors_mhz": wide,
                                                 "cutoff_narrow_transistors_mhz": narrow})
    low, lower = run(279.32, 140.0), run(278.98, 139.9)  # 0.1% and 0.22% short, wide
    for runs in ({1: low, 2: lower}, {1: lower, 2: low}):
        assert "2 of 4 words" in budget.short_words(runs)
        assert "0.22%" in budget.short_words(runs)
    assert "every word" in budget.short_words({1: run(280.0, 140.0)})
