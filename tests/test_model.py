import json

import numpy as np
import pytest

from model import params, pump, spice
from model.pump import ModelError, Pump


def ideal(**changes):
    values = dict(vdd=1.2, frequency=20e6, swing=1.2, flying=np.full(3, 12e-12), parasitic=np.zeros(3),
                  drawn=np.zeros(3), drawn_high=np.zeros(3), drawn_out=0.0, ron=np.zeros(4),
                  on_time=np.full(4, 20e-9), overhead=0.0, leakage=0.0)
    values.update(changes)
    return Pump(**values)


# OUTPUT

def test_ideal_pump_gives_the_dickson_level():
    model = ideal()
    assert pump.vout_peak(model, 50e-6) == pytest.approx(4 * 1.2 - 3 * 50e-6 / (20e6 * 12e-12), abs=1e-12)


def test_doubling_capacitance_or_frequency_halves_the_drop():
    base = 4 * 1.2 - pump.vout_peak(ideal(), 50e-6)
    assert 4 * 1.2 - pump.vout_peak(ideal(flying=np.full(3, 24e-12)), 50e-6) == pytest.approx(base / 2)
    assert 4 * 1.2 - pump.vout_peak(ideal(frequency=40e6, on_time=np.full(4, 10e-9)), 50e-6) == pytest.approx(base / 2)


def test_stage_parasitic_lowers_the_level_by_its_ratio():
    model = ideal(parasitic=np.full(3, 3e-12))
    assert pump.ideal_level(model) == pytest.approx(1.2 + 3 * 1.2 * 12 / 15)
    assert pump.vout_peak(model, 0.0) == pytest.approx(1.2 + 3 * 1.2 * 0.8)


def test_drivers_charge_adds_to_every_earlier_switch():
    model = ideal(drawn=np.array([1e-13, 2e-13, 3e-13]), drawn_out=4e-13)
    charges = pump.switch_charges(model, 50e-6)
    assert charges == pytest.approx([2.5e-12 + 1e-12, 2.5e-12 + 9e-13, 2.5e-12 + 7e-13, 2.5e-12 + 4e-13])


def test_settling_residual_known_answers():
    # x = t_on / (Ron Cs) = 2: q / (Cs (e^2 - 1))
    assert pump.settling_residual(1e-12, 1000, 10e-12, 20e-9) == pytest.approx(0.1 / (np.exp(2) - 1))
    # A long time constant leaves q Ron / t_on
    assert pump.settling_residual(1e-12, 1e6, 10e-12, 20e-9) == pytest.approx(1e-12 * 1e6 / 20e-9, rel=2e-3)
    assert pump.settling_residual(1e-12, 0, 10e-12, 20e-9) == 0


def test_on_resistance_lowers_the_output_and_more_when_doubled():
    clean = pump.vout_peak(ideal(), 50e-6)
    slow = pump.vout_peak(ideal(ron=np.full(4, 1000.0)), 50e-6)
    slower = pump.vout_peak(ideal(ron=np.full(4, 2000.0)), 50e-6)
    assert clean > slow > slower


def test_ripple_and_mean_with_ideal_switches():
    # Cout falls by I t_off / Cout while M4 is off, then C3 and Cout drain together.
    model = ideal()
    fall = 50e-6 * 30e-9 / 100e-12
    shared = 50e-6 * 20e-9 / 112e-12
    assert pump.ripple(model, 50e-6) == pytest.approx(fall + shared, rel=1e-3)
    mean = pump.vout_peak(model, 50e-6) - 0.6 * fall / 2 + 0.4 * shared / 2
    assert pump.vout(model, 50e-6) == pytest.approx(mean, abs=1e-5)


def test_switch_resistance_softens_the_ripple():
    assert pump.ripple(ideal(ron=np.full(4, 400.0)), 50e-6) < pump.ripple(ideal(), 50e-6)


def test_output_period_ends_where_it_starts():
    times, values = pump.output_period(ideal(ron=np.full(4, 400.0)), 50e-6)
    assert times[-1] == pytest.approx(50e-9)
    assert values[-1] == pytest.approx(values[0], abs=1e-9)


def test_max_load_meets_the_floor():
    model = ideal()
    # 4.8 V less 3 I / (f C) and the ripple's share reaches 2.9 V near 150 uA
    load = pump.max_load(model)
    assert pump.vout(model, load) == pytest.approx(2.9, abs=1e-6)
    assert 140e-6 < load < 160e-6
    assert pump.max_load(ideal(vdd=0.6, swing=0.6)) == 0.0


# EFFICIENCY

def test_ideal_pump_draws_four_times_its_load():
    model = ideal()
    assert pump.input_charge(model, 50e-6) == pytest.approx(4 * 50e-6 / 20e6)
    assert pump.efficiency(model, 50e-6) == pytest.approx(pump.vout(model, 50e-6) / (4 * 1.2))


