from typing import NamedTuple

import numpy as np

EDGE_DB = 3.0
WIDE_TARGET_HZ = 279.6e6
NARROW_TARGET_HZ = 139.8e6
WIDE_BAND_HZ = 264e6
NARROW_BAND_HZ = 132e6


class MeasurementError(ValueError):
    """An input that cannot be measured, or a figure that is not in it."""


# INPUT CHECKS

def _vector(name, values):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return array


def _scale(name, values, positive=False):
    array = _vector(name, values)
    if array.size < 2:
        raise MeasurementError(f"{name} needs at least two points")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    if positive and array[0] <= 0:
        raise MeasurementError(f"{name} must be positive")
    return array


def _pair(scale_name, scale, value_name, values, positive=True):
    scale = _scale(scale_name, scale, positive=positive)
    values = _vector(value_name, values)
    if values.size != scale.size:
        raise MeasurementError(
            f"{value_name} has {values.size} points against {scale.size} of {scale_name}")
    return scale, values


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is not finite")
    return number


def _inside(name, value, scale, scale_name):
    value = _number(name, value)

    # SPICE sweeps can miss their own end points by rounding
    if scale[0] - 1e-6 * abs(scale[0]) <= value < scale[0]:
        value = float(scale[0])
    if scale[-1] < value <= scale[-1] + 1e-6 * abs(scale[-1]):
        value = float(scale[-1])
    if not scale[0] <= value <= scale[-1]:
        raise MeasurementError(
            f"{name} {value:g} lies outside {scale_name} {scale[0]:g} to {scale[-1]:g}")
    return value


# FREQUENCY RESPONSE

def gain_db(response):
    """Magnitude in dB of a complex (or real) response."""
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if magnitude.ndim != 1 or magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise MeasurementError("response is empty, not one-dimensional or not finite")
    if np.any(magnitude <= 0):
        raise MeasurementError("response has a zero magnitude")
    return 20 * np.log10(magnitude)


def gain_at(frequency, gain, at):
    """Gain in dB at one frequency, linear in dB against log frequency."""
    frequency, gain = _pair("frequency", frequency, "gain", gain)
    at = _inside("frequency point", at, frequency, "the sweep")
    return float(np.interp(np.log(at), np.log(frequency), gain))


def cutoff(frequency, gain):
    """First downward crossing of the DC gain less 3 dB, in the unit of frequency."""
    frequency, gain = _pair("frequency", frequency, "gain", gain)
    level = gain[0] - EDGE_DB
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise MeasurementError(
            f"no -3 dB edge between {frequency[0]:g} and {frequency[-1]:g}")
    upper = below[0]
    lower = upper - 1
    fraction = (gain[lower] - level) / (gain[lower] - gain[upper])
    log_edge = np.log(frequency[lower]) + fraction * (np.log(frequency[upper]) - np.log(frequency[lower]))
    return float(np.exp(log_edge))


def ripple(frequency, gain, band_edge):
    """Peak-to-peak gain in dB from the lowest frequency to the band edge."""
    frequency, gain = _pair("frequency", frequency, "gain", gain)
    band_edge = _inside("band edge", band_edge, frequency, "the sweep")
    inside = frequency < band_edge
    band = np.append(gain[inside], gain_at(frequency, gain, band_edge))
    return float(band.max() - band.min())


def attenuation(frequency, gain, at):
    """DC gain less the gain at a frequency, in dB, positive when attenuated."""
    frequency, gain = _pair("frequency", frequency, "gain", gain)
    return float(gain[0] - gain_at(frequency, gain, at))


# TRIM WORD

class WordChoice(NamedTuple):
    word: int
    edge: float
    reached: bool  # False when no word reaches the target and the highest edge stands in


def best_word(edges, target):
    """The word whose edge is nearest at or above the target.

    edges[word] is the -3 dB edge of each word. Taking the nearest word either side
    can leave every pole half a step low, and that step shows up as ripple. When no
    word reaches the target the word of the highest edge is returned with reached
    False, so the caller can print the shortfall.
    """
    edges = _vector("edges", edges)
    target = _number("target", target)
    if target <= 0 or np.any(edges <= 0):
        raise MeasurementError("edges and target must be positive")
    above = np.nonzero(edges >= target)[0]
    if above.size == 0:
        word = int(np.argmax(edges))
        return WordChoice(word, float(edges[word]), False)
    word = int(above[np.argmin(edges[above])])
    return WordChoice(word, float(edges[word]), True)


# TWO-TONE AND SINGLE-BIN SPECTRA

