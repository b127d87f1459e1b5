import json
import math
from pathlib import Path

import numpy as np

from model.pump import STAGES, SWITCHES, ModelError, Pump

# Every value is in SI units: volts, hertz, farads, coulombs per period, ohms, seconds, amperes.
SIZES = {
    "vdd": None, "frequency": None, "swing": None, "flying": STAGES, "parasitic": STAGES,
    "drawn": STAGES, "drawn_high": STAGES, "drawn_out": None, "ron": SWITCHES,
    "on_time": SWITCHES, "overhead": None, "leakage": None, "dead_gap": None,
    "gate_offset": SWITCHES,
}
RANGES = ("fast", "slow")


def _plain(value):
    return value.tolist() if isinstance(value, np.ndarray) else value


def write(path, ranges):
    Path(path).write_text(json.dumps({name: {key: _plain(value) for key, value in ranges[name].items()}
                                      for name in RANGES}, indent=1))


def read(path):
    """Both ranges' parameters, each checked for presence, size and a finite number."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a table of ranges")
    ranges = {}
    for name in RANGES:
        if name not in data or not isinstance(data[name], dict):
            raise ModelError(f"{path}: no {name} range")
        ranges[name] = {key: _value(path, name, key, data[name].get(key), size) for key, size in SIZES.items()}
    return ranges


def _value(path, name, key, value, size):
    where = f"{path}: {name}.{key}"
    if value is None:
        raise ModelError(f"{where} is missing")
    if size is None:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where} is not a number: {value!r}")
        return float(value)
    if not isinstance(value, list) or len(value) != size:
        raise ModelError(f"{where} needs {size} values")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ModelError(f"{where} holds a value that is not a number: {item!r}")
    return np.array(value, dtype=float)


def pump_of(found):
    return Pump(**{key: found[key] for key in Pump.__dataclass_fields__ if key != "cout"})
