import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text, prefix):
    found = {}
    for line in text.splitlines():
        if line.startswith(prefix):
            fields = line.split()
            found[tuple(fields[1:5])] = dict(field.split("=") for field in fields if "=" in field)
    return found


def test_parallel_fingers_merge_with_their_areas():
    text, counts = merge_fingers.merge(CASE.read_text())
    mos = devices(text, "XM")
    assert counts["mos_in"] == 4 and counts["mos_out"] == 2
    merged = mos[("a", "g", "b", "vss")]
    assert float(merged["w"]) == pytest.approx(6.0)
    assert float(merged["nf"]) == 3
    assert float(merged["ad"]) == pytest.approx(3 * 0.58)
    assert float(merged["as"]) == pytest.approx(3 * 0.29)
    assert float(merged["ps"]) == pytest.approx(3 * 2.29)
    assert float(mos[("a", "h", "b", "vss")]["w"]) == pytest.approx(2.0)


def test_units_and_wires_merge_and_resistor_stays():
    text, counts = merge_fingers.merge(CASE.read_text())
    assert re.search(r"^XC0 a b sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86 m=2 mult=2$", text, re.M)
    wire = [line for line in text.splitlines() if line.startswith("Cw")]
    assert len(wire) == 1 and float(wire[0].split()[3]) == pytest.approx(4.0e-15)
    assert "X6 a b vss sky130_fd_pr__res_high_po_0p69 l=16.1" in text
    assert text.rstrip().endswith(".ends pair")


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.read_text().replace("w=2 l=0.15", "w=two l=0.15", 1))


def test_netlist_without_transistors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt none a\nCw0 a 0 1f\n.ends none\n")
    script = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
    result = subprocess.run([sys.executable, str(script), str(empty), "--out", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_small_coupling_goes_to_ground_from_both_nets():
    case = CASE.read_text().replace("Cw1 vss a 2.5f", "Cw1 vss a 2.5f\nCw2 b a 0.4f\nCw3 a b 3f")
    text, _ = merge_fingers.merge(case, ground="vss", threshold=1e-15)
    wires = {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw")}
    assert wires[("a", "vss")] == pytest.approx(4.4e-15)
    assert wires[("b", "vss")] == pytest.approx(0.4e-15)
    assert wires[("a", "b")] == pytest.approx(3e-15)


def test_device_order_does_not_follow_the_extraction_order():
    lines = merge_fingers.logical_lines(CASE.read_text())
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt")) + 1
    body = [line for line in lines[start:] if line.startswith("X")]
    rest = [line for line in lines[start:] if not line.startswith("X")]
    forward = "\n".join(lines[:start] + body + rest) + "\n"
    backward = "\n".join(lines[:start] + body[::-1] + rest) + "\n"
    first, _ = merge_fingers.merge(forward)
    second, _ = merge_fingers.merge(backward)
    devices_of = lambda text: [line for line in text.splitlines() if line.startswith(("XM", "XC"))]
    assert devices_of(first) == devices_of(second)
    assert len(devices_of(first)) == 3
