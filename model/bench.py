import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from model import blocks, params, pump, spice, whole

ROOT = Path(__file__).resolve().parent.parent
STATE_FILES = [ROOT / "benches" / "state_fast.inc", ROOT / "benches" / "pump_state.inc"]
FREQUENCY = {"fast": 20e6, "slow": 1e6}
LOADS = {"fast": np.array([0, 2, 5, 10, 15, 20, 25, 30, 40, 50, 60, 75, 90, 100]) * 1e-6,
         "slow": np.array([0, 0.5, 1, 2, 3, 4, 5, 6, 8, 10]) * 1e-6}
STANDBY = 2e-6
FULL = 50e-6


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise pump.ModelError(f"the bench needs {', '.join(missing)} from signoff")
    return {name: os.environ[name] for name in names}


# BLOCK SIMULATIONS

def block_parameters(env, folder):
    """Every parameter of both ranges from the block decks at this corner."""
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    vdd = float(env["SIGNOFF_VDD"])

    capacitance = blocks.capacitances(spice.run(folder, "flying", blocks.capacitor_deck(header, netlist)))
    ranges = {}
    for name, slow, load in (("fast", False, FULL), ("slow", True, STANDBY)):
        period = 1 / FREQUENCY[name]
        # The forced levels are those of ideal switches and capacitors at the range's load.
        guess = pump.Pump(vdd=vdd, frequency=FREQUENCY[name], swing=vdd, flying=capacitance,
                          parasitic=np.zeros(pump.STAGES), drawn=np.zeros(pump.STAGES),
                          drawn_high=np.zeros(pump.STAGES), drawn_out=0.0, ron=np.zeros(pump.SWITCHES),
                          on_time=np.full(pump.SWITCHES, period / 4), overhead=0.0, leakage=0.0)
        low, high = pump.stage_levels(guess, load)
        spice.run(folder, f"forced_{name}", blocks.forced_deck(header, netlist, text, vdd, slow, low, high))
        found = blocks.forced_figures(Path(folder) / f"forced_{name}.raw", vdd, period,
                                      blocks.PERIODS[slow], capacitance, low, high)
        ranges[name] = {
            "vdd": vdd, "frequency": FREQUENCY[name], "swing": found["swing"],
            "flying": capacitance, "parasitic": found["parasitic"], "drawn": found["drawn"],
            "drawn_high": found["drawn_high"], "drawn_out": found["drawn_out"],
            "ron": np.zeros(pump.SWITCHES), "on_time": found["on_time"], "overhead": found["overhead"],
            "leakage": 0.0, "dead_gap": found["dead_gap"], "gate_offset": found["gate_offset"],
        }

    # Each switch is measured at the levels that the model gives with ideal switches at the
    # range's own load, so the on-resistance follows the stage levels.
    for name, load in (("fast", FULL), ("slow", STANDBY)):
        found = ranges[name]
        first = params.pump_of(found)
        low, high = pump.stage_levels(first, load)
        drop = pump.stage_drop(first, load)
        output = pump.vout_peak(first, load)
        sources = [vdd, *(high + drop / 2)]
        references = [0.0, 0.0, low[0], output]
        gates = [reference + offset for reference, offset in zip(references, found["gate_offset"])]
        deck = blocks.switch_deck(header, netlist, sources, gates)
        found["ron"] = blocks.on_resistances(spice.run(folder, f"switches_{name}", deck))

    # The stopped pump holds its highest level, the slow range's at no load.
    top = pump.vout_peak(params.pump_of(ranges["slow"]), 0.0)
    loss = blocks.leakage(spice.run(folder, "stopped", blocks.leakage_deck(header, netlist, vdd, top)))
    for found in ranges.values():
        found["leakage"] = loss
    return ranges


# MODEL FIGURES

