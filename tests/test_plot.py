import json

import matplotlib.image
import numpy as np
import pytest

from docalf import measure, model, plot, poles
from docalf.measure import MeasurementError

LOW_HZ = 80e6
HIGH_HZ = 100e6
COMMON_HZ = 20e6
CYCLES = 2


def two_tone_record(low_amplitude, high_amplitude, low_product_db, high_product_db, offset=0.02):
    """Two tones and their IM3 products, given in dB against the weaker tone, after a start-up step."""
    time = np.arange(0, 250e-9, 10e-12)
    weaker = min(low_amplitude, high_amplitude)
    value = (offset
             + low_amplitude * np.sin(2 * np.pi * LOW_HZ * time + 0.3)
             + high_amplitude * np.sin(2 * np.pi * HIGH_HZ * time + 1.1)
             + weaker * 10 ** (low_product_db / 20) * np.cos(2 * np.pi * (2 * LOW_HZ - HIGH_HZ) * time)
             + weaker * 10 ** (high_product_db / 20) * np.sin(2 * np.pi * (2 * HIGH_HZ - LOW_HZ) * time - 0.7))
    value[time < 140e-9] += 1.0  # gone before the last two periods, so the record must leave it out
    return time, value


# SPECTRUM

@pytest.mark.parametrize("low_amplitude, high_amplitude", [(0.1, 0.08), (0.08, 0.1)])
@pytest.mark.parametrize("low_product_db, high_product_db", [(-50.0, -56.0), (-56.0, -50.0)])
def test_spectrum_shows_tones_and_products_at_their_bins(low_amplitude, high_amplitude,
                                                         low_product_db, high_product_db):
    time, value = two_tone_record(low_amplitude, high_amplitude, low_product_db, high_product_db)
    frequency, amplitude = plot.spectrum(time, value, COMMON_HZ, CYCLES)
    marked = plot.tones_and_products(LOW_HZ, HIGH_HZ)

    assert frequency[1] == pytest.approx(COMMON_HZ / CYCLES, rel=1e-9)
    assert plot.level_at(frequency, amplitude, 0.0) == pytest.approx(0.02, rel=1e-4)
    assert plot.level_at(frequency, amplitude, LOW_HZ) == pytest.approx(low_amplitude, rel=1e-4)
    assert plot.level_at(frequency, amplitude, HIGH_HZ) == pytest.approx(high_amplitude, rel=1e-4)

    reference = plot.weaker_tone(frequency, amplitude, marked)
    assert reference == pytest.approx(min(low_amplitude, high_amplitude), rel=1e-4)
    low_db = plot.relative_db(plot.level_at(frequency, amplitude, marked["2f1-f2"]), reference)
    high_db = plot.relative_db(plot.level_at(frequency, amplitude, marked["2f2-f1"]), reference)
    assert low_db == pytest.approx(low_product_db, abs=0.01)
    assert high_db == pytest.approx(high_product_db, abs=0.01)

    # the measured IM3 is the larger product, as in the sign-off figure
    result = measure.two_tone(time, value, LOW_HZ, HIGH_HZ, COMMON_HZ, cycles=CYCLES)
    assert result.im3_dbc == pytest.approx(max(low_db, high_db), abs=0.01)


def test_empty_bins_sit_on_the_floor():
    time, value = two_tone_record(0.1, 0.1, -50.0, -50.0)
    frequency, amplitude = plot.spectrum(time, value, COMMON_HZ, CYCLES)
    level = plot.relative_db(plot.level_at(frequency, amplitude, 140e6), 0.1)
    assert level == plot.FLOOR_DB


def test_a_frequency_between_bins_fails():
    time, value = two_tone_record(0.1, 0.1, -50.0, -50.0)
    frequency, amplitude = plot.spectrum(time, value, COMMON_HZ, CYCLES)
    with pytest.raises(MeasurementError, match="not on a bin"):
        plot.level_at(frequency, amplitude, 85e6)


def test_a_record_shorter_than_its_periods_fails():
    time, value = two_tone_record(0.1, 0.1, -50.0, -50.0)
    short = time < 90e-9
    with pytest.raises(MeasurementError, match="cannot hold"):
        plot.spectrum(time[short], value[short], COMMON_HZ, CYCLES)


def test_a_zero_reference_fails():
    with pytest.raises(MeasurementError, match="positive"):
        plot.relative_db([1.0], 0.0)


# RUN FOLDERS

