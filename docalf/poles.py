"""Target pole set of the fifth-order 0.5 dB Chebyshev low-pass."""

from dataclasses import dataclass

import numpy as np
from scipy import signal

ORDER = 5
RIPPLE_DB = 0.5
BAND_EDGE_HZ = {"wide": 264e6, "narrow": 132e6}


@dataclass(frozen=True)
class Section:
    f0_hz: float
    q: float  # 0.5 marks the real pole


def prototype(band_edge_hz):
    """Zeros, poles and gain of the analog prototype, in rad/s."""
    return signal.cheby1(ORDER, RIPPLE_DB, 2 * np.pi * band_edge_hz, analog=True, output="zpk")


def sections(band_edge_hz):
    """The real pole first, then the biquads by rising Q."""
    _, poles, _ = prototype(band_edge_hz)
    found = {}
    for pole in poles:
        w0 = abs(pole)
        q = w0 / (-2 * pole.real)
        found[round(w0, -3)] = Section(w0 / (2 * np.pi), q)
    return sorted(found.values(), key=lambda section: section.q)


def edge_3db(band_edge_hz, points=200_001):
    zeros, poles, gain = prototype(band_edge_hz)
    frequency = np.logspace(np.log10(band_edge_hz) - 1, np.log10(band_edge_hz) + 0.5, points)
    _, response = signal.freqs_zpk(zeros, poles, gain, 2 * np.pi * frequency)
    level = 20 * np.log10(np.abs(response))
    first = np.argmax(level < -3.0103)
    # linear interpolation between the two points that straddle -3 dB
    span = level[first - 1] - level[first]
    return frequency[first - 1] + (level[first - 1] + 3.0103) / span * (frequency[first] - frequency[first - 1])


def response_db(band_edge_hz, frequency_hz):
    zeros, poles, gain = prototype(band_edge_hz)
    _, response = signal.freqs_zpk(zeros, poles, gain, 2 * np.pi * np.asarray(frequency_hz, dtype=float))
    return 20 * np.log10(np.abs(response))
