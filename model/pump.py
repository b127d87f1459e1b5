from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

STAGES = 3
SWITCHES = STAGES + 1


class ModelError(Exception):
    """Parameters that the model cannot work with."""


@dataclass(frozen=True)
class Pump:
    """One range of the pump at one corner: vdd, clock and what its blocks measure.

    Per stage k (arrays of STAGES): flying capacitance, stage-node parasitic, and the charge
    that the shifters and gate controls draw from the node per period, all of it and the part
    drawn while its plate is high. Per switch j (arrays of SWITCHES, M1 from vdd to M4 into
    vout): on-resistance and on-time.
    """

    vdd: float
    frequency: float
    swing: float
    flying: np.ndarray
    parasitic: np.ndarray
    drawn: np.ndarray
    drawn_high: np.ndarray
    drawn_out: float
    ron: np.ndarray
    on_time: np.ndarray
    overhead: float
    leakage: float
    cout: float = 100e-12

    def __post_init__(self):
        for name, size in (("flying", STAGES), ("parasitic", STAGES), ("drawn", STAGES),
                           ("drawn_high", STAGES), ("ron", SWITCHES), ("on_time", SWITCHES)):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (size,):
                raise ModelError(f"{name} needs {size} values, not {value.size}")
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{name} is not a number")
            object.__setattr__(self, name, value)
        for name in ("vdd", "frequency", "swing", "cout"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be above zero, not {getattr(self, name)}")
        if np.any(self.flying <= 0) or np.any(self.parasitic < 0) or np.any(self.ron < 0):
            raise ModelError("a capacitance or on-resistance is negative")
        if np.any(self.on_time <= 0) or np.any(self.on_time >= self.period / 2):
            raise ModelError("an on-time lies outside half the period")

    @property
    def period(self):
        return 1 / self.frequency

    def replace(self, **changes):
        fields = {name: getattr(self, name) for name in self.__dataclass_fields__}
        fields.update(changes)
        return Pump(**fields)


# STAGE QUANTITIES

def node_capacitance(pump):
    """Ct = C + Cp at each stage node, with its plate held."""
    return pump.flying + pump.parasitic


def coupling(pump):
    """Share of a plate step that reaches its floating stage node, C / (C + Cp)."""
    return pump.flying / node_capacitance(pump)


def switch_charges(pump, iload):
    """Charge through each switch per period: the load's, plus what each later node's drivers draw."""
    charges = np.empty(SWITCHES)
    charges[-1] = iload / pump.frequency + pump.drawn_out
    for k in range(STAGES - 1, -1, -1):
        charges[k] = charges[k + 1] + pump.drawn[k]
    return charges


def series_capacitance(pump):
    """Capacitance that each switch settles: the node it fills from vdd, two nodes in series, or C3 with Cout."""
    nodes = node_capacitance(pump)
    before, after = nodes[:-1], nodes[1:]
    return np.concatenate(([nodes[0]], before * after / (before + after),
                           [nodes[-1] * pump.cout / (nodes[-1] + pump.cout)]))


def settling_residual(charge, ron, capacitance, on_time):
    """Voltage left across a switch at turn-off, q / (Cs (exp(t_on / (Ron Cs)) - 1)).

    The switch closes on a step that decays with Ron Cs, so passing q leaves this much
    behind. It vanishes for Ron = 0 and grows as q Ron / t_on once Ron Cs outlasts the on-time.
    """
    charge, ron, capacitance, on_time = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (charge, ron, capacitance, on_time)))
    settled = on_time / np.maximum(ron * capacitance, 1e-300)
    return np.where(ron > 0, charge / (capacitance * np.expm1(np.minimum(settled, 700))), 0.0)


# OUTPUT

def stage_drop(pump, iload):
    """Each stage's drop: the charge it passes on over its node capacitance, q_(k+1) / Ct."""
    charges = switch_charges(pump, iload)
    return (charges[1:] + pump.drawn_high) / node_capacitance(pump)


def ideal_level(pump):
    """vdd plus each plate step as it reaches its node: (N+1) vdd with no parasitic."""
    return pump.vdd + pump.swing * np.sum(coupling(pump))


def settling_drop(pump, iload):
    charges = switch_charges(pump, iload)
    return settling_residual(charges, pump.ron, series_capacitance(pump), pump.on_time)


def vout_peak(pump, iload):
    """Output at the end of M4's on-time: the ideal level less every stage drop and settling residual."""
    return ideal_level(pump) - np.sum(stage_drop(pump, iload)) - np.sum(settling_drop(pump, iload))


def output_period(pump, iload, points=400):
    """Output over one period, from the end of M4's on-time: the load drains Cout alone while M4
    is off, then M4 closes on C3 and the gap between them decays with Ron Cs while both drain.

    Returns the times and the output.
    """
    end = vout_peak(pump, iload)
    on = pump.on_time[-1]
    off = pump.period - on
    both = node_capacitance(pump)[-1] + pump.cout
    fall = iload * off / pump.cout
    tau = pump.ron[-1] * series_capacitance(pump)[-1]
    settled = np.exp(-on / tau) if tau > 0 else 0.0
    # The closing step, as seen on the output, that leaves the end level after the on-time
    step = (fall + iload * on / both) / (1 - settled)
    t_off = np.linspace(0, off, points)
    t_on = np.linspace(0, on, points)
    decay = np.exp(-t_on / tau) if tau > 0 else np.zeros_like(t_on)
    values = np.concatenate((end - iload * t_off / pump.cout,
                             end + iload * (on - t_on) / both + step * (settled - decay)))
    return np.concatenate((t_off, off + t_on)), values


def ripple(pump, iload):
    """Peak-to-peak output ripple over one period."""
    _, values = output_period(pump, iload)
    return float(values.max() - values.min())


