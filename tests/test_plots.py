import shutil
from pathlib import Path

import numpy as np
import pytest

from helm import plots

CASES = Path(__file__).parent / "cases"


# the model bench's curves file (tests/cases/make_plot_cases.py)

def test_read_known_model_curves():
    curves = plots.read_model_curves(CASES / "model_curves_known.csv")
    assert sorted(curves) == ["high", "low"]
    codes, transistor, model = curves["high"]
    assert list(codes) == list(range(128))
    error = (model - transistor) / 5e-6
    assert error[100] == pytest.approx(-0.25, abs=1e-6)
    assert np.delete(error, 100) == pytest.approx(np.full(127, 0.01), abs=1e-6)
    codes, transistor, model = curves["low"]
    assert transistor[64] == pytest.approx(0.05e-6, abs=1e-12)
    assert transistor[127] - transistor[0] == pytest.approx(127 * 1.002e-6, rel=1e-9)


def broken_curves(tmp_path, change):
    # the changes count lines from the header, so the generator's comment line is left out
    lines = [line for line in (CASES / "model_curves_known.csv").read_text().splitlines() if not line.startswith("#")]
    path = tmp_path / "model_curves.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "the high range holds 127 codes"),
    (lambda lines: lines[:5] + [lines[5][:20]] + lines[6:], "line 6 has 3 fields"),
    (lambda lines: lines[:5] + [lines[5].replace("low", "mid")] + lines[6:], "range 'mid'"),
    (lambda lines: lines[:5] + [lines[5].replace("e-05", "x-05", 1)] + lines[6:], "line 6 is not a code"),
    (lambda lines: lines[:5] + [lines[4]] + lines[6:], "code 3 of the low range twice"),
    (lambda lines: ["code,range,transistor_a,model_a"] + lines[1:], "the header is not"),
    (lambda lines: [], "the header is not"),
])
def test_model_curves_that_are_not_whole_raise(tmp_path, change, message):
    path = broken_curves(tmp_path, change)
    with pytest.raises(ValueError, match=message):
        plots.read_model_curves(path)


def test_model_curves_in_any_row_order(tmp_path):
    path = broken_curves(tmp_path, lambda lines: [lines[0]] + lines[:0:-1])
    codes, transistor, model = plots.read_model_curves(path)["low"]
    assert transistor[0] == pytest.approx(-64 * 1.002e-6 + 0.05e-6, abs=1e-12)


def test_missing_model_curves_name_the_file(tmp_path):
    with pytest.raises(ValueError, match=r"model_curves\.csv: no such file"):
        plots.read_model_curves(tmp_path / "model_curves.csv")


# run folders

def test_linearity_samples_in_order(tmp_path):
    for sample in (2, 10, 1):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        shutil.copy(CASES / "sweep_low_known.txt", folder / "linearity_low.txt")
        shutil.copy(CASES / "sweep_high_known.txt", folder / "linearity_high.txt")
    assert [path.name for path in plots.sample_folders(tmp_path)] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    sweeps = plots.read_linearity(tmp_path)
    assert len(sweeps["low"]) == 3 and len(sweeps["high"]) == 3


def test_linearity_sample_without_its_file_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    shutil.copy(CASES / "sweep_low_known.txt", tmp_path / "tt_sample_1" / "linearity_low.txt")
    with pytest.raises(ValueError, match=r"tt_sample_1/linearity_high\.txt: no such file"):
        plots.read_linearity(tmp_path)


def test_run_without_samples_fails(tmp_path):
    with pytest.raises(ValueError, match="no tt_sample_N folders"):
        plots.sample_folders(tmp_path)
    with pytest.raises(ValueError, match="no such folder"):
        plots.sample_folders(tmp_path / "absent")


def zero_run(folder, samples, log):
    for sample in range(1, samples + 1):
        (folder / f"tt_sample_{sample}").mkdir(parents=True)
        (folder / f"tt_sample_{sample}" / "run.log").write_text(log.format(sample=sample))
    return folder


def test_zero_figures_from_the_logs(tmp_path):
    log = "range 0 code 64: 1E-09 A into iout\nzero_low_lsb = {sample}.5e-02\nzero_high_lsb = -{sample}e-03\n"
    source, offsets = plots.read_zero(zero_run(tmp_path / "zero", 4, log), tmp_path / "absent", least=4)
    assert source == tmp_path / "zero"
    assert offsets["low"] == pytest.approx([0.015, 0.025, 0.035, 0.045])
    assert offsets["high"] == pytest.approx([-0.001, -0.002, -0.003, -0.004])


def test_zero_falls_back_to_the_linearity_samples(tmp_path):
    zero_run(tmp_path / "zero", 2, "zero_low_lsb = 1\nzero_high_lsb = 1\n")
    (tmp_path / "linearity" / "tt_sample_1").mkdir(parents=True)
    shutil.copy(CASES / "sweep_low_known.txt", tmp_path / "linearity" / "tt_sample_1" / "linearity_low.txt")
    shutil.copy(CASES / "sweep_high_known.txt", tmp_path / "linearity" / "tt_sample_1" / "linearity_high.txt")
    source, offsets = plots.read_zero(tmp_path / "zero", tmp_path / "linearity", least=3)
    assert source == tmp_path / "linearity"
    assert offsets["low"] == pytest.approx([0.2], abs=1e-6)
    assert offsets["high"] == pytest.approx([-0.4], abs=1e-6)


@pytest.mark.parametrize("log, message", [
    ("zero_low_lsb = 0.1\n", "no zero_high_lsb"),
    ("zero_low_lsb = 0.1\nzero_high_lsb = nothing\n", "not a number"),
    ("zero_low_lsb = 0.1\nzero_low_lsb = 0.2\nzero_high_lsb = 0\n", "printed twice"),
])
def test_zero_logs_without_their_figures_fail(tmp_path, log, message):
    with pytest.raises(ValueError, match=message):
        plots.read_zero(zero_run(tmp_path, 2, log), tmp_path / "absent", least=2)


def test_settle_run_without_a_corner_fails(tmp_path):
    for corner in ("tt", "ss_cold", "ss_hot"):
        (tmp_path / corner).mkdir()
        shutil.copy(CASES / "settle_wave_known.txt", tmp_path / corner / "settle_wave.txt")
        shutil.copy(CASES / "settle_steps_known.txt", tmp_path / corner / "settle_steps.txt")
    with pytest.raises(ValueError, match=r"ff_hot/settle_wave\.txt: no such file"):
        plots.read_settle(tmp_path)


def test_compliance_run_read_and_missing(tmp_path):
    vmid, curves = plots.read_compliance(CASES / "compliance")
    assert vmid == pytest.approx(1.65)
    assert len(curves) == 6
    vout, current = curves[("low", 0)]
    assert vout[0] == pytest.approx(0.5) and current[0] == pytest.approx(-64e-6 - 0.635e-6 * 1.15)
    with pytest.raises(ValueError, match=r"compliance_levels\.txt: no such file"):
        plots.read_compliance(tmp_path)


def test_missing_input_is_reported_and_fails(tmp_path, capsys):
    status = plots.main([str(tmp_path / "out"), "--only", "transfer", "settle",
                         "--model-curves", str(tmp_path / "model_curves.csv"), "--settle", str(tmp_path)])
    assert status == 1
    error = capsys.readouterr().err
    assert "transfer: not drawn" in error and "model_curves.csv: no such file" in error
    assert "settle: not drawn" in error and "settle_wave.txt: no such file" in error
    assert list((tmp_path / "out").iterdir()) == []
