import pytest

from docalf import mixed


def test_cases_move_the_diffusion_against_gm_both_ways():
    assert mixed.CASES["diffusion_low"] == pytest.approx(0.9 / (1 + 45 / 325), rel=1e-9)
    assert mixed.CASES["diffusion_high"] == pytest.approx(1.1 / (1 - 48 / 325), rel=1e-9)
    assert mixed.CASES["diffusion_low"] < 1 < mixed.CASES["diffusion_high"]


def test_only_diffusion_lengths_scale():
    text = ("xra1 n1p ra vss sky130_fd_pr__res_generic_nd w=1 l=17.5   $ 2.0 kohm\n"
            "xrd1 n1p rd1 vss sky130_fd_pr__res_high_po w=0.69 l=16.1\n"
            "X488 n1p net vss sky130_fd_pr__res_generic_nd w=1.8 l=35\n")
    scaled, count = mixed.scale_lengths(text, 0.5)
    assert count == 2
    assert "res_generic_nd w=1 l=8.75 " in scaled
    assert "res_generic_nd w=1.8 l=17.5\n" in scaled
    assert "res_high_po w=0.69 l=16.1" in scaled


def test_configuration_points_at_the_copies_and_drops_faults():
    text = ('include = "signoff/docalf.limits.toml"\n'
            'schematic = ["spice/{cell}.sp", "spice/nauta.sp", "spice/capbank.sp"]\n'
            'extracted = "build/extracted_sim/biquad2.spice"\n'
            '\n[[fault]]\npatch = "tests/faults/x.patch"\n')
    written = mixed.configuration(text, "build/mixed/case")
    assert 'schematic = ["build/mixed/case/{cell}.sp"' in written
    assert 'extracted = "build/mixed/case/biquad2.spice"' in written
    assert "[[fault]]" not in written


def test_configuration_without_a_key_fails():
    with pytest.raises(ValueError):
        mixed.configuration('schematic = ["spice/{cell}.sp"]\n', "build/mixed/case")
