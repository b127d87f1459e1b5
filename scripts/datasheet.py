import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Run as a file, the script would not find the project's measure package.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError, raw  # noqa: E402
from measure.startup import last_rise  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STARTUP_CORNER = "ss_cold"
STARTUP_FOLDER = "startup/ss_cold_vdd_1.08"
FULL_LOAD_UA = 50.0
STANDBY_LOAD_UA = 2.0
COMPARISON_LOADS = ((50.0, 100.0), (75.0, 10.0), (25.0, 10.0), (10.0, 10.0))
SUPPLY_TOLERANCE = 1e-3
EXTRACTED_CORE = "* pump_core, extracted by Magic"
PIXELS = (6.0, 4.0)
DPI = 100

MODEL_FIGURES = (
    ("model_vout_v", "output, fast range, 50 uA", "V"),
    ("model_ripple_mv", "ripple peak to peak, fast range, 50 uA", "mV"),
    ("model_efficiency_pct", "efficiency, fast range, 50 uA", "%"),
    ("model_startup_us", "start-up from enable to 90 % of the settled output, fast range, 50 uA", "us"),
    ("model_restart_us", "restart from 2.9 V to 90 % of the settled output, fast range, 50 uA", "us"),
    ("model_hold_up_us", "hold-up above 2.9 V with the pump stopped, 2 uA", "us"),
    ("model_hold_up_full_us", "hold-up above 2.9 V with the pump stopped, 50 uA", "us"),
    ("model_slow_vout_v", "output, slow range, 2 uA", "V"),
    ("model_slow_supply_ua", "supply current, slow range, 2 uA", "uA"),
)
CURVE_KEYS = ("load_ua", "vout_v", "efficiency_pct", "supply_ua")
# A command bench that simulates no cell of the configuration is recorded as configured.
NETLISTS = {"layout": "extracted layout", "schematic": "schematic", "configured": "the bench's own"}
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


class DatasheetError(Exception):
    """A file or figure of the run that is missing, garbled or inconsistent."""


# NUMBERS

def number(value, where):
    """A finite float from a CSV cell, a printed token or a JSON value."""
    if isinstance(value, bool) or value is None:
        raise DatasheetError(f"{where}: {value!r} is not a number")
    if isinstance(value, str):
        try:
            value = float(value.strip())
        except ValueError:
            raise DatasheetError(f"{where}: {value!r} is not a number") from None
    if not isinstance(value, (int, float)):
        raise DatasheetError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {value!r} is not a finite number")
    return value


def shown(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:#.4g}".rstrip(".")


def condition_text(conditions):
    return ", ".join(f"{key} {value}" for key, value in conditions)


# LIMITS

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_specs(config):
    """Every [[spec]] of the configuration and the files that it includes, by name, and the corner names."""
    specs, corners, benches = {}, {}, set()
    pending = [(config, True)]
    while pending:
        path, own = pending.pop(0)
        text = read_toml(path)
        includes = text.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            pending.append((ROOT / include, False))
        corners.update({corner["name"]: corner.get("vdd") for corner in text.get("corner", [])})
        benches.update(bench["name"] for bench in text.get("bench", []))
        for spec in text.get("spec", []):
            if spec["name"] in specs:
                raise DatasheetError(f"{path}: row {spec['name']} is defined twice")
            if "statistic" in spec:
                raise DatasheetError(f"{path}: row {spec['name']} is judged by a statistic, which this script does not print")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{path}: row {spec['name']} has no limit")
            specs[spec["name"]] = dict(spec, project=own, source=path)
    if not specs:
        raise DatasheetError(f"{config}: no [[spec]] rows")
    # A row whose bench is not in the configuration yet is printed as not built, and needs no figure.
    for spec in specs.values():
        spec["built"] = spec["figure"].split(".")[0] in benches
    return specs, corners


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def margin(spec, value):
    """Distance inside the nearest limit, negative when the value misses it."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst(spec, values):
    """The value with the least margin to the row's limits."""
    if not values:
        raise DatasheetError(f"row {spec['name']}: no value to pick the worst from")
    return min(values, key=lambda value: margin(spec, value))


# VALUES

def parse_where(text, corners, where):
    """Corner, sample number or None, and the sorted key=value conditions of a values.csv location."""
    words = text.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{where}: {text!r} does not start with a corner ({', '.join(corners)})")
    corner, rest, sample = words[0], words[1:], None
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise DatasheetError(f"{where}: {text!r} has no sample number")
        sample, rest = int(rest[1]), rest[2:]
    conditions = []
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"{where}: {word!r} in {text!r} is not key=value")
        conditions.append((key, f"{number(value, where):g}"))
    return corner, sample, tuple(sorted(conditions))


