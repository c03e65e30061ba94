"""The driver bench's measurements (benches/driver_block.sp) on lines of known shape.

The bench's control block runs as written; only the circuit in front of it is replaced by
piecewise-linear lines and a resistor in place of the probe switch, whose current reaches 1 uA at
a gate level of exactly 1.75 V.
"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
DECK = ROOT / "benches/driver_block.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# supply 3 V, so the edges run from 0.3 to 2.7 V; the probe: (0.75 V - gate) / 1 Mohm = -1 uA
# at a gate of 1.75 V
CIRCUIT = """* driver bench measurements on known lines
.param vdd=3.0
.csparam supply={{vdd}}
vx x_level 0 0.75
vprobe x_level x_probe 0
rprobe x_probe gate_probe {probe}
vgate gate_probe 0 2.0
von on 0 pwl({on})
voff off 0 pwl({off})
"""


def run(tmp_path, on, off, probe="1meg"):
    """Run the bench's control block on the given lines; return (exit code, figures)."""
    text = DECK.read_text()
    control = text[text.index(".control"):]
    deck = tmp_path / "deck.sp"
    deck.write_text(CIRCUIT.format(on=on, off=off, probe=probe) + control)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures


# case 1: b rising, on falls 20 -> 24 ns, off rises 22 -> 28 ns (on_fall 3.2 ns, off_rise 4.8 ns,
# crossing at 23.2 ns and 0.6 V, on passes 1.75 V at 21.667 ns, off at 25.5 ns); b falling, on
# rises 221 -> 223 ns before off falls 222 -> 224 ns (1.6 ns each, crossing at 2.25 V, the x
# switch breaks at 222.167 ns, the dump switch makes at 222.833 ns)
ON_1 = "0 3 20n 3 24n 0 221n 0 223n 3 420n 3"
OFF_1 = "0 0 22n 0 28n 3 222n 3 224n 0 420n 0"

# case 2: the same b rising edge with off rising 21 -> 25 ns; on rises slowly, 223.5 -> 230.5 ns,
# after off has fallen (on_rise 5.6 ns, the slowest)
ON_2 = "0 3 20n 3 24n 0 223.5n 0 230.5n 3 420n 3"
OFF_2 = "0 0 21n 0 25n 3 222n 3 224n 0 420n 0"


def test_known_lines(tmp_path):
    code, found = run(tmp_path, ON_1, OFF_1)
    assert code == 0
    assert found["driver_vc_v"] == pytest.approx(1.75, abs=5e-3)
    assert found["on_fall_ns"] == pytest.approx(3.2, abs=0.01)
    assert found["off_rise_ns"] == pytest.approx(4.8, abs=0.01)
    assert found["off_fall_ns"] == pytest.approx(1.6, abs=0.01)
    assert found["on_rise_ns"] == pytest.approx(1.6, abs=0.01)
    assert found["driver_edge_ns"] == pytest.approx(4.8, abs=0.01)
    assert found["driver_cross_rise_v"] == pytest.approx(0.6, abs=0.01)
    assert found["driver_cross_fall_v"] == pytest.approx(2.25, abs=0.01)
    assert found["driver_mbb_rise_ns"] == pytest.approx(25.5 - 21.6667, abs=0.02)
    # the x switch breaks before the dump switch makes: negative
    assert found["driver_mbb_fall_ns"] == pytest.approx(222.1667 - 222.8333, abs=0.02)
    assert found["driver_mbb_ns"] == pytest.approx(found["driver_mbb_fall_ns"])


def test_worst_edge_and_shorter_overlap_in_the_other_order(tmp_path):
    code, found = run(tmp_path, ON_2, OFF_2)
    assert code == 0
    assert found["off_rise_ns"] == pytest.approx(3.2, abs=0.01)
    assert found["on_rise_ns"] == pytest.approx(5.6, abs=0.01)
    assert found["driver_edge_ns"] == pytest.approx(5.6, abs=0.01)
    assert found["driver_cross_rise_v"] == pytest.approx(1.125, abs=0.01)
    assert found["driver_mbb_rise_ns"] == pytest.approx(23.3333 - 21.6667, abs=0.02)
    assert found["driver_mbb_fall_ns"] == pytest.approx(227.5833 - 222.8333, abs=0.02)
    assert found["driver_mbb_ns"] == pytest.approx(found["driver_mbb_rise_ns"])


def test_a_line_that_never_rises_ends_the_run(tmp_path):
    code, found = run(tmp_path, ON_1, "0 0 420n 0")
    assert code != 0
    assert "driver_edge_ns" not in found and "driver_mbb_ns" not in found


def test_a_line_that_stops_short_of_its_level_ends_the_run(tmp_path):
    # on falls only to 1 V: its 10 % level and the conduction level are never reached
    code, found = run(tmp_path, "0 3 20n 3 24n 1 221n 1 223n 3 420n 3", OFF_1)
    assert code != 0
    assert "driver_edge_ns" not in found


def test_a_switch_that_never_conducts_ends_the_run(tmp_path):
    # 100 Mohm: the probe never carries 1 uA
    code, found = run(tmp_path, ON_1, OFF_1, probe="100meg")
    assert code != 0
    assert "driver_vc_v" not in found
