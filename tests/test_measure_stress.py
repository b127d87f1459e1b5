import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, netlist, post, stress
from measure.raw import load, write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STDCELLS = netlist.kit_include_folders()[0] / "sg13g2_stdcell.spice"


def run_ngspice(folder, deck_text=None):
    """Run the stress bench in a folder as run.sp, as the sign-off run folder holds it."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    for name in ("stress_cells.spice", "stress_stack.spice"):
        shutil.copy(CASES / name, folder / name)
    (folder / "run.sp").write_text(deck_text or (CASES / "stress_bench.cir").read_text())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder


def devices_by_name(devices):
    return {device.name: (device.model, device.terminals) for device in devices}


# READING

def test_tokens_keep_expressions_whole():
    found = netlist.tokens("XC2 a b cap_cmim w={10u * k} l = 5u m='2*x'")
    assert found == ["XC2", "a", "b", "cap_cmim", "w={10u * k}", "l=5u", "m='2*x'"]


def test_logical_lines(tmp_path):
    (tmp_path / "lines.spice").write_text("* title comment\nR1 a b 1k $ trailing\n+ tc1=0\n\nC1 a 0 1p ; other\n*R2 a b 1k\n")
    assert netlist.logical_lines(tmp_path / "lines.spice") == [(2, "R1 a b 1k  tc1=0"), (5, "C1 a 0 1p")]


# FLATTENING

def test_flatten_hierarchy():
    library = netlist.read([CASES / "stress_cells.spice"], CASES / "stress_bench.cir")
    found = devices_by_name(netlist.flatten(library, [("XDUT", "core")]))
    assert found == {
        "xdut.xstage.xm1": ("sg13_hv_pmos", {"d": "high", "g": "in", "s": "vdd", "b": "vdd"}),
        "xdut.xstage.xm2": ("sg13_lv_nmos", {"d": "xdut.xstage.half", "g": "in", "s": "0", "b": "0"}),
        "xdut.xstage.xstack.xc1": ("cap_cmim", {"plus": "high", "minus": "xdut.xstage.half"}),
        "xdut.xstage.xstack.xc2": ("cap_cmim", {"plus": "xdut.xstage.half", "minus": "0"}),
        "xdut.xiso": ("isolbox", {"isosub": "0", "nwell": "vdd", "bn": "0"}),
    }


def test_flatten_with_given_connections():
    library = netlist.read([CASES / "stress_pair.spice"])
    found = devices_by_name(netlist.flatten(library, [("xpair", "pair")], {"xpair": ["top", "a", "b", "0"]}))
    assert found["xpair.xc1"] == ("cap_cmim", {"plus": "top", "minus": "xpair.mid"})
    assert found["xpair.xmb"] == ("sg13_lv_nmos", {"d": "b", "g": "0", "s": "0", "b": "0"})


def test_first_definition_wins(tmp_path):
    (tmp_path / "later.spice").write_text(".subckt pair top a b vss\nXC1 top vss cap_cmim w=1u l=1u\n.ends\n")
    library = netlist.read([CASES / "stress_pair.spice", tmp_path / "later.spice"])
    devices = netlist.flatten(library, [("xpair", "pair")], {"xpair": ["top", "a", "b", "0"]})
    assert len(devices) == 4


def test_standard_cell_expanded_from_the_kit():
    library = netlist.read([CASES / "stress_driver.spice", STDCELLS])
    found = devices_by_name(netlist.flatten(library, [("xdrv", "driver")], {"xdrv": ["in", "out", "vdd", "0"]}))
    assert found == {
        "xdrv.xinv.xn0": ("sg13_lv_nmos", {"d": "out", "g": "in", "s": "0", "b": "0"}),
        "xdrv.xinv.xp0": ("sg13_lv_pmos", {"d": "out", "g": "in", "s": "vdd", "b": "vdd"}),
    }


def test_standard_cell_include_found_in_the_kit():
    library = netlist.read([CASES / "stress_driver_include.spice"])
    devices = netlist.flatten(library, [("xdrv", "driver")], {"xdrv": ["in", "out", "vdd", "0"]})
    assert sorted(device.name for device in devices) == ["xdrv.xinv.xn0", "xdrv.xinv.xp0"]


def test_standard_cell_without_definition_fails():
    library = netlist.read([CASES / "stress_driver.spice"])
    with pytest.raises(MeasureError, match="standard cell sg13g2_inv_1, whose definition is not in"):
        netlist.flatten(library, [("xdrv", "driver")], {"xdrv": ["in", "out", "vdd", "0"]})


@pytest.mark.parametrize("subcircuit, match", [
    ("undefined", "names subcircuit missing_cell, which is not defined"),
    ("short_instance", "has 2 nets for the 3 ports of stack_two"),
    ("with_source", "element V1 is no device"),
    ("loop", "instantiates itself"),
    ("wrong_terminals", "has 2 nets for the 4 terminals of sg13_lv_nmos"),
])
def test_flatten_faults(subcircuit, match):
    library = netlist.read([CASES / "stress_faults.spice"])
    with pytest.raises(MeasureError, match=match):
        netlist.flatten(library, [("xdut", subcircuit)], {"xdut": ["a", "b"]})


def test_top_instance_of_another_subcircuit_fails():
    library = netlist.read([CASES / "stress_cells.spice"], CASES / "stress_bench.cir")
    with pytest.raises(MeasureError, match="instance of core, not stage"):
        netlist.flatten(library, [("xdut", "stage")])
    with pytest.raises(MeasureError, match="no instance xgen"):
        netlist.flatten(library, [("xgen", "nonoverlap")])


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such netlist file"):
        netlist.read([tmp_path / "absent.spice"])
    (tmp_path / "broken.spice").write_text(".include nokit_cells.spice\n")
    with pytest.raises(MeasureError, match="nokit_cells.spice not found"):
        netlist.read([tmp_path / "broken.spice"])
    (tmp_path / "open.spice").write_text(".subckt open a b\nR1 a b 1k\n")
    with pytest.raises(MeasureError, match="has no .ends"):
        netlist.read([tmp_path / "open.spice"])


# STRESS ON KNOWN WAVEFORMS

def pair_record(path, split, first, second):
    """top ramps to 3 V, the stack's midpoint is split times top, and a and b pulse to first and second volts."""
    time = np.linspace(0, 1e-6, 201)
    top = 3.0 * np.clip(time / 0.5e-6, 0, 1)
    pulse = np.exp(-(((time - 0.7e-6) / 0.05e-6) ** 2))
    columns = {"time": time, "v(top)": top, "v(xpair.mid)": split * top, "v(a)": first * pulse, "v(b)": second * pulse}
    write_raw(path, columns)
    return load(path)


