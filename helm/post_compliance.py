"""Output and supply coefficients and the output compliance range of the compliance bench.

The deck writes, for each range and code, the output current against the output voltage v(iout)
(compliance_out_RANGE_cCODE.txt: mid level, v(iout), current into iout) and against the supply
(compliance_supply_RANGE_cCODE.txt: supply, v(mid), current), and the corner's levels
(compliance_levels.txt: vdd and vmid).
"""

import sys
from pathlib import Path

from helm import measure, post

RANGES = (("low", 1e-6), ("high", 5e-6))
CODES = (0, 64, 127)
# the output coefficient is a central difference over vmid +- 0.1 V
HALF_WIDTH = 0.1
# the supply coefficient is taken between the ends of the specification's supply range
SUPPLY_FROM, SUPPLY_TO = 3.0, 3.6
# the compliance range: every code within half an LSB of its value at vmid
BAND_LSB = 0.5


def output_level(folder):
    """The corner's vmid, from the levels that the deck wrote (vdd and vmid)."""
    table = measure.read_table(Path(folder) / "compliance_levels.txt", 2)
    if len(table) != 1:
        raise ValueError(f"compliance_levels.txt: {len(table)} rows, expected 1")
    return float(table[0, 1])


def sweep(path, column):
    """One sweep file's column `column` against its current (the third column)."""
    table = measure.read_table(path, 3)
    return table[:, column], table[:, 2]


def figures(folder):
    folder = Path(folder)
    vmid = output_level(folder)
    found = {}
    for name, lsb in RANGES:
        span = (measure.CODES - 1) * lsb
        output, supply, lows, highs = {}, {}, {}, {}
        for code in CODES:
            path = folder / f"compliance_out_{name}_c{code}.txt"
            vout, current = sweep(path, 1)
            try:
                output[code] = 100 * measure.slope(vout, current, vmid, HALF_WIDTH) / span
                lows[code], highs[code] = measure.band_edges(vout, current, vmid, BAND_LSB * lsb)
            except ValueError as error:
                raise ValueError(f"{path.name}: {error}") from None
            path = folder / f"compliance_supply_{name}_c{code}.txt"
            level, current = sweep(path, 0)
            try:
                rise = measure.value_at(level, current, SUPPLY_TO) - measure.value_at(level, current, SUPPLY_FROM)
            except ValueError as error:
                raise ValueError(f"{path.name}: {error}") from None
            supply[code] = 100 * rise / (SUPPLY_TO - SUPPLY_FROM) / span
        for code in CODES:
            found[f"outcoef_{name}_c{code}_pct_v"] = output[code]
        for code in CODES:
            found[f"supcoef_{name}_c{code}_pct_v"] = supply[code]
        # the worst code sets each end; a code that stays inside to the sweep's end bounds nothing
        for figure, edges, pick, side in ((f"vout_min_{name}_v", lows, max, "down to the start"),
                                          (f"vout_max_{name}_v", highs, min, "up to the end")):
            bounded = [edge for edge in edges.values() if edge is not None]
            if not bounded:
                raise ValueError(f"{figure}: every code stays within {BAND_LSB} LSB {side} of the output sweep,"
                                 " so the sweep does not show the edge")
            found[figure] = pick(bounded)
    return found


if __name__ == "__main__":
    sys.exit(post.run("post_compliance", figures))
