import numpy as np
import pytest

from docalf.benches import bench, cm_step_post, function_post
from docalf.measure import MeasurementError


# TRIM PINS AND OPERATING POINT

def test_word_bits_put_the_msb_on_trim5():
    assert bench.TRIM_PINS[0] == "trim5"
    assert bench.word_bits(32) == [1, 0, 0, 0, 0, 0]
    assert bench.word_bits(1) == [0, 0, 0, 0, 0, 1]
    assert bench.word_bits(37) == [1, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        bench.word_bits(64)


@pytest.mark.parametrize("vddf, vcm", [(0.2, 0.65), (1.75, 0.65), (1.3, 0.1), (1.3, 1.2)])
def test_operating_point_outside_its_range_fails(vddf, vcm):
    with pytest.raises(bench.SimulationError):
        bench.check_operating_point("wide_32", vddf, vcm)


def test_operating_points_are_read_from_echo_lines():
    output = "No. of Data Rows : 1\nop wide_32 1.3025 0.6511\nop narrow_0 1.29 0.65\n"
    assert bench.operating_points(output) == {"wide_32": (1.3025, 0.6511), "narrow_0": (1.29, 0.65)}


# FUNCTION RECORD

def write_function_record(path, gain, image_dbc, vddf=1.3):
    time = np.sort(np.random.default_rng(5).uniform(1.45e-6, 1.7424242e-6, 40000))
    time = np.concatenate((time, [1.7424242e-6]))
    tone = 2 * np.pi * function_post.TONE_HZ * time
    image = 2 * np.pi * function_post.IMAGE_HZ * time
    dac = 0.148 * np.sin(tone) + 0.015 * np.sin(image)
    out = gain * 0.148 * np.sin(tone - 0.7) + gain * 0.148 * 10 ** (image_dbc / 20) * np.sin(image + 0.3)
    table = np.column_stack((time, out, dac, np.full(time.size, vddf), np.full(time.size, 0.65)))
    np.savetxt(path, table, header=" time out dac vddf vcm", comments="")


@pytest.mark.parametrize("gain, image_dbc", [(0.9, -50.0), (1.1, -42.0)])
def test_function_figures_of_a_known_record(tmp_path, gain, image_dbc):
    path = tmp_path / "function.txt"
    write_function_record(path, gain, image_dbc)
    figures = function_post.figures(path)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)
    assert figures["image_dbc"] == pytest.approx(image_dbc, abs=0.05)


def test_function_record_of_a_dead_rail_fails(tmp_path):
    path = tmp_path / "function.txt"
    write_function_record(path, 0.9, -50.0, vddf=0.05)
    with pytest.raises(MeasurementError, match="did not come up"):
        function_post.figures(path)


def test_function_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        function_post.figures(tmp_path / "function.txt")
    path = tmp_path / "garbled.txt"
    path.write_text(" time out dac vddf vcm\n1e-9 0.1 nan-ish 1.3 0.65\n")
    with pytest.raises(MeasurementError):
        function_post.figures(path)
    path.write_text(" time out\n1e-9 0.1\n2e-9 0.2\n")
    with pytest.raises(MeasurementError):
        function_post.figures(path)


# COMMON-MODE STEP RECORD

def write_cm_record(path, rings, latched=None):
    from tests.test_measure import damped_step
    time = np.linspace(0, 1.6e-6, 16001)
    columns = {"time": time, "vcm_wide": np.full(time.size, 0.65), "vcm_narrow": np.full(time.size, 0.65)}
    for (mode, node), ring in rings.items():
        level = 1.3 if (mode, node) == latched else 0.65
        columns[f"{mode}_{node}"] = damped_step(time, 1.2e-6, 0.05, ring, start_level=level)
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" " + " ".join(names), comments="")


def cm_rings(first, second):
    rings = {(mode, node): 0.02 for mode in cm_step_post.MODES for node in cm_step_post.NODES}
    rings[("wide", "bq2_n1")] = first
    rings[("narrow", "bq1_n2")] = second
    return rings


@pytest.mark.parametrize("first, second", [(0.12, 0.06), (0.06, 0.12)])
def test_cm_step_takes_the_worst_node_in_both_orders(tmp_path, first, second):
    path = tmp_path / "cm_step.txt"
    write_cm_record(path, cm_rings(first, second))
    figures = cm_step_post.figures(path)
    assert figures["ring_pct"] == pytest.approx(12.0, abs=0.1)
    assert figures["ring_wide_bq2_n1_pct"] == pytest.approx(100 * first, abs=0.1)
    assert figures["ring_narrow_bq1_n2_pct"] == pytest.approx(100 * second, abs=0.1)


def test_cm_step_with_a_latched_node_gives_no_figure(tmp_path):
    path = tmp_path / "cm_step.txt"
    write_cm_record(path, cm_rings(0.05, 0.05), latched=("narrow", "bq2_n2"))
    with pytest.raises(MeasurementError, match="narrow_bq2_n2"):
        cm_step_post.figures(path)


def test_cm_step_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cm_step_post.figures(tmp_path / "cm_step.txt")
    path = tmp_path / "short.txt"
    path.write_text(" time vcm_wide\n0 0.65\n1e-9 0.65\n")
    with pytest.raises(MeasurementError):
        cm_step_post.figures(path)