def read_values(path, specs, corners):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (the run did not finish)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        expected = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames != expected:
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {expected}")
        records = []
        for line, entry in enumerate(reader, start=2):
            where = f"{path}:{line}"
            if None in entry or any(entry[key] is None for key in expected):
                raise DatasheetError(f"{where}: expected {len(expected)} columns")
            name = entry["row"]
            if name not in specs:
                raise DatasheetError(f"{where}: row {name} is in no [[spec]] of the configuration")
            unit = specs[name].get("unit", "")
            if entry["unit"] and unit and entry["unit"] != unit:
                raise DatasheetError(f"{where}: row {name} in {entry['unit']}, the configuration says {unit}")
            if entry["netlist"] not in NETLISTS:
                raise DatasheetError(f"{where}: netlist {entry['netlist']!r} is none of {', '.join(NETLISTS)}")
            corner, sample, conditions = parse_where(entry["where"], corners, where)
            records.append({"row": name, "corner": corner, "sample": sample, "conditions": conditions,
                            "value": number(entry["value"], where), "netlist": entry["netlist"]})
    if not records:
        raise DatasheetError(f"{path}: no values")
    return records


# RUN FOLDERS

def printed(folder, name):
    """A figure that the bench printed as 'name = value' in run.log or post.log of one run folder."""
    logs = [folder / "run.log", folder / "post.log"]
    if not any(log.is_file() for log in logs):
        raise DatasheetError(f"{folder}: no run.log or post.log")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    found = []
    for log in logs:
        if log.is_file():
            for line, text in enumerate(log.read_text(errors="replace").splitlines(), start=1):
                match = pattern.match(text)
                if match:
                    found.append(number(match.group(1), f"{log}:{line}: {name}"))
    if not found:
        raise DatasheetError(f"{folder}: {name} is printed in neither run.log nor post.log")
    if len(set(found)) > 1:
        raise DatasheetError(f"{folder}: {name} is printed with {len(set(found))} different values")
    return found[0]


def deck_supply(folder):
    """The supply of one run, from the last .param vdd of its deck, where signoff sets the corner's."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no such deck")
    values = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", deck.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if not values:
        raise DatasheetError(f"{deck}: no .param vdd")
    return number(values[-1], f"{deck}: vdd")


def run_netlist(folder):
    """How the pump of one run folder was simulated, from the cells that signoff wrote for it."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells}: no such file, so the netlist of the run is unknown")
    text = cells.read_text(errors="replace")
    if not re.search(r"^\.subckt\s+pump_core\s", text, flags=re.MULTILINE | re.IGNORECASE):
        raise DatasheetError(f"{cells}: holds no pump_core")
    if EXTRACTED_CORE in text:
        return "extracted core, schematic generator"
    return "schematic"


def bench_netlist(spec_folder, bench, word):
    """The netlist column of a row: what signoff recorded, with the core's extraction made explicit."""
    cells = sorted((spec_folder / bench).glob("*/cells.spice"))
    if word != "schematic" or not cells:
        return NETLISTS[word]
    kinds = set()
    for path in cells:
        text = path.read_text(errors="replace")
        if not re.search(r"^\.subckt\s+pump_core\s", text, flags=re.MULTILINE | re.IGNORECASE):
            kinds.add("no core")
        elif EXTRACTED_CORE in text:
            kinds.add("extracted")
        else:
            kinds.add("schematic")
    if len(kinds) > 1:
        raise DatasheetError(f"{spec_folder / bench}: its runs mix netlists ({', '.join(sorted(kinds))})")
    if kinds.pop() == "extracted":
        return "extracted core, schematic generator"
    return "schematic"


