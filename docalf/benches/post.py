import os
import sys
from pathlib import Path

import numpy as np

from docalf import measure


def read_table(path, columns, bench):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    if not path.is_file():
        raise measure.MeasurementError(f"the {bench} bench wrote no {path}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if sorted(header) != sorted(columns):
        raise measure.MeasurementError(f"{path} does not hold {', '.join(columns)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise measure.MeasurementError(f"{path} is garbled") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise measure.MeasurementError(f"{path} holds no record")
    return {name: table[:, index] for index, name in enumerate(header)}


def main(figures, file_name):
    """Print the figures of the record that the deck left in the run folder, or fail."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        result = figures(folder / file_name)
    except (KeyError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