def uniform_record(time, value, period, cycles=None, points_per_period=256):
    """Resample the last whole periods of a waveform onto a uniform grid.

    The record ends at the last time point and holds the largest whole number of
    periods (or the given number) that fits. The end point is left out, so the
    record is exactly periodic for the DFT.
    """
    time, value = _pair("time", time, "value", value, positive=False)
    period = _number("period", period)
    if period <= 0:
        raise MeasurementError("period must be positive")
    available = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if cycles is None:
        cycles = available
    if cycles != int(cycles):
        raise MeasurementError(f"a record holds whole periods, not {cycles}")
    cycles = int(cycles)
    if cycles < 1 or cycles > available:
        raise MeasurementError(
            f"record of {time[-1] - time[0]:g} s cannot hold {cycles} periods of {period:g} s")
    count = cycles * int(points_per_period)
    start = time[-1] - cycles * period
    grid = start + np.arange(count) * (cycles * period / count)
    return grid, np.interp(grid, time, value)


def tone_amplitudes(samples, duration, frequencies):
    """Peak amplitudes at the given frequencies of a periodic record by DFT.

    Every frequency must fall on a bin of the record (whole cycles in duration).
    """
    samples = _vector("samples", samples)
    duration = _number("duration", duration)
    if duration <= 0:
        raise MeasurementError("duration must be positive")
    spectrum = np.fft.rfft(samples) / samples.size
    amplitudes = []
    for frequency in np.atleast_1d(np.asarray(frequencies, dtype=float)):
        cycles = frequency * duration
        bin_index = int(round(cycles))
        if abs(cycles - bin_index) > 1e-6 or bin_index <= 0:
            raise MeasurementError(
                f"{frequency:g} Hz is not a whole number of cycles in {duration:g} s")
        if bin_index >= spectrum.size - 1:
            raise MeasurementError(f"{frequency:g} Hz is above the record's Nyquist frequency")
        amplitudes.append(2 * abs(spectrum[bin_index]))
    return np.array(amplitudes)


class TwoTone(NamedTuple):
    tone_low: float
    tone_high: float
    product_low: float   # at 2 f1 - f2
    product_high: float  # at 2 f2 - f1
    im3_dbc: float


def two_tone(time, value, tone_low_hz, tone_high_hz, common_hz, cycles=None):
    """IM3 of a coherent two-tone record.

    The record holds whole cycles of the common frequency and ends at the last
    time point. im3_dbc is the larger product against the weaker tone.
    """
    tone_low_hz = _number("low tone", tone_low_hz)
    tone_high_hz = _number("high tone", tone_high_hz)
    common_hz = _number("common frequency", common_hz)
    if not 0 < tone_low_hz < tone_high_hz or common_hz <= 0:
        raise MeasurementError("tones must be positive and in rising order")
    period = 1 / common_hz
    product_low_hz = 2 * tone_low_hz - tone_high_hz
    product_high_hz = 2 * tone_high_hz - tone_low_hz
    if product_low_hz <= 0:
        raise MeasurementError("the low product 2 f1 - f2 falls at or below DC")
    points = max(256, int(np.ceil(8 * product_high_hz * period)))
    grid, samples = uniform_record(time, value, period, cycles, points)
    duration = grid.size * (grid[1] - grid[0])
    amplitudes = tone_amplitudes(
        samples, duration, [tone_low_hz, tone_high_hz, product_low_hz, product_high_hz])
    tone = min(amplitudes[0], amplitudes[1])
    if tone <= 0:
        raise MeasurementError("a tone is missing from the record")
    product = max(amplitudes[2], amplitudes[3], np.finfo(float).tiny)
    return TwoTone(*amplitudes, float(20 * np.log10(product / tone)))


# NOISE

def integrated_noise(frequency, density, low_hz=1e6, high_hz=WIDE_BAND_HZ):
    """rms in uV of a noise density in V/sqrt(Hz) from low_hz to high_hz.

    The power density is integrated by trapezoids and interpolated linearly at
    the band ends, so a density given exactly on its points is integrated exactly.
    """
    frequency, density = _pair("frequency", frequency, "noise density", density)
    if np.any(density < 0):
        raise MeasurementError("noise density is negative")
    low_hz = _inside("low band end", low_hz, frequency, "the noise sweep")
    high_hz = _inside("high band end", high_hz, frequency, "the noise sweep")
    if high_hz <= low_hz:
        raise MeasurementError("the noise band is empty")
    power = density ** 2
    inside = (frequency > low_hz) & (frequency < high_hz)
    points = np.concatenate(([low_hz], frequency[inside], [high_hz]))
    values = np.interp(points, frequency, power)
    return float(np.sqrt(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)) * 1e6)
