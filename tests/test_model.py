"""Operating points of the Verilog-A model of helm_current, compiled by OpenVAF and run in ngspice."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "helm_current.va"
BENCH = (Path(__file__).parent / "cases" / "model_bench.cir").read_text()

VDD = 3.3
LSB = 1e-6
# unequal gains for every half and range, so a swapped half or range moves the answer
GAINS = dict(gain_low_pos=1.1, gain_low_neg=0.9, gain_high_pos=5.5, gain_high_neg=4.5)
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH")
    return found


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "helm_current.osdi"
    done = subprocess.run([tool("openvaf"), str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    assert done.returncode == 0 and target.exists(), done.stdout + done.stderr
    return target


def simulate(osdi, folder, code, high=False, iref=10e-6, vout=1.65, pins=None, **params):
    """Runs the bench; returns the ngspice run and its output text."""
    levels = {f"b{bit}": VDD * (code >> bit & 1) for bit in range(7)}
    levels.update(pins or {})
    deck = BENCH.format(osdi=osdi, params=" ".join(f"{k}={v!r}" for k, v in params.items()),
                        vdd=VDD, iref=iref, rng=VDD if high else 0.0, vout=vout, **levels)
    (folder / "bench.cir").write_text(deck)
    done = subprocess.run([tool("ngspice"), "-b", "bench.cir"], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    return done, done.stdout + done.stderr


def output(osdi, folder, code, **kwargs):
    """The current into iout (A) and the voltage of iref (V) at one operating point."""
    done, text = simulate(osdi, folder, code, **kwargs)
    current = re.search(r"^i\(vout\) = " + NUMBER + r"\s*$", text, re.M)
    iref = re.search(r"^v\(iref\) = " + NUMBER + r"\s*$", text, re.M)
    assert done.returncode == 0 and current and iref, f"no operating point:\n{text}"
    return -float(current.group(1)), float(iref.group(1))


def close(value):
    return pytest.approx(value, rel=1e-6, abs=1e-12)


@pytest.mark.parametrize("code, high, expected", [
    (0, False, -64 * 0.9 * LSB),
    (64, False, 0.0),
    (127, False, 63 * 1.1 * LSB),
    (0, True, -64 * 4.5 * LSB),
    (64, True, 0.0),
    (127, True, 63 * 5.5 * LSB),
])
def test_transfer_ends_and_zero(osdi, tmp_path, code, high, expected):
    # positive current into iout above code 64: the IP sinks from the summing node
    current, _ = output(osdi, tmp_path, code, high=high, i_unit=LSB, **GAINS)
    assert current == close(expected)


@pytest.mark.parametrize("high, expected", [(False, 2e-6), (True, -3e-6)])
def test_zero_current_per_range(osdi, tmp_path, high, expected):
    current, _ = output(osdi, tmp_path, 64, high=high, i_zero_low=2e-6, i_zero_high=-3e-6, **GAINS)
    assert current == close(expected)


@pytest.mark.parametrize("high, expected", [(False, 0.1 * 1e-6), (True, 0.1 * 4e-6)])
def test_output_conductance_per_range(osdi, tmp_path, high, expected):
    # iout 0.1 V above v_out_ref, which is moved off its default to show that it is used
    current, _ = output(osdi, tmp_path, 64, high=high, vout=1.6, v_out_ref=1.5, g_out_low=1e-6, g_out_high=4e-6,
                        **GAINS)
    assert current == close(expected)


def test_reference_scales_code_term(osdi, tmp_path):
    nominal, v_nominal = output(osdi, tmp_path, 127, iref=10e-6, **GAINS)
    doubled, v_doubled = output(osdi, tmp_path, 127, iref=20e-6, i_zero_low=1e-6, **GAINS)
    assert nominal == close(63 * 1.1 * LSB)
    assert doubled == close(2 * 63 * 1.1 * LSB + 1e-6)
    # the iref pin is a linearised diode to vdd: 0.9 V plus the current over 1e-4 S
    assert v_nominal == close(VDD - 0.9 - 10e-6 / 1e-4)
    assert v_doubled == close(VDD - 0.9 - 20e-6 / 1e-4)


def ideal(code):
    return (code - 64) * (1.1 if code > 64 else 0.9) * LSB


@pytest.mark.parametrize("bit", range(7))
def test_bit_pin_has_its_weight(osdi, tmp_path, bit):
    base = 0b1100101
    flipped = base ^ 1 << bit
    pin = {f"b{bit}": VDD * (flipped >> bit & 1)}
    assert output(osdi, tmp_path, base, **GAINS)[0] == close(ideal(base))
    assert output(osdi, tmp_path, base, pins=pin, **GAINS)[0] == close(ideal(flipped))


def test_decode_threshold_is_half_supply(osdi, tmp_path):
    # b0 at vdd/2 reads as half a bit
    current, _ = output(osdi, tmp_path, 100, pins={"b0": VDD / 2}, **GAINS)
    assert current == close(36.5 * 1.1 * LSB)


@pytest.mark.parametrize("name, value", [
    ("i_unit", -1e-6), ("gain_low_pos", 0.0), ("gain_high_neg", -5.0), ("g_out_high", -1e-6), ("v_smooth", 0.0),
])
def test_nonsense_parameter_is_refused(osdi, tmp_path, name, value):
    done, text = simulate(osdi, tmp_path, 127, **{name: value})
    assert f"Parameter {name} is out of bounds" in text, text
    assert not re.search(r"^i\(vout\) = ", text, re.M), text
