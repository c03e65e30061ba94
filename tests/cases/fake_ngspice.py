"""A stand-in for ngspice in the sweep decks of helm/model_bench.py, for the tests of its retries.

Called as ngspice -b DECK in the deck's folder. It reads the codes of the deck's `dc vcode FIRST
LAST 1` and whether the deck asks for KLU, and answers from the scenario in $HELM_FAKE_SCENARIO
(JSON): "curve", the current at each code; "klu" and "sparse", each with "stop" (codes where the
sweep stops) and "transient" (codes reached only by the transient fallback); "garble", one way to
break the output; "calls", a file where each call is appended as a JSON line. Its log holds what
ngspice writes in those cases: the mark of each solved code, the notes of a fallback, the stop.
"""

import json
import os
import re
import sys
from pathlib import Path

FALLBACK = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
            "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
            "Note: Starting source stepping", "Warning: source stepping failed",
            "Note: Transient op started"]


def main():
    deck = Path(sys.argv[-1]).read_text()
    scenario = json.loads(Path(os.environ["HELM_FAKE_SCENARIO"]).read_text())
    first, last = (int(word) for word in re.search(r"^dc vcode (\d+) (\d+) 1$", deck, re.M).groups())
    klu = bool(re.search(r"^\.options klu$", deck, re.M))
    with open(scenario["calls"], "a") as calls:
        calls.write(json.dumps({"first": first, "last": last, "solver": "klu" if klu else "sparse"}) + "\n")
    cases = scenario.get("klu" if klu else "sparse", {})
    garble = scenario.get("garble")
    if garble == "exit":
        return 1
    rows = []
    print("Using KLU as Direct Linear Solver" if klu else "Using SPARSE 1.3 as Direct Linear Solver")
    for code in range(first, last + 1):
        if code in cases.get("stop", []):
            print("\n".join(FALLBACK))
            print("Error: Transient op failed, timestep too small")
            print(f'doAnalyses: DC:  Timestep too small;  vcode = {code}: trouble with node "xdut.x"')
            print("dc simulation(s) aborted")
            break
        if code in cases.get("transient", []):
            print("\n".join(FALLBACK))
            print("Note: Transient op finished successfully")
        if garble != "no_marks":
            print(f"Instance: rsweep_mark Model: sweep_mark |Vr|={code + 1:g} has exceeded Bv_max=1e-09")
        rows.append((code, scenario["curve"][code]))
    if garble == "short":
        rows = rows[:-1]
    if rows and garble != "no_file":
        lines = [" v-sweep           i(vmeter)        "]
        lines += [f" {code:.10e} {value: .10e} " for code, value in rows]
        if garble == "cut":
            lines[len(lines) // 2] = lines[len(lines) // 2].rstrip()[:-3]
        Path("sweep.txt").write_text("\n".join(lines) + "\n")
    print("ngspice-45 done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
