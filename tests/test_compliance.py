import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helm import measure

CASES = Path(__file__).parent / "cases" / "compliance"
ROOT = Path(__file__).parents[1]


def run_post(folder):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "helm.post_compliance"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def known_run(folder):
    """A run folder with the known-answer files of every range and code."""
    for path in CASES.glob("compliance_*.txt"):
        shutil.copy(path, folder / path.name)
    return folder


# interpolation and slope

def test_value_between_samples():
    x = np.array([0.0, 1.0, 2.0])
    assert measure.value_at(x, np.array([0.0, 4.0, 6.0]), 0.25) == pytest.approx(1.0, abs=1e-12)
    assert measure.value_at(x, np.array([0.0, 4.0, 6.0]), 2.0) == pytest.approx(6.0, abs=1e-12)


@pytest.mark.parametrize("gradient", [2.5e-6, -2.5e-6, 1.27e-8])
def test_slope_of_a_straight_line(gradient):
    x = np.linspace(0.5, 2.8, 231)
    y = 3e-5 + gradient * (x - 1.65)
    assert measure.slope(x, y, 1.65, 0.1) == pytest.approx(gradient, rel=1e-9)


def test_slope_is_the_central_difference():
    # a parabola's central difference is its tangent at the centre, whatever the width
    x = np.linspace(0.0, 3.0, 301)
    y = 2.0 * (x - 1.0) ** 2 + 0.5 * x
    assert measure.slope(x, y, 1.6, 0.1) == pytest.approx(4.0 * 0.6 + 0.5, abs=1e-9)


def test_slope_needs_both_ends_inside_the_curve():
    x = np.linspace(0.5, 1.7, 121)
    with pytest.raises(ValueError, match="outside the curve"):
        measure.slope(x, x, 1.65, 0.1)


@pytest.mark.parametrize("change, message", [
    (lambda x, y: (x[::-1], y), "does not increase"),
    (lambda x, y: (x, y[:-1]), "shape"),
    (lambda x, y: (x, np.where(x > 2, np.nan, y)), "not finite"),
    (lambda x, y: (x[:1], y[:1]), "two points"),
])
def test_garbled_curves_raise(change, message):
    x, y = change(np.linspace(0.5, 2.8, 24), np.linspace(0, 1, 24))
    with pytest.raises(ValueError, match=message):
        measure.slope(x, y, 1.65, 0.1)
    with pytest.raises(ValueError, match=message):
        measure.band_edges(x, y, 1.65, 0.5)


# band edges

def test_band_edges_of_a_straight_line():
    # 2 units a volt leave a band of 0.5 at 0.25 V either side
    x = np.linspace(0.0, 3.0, 31)
    low, high = measure.band_edges(x, 1.0 + 2.0 * x, 1.43, 0.5)
    assert low == pytest.approx(1.18, abs=1e-9)
    assert high == pytest.approx(1.68, abs=1e-9)


@pytest.mark.parametrize("left, right", [(1, -1), (-1, 1), (1, 1), (-1, -1)])
def test_band_edges_on_either_side_in_either_order(left, right):
    # flat in the middle; below 1 V the curve moves by `left` 4 units a volt, above 2 V by `right`
    # 2 units a volt, so it leaves a band of 1 at 0.75 V and 2.5 V, by either bound
    x = np.linspace(0.0, 3.0, 61)
    y = 5.0 + left * 4.0 * np.maximum(0, 1.0 - x) + right * 2.0 * np.maximum(0, x - 2.0)
    low, high = measure.band_edges(x, y, 1.5, 1.0)
    assert low == pytest.approx(0.75, abs=1e-9)
    assert high == pytest.approx(2.5, abs=1e-9)


def test_band_edge_is_the_first_exit_from_the_centre():
    # out and back in on the way: the stretch around the centre ends at the first exit
    x = np.linspace(0.0, 3.0, 301)
    y = np.where((x > 2.0) & (x < 2.2), 3.0, 0.0) + np.where(x < 0.3, -3.0, 0.0)
    low, high = measure.band_edges(x, y, 1.0, 1.0)
    assert high == pytest.approx(2.0 + 0.01 / 3, abs=1e-9)
    assert low == pytest.approx(0.3 - 0.01 / 3, abs=1e-9)


