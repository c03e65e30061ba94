"""The model bench: the Verilog-A model's parameters from block runs, then model against transistors.

signoff runs this command once for each corner, in the project's root, with the corner's header
($SIGNOFF_HEADER: models, options, temperature, vdd, vmid) and the cells ($SIGNOFF_NETLIST: the
leaf blocks, the drawn core extracted). At the corner it

1. runs three block benches, none of which holds the generated array or its replica:
   - amp:  hc_bias, hc_amp, hc_omirror_p, hc_omirror_n and the range inverter, a bench current
           into x and the output held by a source; gives the level of x, the gain of each half in
           each range, the output current at zero input and the output conductance;
   - unit: hc_bias and one hc_cell steered to a source at the level of x; gives the unit current,
           and the reference pin's voltage at 10 and 11 uA;
   - sink: hc_bias and hc_sink, fed 64 unit currents by a bench source, its output at the level of
           x; gives the current that the sink pulls out of x;
2. writes the model's parameters (params.txt), naming the block run behind each one;
3. runs the model over the 128 codes in both ranges (a DC sweep) and the whole transistor circuit
   (a transient staircase, helm/staircase.py, or the DC sweeps where the staircase fails), in the
   environment of the other benches (benches/environment.inc), and
4. prints model_err_lsb, the worst |model - transistors| in LSB of its range.

The model's curve is (code - 64) x unit x gain(range, half) + offset: at code 64 the net current
into x is 64 units less the sink's current, so the offset is the amplifier's output at zero input
plus that difference times the gain of the half it falls in. The transistor curve is used for the
comparison alone. Any simulation that fails, or data that can't be read, ends the bench non-zero.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from helm import measure, post, staircase

ROOT = Path.cwd()
CODES = measure.CODES
ZERO = measure.ZERO_CODE
LSB = {"low": 1e-6, "high": 5e-6}
RANGES = ("low", "high")
# the sweeps (the model's, and the transistors' where the staircase fails) in chunks, each from a
# fresh operating point, run side by side
CHUNK = 32
# no more chunks at once than the cores this process may use (signoff runs corners side by side)
JOBS = int(os.environ.get("HELM_MODEL_JOBS", str(min(4, len(os.sched_getaffinity(0))))))
# output step for the output conductance
DV_OUT = 0.1

# results are printed by ngspice's print with the .spiceinit's ten digits
RESULT = re.compile(r"^result_(\w+) = (\S+)\s*$")


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: the model bench runs under signoff")
    return value


def header(klu=False):
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    if klu:
        # Sparse 1.3 reorders after a failed Newton step and then factors a dense matrix at
        # 0.26 s an iteration at ss_cold; KLU keeps its ordering (doc/design-notes.md)
        lines.append(".options klu")
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    """Run one ngspice deck in folder; return its 'result_NAME = VALUE' lines as a dict."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    results = {}
    for line in log.read_text(errors="replace").splitlines():
        match = RESULT.match(line.strip())
        if match:
            try:
                results[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{log}: unreadable result line {line.strip()!r}") from None
    if code != 0:
        raise BenchError(f"{deck.name}: ngspice exited {code}; see {log}")
    try:
        post.no_transient_op(log)
    except ValueError as error:
        raise BenchError(f"{deck.name}: {error}") from None
    return results


def need(results, names, run):
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"run {run}: no result for {', '.join(missing)}")
    return [results[name] for name in names]


# ---- block benches ----

BIAS = """
* supply and reference; the reference is the pin current itself, without the source impedance
* of benches/environment.inc, whose 50 Mohm adds V(iref) / 50 Mohm (0.5 %) there, to the
* transistors and to the model alike
vsupply vdd 0 {vdd}
vss vss 0 0
ireference iref 0 10u
xbias vdd vss iref vbp vbpc ibn iba hc_bias
"""


