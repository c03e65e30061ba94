"""The 128-code sweep's retries (helm/model_bench.py, sweep_job): a failing code alone, the rest kept.

Most cases run the sweep against a stand-in for ngspice (tests/cases/fake_ngspice.py), which
answers each deck from a scenario: the codes where KLU or Sparse stop, and those that only the
transient fallback reaches. The last cases run the real ngspice on a behavioural stand-in of the
DAC, to show that the deck writes what it solved before a stop and that the log locates a
transient-fallback point to its code.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helm import measure, model_bench

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
KNOWN = measure.read_sweep(CASES / "sweep_low_known.txt")
LSB = 1e-6


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """Put the stand-in first on PATH as `ngspice`; return a function that sets its scenario."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stand_in = bin_dir / "ngspice"
    stand_in.write_text(f"#!{sys.executable}\n" + (CASES / "fake_ngspice.py").read_text())
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name.lower()}.spice"))
    calls = tmp_path / "calls.jsonl"

    def scenario(**cases):
        path = tmp_path / "scenario.json"
        path.write_text(json.dumps({"curve": list(KNOWN), "calls": str(calls), **cases}))
        monkeypatch.setenv("HELM_FAKE_SCENARIO", str(path))
        return lambda: [(c["first"], c["last"], c["solver"]) for c in map(json.loads, calls.read_text().splitlines())]

    return scenario


def sweep(folder, said=None):
    log = said.append if said is not None else (lambda text: None)
    return model_bench.sweep_job(folder, "transistor sweep", "* body", "low", 0, 127, True, log)


def test_clean_sweep_runs_once(tmp_path, fake):
    calls = fake()
    said = []
    found = sweep(tmp_path / "low", said)
    assert calls() == [(0, 127, "klu")]
    assert said == []
    assert np.max(np.abs(found - KNOWN)) / LSB < 1e-6


@pytest.mark.parametrize("kind", ["stop", "transient"])
def test_code_that_klu_fails_is_solved_alone_with_sparse_and_the_sweep_resumes(tmp_path, fake, kind):
    calls = fake(klu={kind: [45]})
    said = []
    found = sweep(tmp_path / "low", said)
    assert calls() == [(0, 127, "klu"), (45, 45, "sparse"), (46, 127, "klu")]
    assert np.max(np.abs(found - KNOWN)) / LSB < 1e-6
    assert len(said) == 2
    assert "at code 45 (45 codes kept" in said[0] and "with Sparse" in said[0]
    assert "code 45 solved with Sparse" in said[1] and "from code 46 with KLU" in said[1]
    if kind == "transient":
        assert "transient fallback" in said[0]


def test_two_failures_in_one_range_each_alone(tmp_path, fake):
    # KLU stops at 3, and in the resumed sweep only the transient fallback reaches 100
    calls = fake(klu={"stop": [3], "transient": [100]})
    found = sweep(tmp_path / "low")
    assert calls() == [(0, 127, "klu"), (3, 3, "sparse"), (4, 127, "klu"), (100, 100, "sparse"), (101, 127, "klu")]
    assert np.max(np.abs(found - KNOWN)) / LSB < 1e-6


def test_failure_at_the_first_and_at_the_last_code(tmp_path, fake):
    calls = fake(klu={"stop": [0, 127]})
    found = sweep(tmp_path / "low")
    assert calls() == [(0, 127, "klu"), (0, 0, "sparse"), (1, 127, "klu"), (127, 127, "sparse")]
    assert np.max(np.abs(found - KNOWN)) / LSB < 1e-6


def test_only_the_first_transient_point_counts_and_later_points_are_swept_again(tmp_path, fake):
    calls = fake(klu={"transient": [20, 60]})
    sweep(tmp_path / "low")
    # the KLU sweep from 21 no longer meets 20, but meets 60 again
    assert calls() == [(0, 127, "klu"), (20, 20, "sparse"), (21, 127, "klu"), (60, 60, "sparse"), (61, 127, "klu")]


@pytest.mark.parametrize("sparse", [{"stop": [45]}, {"transient": [45]}])
def test_code_that_fails_both_solvers_ends_the_bench(tmp_path, fake, sparse):
    calls = fake(klu={"stop": [45]}, sparse=sparse)
    with pytest.raises(model_bench.BenchError, match="code 45: KLU: the sweep stopped; Sparse"):
        sweep(tmp_path / "low")
    assert calls() == [(0, 127, "klu"), (45, 45, "sparse")]


def test_linearity_bench_ends_non_zero_when_a_code_fails_both(tmp_path, fake):
    fake(klu={"stop": [45]}, sparse={"stop": [45]})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "helm.linearity_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "code 45" in done.stderr
    assert "dnl_low_lsb" not in done.stdout


@pytest.mark.parametrize("garble, message", [
    ("no_file", "no such file, and run.log shows no stop"),
    ("short", "127 of 128 codes"),
    ("cut", "not numbers"),
    ("no_marks", "marks of the solved codes"),
    ("exit", "ngspice exited 1"),
])
def test_garbled_or_missing_output_fails(tmp_path, fake, garble, message):
    fake(garble=garble)
    with pytest.raises(model_bench.BenchError, match=message):
        sweep(tmp_path / "low")


