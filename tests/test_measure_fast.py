import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError, post, switches
from measure.efficiency import efficiency_pct
from measure.raw import write_raw
from measure.reverse import charges, reverse_pct, worst
from measure.waveform import mean, positive_integral

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 50e-9
PERIODS = 10
SUPPLY = [(0, 0), (4, 0), (5, 500e-6), (19, 500e-6), (20, 0), (29, 0), (30, 500e-6), (44, 500e-6), (45, 0)]
# A line's current per period: 0.5 pC out on its rise, the same back on its fall, so 10 uA drawn
LINE = [(0, 0), (1, 0.5e-3), (2, 0), (25, 0), (26, -0.5e-3), (27, 0), (50, 0)]
LINES = ("switch_a", "switch_a_n", "switch_b", "switch_b_n", "plate_a", "plate_b")


def grid(*shapes, extra=400, seed=1):
    """Whole periods sampled at every corner of the shapes, given as (ns, value), and at random times."""
    corners = np.array([time for shape in shapes for time, _ in shape]) * 1e-9
    every = np.concatenate([corners + k * PERIOD for k in range(PERIODS)] + [[PERIODS * PERIOD]])
    random = np.random.default_rng(seed).uniform(0, PERIODS * PERIOD, extra)
    return np.unique(np.concatenate([every, random]))


def wave(time, shape):
    corners = np.array([time for time, _ in shape]) * 1e-9
    values = np.array([value for _, value in shape])
    return np.interp(time % PERIOD, corners, values, period=PERIOD)


def forward_current(share_pct):
    """A 1 mA forward pulse whose falling edge overshoots to -r, with r set for a known reverse share.

    Per period in mA ns: forward 0.5 + 18 + 0.75 / (1 + r), reverse 0.75 r^2 / (1 + r) + 0.75 r."""

    def error(overshoot):
        reverse = 0.75 * overshoot**2 / (1 + overshoot) + 0.75 * overshoot
        forward = 18.5 + 0.75 / (1 + overshoot)
        return 100 * reverse / forward - share_pct

    overshoot = brentq(error, 0, 5) * 1e-3 if share_pct else 0.0
    return [(0, 0), (2, 0), (3, 1e-3), (21, 1e-3), (22.5, -overshoot), (24, 0)]


# TURN-OFF AND JUNCTIONS
# Constant stage levels and gate waveforms, in ns and V, for the case core of tests/cases/turnoff_core.spice. Plates 1
# and 3 fall at 23 ns and rise at 48 ns, plate 2 the other way, each edge 1 ns long, so each passes 10 % of its swing
# 0.1 ns in. Each switch's Vsg falls below 0.3 V 0.85 ns into its gate's 1 ns rise: M2 and M4 at 20.85 ns, M1 at
# 45.85 ns and M3, late, at 47.35 ns, 0.75 ns before the plate edge at 48.1 ns.
CORE_NODE = "xdut.xcore."
STAGES = {"vdd": 1.2, CORE_NODE + "n1": 2.0, CORE_NODE + "n2": 3.0, CORE_NODE + "n3": 3.5, "vout": 4.0}
PLATE_HIGH_IN_A = [(0, 1.2), (23, 1.2), (24, 0), (48, 0), (49, 1.2), (50, 1.2)]
PLATE_LOW_IN_A = [(0, 0), (23, 0), (24, 1.2), (48, 1.2), (49, 0), (50, 0)]
GATES = {
    "g1": [(0, 2), (27, 2), (28, 0), (45, 0), (46, 2), (50, 2)],
    "g2": [(0, 3), (2, 3), (3, 1), (20, 1), (21, 3), (50, 3)],
    "g3": [(0, 3.5), (27, 3.5), (28, 1.5), (46.5, 1.5), (47.5, 3.5), (50, 3.5)],
    "g4": [(0, 4), (2, 4), (3, 2), (20, 2), (21, 4), (50, 4)],
}
# Every latch node 0.5 V reverse biased, but pull_up3, kicked 0.7 V above n3 at 48.5 ns. Of the gate drains, g3 on
# is 0.5 V below n1, its NMOS body.
LATCH_NODES = {
    "pull_up2": 2.5, "pull_up2_n": 2.5, "pull_down2": 0.5, "pull_down2_n": 0.5,
    "pull_up3": [(0, 3.0), (48, 3.0), (48.5, 4.2), (49, 3.0), (50, 3.0)], "pull_up3_n": 3.0,
    "pull_down3": 2.5, "pull_down3_n": 2.5, "g4_n": 3.5,
}
TURN_OFF_SHAPES = [PLATE_HIGH_IN_A, *GATES.values(), LATCH_NODES["pull_up3"]]
TURN_OFF_FIGURES = {
    "switch_off_margin_ns": 0.75, "switch_off_margin_m1_ns": 2.25, "switch_off_margin_m2_ns": 2.25,
    "switch_off_margin_m3_ns": 0.75, "switch_off_margin_m4_ns": 2.25,
    "junction_forward_v": 0.7, "gate_junction_forward_v": 0.5,
}