def write_table(path, title, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(title + "\n" + "".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def write_trim(folder, edges_mhz, extracted=True):
    """A trim folder with the given wide and narrow edges and the ideal response at every word."""
    header = "* The cells of bench trim\n" + ("* biquad2, extracted by the project\n" if extracted else "")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(header + "* biquad2\n* gmtune\n* rcpole\n* biquad1\n")
    for mode in plot.MODES:
        scale = 1.0 if mode == "wide" else 0.5
        write_table(folder / f"edges_{mode}.txt", "word edge_mhz",
                    [(word, scale * edge) for word, edge in enumerate(edges_mhz)])
        frequency = np.logspace(6, np.log10(2.5 * plot.TARGETS[mode]), 400)
        gain = poles.response_db(poles.BAND_EDGE_HZ[mode], frequency) - 0.2
        for word in range(plot.WORDS):
            write_table(folder / f"ac_{mode}_{word}.txt", "frequency gain", np.column_stack((frequency, gain)))


def falling_edges():
    return np.linspace(374.0, 194.0, plot.WORDS)


def test_corners_put_the_usual_three_first_and_leave_samples_out(tmp_path):
    for name in ("fast_hot", "tt_sample_1", "slow_cold", "tt", "ff_cold_high"):
        (tmp_path / "spec" / "trim" / name).mkdir(parents=True)
    assert plot.corners(tmp_path, "trim") == ["tt", "slow_cold", "fast_hot", "ff_cold_high"]


def test_a_bench_without_corners_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no trim bench"):
        plot.corners(tmp_path, "trim")
    (tmp_path / "spec" / "trim" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match="holds no corner"):
        plot.corners(tmp_path, "trim")


def test_edges_are_read_in_hz_by_word(tmp_path):
    write_table(tmp_path / "edges_wide.txt", "word edge_mhz", [(word, 300.0 - word) for word in range(64)])
    edges = plot.trim_edges(tmp_path, "wide")
    assert edges[0] == pytest.approx(300e6)
    assert edges[63] == pytest.approx(237e6)


@pytest.mark.parametrize("rows", [
    [(word, 300.0) for word in range(63)],
    [(63 - word, 300.0) for word in range(64)],
])
def test_edges_that_miss_or_shuffle_a_word_fail(tmp_path, rows):
    write_table(tmp_path / "edges_wide.txt", "word edge_mhz", rows)
    with pytest.raises(MeasurementError, match="words 0 to 63"):
        plot.trim_edges(tmp_path, "wide")


def test_best_response_takes_the_word_at_or_above_the_target(tmp_path):
    edges = falling_edges()
    write_trim(tmp_path, edges)
    choice, frequency, gain = plot.best_response(tmp_path, "wide")
    expected = int(np.nonzero(edges >= 279.6)[0][-1])
    assert choice.word == expected
    assert edges[expected] >= 279.6 > edges[expected + 1]
    assert gain[0] == pytest.approx(-0.2, abs=1e-3)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="edges_wide.txt is missing"):
        plot.trim_edges(tmp_path, "wide")


def test_a_garbled_table_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(" frequency onoise_spectrum\n 1e6 1e-8\n 2e6 Error\n")
    with pytest.raises(MeasurementError, match="garbled"):
        plot.read_table(tmp_path / "noise.txt", 2)


def test_a_table_with_the_wrong_columns_fails(tmp_path):
    write_table(tmp_path / "im3.txt", "time out", [(0.0, 1.0), (1e-9, 2.0)])
    with pytest.raises(MeasurementError, match="expected 3 columns"):
        plot.read_table(tmp_path / "im3.txt", 3)


def test_the_kind_names_the_extracted_cells(tmp_path):
    write_trim(tmp_path / "extracted", falling_edges())
    write_trim(tmp_path / "schematic", falling_edges(), extracted=False)
    assert plot.transistor_kind(tmp_path / "extracted") == "transistors (schematic blocks, biquad 2 extracted)"
    assert plot.transistor_kind(tmp_path / "schematic") == "transistors (schematic)"
    with pytest.raises(FileNotFoundError, match="cells.spice is missing"):
        plot.transistor_kind(tmp_path)


def test_a_missing_or_garbled_model_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no model bench at tt"):
        plot.load_model(tmp_path, "tt", "wide")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match="model.json is missing"):
        plot.load_model(tmp_path, "tt", "wide")
    (folder / "model.json").write_text('{"cells": ')
    with pytest.raises(model.ModelError, match="garbled"):
        plot.load_model(tmp_path, "tt", "wide")
    (folder / "model.json").write_text(json.dumps({"cells": {}}))
    with pytest.raises(model.ModelError, match="incomplete"):
        plot.load_model(tmp_path, "tt", "wide")


# THE COMMAND

def test_response_plot_is_drawn_from_a_run(tmp_path):
    for corner in ("tt", "slow_cold"):
        write_trim(tmp_path / "run" / "spec" / "trim" / corner, falling_edges())
    assert plot.main([str(tmp_path / "run"), "--out", str(tmp_path / "doc"), "--only", "response"]) == 0
    image = matplotlib.image.imread(tmp_path / "doc" / "response.png")
    assert image.shape[:2] == (360, 900)


def test_a_missing_run_fails(tmp_path, capsys):
    assert plot.main([str(tmp_path / "nothing"), "--out", str(tmp_path / "doc")]) == 1
    assert "no sign-off run" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_a_run_without_its_files_fails_and_names_them(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert plot.main([str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "response.png not made" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_a_run_without_the_model_fails(tmp_path, capsys):
    write_trim(tmp_path / "spec" / "trim" / "tt", falling_edges())
    assert plot.main([str(tmp_path), "--out", str(tmp_path / "doc"), "--only", "cutoff_word"]) == 1
    assert "no model bench at tt" in capsys.readouterr().err
