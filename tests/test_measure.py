from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from docalf import measure
from docalf.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def analog_response(b, a, start=1e6, stop=1e9, per_decade=200):
    frequency = np.logspace(np.log10(start), np.log10(stop),
                            int(round(per_decade * np.log10(stop / start))) + 1)
    _, response = signal.freqs(b, a, 2 * np.pi * frequency)
    return frequency, measure.gain_db(response)


def butter5(edge_hz, gain=1.0, **sweep):
    b, a = signal.butter(5, 2 * np.pi * edge_hz, analog=True)
    return analog_response(b * gain, a, **sweep)


def cheby5(band_hz, **sweep):
    b, a = signal.cheby1(5, 0.5, 2 * np.pi * band_hz, analog=True)
    return analog_response(b, a, **sweep)


# CUTOFF

def test_cutoff_of_butterworth():
    # |H|^2 = 1 / (1 + (f/fc)^10), so -3.000 dB lies just below fc
    expected = 200e6 * (10 ** 0.3 - 1) ** 0.1
    frequency, gain = butter5(200e6)
    assert measure.cutoff(frequency, gain) == pytest.approx(expected, rel=1e-3)


def test_cutoff_is_relative_to_dc_gain():
    frequency, gain = butter5(150e6, gain=0.25)
    assert measure.cutoff(frequency, gain) == pytest.approx(150e6 * (10 ** 0.3 - 1) ** 0.1, rel=1e-3)


@pytest.mark.parametrize("band, edge", [(264e6, 279.6e6), (132e6, 139.8e6)])
def test_cutoff_of_chebyshev(band, edge):
    frequency, gain = cheby5(band, stop=2.5 * edge)
    assert measure.cutoff(frequency, gain) == pytest.approx(edge, rel=1e-3)


def test_cutoff_takes_the_first_crossing():
    frequency = np.array([1, 2, 3, 4, 5, 6.0])
    gain = np.array([0, -1, -4, -1, -6, -9.0])
    expected = np.exp(np.log(2) + (2 / 3) * (np.log(3) - np.log(2)))
    assert measure.cutoff(frequency, gain) == pytest.approx(expected, rel=1e-12)


def test_cutoff_outside_the_sweep_fails():
    frequency, gain = cheby5(264e6, stop=270e6)
    with pytest.raises(MeasurementError, match="no -3 dB edge"):
        measure.cutoff(frequency, gain)


# RIPPLE AND ATTENUATION

@pytest.mark.parametrize("band", [264e6, 132e6])
def test_ripple_of_chebyshev(band):
    frequency, gain = cheby5(band, stop=2.5 * band, per_decade=1000)
    assert measure.ripple(frequency, gain, band) == pytest.approx(0.5, abs=0.005)


def test_ripple_is_interpolated_at_the_band_edge():
    frequency, gain = butter5(200e6, per_decade=40)
    assert measure.ripple(frequency, gain, 200e6) == pytest.approx(10 * np.log10(2), abs=0.02)
    assert measure.ripple(frequency, gain, 100e6) == pytest.approx(10 * np.log10(1 + 2 ** -10), abs=0.005)


def test_attenuation_of_butterworth_at_twice_the_edge():
    frequency, gain = butter5(200e6, gain=3.0)
    assert measure.attenuation(frequency, gain, 400e6) == pytest.approx(10 * np.log10(1 + 2 ** 10), abs=0.01)


def test_attenuation_of_chebyshev_at_600_mhz():
    b, a = signal.cheby1(5, 0.5, 2 * np.pi * 264e6, analog=True)
    _, point = signal.freqs(b, a, [2 * np.pi * 600e6])
    frequency, gain = cheby5(264e6, stop=700e6)
    expected = -20 * np.log10(abs(point[0]))
    assert expected == pytest.approx(48.3, abs=0.1)
    assert measure.attenuation(frequency, gain, 600e6) == pytest.approx(expected, abs=0.01)


def test_attenuation_outside_the_sweep_fails():
    frequency, gain = cheby5(264e6, stop=500e6)
    with pytest.raises(MeasurementError, match="outside"):
        measure.attenuation(frequency, gain, 600e6)


# TRIM WORD

def made_up_edges():
    # unequal steps falling with the word, as a capacitor array gives
    words = np.arange(64)
    return 380e6 / (0.6 + 0.79 * words / 63 + 0.002 * np.sin(words))


def test_best_word_is_nearest_at_or_above():
    edges = made_up_edges()
    choice = measure.best_word(edges, 279.6e6)
    above = edges[edges >= 279.6e6]
    assert choice.reached
    assert choice.edge == above.min()
    assert edges[choice.word] == choice.edge
    assert edges[choice.word + 1] < 279.6e6


