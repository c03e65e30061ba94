import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helm import linearity_bench, measure

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def curve(deviations=None, lsb=1e-6, zero=0.0):
    """A transfer curve whose INL in endpoint LSB is exactly the given deviations."""
    offsets = np.zeros(128)
    for code, value in (deviations or {}).items():
        offsets[code] = value
    return zero - 64 * lsb + lsb * (np.arange(128) + offsets)


def curve_from_steps(step_errors, lsb=1e-6):
    """A transfer curve whose DNL is exactly step_errors (127 values that add up to zero)."""
    assert abs(sum(step_errors)) < 1e-12
    return curve(dict(enumerate(np.concatenate([[0.0], np.cumsum(step_errors)]))), lsb)


def run_post(module, folder):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def place(folder, run_log=None, **files):
    for target, case in files.items():
        shutil.copy(CASES / case, folder / f"{target}.txt")
    if run_log:
        shutil.copy(CASES / run_log, folder / "run.log")
    return folder


# DNL

def test_dnl_of_one_wide_step():
    # one step of 2 LSB makes the endpoint LSB 128/127 of the step size
    steps = np.ones(127)
    steps[70] = 2.0
    current = np.concatenate([[0.0], np.cumsum(steps)]) * 1e-6
    errors = measure.dnl(current)
    assert errors[70] == pytest.approx(2 * 127 / 128 - 1, abs=1e-9)
    assert errors[0] == pytest.approx(127 / 128 - 1, abs=1e-9)


def test_dnl_known_bump():
    errors = measure.dnl(curve({50: 0.3}))
    assert errors[49] == pytest.approx(0.3, abs=1e-9)
    assert errors[50] == pytest.approx(-0.3, abs=1e-9)
    assert measure.worst(errors) == pytest.approx(0.3, abs=1e-9)


def test_dnl_ignores_gain_and_offset():
    assert measure.worst(measure.dnl(curve(lsb=2e-6, zero=7e-6))) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(-0.4, 0.25), (0.25, -0.4), (0.4, -0.25), (-0.25, 0.4)])
def test_worst_dnl_in_either_order(low, high):
    steps = np.zeros(127)
    steps[10] = low
    steps[100] = high
    steps[30:60] = -(low + high) / 30
    errors = measure.dnl(curve_from_steps(steps))
    assert errors[10] == pytest.approx(low, abs=1e-9)
    assert errors[100] == pytest.approx(high, abs=1e-9)
    assert measure.worst(errors) == pytest.approx(0.4, abs=1e-9)


# INL

@pytest.mark.parametrize("first, second", [(0.7, -0.5), (-0.5, 0.7), (-0.7, 0.5), (0.5, -0.7)])
def test_inl_peaks_in_either_order(first, second):
    errors = measure.inl(curve({30: first, 90: second}, lsb=1.03e-6, zero=0.4e-6))
    assert errors[30] == pytest.approx(first, abs=1e-9)
    assert errors[90] == pytest.approx(second, abs=1e-9)
    assert measure.worst(errors) == pytest.approx(0.7, abs=1e-9)


def test_inl_of_a_bow():
    # a parabola through both ends peaks at mid-scale
    codes = np.arange(128)
    bow = 0.8 * codes * (127 - codes) / (63.5 ** 2)
    errors = measure.inl(curve(dict(enumerate(bow)), lsb=4.9e-6))
    assert errors[63] == pytest.approx(bow[63], abs=1e-9)
    assert measure.worst(errors) == pytest.approx(bow.max(), abs=1e-9)


# zero-code offset

def test_zero_offset_signed_in_nominal_lsb():
    assert measure.zero_offset(curve(lsb=1.02e-6, zero=-0.3e-6), 1e-6) == pytest.approx(-0.3, abs=1e-9)
    assert measure.zero_offset(curve(lsb=5.1e-6, zero=1.5e-6), 5e-6) == pytest.approx(0.3, abs=1e-9)