def turn_off_columns(time):
    columns = {name if name in ("vdd", "vout") else f"v({name})": np.full(time.size, level)
               for name, level in STAGES.items()}
    for plate, shape in (("plate1", PLATE_HIGH_IN_A), ("plate2", PLATE_LOW_IN_A), ("plate3", PLATE_HIGH_IN_A)):
        columns[f"v({CORE_NODE}{plate})"] = wave(time, shape)
    for gate, shape in GATES.items():
        columns[f"v({CORE_NODE}{gate})"] = wave(time, shape)
    for node, level in LATCH_NODES.items():
        columns[f"v({CORE_NODE}{node})"] = wave(time, level) if isinstance(level, list) else np.full(time.size, level)
    return columns


def fast_columns(shares):
    """Supply of 300 uA at 1.2 V on average, output of 50 uA at 4 V, the four forward currents, and the loss split:
    core 300 uA, generator 100 uA, pull-ups 30, 20 and 40 uA, and 10 uA drawn by each line."""
    currents = [forward_current(share) for share in shares]
    time = grid(SUPPLY, LINE, *currents, *TURN_OFF_SHAPES)
    columns = {
        "time": time,
        **turn_off_columns(time),
        "i_out": np.full(time.size, 50e-6),
        "i_supply": wave(time, SUPPLY),
    }
    for index, shape in enumerate(currents, 1):
        columns[f"fwd_m{index}"] = wave(time, shape)
    columns["i_core"] = wave(time, SUPPLY)
    columns["i_generator"] = np.full(time.size, 100e-6)
    for plate, value in zip((1, 2, 3), (30e-6, 20e-6, 40e-6)):
        columns[f"up{plate}"] = np.full(time.size, value)
    for line in LINES:
        columns[f"line_{line}"] = wave(time, LINE)
    return columns


# EFFICIENCY

def test_efficiency_known_ratio():
    columns = fast_columns([1, 3, 7, 0.5])
    value = efficiency_pct(columns["time"], columns["vout"], columns["i_out"], columns["vdd"], columns["i_supply"])
    assert value == pytest.approx(100 * 200e-6 / 360e-6, rel=1e-9)


def test_efficiency_counts_the_load_capacitor():
    time = grid([(0, 0)])
    span = time[-1] - time[0]
    vout = 3.9 + 0.1 * time / span
    capacitor, load = 100e-12, 50e-6
    i_out = load + capacitor * 0.1 / span
    vdd, i_supply = np.full(time.size, 1.2), np.full(time.size, 400e-6)

    expected = (load * 3.95 * span + capacitor * (4.0**2 - 3.9**2) / 2) / (1.2 * 400e-6 * span)
    assert efficiency_pct(time, vout, np.full(time.size, i_out), vdd, i_supply) == pytest.approx(100 * expected, rel=1e-9)


def test_efficiency_fails_without_supply_energy():
    time = grid([(0, 0)])
    ones = np.ones(time.size)
    with pytest.raises(MeasureError, match="no energy drawn"):
        efficiency_pct(time, 4 * ones, 50e-6 * ones, 1.2 * ones, -300e-6 * ones)


# REVERSE CHARGE

def test_positive_part_splits_at_the_zero():
    time = np.array([0.0, 1.0, 3.0])
    current = np.array([1.0, -1.0, -1.0])
    assert charges(time, current) == pytest.approx((0.25, 2.25))
    assert positive_integral(time, np.array([0.0, 2.0, 0.0])) == pytest.approx(3.0)


@pytest.mark.parametrize("share", [3.0, 7.0, 0.0])
def test_reverse_share_known(share):
    shape = forward_current(share)
    time = grid(shape)
    assert reverse_pct(time, wave(time, shape)) == pytest.approx(share, abs=1e-9)


@pytest.mark.parametrize("shares, expected", [([1, 3, 7, 0.5], ("m3", 7)), ([1, 7, 3, 0.5], ("m2", 7))])
def test_worst_share_in_both_orders(shares, expected):
    columns = fast_columns(shares)
    found = {f"m{index}": reverse_pct(columns["time"], columns[f"fwd_m{index}"]) for index in range(1, 5)}
    name, value = worst(found)
    assert name == expected[0]
    assert value == pytest.approx(expected[1], abs=1e-9)


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_no_forward_charge_fails(scale):
    shape = forward_current(3)
    time = grid(shape)
    current = wave(time, shape)
    with pytest.raises(MeasureError, match="no forward charge"):
        reverse_pct(time, np.minimum(scale * current, 0), "M2")


