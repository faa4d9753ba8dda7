import numpy as np

from docalf import measure
from docalf.benches import post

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
    record = post.read_table(path, COLUMNS, "function")
    return [record[name] for name in COLUMNS]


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


if __name__ == "__main__":
    post.main(figures, "function.txt")
