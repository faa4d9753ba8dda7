"""Wide-mode supply current of each transconductor of biquad 2 on vddf and on vss, at one corner."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CORNERS = {                 # process, vdd, temp, res, cap: signoff/biquad2.limits.toml
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "slow_cold": ("ss", 1.71, 0, "high", "high"),
    "fast_hot": ("ff", 1.89, 85, "low", "low"),
}
SHEETS = {"typical": "nom", "high": "high", "low": "low"}
CELLS = ("gm1", "gm2", "gm3", "gm4")


def header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    lines = [f"* {corner}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{SHEETS[res]}.spice",
                f"continuous/parameters_cap_{SHEETS[cap]}.spice"]
    includes += [f"continuous/models_{name}.spice" for name in
                 ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".include {COMBINED}/{path}" for path in includes]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return lines


# The four cells of spice/biquad2.sp are wired as in biquad2, with gm1's and gm2's inputs at vcm, on gmtune's rail at
# the corner, each cell fed through its own 0 V source on vddf and on vss. Cells trade current through the shared
# nodes, so the two rails differ cell by cell. The last line printed is a row of CELL_CURRENT in layout/biquad2.py.
def cell_lines(schematic):
    """The transconductor instances of biquad2's subcircuits, with vddf and vss given to each cell apart."""
    found = {}
    for line in Path(schematic).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0] not in {"x" + name for name in CELLS}:
            continue
        name = fields[0][1:]
        nodes = fields[1:9]
        # ports of nauta: inp inn outp outn en en_b vddf vss
        nodes = [{"n2p": "outp", "n2n": "outn", "dampp": "vcm", "dampn": "vcm", "inp": "vcm", "inn": "vcm"}
                 .get(node, node) for node in nodes]
        nodes[6], nodes[7] = f"vddf_{name}", f"vss_{name}"
        found[name] = " ".join([fields[0]] + nodes + fields[9:])
    if sorted(found) != sorted(CELLS):
        raise ValueError(f"cells found in {schematic}: {', '.join(sorted(found))}")
    return [found[name] for name in CELLS]


def deck(corner, schematic):
    lines = header(corner)
    lines += [f".include {ROOT / 'spice' / 'gmtune.sp'}", f".include {ROOT / 'spice' / 'nauta.sp'}",
              "vdd vdd 0 dc {vdd}", "ven en 0 dc {vdd}", "venb en_b 0 dc 0",
              "xtune vddf vcm vdd 0 gmtune"]
    lines += cell_lines(schematic)
    for name in CELLS:
        lines += [f"vf_{name} vddf vddf_{name} dc 0", f"vs_{name} vss_{name} 0 dc 0"]
    lines += [".control", "set num_threads=1", "op", "echo rail_v = $&v(vddf)", "echo vcm_v = $&v(vcm)"]
    for name in CELLS:
        for rail, source in (("vddf", "vf"), ("vss", "vs")):
            lines += [f"let current_{name}_{rail}_ma = 1000 * i({source}_{name})",
                      f"echo current_{name}_{rail}_ma = $&current_{name}_{rail}_ma"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, schematic):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cells.sp"
        path.write_text(deck(corner, schematic))
        # as in the .spiceinit of a signoff run folder: the kit bins a device on W/nf only under hsa
        (Path(folder) / ".spiceinit").write_text("set ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                                 "set ngbehavior=hsa\n")
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    expected = ["rail_v", "vcm_v"] + [f"current_{name}_{rail}_ma" for name in CELLS for rail in ("vddf", "vss")]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise RuntimeError(f"ngspice gave no {', '.join(missing)}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--schematic", default=str(ROOT / "spice" / "biquad2.sp"))
    parser.add_argument("--deck", action="store_true", help="print the deck and run nothing")
    args = parser.parse_args(argv)
    if args.deck:
        sys.stdout.write(deck(args.corner, args.schematic))
        return 0
    figures = run(args.corner, args.schematic)
    for name, value in figures.items():
        sys.stdout.write(f"{name} = {value:.4f}\n")
    pairs = ", ".join(f'"{name}": ({figures[f"current_{name}_vddf_ma"]:.3f}, {figures[f"current_{name}_vss_ma"]:.3f})'
                      for name in CELLS)
    sys.stdout.write("{" + pairs + "}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
