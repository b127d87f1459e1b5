import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_spice  # noqa: E402

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "logic_netlist.json"
CELLS = CASES / "logic_cells.spice"


def test_pins_follow_the_library_order():
    lines = logic_spice.convert(NETLIST, CELLS, "kohva_ctrl").splitlines()
    assert lines[1] == ".subckt kohva_ctrl clk en range_slow run fast long_dead vdd vss"
    assert "x1 fast long_dead vdd vss sg13g2_inv_1" in lines
    assert "x2 long_dead clk range_slow en vdd vss sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".ends kohva_ctrl"


def edited(tmp_path, change):
    design = json.loads(NETLIST.read_text())
    change(design["modules"]["kohva_ctrl"])
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(design))
    return path


def test_unknown_cell_fails(tmp_path):
    def change(module):
        module["cells"]["a_inv"]["type"] = "sg13g2_nokit_1"
    with pytest.raises(SystemExit, match="not in"):
        logic_spice.convert(edited(tmp_path, change), CELLS, "kohva_ctrl")


def test_constant_pin_fails(tmp_path):
    def change(module):
        module["cells"]["b_flop"]["connections"]["D"] = ["1"]
    with pytest.raises(SystemExit, match="constant"):
        logic_spice.convert(edited(tmp_path, change), CELLS, "kohva_ctrl")


def test_missing_port_fails(tmp_path):
    def change(module):
        del module["ports"]["fast"]
    with pytest.raises(SystemExit, match="ports"):
        logic_spice.convert(edited(tmp_path, change), CELLS, "kohva_ctrl")


def test_missing_module_fails():
    with pytest.raises(SystemExit, match="not in"):
        logic_spice.convert(NETLIST, CELLS, "other_top")
