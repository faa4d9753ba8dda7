import numpy as np
import pytest

from docalf import gmid

K_PER_UM = 1e-4  # A/V^2 for one um of nMOS width, half that for the pMOS
VT_N, VT_P = 0.4, 0.5
LAMBDA = 0.1


def square_law(threshold, k_per_um):
    vgs = np.arange(0, gmid.VOLTS_MAX + gmid.VGS_STEP / 2, gmid.VGS_STEP)
    vds = np.arange(0, gmid.VOLTS_MAX + gmid.VDS_STEP / 2, gmid.VDS_STEP)
    overdrive = np.maximum(vgs - threshold, 1e-3)[:, None] * np.ones(vds.size)
    return {
        "vgs": vgs, "vds": vds, "id_w": k_per_um * overdrive ** 2, "gm_id": 2 / overdrive,
        "gds_id": np.full_like(overdrive, LAMBDA), "cgg_w": np.zeros_like(overdrive),
        "vth": np.full_like(overdrive, threshold),
    }


def write_tables(folder, corner="tt", swap=False):
    n_device, _, n_length = gmid.UNIT["nfet"]
    p_device, _, p_length = gmid.UNIT["pfet"]
    nfet, pfet = square_law(VT_N, K_PER_UM), square_law(VT_P, K_PER_UM / 2)
    if swap:
        nfet, pfet = pfet, nfet
    np.savez(folder / f"{corner}_{n_device}_L{n_length}.npz", **nfet)
    np.savez(folder / f"{corner}_{p_device}_L{p_length}.npz", **pfet)


def test_unit_inverter_of_square_law_devices(tmp_path):
    write_tables(tmp_path)
    row, = gmid.inverter(tmp_path, ["tt"])

    # 2 um nMOS against 4 um pMOS of half the gain factor: equal overdrive at the trip point
    overdrive = gmid.UNIT_GM_TT / (8 * K_PER_UM)
    rail = 2 * overdrive + VT_N + VT_P
    assert row["vddf"] == pytest.approx(rail, abs=5e-3)
    assert row["trip"] == pytest.approx((rail - VT_P + VT_N) / 2, abs=3e-3)
    assert row["gm_ms"] == pytest.approx(gmid.UNIT_GM_TT * 1e3, rel=0.01)
    assert row["gain"] == pytest.approx(2 / (LAMBDA * overdrive), rel=0.02)
    assert row["gm_ms"] / row["id_ua"] * 1e3 == pytest.approx(4 / overdrive, rel=0.02)  # both devices carry ID
    assert row["slope_pct_mv"] == pytest.approx(100 / (2 * overdrive) / 1000, rel=0.03)
    assert (tmp_path / "inverter.md").read_text().count("| tt |") == 1


def test_swapped_devices_move_the_trip_point(tmp_path):
    write_tables(tmp_path, swap=True)
    row, = gmid.inverter(tmp_path, ["tt"])
    overdrive = gmid.UNIT_GM_TT / (8 * K_PER_UM)
    assert abs(row["trip"] - (2 * overdrive + 2 * VT_N) / 2) > 0.02


def test_crossings_follow_the_sign_off_corners():
    names = [corner["name"] for corner in gmid.corners()]
    assert names[:3] == ["tt", "slow_cold", "fast_hot"]
    assert set(names[3:]) == {"ss_cold_low", "ss_hot_low", "ff_hot_lowv", "ff_cold_high"}
    crossing, = gmid.corners(["ss_cold_low"])
    assert (crossing["process"], crossing["vdd"], crossing["temp"], crossing["res"]) == ("ss", 1.71, 0, "low")


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        gmid.corners(["ss_warm"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.inverter(tmp_path, ["tt"])


def test_garbled_table_fails(tmp_path):
    write_tables(tmp_path)
    n_device, _, n_length = gmid.UNIT["nfet"]
    (tmp_path / f"tt_{n_device}_L{n_length}.npz").write_bytes(b"not a table")
    with pytest.raises(Exception):
        gmid.inverter(tmp_path, ["tt"])


def test_drive_is_relative_to_small_signal_and_to_tt():
    conductances = {"tt": [2.0, 2.02, 2.04, 2.06, 2.1], "fast_hot": [3.0, 2.97, 2.94, 2.91, 2.85]}
    table = gmid.relative_drive(conductances)
    assert table["tt"] == pytest.approx([0, 0, 0, 0])
    assert table["fast_hot"] == pytest.approx([100 * (0.99 / 1.01 - 1), 100 * (0.98 / 1.02 - 1),
                                               100 * (0.97 / 1.03 - 1), 100 * (0.95 / 1.05 - 1)])
    assert gmid.relative_drive(dict(reversed(conductances.items()))) == table


@pytest.mark.parametrize("conductances", [{"fast_hot": [1, 1, 1, 1, 1]}, {"tt": [1, 1, 1]}, {"tt": [0, 1, 1, 1, 1]}])
def test_drive_without_reference_or_points_fails(conductances):
    with pytest.raises(ValueError):
        gmid.relative_drive(conductances)