def test_best_word_in_both_orders():
    edges = made_up_edges()
    falling = measure.best_word(edges, 279.6e6)
    rising = measure.best_word(edges[::-1], 279.6e6)
    assert rising.word == 63 - falling.word
    assert rising.edge == falling.edge


def test_best_word_refuses_the_nearest_word_below():
    edges = [290e6, 281e6, 279.5e6, 270e6]
    assert measure.best_word(edges, 279.6e6) == (1, 281e6, True)
    assert measure.best_word(edges[::-1], 279.6e6) == (2, 281e6, True)


def test_best_word_takes_an_exact_hit():
    assert measure.best_word([300e6, 279.6e6, 250e6], 279.6e6).word == 1


def test_no_word_reaching_the_target_is_flagged():
    edges = [270e6, 265e6, 268e6, 240e6]
    assert measure.best_word(edges, 279.6e6) == (0, 270e6, False)
    assert measure.best_word(edges[::-1], 279.6e6) == (3, 270e6, False)


@pytest.mark.parametrize("edges", [[], None, [279.6e6, np.nan], [[300e6, 290e6]], ["x"], [300e6, -1.0]])
def test_best_word_fails_on_garbled_edges(edges):
    with pytest.raises(MeasurementError):
        measure.best_word(edges, 279.6e6)


# TWO-TONE IM3

def write_two_tone_case(name, tones, products, seed):
    # a SPICE-like record: uneven time steps, a start-up transient, then the tones
    rng = np.random.default_rng(seed)
    steps = 10e-12 * (0.5 + rng.random(200000))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 1.23e-6]
    frequencies = [80e6, 100e6, 60e6, 120e6]
    amplitudes = list(tones) + list(products)
    phases = rng.uniform(0, 2 * np.pi, 4)
    value = 0.3 * np.exp(-time / 50e-9) * np.cos(2 * np.pi * 300e6 * time)
    for frequency, amplitude, phase in zip(frequencies, amplitudes, phases):
        value = value + amplitude * np.cos(2 * np.pi * frequency * time + phase)
    CASES.mkdir(exist_ok=True)
    path = CASES / f"{name}.npz"
    np.savez(path, time=time, value=value)
    return path


def read_two_tone(path):
    with np.load(path) as record:
        time, value = record["time"], record["value"]
    return measure.two_tone(time, value, 80e6, 100e6, 20e6, cycles=10)


@pytest.mark.parametrize("name, products, expected", [
    ("two_tone_low_side_worse", (0.075 * 10 ** -2.5, 0.075e-3), -50.0),
    ("two_tone_high_side_worse", (0.075e-3, 0.075 * 10 ** -2.5), -50.0),
])
def test_im3_takes_the_larger_product(name, products, expected):
    path = write_two_tone_case(name, (0.075, 0.075), products, seed=len(name))
    result = read_two_tone(path)
    assert result.tone_low == pytest.approx(0.075, rel=1e-3)
    assert result.tone_high == pytest.approx(0.075, rel=1e-3)
    assert sorted([result.product_low, result.product_high]) == pytest.approx(sorted(products), rel=1e-2)
    assert result.product_low == pytest.approx(products[0], rel=1e-2)
    assert result.im3_dbc == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("name, tones", [
    ("two_tone_low_tone_weaker", (0.05, 0.1)),
    ("two_tone_high_tone_weaker", (0.1, 0.05)),
])
def test_im3_is_against_the_weaker_tone(name, tones):
    path = write_two_tone_case(name, tones, (1e-4, 5e-5), seed=len(name))
    assert read_two_tone(path).im3_dbc == pytest.approx(20 * np.log10(1e-4 / 0.05), abs=0.05)


def test_im3_of_clean_tones_is_far_down():
    path = write_two_tone_case("two_tone_clean", (0.075, 0.075), (0.0, 0.0), seed=1)
    assert read_two_tone(path).im3_dbc < -90


def test_tone_amplitude_off_bin_fails():
    samples = np.cos(2 * np.pi * np.arange(400) / 400 * 4)
    assert measure.tone_amplitudes(samples, 50e-9, [80e6]) == pytest.approx([1.0])
    with pytest.raises(MeasurementError, match="whole number"):
        measure.tone_amplitudes(samples, 50e-9, [90e6])


def test_record_of_part_cycles_fails():
    time = np.linspace(0, 200e-9, 20001)
    with pytest.raises(MeasurementError, match="whole periods"):
        measure.uniform_record(time, np.sin(2 * np.pi * 20e6 * time), 50e-9, cycles=2.5)


def test_two_tone_record_too_short_fails():
    time = np.linspace(0, 40e-9, 4001)
    value = np.cos(2 * np.pi * 80e6 * time)
    with pytest.raises(MeasurementError, match="cannot hold"):
        measure.two_tone(time, value, 80e6, 100e6, 20e6)


