from dataclasses import dataclass

import numpy as np

from measure import MeasureError

# A switch is off once its source-gate voltage is below this, the source being the higher channel terminal.
OFF_VSG = 0.3
PLATE_FRACTION = 0.1
# A plate edge is a move from one side of the middle of the plate's range to the other by more than this share of
# the range on each side, so that ringing about the middle is no edge.
EDGE_BAND = 0.25
# Levels below this range in volts are no plate swing at all.
SMALLEST_SWING = 1e-3


@dataclass
class Edge:
    plate: str
    rising: bool
    time: float      # the plate has moved PLATE_FRACTION of its swing
    before: float    # level before the edge
    after: float     # level that the swing takes it to

    def describe(self):
        return f"{self.plate} {'rise' if self.rising else 'fall'} at {self.time * 1e9:.4g} ns"


@dataclass
class Margin:
    switch: str
    edge: Edge
    seconds: float
    off_time: float  # when the switch's Vsg fell below OFF_VSG (after the edge for a negative margin)

    def describe(self):
        state = "off" if self.seconds >= 0 else "still on"
        return (f"{self.switch} at the {self.edge.describe()}: {self.seconds * 1e9:.4g} ns"
                f" ({state}, Vsg below {OFF_VSG} V at {self.off_time * 1e9:.4g} ns)")


def _check(name, time, values):
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError(f"{name} has {values.size} points, the time {time.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} is not a number at {int(np.sum(~np.isfinite(values)))} points")
    return values


def _check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("the record has too few points to measure on")
    if not np.all(np.isfinite(time)):
        raise MeasureError("the time is not a number at some points")
    if np.any(np.diff(time) < 0) or not time[-1] > time[0]:
        raise MeasureError("the time does not run forwards")
    return time


def source_gate(first, second, gate):
    """Vsg of a PMOS whose source is the higher of its two channel terminals."""
    return np.maximum(first, second) - gate


# CROSSINGS

def _crossings(time, difference, falling):
    """Interpolated times at which difference passes from at or above zero to below it (falling), or the reverse."""
    below = difference < 0
    if falling:
        steps = np.nonzero(~below[:-1] & below[1:])[0]
    else:
        steps = np.nonzero(below[:-1] & ~below[1:])[0]
    before, after = difference[steps], difference[steps + 1]
    fraction = np.where(after != before, before / np.where(after != before, before - after, 1), 0)
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def _weighted_median(time, values, start, end):
    """Median of the values between start and end, each sample weighted by the time that it stands for."""
    inside = np.nonzero((time >= start) & (time <= end))[0]
    if inside.size == 0:
        return float(np.interp((start + end) / 2, time, values))
    if inside.size == 1:
        return float(values[inside[0]])
    sample_time = time[inside]
    edges = np.concatenate([[sample_time[0]], (sample_time[1:] + sample_time[:-1]) / 2, [sample_time[-1]]])
    weights = np.diff(edges)
    order = np.argsort(values[inside])
    cumulative = np.cumsum(weights[order])
    if cumulative[-1] <= 0:
        return float(np.median(values[inside]))
    return float(values[inside][order][np.searchsorted(cumulative, cumulative[-1] / 2)])


# PLATE EDGES

def _held_levels(time, plate, middle):
    """The low and the high level of a plate: the time-weighted medians of its samples on each side of the middle."""
    found = []
    for side in (plate < middle, plate >= middle):
        values = plate[side]
        weights = (np.gradient(time) if time.size > 1 else np.ones(1))[side]
        order = np.argsort(values)
        cumulative = np.cumsum(weights[order])
        found.append(float(values[order][np.searchsorted(cumulative, cumulative[-1] / 2)]))
    return found


