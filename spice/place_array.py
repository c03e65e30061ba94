#!/usr/bin/env python3
"""Types out spice/hc_array_placement.txt, the array's placement table."""

import math

ROWS = 13
COLUMNS = 15
GROUP_SIZES = {"b6": 64, "rep": 64, "b5": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2}


def main():
    centre_row, centre_column = ROWS // 2, COLUMNS // 2
    grid = [[None] * COLUMNS for _ in range(ROWS)]

    # b0 at the centre; dummies at the four inner corners
    grid[centre_row][centre_column] = "b0"
    for row, column in ((0, 0), (0, COLUMNS - 1)):
        grid[row][column] = "dum"
        grid[ROWS - 1 - row][COLUMNS - 1 - column] = "dum"

    # The other positions are taken in point-symmetric pairs, so that every group's centroid is
    # the centre. The first half is filled nearest the centre first, and each position goes to the
    # group that is furthest behind its share, so that every group spreads over every radius.
    half = [(row, column) for row in range(ROWS) for column in range(COLUMNS)
            if (row, column) < (centre_row, centre_column) and grid[row][column] is None]
    half.sort(key=lambda p: (round(math.hypot(p[0] - centre_row, p[1] - centre_column), 6),
                             math.atan2(p[0] - centre_row, p[1] - centre_column)))
    pairs = {group: size // 2 for group, size in GROUP_SIZES.items()}
    taken = dict.fromkeys(pairs, 0)
    for index, (row, column) in enumerate(half):
        group = max(pairs, key=lambda g: (pairs[g] - taken[g]) / pairs[g])
        taken[group] += 1
        grid[row][column] = group
        grid[ROWS - 1 - row][COLUMNS - 1 - column] = group
    assert taken == pairs, taken

    # ring of dummy units
    width = COLUMNS + 2
    lines = ["# hc_array placement: written by spice/place_array.py; read by spice/gen_array.py,",
             "# layout/hc_array.tcl and helm/placement.py. Row 0 is the top row, farthest from the",
             "# bit drivers; b0..b6 are the code groups, rep the replica, dum a dummy unit.",
             "# A steer line names the gates of a code group's switch to x and switch to dump.",
             *(f"steer b{bit} b{bit}_on b{bit}_off" for bit in reversed(range(7))),
             " ".join(["dum"] * width)]
    for row in grid:
        lines.append(" ".join(["dum"] + row + ["dum"]))
    lines.append(" ".join(["dum"] * width))
    for line in lines:
        print(line if line.startswith(("#", "steer")) else " ".join(f"{token:<3}" for token in line.split()).rstrip())


if __name__ == "__main__":
    main()
