"""Figures of the linearity bench from the two sweeps that its deck wrote."""

import os
import sys
from pathlib import Path

from helm import measure

RANGES = (("low", 1e-6), ("high", 5e-6))


def figures(folder):
    found = {}
    for name, lsb in RANGES:
        current = measure.read_sweep(Path(folder) / f"linearity_{name}.txt")
        found[f"dnl_{name}_lsb"] = measure.worst(measure.dnl(current))
        found[f"inl_{name}_lsb"] = measure.worst(measure.inl(current))
        found[f"zero_{name}_lsb"] = measure.zero_offset(current, lsb)
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        found = figures(folder)
    except ValueError as error:
        print(f"post_linearity: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
