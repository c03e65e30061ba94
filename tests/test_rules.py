import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import layout_cases  # noqa: E402
import rules  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return layout_cases.write_all(tmp_path_factory.mktemp("layout_cases"))


def rule_names(violations):
    return sorted({violation.rule for violation in violations})


def test_n_area_out_of_reach_fails(cases):
    found = rules.check(cases["lu_far"])
    assert rule_names(found) == ["LU.b"]
    # the centre of the 2 um square lies 26 um from the tie's edge
    assert found[0].figure_um == pytest.approx(26.0, abs=0.01)


def test_n_area_within_reach_passes(cases):
    assert rules.check(cases["lu_near"]) == []


def test_long_area_fails_on_its_far_part_only(cases):
    found = rules.check(cases["lu_long"])
    assert rule_names(found) == ["LU.b"]
    # the strip runs from 1 um to 31 um beyond the tie: about 11 um of it is out of reach
    width = found[0].where.width()
    assert 10.0 < width < 12.5


def test_n_area_in_a_well_is_not_measured(cases):
    assert rules.check(cases["lu_in_well"]) == []


def test_farthest_n_area_is_the_worst_in_both_orders(cases):
    # the far square's centre lies 32 um from the tie's left edge, the near one's 26 um from its right
    for name in ("lu_two", "lu_two_swapped"):
        worst = rules.worst(rules.check(cases[name]))
        assert worst["LU.b"] == pytest.approx(32.0, abs=0.01)


def test_space_beside_a_wide_line_fails(cases):
    found = rules.check(cases["metal2_close"])
    assert len(found) == 1
    assert found[0].rule.startswith("Metal2")
    assert found[0].figure_um == pytest.approx(0.21, abs=0.001)


def test_space_to_the_rule_passes(cases):
    assert rules.check(cases["metal2_apart"]) == []


def test_space_between_narrow_lines_is_not_measured(cases):
    assert rules.check(cases["metal2_narrow"]) == []


def test_short_parallel_run_is_not_measured(cases):
    assert rules.check(cases["metal2_short_run"]) == []


def test_nearest_space_is_the_worst_in_both_orders(cases):
    for name in ("metal2_two", "metal2_two_swapped"):
        worst = rules.worst(rules.check(cases[name]))
        assert list(worst.values()) == [pytest.approx(0.15, abs=0.001)]


def test_very_wide_lines_need_the_larger_space(cases):
    found = rules.check(cases["metal1_very_wide"])
    assert [violation.rule for violation in found] == ["Metal1 space beside a line wider than 10 um"]
    assert found[0].figure_um == pytest.approx(0.5, abs=0.001)
    assert rules.check(cases["metal1_very_wide_apart"]) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rules.check(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    with pytest.raises(ValueError):
        rules.check(garbled)
    assert rules.main([str(garbled)]) == 1


def test_no_layout_given_fails():
    assert rules.main([]) == 1


def test_clean_and_violating_layouts_set_the_exit_code(cases):
    assert rules.main([str(cases["metal2_apart"])]) == 0
    assert rules.main([str(cases["metal2_apart"]), str(cases["metal2_close"])]) == 1
