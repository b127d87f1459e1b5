from pathlib import Path

import pytest

from measure import MeasureError, switches

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def test_fingers_of_a_flat_core():
    found = switches.fingers([CASES / "switch_core.spice"])
    assert found == {"m1": ["x3", "x7"], "m2": ["x9"], "m3": ["x11"], "m4": ["x12"],
                     "up1": ["x14", "x15"], "up2": ["x17"], "up3": ["x18"]}


def test_missing_switch_fails(tmp_path):
    text = (CASES / "switch_core.spice").read_text().replace("X11 n3 g3 n2", "X11 n3 g3 n1")
    (tmp_path / "core.spice").write_text(text)
    with pytest.raises(MeasureError, match="no device for M3"):
        switches.fingers([tmp_path / "core.spice"])


def test_missing_pull_up_fails(tmp_path):
    text = (CASES / "switch_core.spice").read_text().replace("X17 plate2 gate_p0 vdd vdd sg13_lv_pmos", "X17 plate2 gate_p0 vdd vdd sg13_lv_nmos")
    (tmp_path / "core.spice").write_text(text)
    with pytest.raises(MeasureError, match="no device for UP2"):
        switches.fingers([tmp_path / "core.spice"])


def test_no_core_fails(tmp_path):
    (tmp_path / "other.spice").write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(MeasureError, match="no subcircuit pump_core"):
        switches.fingers([tmp_path / "other.spice"])


def test_include_round_trip(tmp_path):
    found = switches.fingers([CASES / "switch_core.spice"])
    assert switches.main([str(CASES / "switch_core.spice"), "-o", str(tmp_path / "switches.inc")]) == 0
    text = (tmp_path / "switches.inc").read_text()
    assert "set m1_fingers = ( x3 x7 )" in text
    assert switches.read_include(tmp_path / "switches.inc") == found


@pytest.mark.parametrize("text", ["", ".control\nset m1_fingers = ( x3 )\n.endc\n", "set m1_fingers = x3\n"])
def test_garbled_include_fails(tmp_path, text):
    (tmp_path / "switches.inc").write_text(text)
    with pytest.raises(MeasureError, match="expected finger lists"):
        switches.read_include(tmp_path / "switches.inc")


def test_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError, match="no switch include"):
        switches.read_include(tmp_path / "absent.inc")
