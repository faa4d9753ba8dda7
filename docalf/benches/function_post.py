import os
import sys
from pathlib import Path

import numpy as np

from docalf import measure

SAMPLE_HZ = 528e6
SAMPLES = 32
TONE_HZ = 3 * SAMPLE_HZ / SAMPLES
IMAGE_HZ = SAMPLE_HZ - TONE_HZ
RECORDS = 4
POINTS_PER_SAMPLE = 64
COLUMNS = ["time", "out", "dac", "vddf", "vcm"]
VDDF_RANGE = (0.9, 1.6)
VCM_RANGE = (0.4, 0.9)


def read_record(path):
    if not path.is_file():
        raise measure.MeasurementError(f"the function bench wrote no {path}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != COLUMNS:
        raise measure.MeasurementError(f"{path} does not hold {', '.join(COLUMNS)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise measure.MeasurementError(f"{path} is garbled") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(COLUMNS):
        raise measure.MeasurementError(f"{path} holds no record")
    return table.T


def figures(path):
    time, out, dac, vddf, vcm = read_record(path)
    if not (VDDF_RANGE[0] <= vddf[-1] <= VDDF_RANGE[1] and VCM_RANGE[0] <= vcm[-1] <= VCM_RANGE[1]):
        raise measure.MeasurementError(
            f"the filter did not come up: vddf {vddf[-1]:.3f} V, vcm {vcm[-1]:.3f} V")

    period = SAMPLES / SAMPLE_HZ
    points = SAMPLES * POINTS_PER_SAMPLE
    _, out_record = measure.uniform_record(time, out, period, RECORDS, points)
    _, dac_record = measure.uniform_record(time, dac, period, RECORDS, points)
    tone, image = measure.tone_amplitudes(out_record, RECORDS * period, [TONE_HZ, IMAGE_HZ])
    (dac_tone,) = measure.tone_amplitudes(dac_record, RECORDS * period, [TONE_HZ])
    if tone <= 0 or image <= 0 or dac_tone <= 0:
        raise measure.MeasurementError("a tone is missing from the record")
    return {
        "gain_db": 20 * np.log10(tone / dac_tone),
        "image_dbc": 20 * np.log10(image / tone),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        result = figures(folder / "function.txt")
    except (KeyError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
