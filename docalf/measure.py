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


# SECTION FITS

class Section(NamedTuple):
    f0: float    # in the unit of frequency
    q: float     # 0.5 for a real pole
    gain: float  # at DC, linear


FIT_ITERATIONS = 10
CANCELLED = 1e-3  # relative distance at which a zero cancels a pole


def fit_poles(frequency, response, f_max, numerator_order, denominator_order):
    """Poles in Hz (complex, s-plane over 2 pi) of a rational fit to a complex response up to f_max.

    Sanathanan-Koerner iterations of Levy's linear fit, a fixed number of times, so the error is
    weighted by the response itself rather than by its inverse.
    """
    frequency = _scale("frequency", frequency, positive=True)
    response = np.asarray(response, dtype=complex)
    if response.ndim != 1 or response.size != frequency.size:
        raise MeasurementError(
            f"response has shape {response.shape} against {frequency.size} points of frequency")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasurementError("response holds a zero or non-finite value")
    f_max = _number("fit limit", f_max)
    inside = frequency <= f_max
    unknowns = numerator_order + 1 + denominator_order
    if np.count_nonzero(inside) < 2 * unknowns:
        raise MeasurementError(f"fewer than {2 * unknowns} points lie below the fit limit {f_max:g}")
    s = 1j * frequency[inside] / f_max
    section = response[inside]
    weight = np.ones(s.size)
    for _ in range(FIT_ITERATIONS):
        columns = [s ** power for power in range(numerator_order + 1)]
        columns += [-section * s ** power for power in range(1, denominator_order + 1)]
        matrix = np.column_stack(columns) / weight[:, None]
        target = section / weight
        solution, *_ = np.linalg.lstsq(np.vstack((matrix.real, matrix.imag)),
                                       np.concatenate((target.real, target.imag)), rcond=None)
        denominator = np.concatenate(([1.0], solution[numerator_order + 1:]))
        weight = np.abs(np.polyval(denominator[::-1], s))
    poles = list(np.roots(denominator[::-1]) * f_max)
    numerator = solution[:numerator_order + 1]
    zeros = np.roots(numerator[::-1]) * f_max if numerator_order else []

    # a pole that a zero cancels is an artefact of fitting more order than the section has
    for zero in zeros:
        nearest = min(range(len(poles)), key=lambda index: abs(poles[index] - zero))
        if abs(poles[nearest] - zero) <= CANCELLED * abs(zero):
            poles.pop(nearest)
    return np.array(poles), float(solution[0])


def fit_pole(frequency, response, f_max):
    """The lowest real pole of a section, from a fit with one zero and two poles up to f_max."""
    poles, gain = fit_poles(frequency, response, f_max, 1, 2)
    real = [pole for pole in poles if abs(pole.imag) <= 1e-9 * abs(pole)]
    if len(real) < len(poles):
        raise MeasurementError("the response has complex poles")
    pole = min(real, key=abs)
    if pole.real >= 0:
        raise MeasurementError("the response is not a stable section")
    return Section(float(abs(pole)), 0.5, gain)


def fit_biquad(frequency, response, f_max):
    """The lowest complex pole pair of a section, from a fit with one zero and three poles up to f_max.

    The zero and the third pole take the cells' feed-forward and excess phase, which bias Q
    by several percent in a plain second-order fit. Only the pair is judged: the third pole lies
    far beyond the fit and can land on either side of the axis, as a zero's partner.
    """
    poles, gain = fit_poles(frequency, response, f_max, 1, 3)
    pairs = [pole for pole in poles if pole.imag > 1e-9 * abs(pole)]
    if not pairs:
        raise MeasurementError("the response has no complex pole pair")
    pair = min(pairs, key=abs)
    if pair.real >= 0:
        raise MeasurementError("the response is not a stable section")
    return Section(float(abs(pair)), float(abs(pair) / (-2 * pair.real)), gain)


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


# COMMON-MODE STEP

STEP_MIN = 5e-3       # V; a node that moves less than this is taken as stuck
OFFSET_MAX = 0.3      # V; a node settled further than this from vcm is taken as latched


def window_mean(time, value, start, stop):
    """Time average over a window, trapezoids on the record's own points and its interpolated ends."""
    time, value = _pair("time", time, "value", value, positive=False)
    start = _inside("window start", start, time, "the record")
    stop = _inside("window stop", stop, time, "the record")
    if stop <= start:
        raise MeasurementError("the window is empty")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def step_overshoot(time, value, reference, step_at, before, after):
    """Overshoot in % of a node's step, past its own final value.

    before and after are the (start, stop) windows that give the levels before the step and the
    final level; the peak is sought from step_at to the start of the final window. reference is the
    level the node must settle near (vcm). A node that does not move or settles far from the
    reference gives no figure.
    """
    time, value = _pair("time", time, "value", value, positive=False)
    level_before = window_mean(time, value, *before)
    level_after = window_mean(time, value, *after)
    step = level_after - level_before
    if abs(step) < STEP_MIN:
        raise MeasurementError(f"the node moved {step * 1e3:.2f} mV, so it is stuck")
    reference = _number("reference", reference)
    if abs(level_after - reference) > OFFSET_MAX:
        raise MeasurementError(
            f"the node settled {(level_after - reference) * 1e3:.0f} mV from its reference, so it is latched")
    step_at = _inside("step time", step_at, time, "the record")
    span = (time >= step_at) & (time <= after[0])
    if not np.any(span):
        raise MeasurementError("no points between the step and the final window")
    excursion = (value[span] - level_after) / step
    return float(max(100 * excursion.max(), 0.0))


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