def write(folder, log, rows):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(log) + "\n")
    if rows is not None:
        lines = [" v-sweep           i(vmeter)        "] + [f" {code:.10e} {1e-6 * code: .10e} " for code in rows]
        (folder / "sweep.txt").write_text("\n".join(lines) + "\n")


def mark(code):
    return f"Instance: rsweep_mark Model: sweep_mark |Vr|={code + 1:g} has exceeded Bv_max=1e-09"


@pytest.mark.parametrize("log, rows, message", [
    # a stop whose note names another code than the file's end
    ([mark(10), mark(11), 'doAnalyses: DC:  Timestep too small;  vcode = 13: trouble with node "x"',
      "dc simulation(s) aborted"], [10, 11], "stopped at vcode = 13"),
    # a stop, yet every code written
    ([mark(10), mark(11), mark(12), "dc simulation(s) aborted"], [10, 11, 12], "holds every code"),
    # codes out of order
    ([mark(10), mark(11), mark(12)], [10, 12, 11], "in order"),
    # a mark missing
    ([mark(10), mark(12)], [10, 11, 12], "marks of the solved codes"),
    # no log at all
    (None, [10, 11, 12], "run.log: no such file"),
])
def test_inconsistent_run_is_refused(tmp_path, log, rows, message):
    folder = tmp_path / "run"
    if log is None:
        folder.mkdir()
        lines = [" v-sweep           i(vmeter)        "] + [f" {c:.10e} {1e-6 * c: .10e} " for c in rows]
        (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
    else:
        write(folder, log, rows)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_sweep_run(folder, 10, 12)


def test_stop_at_the_first_code_leaves_no_file_and_is_located(tmp_path):
    write(tmp_path, ['doAnalyses: DC:  Timestep too small;  vcode = 10: trouble with node "x"',
                     "dc simulation(s) aborted"], None)
    values, failed, why = model_bench.read_sweep_run(tmp_path, 10, 12)
    assert len(values) == 0 and failed == 10 and why == "the sweep stopped"


# ---- the real ngspice, on a behavioural stand-in of the DAC ----

def stand_in(trouble):
    """helm_current as a behavioural block: (code - 64) uA into iout, and trouble at code 5."""
    code = " + ".join(f"{2 ** bit} * (v(b{bit}) > 1.5)" for bit in range(7))
    at_five = "(abs(v(c) - 5) < 0.5)"
    lines = [".subckt helm_current vdd vss iref b6 b5 b4 b3 b2 b1 b0 rng iout",
             f"bcode c vss v = {code}",
             "bout iout vss i = 1e-6 * (v(c) - 64)",
             "rref iref vss 1meg"]
    if trouble == "stop":
        # no DC solution at code 5 (r n = -1 - n^2 has no real root), and no transient one
        lines += ["rstop n vss 1", f"bstop n vss i = {at_five} * (1 + v(n) * v(n))"]
    else:
        # at code 5 node n has no DC path, so only the transient fallback gives it a value
        lines += ["bhold n vss i = 1e-3 * v(n) * (1 - " + at_five + ")", "ihold vss n 1u", "chold n vss 1n"]
    return "\n".join(lines + [".ends helm_current"])


@pytest.fixture
def real(tmp_path, monkeypatch):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the bench environment needs the kit's resistor and capacitor"
    models = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi {models / 'osdi/r3_cmc.osdi'}\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models / 'models/cornerRES.lib'} res_typ\n.lib {models / 'models/cornerCAP.lib'} cap_typ\n"
                      ".param vdd=3.3\n.param vmid=1.65\n")
    (tmp_path / "cells.spice").write_text("* no cells: the stand-in is behavioural\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


@pytest.mark.parametrize("trouble, why", [("stop", "the sweep stopped"),
                                          ("transient", "reached only by the transient fallback")])
def test_real_ngspice_locates_the_failing_code(tmp_path, real, trouble, why):
    # Sparse for the transient case: KLU passes over the stand-in's singular node (gmin stepping
    # "completes" there), so only Sparse gives that code to the transient fallback
    values, failed, said = model_bench.sweep_part(tmp_path / trouble, "transistor sweep", stand_in(trouble),
                                                  "low", 0, 9, trouble == "stop")
    assert failed == 5
    assert why in said
    assert np.allclose(values, 1e-6 * (np.arange(5) - 64), rtol=0, atol=1e-12)


def test_real_ngspice_clean_sweep_is_whole(tmp_path, real):
    body = stand_in("transient").replace("(abs(v(c) - 5) < 0.5)", "0")
    values, failed, _ = model_bench.sweep_part(tmp_path / "clean", "transistor sweep", body, "high", 60, 69, True)
    assert failed is None
    assert np.allclose(values, 1e-6 * (np.arange(60, 70) - 64), rtol=0, atol=1e-12)


def test_real_ngspice_code_that_fails_both_solvers_ends_the_bench(tmp_path, real):
    said = []
    with pytest.raises(model_bench.BenchError, match="code 5: KLU: the sweep stopped; Sparse: the sweep stopped"):
        model_bench.sweep_job(tmp_path / "both", "transistor sweep", stand_in("stop"), "low", 0, 9, True, said.append)
    assert len(said) == 1 and "at code 5" in said[0]
