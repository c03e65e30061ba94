import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helm import placement

CASES = Path(__file__).parent / "cases" / "placement"
ROOT = Path(__file__).parent.parent


def places_with_b6_at(x_offset):
    """Every group centred but b6, whose 64 units sit x_offset pitches right of the centre."""
    places = {}
    for bit in range(7):
        count = 2 ** bit
        if bit == 6:
            places["b6"] = np.column_stack([np.full(count, x_offset), np.linspace(-3, 3, count)])
        else:
            places[f"b{bit}"] = np.zeros((count, 2))
    places["rep"] = np.column_stack([np.linspace(-8, 8, 64), np.zeros(64)])
    places["dum"] = np.array([[-8.0, -4.0], [8.0, 4.0]])
    return places


def test_product_table_is_centred():
    found = placement.figures()
    assert found["centroid_worst_pitch"] < 1e-9
    assert found["replica_units"] == 64
    assert found["gradient_zero_lsb"] < 1e-9
    assert found["gradient_inl_lsb"] < 1e-9


def test_split_halves_known_zero_code():
    # b6 and the replica 9 pitches apart across 16 pitches: 64 x 1 % x 9 / 16
    grid, _ = placement.read_placement(CASES / "split_halves.txt")
    places = placement.positions(grid)
    offsets = placement.centroid_offsets(places)
    assert offsets["b6"][0] - offsets["rep"][0] == pytest.approx(9.0)
    zero, _ = placement.gradient_figures(places)
    assert zero == pytest.approx(0.36, rel=1e-6)
    # twice the gradient, twice the offset
    zero_double, _ = placement.gradient_figures(places, gradient=0.02)
    assert zero_double == pytest.approx(0.72, rel=1e-6)


def test_sign_follows_the_side_of_b6():
    right = placement.transfer(places_with_b6_at(4.0), 0)
    left = placement.transfer(places_with_b6_at(-4.0), 0)
    # extent 16 pitches along x: b6 gains 64 x 1 % x 4 / 16 = 0.16 units at code 64
    assert right[64] == pytest.approx(0.16, rel=1e-6)
    assert left[64] == pytest.approx(-0.16, rel=1e-6)


def test_known_inl_of_an_offset_msb():
    # the b6 group alone off centre: w6 = 64 (1 + e); the worst endpoint INL is at code 63
    error = 0.01 * 4.0 / 16
    lsb = (127 + 64 * error) / 127
    expected = 63 * 64 * error / 127 / lsb
    _, inl = placement.gradient_figures(places_with_b6_at(4.0), directions=[0])
    assert inl == pytest.approx(expected, rel=1e-6)


def test_worst_is_taken_in_both_orders():
    # the larger offset must win whichever direction comes first
    places = places_with_b6_at(4.0)
    forward, _ = placement.gradient_figures(places, directions=[0, 90])
    backward, _ = placement.gradient_figures(places, directions=[90, 0])
    assert forward == backward == pytest.approx(0.16, rel=1e-6)
    assert placement.gradient_figures(places, directions=[90])[0] < 1e-12


@pytest.mark.parametrize("name, message", [
    ("no_steer.txt", "no steer line"),
    ("unknown_group.txt", "unknown group"),
    ("short_row.txt", "positions"),
    ("empty.txt", "no placement rows"),
    ("missing.txt", "no such file"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(ValueError, match=message):
        placement.read_placement(CASES / name)


def test_command_fails_on_a_bad_table():
    result = subprocess.run([sys.executable, "-m", "helm.placement"], cwd=ROOT, capture_output=True,
                            text=True, env={"HC_ARRAY_PLACEMENT": str(CASES / "short_row.txt"),
                                            "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "positions" in result.stderr


def test_group_of_wrong_size_fails():
    with pytest.raises(ValueError, match="group b6 has"):
        placement.figures(CASES / "split_halves_short_b6.txt")


def test_netlist_that_matches_the_table_passes():
    units = placement.check_netlist(CASES / "small_crossed_b0.txt", CASES.parent / "array_ir_small.spice")
    assert units == 3


def test_netlist_steered_otherwise_than_the_table_fails(tmp_path):
    table = tmp_path / "straight.txt"
    table.write_text((CASES / "small_crossed_b0.txt").read_text().replace("steer b0 b0_off b0_on", "steer b0 b0_on b0_off"))
    with pytest.raises(ValueError, match="switches to x of b0"):
        placement.check_netlist(table, CASES.parent / "array_ir_small.spice")


def test_netlist_with_another_unit_count_fails(tmp_path):
    table = tmp_path / "two_replica.txt"
    table.write_text((CASES / "small_crossed_b0.txt").read_text().replace("dum b6  rep b0  dum", "rep b6  rep b0  dum"))
    with pytest.raises(ValueError, match="units of rep"):
        placement.check_netlist(table, CASES.parent / "array_ir_small.spice")


def test_command_needs_the_netlist():
    result = subprocess.run([sys.executable, "-m", "helm.placement"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