def plate_edges(time, plate, name="plate"):
    """Every whole edge of a plate in the record, each timed where the plate has moved PLATE_FRACTION of its swing.

    An edge whose PLATE_FRACTION point lies before the record, or which does not reach 1 - PLATE_FRACTION of its
    swing and hold on for as long again inside the record, is only partly inside, and is left out."""
    time = _check_time(time)
    plate = _check(name, time, plate)
    low, high = float(np.min(plate)), float(np.max(plate))
    if high - low < SMALLEST_SWING:
        return []
    middle, band = (low + high) / 2, EDGE_BAND * (high - low)

    # The side of the middle band that the plate is on, held through the band, and the last middle crossing before
    # each change of side.
    side = np.where(plate >= middle + band, 1, np.where(plate <= middle - band, -1, 0))
    crossings = []   # (index of the sample before the middle crossing, rising)
    state, held = 0, 0
    above = plate >= middle
    for index in np.nonzero(side)[0]:
        if side[index] != state and state != 0:
            # The last crossing of the middle between the last sample on the old side and the first on the new one
            changes = np.nonzero(above[held:index] != above[held + 1:index + 1])[0]
            crossings.append((held + int(changes[-1]), side[index] > 0))
        state, held = side[index], index

    if not crossings:
        return []
    levels = _held_levels(time, plate, middle)
    if levels[1] - levels[0] < SMALLEST_SWING:
        return []

    edges = []
    for number, (cross, rising) in enumerate(crossings):
        cross_time = time[cross]
        start = time[0] if number == 0 else time[crossings[number - 1][0]]
        # The level before is the one held over the stretch since the edge before, and the swing is the plate's
        # own, between the levels it holds on each side of the middle, so that an edge near the end of the record
        # is measured as well as the others.
        before = _weighted_median(time, plate, start, cross_time)
        swing = levels[1] - levels[0] if rising else levels[0] - levels[1]
        after = before + swing
        moved = (plate - before) / swing

        # The last time before the middle crossing at which the plate passed PLATE_FRACTION of its swing,
        # since the edge before it.
        lead = slice(0 if number == 0 else crossings[number - 1][0] + 1, cross + 2)
        starts = _crossings(time[lead], moved[lead] - PLATE_FRACTION, falling=False)
        if not starts.size:
            continue
        # The edge must end inside the record before the plate turns back: it reaches 1 - PLATE_FRACTION of its
        # swing, and the record goes on at least as long again as the edge took to get there, so that a plate still
        # moving where the record ends is no whole edge.
        turn = crossings[number + 1][0] + 1 if number + 1 < len(crossings) else time.size
        tail = slice(cross, turn)
        ends = _crossings(time[tail], moved[tail] - (1 - PLATE_FRACTION), falling=False)
        if not ends.size or time[turn - 1] - ends[0] < ends[0] - starts[-1]:
            continue
        edges.append(Edge(name, bool(rising), float(starts[-1]), before, after))
    return edges


# MARGINS

def switch_margin(time, vsg, edge, switch="switch"):
    """The margin of one switch at one edge, or None when the switch was never on before the edge in the record."""
    at_edge = float(np.interp(edge.time, time, vsg))
    falls = _crossings(time, vsg - OFF_VSG, falling=True)
    if at_edge < OFF_VSG:
        earlier = falls[falls <= edge.time]
        if not earlier.size:
            return None
        return Margin(switch, edge, edge.time - float(earlier[-1]), float(earlier[-1]))
    later = falls[falls > edge.time]
    off = float(later[0]) if later.size else float(time[-1])
    return Margin(switch, edge, edge.time - off, off)


def off_margins(time, switches, plates):
    """Every switch's margin at every whole plate edge.

    switches maps a name to its Vsg, plates a name to its voltage. A plate without a whole edge in the record fails."""
    time = _check_time(time)
    if not switches:
        raise MeasureError("no transfer switch to measure")
    if not plates:
        raise MeasureError("no plate to measure")
    vsg = {name: _check(f"Vsg of {name}", time, values) for name, values in switches.items()}
    margins = []
    for plate, values in plates.items():
        edges = plate_edges(time, values, plate)
        if not edges:
            raise MeasureError(f"{plate} has no whole edge in the measured window")
        for edge in edges:
            for name, values_vsg in vsg.items():
                margin = switch_margin(time, values_vsg, edge, name)
                if margin is not None:
                    margins.append(margin)
    if not margins:
        raise MeasureError("no switch turns off before any plate edge in the measured window")
    return margins


def worst(margins):
    """The shortest margin, the first one on a tie."""
    if not margins:
        raise MeasureError("no margin to take the worst of")
    return min(margins, key=lambda margin: margin.seconds)
