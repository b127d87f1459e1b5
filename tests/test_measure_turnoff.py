from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, junctions, netlist, post, turnoff
from measure.raw import write_raw

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests/cases/turnoff_core.spice"
DECK = ROOT / "tests/cases/turnoff_deck.cir"
NS = 1e-9


def trace(points, step=0.01):
    """Time in seconds and a piecewise-linear waveform through (ns, V) points, sampled every step ns and at each
    point."""
    corners = np.array([time for time, _ in points])
    time = np.unique(np.concatenate([np.arange(corners[0], corners[-1], step), corners]))
    return time * NS, np.interp(time, corners, [value for _, value in points])


def at(time, points):
    return np.interp(time / NS, [t for t, _ in points], [value for _, value in points])


# A plate low until 10 ns, rising to 1.2 V by 11 ns (10 % at 10.1 ns), falling from 30 to 31 ns (10 % at 30.1 ns)
PLATE = [(0, 0), (10, 0), (11, 1.2), (30, 1.2), (31, 0), (50, 0)]


# PLATE EDGES

def test_plate_edges_at_ten_percent():
    time, plate = trace(PLATE)
    edges = turnoff.plate_edges(time, plate, "plate1")
    assert [edge.rising for edge in edges] == [True, False]
    assert [edge.time / NS for edge in edges] == pytest.approx([10.1, 30.1])
    assert edges[0].describe() == "plate1 rise at 10.1 ns"


def test_plate_edge_from_its_level_before_with_ringing():
    # A plate that rests 0.2 V up before its rise and rings about its high level: 10 % of the 1.2 V swing from 0.2 V
    points = [(0, 0.2), (10, 0.2), (11, 1.4), (11.5, 1.3), (12, 1.45), (12.5, 1.4), (30, 1.4), (50, 1.4)]
    time, plate = trace(points)
    edges = turnoff.plate_edges(time, plate)
    assert len(edges) == 1
    assert edges[0].time / NS == pytest.approx(10.1)


@pytest.mark.parametrize("start, end, expected", [
    (10.5, 50, [30.1]),   # the rise started before the record
    (0, 10.5, []),        # the rise does not end inside it
    (0, 30.5, [10.1]),    # nor the fall
    (10.05, 50, [30.1]),  # the rise is short of 10 % at the start
])
def test_edges_partly_inside_are_skipped(start, end, expected):
    time, plate = trace(PLATE)
    inside = (time >= start * NS) & (time <= end * NS)
    edges = turnoff.plate_edges(time[inside], plate[inside])
    assert [edge.time / NS for edge in edges] == pytest.approx(expected)


def test_flat_plate_has_no_edge():
    time, _ = trace(PLATE)
    assert turnoff.plate_edges(time, np.full(time.size, 1.2)) == []


# MARGINS

def vsg_falling_at(time, start):
    """Vsg of 2 V falling to 0 over 1 ns from start, below 0.3 V 0.85 ns in, and on again from 40 ns."""
    return at(time, [(0, 2), (start, 2), (start + 1, 0), (40, 0), (41, 2), (50, 2)])


@pytest.mark.parametrize("start, expected", [
    (8.0, 10.1 - 8.85),        # off 1.25 ns before the rise
    (9.5, 10.1 - 10.35),       # still on at the rise, off 0.25 ns after it
    (25.0, 10.1 - 25.85),      # off long after the rise
])
def test_margin_known(start, expected):
    time, plate = trace(PLATE)
    vsg = vsg_falling_at(time, start)
    margins = turnoff.off_margins(time, {"M3": vsg}, {"plate2": plate})
    assert turnoff.worst(margins).seconds / NS == pytest.approx(expected)
    assert turnoff.worst(margins).edge.rising


def test_switch_on_to_the_end_counts_to_the_end():
    time, plate = trace(PLATE)
    margins = turnoff.off_margins(time, {"M1": np.full(time.size, 1.0)}, {"plate1": plate})
    assert [margin.seconds / NS for margin in margins] == pytest.approx([10.1 - 50, 30.1 - 50])
    assert "still on" in turnoff.worst(margins).describe()


def test_switch_never_on_before_an_edge_gives_no_margin_there():
    time, plate = trace(PLATE)
    # Off until it turns on at 15 ns and off again from 20 ns: no margin at the rise, 30.1 - 20.85 at the fall
    vsg = at(time, [(0, 0), (15, 0), (16, 2), (20, 2), (21, 0), (50, 0)])
    margins = turnoff.off_margins(time, {"M2": vsg}, {"plate1": plate})
    assert [margin.seconds / NS for margin in margins] == pytest.approx([30.1 - 20.85])


def test_worst_names_switch_and_edge():
    time, plate = trace(PLATE)
    falling = [(0, 1.2), (10, 1.2), (11, 0), (30, 0), (31, 1.2), (50, 1.2)]
    switches = {"M1": vsg_falling_at(time, 5.0), "M3": vsg_falling_at(time, 9.0), "M4": vsg_falling_at(time, 7.0)}
    worst = turnoff.worst(turnoff.off_margins(time, switches, {"plate1": plate, "plate2": at(time, falling)}))
    assert worst.switch == "M3"
    assert worst.edge.plate == "plate1"
    assert worst.seconds / NS == pytest.approx(10.1 - 9.85)
    assert worst.describe().startswith("M3 at the plate1 rise at 10.1 ns: 0.25 ns (off")


