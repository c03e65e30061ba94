"""The transient staircase (helm/staircase.py): its pin sources, and the end of each hold read back."""

import subprocess

import numpy as np
import pytest

from helm import staircase
from helm.staircase import HOLD, StaircaseError

LSB = {0: 1e-6, 1: 5e-6}


def known_current(level, code):
    """A transfer of known answer: (code - 64) LSB into iout, 5 LSB of the low range in the high."""
    return (code - 64) * LSB[level]


def table(schedule, tail=None, end_time=None):
    """Points as the transient writes them: each hold's edge, doubling steps, the settled end.

    tail(step) gives how far the point one long step before the end sits from the end value
    (default 0, settled). The first hold starts from the operating point at 0.
    """
    rows = []
    for step, (level, code, _) in enumerate(schedule):
        start, end = step * HOLD, (step + 1) * HOLD
        final = known_current(level, code)
        before = final - (tail(step) if tail else 0.0)
        times = [start] if step == 0 else []
        times += [start + 2e-10, start + 6e-10, start + 2e-9, start + 1e-8, start + 1e-7, start + 1e-6]
        for time in times:
            rows.append((time, before))
        rows.append((end - 4.76e-6, before))
        rows.append((end - 7.6e-7, final))
        rows.append((end, final))
    if end_time is not None:
        rows = [row for row in rows if row[0] <= end_time]
    return rows


def write(path, rows, header="time vmeter#branch"):
    with open(path, "w") as out:
        out.write(f" {header}\n")
        for time, value in rows:
            out.write(f" {time:.12e}  {value:.12e}\n")
    return path


def test_schedule_runs_every_code_in_each_range():
    schedule = staircase.schedule_for((0, 1))
    assert len(schedule) == 257
    assert schedule[0] == (0, 0, True) and schedule[127] == (0, 127, True)
    assert schedule[128] == (1, 0, False)
    assert schedule[129] == (1, 0, True) and schedule[256] == (1, 127, True)
    assert sum(kept for _, _, kept in schedule) == 256
    assert staircase.schedule_for((1,))[0] == (1, 0, True)


def test_pin_levels_are_the_code_bits_and_the_range():
    levels = staircase.pin_levels([(0, 5, True), (1, 64, True), (1, 127, False)])
    assert levels["b0"] == [1, 0, 1]
    assert levels["b1"] == [0, 0, 1]
    assert levels["b2"] == [1, 0, 1]
    assert levels["b6"] == [0, 1, 1]
    assert levels["rng"] == [0, 1, 1]


def test_pwl_source_steps_at_the_start_of_each_changed_hold():
    text = staircase.pwl_source("b0", [0, 1, 1, 0], hold=1.0, edge=0.1)
    lines = text.splitlines()
    assert all(line.startswith("+ ") for line in lines[1:])
    points = " ".join(line[2:] for line in lines[1:]).rstrip(")").split()
    pairs = list(zip(points[::2], points[1::2]))
    assert [(float(t), v) for t, v in pairs] == [
        (0.0, "{0*vdd}"), (1.0, "{0*vdd}"), (1.1, "{1*vdd}"), (3.0, "{1*vdd}"), (3.1, "{0*vdd}")]
    assert text.startswith("vdrive_b0 drive_b0 0 pwl(")


def test_deck_holds_each_pin_and_the_time_of_the_whole_staircase():
    schedule = staircase.schedule_for((1,))
    deck = staircase.staircase_deck("t", "* head", "* body", "env.inc", schedule)
    for pin in ["b0", "b1", "b2", "b3", "b4", "b5", "b6", "rng"]:
        assert f"vdrive_{pin} drive_{pin} 0 pwl(" in deck
    assert f"tran {HOLD / 10:.6e} {128 * HOLD:.9e} 0 {staircase.TMAX:.6e}" in deck
    assert "wrdata staircase.txt i(vmeter)" in deck


def test_read_gives_the_end_of_every_hold(tmp_path):
    schedule = staircase.schedule_for((0, 1))
    values = staircase.read_staircase(write(tmp_path / "s.txt", table(schedule)), schedule)
    expected = np.array([known_current(level, code) for level, code, kept in schedule if kept])
    assert values.shape == (256,)
    assert np.allclose(values, expected, rtol=1e-10, atol=0)


def test_a_hold_still_moving_is_refused_either_way(tmp_path):
    schedule = staircase.schedule_for((0,))
    for sign in (+1, -1):
        rows = table(schedule, tail=lambda step: sign * 2e-3 * LSB[0] if step == 40 else 0.0)
        with pytest.raises(StaircaseError, match="not settled .* range 0 code 40"):
            staircase.read_staircase(write(tmp_path / "s.txt", rows), schedule)


