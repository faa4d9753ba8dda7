"""Per-sample figures of the gm tuning loop from fixed-seed mismatch runs of signoff sim."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np


class SampleError(RuntimeError):
    pass


def read_run(log, names):
    """Values printed as 'name = number' in one run's log, in the order printed."""
    if not log.exists():
        raise SampleError(f"{log} is missing")
    text = log.read_text()
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        try:
            found[name] = [float(value) for value in values]
        except ValueError as error:
            raise SampleError(f"{log}: {name} is not a number ({error})") from None
        if not found[name]:
            raise SampleError(f"{log}: no {name}")
    return found


def read_samples(folder, bench, names, corner="tt"):
    """Every sample of a 'signoff sim --samples' folder, in seed order."""
    runs = Path(folder) / "spec" / bench
    samples = sorted(runs.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise SampleError(f"no samples of {bench} at {corner} in {folder}")
    return [read_run(sample / "run.log", names) for sample in samples]


def read_nominal(folder, bench, names, corner="tt"):
    """The run of a 'signoff sim' folder without mismatch."""
    return read_run(Path(folder) / "spec" / bench / corner / "run.log", names)


def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SampleError("statistics need at least two samples")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def gm_errors(vddf, nominal, slope_pct_mv):
    """gm error in % of each vddf against the nominal run, from gm's slope against vddf."""
    return [(value - nominal) * 1000 * slope_pct_mv for value in vddf]


def report(startup, rail, nominal_rail, slope_pct_mv):
    loop = read_samples(startup, "startup", ["tune_error_pct"])
    rails = read_samples(rail, "tune_loop", ["vddf_v"])
    nominal = read_nominal(nominal_rail, "tune_loop", ["vddf_v"])
    if len(loop) != len(rails):
        raise SampleError(f"{len(loop)} start-up samples against {len(rails)} rail samples")
    modes = range(2)
    columns = {}
    for mode, label in zip(modes, ["wide", "narrow"]):
        columns[f"loop error {label} (%)"] = [sample["tune_error_pct"][mode] for sample in loop]
        columns[f"vddf {label} (V)"] = [sample["vddf_v"][mode] for sample in rails]
        columns[f"gm error {label} (%)"] = gm_errors(columns[f"vddf {label} (V)"], nominal["vddf_v"][mode], slope_pct_mv)

    lines = ["| Sample | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for index in range(len(loop)):
        lines.append(f"| {index + 1} | " + " | ".join(f"{values[index]:.4f}" if "vddf" in name else f"{values[index]:+.2f}"
                                                     for name, values in columns.items()) + " |")
    for key in ["mean", "sigma", "low", "high"]:
        label = {"mean": "mean", "sigma": "sigma", "low": "mean - 3 sigma", "high": "mean + 3 sigma"}[key]
        lines.append(f"| {label} | " + " | ".join(
            f"{statistics(values)[key]:.4f}" if "vddf" in name else f"{statistics(values)[key]:+.2f}"
            for name, values in columns.items()) + " |")
    lines.append(f"\nNominal vddf {nominal['vddf_v'][0]:.4f} V (wide), {nominal['vddf_v'][1]:.4f} V (narrow); "
                 f"gm against vddf {slope_pct_mv:.3f} %/mV.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--startup", type=Path, required=True, help="folder of the startup bench's samples")
    parser.add_argument("--rail", type=Path, required=True, help="folder of the tune_loop bench's samples")
    parser.add_argument("--nominal", type=Path, required=True, help="folder of the tune_loop bench without mismatch")
    parser.add_argument("--slope", type=float, required=True, help="gm against vddf at tt in %%/mV")
    args = parser.parse_args(argv)
    print(report(args.startup, args.rail, args.nominal, args.slope))


if __name__ == "__main__":
    sys.exit(main())