def vout(pump, iload):
    """Mean output over one period."""
    times, values = output_period(pump, iload)
    return float(np.trapezoid(values, times) / pump.period)


def stage_levels(pump, iload):
    """Each node with its plate low at the end of its fill (A), and with its plate high (B)."""
    drops = stage_drop(pump, iload)
    residual = settling_drop(pump, iload)
    low = np.empty(STAGES)
    level = pump.vdd - residual[0]
    for k in range(STAGES):
        low[k] = level
        level = level + coupling(pump)[k] * pump.swing - drops[k] - residual[k + 1]
    high = low + coupling(pump) * pump.swing - drops
    return low, high


def max_load(pump, floor=2.9, ceiling=1e-3):
    """Largest load for which the mean output stays at the floor or above."""
    if vout(pump, 0.0) < floor:
        return 0.0
    if vout(pump, ceiling) >= floor:
        raise ModelError(f"the output stays above {floor} V up to {ceiling * 1e6:.0f} uA")
    return brentq(lambda load: vout(pump, load) - floor, 0.0, ceiling, xtol=1e-9)


# EFFICIENCY

def input_charge(pump, iload):
    """Charge from vdd per period: M1's fill, each buffer's share of its stage, and the overhead.

    A buffer lifts its plate with Cp a Vs into the node's parasitic and then carries the share
    a of what the node passes on while high. The overhead holds the generator, the shifters'
    supply and each buffer's own and bottom-plate charge.
    """
    charges = switch_charges(pump, iload)
    a = coupling(pump)
    buffers = np.sum(a * (charges[1:] + pump.drawn_high) + pump.parasitic * a * pump.swing)
    return charges[0] + buffers + pump.overhead


def efficiency(pump, iload):
    """Power to the load over power from vdd."""
    return vout(pump, iload) * iload / (pump.vdd * input_charge(pump, iload) * pump.frequency)


def supply_current(pump, iload):
    return input_charge(pump, iload) * pump.frequency


# START-UP, STAGE BY STAGE

def _shared(high, low, capacitance_high, capacitance_low, ron, on_time):
    """Charge that Ron passes in t_on between two nodes, as their gap decays with Ron Cs."""
    series = capacitance_low if np.isinf(capacitance_high) else (
        capacitance_high * capacitance_low / (capacitance_high + capacitance_low))
    return series * (high - low) * -np.expm1(-on_time / max(ron * series, 1e-300))


PHASES = (
    # plates high, then (switch, node before, node after); None is vdd or vout
    (np.array([0, 1, 0]), ((0, None, 0), (2, 1, 2))),
    (np.array([1, 0, 1]), ((1, 0, 1), (3, 2, None))),
)


def run_periods(pump, iload, nodes, output, periods):
    """Period-by-period charge balance of the chain, starting with every plate low.

    Each half period the plates step, the drivers take their charge, each on switch shares
    charge with its neighbour for its on-time and the load drains Cout. Phase B comes first.
    Returns the output at the end of each of M4's on-times.
    """
    nodes = np.array(nodes, dtype=float)
    capacitance = node_capacitance(pump)
    a = coupling(pump)
    drawn_low = pump.drawn - pump.drawn_high
    plates = np.zeros(STAGES)
    peaks = np.empty(periods)
    for period in range(periods):
        for high, switches in PHASES:
            nodes += a * pump.swing * (high - plates)
            plates = high
            nodes -= np.where(high == 1, pump.drawn_high, drawn_low) / capacitance
            for switch, before, after in switches:
                if before is None:
                    moved = _shared(pump.vdd, nodes[after], np.inf, capacitance[after], pump.ron[switch], pump.on_time[switch])
                    nodes[after] += moved / capacitance[after]
                elif after is None:
                    moved = _shared(nodes[before], output, capacitance[before], pump.cout, pump.ron[switch], pump.on_time[switch])
                    nodes[before] -= moved / capacitance[before]
                    output += moved / pump.cout
                    peaks[period] = output
                else:
                    moved = _shared(nodes[before], nodes[after], capacitance[before], capacitance[after],
                                    pump.ron[switch], pump.on_time[switch])
                    nodes[before] -= moved / capacitance[before]
                    nodes[after] += moved / capacitance[after]
            output -= (iload * pump.period / 2 + pump.drawn_out / 2) / pump.cout
    return peaks


def startup_time(pump, iload, settled, start_output=0.0, start_nodes=None, delay_periods=2, limit=2000):
    """Time from enable to the first period whose mean output reaches 90 % of the settled mean.

    The logic holds the clock for delay_periods after enable. Each period's mean lies as far
    from its level at the end of M4's on-time as it does once settled.
    """
    nodes = np.zeros(STAGES) if start_nodes is None else np.asarray(start_nodes, dtype=float)
    peaks = run_periods(pump, iload, nodes, start_output, limit)
    means = peaks + vout(pump, iload) - vout_peak(pump, iload)
    reached = np.nonzero(means >= 0.9 * settled)[0]
    if not reached.size:
        raise ModelError(f"the output never reaches 90 % of {settled:.3f} V in {limit} periods")
    return (delay_periods + reached[0] + 1) * pump.period


# BURST MODE

def hold_up_time(pump, iload, start, floor=2.9):
    """Time for which Cout alone holds the rail above the floor, with the load and the stopped pump's leakage."""
    if start <= floor:
        return 0.0
    return pump.cout * (start - floor) / (iload + pump.leakage)


def restart_time(pump, iload, floor=2.9):
    """From the floor back to 90 % of the settled mean, the stages starting at their settled plate-low levels."""
    settled = vout(pump, iload)
    low, _ = stage_levels(pump, iload)
    return startup_time(pump, iload, settled, start_output=floor, start_nodes=low)
