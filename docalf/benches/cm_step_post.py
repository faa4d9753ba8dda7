from docalf import measure
from docalf.benches import post

STEP_AT = 1.2e-6
BEFORE = (1.1e-6, 1.2e-6)
AFTER = (1.5e-6, 1.6e-6)
MODES = ["wide", "narrow"]
NODES = ["bq1_n1", "bq1_n2", "bq2_n1", "bq2_n2"]


def read_record(path):
    columns = ["time"] + [f"vcm_{mode}" for mode in MODES] + [f"{mode}_{node}" for mode in MODES for node in NODES]
    return post.read_table(path, columns, "cm_step")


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


if __name__ == "__main__":
    post.main(figures, "cm_step.txt")
