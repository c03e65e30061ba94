"""Kicks, code current, bit-line crossings and make before break of the array coupling bench, from
the waveform, the DC final values and the switch's conduction level that its deck wrote, for the
0 -> 127 step (up) and the 127 -> 0 step (down)."""

import sys
from pathlib import Path

from helm import measure, post

BITS = 7
LSB = 1e-6
# the code current is read this long after each step, the settle rows' time
SETTLE = 500e-9
NETS = ("vbp", "vbpc", "rep")
DIRECTIONS = ("up", "down")
LINES = tuple(f"v(xarray.b{bit}_{line})" for bit in range(BITS) for line in ("on", "off"))
WAVE = ("time",) + tuple(f"v({net})" for net in NETS) + ("i(vxmeter)",) + LINES


def read_wave(path):
    """The waveform as a table, with its columns checked by name: a probe that did not reach its net
    leaves its column out."""
    path = Path(path)
    if path.is_file():
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
        if lines and tuple(lines[0].split()) != WAVE:
            raise ValueError(f"{path}: the columns are {' '.join(lines[0].split())}, expected {' '.join(WAVE)}")
    table = measure.read_table(path, len(WAVE))
    return {name: table[:, column] for column, name in enumerate(WAVE)}


def read_steps(path):
    """Edge, DC final current and window end of the up step and then the down step."""
    steps = measure.read_table(path, 3)
    if len(steps) != len(DIRECTIONS):
        raise ValueError(f"{path}: {len(steps)} steps, expected {len(DIRECTIONS)} (up, then down)")
    (up_edge, _, up_end), (down_edge, _, down_end) = steps
    if not up_edge < up_end <= down_edge < down_end:
        raise ValueError(f"{path}: the windows {up_edge:g} to {up_end:g} s and {down_edge:g} to {down_end:g} s "
                         "are not in order, one after the other")
    return dict(zip(DIRECTIONS, steps))


def read_level(path):
    """The gate level at which one steering switch carries the unit current (V), one value."""
    rows = measure.read_table(path, 1)
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} levels, expected 1")
    level = float(rows[0, 0])
    if not 0 < level < 3.6:
        raise ValueError(f"{path}: a conduction level of {level:g} V lies outside the rails")
    return level


def make_before_break(time, wave, steps, level):
    """For each bit and step, the time from the make to the break, positive when the make comes first.

    On the up step the on line falls and the x switch makes when it passes level for the last time
    (a line that its rising partner pulls back above the level has not made yet); the off line
    rises and the dump switch breaks when it first passes level. On the down step the lines swap
    roles.
    """
    found = {}
    for direction, (edge, _, end) in steps.items():
        for bit in range(BITS):
            on, off = wave[f"v(xarray.b{bit}_on)"], wave[f"v(xarray.b{bit}_off)"]
            falling, rising = (("on", on), ("off", off)) if direction == "up" else (("off", off), ("on", on))
            try:
                make = measure.passing_time(time, falling[1], level, edge, end, falling=True, last=True)
            except ValueError as error:
                raise ValueError(f"b{bit}_{falling[0]}, {direction}: {error}") from None
            try:
                brk = measure.passing_time(time, rising[1], level, edge, end, falling=False)
            except ValueError as error:
                raise ValueError(f"b{bit}_{rising[0]}, {direction}: {error}") from None
            found[f"mbb_b{bit}_{direction}_ns"] = 1e9 * (brk - make)
    # the row reads the worst bit of the worse step
    found["array_mbb_ns"] = min(found.values())
    return found


def figures(folder):
    folder = Path(folder)
    post.no_transient_op(folder / "run.log")
    wave = read_wave(folder / "coupling_wave.txt")
    steps = read_steps(folder / "coupling_steps.txt")
    time = wave["time"]
    found = {}
    for direction, (edge, final, end) in steps.items():
        for net in NETS:
            found[f"{net}_kick_{direction}_mv"] = 1e3 * measure.kick(time, wave[f"v({net})"], edge, end)
        if edge + SETTLE > end * (1 + 1e-9):
            raise ValueError(f"{direction}: the window ends at {end:g} s, before {SETTLE:g} s after the step")
        current = measure.value_at(time, wave["i(vxmeter)"], edge + SETTLE)
        found[f"code_current_err_{direction}_lsb"] = abs(current - final) / LSB
        for bit in range(BITS):
            on, off = wave[f"v(xarray.b{bit}_on)"], wave[f"v(xarray.b{bit}_off)"]
            # the line that leaves the top comes down to the one that leaves the bottom
            upper, lower = (on, off) if direction == "up" else (off, on)
            try:
                level = measure.crossing_level(time, upper, lower, edge, end)
            except ValueError as error:
                raise ValueError(f"b{bit}_on and b{bit}_off, {direction}: {error}") from None
            found[f"cross_b{bit}_{direction}_v"] = level
    found.update(make_before_break(time, wave, steps, read_level(folder / "coupling_level.txt")))
    # the rows read the worse direction
    for net in NETS:
        found[f"{net}_kick_mv"] = max(found[f"{net}_kick_{direction}_mv"] for direction in DIRECTIONS)
    found["code_current_err_lsb"] = max(found[f"code_current_err_{direction}_lsb"] for direction in DIRECTIONS)
    return found


if __name__ == "__main__":
    sys.exit(post.run("post_coupling", figures))