def model_figures(ranges):
    fast = params.pump_of(ranges["fast"])
    slow = params.pump_of(ranges["slow"])
    settled = pump.vout(fast, FULL)
    figures = {
        "model_vout_v": settled,
        "model_ripple_mv": 1e3 * pump.ripple(fast, FULL),
        "model_efficiency_pct": 100 * pump.efficiency(fast, FULL),
        "model_startup_us": 1e6 * pump.startup_time(fast, FULL, settled),
        "model_restart_us": 1e6 * pump.restart_time(fast, FULL),
        "model_hold_up_us": 1e6 * pump.hold_up_time(fast, STANDBY, pump.vout(fast, STANDBY)),
        "model_hold_up_full_us": 1e6 * pump.hold_up_time(fast, FULL, settled),
        "model_max_load_ua": 1e6 * pump.max_load(fast),
        "model_slow_vout_v": pump.vout(slow, STANDBY),
        "model_slow_supply_ua": 1e6 * pump.supply_current(slow, STANDBY),
        "dead_gap_ns": 1e9 * ranges["fast"]["dead_gap"],
        "on_time_ns": 1e9 * min(ranges["fast"]["on_time"]),
        "stopped_leakage_na": 1e9 * ranges["fast"]["leakage"],
    }
    for j, value in enumerate(ranges["fast"]["ron"]):
        figures[f"ron_m{j + 1}_ohm"] = value
    for k in range(pump.STAGES):
        figures[f"flying_c{k + 1}_pf"] = 1e12 * ranges["fast"]["flying"][k]
        figures[f"parasitic_c{k + 1}_pf"] = 1e12 * ranges["fast"]["parasitic"][k]
    figures["overhead_pc"] = 1e12 * ranges["fast"]["overhead"]
    return figures


def curves(ranges):
    """Output, efficiency and supply against load in both ranges, for the datasheet."""
    found = {}
    for name in ("fast", "slow"):
        model = params.pump_of(ranges[name])
        loads = LOADS[name]
        found[name] = {
            "load_ua": list(1e6 * loads),
            "vout_v": [pump.vout(model, load) for load in loads],
            "efficiency_pct": [100 * pump.efficiency(model, load) if load > 0 else 0.0 for load in loads],
            "supply_ua": [1e6 * pump.supply_current(model, load) for load in loads],
        }
    return found


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    ranges = block_parameters(env, folder)
    params.write(folder / "model_params.json", ranges)
    ranges = params.read(folder / "model_params.json")
    figures = model_figures(ranges)
    fast = params.pump_of(ranges["fast"])

    # WHOLE PUMP
    output = spice.run(folder, "pump", whole.pump_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], STATE_FILES))
    steps = whole.results(output)
    comparison = []
    for load, cap, transistors, drift in steps:
        model = pump.vout(fast.replace(cout=cap), load)
        comparison.append({"load_ua": 1e6 * load, "cout_pf": 1e12 * cap, "model_v": model,
                           "transistor_v": transistors, "drift_mv": drift})
        tag = f"{1e6 * load:g}ua"
        figures[f"model_vout_{tag}"] = model
        figures[f"transistor_vout_{tag}"] = transistors
    full = next(row for row in comparison if row["load_ua"] == 1e6 * FULL and row["cout_pf"] == 100)
    figures["transistor_vout_v"] = full["transistor_v"]
    figures["vout_error_pct"] = 100 * abs(full["model_v"] - full["transistor_v"]) / full["transistor_v"]

    record = {"corner": env["SIGNOFF_CORNER"], "vdd": float(env["SIGNOFF_VDD"]), "figures": figures,
              "comparison": comparison, "curves": curves(ranges),
              "startup": startup_curve(fast, figures["model_vout_v"])}
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"model_cpu_s = {sum(use.ru_utime + use.ru_stime for use in used):.1f}")


def startup_curve(model, settled):
    peaks = pump.run_periods(model, FULL, np.zeros(pump.STAGES), 0.0, 200)
    times = (np.arange(peaks.size) + 1 + 2) * model.period
    means = peaks + pump.vout(model, FULL) - pump.vout_peak(model, FULL)
    return {"time_us": list(1e6 * times), "vout_v": list(means), "settled_v": settled}


if __name__ == "__main__":
    try:
        main()
    except (pump.ModelError, MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
