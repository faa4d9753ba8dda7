import math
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


def test_node_limit_scales_with_the_node_capacitance():
    node = 9.7e-3 / (2 * 3.141592653589793 * 268.7e6)
    assert biquad2.NODE_C == pytest.approx(node)
    assert biquad2.NODE_C == pytest.approx(5.745e-12, rel=1e-3)
    assert biquad2.NODE_LIMIT_OHMS == pytest.approx(0.1 * 2e-12 / node)
    assert biquad2.NODE_LIMIT_OHMS == pytest.approx(0.0348, abs=1e-4)
    # the same share of gm added as conductance, w0 C r, as 0.1 ohm on 2 pF
    assert biquad2.NODE_GM * biquad2.NODE_LIMIT_OHMS == pytest.approx(3.38e-4, rel=1e-2)


def test_rails_are_judged_at_fast_hot_on_both_rails():
    assert biquad2.RAIL_CORNER == "fast_hot"
    assert set(biquad2.CELL_CURRENT) == {"tt", "fast_hot"}
    for cell, (vddf, vss) in biquad2.CELL_CURRENT["fast_hot"].items():
        tt_vddf, tt_vss = biquad2.CELL_CURRENT["tt"][cell]
        assert vddf > 1.4 * tt_vddf and vss > 1.4 * tt_vss


def report_figures(monkeypatch, corner):
    monkeypatch.setattr(biquad2, "RAIL_CORNER", corner)
    return biquad2.parse_report(biquad2.format_report(biquad2.build()[-1]))


def test_report_drops_follow_the_rail_corner(monkeypatch):
    hot = report_figures(monkeypatch, "fast_hot")
    typical = report_figures(monkeypatch, "tt")
    for rail in ("vddf", "vss"):
        for cell in biquad2.CELL_NETS:
            name = f"drop_{rail}_{cell}_mv"
            assert hot[name] > 1.4 * typical[name], name
    for net in biquad2.NODE_STRAPS:
        assert hot[f"node_{net}_ohm"] == typical[f"node_{net}_ohm"]


def test_cell_currents_match_the_schematic():
    sys.path.insert(0, str(ROOT / "layout"))
    import cell_current
    for corner in ("tt", "fast_hot"):
        figures = cell_current.run(corner, ROOT / "spice" / "biquad2.sp")
        for cell, (vddf, vss) in biquad2.CELL_CURRENT[corner].items():
            assert figures[f"current_{cell}_vddf_ma"] == pytest.approx(vddf, abs=1.5e-3)
            assert figures[f"current_{cell}_vss_ma"] == pytest.approx(vss, abs=1.5e-3)
    assert figures["rail_v"] == pytest.approx(1.204, abs=2e-3)


def test_cell_current_deck_takes_the_corner_models():
    sys.path.insert(0, str(ROOT / "layout"))
    import cell_current
    deck = cell_current.deck("fast_hot", ROOT / "spice" / "biquad2.sp")
    assert "parameters_fet_ff.spice" in deck and "res_low__cap_low.spice" in deck and ".temp 85" in deck
    assert ".param vdd=1.89" in deck
    for cell in biquad2.CELL_NETS:
        assert f" vddf_{cell} vss_{cell} " in deck
        assert f"vf_{cell} vddf vddf_{cell} dc 0" in deck and f"vs_{cell} vss_{cell} 0 dc 0" in deck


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
BOTH = 1 / (1 / 0.047 + 1 / 0.029)


def path_case(**extra):
    drop = {"x0": 0.0, "x1": 20.0, "plate": (0.0, -30.0, 10.0, 0.0), "strap": (4.0, 6.0), "mimcc": 450,
            "feed": (0.0, 10.0), "plate_via4": 28, "landing_via4": 10, "fixed_share": 0.0, "narrow_share": 0.0,
            "fixed": {"contacts": 450, "tab_via3": 341, "pad_via4": 38, "bridge": (0.0, 29.0, 10.0), "land": 10.0,
                      "width": 10.0, "plane_width": 10.0},
            "narrow": {"stack": {"via3": 341, "via2": 341, "via": 450}, "tongue": 10.0, "width": 10.0}}
    drop.update(extra)
    return drop


def test_node_path_of_a_met4_drop():
    terms = biquad2.node_path(path_case())
    assert set(terms) == {"met4_drop", "plane", "mimcc", "fixed_mim", "narrow_gate", "total"}
    assert terms["met4_drop"] == pytest.approx(0.01175)
    # met4 and met5 plate as one sheet, 3 squares, a third of them with nothing lumped
    assert terms["plane"] == pytest.approx(BOTH)
    assert terms["mimcc"] == pytest.approx(0.01)
    assert terms["fixed_mim"] == 0 and terms["narrow_gate"] == 0
    assert terms["total"] == pytest.approx(0.01175 + BOTH + 0.01)


def test_node_path_of_a_met5_drop_counts_every_via4_into_the_plane():
    terms = biquad2.node_path(path_case(strap_via4=19))
    assert terms["strap_via4"] == pytest.approx(0.02)
    assert terms["plane_via4"] == pytest.approx(0.01)
    assert terms["met5_drop"] == pytest.approx(0.029 * 5.7 / 20)
    assert "met4_drop" not in terms
    assert terms["total"] == pytest.approx(0.02 + 0.01 + 0.029 * 5.7 / 20 + BOTH + 0.01)


def test_node_path_counts_the_plane_where_the_drop_feeds_it():
    narrow = biquad2.node_path(path_case(feed=(5.0, 10.0)))
    assert narrow["plane"] == pytest.approx(2 * BOTH)


def test_node_path_weights_lumped_loads_by_their_share():
    terms = biquad2.node_path(path_case(fixed_share=0.1, narrow_share=0.2))
    # fixed MIM: its contacts, the tab's via3, the pad's via4 0.01 each, 2.9 squares of met5, no spreading;
    # half of it on each side, times its share squared
    assert terms["fixed_mim"] == pytest.approx((0.03 + 0.029 * 2.9) / 2 * 0.01)
    # narrow-mode gate: one square of met4 and three cut arrays of 0.01, times its share squared
    assert terms["narrow_gate"] == pytest.approx((0.047 + 0.03) * 0.04)
    assert terms["plane"] == pytest.approx(BOTH * 3 * (0.49 / 3 + 0.7 * 0.3 + 0.09))


def test_node_path_spreading_from_a_narrow_join():
    fixed = dict(path_case()["fixed"], width=5.0, land=2.5)
    terms = biquad2.node_path(path_case(fixed_share=0.1, fixed=fixed))
    spreading = BOTH / math.pi * (math.log(2) + math.log(4))
    assert terms["fixed_mim"] == pytest.approx((0.03 + 0.029 * 2.9 + spreading) / 2 * 0.01)


@pytest.mark.parametrize("lumped, factor", [(0.0, 1 / 3), (1.0, 1.0), (0.5, 0.25 / 3 + 0.25 + 0.25)])
def test_plane_factor(lumped, factor):
    assert biquad2.plane_factor(lumped) == pytest.approx(factor)


@pytest.mark.parametrize("lumped", [-0.1, 1.2])
def test_plane_factor_refuses_a_share_outside_the_node(lumped):
    with pytest.raises(ValueError):
        biquad2.plane_factor(lumped)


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
