"""gm/ID tables of the kit's 1.8 V devices, swept in ngspice over VGS and VDS at every corner."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "docalf.limits.toml"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
LENGTHS_UM = [0.15, 0.25, 0.35, 0.5, 1.0]
WIDTH_UM = 5.0
VOLTS_MAX = 1.89
VGS_STEP = 0.01
VDS_STEP = 0.03
QUANTITIES = ["id", "gm", "gds", "cgg", "vth"]

# Unit inverter of the Nauta cells
UNIT = {"nfet": ("nfet_01v8_lvt", 2.0, 0.35), "pfet": ("pfet_01v8_lvt", 4.0, 0.5)}
UNIT_GM_TT = 0.275e-3


def corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def shortest_length(device):
    # the low-VT nMOS has no model bin below 0.15 um, the low-VT pMOS none below 0.35 um
    return 0.35 if device == "pfet_01v8_lvt" else 0.15


def deck(corner, device, length):
    polarity = -1 if device.startswith("p") else 1
    area = WIDTH_UM * 0.29
    perimeter = 2 * (WIDTH_UM + 0.29)
    saves = " ".join(f"@m.xm.msky130_fd_pr__{device}[{name}]" for name in QUANTITIES)
    return f"""* gm/ID sweep {device} L={length} at {corner['name']}
.lib {KIT_LIBRARY} {corner['process']}
.temp {corner['temp']}
vgate gate 0 0
vdrain drain 0 0
xm drain gate 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save {saves}
dc vgate 0 {polarity * VOLTS_MAX} {polarity * VGS_STEP} vdrain 0 {polarity * VOLTS_MAX} {polarity * VDS_STEP}
wrdata table.txt {saves}
quit
.endc
.end
"""


def sweep_one(job):
    corner, device, length, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "sweep.sp").write_text(deck(corner, device, length))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    (folder / "sweep.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|ERROR)", log) or not (folder / "table.txt").exists():
        raise RuntimeError(f"ngspice failed for {device} L={length} at {corner['name']}; see {folder}/sweep.log")
    raw = np.loadtxt(folder / "table.txt")
    vgs = np.arange(0, VOLTS_MAX + VGS_STEP / 2, VGS_STEP)
    vds = np.arange(0, VOLTS_MAX + VDS_STEP / 2, VDS_STEP)
    if raw.shape[0] != vgs.size * vds.size:
        raise RuntimeError(f"{device} L={length} at {corner['name']}: {raw.shape[0]} points, expected {vgs.size * vds.size}")
    # wrdata writes a scale column before each vector
    columns = {name: np.abs(raw[:, 2 * index + 1]).reshape(vds.size, vgs.size).T for index, name in enumerate(QUANTITIES)}
    current = np.maximum(columns["id"], 1e-15)
    return {
        "vgs": vgs, "vds": vds, "width_um": WIDTH_UM, "length_um": length,
        "id_w": current / WIDTH_UM, "gm_id": columns["gm"] / current, "gds_id": columns["gds"] / current,
        "cgg_w": columns["cgg"] / WIDTH_UM, "vth": columns["vth"],
    }


def sweep(out, workers):
    jobs = [(corner, device, length, out / "runs" / f"{corner['name']}_{device}_{length}")
            for corner in corners() for device in DEVICES for length in LENGTHS_UM if length >= shortest_length(device)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for (corner, device, length, _), table in zip(jobs, pool.map(sweep_one, jobs)):
            np.savez(out / f"{corner['name']}_{device}_L{length}.npz", **table)
    print(f"{len(jobs)} tables in {out}")


def table(out, corner, device, length):
    path = out / f"{corner}_{device}_L{length}.npz"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make gmid' first")
    return dict(np.load(path))


def lookup(data, name, vgs, vds):
    """Bilinear interpolation of one quantity at (vgs, vds)."""
    from scipy.interpolate import RegularGridInterpolator
    return float(RegularGridInterpolator((data["vgs"], data["vds"]), data[name])((vgs, vds)))


def sheet_factor(corner):
    """res_high_po body resistance against tt at 27 C, from the kit's corner card and temperature coefficient."""
    sheet = {"typ": 325.0, "high": 370.0, "low": 277.0}[corner.get("res", "typ")]
    tc1, tc2 = 0.514e-3, 0.122e-5
    heat = lambda temp: 1 + tc1 * (temp - 30) + tc2 * (temp - 30) ** 2
    return sheet / 325.0 * heat(corner["temp"]) / heat(27)


def inverter(out):
    """Trip point of the unit inverter on the rail that gives the loop's gm at each corner."""
    rows = []
    for corner in corners():
        n_device, n_width, n_length = UNIT["nfet"]
        p_device, p_width, p_length = UNIT["pfet"]
        nfet = table(out, corner["name"], n_device, n_length)
        pfet = table(out, corner["name"], p_device, p_length)
        target = UNIT_GM_TT / sheet_factor(corner)

        def trip(rail):
            low, high = 0.05, rail - 0.05
            for _ in range(60):
                middle = (low + high) / 2
                sink = lookup(nfet, "id_w", middle, middle) * n_width
                source = lookup(pfet, "id_w", rail - middle, rail - middle) * p_width
                low, high = (middle, high) if sink < source else (low, middle)
            return (low + high) / 2

        def gm(rail):
            vin = trip(rail)
            current = lookup(nfet, "id_w", vin, vin) * n_width
            return current * (lookup(nfet, "gm_id", vin, vin) + lookup(pfet, "gm_id", rail - vin, rail - vin)), vin, current

        low, high = 0.9, VOLTS_MAX
        for _ in range(50):
            rail = (low + high) / 2
            low, high = (rail, high) if gm(rail)[0] < target else (low, rail)
        value, vin, current = gm(rail)
        rows.append({
            "corner": corner["name"], "vddf": rail, "trip": vin, "id_ua": current * 1e6, "gm_ms": value * 1e3,
            "gm_id_n": lookup(nfet, "gm_id", vin, vin), "gm_id_p": lookup(pfet, "gm_id", rail - vin, rail - vin),
            "vov_n": vin - lookup(nfet, "vth", vin, vin), "vov_p": rail - vin - lookup(pfet, "vth", rail - vin, rail - vin),
        })
    print("| Corner | vddf (V) | Trip (V) | ID (uA) | gm (mS) | gm/ID n | gm/ID p | Vov n (mV) | Vov p (mV) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['corner']} | {row['vddf']:.3f} | {row['trip']:.3f} | {row['id_ua']:.1f} | {row['gm_ms']:.3f} | "
              f"{row['gm_id_n']:.1f} | {row['gm_id_p']:.1f} | {row['vov_n'] * 1e3:.0f} | {row['vov_p'] * 1e3:.0f} |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["sweep", "inverter"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    sweep(args.out, args.workers) if args.action == "sweep" else inverter(args.out)


if __name__ == "__main__":
    sys.exit(main())