def amp_deck(unit, with_inputs):
    """hc_amp and both output mirrors, fed by hc_bias; input current into x, output held."""
    inputs = [0.0] + ([63 * unit, -64 * unit] if with_inputs else [])
    lines = [
        "* model bench, block run amp: hc_bias, hc_amp, hc_omirror_p, hc_omirror_n",
        header(),
        BIAS,
        "* the sink's bias copy goes to a source at mid-supply; it feeds nothing here",
        "vibn ibn 0 {vmid}",
        "xamp vdd vss x iba dp dn hc_amp",
        "xrng vdd vss rng rngb hc_inv",
        "xmirp vdd vss dp iout rng rngb hc_omirror_p",
        "xmirn vdd vss dn iout rng rngb hc_omirror_n",
        "* input current into x, as the array gives it",
        "iin 0 x dc 0",
        "vrng rng 0 dc 0",
        "* output held at the summing node's level; i(vout) is the current into iout",
        "vout vout_node 0 {vmid}",
        "vmeter vout_node iout 0",
        ".csparam supply={vdd}",
        ".csparam mid={vmid}",
        ".control",
        "set num_threads=1",
    ]
    point = 0
    for rng in (0, 1):
        lines.append(f"let level = {rng} * supply")
        lines.append("alter vrng dc = $&level")
        for i, current in enumerate(inputs):
            for j, dv in enumerate((0.0, DV_OUT) if with_inputs else (0.0,)):
                lines.append(f"alter iin dc = {current:.9e}")
                lines.append(f"let level = mid + {dv}")
                lines.append("alter vout dc = $&level")
                lines.append("op")
                lines.append("if length(v(x)) = 0")
                lines.append(f'  echo "amp: no operating point at range {rng} input {current:.4e} A"')
                lines.append("  quit 1")
                lines.append("end")
                tag = f"r{rng}_i{i}_v{j}"
                lines.append(f"let result_iout_{tag} = i(vmeter)")
                lines.append(f"let result_x_{tag} = v(x)")
                lines.append(f"print result_iout_{tag} result_x_{tag}")
                point += 1
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def unit_deck(x_level):
    """hc_bias and one unit cell steered to x; the reference pin at 10 and 11 uA."""
    return "\n".join([
        "* model bench, block run unit: hc_bias and one hc_cell",
        header(),
        BIAS,
        "* the other bias copies go to a source at mid-supply; they feed nothing here",
        "vibn ibn 0 {vmid}",
        "viba iba 0 {vmid}",
        "* one unit, on (its on line low), its current into a source at the level of x",
        "xunit vdd vbp vbpc vss vdd x vss hc_cell",
        f"vx x 0 {x_level:.9e}",
        ".control",
        "set num_threads=1",
        "foreach reference 10u 11u",
        "  alter ireference dc = $reference",
        "  op",
        "  if length(v(x)) = 0",
        '    echo "unit: no operating point at iref = $reference"',
        "    quit 1",
        "  end",
        "  let result_unit_$reference = i(vx)",
        "  let result_pin_$reference = v(vdd) - v(iref)",
        "  print result_unit_$reference result_pin_$reference",
        "end",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])


def sink_deck(unit, x_level):
    """hc_bias and hc_sink, fed 64 unit currents by a bench source; output at the level of x."""
    return "\n".join([
        "* model bench, block run sink: hc_bias and hc_sink",
        header(),
        BIAS,
        "viba iba 0 {vmid}",
        "xsink vdd vss rep x ibn hc_sink",
        f"irep 0 rep {64 * unit:.9e}",
        f"vx x 0 {x_level:.9e}",
        ".control",
        "set num_threads=1",
        "op",
        "if length(v(x)) = 0",
        '  echo "sink: no operating point"',
        "  quit 1",
        "end",
        "let result_sink = -i(vx)",
        "print result_sink",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])


# ---- whole-circuit and model sweeps ----

# the code decoder of the linearity bench, and the range driver
DRIVERS = f".include {ROOT / 'benches/code_drivers.inc'}\nvdrive_rng drive_rng 0 dc {{%s}}"


