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
CROSSINGS = ROOT / "crossings.toml"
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


def corners(names=None):
    """The sign-off corners, then the crossings, or only those named."""
    found = tomllib.loads(LIMITS.read_text())["corner"] + tomllib.loads(CROSSINGS.read_text())["corner"]
    if not names:
        return found
    unknown = set(names) - {corner["name"] for corner in found}
    if unknown:
        raise ValueError(f"unknown corner {', '.join(sorted(unknown))}")
    return [corner for corner in found if corner["name"] in names]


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


def sweep(out, workers, names=None):
    jobs = [(corner, device, length, out / "runs" / f"{corner['name']}_{device}_{length}")
            for corner in corners(names) for device in DEVICES for length in LENGTHS_UM if length >= shortest_length(device)]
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


def inverter(out, names=None):
    """Trip point, gm/ID and intrinsic gain of the unit inverter on the rail that gives the loop's gm."""
    rows = []
    for corner in corners(names):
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
        drains = lookup(nfet, "gds_id", vin, vin) + lookup(pfet, "gds_id", rail - vin, rail - vin)
        slope = (gm(rail + 0.005)[0] - gm(rail - 0.005)[0]) / 0.01 / value
        rows.append({
            "corner": corner["name"], "vddf": rail, "trip": vin, "id_ua": current * 1e6, "gm_ms": value * 1e3,
            "gm_id_n": lookup(nfet, "gm_id", vin, vin), "gm_id_p": lookup(pfet, "gm_id", rail - vin, rail - vin),
            "vov_n": vin - lookup(nfet, "vth", vin, vin), "vov_p": rail - vin - lookup(pfet, "vth", rail - vin, rail - vin),
            "gain": value / (current * drains), "slope_pct_mv": slope / 10,
        })
    lines = ["| Corner | vddf (V) | Trip (V) | ID (uA) | gm (mS) | gm/ID (1/V) | gm/ID n | gm/ID p | gm/gds | "
             "Vov n (mV) | Vov p (mV) | gm against vddf (%/mV) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['vddf']:.3f} | {row['trip']:.3f} | {row['id_ua']:.1f} | {row['gm_ms']:.3f} | "
                     f"{row['gm_ms'] / row['id_ua'] * 1e3:.1f} | {row['gm_id_n']:.1f} | {row['gm_id_p']:.1f} | "
                     f"{row['gain']:.1f} | {row['vov_n'] * 1e3:.0f} | {row['vov_p'] * 1e3:.0f} | {row['slope_pct_mv']:.3f} |")
    print("\n".join(lines))
    (out / "inverter.md").write_text("\n".join(lines) + "\n")
    return rows


DRIVES_MV = [57, 80, 100, 150]


def drive_deck(corner, rail, trip):
    """Eight units at the lock rail, each output held where the loop's reference resistors put it."""
    steps = " ".join(f"{drive / 1000:g}" for drive in [1] + DRIVES_MV)
    return f"""* large-signal gm of eight unit inverters at {corner['name']}
.lib {KIT_LIBRARY} {corner['process']}
.temp {corner['temp']}
vrail vddf 0 {rail:.4f}
vin in 0 {trip:.4f}
vout out 0 {trip:.4f}
xn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp out in vddf vddf sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58
.control
set num_threads=1
dc vin {trip - 0.1:.4f} {trip + 0.1:.4f} 0.0005
let current = i(vout)
meas dc crossing when current=0
set trip = $&crossing
foreach drive {steps}
  let high = $trip + $drive
  let low = $trip - $drive
  set high = $&high
  set low = $&low
  alter vin dc = $high
  alter vout dc = $low
  op
  set sink = $&i(vout)
  alter vin dc = $low
  alter vout dc = $high
  op
  let conductance = ($sink - i(vout)) / (2 * $drive)
  echo drive $drive conductance $&conductance
end
quit
.endc
.end
"""


def relative_drive(conductances, reference="tt"):
    """Large-signal gm at each drive over its small-signal value, relative to the reference corner, in %."""
    if reference not in conductances:
        raise ValueError(f"no {reference} corner among {sorted(conductances)}")
    ratios = {}
    for name, values in conductances.items():
        if len(values) != len(DRIVES_MV) + 1 or not values[0]:
            raise ValueError(f"{name}: {len(values)} drive points, expected {len(DRIVES_MV) + 1}")
        ratios[name] = [value / values[0] for value in values[1:]]
    return {name: [100 * (ratio / base - 1) for ratio, base in zip(ratios[name], ratios[reference])]
            for name in ratios}


def drive(out, names=None):
    """How far the replica's large-signal gm departs from the cells' small-signal gm over the corners."""
    rows = {row["corner"]: row for row in inverter(out, names)}
    conductances = {}
    for corner in corners(names):
        folder = out / "runs" / f"drive_{corner['name']}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "drive.sp").write_text(drive_deck(corner, rows[corner["name"]]["vddf"], rows[corner["name"]]["trip"]))
        done = subprocess.run(["ngspice", "-b", "drive.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        (folder / "drive.log").write_text(done.stdout + done.stderr)
        found = re.findall(r"^drive \S+ conductance (\S+)", done.stdout, re.M)
        if done.returncode or not found:
            raise RuntimeError(f"ngspice failed for the drive sweep at {corner['name']}; see {folder}/drive.log")
        conductances[corner["name"]] = [float(value) for value in found]
    table_rows = relative_drive(conductances)
    lines = ["| Corner | " + " | ".join(f"{drive_mv} mV (%)" for drive_mv in DRIVES_MV) + " |",
             "|---|" + "---|" * len(DRIVES_MV)]
    lines += [f"| {name} | " + " | ".join(f"{value:+.2f}" for value in values) + " |" for name, values in table_rows.items()]
    print("\n".join(lines))
    (out / "drive.md").write_text("\n".join(lines) + "\n")
    return table_rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["sweep", "inverter", "drive"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--corners", nargs="+", help="corner names (default: the sign-off corners and the crossings)")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    if args.action == "sweep":
        sweep(args.out, args.workers, args.corners)
    elif args.action == "inverter":
        inverter(args.out, args.corners)
    else:
        drive(args.out, args.corners)


if __name__ == "__main__":
    sys.exit(main())