def read_model(folder, corner):
    path = folder / "model.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")

    def refuse(constant):
        raise DatasheetError(f"{path}: {constant} is not a number")

    try:
        record = json.loads(path.read_text(), parse_constant=refuse)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("corner", "vdd", "figures", "comparison", "curves", "startup"):
        if key not in record:
            raise DatasheetError(f"{path}: no {key}")
    if record["corner"] != corner:
        raise DatasheetError(f"{path}: written for corner {record['corner']!r}, found under {corner}")

    model = {"path": path, "vdd": number(record["vdd"], f"{path}: vdd"), "figures": {}}
    for name, _, _ in MODEL_FIGURES:
        if name not in record["figures"]:
            raise DatasheetError(f"{path}: no figure {name}")
        model["figures"][name] = number(record["figures"][name], f"{path}: {name}")

    comparison = {}
    for index, entry in enumerate(record["comparison"]):
        where = f"{path}: comparison {index}"
        values = {key: number(entry.get(key), f"{where} {key}")
                  for key in ("load_ua", "cout_pf", "model_v", "transistor_v", "drift_mv")}
        comparison[(values["load_ua"], values["cout_pf"])] = values
    model["comparison"] = []
    for load, cout in COMPARISON_LOADS:
        if (load, cout) not in comparison:
            raise DatasheetError(f"{path}: no comparison at {load:g} uA on {cout:g} pF")
        model["comparison"].append(comparison[(load, cout)])

    model["curves"] = {}
    for name in ("fast", "slow"):
        curve = record["curves"].get(name)
        if not isinstance(curve, dict):
            raise DatasheetError(f"{path}: no {name} curve")
        model["curves"][name] = vectors(curve, CURVE_KEYS, f"{path}: {name} curve")
    start = record["startup"]
    model["startup"] = vectors(start, ("time_us", "vout_v"), f"{path}: startup")
    model["startup"]["settled_v"] = number(start.get("settled_v"), f"{path}: startup settled_v")
    return model


def vectors(record, keys, where):
    found = {}
    for key in keys:
        values = record.get(key)
        if not isinstance(values, list) or len(values) < 2:
            raise DatasheetError(f"{where}: {key} is not a list of at least two numbers")
        found[key] = np.array([number(value, f"{where} {key}[{index}]") for index, value in enumerate(values)])
    lengths = {len(values) for values in found.values()}
    if len(lengths) > 1:
        raise DatasheetError(f"{where}: {', '.join(keys)} differ in length")
    return found


def check_supply(folder, expected, what):
    supply = deck_supply(folder)
    if abs(supply - expected) > SUPPLY_TOLERANCE:
        raise DatasheetError(f"{folder}: ran at {supply:g} V, the model of {what} at {expected:g} V")
    return supply


# GATHERING

def gather(run, config):
    spec_folder = run / "spec"
    if not spec_folder.is_dir():
        raise DatasheetError(f"{spec_folder}: no such folder")
    specs, corners = read_specs(config)
    if tuple(corners) != CORNERS:
        raise DatasheetError(f"{config}: corners {list(corners)}, expected {list(CORNERS)}")
    records = read_values(spec_folder / "values.csv", specs, corners)

    data = {"run": run, "specs": specs, "records": records, "models": {}, "slow": {}, "fast": {},
            "supplies": {name: number(vdd, f"{config}: corner {name} vdd") for name, vdd in corners.items()}}
    data["netlists"] = {}
    for name in sorted({record["row"] for record in records}):
        bench = specs[name]["figure"].split(".")[0]
        words = sorted({record["netlist"] for record in records if record["row"] == name})
        data["netlists"][name] = ", ".join(bench_netlist(spec_folder, bench, word) for word in words)

    for corner in CORNERS:
        model = read_model(spec_folder / "model" / corner, corner)
        model["netlist"] = run_netlist(spec_folder / "model" / corner)
        data["models"][corner] = model
        slow = spec_folder / "slow" / corner
        data["slow"][corner] = {"vout": printed(slow, "vout"), "netlist": run_netlist(slow),
                                "vdd": check_supply(slow, model["vdd"], corner)}
        fast = spec_folder / "fast" / corner
        data["fast"][corner] = {"efficiency_pct": printed(fast, "efficiency_pct"), "netlist": run_netlist(fast),
                                "vdd": check_supply(fast, model["vdd"], corner)}

    folder = spec_folder / STARTUP_FOLDER
    try:
        plot = raw.load(folder / "startup.raw", ["vout", "en", "vdd"])
        time, vout, en, vdd = plot.time(), plot.vector("vout"), plot.vector("en"), plot.vector("vdd")
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    enable = last_rise(time, en - vdd / 2)
    if enable is None:
        raise DatasheetError(f"{folder / 'startup.raw'}: en never rises")
    after = time >= enable
    data["startup"] = {"time_us": 1e6 * (time[after] - enable), "vout_v": vout[after],
                       "settled_v": printed(folder, "settled_v"), "startup_us": printed(folder, "startup_us"),
                       "vdd": deck_supply(folder), "netlist": run_netlist(folder)}
    return data