def test_overhead_and_parasitic_cost_charge():
    base = pump.input_charge(ideal(), 50e-6)
    assert pump.input_charge(ideal(overhead=1e-12), 50e-6) == pytest.approx(base + 1e-12)
    assert pump.input_charge(ideal(parasitic=np.full(3, 1e-12)), 50e-6) > base


# START-UP AND BURST MODE

def test_period_by_period_chain_settles_to_the_closed_form():
    model = ideal(parasitic=np.full(3, 0.5e-12), ron=np.array([300.0, 300, 300, 400]),
                  drawn=np.array([-3e-14, 1.5e-13, 1.3e-13]), drawn_high=np.array([0, 7e-14, 6e-14]))
    peaks = pump.run_periods(model, 50e-6, np.zeros(3), 0.0, 3000)
    assert peaks[-1] == pytest.approx(pump.vout_peak(model, 50e-6), abs=2e-3)
    # Drivers that give charge back while the plate is low
    model = model.replace(drawn_high=np.array([3e-14, 2.8e-13, 3.3e-13]))
    peaks = pump.run_periods(model, 50e-6, np.zeros(3), 0.0, 3000)
    assert peaks[-1] == pytest.approx(pump.vout_peak(model, 50e-6), abs=2e-3)


def test_startup_counts_the_logic_delay_and_scales_with_capacitance():
    model = ideal(ron=np.full(4, 300.0))
    settled = pump.vout(model, 50e-6)
    start = pump.startup_time(model, 50e-6, settled)
    assert start >= 3 * model.period
    doubled = ideal(ron=np.full(4, 300.0), cout=200e-12)
    assert pump.startup_time(doubled, 50e-6, pump.vout(doubled, 50e-6)) > 1.5 * start


def test_hold_up_known_answer():
    model = ideal(leakage=1e-6)
    assert pump.hold_up_time(model, 1e-6, 4.0) == pytest.approx(100e-12 * 1.1 / 2e-6)
    assert pump.hold_up_time(model, 1e-6, 2.5) == 0


def test_restart_is_quicker_than_start():
    model = ideal(ron=np.full(4, 300.0))
    assert pump.restart_time(model, 50e-6) < pump.startup_time(model, 50e-6, pump.vout(model, 50e-6))


def test_bad_parameters_fail():
    with pytest.raises(ModelError):
        ideal(flying=np.full(2, 12e-12))
    with pytest.raises(ModelError):
        ideal(on_time=np.full(4, 30e-9))
    with pytest.raises(ModelError):
        ideal(ron=np.array([1.0, np.nan, 1, 1]))


# PARAMETER FILE

def ranges():
    model = ideal()
    found = {key: getattr(model, key) for key in Pump.__dataclass_fields__ if key != "cout"}
    found.update(dead_gap=5e-9, gate_offset=np.zeros(4))
    return {"fast": found, "slow": dict(found, frequency=1e6, on_time=np.full(4, 480e-9))}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    params.write(path, ranges())
    back = params.read(path)
    assert pump.vout(params.pump_of(back["fast"]), 50e-6) == pytest.approx(pump.vout(ideal(), 50e-6))
    assert back["slow"]["frequency"] == 1e6


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        params.read(tmp_path / "none.json")


@pytest.mark.parametrize("damage", [
    lambda data: data["fast"].pop("ron"),
    lambda data: data.pop("slow"),
    lambda data: data["fast"].__setitem__("vdd", "1.2"),
    lambda data: data["fast"].__setitem__("flying", [1e-12, 2e-12]),
    lambda data: data["slow"].__setitem__("ron", [1, 2, None, 4]),
    lambda data: data["fast"].__setitem__("overhead", float("nan")),
])
def test_garbled_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "params.json"
    params.write(path, ranges())
    data = json.loads(path.read_text())
    damage(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        params.read(path)


def test_truncated_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    params.write(path, ranges())
    path.write_text(path.read_text()[:200])
    with pytest.raises(ModelError):
        params.read(path)


# NGSPICE OUTPUT

def test_figures_read_each_name_once():
    assert spice.figures("ron0 = 3.5e+02\nother line\nron1 = 1.0e3\n", ["ron0", "ron1"]) == {"ron0": 350.0, "ron1": 1000.0}
    with pytest.raises(ModelError):
        spice.figures("ron0 = 1\n", ["ron0", "ron1"])
    with pytest.raises(ModelError):
        spice.figures("ron0 = 1\nron0 = 2\n", ["ron0"])
    with pytest.raises(ModelError):
        spice.figures("ron0 = abc\n", ["ron0"])
