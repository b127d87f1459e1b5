import numpy as np

from measure import raw, switches
from measure.waveform import integral, mean
from model import spice
from model.pump import STAGES, SWITCHES, ModelError

# The chain from vdd to vout, so that each switch's high side comes first
NODES = ["vdd", "n1", "n2", "n3", "vout"]
FLYING = [("n1", "plate1"), ("n2", "plate2"), ("n3", "xchain_mid3"), ("xchain_mid3", "plate3")]
# Each switch's gate sits on this net, less a fixed step, while it conducts.
GATE_REFERENCE = ["vss", "plate2", "n1", "vout"]
# Whole periods of the forced core in each range, the last one measured
PERIODS = {False: 6, True: 3}


def crossings(time, values, level, rising):
    """Times at which values pass the level in one direction, joined by straight lines."""
    above = values >= level
    steps = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - values[steps]) / (values[steps + 1] - values[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise ModelError(f"too few points between {start:.3e} and {stop:.3e} s")
    return time[keep], values[keep]


def charge(time, current, start, stop):
    return integral(*window(time, current, start, stop))


def level(time, values, start, stop):
    return mean(*window(time, values, start, stop))


# FORCED CORE
# The core runs from the generator with its stage nodes forced onto their loaded waveforms,
# flat between plate steps, so the sense sources read the drivers' charge and the stage
# parasitics directly and no transfer switch carries charge.

def forced_deck(header, netlist_path, netlist_text, vdd, slow, low, high):
    forced = spice.with_ports(netlist_text, "pump_core", "pump_core_forced",
                              ["n1", "n2", "n3", "plate1", "plate2", "plate3"])
    body = (spice.DECKS / "forced.sp").read_text().replace("forced.raw", f"forced_{'slow' if slow else 'fast'}.raw")
    levels = [f".param level{k + 1}={low[k]:.6g} beta{k + 1}={(high[k] - low[k]) / vdd:.6g}" for k in range(STAGES)]
    return spice.deck(f"Kohva core with forced stage nodes, {'slow' if slow else 'fast'} range",
                      header, netlist_path, body,
                      [forced, f".param slow={int(slow)}", f".param periods={PERIODS[slow]}", *levels,
                       f".param level_out={high[-1]:.6g}"])


def forced_figures(path, vdd, period, periods, flying, low, high):
    """Timing, parasitics and charges of the last whole period of the forced core.

    Each flying capacitor takes C (1 - beta) of its plate's step from the buffer as the plate
    rises, and gives it to its node's source, so both are taken out of what the supplies and
    the sources give.
    """
    beta = (np.asarray(high) - np.asarray(low)) / vdd
    names = ["switch_a", "switch_b", "plate1", "plate2", "plate3", "vout", "n1",
             "xcore.g1", "xcore.g2", "xcore.g3", "xcore.g4",
             "i(vsupply)", "i(vsupply_generator)", "i(vnode1)", "i(vnode2)", "i(vnode3)", "i(vnode_out)"]
    plot = raw.load(path, names)
    time = plot.time()
    middle = vdd / 2
    start = (periods - 1.75) * period
    stop = start + period
    if time[-1] < stop:
        raise ModelError(f"{path}: the record ends at {time[-1]:.3e} s, before {stop:.3e} s")

    # PHASES
    a_rise = crossings(time, plot.vector("switch_a"), middle, True)
    a_fall = crossings(time, plot.vector("switch_a"), middle, False)
    b_rise = crossings(time, plot.vector("switch_b"), middle, True)
    b_fall = crossings(time, plot.vector("switch_b"), middle, False)
    rise = a_rise[(a_rise >= start) & (a_rise < stop)]
    if rise.size != 1:
        raise ModelError(f"{path}: switch_a rises {rise.size} times in the measured period")
    t_a_on = rise[0]
    t_a_off = _next(a_fall, t_a_on, path, "switch_a falling")
    t_b_on = _next(b_rise, t_a_off, path, "switch_b rising")
    t_b_off = _next(b_fall, t_b_on, path, "switch_b falling")
    t_a_next = _next(a_rise, t_b_off, path, "switch_a rising again")
    phase_a = t_a_off - t_a_on
    phase_b = t_b_off - t_b_on
    gaps = [t_b_on - t_a_off, t_a_next - t_b_off]
    on_time = np.array([phase_b, phase_a, phase_b, phase_a])

    # CHARGES PER PERIOD
    start, stop = t_a_on, t_a_on + period
    supplies = -(charge(time, plot.vector("i(vsupply)"), start, stop)
                 + charge(time, plot.vector("i(vsupply_generator)"), start, stop))
    drawn = np.empty(STAGES)
    drawn_high = np.empty(STAGES)
    parasitic = np.empty(STAGES)
    swing = np.empty(STAGES)
    for k in range(STAGES):
        current = plot.vector(f"i(vnode{k + 1})")
        plate = plot.vector(f"plate{k + 1}")
        drawn[k] = charge(time, current, start, stop)
        drawn_high[k] = charge(time, current * (plate > middle), start, stop)
        # The plate steps inside a dead gap, where no switch line moves.
        edge = _next(crossings(time, plate, middle, True), start, path, f"plate{k + 1} rising")
        before, after = edge - 1.5e-9, edge + 1.5e-9
        step = np.interp(after, time, plate) - np.interp(before, time, plate)
        parasitic[k] = (charge(time, current, before, after) + flying[k] * (1 - beta[k]) * step) / (beta[k] * step)
        high_mid = edge + period / 4
        low_mid = edge - period / 4 if edge - period / 4 > start - period else edge + 3 * period / 4
        swing[k] = level(time, plate, high_mid - period / 20, high_mid + period / 20) - \
            level(time, plate, low_mid - period / 20, low_mid + period / 20)
    overhead = supplies - float(np.sum(flying * (1 - beta) * swing))
    drawn_out = -charge(time, plot.vector("i(vnode_out)"), start, stop)

    # GATE DRIVE
    # Each switch's gate less its reference net over the middle half of its on-time.
    offsets = np.empty(SWITCHES)
    windows = [(t_b_on, t_b_off), (t_a_on, t_a_off), (t_b_on, t_b_off), (t_a_on, t_a_off)]
    for j, (on, off) in enumerate(windows):
        gate = plot.vector(f"xcore.g{j + 1}")
        reference = np.zeros_like(gate) if GATE_REFERENCE[j] == "vss" else plot.vector(GATE_REFERENCE[j])
        quarter = (off - on) / 4
        offsets[j] = level(time, gate - reference, on + quarter, off - quarter)
    return {
        "on_time": on_time, "dead_gap": min(gaps),
        "overhead": overhead, "drawn": drawn, "drawn_high": drawn_high, "drawn_out": drawn_out,
        "parasitic": parasitic, "swing": float(np.mean(swing)), "gate_offset": offsets,
    }


def _next(times, after, path, what):
    later = times[times > after]
    if not later.size:
        raise ModelError(f"{path}: no {what} after {after:.3e} s")
    return float(later[0])


# FLYING CAPACITORS

def capacitor_deck(header, netlist_path):
    """Each flying capacitor's MIM units, alone, ramped by 1 V."""
    found = spice.devices(netlist_path, "pump_core", "cap_cmim")
    lines = []
    for index, nets in enumerate(FLYING):
        units = [tokens for tokens, pins in found if sorted(pins) == sorted(nets)]
        if not units:
            raise ModelError(f"no MIM capacitor joins {nets[0]} and {nets[1]}")
        lines.append(f"vramp{index} top{index} 0 pwl(0 0 1n 1)")
        for number, tokens in enumerate(units):
            model = [token.lower() for token in tokens].index("cap_cmim")
            lines.append(" ".join([f"xunit{index}_{number}", f"top{index}", "0", *tokens[model:]]))
    saves = " ".join(f"i(vramp{index})" for index in range(len(FLYING)))
    body = "\n".join(lines) + f"""
.control
save {saves}
tran 10p 1n
""" + "\n".join(f"meas tran charge{index} integ i(vramp{index}) from=0 to=1n" for index in range(len(FLYING))) + "\n" + \
        "\n".join(f"let flying{index} = -charge{index}" for index in range(len(FLYING))) + "\n" + \
        "print " + " ".join(f"flying{index}" for index in range(len(FLYING))) + "\n.endc\n"
    return spice.deck("Kohva flying capacitors", header, netlist_path, body)


def capacitances(output):
    """C1, C2 and the series C3 from the two MIMs of its stack."""
    values = spice.figures(output, [f"flying{index}" for index in range(len(FLYING))])
    c1, c2, c3a, c3b = (values[f"flying{index}"] for index in range(len(FLYING)))
    if min(c1, c2, c3a, c3b) <= 0:
        raise ModelError("a flying capacitance is not above zero")
    return np.array([c1, c2, c3a * c3b / (c3a + c3b)])


# TRANSFER SWITCHES

def switch_deck(header, netlist_path, sources, gates, vds=0.02):
    """Each switch's fingers at their on-state gate and source levels, with a small drain step.

    sources and gates hold the four switches' high-side and gate levels; the body sits on the
    low side, as it does in the chain. The fingers are those that measure.switches names.
    """
    found = spice.devices(netlist_path, "pump_core", "sg13_hv_pmos")
    lines = []
    for j in range(SWITCHES):
        model, gate, channel = switches.SWITCHES[f"m{j + 1}"]
        high, low = NODES[j], NODES[j + 1]
        if channel != {high, low}:
            raise ModelError(f"M{j + 1} joins {', '.join(sorted(channel))}, not {high} and {low}")
        names = {high: f"high{j}", low: f"low{j}", gate: f"gate{j}"}
        fingers = [(tokens, pins) for tokens, pins in found if pins[1] == gate and {pins[0], pins[2]} == channel]
        if not fingers:
            raise ModelError(f"no finger of M{j + 1} in the netlist")
        lines += [f"vhigh{j} high{j} 0 {sources[j]}", f"vlow{j} low{j} 0 {sources[j] - vds}",
                  f"vgate{j} gate{j} 0 {gates[j]}"]
        for number, (tokens, pins) in enumerate(fingers):
            at = [token.lower() for token in tokens].index(model)
            lines.append(" ".join([f"xm{j}_{number}", *(names[pin] for pin in pins), *tokens[at:]]))
    body = "\n".join(lines) + "\n.control\nop\n" + "\n".join(
        f"let ron{j} = {vds} / abs(i(vlow{j}))" for j in range(SWITCHES)) + "\nprint " + \
        " ".join(f"ron{j}" for j in range(SWITCHES)) + "\n.endc\n"
    return spice.deck("Kohva transfer switches on", header, netlist_path, body)


def on_resistances(output):
    values = spice.figures(output, [f"ron{j}" for j in range(SWITCHES)])
    return np.array([values[f"ron{j}"] for j in range(SWITCHES)])


# STOPPED OUTPUT

def leakage_deck(header, netlist_path, vdd, level):
    """The stopped pump with its output held at a level: what the output loses to the core."""
    body = f"""vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vrun run 0 0
vclock clk 0 0
xgenerator clk run 0 switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd 0 nonoverlap
xcore vdd 0 switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd vout pump_core
vhold vout 0 {level}
* The stack midpoints have no DC path, so every node gets 1 Tohm to ground, which
* adds about 4 pA at the held output. Without it the operating point fell back on
* ngspice's transient search, and with the generator's clock latch that failed too.
.options rshunt=1e12
.control
op
let leakage = -i(vhold)
print leakage
.endc
"""
    return spice.deck("Kohva stopped output", header, netlist_path, body)


def leakage(output):
    return spice.figures(output, ["leakage"])["leakage"]
