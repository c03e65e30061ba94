"""The array coupling bench's measurements: kicks, bit-line crossings and its post script."""

import shutil

import numpy as np
import pytest

from helm import measure
from test_measure import CASES, run_post

VDD = 3.3


def place(folder, wave="coupling_wave_known.txt", steps="coupling_steps_known.txt", run_log="run_clean.log"):
    for target, case in (("coupling_wave.txt", wave), ("coupling_steps.txt", steps), ("run.log", run_log)):
        if case:
            shutil.copy(CASES / case, folder / target)
    return folder


# kick

def test_kick_of_a_dip_and_a_bump():
    time = np.array([0, 10, 12, 15, 20, 40]) * 1e-9
    signal = 1.0 + np.array([0, 0, -0.9e-3, 0.4e-3, 0, 0])
    assert measure.kick(time, signal, 10e-9, 40e-9) == pytest.approx(0.9e-3, rel=1e-9)


@pytest.mark.parametrize("dip, bump", [(0.9e-3, 0.4e-3), (0.4e-3, 0.9e-3)])
def test_kick_takes_the_larger_side_in_either_order(dip, bump):
    time = np.array([0, 10, 12, 15, 20, 40]) * 1e-9
    signal = 2.0 + np.array([0, 0, -dip, bump, 0, 0])
    assert measure.kick(time, signal, 10e-9, 40e-9) == pytest.approx(0.9e-3, rel=1e-9)


def test_kick_from_the_level_at_the_window_start():
    # 5 mV away from the level at 0 before the window, 1 mV from the level at its start
    time = np.array([0, 5, 10, 12, 20]) * 1e-9
    signal = np.array([1.0, 1.005, 1.005, 1.006, 1.005])
    assert measure.kick(time, signal, 10e-9, 20e-9) == pytest.approx(1e-3, rel=1e-9)


def test_kick_interpolates_the_window_ends():
    # a ramp of 1 mV/ns seen from 2.5 ns to 7.5 ns: 5 mV
    time = np.arange(11) * 1e-9
    signal = time * 1e6
    assert measure.kick(time, signal, 2.5e-9, 7.5e-9) == pytest.approx(5e-3, rel=1e-9)


def test_kick_leaves_out_what_lies_after_the_window():
    time = np.array([0, 10, 20, 30]) * 1e-9
    signal = np.array([0.0, 0.001, 0.0, 0.05])
    assert measure.kick(time, signal, 0.0, 20e-9) == pytest.approx(0.001, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda time, signal: (time, signal[:-1]), "shape"),
    (lambda time, signal: (time, np.where(time > 5e-9, np.nan, signal)), "not finite"),
    (lambda time, signal: (time[::-1], signal), "does not increase"),
    (lambda time, signal: (time[:6], signal[:6]), "not over the window"),
])
def test_garbled_kick_inputs_raise(change, message):
    time = np.arange(11) * 1e-9
    time, signal = change(time, np.zeros(11))
    with pytest.raises(ValueError, match=message):
        measure.kick(time, signal, 1e-9, 9e-9)


# crossing level

def test_crossing_of_two_ramps():
    # upper falls 3.3 -> 0 over 0..4 ns, lower rises 0 -> 3.3 over 1..5 ns: they meet at 2.5 ns, 1.2375 V
    time = np.array([0, 1, 4, 5, 10]) * 1e-9
    upper = np.interp(time, [0, 4e-9], [VDD, 0.0])
    lower = np.interp(time, [1e-9, 5e-9], [0.0, VDD])
    assert measure.crossing_level(time, upper, lower, 0.0, 10e-9) == pytest.approx(VDD * 3 / 8, rel=1e-9)


@pytest.mark.parametrize("delay, level", [(0.0, VDD / 2), (2.0, VDD / 4), (-2.0, 3 * VDD / 4)])
def test_crossing_follows_the_skew(delay, level):
    # the later the rising line, the lower the crossing; mirrored, the higher
    time = np.linspace(-5, 15, 401) * 1e-9
    upper = np.interp(time, [0, 4e-9], [VDD, 0.0])
    lower = np.interp(time, [delay * 1e-9, (delay + 4) * 1e-9], [0.0, VDD])
    assert measure.crossing_level(time, upper, lower, -5e-9, 15e-9) == pytest.approx(level, rel=1e-9)