def test_zero_offset_reads_code_64():
    assert measure.zero_offset(curve({63: 0.2, 64: -0.45, 65: 0.3}), 1e-6) == pytest.approx(-0.45, abs=1e-9)


def test_zero_offset_needs_a_positive_lsb():
    with pytest.raises(ValueError, match="positive"):
        measure.zero_offset(curve(), 0)


# curves that can't be measured

@pytest.mark.parametrize("current, message", [
    (np.zeros(127), "128 codes"),
    (np.full(128, np.nan), "not finite"),
    (-curve(), "does not rise"),
])
def test_bad_curves_raise(current, message):
    for measurement in (measure.dnl, measure.inl):
        with pytest.raises(ValueError, match=message):
            measurement(current)


# sweep files

def test_read_known_sweeps():
    low = measure.read_sweep(CASES / "sweep_low_known.txt")
    assert measure.worst(measure.dnl(low)) == pytest.approx(0.45, abs=1e-6)
    assert measure.worst(measure.inl(low)) == pytest.approx(0.45, abs=1e-6)
    assert measure.zero_offset(low, 1e-6) == pytest.approx(0.2, abs=1e-6)
    high = measure.read_sweep(CASES / "sweep_high_known.txt")
    assert measure.inl(high)[100] == pytest.approx(-0.35, abs=1e-6)
    assert measure.zero_offset(high, 5e-6) == pytest.approx(-0.4, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("no_such_sweep.txt", "no such file"),
    ("sweep_empty.txt", "empty"),
    ("sweep_header_only.txt", "no rows"),
    ("sweep_garbled.txt", "row 4 has 5 values"),
    ("sweep_cut_number.txt", "row 4 is not numbers"),
    ("sweep_short.txt", "127 codes"),
])
def test_bad_sweep_files_raise(case, message):
    with pytest.raises(ValueError, match=message):
        measure.read_sweep(CASES / case)


# settling

def exponential(final=320e-6, start=0.0, tau=40e-9, edge=100e-9, stop=2e-6, sample=1e-9):
    time = np.arange(0, stop + sample / 2, sample)
    signal = np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))
    return time, signal


def test_settling_of_a_rising_exponential():
    time, signal = exponential()
    found = measure.settling_time(time, signal, 100e-9, 320e-6, 2.5e-6, 2e-6)
    assert found == pytest.approx(40e-9 * np.log(320 / 2.5), abs=0.3e-9)


def test_settling_of_a_falling_exponential():
    time, signal = exponential(final=-10e-6, start=310e-6, tau=25e-9, edge=300e-9)
    found = measure.settling_time(time, signal, 300e-9, -10e-6, 2.5e-6, 2e-6)
    assert found == pytest.approx(25e-9 * np.log(320 / 2.5), abs=0.3e-9)


@pytest.mark.parametrize("first_exit, bump", [(50, (120, 130)), (20, (60, 130))])
def test_settling_takes_the_last_exit(first_exit, bump):
    # outside the band, inside, outside again at twice the band, then inside for good
    time = np.arange(0, 1001) * 1e-9
    distance = np.zeros_like(time)
    distance[:first_exit] = 10
    distance[bump[0]:bump[1]] = 2
    signal = 100e-6 + distance * 2.5e-6
    found = measure.settling_time(time, signal, 0.0, 100e-6, 2.5e-6, 1e-6)
    assert found == pytest.approx(129.5e-9, abs=1e-12)


def test_settling_inside_the_band_from_the_edge():
    time, signal = exponential(final=1e-6)
    assert measure.settling_time(time, signal, 100e-9, 1e-6, 2.5e-6, 2e-6) == 0.0


def test_window_that_ends_too_early_does_not_pass():
    time, signal = exponential()
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(time, signal, 100e-9, 320e-6, 2.5e-6, 250e-9)