# TABLES

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        if len(row) != len(header):
            raise DatasheetError(f"table row {row} has {len(row)} cells, its header {len(header)}")
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return "\n".join(lines) + "\n"


def row_label(name, spec):
    return f"``{name}``" + (" (stretch)" if spec.get("stretch") else "") + (" (project)" if spec["project"] else "")


def electrical_rows(data):
    specs, records = data["specs"], data["records"]
    groups = {}
    for record in records:
        groups.setdefault((record["row"], record["conditions"]), []).append(record)

    order = sorted(specs, key=lambda name: specs[name]["project"])
    rows = []
    for (name, conditions), group in sorted(groups.items(), key=lambda item: (order.index(item[0][0]), item[0][1])):
        spec = specs[name]
        expected = spec.get("corners", ["tt"] if spec.get("samples") else list(CORNERS))
        cells, values = [], []
        for corner in CORNERS:
            at_corner = [record for record in group if record["corner"] == corner]
            if corner not in expected:
                if at_corner:
                    raise DatasheetError(f"row {name}: a figure at {corner}, which the row does not name")
                cells.append("")
                continue
            samples = [record for record in at_corner if record["sample"] is not None]
            if spec.get("samples"):
                numbers = sorted({record["sample"] for record in samples})
                if len(numbers) != spec["samples"] or len(samples) != len(at_corner):
                    raise DatasheetError(f"row {name}: {len(numbers)} mismatch samples at {corner}, "
                                         f"the row asks for {spec['samples']}")
            elif samples or len(at_corner) != 1:
                raise DatasheetError(f"row {name}{' at ' + condition_text(conditions) if conditions else ''}: "
                                     f"{len(at_corner)} figures at {corner}, expected one")
            found = [record["value"] for record in at_corner]
            if not found:
                raise DatasheetError(f"row {name}{' at ' + condition_text(conditions) if conditions else ''}: "
                                     f"no figure at {corner}")
            value = worst(spec, found)
            values += found
            cells.append(shown(value))

        label = row_label(name, spec)
        where = condition_text(conditions)
        if spec.get("samples"):
            where = ", ".join(filter(None, [where, f"worst of {spec['samples']} samples"]))
        status = "met" if all(margin(spec, value) >= 0 for value in values) else "missed"
        rows.append([label, f"``{spec['figure']}``",
                     where, limit_text(spec), *cells, status, data["netlists"][name]])

    missing = [name for name in specs if name not in {record["row"] for record in records}]
    unbuilt = [name for name in missing if not specs[name]["built"]]
    missing = [name for name in missing if specs[name]["built"]]
    if missing:
        raise DatasheetError(f"values.csv has no figure of the rows {', '.join(missing)}")
    for name in unbuilt:
        spec = specs[name]
        label = row_label(name, spec)
        rows.append([label, f"``{spec['figure']}``", "", limit_text(spec), "", "", "", "not built", ""])
    return rows


def comparison_rows(data):
    rows = []
    for corner in CORNERS:
        model = data["models"][corner]
        for entry in model["comparison"]:
            error = 100 * (entry["model_v"] - entry["transistor_v"]) / entry["transistor_v"]
            rows.append([corner, f"{model['vdd']:g}", f"{entry['load_ua']:g}", f"{entry['cout_pf']:g}",
                         f"{entry['model_v']:.3f}", f"{entry['transistor_v']:.3f}", f"{error:+.2f}",
                         f"{entry['drift_mv']:.2f}"])
    return rows


