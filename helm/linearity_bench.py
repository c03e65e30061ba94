"""The linearity bench: the whole circuit at all 128 codes in both ranges, one mismatch sample.

A command bench (signoff runs it once a sample, with the sample's seed in $SIGNOFF_HEADER). Both
ranges come from one transient staircase (helm/staircase.py), whose settled end of each hold is
the DC solution at that code. Where the staircase fails, each range is swept with KLU as the model
bench sweeps its chunks (sweep_job in helm/model_bench.py): where KLU stops a sweep, or a point is
reached only by the transient fallback, that code alone is solved again with Sparse from a fresh
operating point, and the sweep goes on from the next code. A code that fails both ends the bench.
It prints the worst DNL, the worst endpoint INL and the zero-code output of each range.
"""

import sys
from pathlib import Path

from helm import measure
import numpy as np

from helm.model_bench import CODES, LSB, RANGES, TRANSISTORS, BenchError, env, staircase_curves, sweep_job


def figures(curves):
    found = {}
    for rng in RANGES:
        current = curves[rng]
        found[f"dnl_{rng}_lsb"] = measure.worst(measure.dnl(current))
        found[f"inl_{rng}_lsb"] = measure.worst(measure.inl(current))
        found[f"zero_{rng}_lsb"] = measure.zero_offset(current, LSB[rng])
    return found


def main():
    def log(text):
        print(f"linearity: {text}", flush=True)

    try:
        folder = Path(env("SIGNOFF_DIR"))
        curves = staircase_curves(folder / "staircase", "transistor staircase", log)
        if curves is None:
            curves = {}
            for rng in RANGES:
                curves[rng] = np.asarray(sweep_job(folder / rng, "transistor sweep", TRANSISTORS, rng,
                                                   0, CODES - 1, True, log))
        for rng in RANGES:
            with open(folder / f"linearity_{rng}.txt", "w") as out:
                out.write("code i(vmeter)\n")
                for code, value in enumerate(curves[rng]):
                    out.write(f"{code} {value:.9e}\n")
        found = figures(curves)
    except (BenchError, ValueError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
