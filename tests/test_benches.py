import numpy as np
import pytest

from docalf.benches import bench, function_post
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