def test_source_is_the_higher_channel_terminal():
    assert turnoff.source_gate(np.array([3.0, 2.0]), np.array([2.0, 3.5]), np.array([1.0, 1.0])) == pytest.approx(
        [2.0, 2.5])


@pytest.mark.parametrize("plates, match", [
    ({"plate1": "flat"}, "plate1 has no whole edge"),
    ({"plate1": "partial"}, "plate1 has no whole edge"),
    ({}, "no plate"),
])
def test_window_without_plate_edge_fails(plates, match):
    time, plate = trace(PLATE)
    window = time < 10.5 * NS
    time, plate = time[window], plate[window]
    given = {name: np.full(time.size, 1.2) if kind == "flat" else plate for name, kind in plates.items()}
    with pytest.raises(MeasureError, match=match):
        turnoff.off_margins(time, {"M1": vsg_falling_at(time, 5.0)}, given)


def test_not_a_number_fails():
    time, plate = trace(PLATE)
    vsg = vsg_falling_at(time, 5.0)
    vsg[100] = np.nan
    with pytest.raises(MeasureError, match="Vsg of M1 is not a number"):
        turnoff.off_margins(time, {"M1": vsg}, {"plate1": plate})
    plate[50] = np.inf
    with pytest.raises(MeasureError, match="plate1 is not a number"):
        turnoff.off_margins(time, {"M1": vsg_falling_at(time, 5.0)}, {"plate1": plate})


def test_no_switch_ever_off_fails():
    time, plate = trace(PLATE)
    with pytest.raises(MeasureError, match="no switch turns off"):
        turnoff.off_margins(time, {"M1": np.zeros(time.size)}, {"plate1": plate})


# JUNCTIONS

def test_junctions_from_the_cells():
    library = netlist.read([CELLS], DECK)
    latch = [(j.node.removeprefix("xdut.xcore."), j.bulk.removeprefix("xdut.xcore."), j.pmos)
             for j in junctions.junctions(library, junctions.LATCH_CELLS, junctions.LATCH_PORTS)]
    assert sorted(latch) == sorted([
        ("pull_up2", "n2", True), ("pull_up2_n", "n2", True), ("pull_down2", "0", False), ("pull_down2_n", "0", False),
        ("pull_up3", "n3", True), ("pull_up3_n", "n3", True), ("pull_down3", "n1", False),
        ("pull_down3_n", "n1", False), ("g4_n", "vout", True), ("g4", "vout", True),
    ])
    gates = [(j.node.removeprefix("xdut.xcore."), j.bulk.removeprefix("xdut.xcore."), j.pmos)
             for j in junctions.junctions(library, junctions.GATE_CELLS, junctions.GATE_PORTS)]
    assert sorted(gates) == sorted([
        ("g1", "n1", True), ("g1", "0", False), ("g2", "n2", True), ("g2", "plate2", False),
        ("g3", "n3", True), ("g3", "n1", False),
    ])


def test_forward_bias_both_polarities():
    time = np.array([0.0, 1.0, 2.0])
    waves = {"node": np.array([1.0, 3.4, 2.0]), "well": np.array([3.0, 3.0, 3.0]), "body": np.array([0.5, 0.5, 0.5]),
             "low": np.array([0.4, 0.2, 0.6]), "0": np.zeros(3)}
    found = junctions.forward_bias([
        junctions.Junction("node", "well", True, "x1", "shifter_hung"),
        junctions.Junction("low", "body", False, "x2", "shifter_standing"),
    ], waves.__getitem__, time)
    assert [bias.volts for bias in found] == pytest.approx([0.4, 0.3])
    assert [bias.time for bias in found] == [1.0, 1.0]
    worst = junctions.worst(found)
    assert worst.junction.node == "node"
    assert "node against well (n-well, x1 shifter_hung): 0.4 V" in worst.describe()


# BLOCK BENCH POST

BLOCK_DECK = """M3 turn-off block bench
xbuffer2 plate_b vdd plate2 vdd 0 plate_buffer
xhung3 switch_b switch_b_n pull_up3 pull_up3_n n3 0 shifter_hung
xm3 n3 g3 n2 n3 sg13_hv_pmos w=24u l=0.45u ng=4
.end
"""


def test_post_turnoff(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(BLOCK_DECK)
    time, plate = trace(PLATE)
    columns = {"time": time, "v(plate2)": plate, "v(n2)": np.full(time.size, 3.0), "v(n3)": np.full(time.size, 3.0),
               "v(g3)": 3.0 - vsg_falling_at(time, 9.5)}
    write_raw(tmp_path / "turnoff.raw", columns)
    assert post.main(["turnoff", "--dir", str(tmp_path), "--cells", str(CELLS)]) == 0
    out = capsys.readouterr().out
    assert "switch_off_margin_ns = -0.25\n" in out
    assert "# switch_off_margin_ns: M3 at the plate2 rise at 10.1 ns" in out


def test_post_turnoff_missing_vector(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(BLOCK_DECK)
    time, plate = trace(PLATE)
    write_raw(tmp_path / "turnoff.raw", {"time": time, "v(plate2)": plate, "v(n2)": np.full(time.size, 3.0)})
    assert post.main(["turnoff", "--dir", str(tmp_path), "--cells", str(CELLS)]) != 0
    captured = capsys.readouterr()
    assert "no vector" in captured.err
    assert " = " not in captured.out