def test_waveform_shorter_than_its_window_does_not_pass():
    time, signal = exponential(stop=1e-6)
    with pytest.raises(ValueError, match="before the window"):
        measure.settling_time(time, signal, 100e-9, 320e-6, 2.5e-6, 2e-6)


def test_wrong_final_value_does_not_pass():
    time, signal = exponential()
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(time, signal, 100e-9, -320e-6, 2.5e-6, 2e-6)


@pytest.mark.parametrize("change, message", [
    (lambda time, signal: (time, signal[:-1]), "shape"),
    (lambda time, signal: (time, np.where(time > 1e-6, np.nan, signal)), "not finite"),
    (lambda time, signal: (time[::-1], signal), "does not increase"),
])
def test_garbled_waveforms_raise(change, message):
    time, signal = change(*exponential())
    with pytest.raises(ValueError, match=message):
        measure.settling_time(time, signal, 100e-9, 320e-6, 2.5e-6, 2e-6)


def test_settling_needs_a_positive_band():
    time, signal = exponential()
    with pytest.raises(ValueError, match="positive band"):
        measure.settling_time(time, signal, 100e-9, 320e-6, 0.0, 2e-6)


# post scripts, on files in the benches' format

def test_linearity_figures_known():
    curves = {"low": measure.read_sweep(CASES / "sweep_low_known.txt"),
              "high": measure.read_sweep(CASES / "sweep_high_known.txt")}
    expected = {"dnl_low_lsb": 0.45, "inl_low_lsb": 0.45, "zero_low_lsb": 0.2,
                "dnl_high_lsb": 0.35, "inl_high_lsb": 0.35, "zero_high_lsb": -0.4}
    assert linearity_bench.figures(curves) == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("name, message", [
    ("sweep_missing.txt", "no such file"),
    ("sweep_short.txt", "127 codes"),
    ("sweep_garbled.txt", "row 4 has 5 values"),
    ("sweep_cut_number.txt", "not numbers"),
    ("sweep_empty.txt", "empty"),
])
def test_sweep_files_that_fail(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_sweep(CASES / name)


def test_post_settle_known(tmp_path):
    done, figures = run_post("helm.post_settle",
                             place(tmp_path, settle_wave="settle_wave_known.txt", settle_steps="settle_steps_known.txt"))
    assert done.returncode == 0, done.stderr
    assert figures["settle_ns"] == pytest.approx(40 * np.log(635 / 2.5), abs=1.0)
    assert figures["settle_down_ns"] == pytest.approx(25 * np.log(635 / 2.5), abs=1.0)


@pytest.mark.parametrize("files, message", [
    ({"settle_wave": "settle_wave_known.txt", "settle_steps": "settle_steps_early.txt"}, "not settled"),
    ({"settle_wave": "settle_wave_truncated.txt", "settle_steps": "settle_steps_known.txt"}, "before the window"),
    ({"settle_wave": "settle_wave_known.txt", "settle_steps": "settle_steps_one.txt"}, "1 steps"),
    ({"settle_wave": "sweep_empty.txt", "settle_steps": "settle_steps_known.txt"}, "empty"),
    ({"settle_steps": "settle_steps_known.txt"}, "no such file"),
])
def test_post_settle_fails_on_bad_input(tmp_path, files, message):
    done, figures = run_post("helm.post_settle", place(tmp_path, **files))
    assert done.returncode != 0
    assert message in done.stderr
    assert figures == {}


@pytest.mark.parametrize("module", ["helm.linearity_bench", "helm.post_settle"])
def test_post_scripts_need_their_folder(module):
    done, figures = run_post(module, None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert figures == {}


def test_transient_fallback_is_refused():
    from helm import post
    post.no_transient_op(CASES / "run_clean.log")
    with pytest.raises(ValueError, match="only by the transient operating point"):
        post.no_transient_op(CASES / "run_transient_op.log")
    with pytest.raises(ValueError, match="no such file"):
        post.no_transient_op(CASES / "run_missing.log")
