import pytest

from docalf import poles

# Pole set of the specification, wide mode
REAL_POLE_HZ = 95.65e6
BIQUADS = [(182.3e6, 1.178), (268.7e6, 4.545)]
EDGE_HZ = 279.6e6


def test_wide_pole_set():
    real, first, second = poles.sections(poles.BAND_EDGE_HZ["wide"])
    assert real.q == pytest.approx(0.5, rel=1e-6)
    assert real.f0_hz == pytest.approx(REAL_POLE_HZ, rel=0.005)
    for section, (f0, q) in zip((first, second), BIQUADS):
        assert section.f0_hz == pytest.approx(f0, rel=0.005)
        assert section.q == pytest.approx(q, rel=0.005)
    assert poles.edge_3db(poles.BAND_EDGE_HZ["wide"]) == pytest.approx(EDGE_HZ, rel=0.005)


def test_narrow_mode_halves_every_frequency():
    wide = poles.sections(poles.BAND_EDGE_HZ["wide"])
    narrow = poles.sections(poles.BAND_EDGE_HZ["narrow"])
    for one, other in zip(wide, narrow):
        assert other.f0_hz == pytest.approx(one.f0_hz / 2, rel=1e-9)
        assert other.q == pytest.approx(one.q, rel=1e-9)
    assert poles.edge_3db(poles.BAND_EDGE_HZ["narrow"]) == pytest.approx(EDGE_HZ / 2, rel=0.005)


def test_attenuation_at_600_mhz():
    # 48.3 dB in the ideal response, above the 40 dB row with margin for the circuit
    assert -poles.response_db(poles.BAND_EDGE_HZ["wide"], 600e6) == pytest.approx(48.3, abs=0.1)
