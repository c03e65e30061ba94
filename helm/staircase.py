"""The whole circuit's static output at every code, from one transient staircase.

The pins step from code to code with EDGE-long ramps and each code is held for HOLD. With
the truncation-error limit out of the way (trtol), the time step doubles after each edge up to
TMAX, so the last points of a hold are implicit steps far longer than any time constant of the
circuit, and the value at its end is the DC solution (within 2.1e-5 LSB of the DC sweep, measured in
doc/design-notes.md, "A staircase in place of the DC sweep"). A DC sweep gets there from the last
code by Newton steps that the kit's PSP103 does not limit, and falls back to gmin stepping from
zero at a fifth of the codes at tt and at every code at ss_cold; the transient's short steps at
each edge follow the bit's switching instead.

Each hold is judged settled before its end value is kept: the end must agree with the point one
long step earlier within SETTLED_LSB. A hold that is not, a missing or garbled table, or a
transient that ngspice ended early raise StaircaseError. run() then runs the staircase once more
with RETRY_EDGE and says so in its log; where that fails too, the bench sweeps instead.

The edge sets the cost. After each edge ngspice starts again from a tenth of the edge's last step
and doubles it up to TMAX, so a longer ramp leaves fewer steps to double. With the drawn hc_driver
(16/12 um line inverters) 5 ns ramps take a sixth fewer Newton iterations than 2 ns ones, while
10 ns ramps stopped on "timestep too small" inside an edge at tt and ss_cold, where a longer step
across a bit flip takes Newton too far (doc/design-notes.md, "A 5 ns edge for the staircase"). So
the edge is 5 ns, and 2 ns, the edge of the other benches, is the retry.
"""

import subprocess
from pathlib import Path

import numpy as np

from helm import measure, post

HOLD = 10e-6
EDGE = 5e-9
RETRY_EDGE = 2e-9
TMAX = 4e-6
# the end of a hold against its last point at least SETTLE_GAP earlier
SETTLE_GAP = 1e-6
SETTLED_LSB = 1e-3
LSB = {0: 1e-6, 1: 5e-6}
BITS = 7
# a PWL list on continuation lines of about this many characters
LINE = 96


class StaircaseError(RuntimeError):
    pass


def schedule_for(ranges):
    """(range level, code, kept) of each hold: codes 0 to 127 in each range given (0 low, 1 high).

    A change of range swings the output across both mirrors and settles more slowly than a code
    step (2e-3 LSB of movement left at the end of a hold), so code 0 of each later range is held
    twice and only the second hold is kept.
    """
    holds = []
    for index, level in enumerate(ranges):
        if index > 0:
            holds.append((level, 0, False))
        holds += [(level, code, True) for code in range(measure.CODES)]
    return holds


def pin_levels(schedule):
    """Each pin's level (0 or 1) at every hold: b0 to b6, then rng."""
    levels = {f"b{bit}": [(code >> bit) & 1 for _, code, _ in schedule] for bit in range(BITS)}
    levels["rng"] = [level for level, _, _ in schedule]
    return levels


