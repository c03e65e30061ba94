"""vdd drop across the drawn array: the mean vdd at the b6 units' sources against the replica's.

A command bench (make array_ir). It reads the flat hc_array netlist in $SIGNOFF_NETLIST, finds
each unit's current source and its group by the path M1 -> cascode -> switch to x or rep, runs the
array at code 64 fed by hc_bias, and prints the mean drop below the vdd pin of each group and the
zero-code output, (I(x) - I(rep)) in LSB. Run on an rc extraction, vdd's pieces carry the drop; on
a capacitance-only one every source sits on the pin.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from helm.model_bench import BenchError, env, header, run_deck

UNIT_SOURCE = ("4.8u", "6u")
CASCODE = ("2u", "1u")
SWITCH = ("1u", "0.5u")
PIECE = re.compile(r"__.*$")


def base(net):
    """A net's name without the piece suffix of an rc extraction."""
    return PIECE.sub("", net)


def read_devices(netlist, cell="hc_array"):
    """The PMOS devices of one subcircuit, (drain, gate, source, w, l, drain piece, source piece)
    each: the first three name a net by one of the pieces that the extraction's wire resistors
    join into it, the last two the piece that the device itself touches."""
    devices, resistors, inside = [], [], False
    for line in Path(netlist).read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0].lower().startswith("r") and len(words) >= 3:
            resistors.append((words[1], words[2]))
            continue
        if not inside or not words[0].lower().startswith(("x", "m")) or len(words) < 6:
            continue
        if not words[5].startswith("sg13_hv_pmos"):
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        devices.append((words[1], words[2], words[3], sizes.get("w"), sizes.get("l")))
    if not devices:
        raise BenchError(f"{netlist}: no PMOS device in subcircuit {cell}")

    # join the pieces, keeping the first name met for each net
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for first, second in resistors:
        root_first, root_second = find(first), find(second)
        if root_first != root_second:
            parent[root_second] = root_first
    return [(find(drain), find(gate), find(source), width, length, drain, source)
            for drain, gate, source, width, length in devices]


def unit_sources(devices, gates=None):
    """Each group's list of unit source nets (b0..b6 and rep); dummies, all on vdd, are left out.
    A dict given as gates gets each code group's set of gate nets of the switches to x.

    Extraction may name either end of a channel its drain, so each device is followed by the end
    that is not the net it was reached from.
    """
    by_terminal = defaultdict(list)
    for device in devices:
        by_terminal[device[0]].append(device)
        by_terminal[device[2]].append(device)

    def far_end(device, near):
        return device[2] if device[0] == near else device[0]

    def next_devices(net, size):
        return [d for d in by_terminal[net] if (d[3], d[4]) == size]

    groups = defaultdict(list)
    for device in devices:
        if (device[3], device[4]) != UNIT_SOURCE:
            continue
        ends = [device[0], device[2]]
        supply = [net for net in ends if base(net) == "vdd"]
        if len(supply) != 1:
            continue
        inner = far_end(device, supply[0])
        piece = device[5] if device[0] == supply[0] else device[6]
        cascodes = next_devices(inner, CASCODE)
        if len(cascodes) != 1:
            raise BenchError(f"unit source at {inner}: {len(cascodes)} cascodes")
        middle = far_end(cascodes[0], inner)
        switches = next_devices(middle, SWITCH)
        outputs = [d for d in switches if base(far_end(d, middle)) in ("x", "rep")]
        if len(switches) != 2 or len(outputs) != 1:
            raise BenchError(f"unit source at {inner}: switches not as in hc_cell")
        out_net, out_gate = base(far_end(outputs[0], middle)), base(outputs[0][1])
        if out_net == "rep":
            group = "rep"
        else:
            match = re.match(r"b([0-6])_(on|off)$", out_gate)
            if not match:
                raise BenchError(f"unit source at {inner}: switch gate {out_gate} names no bit")
            group = f"b{match.group(1)}"
            if gates is not None:
                gates.setdefault(group, set()).add(out_gate)
        groups[group].append(piece)
    return groups


def probe(net):
    """The bench's name of an array net: the pin itself, or the piece inside xarray."""
    return net if net == "vdd" else f"xarray.{net}"


def deck(sources):
    nets = sorted({net for group in sources.values() for net in group})
    lines = [
        "* array_ir: the array at code 64 fed by hc_bias, x and rep held at the level of X",
        header(),
        "vsupply vdd 0 {vdd}",
        "vss vss 0 0",
        "ireference iref 0 10u",
        "xbias vdd vss iref vbp vbpc ibn iba hc_bias",
        "vibaload iba 0 {vdd - 1.0}",
        "vibnload ibn 0 {vdd - 2.0}",
        "xarray vdd vss vbp vbpc b6 b5 b4 b3 b2 b1 b0 x rep hc_array",
        "vxlevel x_level 0 {0.42 * vdd}",
        "vxmeter x_level x 0",
        "vrepmeter x_level rep 0",
        "vb6 b6 0 {vdd}",
        *(f"vb{bit} b{bit} 0 0" for bit in range(6)),
        ".control",
        "set num_threads=1",
        "op",
        "if length(v(vbp)) = 0",
        '  echo "array_ir: no operating point"',
        "  quit 1",
        "end",
        "* echo prints six digits, so differences are taken here",
        "let zero_lsb = (i(vrepmeter) - i(vxmeter)) / 1e-6",
        'echo "result_zero_lsb = $&zero_lsb"',
        *(line for index, net in enumerate(nets)
          for line in (f"let drop = 1e6 * (v(vdd) - v({probe(net)}))", f'echo "result_n{index} = $&drop"')),
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), nets


def main():
    try:
        folder = Path(env("SIGNOFF_DIR"))
        groups = unit_sources(read_devices(env("SIGNOFF_NETLIST")))
        for bit in range(7):
            if len(groups[f"b{bit}"]) != 2 ** bit:
                raise BenchError(f"group b{bit}: {len(groups[f'b{bit}'])} units found, not {2 ** bit}")
        text, nets = deck(groups)
        results = run_deck(folder, "array_ir", text)
        drop_of = {net: results[f"n{index}"] for index, net in enumerate(nets)}
        zero = results["zero_lsb"]
    except (BenchError, KeyError, OSError) as error:
        print(f"array_ir: {error}", file=sys.stderr)
        return 1
    drop = {group: float(np.mean([drop_of[net] for net in nets_of])) for group, nets_of in groups.items()}
    print(f"array_ir: {sum(len(n) for n in groups.values())} units, {len(nets)} source nets")
    for group in sorted(drop):
        print(f"vdd_drop_{group}_uv = {drop[group]:.6g}")
    print(f"vdd_b6_rep_uv = {drop['rep'] - drop['b6']:.6g}")
    # the array drives x and rep: both meters read minus the current into the pins
    print(f"array_zero_lsb = {zero:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
