"""Shared entry of the bench post scripts: figures from the run folder, printed as name = value."""

import os
import sys


def run(name, figures):
    """Print figures(folder) for the folder that signoff names, or fail with the reason."""
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        found = figures(folder)
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0
