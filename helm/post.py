"""Shared entry of the bench post scripts: figures from the run folder, printed as name = value."""

import os
import sys
from pathlib import Path

# ngspice's note when gmin and source stepping have failed and it falls back to a transient from
# zero, which can settle in a state that no DC solution holds
TRANSIENT_OP = "Transient op started"


def no_transient_op(log):
    """Fail when the ngspice log shows a point solved only by the transient operating point."""
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"{log}: no such file")
    if TRANSIENT_OP in log.read_text(errors="replace"):
        raise ValueError(f"{log}: a point was solved only by the transient operating point")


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