@pytest.mark.parametrize("split, first, second, expected, expected_low", [
    (0.4, 1.5, 1.2, ("xpair.xc1", ("plus", "minus"), 1.8), ("xpair.xma", 1.5)),
    (0.6, 1.2, 1.5, ("xpair.xc2", ("plus", "minus"), 1.8), ("xpair.xmb", 1.5)),
])
def test_worst_device_in_both_orders(tmp_path, split, first, second, expected, expected_low):
    library = netlist.read([CASES / "stress_pair.spice"])
    devices = netlist.flatten(library, [("xpair", "pair")], {"xpair": ["top", "a", "b", "0"]})
    stresses = stress.terminal_stress(devices, pair_record(tmp_path / "slow.raw", split, first, second))

    each = {item.device.name: item.volts for item in stresses}
    assert each == pytest.approx({
        "xpair.xc1": 3 * (1 - split), "xpair.xc2": 3 * split, "xpair.xma": first, "xpair.xmb": second}, abs=1e-9)

    overall = stress.worst(stresses)
    assert (overall.device.name, overall.pair, overall.volts) == (expected[0], expected[1], pytest.approx(expected[2]))
    assert overall.time == pytest.approx(0.5e-6, abs=5e-9)
    low = stress.worst([item for item in stresses if item.device.low_voltage])
    assert (low.device.name, low.volts) == (expected_low[0], pytest.approx(expected_low[1]))
    assert low.pair in (("d", "g"), ("d", "s"))