# A resistor across the code source whose safe-operating-area limit every point exceeds: with
# '.options warn=1' ngspice checks it after each point it has solved and writes its voltage, the code
# plus 1 V, into the log. The notes of a fallback therefore stand in the log before the mark of
# their own code, which locates a point held by the transient fallback.
MARK_OFFSET = 1.0
MARK = re.compile(r"^Instance: rsweep_mark Model: sweep_mark \|Vr\|=(\S+) has exceeded")
# ngspice's words when an analysis gives up, and its note of the code where it did
STOPPED = re.compile(r"\bdc simulation\(s\) aborted")
STOP_CODE = re.compile(r"\bvcode = (\S+?):")


def solver(klu):
    return "KLU" if klu else "Sparse"


def sweep_deck(title, body, rng, first, last, klu):
    """One DC sweep from code first to last; it writes the points it solved, all or the first few."""
    level = "supply_level" if rng == "high" else "0"
    return "\n".join([
        f"* model bench, {title}: range {rng}, codes {first} to {last}",
        header(klu),
        body,
        f".include {ROOT / 'benches/environment.inc'}",
        DRIVERS % level,
        "* the mark of each solved point in the log (|Vr| = code + 1 V); it draws no current from the DUT",
        f"vsweep_mark sweep_mark_ref 0 dc {-MARK_OFFSET:g}",
        "rsweep_mark code sweep_mark_ref sweep_mark r=1e6",
        ".model sweep_mark r bv_max=1e-9",
        f".options warn=1 maxwarns={last - first + 2}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vmeter#branch",
        f"dc vcode {first} {last} 1",
        "* what the sweep solved, before a stop or without one; the bench judges it against the log",
        "wrdata sweep.txt i(vmeter)",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])


# the array is a listed cell, so $SIGNOFF_NETLIST already holds it (extracted where it is drawn)
TRANSISTORS = f".include {ROOT / 'spice/helm_current.spice'}"


def model_body(params):
    card = " ".join(f"{name}={value:.9e}" for name, value in params.items())
    return "\n".join([
        "* the Verilog-A model in place of the transistor top level",
        ".subckt helm_current vdd vss iref b6 b5 b4 b3 b2 b1 b0 rng iout",
        "nmodel vdd vss iref b6 b5 b4 b3 b2 b1 b0 rng iout helm_model",
        ".ends helm_current",
        f".model helm_model helm_current {card}",
    ])


def read_sweep_run(folder, first, last):
    """What one sweep deck solved: (currents from code first on, first code not solved, why).

    The code not solved is None when every code from first to last is a DC point. Otherwise it is
    the code where ngspice stopped (the sweep file then holds the codes before it) or, if earlier,
    the first code that only the transient fallback reached (its notes stand in the log before the
    mark of that code); the currents end before it. A log or sweep file that disagrees with itself
    or with the codes asked for raises BenchError.
    """
    log_path, table_path = folder / "run.log", folder / "sweep.txt"
    if not log_path.is_file():
        raise BenchError(f"{log_path}: no such file")
    lines = log_path.read_text(errors="replace").replace("\r", "\n").splitlines()
    stopped = any(STOPPED.search(line) for line in lines)

    if table_path.is_file():
        try:
            table = measure.read_table(table_path, 2)
        except ValueError as error:
            raise BenchError(str(error)) from None
    elif stopped:
        table = np.zeros((0, 2))
    else:
        raise BenchError(f"{table_path}: no such file, and {log_path.name} shows no stop")
    solved = len(table)
    expected = last - first + 1
    if solved > expected or not np.allclose(table[:, 0], np.arange(first, first + solved), rtol=0, atol=1e-6):
        raise BenchError(f"{table_path}: codes {first} to {last} expected in order")
    if stopped and solved == expected:
        raise BenchError(f"{log_path}: the sweep stopped, yet {table_path.name} holds every code")
    if not stopped and solved != expected:
        raise BenchError(f"{table_path}: {solved} of {expected} codes, and {log_path.name} shows no stop")

    # the marks in order, and how many came before the first transient fallback
    marks, fallback_at = [], None
    for line in lines:
        match = MARK.match(line.strip())
        if match:
            try:
                marks.append(float(match.group(1)) - MARK_OFFSET)
            except ValueError:
                raise BenchError(f"{log_path}: unreadable mark {line.strip()!r}") from None
        elif post.TRANSIENT_OP in line and fallback_at is None:
            fallback_at = len(marks)
    if len(marks) != solved or not np.allclose(marks, np.arange(first, first + solved), rtol=0, atol=1e-6):
        raise BenchError(f"{log_path}: the marks of the solved codes do not match {table_path.name} "
                         f"({len(marks)} marks, {solved} codes)")

    failed, why = None, ""
    if stopped:
        failed, why = first + solved, "the sweep stopped"
        for line in lines:
            match = STOP_CODE.search(line)
            if match and not np.isclose(float(match.group(1)), failed, rtol=0, atol=1e-6):
                raise BenchError(f"{log_path}: ngspice stopped at vcode = {match.group(1)}, "
                                 f"but {table_path.name} ends before code {failed}")
    if fallback_at is not None and fallback_at < solved:
        failed, why = first + fallback_at, "the point was reached only by the transient fallback"
    values = table[: solved if failed is None else failed - first, 1]
    return values, failed, why