def test_a_hold_settled_within_the_bound_is_kept(tmp_path):
    schedule = staircase.schedule_for((1,))
    rows = table(schedule, tail=lambda step: 4e-4 * LSB[1] if step == 7 else 0.0)
    values = staircase.read_staircase(write(tmp_path / "s.txt", rows), schedule)
    assert np.isclose(values[7], known_current(1, 7), rtol=1e-10, atol=0)


def test_the_bound_is_in_the_lsb_of_the_hold_range(tmp_path):
    # 2e-3 low-range LSB is 4e-4 LSB of the high range: settled there, not in the low range
    schedule = staircase.schedule_for((0, 1))
    rows = table(schedule, tail=lambda step: 2e-9 if step in (10, 139) else 0.0)
    with pytest.raises(StaircaseError, match=r"1 holds: range 0 code 10 \("):
        staircase.read_staircase(write(tmp_path / "s.txt", rows), schedule)


def test_the_lead_in_hold_of_a_range_change_is_not_judged(tmp_path):
    schedule = staircase.schedule_for((0, 1))
    rows = table(schedule, tail=lambda step: 1e-3 * LSB[1] if step == 128 else 0.0)
    values = staircase.read_staircase(write(tmp_path / "s.txt", rows), schedule)
    assert np.isclose(values[128], known_current(1, 0), rtol=1e-10, atol=0)
    rows = table(schedule, tail=lambda step: 1e-2 * LSB[1] if step == 129 else 0.0)
    with pytest.raises(StaircaseError, match="range 1 code 0"):
        staircase.read_staircase(write(tmp_path / "s.txt", rows), schedule)


def test_a_transient_that_ended_early_is_refused(tmp_path):
    schedule = staircase.schedule_for((0,))
    rows = table(schedule, end_time=100.5 * HOLD)
    with pytest.raises(StaircaseError, match="ends at"):
        staircase.read_staircase(write(tmp_path / "s.txt", rows), schedule)


def test_a_missing_end_point_is_refused(tmp_path):
    schedule = staircase.schedule_for((0,))
    rows = [row for row in table(schedule) if abs(row[0] - 51 * HOLD) > 1e-12]
    with pytest.raises(StaircaseError, match="no point at the end of hold 50"):
        staircase.read_staircase(write(tmp_path / "s.txt", rows), schedule)


def test_missing_and_garbled_tables_are_refused(tmp_path):
    schedule = staircase.schedule_for((0,))
    with pytest.raises(StaircaseError, match="no such file"):
        staircase.read_staircase(tmp_path / "none.txt", schedule)
    rows = table(schedule)
    path = write(tmp_path / "s.txt", rows)
    text = path.read_text().splitlines()
    text[20] = " 1.0e-5 nan?"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(StaircaseError, match="row 21"):
        staircase.read_staircase(path, schedule)
    with pytest.raises(StaircaseError, match="header"):
        staircase.read_staircase(write(tmp_path / "h.txt", rows, header="time"), schedule)
    backwards = rows[:10] + [rows[12], rows[11]] + rows[13:]
    with pytest.raises(StaircaseError, match="does not rise"):
        staircase.read_staircase(write(tmp_path / "b.txt", backwards), schedule)


def test_run_splits_the_curves_by_range(tmp_path, monkeypatch):
    schedule = staircase.schedule_for((0, 1))

    def fake_call(command, cwd, stdout, stderr):
        write(cwd / "staircase.txt", table(schedule))
        stdout.write("Note: Simulation executed from .control section\n")
        return 0

    monkeypatch.setattr(subprocess, "call", fake_call)
    curves = staircase.run(tmp_path / "run", "t", "* head", "* body", "env.inc", (0, 1), print)
    assert set(curves) == {0, 1}
    assert np.allclose(curves[0], (np.arange(128) - 64) * 1e-6, rtol=1e-10, atol=0)
    assert np.allclose(curves[1], (np.arange(128) - 64) * 5e-6, rtol=1e-10, atol=0)


def test_run_refuses_a_failed_ngspice_and_a_transient_operating_point(tmp_path, monkeypatch):
    schedule = staircase.schedule_for((0,))

    def failing(command, cwd, stdout, stderr):
        stdout.write("doAnalyses: TRAN:  Timestep too small\n")
        return 1

    monkeypatch.setattr(subprocess, "call", failing)
    with pytest.raises(StaircaseError, match="exited 1"):
        staircase.run_once(tmp_path / "a", "t", "* head", "* body", "env.inc", (0,), staircase.EDGE)

    def fallback(command, cwd, stdout, stderr):
        write(cwd / "staircase.txt", table(schedule))
        stdout.write("Note: Transient op started\n")
        return 0

    monkeypatch.setattr(subprocess, "call", fallback)
    with pytest.raises(StaircaseError, match="transient operating point"):
        staircase.run_once(tmp_path / "b", "t", "* head", "* body", "env.inc", (0,), staircase.EDGE)


