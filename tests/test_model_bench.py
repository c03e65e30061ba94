"""The model bench's own arithmetic: the comparison, the parameters from block results, the parsing."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helm import measure, model_bench

ROOT = Path(__file__).parents[1]


def line(lsb=1e-6, zero=0.0):
    return zero + lsb * (np.arange(128) - 64)


def test_model_error_of_a_known_bump():
    circuit = line()
    model = circuit.copy()
    model[10] += 0.25e-6
    assert measure.model_error_lsb(model, circuit, 1e-6) == pytest.approx(0.25, abs=1e-9)


def test_model_error_in_high_range_lsb():
    circuit = line(5e-6)
    model = circuit + 1.5e-6
    assert measure.model_error_lsb(model, circuit, 5e-6) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("above, below", [(0.3, 0.2), (0.2, 0.3)])
def test_model_error_takes_the_worst_sign_in_either_order(above, below):
    circuit = line()
    model = circuit.copy()
    model[5] += above * 1e-6
    model[100] -= below * 1e-6
    assert measure.model_error_lsb(model, circuit, 1e-6) == pytest.approx(max(above, below), abs=1e-9)


def test_model_error_of_a_gain_slip():
    circuit = line()
    model = 1.01 * circuit
    # 1 % of 64 LSB at code 0
    assert measure.model_error_lsb(model, circuit, 1e-6) == pytest.approx(0.64, abs=1e-9)


@pytest.mark.parametrize(
    "model, lsb, message",
    [
        (line()[:127], 1e-6, "expected 128 codes"),
        (np.where(np.arange(128) == 7, np.nan, line()), 1e-6, "not finite"),
        (line(), 0.0, "LSB must be positive"),
        (line(), -1e-6, "LSB must be positive"),
    ],
)
def test_model_error_refuses_bad_input(model, lsb, message):
    with pytest.raises(ValueError, match=message):
        measure.model_error_lsb(model, line(), lsb)


def outputs(zero, gain_pos, gain_neg, unit, g_out=0.0):
    found = {}
    for step, dv in ((0, 0.0), (1, model_bench.DV_OUT)):
        found[(0, step)] = zero + g_out * dv
        found[(1, step)] = zero + gain_pos * 63 * unit + g_out * dv
        found[(2, step)] = zero - gain_neg * 64 * unit + g_out * dv
    return found


def test_range_parameters_known():
    unit = 1.02e-6
    found = model_bench.range_parameters(unit, 64 * unit, outputs(3e-9, 1.01, 0.98, unit, g_out=2e-7))
    assert found["gain_pos"] == pytest.approx(1.01, rel=1e-9)
    assert found["gain_neg"] == pytest.approx(0.98, rel=1e-9)
    assert found["g_out"] == pytest.approx(2e-7, rel=1e-6)
    assert found["i_zero"] == pytest.approx(3e-9, abs=1e-15)


@pytest.mark.parametrize("short, gain", [(+0.1e-6, 1.01), (-0.1e-6, 0.98)])
def test_offset_takes_the_gain_of_its_half(short, gain):
    # the sink pulling less than 64 units leaves a positive excess in x, which falls in the upper half
    unit = 1e-6
    found = model_bench.range_parameters(unit, 64 * unit - short, outputs(0.0, 1.01, 0.98, unit))
    assert found["excess"] == pytest.approx(short, rel=1e-9)
    assert found["i_zero"] == pytest.approx(gain * short, rel=1e-9)


def test_reference_pin_known():
    v_iref, g_iref = model_bench.reference_pin(1.0, 1.01)
    assert g_iref == pytest.approx(1e-4, rel=1e-9)
    assert v_iref == pytest.approx(0.9, rel=1e-9)


def test_reference_pin_that_does_not_grow_fails():
    with pytest.raises(model_bench.BenchError, match="does not grow"):
        model_bench.reference_pin(1.01, 1.0)


def test_run_deck_reads_results_and_fails_on_ngspice_error(tmp_path):
    good = "* known\nv1 a 0 2.5\nr1 a 0 1k\n.control\nop\nlet result_level = v(a)\nprint result_level\nquit 0\n.endc\n.end\n"
    assert model_bench.run_deck(tmp_path, "good", good)["level"] == pytest.approx(2.5)
    bad = "* broken\nv1 a 0 2.5\nr1 a 0 1k\n.control\nop\nquit 1\n.endc\n.end\n"
    with pytest.raises(model_bench.BenchError, match="exited 1"):
        model_bench.run_deck(tmp_path, "bad", bad)


def test_need_names_the_missing_result():
    with pytest.raises(model_bench.BenchError, match="no result for sink"):
        model_bench.need({"unit": 1.0}, ["unit", "sink"], "sink")


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, "-m", "helm.model_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert "model_err_lsb" not in done.stdout


def test_point_solved_only_by_the_transient_fallback_is_refused(tmp_path):
    # a deck whose log carries ngspice's note of the transient operating point, as a fallback prints it
    deck = ("* fallback\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"Note: Transient op started\"\n"
            "let result_level = v(a)\nprint result_level\nquit 0\n.endc\n.end\n")
    with pytest.raises(model_bench.BenchError, match="transient operating point"):
        model_bench.run_deck(tmp_path, "fallback", deck)