def model_rows(data):
    rows = []
    for name, about, unit in MODEL_FIGURES:
        rows.append([about, unit, *(shown(data["models"][corner]["figures"][name]) for corner in CORNERS)])
    return rows


def results_text(data, run_name):
    models = data["models"]
    netlists = sorted({model["netlist"] for model in models.values()})
    parts = [
        f".. Generated by scripts/datasheet.py from the sign-off run of {run_name}. Do not edit.\n",
        "Electrical characteristics\n~~~~~~~~~~~~~~~~~~~~~~~~~~\n",
        f"Every figure comes from the sign-off run of {run_name} (its ``spec/values.csv``). "
        "Each corner column gives the figure at that corner. A mismatch row gives its worst sample. "
        "Conditions name the parameters that the row sets on top of the corner, so a row without a supply "
        f"runs at the corner's own supply ({', '.join(f'{c} {v:g} V' for c, v in data['supplies'].items())}). "
        "The netlist column says how the pump was simulated. "
        "\"extracted core, schematic generator\" is a run with ``pump_core`` from its extracted layout "
        "(capacitance only) and the clock generator, the logic and the bench's kit cells from their schematics. "
        "\"the bench's own\" marks a command bench that simulates no cell of the configuration, "
        "such as the logic's Icarus benches and its OpenROAD flow.\n",
        list_table(["Row", "Figure", "Conditions", "Limit", *CORNERS, "Status", "Netlist"],
                   electrical_rows(data), widths=[14, 14, 16, 12, 7, 7, 7, 7, 16]),
        "Model against transistors\n~~~~~~~~~~~~~~~~~~~~~~~~~\n",
        "The model's output voltage beside one whole-pump transistor run of the model bench at each corner, "
        "fast range, at the corner's own supply. The transistor run steps its load through the four points, "
        "50 uA on 100 pF first and the others on 10 pF. The error is the model less the transistors, "
        "as a share of the transistors, and the drift is the transistor output's drift over its window. "
        f"Transistor netlist: {', '.join(netlists)}.\n",
        list_table(["Corner", "Supply (V)", "Load (uA)", "Cout (pF)", "Model (V)", "Transistors (V)",
                    "Error (%)", "Transistor drift (mV)"], comparison_rows(data)),
        "Model figures\n~~~~~~~~~~~~~\n",
        "These figures come from the model alone, with its parameters taken from the block simulations "
        "of the model bench at the same corner and supply. No transistor run checks them. Each hold-up "
        "starts from the fast range's output at its load.\n",
        list_table(["Model figure", "Unit", *(f"{corner} ({models[corner]['vdd']:g} V)" for corner in CORNERS)],
                   model_rows(data), widths=[46, 9, 15, 15, 15]),
    ]
    return "\n".join(parts)


# PLOTS

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (make setup installs it)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def footer(figure, run_name, text):
    figure.text(0.01, 0.01, f"{text}.\nRun {run_name}.", fontsize=6.5, color="0.3")


def output_plot(plt, data, run_name, path):
    figure, (fast, slow) = plt.subplots(1, 2, figsize=PIXELS, dpi=DPI)
    for corner in CORNERS:
        model = data["models"][corner]
        label = f"{corner} {model['vdd']:g} V"
        curve = model["curves"]["fast"]
        fast.plot(curve["load_ua"], curve["vout_v"], color=COLOURS[corner], label=f"{label} model")
        points = model["comparison"]
        fast.plot([entry["load_ua"] for entry in points], [entry["transistor_v"] for entry in points], "o",
                  color=COLOURS[corner], markersize=4, label=f"{label} transistors")
        curve = model["curves"]["slow"]
        slow.plot(curve["load_ua"], curve["vout_v"], color=COLOURS[corner], label=f"{label} model")
        slow.plot([STANDBY_LOAD_UA], [data["slow"][corner]["vout"]], "o", color=COLOURS[corner], markersize=4,
                  label=f"{label} transistors")
    load_axes(fast, slow, "Slow range, 1 MHz", "Output (V)")
    fast.legend(fontsize=5.5, loc="lower left")
    netlists = sorted({data["models"][c]["netlist"] for c in CORNERS} | {data["slow"][c]["netlist"] for c in CORNERS})
    footer(figure, run_name, f"Lines model, points transistors ({', '.join(netlists)}), 100 pF "
                             "(10 pF at 75, 25 and 10 uA)")
    finish(plt, figure, path)