def edge_of(deck):
    """The edge of the first b0 step in a staircase deck (b0 rises at the start of hold 1)."""
    for line in deck.splitlines():
        if line.startswith("+ 0 {0*vdd} "):
            fields = line.split()
            return float(fields[5]) - float(fields[3])
    raise AssertionError("no b0 source in the deck")


def test_run_tries_again_with_the_retry_edge_and_says_so(tmp_path, monkeypatch):
    schedule = staircase.schedule_for((0,))
    decks = []

    def first_fails(command, cwd, stdout, stderr):
        decks.append(open(command[-1]).read())
        if len(decks) == 1:
            stdout.write("doAnalyses: TRAN:  Timestep too small\n")
            return 1
        write(cwd / "staircase.txt", table(schedule))
        return 0

    monkeypatch.setattr(subprocess, "call", first_fails)
    said = []
    curves = staircase.run(tmp_path / "r", "t", "* head", "* body", "env.inc", (0,), said.append)
    assert np.allclose(curves[0], (np.arange(128) - 64) * 1e-6, rtol=1e-10, atol=0)
    assert [round(edge_of(deck) * 1e9, 6) for deck in decks] == [5.0, 2.0]
    assert len(said) == 1 and "exited 1" in said[0] and "2 ns edges" in said[0]
    assert (tmp_path / "r" / "retry" / "run.sp").is_file()


def test_run_gives_up_when_the_retry_fails_too(tmp_path, monkeypatch):
    def failing(command, cwd, stdout, stderr):
        return 1

    monkeypatch.setattr(subprocess, "call", failing)
    said = []
    with pytest.raises(StaircaseError, match="retry"):
        staircase.run(tmp_path / "f", "t", "* head", "* body", "env.inc", (0,), said.append)
    assert len(said) == 1


def test_a_run_that_works_first_time_says_nothing(tmp_path, monkeypatch):
    schedule = staircase.schedule_for((0,))

    def fine(command, cwd, stdout, stderr):
        write(cwd / "staircase.txt", table(schedule))
        return 0

    monkeypatch.setattr(subprocess, "call", fine)
    said = []
    staircase.run(tmp_path / "o", "t", "* head", "* body", "env.inc", (0,), said.append)
    assert said == [] and not (tmp_path / "o" / "retry").exists()


def test_model_bench_runs_each_range_alone_with_two_jobs(tmp_path, monkeypatch):
    from helm import model_bench
    calls = []

    def fake_run(folder, title, head, body, environment, ranges, log):
        calls.append((folder.name, ranges))
        return {level: np.full(128, (level + 1) * 1e-6) for level in ranges}

    monkeypatch.setattr(staircase, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    curves = model_bench.staircase_curves(tmp_path / "t", "t", lambda text: None, jobs=2)
    assert sorted(calls) == [("high", (1,)), ("low", (0,))]
    assert np.all(curves["low"] == 1e-6) and np.all(curves["high"] == 2e-6)
    calls.clear()
    curves = model_bench.staircase_curves(tmp_path / "t", "t", lambda text: None, jobs=1)
    assert calls == [("t", (0, 1))]
    assert np.all(curves["low"] == 1e-6) and np.all(curves["high"] == 2e-6)


def test_model_bench_sweeps_where_a_range_fails(tmp_path, monkeypatch):
    from helm import model_bench

    def fake_run(folder, title, head, body, environment, ranges, log):
        if ranges == (1,):
            raise StaircaseError("not settled at the end of 1 holds: range 1 code 3")
        return {0: np.zeros(128)}

    monkeypatch.setattr(staircase, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    said = []
    assert model_bench.staircase_curves(tmp_path / "t", "t", said.append, jobs=2) is None
    assert len(said) == 1 and "range 1 code 3" in said[0] and "swept instead" in said[0]


def test_deck_steps_the_pins_at_its_own_hold():
    schedule = staircase.schedule_for((0,))
    deck = staircase.staircase_deck("t", "* head", "* body", "env.inc", schedule, hold=2e-6, edge=1e-9)
    assert "2.000000000e-06 {0*vdd} 2.001000000e-06 {1*vdd}" in deck
    assert f"tran {2e-7:.6e} {128 * 2e-6:.9e} 0" in deck
