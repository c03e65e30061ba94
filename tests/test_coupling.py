"""The array coupling bench's measurements: kicks, bit-line crossings and its post script."""

import shutil

import numpy as np
import pytest

from helm import measure
from test_measure import CASES, run_post

VDD = 3.3


def place(folder, wave="coupling_wave_known.txt", steps="coupling_steps_known.txt", run_log="run_clean.log",
          level="coupling_level_known.txt"):
    for target, case in (("coupling_wave.txt", wave), ("coupling_steps.txt", steps), ("run.log", run_log),
                         ("coupling_level.txt", level)):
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


# the time a line passes a level

def test_passing_time_of_a_falling_and_a_rising_ramp():
    time = np.array([0, 10, 14, 30]) * 1e-9
    falling = np.array([VDD, VDD, 0.0, 0.0])
    assert measure.passing_time(time, falling, VDD / 4, 5e-9, 30e-9, falling=True) == pytest.approx(13e-9, rel=1e-9)
    assert measure.passing_time(time, VDD - falling, VDD / 4, 5e-9, 30e-9, falling=False) == pytest.approx(11e-9, rel=1e-9)


def test_passing_time_refuses_a_line_already_past_the_level():
    time = np.array([0, 10, 14, 30]) * 1e-9
    low = np.array([0.5, 0.5, 0.0, 0.0])
    with pytest.raises(ValueError, match="already below"):
        measure.passing_time(time, low, 0.8, 0.0, 30e-9, falling=True)
    with pytest.raises(ValueError, match="already above"):
        measure.passing_time(time, VDD - low, 0.8, 0.0, 30e-9, falling=False)


def test_passing_time_refuses_a_line_that_stops_short():
    time = np.array([0, 10, 14, 30]) * 1e-9
    short = np.array([VDD, VDD, 1.0, 1.0])
    with pytest.raises(ValueError, match="does not fall to 0.8 V"):
        measure.passing_time(time, short, 0.8, 0.0, 30e-9, falling=True)


def test_passing_time_first_and_last_of_a_line_pulled_back():
    # falls through 1 V at 11 ns, comes back to 1.5 V at 13 ns, falls through 1 V again at 14 ns
    time = np.array([0, 10, 12, 13, 15, 30]) * 1e-9
    bounced = np.array([2.0, 2.0, 0.0, 1.5, 0.5, 0.0])
    assert measure.passing_time(time, bounced, 1.0, 0.0, 30e-9, falling=True) == pytest.approx(11e-9, rel=1e-9)
    assert measure.passing_time(time, bounced, 1.0, 0.0, 30e-9, falling=True, last=True) == pytest.approx(14e-9, rel=1e-9)
    assert measure.passing_time(time, 3.0 - bounced, 2.0, 0.0, 30e-9, falling=False, last=True) == pytest.approx(14e-9, rel=1e-9)


def test_passing_time_last_refuses_a_line_that_ends_on_its_first_side():
    time = np.array([0, 10, 12, 30]) * 1e-9
    back = np.array([2.0, 2.0, 0.0, 1.5])
    with pytest.raises(ValueError, match="does not stay below 1 V"):
        measure.passing_time(time, back, 1.0, 0.0, 30e-9, falling=True, last=True)


def test_passing_time_only_within_the_window():
    time = np.array([0, 10, 14, 30]) * 1e-9
    falling = np.array([VDD, VDD, 0.0, 0.0])
    with pytest.raises(ValueError, match="does not fall"):
        measure.passing_time(time, falling, VDD / 4, 0.0, 12e-9, falling=True)


def ramps(make_at, break_at, level=1.0):
    """Lines of one bit that pass level at the times given (ns), up then down (post_coupling's names)."""
    time = np.arange(0, 1021, 0.5) * 1e-9
    wave = {}
    for bit in range(7):
        m_up, b_up, m_down, b_down = make_at[bit] + 20, break_at[bit] + 20, make_at[7 + bit] + 520, break_at[7 + bit] + 520
        # each line moves 1 V/ns through level, from 3.3 V or 0 V
        on = np.where(time < 520e-9, np.clip(level - (time * 1e9 - m_up), 0, VDD),
                      np.clip(level + (time * 1e9 - b_down), 0, VDD))
        off = np.where(time < 520e-9, np.clip(level + (time * 1e9 - b_up), 0, VDD),
                       np.clip(level - (time * 1e9 - m_down), 0, VDD))
        wave[f"v(xarray.b{bit}_on)"], wave[f"v(xarray.b{bit}_off)"] = on, off
    return time, wave


STEPS = {"up": (20e-9, 0.0, 520e-9), "down": (520e-9, 0.0, 1020e-9)}


@pytest.mark.parametrize("worse", ["up", "down"])
def test_make_before_break_takes_the_worst_bit_of_the_worse_step(worse):
    from helm import post_coupling
    make = [5.0] * 14
    brk = [5.5] * 14
    # bit 3 breaks 0.7 ns before it makes on one step, bit 5 0.2 ns before on the other
    first, second = (3, 7 + 5) if worse == "up" else (7 + 3, 5)
    brk[first], brk[second] = 4.3, 4.8
    time, wave = ramps(make, brk)
    found = post_coupling.make_before_break(time, wave, STEPS, 1.0)
    assert found["array_mbb_ns"] == pytest.approx(-0.7, abs=1e-6)
    assert found[f"mbb_b3_{worse}_ns"] == pytest.approx(-0.7, abs=1e-6)
    other = "down" if worse == "up" else "up"
    assert found[f"mbb_b5_{other}_ns"] == pytest.approx(-0.2, abs=1e-6)
    assert found["mbb_b0_up_ns"] == pytest.approx(0.5, abs=1e-6)


def test_make_before_break_makes_at_the_last_pass_of_a_line_pulled_back():
    from helm import post_coupling
    time, wave = ramps([5.0] * 14, [5.5] * 14)
    # b2's on line, falling on the up step, is pulled back to 1.6 V from 25.5 to 27 ns, 1 ns after
    # the break at 25.5 ns, and falls through 1 V again at 27.6 ns
    on = wave["v(xarray.b2_on)"].copy()
    ns = time * 1e9
    on[(ns > 25) & (ns <= 27)] = 1.6
    on[(ns > 27) & (ns < 520)] = np.clip(1.6 - (ns[(ns > 27) & (ns < 520)] - 27), 0, None)
    wave["v(xarray.b2_on)"] = on
    found = post_coupling.make_before_break(time, wave, STEPS, 1.0)
    assert found["mbb_b2_up_ns"] == pytest.approx(25.5 - 27.6, abs=1e-6)
    assert found["array_mbb_ns"] == pytest.approx(25.5 - 27.6, abs=1e-6)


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
        expected[f"mbb_b{bit}_up_ns"] = 0.5 * bit - 2
        expected[f"mbb_b{bit}_down_ns"] = -2 - 0.25 * bit
    expected["array_mbb_ns"] = -3.5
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
    ({"level": None}, "no such file"),
    ({"level": "coupling_level_two.txt"}, "2 levels, expected 1"),
    ({"level": "coupling_level_rails.txt"}, "outside the rails"),
    ({"wave": "coupling_wave_short_fall.txt"}, "b5_off, down: does not fall to 0.825 V"),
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