@pytest.mark.parametrize("time, value", [
    (None, None),
    ([], []),
    (np.linspace(0, 1e-6, 1000), np.full(1000, np.nan)),
    (np.linspace(1e-6, 0, 1000), np.zeros(1000)),
    (np.linspace(0, 1e-6, 1000), np.zeros(999)),
    ("garbled", "record"),
])
def test_two_tone_fails_on_garbled_record(time, value):
    with pytest.raises(MeasurementError):
        measure.two_tone(time, value, 80e6, 100e6, 20e6)


def test_missing_two_tone_case_fails():
    with pytest.raises(FileNotFoundError):
        read_two_tone(CASES / "no_such_record.npz")


# INTEGRATED NOISE

def test_noise_of_a_flat_density():
    frequency = np.sort(np.random.default_rng(3).uniform(0.5e6, 300e6, 500))
    density = np.full(frequency.size, 10e-9)
    expected = 10e-9 * np.sqrt(263e6) * 1e6
    assert measure.integrated_noise(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_noise_of_a_rising_density_is_exact_on_its_points():
    # power density k f integrates to k (f2^2 - f1^2) / 2
    inner = np.random.default_rng(4).uniform(0.5e6, 300e6, 50)
    frequency = np.sort(np.concatenate(([0.5e6, 300e6], inner)))
    slope = 4e-25
    density = np.sqrt(slope * frequency)
    expected = np.sqrt(slope * (264e6 ** 2 - 1e6 ** 2) / 2) * 1e6
    assert measure.integrated_noise(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_noise_on_a_sweep_ending_at_the_band_edge():
    frequency = np.linspace(1e6, 264e6, 264)
    density = np.full(frequency.size, 20e-9)
    assert measure.integrated_noise(frequency, density) == pytest.approx(20e-9 * np.sqrt(263e6) * 1e6, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    (np.linspace(1e6, 200e6, 100), np.full(100, 1e-8)),
    (np.linspace(1e6, 300e6, 100), np.full(100, -1e-8)),
    (np.linspace(1e6, 300e6, 100), np.append(np.full(99, 1e-8), np.inf)),
    (np.linspace(300e6, 1e6, 100), np.full(100, 1e-8)),
    ([], []),
    (None, np.full(100, 1e-8)),
])
def test_noise_fails_on_garbled_input(frequency, density):
    with pytest.raises(MeasurementError):
        measure.integrated_noise(frequency, density)


# GARBLED RESPONSES

@pytest.mark.parametrize("frequency, gain", [
    (None, None),
    ([], []),
    ([1e6], [0.0]),
    ([1e6, 2e6, 3e6], [0.0, np.nan, -5.0]),
    ([1e6, 3e6, 2e6], [0.0, -5.0, -4.0]),
    ([1e6, 2e6, 3e6], [0.0, -5.0]),
    ([0.0, 2e6, 3e6], [0.0, -1.0, -5.0]),
    (["1e6", "a", "3e6"], [0.0, -1.0, -5.0]),
])
@pytest.mark.parametrize("figure", [
    measure.cutoff,
    lambda frequency, gain: measure.ripple(frequency, gain, 2e6),
    lambda frequency, gain: measure.attenuation(frequency, gain, 2e6),
])
def test_response_figures_fail_on_garbled_input(figure, frequency, gain):
    with pytest.raises(MeasurementError):
        figure(frequency, gain)


# SECTION FITS

def section_response(f0, q, gain=1.0, start=1e6, stop=700e6):
    frequency = np.logspace(np.log10(start), np.log10(stop), 600)
    w0 = 2 * np.pi * f0
    if q == 0.5:
        _, response = signal.freqs([gain * w0], [1, w0], 2 * np.pi * frequency)
    else:
        _, response = signal.freqs([gain * w0 ** 2], [1, w0 / q, w0 ** 2], 2 * np.pi * frequency)
    return frequency, response


@pytest.mark.parametrize("f0, q", [(268.7e6, 4.545), (182.3e6, 1.178), (91.15e6, 1.178)])
def test_biquad_fit_of_a_known_section(f0, q):
    frequency, response = section_response(f0, q, gain=0.9)
    fit = measure.fit_biquad(frequency, response, 279.6e6)
    assert fit.f0 == pytest.approx(f0, rel=1e-6)
    assert fit.q == pytest.approx(q, rel=1e-6)
    assert fit.gain == pytest.approx(0.9, rel=1e-6)


def test_biquad_fit_sees_past_a_zero_and_a_far_pole():
    # feed-forward gives a right-half-plane zero and excess phase a far pole, as in a gm-C biquad
    frequency = np.logspace(6, np.log10(700e6), 600)
    w0, wz, wp = 2 * np.pi * 268.7e6, 2 * np.pi * 3e9, 2 * np.pi * 20e9
    numerator = np.polymul([-1 / wz, 1], [w0 ** 2])
    denominator = np.polymul([1, w0 / 4.545, w0 ** 2], [1 / wp, 1])
    _, response = signal.freqs(numerator, denominator, 2 * np.pi * frequency)
    fit = measure.fit_biquad(frequency, response, 279.6e6)
    assert fit.f0 == pytest.approx(268.7e6, rel=1e-4)
    assert fit.q == pytest.approx(4.545, rel=1e-3)


def test_pole_fit_of_a_known_section():
    frequency, response = section_response(95.65e6, 0.5, gain=0.5)
    fit = measure.fit_pole(frequency, response, 279.6e6)
    assert fit.f0 == pytest.approx(95.65e6, rel=1e-6)
    assert fit.gain == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("q", [2.0, 0.6])
def test_biquad_fit_tells_q_from_its_inverse(q):
    frequency, response = section_response(182.3e6, q)
    assert measure.fit_biquad(frequency, response, 279.6e6).q == pytest.approx(q, rel=1e-6)


def test_biquad_fit_of_a_growing_section_fails():
    frequency = np.logspace(6, np.log10(700e6), 600)
    w0 = 2 * np.pi * 268.7e6
    _, response = signal.freqs([w0 ** 2], [1, -w0 / 4.5, w0 ** 2], 2 * np.pi * frequency)
    with pytest.raises(MeasurementError, match="not a stable"):
        measure.fit_biquad(frequency, response, 279.6e6)


@pytest.mark.parametrize("frequency, response, limit", [
    (None, None, 279.6e6),
    ([], [], 279.6e6),
    ([1e6, 2e6, 3e6], [1, 1], 279.6e6),
    (np.logspace(6, 8, 50), np.append(np.ones(49), np.nan), 279.6e6),
    (np.logspace(6, 8, 50), np.zeros(50), 279.6e6),
    (np.logspace(8, 9, 50), np.ones(50), 110e6),
])
def test_section_fits_fail_on_garbled_input(frequency, response, limit):
    with pytest.raises(MeasurementError):
        measure.fit_biquad(frequency, response, limit)
    with pytest.raises(MeasurementError):
        measure.fit_pole(frequency, response, limit)


# COMMON-MODE STEP

def damped_step(time, step_at, size, overshoot, start_level=0.65, tau=20e-9):
    """A second-order step whose first peak passes its final value by overshoot (a fraction)."""
    zeta = -np.log(overshoot) / np.sqrt(np.pi ** 2 + np.log(overshoot) ** 2)
    wn = 1 / (zeta * tau)
    wd = wn * np.sqrt(1 - zeta ** 2)
    after = np.clip(time - step_at, 0, None)
    shape = 1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * after))
    return start_level + size * shape


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


