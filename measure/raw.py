from pathlib import Path

import numpy as np

from measure import MeasureError


class Plot:
    """One plot of an ngspice raw file, its vectors found by name in any case."""

    def __init__(self, path, name, names, types, values):
        self.path = Path(path)
        self.name = name
        self.names = names
        self.types = types
        self.values = values
        self.index = {}

        # ngspice writes a node as v(node) and a current as i(name), also for vectors made with let
        for position, raw_name in enumerate(names):
            self.index.setdefault(raw_name, position)
        for prefix in ("v(", "i("):
            for position, raw_name in enumerate(names):
                if raw_name.startswith(prefix) and raw_name.endswith(")"):
                    self.index.setdefault(raw_name[2:-1], position)

    @property
    def points(self):
        return self.values.shape[0]

    def has(self, name):
        return name.lower() in self.index

    def vector(self, name):
        key = name.lower()
        if key not in self.index:
            shown = ", ".join(self.names[:12]) + (", ..." if len(self.names) > 12 else "")
            raise MeasureError(f"{self.path}: no vector {name} (the file has {shown})")
        values = np.array(self.values[:, self.index[key]], dtype=float)
        bad = ~np.isfinite(values)
        if bad.any():
            raise MeasureError(f"{self.path}: vector {name} is not a number at {int(bad.sum())} of {values.size} points")
        return values

    def time(self):
        time = self.vector("time")
        if time.size < 2:
            raise MeasureError(f"{self.path}: {time.size} time point, too few to measure on")
        if np.any(np.diff(time) < 0):
            raise MeasureError(f"{self.path}: time runs backwards")
        if time[-1] <= time[0]:
            raise MeasureError(f"{self.path}: the record spans no time")
        return time

    def require(self, names):
        missing = [name for name in names if not self.has(name)]
        if missing:
            shown = ", ".join(self.names[:12]) + (", ..." if len(self.names) > 12 else "")
            raise MeasureError(f"{self.path}: no vector {', '.join(missing)} (the file has {shown})")


# READING

def read_plots(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data.strip():
        raise MeasureError(f"{path}: the raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
    return plots


def load(path, names=()):
    """The last transient plot of a raw file, holding every vector in names."""
    plots = [plot for plot in read_plots(path) if plot.has("time")]
    if not plots:
        raise MeasureError(f"{path}: no transient plot (no vector time)")
    plot = plots[-1]
    plot.require(["time", *names])
    plot.time()
    return plot


def _next_line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path}: the raw file ends inside a header")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(path, data, position):
    header = {}
    names, types = [], []

    # HEADER
    while True:
        line, position = _next_line(path, data, position)
        if not line.strip():
            continue
        key, colon, rest = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: garbled header line {line[:60]!r}")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _header_number(path, header, "no. variables")
            pending = [rest] if rest.strip() else []
            while len(names) < count:
                if pending:
                    text = pending.pop()
                else:
                    text, position = _next_line(path, data, position)
                fields = text.split()
                if len(fields) < 3 or not fields[0].isdigit():
                    raise MeasureError(f"{path}: garbled variable line {text[:60]!r}")
                names.append(fields[1].lower())
                types.append(fields[2].lower())
            continue
        header[key] = rest.strip()

    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data, not a transient record")
    count = _header_number(path, header, "no. variables")
    points = _header_number(path, header, "no. points")
    if len(names) != count:
        raise MeasureError(f"{path}: {count} variables declared, {len(names)} listed")
    if count == 0 or points == 0:
        raise MeasureError(f"{path}: the plot holds no data")

    # DATA
    if key == "binary":
        size = 8 * count * points
        if position + size > len(data):
            raise MeasureError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
        position += size
    else:
        values, position = _read_values(path, data, position, count, points)

    plot = Plot(path, header.get("plotname", ""), names, types, values)
    return plot, position


def _header_number(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header has no valid {key!r} line") from None


def _read_values(path, data, position, count, points):
    numbers = []
    while len(numbers) < count * points:
        if position >= len(data):
            raise MeasureError(f"{path}: truncated, {len(numbers) // count} of {points} points")
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        fields = data[position:end].decode("latin-1").split()
        position = end + 1
        if not fields:
            continue

        # a point opens with its index on the line of its first value
        if len(numbers) % count == 0:
            if len(fields) != 2 or not fields[0].isdigit():
                raise MeasureError(f"{path}: garbled data line {' '.join(fields)[:60]!r}")
            fields = fields[1:]
        elif len(fields) != 1:
            raise MeasureError(f"{path}: garbled data line {' '.join(fields)[:60]!r}")
        try:
            numbers.append(float(fields[0]))
        except ValueError:
            raise MeasureError(f"{path}: garbled number {fields[0][:30]!r}") from None

    return np.array(numbers).reshape(points, count), position


# WRITING

def write_raw(path, columns, types=None, binary=True, title="measure", plotname="Transient Analysis"):
    """Write columns ({name: values}, time first) in ngspice's raw format."""
    names = list(columns)
    types = types or {}
    values = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {values.shape[0]}",
        "Variables:",
    ]
    for position, name in enumerate(names):
        kind = types.get(name, "time" if name == "time" else "voltage")
        lines.append(f"\t{position}\t{name}\t{kind}")

    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(lines) + "\nBinary:\n").encode())
            stream.write(values.astype("<f8").tobytes())
            return
        stream.write(("\n".join(lines) + "\nValues:\n").encode())
        for index, row in enumerate(values):
            stream.write(f" {index}\t{row[0]:.15e}\n".encode())
            for value in row[1:]:
                stream.write(f"\t{value:.15e}\n".encode())