def pwl_source(pin, levels, hold=HOLD, edge=EDGE):
    """A PWL source on drive_PIN: the first level from 0, each change an edge at its hold's start."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for step in range(1, len(levels)):
        if levels[step] != levels[step - 1]:
            start = step * hold
            points.append(f"{start:.9e} {{{levels[step - 1]}*vdd}} {start + edge:.9e} {{{levels[step]}*vdd}}")
    lines, current = [f"vdrive_{pin} drive_{pin} 0 pwl("], ""
    for point in points:
        if len(current) + len(point) > LINE:
            lines.append(f"+ {current}")
            current = ""
        current += ("" if not current else " ") + point
    lines.append(f"+ {current})")
    return "\n".join(lines)


def staircase_deck(title, head, body, environment, schedule, hold=HOLD, edge=EDGE, tmax=TMAX):
    levels = pin_levels(schedule)
    stop = len(schedule) * hold
    return "\n".join([
        f"* {title}: a transient staircase of {len(schedule)} holds of {hold * 1e6:g} us",
        head,
        body,
        f".include {environment}",
        f"* code and range pins: each change a {edge * 1e9:g} ns edge at the start of its hold",
        *[pwl_source(pin, pin_levels_of, hold, edge) for pin, pin_levels_of in levels.items()],
        "* the truncation error no longer limits the step, so it doubles after each edge up to tmax",
        ".options trtol=1e4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vmeter#branch",
        f"tran {hold / 10:.6e} {stop:.9e} 0 {tmax:.6e}",
        "wrdata staircase.txt i(vmeter)",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])


def read_staircase(path, schedule, hold=HOLD, edge=EDGE):
    """The output current at the end of every kept hold, each judged settled (see the module's text)."""
    path = Path(path)
    if not path.is_file():
        raise StaircaseError(f"{path}: no such file")
    try:
        table = measure.read_table(path, 2)
    except ValueError as error:
        raise StaircaseError(str(error)) from None
    time, current = table[:, 0], table[:, 1]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise StaircaseError(f"{path}: time does not rise from point to point")
    stop = len(schedule) * hold
    if abs(time[-1] - stop) > 1e-6 * hold:
        raise StaircaseError(f"{path}: the transient ends at {time[-1]:.6e} s, not at {stop:.6e} s")

    values, unsettled = [], []
    for step, (level, code, kept) in enumerate(schedule):
        if not kept:
            continue
        end = (step + 1) * hold
        last = np.searchsorted(time, end + 1e-6 * hold, side="right") - 1
        if abs(time[last] - end) > 1e-6 * hold:
            raise StaircaseError(f"{path}: no point at the end of hold {step} ({end:.6e} s)")
        before = np.searchsorted(time, end - SETTLE_GAP, side="right") - 1
        if time[before] <= end - hold + edge:
            raise StaircaseError(f"{path}: hold {step} has no point {SETTLE_GAP:.0e} s before its end")
        move = abs(current[last] - current[before]) / LSB[level]
        if move > SETTLED_LSB:
            unsettled.append(f"range {level} code {code} ({move:.2e} LSB)")
        values.append(current[last])
    if unsettled:
        raise StaircaseError(f"{path}: not settled at the end of {len(unsettled)} holds: "
                             + ", ".join(unsettled[:5]) + (" ..." if len(unsettled) > 5 else ""))
    return np.array(values)


def run_once(folder, title, head, body, environment, ranges, edge):
    """One staircase of the ranges given, with edges of edge seconds; range level to 128 currents."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    schedule = schedule_for(ranges)
    deck = folder / "run.sp"
    deck.write_text(staircase_deck(title, head, body, environment, schedule, edge=edge))
    table = folder / "staircase.txt"
    table.unlink(missing_ok=True)
    with open(folder / "run.log", "w") as out:
        code = subprocess.call(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if code != 0:
        raise StaircaseError(f"{deck}: ngspice exited {code}; see {folder / 'run.log'}")
    try:
        post.no_transient_op(folder / "run.log")
    except ValueError as error:
        raise StaircaseError(str(error)) from None
    values = read_staircase(table, schedule, edge=edge)
    return {level: values[index * measure.CODES:(index + 1) * measure.CODES] for index, level in enumerate(ranges)}


def run(folder, title, head, body, environment, ranges, log):
    """The staircase of the ranges given in folder with EDGE; where it fails, once more in
    folder/retry with RETRY_EDGE, the first failure logged. Range level to 128 currents."""
    folder = Path(folder)
    try:
        return run_once(folder, title, head, body, environment, ranges, EDGE)
    except StaircaseError as error:
        log(f"{title}: {error}; run again with {RETRY_EDGE * 1e9:g} ns edges")
    return run_once(folder / "retry", title, head, body, environment, ranges, RETRY_EDGE)
