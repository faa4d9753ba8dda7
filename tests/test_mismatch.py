import pytest

from docalf import mismatch
from docalf.mismatch import SampleError


def write_run(folder, bench, run, lines):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text("Circuit: deck\n" + "".join(f"{line}\n" for line in lines))


def write_loop(tmp_path, samples):
    startup, rail, nominal = tmp_path / "startup", tmp_path / "rail", tmp_path / "nominal"
    for index, (error, vddf) in enumerate(samples, start=1):
        write_run(startup, "startup", f"tt_sample_{index}",
                  ["error_mv = 0", f"tune_error_pct = {error}", f"tune_error_pct = {-error}"])
        write_run(rail, "tune_loop", f"tt_sample_{index}", [f"vddf_v = {vddf}", "phase_margin_deg = 80",
                                                             f"vddf_v = {vddf + 0.001}"])
    write_run(nominal, "tune_loop", "tt", ["vddf_v = 1.3", "vddf_v = 1.301"])
    return startup, rail, nominal


def test_statistics_of_known_values():
    result = mismatch.statistics([1.0, 2.0, 3.0, 6.0])
    assert result["mean"] == pytest.approx(3.0)
    assert result["sigma"] == pytest.approx(2.160247, rel=1e-6)
    assert result["high"] - result["low"] == pytest.approx(6 * 2.160247, rel=1e-6)


def test_gm_error_follows_vddf_with_its_sign():
    assert mismatch.gm_errors([1.31, 1.29], 1.30, 0.3) == pytest.approx([3.0, -3.0])


def test_report_reads_both_modes_in_seed_order(tmp_path):
    samples = [(0.5, 1.302), (-0.25, 1.296), (0.1, 1.3), (0.0, 1.3), (0.2, 1.3), (0.3, 1.3), (0.4, 1.3),
               (0.6, 1.3), (0.7, 1.3), (1.0, 1.31)]
    text = mismatch.report(*write_loop(tmp_path, samples), 0.3)
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert rows[1].startswith("| 1 | +0.50 | 1.3020 | +0.60 | -0.50 | 1.3030 | +0.60 |")
    assert rows[2].startswith("| 2 | -0.25 | 1.2960 | -1.20 | +0.25 | 1.2970 | -1.20 |")
    assert rows[10].startswith("| 10 | +1.00 | 1.3100 | +3.00 |")


def test_garbled_value_fails(tmp_path):
    startup, rail, nominal = write_loop(tmp_path, [(0.5, 1.3), (0.1, 1.3)])
    (rail / "spec" / "tune_loop" / "tt_sample_2" / "run.log").write_text("vddf_v = 1.3.2\nvddf_v = 1.3\n")
    with pytest.raises(SampleError):
        mismatch.report(startup, rail, nominal, 0.3)


def test_missing_figure_or_run_fails(tmp_path):
    startup, rail, nominal = write_loop(tmp_path, [(0.5, 1.3), (0.1, 1.3)])
    (startup / "spec" / "startup" / "tt_sample_1" / "run.log").write_text("error_mv = 0\n")
    with pytest.raises(SampleError):
        mismatch.report(startup, rail, nominal, 0.3)
    with pytest.raises(SampleError):
        mismatch.report(startup, rail, tmp_path / "elsewhere", 0.3)


def test_unequal_sample_counts_fail(tmp_path):
    startup, rail, nominal = write_loop(tmp_path, [(0.5, 1.3), (0.1, 1.3), (0.2, 1.3)])
    write_run(rail, "tune_loop", "tt_sample_4", ["vddf_v = 1.3", "vddf_v = 1.3"])
    with pytest.raises(SampleError):
        mismatch.report(startup, rail, nominal, 0.3)