@pytest.mark.parametrize("size", [0.05, -0.05])
def test_step_overshoot_of_a_known_step(size):
    time = np.linspace(0, 1.6e-6, 16001)
    value = damped_step(time, 1.2e-6, size, 0.12)
    ring = measure.step_overshoot(time, value, 0.65 + size, 1.2e-6, (1.1e-6, 1.2e-6), (1.5e-6, 1.6e-6))
    assert ring == pytest.approx(12.0, abs=0.1)


def test_step_without_overshoot_reads_zero():
    time = np.linspace(0, 1.6e-6, 16001)
    value = 0.65 + 0.05 * (1 - np.exp(-np.clip(time - 1.2e-6, 0, None) / 20e-9))
    assert measure.step_overshoot(time, value, 0.7, 1.2e-6, (1.1e-6, 1.2e-6), (1.5e-6, 1.6e-6)) == 0.0


def test_stuck_or_latched_node_gives_no_figure():
    time = np.linspace(0, 1.6e-6, 16001)
    stuck = np.full(time.size, 0.65)
    with pytest.raises(MeasurementError, match="stuck"):
        measure.step_overshoot(time, stuck, 0.65, 1.2e-6, (1.1e-6, 1.2e-6), (1.5e-6, 1.6e-6))
    latched = damped_step(time, 1.2e-6, 0.05, 0.05, start_level=1.2)
    with pytest.raises(MeasurementError, match="latched"):
        measure.step_overshoot(time, latched, 0.65, 1.2e-6, (1.1e-6, 1.2e-6), (1.5e-6, 1.6e-6))


@pytest.mark.parametrize("time, value", [
    (None, None),
    (np.linspace(0, 1e-6, 100), np.ones(100)),
    (np.linspace(0, 1.6e-6, 100), np.append(np.ones(99), np.nan)),
    (np.linspace(1.6e-6, 0, 100), np.ones(100)),
])
def test_step_overshoot_fails_on_garbled_record(time, value):
    with pytest.raises(MeasurementError):
        measure.step_overshoot(time, value, 0.65, 1.2e-6, (1.1e-6, 1.2e-6), (1.5e-6, 1.6e-6))
