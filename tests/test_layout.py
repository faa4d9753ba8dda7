import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import biquad2  # noqa: E402


# DRAWN BLOCK
def test_drawn_block_within_wire_budgets(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "biquad2.py"), "--report", "--out", str(tmp_path / "biquad2.gds")],
        capture_output=True, text=True, check=True, cwd=ROOT)
    figures = biquad2.parse_report(result.stdout)
    nodes = {name: value for name, value in figures.items() if name.startswith("node_")}
    drops = {name: value for name, value in figures.items() if name.startswith("drop_")}
    assert len(nodes) == 4 and len(drops) == 8
    assert max(nodes.values()) <= biquad2.NODE_LIMIT_OHMS, nodes
    assert max(drops.values()) <= biquad2.RAIL_LIMIT_MV, drops
    assert min(nodes.values()) > 0 and min(drops.values()) > 0
    assert (tmp_path / "biquad2.gds").stat().st_size > 0


# CAPACITOR GRID
def test_grid_holds_each_bit_with_its_centroid_at_the_centre():
    slots = biquad2.centroid_map([32, 16, 8, 4, 2, 1])
    assert len(slots) == biquad2.GRID_SIZE ** 2
    centre = (biquad2.GRID_SIZE - 1) / 2
    for bit, count in enumerate([1, 2, 4, 8, 16, 32]):
        places = [slot for slot, owner in slots.items() if owner == bit]
        assert len(places) == count
        if count > 1:
            assert sum(column for column, _ in places) / count == pytest.approx(centre)
            assert sum(row for _, row in places) / count == pytest.approx(centre)
    assert list(slots.values()).count(None) == 1


# RAIL DROP
def test_rail_drop_of_one_tap():
    drops = biquad2.rail_drops(0.0, [("a", 100.0, 1.0, 0.0)], 0.047, 10.0)
    assert drops["a"] == pytest.approx(0.47)


def test_rail_drop_carries_downstream_current_in_either_order():
    near = ("near", 50.0, 1.0, 0.1)
    far = ("far", 100.0, 2.0, 0.0)
    for taps in ([near, far], [far, near]):
        drops = biquad2.rail_drops(0.0, taps, 0.047, 10.0)
        assert drops["near"] == pytest.approx(5 * 0.047 * 3.0 + 0.1 * 1.0)
        assert drops["far"] == pytest.approx(5 * 0.047 * 3.0 + 5 * 0.047 * 2.0)
        assert max(drops, key=drops.get) == "far"


def test_rail_drop_measures_from_the_pin_on_either_side():
    left = biquad2.rail_drops(100.0, [("a", 0.0, 1.0, 0.0)], 0.047, 10.0)
    right = biquad2.rail_drops(0.0, [("a", 100.0, 1.0, 0.0)], 0.047, 10.0)
    assert left["a"] == pytest.approx(right["a"]) and left["a"] > 0


def test_rail_drop_refuses_negative_current():
    with pytest.raises(ValueError):
        biquad2.rail_drops(0.0, [("a", 10.0, -1.0, 0.0)], 0.047, 10.0)


# NODE PATH
def test_node_path_of_a_met4_drop():
    drop = {"x0": 0.0, "x1": 20.0, "plate": (0.0, -30.0, 10.0, 0.0), "strap": (4.0, 6.0), "mimcc": 450}
    terms = biquad2.node_path(drop)
    assert set(terms) == {"met4_drop", "met4_plane", "mimcc", "total"}
    assert terms["met4_drop"] == pytest.approx(0.01175)
    assert terms["met4_plane"] == pytest.approx(0.047)
    assert terms["mimcc"] == pytest.approx(0.01)
    assert terms["total"] == pytest.approx(0.06875)


def test_node_path_of_a_met5_drop_counts_both_via4_arrays():
    drop = {"x0": 0.0, "x1": 20.0, "plate": (0.0, -30.0, 10.0, 0.0), "strap": (4.0, 6.0), "mimcc": 450,
            "strap_via4": 19, "plane_via4": 38}
    terms = biquad2.node_path(drop)
    assert terms["strap_via4"] == pytest.approx(0.02)
    assert terms["plane_via4"] == pytest.approx(0.01)
    assert terms["met5_drop"] == pytest.approx(0.029 * 5.7 / 20)
    assert "met4_drop" not in terms
    assert terms["total"] == pytest.approx(0.02 + 0.01 + 0.029 * 5.7 / 20 + 0.047 + 0.01)


# REPORT
def good_report():
    lines = [f"node_{net}_ohm = 0.02    (strap_via4 0.004)" for net in biquad2.NODE_STRAPS]
    lines += [f"drop_{rail}_{cell}_mv = 0.3" for rail in ("vddf", "vss") for cell in biquad2.CELL_NETS]
    return "\n".join(lines) + "\n"


def test_report_reads_back():
    figures = biquad2.parse_report(good_report())
    assert figures["node_n1p_ohm"] == pytest.approx(0.02)
    assert figures["drop_vss_gm4_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("text", [
    "",
    good_report().replace("node_outn_ohm = 0.02", "node_outn_ohm = fast"),
    good_report().replace("drop_vddf_gm2_mv = 0.3\n", ""),
    good_report().replace("drop_vss_gm1_mv = 0.3", "drop_vss_gm1_mv 0.3"),
    good_report().replace("node_n1p_ohm = 0.02    (strap_via4 0.004)", "node_n1p_ohm ="),
])
def test_garbled_or_missing_report_fails(text):
    with pytest.raises(ValueError):
        biquad2.parse_report(text)
