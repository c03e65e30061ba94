from pathlib import Path

import pytest

from helm import array_ir
from helm.model_bench import BenchError

CASES = Path(__file__).parent / "cases"


def test_units_found_by_group_with_their_own_vdd_piece():
    groups = array_ir.unit_sources(array_ir.read_devices(CASES / "array_ir_small.spice"))
    assert dict(groups) == {"b6": ["vdd__p1"], "rep": ["vdd__p2"], "b0": ["vdd__p3"]}


def test_pieces_joined_by_wire_resistors():
    devices = array_ir.read_devices(CASES / "array_ir_small.spice")
    # the unit source's inner end and the cascode's end are two pieces of one net
    source = next(d for d in devices if d[6] == "u0_inner")
    cascode = next(d for d in devices if d[3:5] == ("2u", "1u") and "u0" in d[0] + d[2])
    assert source[2] in (cascode[0], cascode[2])


def test_a_unit_without_its_cascode_fails(tmp_path):
    text = (CASES / "array_ir_small.spice").read_text().replace("X5 u1_middle vbpc u1_inner", "X5 u1_middle vbpc u9")
    broken = tmp_path / "broken.spice"
    broken.write_text(text)
    with pytest.raises(BenchError, match="cascodes"):
        array_ir.unit_sources(array_ir.read_devices(broken))


def test_no_array_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt other a b\n.ends other\n")
    with pytest.raises(BenchError, match="no PMOS device"):
        array_ir.read_devices(empty)


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        array_ir.read_devices(CASES / "no_such_netlist.spice")


def test_probe_names_pieces_inside_the_array():
    assert array_ir.probe("vdd") == "vdd"
    assert array_ir.probe("vdd__label0xt10") == "xarray.vdd__label0xt10"
