import os
import sys
from pathlib import Path

import numpy as np

from docalf import measure

STEP_AT = 1.2e-6
BEFORE = (1.1e-6, 1.2e-6)
AFTER = (1.5e-6, 1.6e-6)
MODES = ["wide", "narrow"]
NODES = ["bq1_n1", "bq1_n2", "bq2_n1", "bq2_n2"]


def read_record(path):
    if not path.is_file():
        raise measure.MeasurementError(f"the cm_step bench wrote no {path}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    expected = ["time"] + [f"vcm_{mode}" for mode in MODES] + \
        [f"{mode}_{node}" for mode in MODES for node in NODES]
    if sorted(header) != sorted(expected):
        raise measure.MeasurementError(f"{path} does not hold {', '.join(expected)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise measure.MeasurementError(f"{path} is garbled") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise measure.MeasurementError(f"{path} holds no record")
    return {name: table[:, index] for index, name in enumerate(header)}


def figures(path):
    record = read_record(path)
    time = record["time"]
    result = {}
    for mode in MODES:
        reference = measure.window_mean(time, record[f"vcm_{mode}"], *AFTER)
        for node in NODES:
            name = f"{mode}_{node}"
            try:
                result[f"ring_{name}_pct"] = measure.step_overshoot(
                    time, record[name], reference, STEP_AT, BEFORE, AFTER)
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"{name}: {error}") from None
    result["ring_pct"] = max(result.values())
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        result = figures(folder / "cm_step.txt")
    except (KeyError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