def test_crossing_below_ground_keeps_its_sign():
    # the lower line pulled to -0.2 V while the upper one falls through it
    time = np.array([0, 1, 4, 5, 8, 10]) * 1e-9
    upper = np.interp(time, [0, 4e-9], [VDD, -0.5])
    lower = np.interp(time, [0, 1e-9, 5e-9, 8e-9], [0.0, -0.2, -0.2, VDD])
    assert measure.crossing_level(time, upper, lower, 0.0, 10e-9) == pytest.approx(-0.2, abs=1e-12)


def test_crossing_takes_the_first_meeting():
    # they meet at 1.125 V (3/4 of the way from 3.0 V to 0.5 V), part, and meet again at 2.0 V
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    upper = np.array([3.0, 0.5, 3.0, 2.0, 2.0])
    lower = np.array([0.0, 1.5, 0.0, 2.0, 2.0])
    assert measure.crossing_level(time, upper, lower, 0.0, 4e-9) == pytest.approx(1.125, rel=1e-9)


def test_lines_in_the_wrong_order_raise():
    time = np.array([0, 4, 10]) * 1e-9
    with pytest.raises(ValueError, match="not above"):
        measure.crossing_level(time, np.array([0.0, VDD, VDD]), np.array([VDD, 0.0, 0.0]), 0.0, 10e-9)


def test_lines_that_do_not_meet_raise():
    time = np.array([0, 4, 10]) * 1e-9
    with pytest.raises(ValueError, match="do not cross"):
        measure.crossing_level(time, np.array([VDD, 2.0, 2.0]), np.array([0.0, 1.0, 1.0]), 0.0, 10e-9)


def test_crossing_only_within_the_window():
    time = np.array([0, 4, 10, 14]) * 1e-9
    upper = np.array([VDD, VDD, VDD, 0.0])
    lower = np.array([0.0, 0.0, 0.0, VDD])
    with pytest.raises(ValueError, match="do not cross"):
        measure.crossing_level(time, upper, lower, 0.0, 10e-9)


# post script, on files in the deck's format (tests/cases/make_coupling_cases.py)

def test_post_coupling_known(tmp_path):
    done, figures = run_post("helm.post_coupling", place(tmp_path))
    assert done.returncode == 0, done.stderr
    expected = {
        "vbp_kick_up_mv": 0.9, "vbp_kick_down_mv": 1.2, "vbp_kick_mv": 1.2,
        "vbpc_kick_up_mv": 12.0, "vbpc_kick_down_mv": 5.0, "vbpc_kick_mv": 12.0,
        "rep_kick_up_mv": 3.0, "rep_kick_down_mv": 2.0, "rep_kick_mv": 3.0,
        "code_current_err_up_lsb": 0.02, "code_current_err_down_lsb": 0.05, "code_current_err_lsb": 0.05,
    }
    for bit in range(7):
        expected[f"cross_b{bit}_up_v"] = VDD * (4 - 0.5 * bit) / 8
        expected[f"cross_b{bit}_down_v"] = VDD * (4 + 0.25 * bit) / 8
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name


@pytest.mark.parametrize("files, message", [
    ({"wave": "coupling_wave_no_probe.txt"}, "expected time"),
    ({"wave": "coupling_wave_truncated.txt"}, "not over the window"),
    ({"wave": "coupling_wave_no_crossing.txt"}, "b4_on and b4_off, down: the lines do not cross"),
    ({"wave": "coupling_wave_swapped.txt"}, "b2_on and b2_off, up: not above"),
    ({"wave": "sweep_empty.txt"}, "empty"),
    ({"wave": None}, "no such file"),
    ({"steps": "coupling_steps_one.txt"}, "1 steps"),
    ({"steps": "coupling_steps_short.txt"}, "before 5e-07 s after the step"),
    ({"steps": "coupling_steps_garbled.txt"}, "row 3 has 2 values"),
    ({"steps": None}, "no such file"),
    ({"run_log": "run_transient_op.log"}, "transient operating point"),
])
def test_post_coupling_fails_on_bad_input(tmp_path, files, message):
    done, figures = run_post("helm.post_coupling", place(tmp_path, **files))
    assert done.returncode != 0
    assert message in done.stderr
    assert figures == {}


def test_post_coupling_needs_its_folder():
    done, figures = run_post("helm.post_coupling", None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