def test_band_edge_is_none_where_the_curve_stays_inside():
    x = np.linspace(0.0, 3.0, 31)
    y = np.where(x > 2.0, 10.0 * (x - 2.0), 0.0)
    low, high = measure.band_edges(x, y, 1.5, 1.0)
    assert low is None
    assert high == pytest.approx(2.1, abs=1e-9)


def test_band_edges_centre_between_samples():
    # the reference level is interpolated at the centre, not taken from the nearest sample
    x = np.linspace(0.0, 3.0, 4)
    low, high = measure.band_edges(x, 10.0 * x, 1.5, 2.0)
    assert (low, high) == (pytest.approx(1.3, abs=1e-9), pytest.approx(1.7, abs=1e-9))


def test_band_must_be_positive():
    x = np.linspace(0.0, 3.0, 31)
    with pytest.raises(ValueError, match="positive"):
        measure.band_edges(x, x, 1.5, 0.0)


# the post script on files in the deck's format (tests/cases/make_compliance_cases.py)

EXPECTED = {
    "outcoef_low_c0_pct_v": 0.5, "outcoef_low_c64_pct_v": 0.1, "outcoef_low_c127_pct_v": -0.3,
    "supcoef_low_c0_pct_v": 0.2, "supcoef_low_c64_pct_v": -0.05, "supcoef_low_c127_pct_v": 0.4,
    # code 64 leaves below by its knee at 1.0 V, code 127 above by its knee at 2.3 V, after a dip
    "vout_min_low_v": 19.70955 / 20.127, "vout_max_low_v": 68.87135 / 29.619,
    "outcoef_high_c0_pct_v": 0.5, "outcoef_high_c64_pct_v": -0.05, "outcoef_high_c127_pct_v": 0.2,
    "supcoef_high_c0_pct_v": -0.1, "supcoef_high_c64_pct_v": 0.03, "supcoef_high_c127_pct_v": 0.25,
    # code 127 leaves below by its knee at 1.2 V, code 0 above by its knee at 2.0 V
    "vout_min_high_v": 115.4045 / 98.73, "vout_max_high_v": 397.26125 / 196.825,
}


def test_post_compliance_known(tmp_path):
    done, figures = run_post(known_run(tmp_path))
    assert done.returncode == 0, done.stderr
    assert list(figures) == list(EXPECTED)
    assert figures == pytest.approx(EXPECTED, abs=1e-5)


@pytest.mark.parametrize("target, case, message", [
    ("compliance_out_high_c127.txt", None, "compliance_out_high_c127.txt: no such file"),
    ("compliance_levels.txt", None, "compliance_levels.txt: no such file"),
    ("compliance_out_low_c0.txt", "bad_out_short.txt", "compliance_out_low_c0.txt: 1.75 is outside the curve"),
    ("compliance_supply_low_c0.txt", "bad_supply_short.txt", "compliance_supply_low_c0.txt: 3.6 is outside"),
    ("compliance_out_low_c0.txt", "bad_out_garbled.txt", "compliance_out_low_c0.txt: row 7 has 2 values"),
    ("compliance_out_low_c0.txt", "bad_out_backwards.txt", "compliance_out_low_c0.txt: x does not increase"),
    ("compliance_supply_high_c64.txt", "../sweep_empty.txt", "compliance_supply_high_c64.txt: the file is empty"),
    ("compliance_out_high_c64.txt", "../sweep_low_known.txt", "the header has 2 names, expected 3"),
])
def test_post_compliance_fails_on_bad_input(tmp_path, target, case, message):
    known_run(tmp_path)
    (tmp_path / target).unlink()
    if case is not None:
        shutil.copy(CASES / case, tmp_path / target)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert figures == {}


def test_post_compliance_fails_without_an_edge(tmp_path):
    # every code of the high range flat: the sweep shows no edge on either side
    known_run(tmp_path)
    for code in (0, 127):
        shutil.copy(CASES / "compliance_out_high_c64.txt", tmp_path / f"compliance_out_high_c{code}.txt")
    done, figures = run_post(tmp_path)
    assert done.returncode != 0
    assert "vout_min_high_v: every code stays within 0.5 LSB" in done.stderr
    assert figures == {}


def test_post_compliance_needs_its_folder():
    done, figures = run_post(None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert figures == {}