# POST SCRIPT

CORE = ROOT / "tests/cases/switch_core.spice"
CELLS = ROOT / "tests/cases/turnoff_core.spice"
DECK = ROOT / "tests/cases/turnoff_deck.cir"


def switch_arguments(folder):
    """The case core as the simulated netlist, with the finger include written from it, and the hierarchical case core
    with the fast bench's top level for the turn-off and the junctions."""
    include = folder / "switches.inc"
    if not include.exists():
        switches.main([str(CORE), "-o", str(include)])
    return ["--netlist", str(CORE), "--switches", str(include), "--cells", str(CELLS), "--deck", str(DECK)]


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, "-m", "measure.post", "fast", *switch_arguments(folder)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        assert equals, f"stray line on stdout: {line!r}"
        found[name] = float(value)
    return found


def test_post_fast(tmp_path):
    write_raw(tmp_path / "fast.raw", fast_columns([1, 3, 7, 0.5]), types={"i_out": "current"})
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    overshoot = -min(value for _, value in forward_current(1)) / 1e-3
    net = 18.5 + 0.75 / (1 + overshoot) - 0.75 * overshoot**2 / (1 + overshoot) - 0.75 * overshoot
    assert found == pytest.approx({
        "efficiency_pct": 100 * 200e-6 / 360e-6,
        "supply_ua": 300, "input_ua": 1e3 * net / 50, "load_ua": 50,
        "generator_ua": 100, "generator_own_ua": 40, "switch_lines_ua": 40, "plate_lines_ua": 20,
        "core_ua": 300, "pull_up1_ua": 30, "pull_up2_ua": 20, "pull_up3_ua": 40, "core_rest_ua": 210 - 1e3 * net / 50,
        "reverse_m1_pct": 1, "reverse_m2_pct": 3, "reverse_m3_pct": 7, "reverse_m4_pct": 0.5,
        "reverse_pct": 7,
        **TURN_OFF_FIGURES,
    }, rel=1e-5, abs=1e-9)


def test_mean_known_and_empty():
    time = np.array([0.0, 1.0, 3.0])
    assert mean(time, np.array([0.0, 2.0, 2.0])) == pytest.approx(5 / 3)
    with pytest.raises(MeasureError, match="spans no time"):
        mean(np.array([1.0, 1.0]), np.array([1.0, 2.0]))


def test_post_fast_missing_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "fast.raw: no such raw file" in done.stderr
    assert " = " not in done.stdout


def fails(tmp_path, capsys, match):
    assert post.main(["fast", "--dir", str(tmp_path), *switch_arguments(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert match in captured.err
    assert " = " not in captured.out


def test_post_fast_missing_vector(tmp_path, capsys):
    columns = fast_columns([1, 3, 7, 0.5])
    del columns["fwd_m3"]
    write_raw(tmp_path / "fast.raw", columns)
    fails(tmp_path, capsys, "no vector fwd_m3")


def test_post_fast_not_a_number(tmp_path, capsys):
    columns = fast_columns([1, 3, 7, 0.5])
    columns["i_supply"][20] = np.nan
    write_raw(tmp_path / "fast.raw", columns)
    fails(tmp_path, capsys, "i_supply is not a number")


def test_post_fast_no_forward_charge(tmp_path, capsys):
    columns = fast_columns([1, 3, 7, 0.5])
    columns["fwd_m4"] = -np.abs(columns["fwd_m4"])
    write_raw(tmp_path / "fast.raw", columns)
    fails(tmp_path, capsys, "M4 carries no forward charge")


def test_post_fast_truncated(tmp_path, capsys):
    write_raw(tmp_path / "fast.raw", fast_columns([1, 3, 7, 0.5]))
    data = (tmp_path / "fast.raw").read_bytes()
    (tmp_path / "fast.raw").write_bytes(data[: len(data) // 2])
    fails(tmp_path, capsys, "truncated")


def test_post_fast_stale_switches(tmp_path, capsys):
    write_raw(tmp_path / "fast.raw", fast_columns([1, 3, 7, 0.5]))
    (tmp_path / "switches.inc").write_text(".control\n" + "".join(
        f"set {name}_fingers = ( x{index} )\n" for index, name in enumerate(switches.SWITCHES, 1)) + ".endc\n")
    fails(tmp_path, capsys, "does not name the transfer switches")


def test_post_fast_missing_switches(tmp_path, capsys):
    write_raw(tmp_path / "fast.raw", fast_columns([1, 3, 7, 0.5]))
    assert post.main(["fast", "--dir", str(tmp_path), "--netlist", str(CORE),
                      "--switches", str(tmp_path / "absent.inc")]) != 0
    assert "no switch include" in capsys.readouterr().err


def test_post_without_run_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["fast", *switch_arguments(tmp_path)]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
