#!/usr/bin/env python3
"""Writes the small placement tables of tests/test_placement.py into this folder."""

from pathlib import Path

HERE = Path(__file__).parent
HEADER = "# written by tests/cases/placement/make_tables.py\n"
STEER = "\n".join(f"steer b{bit} b{bit}_on b{bit}_off" for bit in reversed(range(7))) + "\n"


def table(rows):
    return "\n".join(" ".join(f"{word:<3}" for word in row).rstrip() for row in rows) + "\n"


def main():
    # replica in the left 8 columns, b6 in the right 8 (9 pitches apart over 16), the rest below
    rows = [["rep"] * 8 + ["dum"] + ["b6"] * 8 for _ in range(8)]
    rest = ["b5"] * 32 + ["b4"] * 16 + ["b3"] * 8 + ["b2"] * 4 + ["b1"] * 2 + ["b0"] + ["dum"] * 5
    rows += [rest[start:start + 17] for start in range(0, 68, 17)]
    (HERE / "split_halves.txt").write_text(
        HEADER + "# replica left, b6 right, 9 pitches apart over 16: 0.36 LSB at a 1 % gradient\n"
        + STEER + table(rows))
    (HERE / "no_steer.txt").write_text(HEADER + table(rows))
    short_b6 = [row[:] for row in rows]
    short_b6[0][9] = "dum"
    (HERE / "split_halves_short_b6.txt").write_text(HEADER + "# one b6 unit made a dummy: 63 units\n"
                                                    + STEER + table(short_b6))
    unknown = [row[:] for row in rows]
    unknown[3][4] = "b7"
    (HERE / "unknown_group.txt").write_text(HEADER + STEER + table(unknown))
    short = [row[:] for row in rows]
    short[5] = short[5][:-1]
    (HERE / "short_row.txt").write_text(HEADER + STEER + table(short))
    (HERE / "empty.txt").write_text(HEADER + STEER)


if __name__ == "__main__":
    main()
