import re

import pytest

from scripts import layout_rules
from tests.cases import rule_layouts


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return rule_layouts.write_all(tmp_path_factory.mktemp("rule_layouts"))


def results(path):
    return {result.rule: result for result in layout_rules.check(path)}


def failed(path):
    return sorted(rule for rule, result in results(path).items() if not result.passed)


def worst_um(result):
    return float(re.search(r"(\d+\.\d+) um", result.worst).group(1))


def test_rules_cover_each_layer():
    assert [rule[0] for rule in layout_rules.WIDE_RULES].count("Metal1") == 2
    assert {rule[0] for rule in layout_rules.WIDE_RULES} == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"}


# LU.B

@pytest.mark.parametrize("name", ["tie_near", "tie_at_limit", "tie_in_well"])
def test_tie_reach_met(cases, name):
    assert results(cases[name])["LU.b"].passed


@pytest.mark.parametrize("name", ["tie_past_limit", "tie_uncontacted"])
def test_tie_reach_missed(cases, name):
    assert failed(cases[name]) == ["LU.b"]


def test_tie_reach_worst(cases):
    assert worst_um(results(cases["tie_near"])["LU.b"]) == pytest.approx(10.0, abs=0.002)
    assert worst_um(results(cases["tie_at_limit"])["LU.b"]) == pytest.approx(20.0, abs=0.002)


def test_tie_reach_worst_in_both_orders(cases):
    expected = (16 ** 2 + 1.5 ** 2) ** 0.5
    for name in ("ties_far_above", "ties_far_below"):
        assert worst_um(results(cases[name])["LU.b"]) == pytest.approx(expected, abs=0.003)


# WIDE-LINE SPACING

MET = [
    "m1_space_ok", "m1_width_at_limit", "m1_run_at_limit", "m1_wide_ok", "m1_wide_run_at_limit",
    "m1_wide_width_at_limit", "m1_closer_right", "m1_closer_left",
    "metal2_space_ok", "metal3_space_ok", "metal4_space_ok", "metal5_space_ok",
    "metal2_width_at_limit", "metal3_run_at_limit", "metal5_wide_ok",
    "tm2_ok", "tm2_width_at_limit", "tm2_run_at_limit",
]

MISSED = {
    "m1_space_short": "Metal1 space beside lines wider than 0.3 um",
    "m1_width_past_limit": "Metal1 space beside lines wider than 0.3 um",
    "m1_run_past_limit": "Metal1 space beside lines wider than 0.3 um",
    "m1_wide_short": "Metal1 space beside lines wider than 10 um",
    "metal2_space_short": "Metal2 space beside lines wider than 0.39 um",
    "metal3_space_short": "Metal3 space beside lines wider than 0.39 um",
    "metal4_space_short": "Metal4 space beside lines wider than 0.39 um",
    "metal5_space_short": "Metal5 space beside lines wider than 0.39 um",
    "metal2_width_past_limit": "Metal2 space beside lines wider than 0.39 um",
    "metal3_run_past_limit": "Metal3 space beside lines wider than 0.39 um",
    "metal5_wide_short": "Metal5 space beside lines wider than 10 um",
    "tm2_short": "TopMetal2 space beside lines wider than 5 um",
    "tm2_run_past_limit": "TopMetal2 space beside lines wider than 5 um",
}


@pytest.mark.parametrize("name", MET)
def test_wide_space_met(cases, name):
    assert failed(cases[name]) == []


@pytest.mark.parametrize("name", sorted(MISSED))
def test_wide_space_missed(cases, name):
    misses = failed(cases[name])
    assert len(misses) == 1 and misses[0].startswith(MISSED[name])


def test_wide_space_worst_in_both_orders(cases):
    for name in ("m1_closer_right", "m1_closer_left"):
        result = results(cases[name])["Metal1 space beside lines wider than 0.3 um over a run above 1 um"]
        assert worst_um(result) == pytest.approx(0.23, abs=0.0005)


def test_wide_space_worst_value(cases):
    result = results(cases["tm2_short"])["TopMetal2 space beside lines wider than 5 um over a run above 50 um"]
    assert worst_um(result) == pytest.approx(4.995, abs=0.0005)


# BROKEN INPUT

def test_missing_file_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such layout" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    assert layout_rules.main([str(garbled)]) == 1


def test_missing_layer_fails(cases, capsys):
    assert layout_rules.main([str(cases["no_metal3"])]) == 1
    assert "Metal3" in capsys.readouterr().err


def test_no_nplus_fails(cases, capsys):
    assert layout_rules.main([str(cases["no_nplus"])]) == 1


def test_main_exit_codes(cases, capsys):
    assert layout_rules.main([str(cases["m1_space_ok"])]) == 0
    assert layout_rules.main([str(cases["m1_space_short"])]) == 1
    assert "FAIL  Metal1" in capsys.readouterr().out


def test_undrawn_metal_may_be_missing(tmp_path, capsys):
    path = rule_layouts.write("no_tm2", [], tmp_path, leave_out=("TopMetal2",))
    assert layout_rules.main([str(path)]) == 1
    assert "TopMetal2" in capsys.readouterr().err
    assert layout_rules.main([str(path), "--undrawn", "TopMetal2"]) == 0
    assert "not drawn in this layout" in capsys.readouterr().out


def test_undrawn_metal_with_shapes_fails(cases, capsys):
    assert layout_rules.main([str(cases["tm2_ok"]), "--undrawn", "TopMetal2"]) == 1
    assert "holds shapes" in capsys.readouterr().err