def sweep_part(folder, title, body, rng, first, last, klu):
    """Run one sweep deck in folder and read what it solved (read_sweep_run)."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(sweep_deck(title, body, rng, first, last, klu))
    (folder / "sweep.txt").unlink(missing_ok=True)
    with open(folder / "run.log", "w") as out:
        # stdout line-buffered, so that the marks (stdout) and the notes (stderr) keep their order
        code = subprocess.call(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder,
                               stdout=out, stderr=subprocess.STDOUT)
    if code != 0:
        raise BenchError(f"{deck}: ngspice exited {code}; see {folder / 'run.log'}")
    return read_sweep_run(folder, first, last)


def sweep_job(folder, title, body, rng, first, last, klu, log):
    """Output current at codes first to last: one sweep, and each failing code alone.

    KLU can stop a sweep where a fallback meets a singular matrix, and a point can be reached
    only by ngspice's last fallback, a transient from zero, which need not end at a DC solution
    (doc/design-notes.md). Either is located to its code. The points before it are kept, that
    code alone is solved again from a fresh operating point with the other solver, and the sweep
    goes on from the next code with the first. Every retry is logged; a code that fails both
    solvers ends the bench. Each pass adds at least one code, so there are at most
    last - first + 1 of them.
    """
    found = {}
    start = first
    while start <= last:
        part = folder if start == first else folder / f"from_{start:03d}"
        values, failed, why = sweep_part(part, title, body, rng, start, last, klu)
        found.update(zip(range(start, start + len(values)), values))
        if failed is None:
            break
        log(f"{title}, range {rng}, codes {start} to {last} with {solver(klu)}: {why} at code {failed} "
            f"({len(values)} codes kept, {part / 'run.log'}); code {failed} again alone from a fresh "
            f"operating point with {solver(not klu)}")
        alone = folder / f"code_{failed:03d}_{solver(not klu).lower()}"
        value, again, why_again = sweep_part(alone, title, body, rng, failed, failed, not klu)
        if again is not None:
            raise BenchError(f"{title}, range {rng}, code {failed}: {solver(klu)}: {why}; "
                             f"{solver(not klu)}: {why_again} ({alone / 'run.log'})")
        found[failed] = value[0]
        log(f"{title}, range {rng}, code {failed} solved with {solver(not klu)} ({alone / 'run.log'})"
            + (f"; the sweep goes on from code {failed + 1} with {solver(klu)}" if failed < last else ""))
        start = failed + 1
    return np.array([found[code] for code in range(first, last + 1)])


def staircase_curves(folder, title, log, jobs=1):
    """Both ranges of the whole transistor circuit from transient staircases (helm/staircase.py).

    With one job, one staircase holds both ranges; with more, each range has its own, side by side
    (one more operating point, and the wall time of one range). None where a staircase failed or
    a hold did not settle with both edges (staircase.run), with the reasons logged; the bench then
    sweeps.
    """
    environment = ROOT / "benches/environment.inc"
    try:
        if jobs < 2:
            found = staircase.run(folder, title, header(klu=True), TRANSISTORS, environment, (0, 1), log)
        else:
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                tasks = [pool.submit(staircase.run, folder / name, f"{title}, {name} range", header(klu=True),
                                     TRANSISTORS, environment, (level,), log)
                         for level, name in enumerate(RANGES)]
                found = {}
                for task in tasks:
                    found.update(task.result())
    except staircase.StaircaseError as error:
        log(f"{title}: {error}; both ranges are swept instead")
        return None
    return {"low": found[0], "high": found[1]}


def sweeps(folder, title, body, klu, jobs, log):
    """Output current at the 128 codes of both ranges, the chunks run side by side."""
    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for rng in RANGES:
            for first in range(0, CODES, CHUNK):
                last = min(first + CHUNK, CODES) - 1
                sub = folder / f"{rng}_{first:03d}"
                tasks[(rng, first)] = pool.submit(sweep_job, sub, title, body, rng, first, last, klu, log)
        curves = {}
        for rng in RANGES:
            parts = [tasks[(rng, first)].result() for first in range(0, CODES, CHUNK)]
            curves[rng] = np.concatenate(parts)
    return curves


# ---- parameters ----

def reference_pin(pin10, pin11):
    """The iref pin as a linearised diode to vdd: its drop at no current and its conductance."""
    if not pin11 > pin10:
        raise BenchError(f"the reference pin drop does not grow with current: {pin10} V, then {pin11} V")
    g_iref = 1e-6 / (pin11 - pin10)
    return pin10 - 10e-6 / g_iref, g_iref


def range_parameters(unit, sink, outputs):
    """Gains of the two halves, offset at code 64 and output conductance of one range.

    outputs[(input, step)] is the output current of the amplifier and mirrors with input 0
    (input 0), +63 units (1) or -64 units (2) into x, and the output held at v_out_ref (step 0)
    or DV_OUT above it (step 1).
    """
    zero, plus, minus = outputs[(0, 0)], outputs[(1, 0)], outputs[(2, 0)]
    gain_pos = (plus - zero) / (63 * unit)
    gain_neg = (zero - minus) / (64 * unit)
    g_out = ((outputs[(1, 1)] - plus) + (outputs[(2, 1)] - minus)) / (2 * DV_OUT)
    # net current into x at code 64: 64 units in, the sink's current out; it falls in one half
    excess = 64 * unit - sink
    i_zero = zero + excess * (gain_pos if excess > 0 else gain_neg)
    return {"gain_pos": gain_pos, "gain_neg": gain_neg, "i_zero": i_zero, "g_out": g_out, "excess": excess}


def parameters(folder, log):
    vmid = float(env("SIGNOFF_VMID"))

    amp0 = run_deck(folder, "amp_level", amp_deck(1e-6, with_inputs=False))
    x_level, = need(amp0, ["x_r0_i0_v0"], "amp_level")
    log(f"level of x at zero input {x_level:.6f} V, from block run amp_level (amp_level.log)")

    unit_run = run_deck(folder, "unit", unit_deck(x_level))
    unit, pin10, pin11 = need(unit_run, ["unit_10u", "pin_10u", "pin_11u"], "unit")
    if not unit > 0:
        raise BenchError(f"run unit: the unit current is {unit} A")
    v_iref, g_iref = reference_pin(pin10, pin11)
    log(f"unit current {unit:.6e} A at 10 uA reference, from block run unit (unit.log)")
    log(f"reference pin {pin10:.6f} V below vdd at 10 uA, {pin11:.6f} V at 11 uA, from block run unit")

    sink_run = run_deck(folder, "sink", sink_deck(unit, x_level))
    sink, = need(sink_run, ["sink"], "sink")
    log(f"sink pulls {sink:.6e} A out of x for 64 units, from block run sink (sink.log)")

    amp = run_deck(folder, "amp", amp_deck(unit, with_inputs=True))
    params = {"i_unit": unit, "i_ref_nom": 10e-6, "v_iref": v_iref, "g_iref": g_iref, "v_out_ref": vmid}
    for rng, name in enumerate(RANGES):
        keys = [(i, j) for i in range(3) for j in range(2)]
        values = need(amp, [f"iout_r{rng}_i{i}_v{j}" for i, j in keys], "amp")
        found = range_parameters(unit, sink, dict(zip(keys, values)))
        params[f"gain_{name}_pos"] = found["gain_pos"]
        params[f"gain_{name}_neg"] = found["gain_neg"]
        params[f"i_zero_{name}"] = found["i_zero"]
        params[f"g_out_{name}"] = max(found["g_out"], 0.0)
        log(f"{name} range: gain {found['gain_pos']:.6f} above code 64 and {found['gain_neg']:.6f} below, "
            f"output {values[0]:.6e} A at zero input, from block run amp (amp.log)")
        log(f"{name} range: output conductance {found['g_out']:.6e} S at the two end inputs, from block run amp")
        if found["g_out"] < 0:
            log(f"{name} range: the measured output conductance is negative; the model takes zero")
        log(f"{name} range: offset at code 64 {found['i_zero']:.6e} A = amp output at zero input + "
            f"({found['excess']:.6e} A of 64 units less the sink) x the gain of its half, "
            "from block runs amp, unit and sink")
    return params


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    def log(text):
        print(f"model bench, {corner}: {text}", flush=True)

    try:
        folder = Path(env("SIGNOFF_DIR"))
        params = parameters(folder, log)
        with open(folder / "params.txt", "w") as out:
            out.write(f"* model parameters at corner {corner}, from the block runs named in the bench's log\n")
            for name, value in params.items():
                out.write(f"{name} {value:.9e}\n")
        log(f"parameters written to {folder / 'params.txt'}")
        model = sweeps(folder / "model", "model sweep", model_body(params), klu=False, jobs=1, log=log)
        log("model swept over 128 codes in both ranges (model/*/run.log)")
        circuit = staircase_curves(folder / "transistors", "transistor staircase", log, jobs=JOBS)
        if circuit is None:
            circuit = sweeps(folder / "transistor_sweeps", "transistor sweep", TRANSISTORS, klu=True, jobs=JOBS, log=log)
            log("whole transistor circuit swept over 128 codes in both ranges (transistor_sweeps/*/run.log)")
        else:
            log("whole transistor circuit at 128 codes in both ranges from the staircase (transistors/)")
        worst = {}
        with open(folder / "model_curves.csv", "w") as out:
            out.write(f"# model bench at corner {corner}: output current into iout, transistors and model\n")
            out.write("range,code,transistor_a,model_a\n")
            for rng in RANGES:
                for code in range(CODES):
                    out.write(f"{rng},{code},{circuit[rng][code]:.9e},{model[rng][code]:.9e}\n")
                worst[rng] = measure.model_error_lsb(model[rng], circuit[rng], LSB[rng])
                code_at = int(np.argmax(np.abs(model[rng] - circuit[rng])))
                log(f"{rng} range: worst model error {worst[rng]:.4f} LSB at code {code_at}")
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench, {corner}: {error}", file=sys.stderr)
        return 1
    print(f"model_err_low_lsb = {worst['low']:.6g}")
    print(f"model_err_high_lsb = {worst['high']:.6g}")
    print(f"model_err_lsb = {max(worst.values()):.6g}")
    print(f"model_unit_ua = {params['i_unit'] * 1e6:.6g}")
    for rng in RANGES:
        print(f"model_gain_{rng}_pos = {params[f'gain_{rng}_pos']:.6g}")
        print(f"model_gain_{rng}_neg = {params[f'gain_{rng}_neg']:.6g}")
        print(f"model_zero_{rng}_lsb = {params[f'i_zero_{rng}'] / LSB[rng]:.6g}")
        print(f"model_gout_{rng}_ns = {params[f'g_out_{rng}'] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