def load_axes(fast, slow, slow_title, label):
    fast.set_title("Fast range, 20 MHz", fontsize=9)
    slow.set_title(slow_title, fontsize=9)
    for axes in (fast, slow):
        axes.set_xlabel("Load current (uA)", fontsize=8)
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    fast.set_ylabel(label, fontsize=8)


def efficiency_plot(plt, data, run_name, path):
    figure, (fast, slow) = plt.subplots(1, 2, figsize=PIXELS, dpi=DPI)
    for corner in CORNERS:
        model = data["models"][corner]
        label = f"{corner} {model['vdd']:g} V"
        curve = model["curves"]["fast"]
        fast.plot(curve["load_ua"], curve["efficiency_pct"], color=COLOURS[corner], label=f"{label} model")
        fast.plot([FULL_LOAD_UA], [data["fast"][corner]["efficiency_pct"]], "o", color=COLOURS[corner],
                  markersize=4, label=f"{label} transistors")
        curve = model["curves"]["slow"]
        slow.plot(curve["load_ua"], curve["efficiency_pct"], color=COLOURS[corner], label=f"{label} model")
    load_axes(fast, slow, "Slow range, 1 MHz, model only", "Efficiency (%)")
    fast.legend(fontsize=5.5, loc="lower right")
    netlists = sorted({data["fast"][c]["netlist"] for c in CORNERS})
    footer(figure, run_name, f"Lines model, points transistors of the fast bench ({', '.join(netlists)}), 100 pF")
    finish(plt, figure, path)


def startup_plot(plt, data, run_name, path):
    measured, model = data["startup"], data["models"][STARTUP_CORNER]
    figure, axes = plt.subplots(figsize=PIXELS, dpi=DPI)
    supply = f"{STARTUP_CORNER} {measured['vdd']:g} V"
    axes.plot(measured["time_us"], measured["vout_v"], color="tab:blue", linewidth=0.8,
              label=f"{supply} transistors, {measured['startup_us']:.2f} us to 90 %")
    axes.axhline(0.9 * measured["settled_v"], color="tab:blue", linestyle="--", linewidth=0.8,
                 label=f"90 % of {measured['settled_v']:.3f} V, transistors")
    start = model["startup"]
    axes.plot(start["time_us"], start["vout_v"], color="tab:orange",
              label=f"{STARTUP_CORNER} {model['vdd']:g} V model, "
                    f"{model['figures']['model_startup_us']:.2f} us to 90 %")
    axes.axhline(0.9 * start["settled_v"], color="tab:orange", linestyle=":", linewidth=0.8,
                 label=f"90 % of {start['settled_v']:.3f} V, model")
    axes.set_xlim(0, measured["time_us"][-1])
    axes.set_xlabel("Time from en rising (us)", fontsize=8)
    axes.set_ylabel("vout (V)", fontsize=8)
    axes.set_title("Start-up from a discharged output, fast range, 50 uA, 100 pF", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6.5, loc="lower right")
    footer(figure, run_name, f"Transistors {measured['netlist']}, run folder spec/{STARTUP_FOLDER}")
    finish(plt, figure, path)


def finish(plt, figure, path):
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables and plots from a sign-off run of kohva.toml.")
    parser.add_argument("run", nargs="?", default="build/signoff/kohva", help="run folder (default %(default)s)")
    parser.add_argument("out", nargs="?", default="doc", help="output folder (default %(default)s)")
    parser.add_argument("--name", help="words that name the run, such as the commit it ran on (default: its folder)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "kohva.toml"),
                        help="configuration with the rows and limits (default signoff/kohva.toml)")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)
    try:
        if not run.is_dir():
            raise DatasheetError(f"{run}: no such run folder")
        data = gather(run, Path(arguments.config))
        name = arguments.name or arguments.run
        text = results_text(data, name)
        plt = pyplot()
        out.mkdir(parents=True, exist_ok=True)
        (out / "datasheet_results.rst").write_text(text)
        output_plot(plt, data, name, out / "datasheet_output.png")
        efficiency_plot(plt, data, name, out / "datasheet_efficiency.png")
        startup_plot(plt, data, name, out / "datasheet_startup.png")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
