"""The array's placement table and what a linear gradient across the array does to the code current.

Run as a command bench, it reads spice/hc_array_placement.txt (or the path in HC_ARRAY_PLACEMENT)
and prints each group's centroid offset in pitches, then the zero-code output and the worst endpoint
INL that a 1 % linear gradient gives, worst over directions every 5 degrees. It first checks that
the array in $SIGNOFF_NETLIST (the extraction, where the array is drawn) holds the table's units:
as many in each group, each code group's switches to x on the line that its steer entry names.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from helm import measure

BITS = 7
CODE_GROUPS = [f"b{bit}" for bit in range(BITS)]
GROUPS = CODE_GROUPS + ["rep", "dum"]
REPLICA_UNITS = 64
TABLE = Path(__file__).resolve().parent.parent / "spice" / "hc_array_placement.txt"
GRADIENT = 0.01
DIRECTIONS_DEG = range(0, 360, 5)


def read_placement(path=TABLE):
    """The grid of group names, row 0 at the top, and each code group's two steering gates."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    grid, steer = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "steer":
            if len(words) != 4 or words[1] not in CODE_GROUPS or words[1] in steer:
                raise ValueError(f"{path}:{number}: bad steer line: {line.strip()!r}")
            steer[words[1]] = (words[2], words[3])
            continue
        unknown = [word for word in words if word not in GROUPS]
        if unknown:
            raise ValueError(f"{path}:{number}: unknown group {unknown[0]!r}")
        if grid and len(words) != len(grid[0]):
            raise ValueError(f"{path}:{number}: {len(words)} positions, the first row has {len(grid[0])}")
        grid.append(words)
    if not grid:
        raise ValueError(f"{path}: no placement rows")
    missing = [group for group in CODE_GROUPS if group not in steer]
    if missing:
        raise ValueError(f"{path}: no steer line for {missing[0]}")
    return grid, steer


def positions(grid):
    """Each group's unit positions in pitches from the array's centre, x to the right, y up."""
    rows, columns = len(grid), len(grid[0])
    found = {group: [] for group in GROUPS}
    for row, words in enumerate(grid):
        for column, group in enumerate(words):
            found[group].append((column - (columns - 1) / 2, (rows - 1) / 2 - row))
    return {group: np.array(points, dtype=float).reshape(-1, 2) for group, points in found.items()}


def centroid_offsets(places):
    """Each code group's and the replica's centroid, in pitches from the centre."""
    offsets = {}
    for group in CODE_GROUPS + ["rep"]:
        if len(places[group]) == 0:
            raise ValueError(f"group {group} has no unit")
        offsets[group] = places[group].mean(axis=0)
    return offsets


def transfer(places, direction_deg, gradient=GRADIENT):
    """Output current at codes 0..127 in units, with the unit current rising by gradient across
    the array along direction_deg (the replica's sum taken away, as the sink does)."""
    every = np.vstack([points for points in places.values() if len(points)])
    unit_vector = np.array([math.cos(math.radians(direction_deg)), math.sin(math.radians(direction_deg))])
    projection = every @ unit_vector
    extent = projection.max() - projection.min()
    slope = gradient / extent if extent > 0 else 0.0

    def group_sum(group):
        return float(np.sum(1 + slope * (places[group] @ unit_vector)))

    weights = [group_sum(group) for group in CODE_GROUPS]
    replica = group_sum("rep")
    codes = np.arange(measure.CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return bits @ np.array(weights) - replica


def gradient_figures(places, gradient=GRADIENT, directions=DIRECTIONS_DEG):
    """Worst zero-code output (nominal LSB) and worst endpoint INL over the directions."""
    zero, inl = 0.0, 0.0
    for direction in directions:
        current = transfer(places, direction, gradient)
        zero = max(zero, abs(measure.zero_offset(current, 1.0)))
        inl = max(inl, measure.worst(measure.inl(current)))
    return zero, inl


def figures(path=TABLE):
    grid, _ = read_placement(path)
    places = positions(grid)
    for bit in range(BITS):
        if len(places[f"b{bit}"]) != 2 ** bit:
            raise ValueError(f"group b{bit} has {len(places[f'b{bit}'])} units, not {2 ** bit}")
    offsets = centroid_offsets(places)
    found = {}
    for group, (x, y) in offsets.items():
        found[f"centroid_{group}_x_pitch"] = x
        found[f"centroid_{group}_y_pitch"] = y
    found["centroid_worst_pitch"] = max(math.hypot(x, y) for x, y in offsets.values())
    found["replica_units"] = len(places["rep"])
    found["gradient_zero_lsb"], found["gradient_inl_lsb"] = gradient_figures(places)
    return found


def check_netlist(path, netlist):
    """Fail unless the netlist's array holds the table's units, grouped and steered as it says."""
    from helm import array_ir

    grid, steer = read_placement(path)
    places = positions(grid)
    gates = {}
    try:
        groups = array_ir.unit_sources(array_ir.read_devices(netlist), gates)
    except array_ir.BenchError as error:
        raise ValueError(str(error)) from None
    for group in CODE_GROUPS + ["rep"]:
        if len(groups.get(group, [])) != len(places[group]):
            raise ValueError(f"{netlist}: {len(groups.get(group, []))} units of {group}, "
                             f"the table has {len(places[group])}")
    for group in CODE_GROUPS:
        if len(places[group]) and gates.get(group) != {steer[group][0]}:
            raise ValueError(f"{netlist}: the switches to x of {group} take {sorted(gates.get(group, []))}, "
                             f"the table names {steer[group][0]}")
    return sum(len(units) for units in groups.values())


def main():
    path = os.environ.get("HC_ARRAY_PLACEMENT", str(TABLE))
    try:
        found = figures(path)
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise ValueError("SIGNOFF_NETLIST is not set: the bench runs under signoff")
        found["netlist_units"] = check_netlist(path, netlist)
    except (ValueError, OSError) as error:
        print(f"placement: {error}", file=sys.stderr)
        return 1
    print(f"placement of {path}")
    # rounded to 1e-9 so that a sum that cancels prints as 0, not as rounding noise
    for name, value in found.items():
        print(f"{name} = {round(value, 9):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
