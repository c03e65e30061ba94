"""Figures of the linearity bench from the two sweeps that its deck wrote.

A sweep with a point that only the transient operating point solved gives no figures.
"""

import sys
from pathlib import Path

from helm import measure, post

RANGES = (("low", 1e-6), ("high", 5e-6))


def figures(folder):
    post.no_transient_op(Path(folder) / "run.log")
    found = {}
    for name, lsb in RANGES:
        current = measure.read_sweep(Path(folder) / f"linearity_{name}.txt")
        found[f"dnl_{name}_lsb"] = measure.worst(measure.dnl(current))
        found[f"inl_{name}_lsb"] = measure.worst(measure.inl(current))
        found[f"zero_{name}_lsb"] = measure.zero_offset(current, lsb)
    return found


if __name__ == "__main__":
    sys.exit(post.run("post_linearity", figures))