@pytest.mark.parametrize("window, expected_a", [(None, 1.5), ((0.0, 0.5e-6), 0.0), ((0.68e-6, 0.72e-6), 1.5)])
def test_stress_inside_a_window(tmp_path, window, expected_a):
    library = netlist.read([CASES / "stress_pair.spice"])
    devices = netlist.flatten(library, [("xpair", "pair")], {"xpair": ["top", "a", "b", "0"]})
    stresses = stress.terminal_stress(devices, pair_record(tmp_path / "slow.raw", 0.4, 1.5, 1.2), window)
    each = {item.device.name: item.volts for item in stresses}
    assert each["xpair.xma"] == pytest.approx(expected_a, abs=2e-3)
    if window == (0.0, 0.5e-6):
        assert each["xpair.xc1"] == pytest.approx(1.8, abs=1e-9)


def test_empty_window_fails(tmp_path):
    library = netlist.read([CASES / "stress_pair.spice"])
    devices = netlist.flatten(library, [("xpair", "pair")], {"xpair": ["top", "a", "b", "0"]})
    with pytest.raises(MeasureError, match="no point between"):
        stress.terminal_stress(devices, pair_record(tmp_path / "slow.raw", 0.4, 1.5, 1.2), (2e-6, 3e-6))


def test_net_without_vector_fails(tmp_path):
    library = netlist.read([CASES / "stress_pair.spice"])
    devices = netlist.flatten(library, [("xpair", "pair")], {"xpair": ["top", "a", "b", "0"]})
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "slow.raw", {"time": time, "v(top)": time, "v(a)": time, "v(b)": time})
    with pytest.raises(MeasureError, match=r"no saved vector for net xpair\.mid \(at xpair\.xc1\)"):
        stress.terminal_stress(devices, load(tmp_path / "slow.raw"))


# NGSPICE AND POST SCRIPT

def test_post_slow_on_ngspice_output(tmp_path):
    run_ngspice(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(CASES / "stress_cells.spice"))
    environment["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, "-m", "measure.post", "slow", "--top", "xdut=core"],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    lines = done.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["stress_v"]) == pytest.approx(2.7, abs=1e-3)
    assert float(figures["stress_lv_v"]) == pytest.approx(1.5, abs=2e-3)
    assert any(line.startswith("# stress_v: xdut.xstage.xm1 (sg13_hv_pmos) d-g") for line in lines)
    assert any(line.startswith("# stress_lv_v: xdut.xstage.xm2 (sg13_lv_nmos) d-s") for line in lines)


def test_post_slow_unsaved_net(tmp_path, capsys):
    deck = (CASES / "stress_bench.cir").read_text().replace("write slow.raw", "write slow.raw high in vdd")
    run_ngspice(tmp_path, deck)
    arguments = ["slow", "--dir", str(tmp_path), "--top", "xdut=core", "--netlist", str(CASES / "stress_cells.spice")]
    assert post.main(arguments) != 0
    captured = capsys.readouterr()
    assert "no saved vector for net xdut.xstage.half" in captured.err
    assert " = " not in captured.out


def test_post_slow_missing_raw(tmp_path, capsys):
    shutil.copy(CASES / "stress_bench.cir", tmp_path / "run.sp")
    assert post.main(["slow", "--dir", str(tmp_path), "--top", "xdut=core", "--netlist", str(CASES / "stress_cells.spice")]) != 0
    assert "slow.raw: no such raw file" in capsys.readouterr().err
