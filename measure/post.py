import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, junctions, netlist, raw, reverse, stress, switches, turnoff
from measure.efficiency import efficiency_pct
from measure.startup import startup
from measure.waveform import mean

TRANSFER_SWITCHES = ("m1", "m2", "m3", "m4")
SWITCH_LINES = ("switch_a", "switch_a_n", "switch_b", "switch_b_n")
PLATE_LINES = ("plate_a", "plate_b")
SETTLE_AFTER_STOP = 200e-9
DEFAULT_NETLISTS = ("spice/pump_core.spice", "spice/kohva.spice")
DEFAULT_TOPS = ("xdut=kohva_analog",)
# The schematic netlists name the cells of the core, so the latch junctions and the transfer switches are read from
# them, while the extracted core keeps the nets of the core's top level under the same names.
DEFAULT_CELLS = ("spice/pump_core.spice", "build/netlist/*.spice")
TRANSFER_CELLS = ("transfer_chain",)
PLATE_CELLS = ("plate_buffer",)
PLATE_PORT = "plate"


def figure(name, value):
    print(f"{name} = {value:.6g}")


def netlist_files(arguments):
    if arguments.netlist:
        return [Path(path) for path in arguments.netlist]
    # Skip a default file that is missing, because a subcircuit that only it defines fails the flattening anyway.
    files = [Path(path) for path in DEFAULT_NETLISTS if Path(path).is_file()]
    if os.environ.get("SIGNOFF_NETLIST"):
        files.insert(0, Path(os.environ["SIGNOFF_NETLIST"]))
    return files


def run_folder(arguments):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
    return Path(folder)


# BENCHES

def fast(arguments):
    # A finger list from another drawing would sum the wrong devices, so it must be the simulated netlist's own.
    used = switches.read_include(arguments.switches)
    if used != switches.fingers(netlist_files(arguments)):
        raise MeasureError(f"{arguments.switches} does not name the transfer switches of the simulated netlist")

    currents = [f"fwd_{switch}" for switch in TRANSFER_SWITCHES]
    pull_ups = [name for name in switches.SWITCHES if name not in TRANSFER_SWITCHES]
    lines = [f"line_{line}" for line in (*SWITCH_LINES, *PLATE_LINES)]
    plot = raw.load(run_folder(arguments) / "fast.raw",
                    ["vout", "vdd", "i_out", "i_supply", "i_core", "i_generator", *currents, *pull_ups, *lines])
    time = plot.time()

    efficiency = efficiency_pct(time, plot.vector("vout"), plot.vector("i_out"), plot.vector("vdd"), plot.vector("i_supply"))
    shares = {switch: reverse.reverse_pct(time, plot.vector(f"fwd_{switch}"), switch.upper()) for switch in TRANSFER_SWITCHES}
    _, worst_share = reverse.worst(shares)
    library = schematic_library(arguments, run_folder(arguments))
    margins, biases, gate_biases = turn_off_and_junctions(plot, library)

    figure("efficiency_pct", efficiency)
    # LOSS TABLE
    # Mean currents in uA. A line draws from the generator's supply only while it rises, when its current is positive.
    def microamps(values):
        return 1e6 * mean(time, values)

    drive = {line: microamps(np.maximum(plot.vector(f"line_{line}"), 0)) for line in (*SWITCH_LINES, *PLATE_LINES)}
    switch_lines = sum(drive[line] for line in SWITCH_LINES)
    plate_lines = sum(drive[line] for line in PLATE_LINES)
    generator = microamps(plot.vector("i_generator"))
    core = microamps(plot.vector("i_core"))
    chain_input = microamps(plot.vector("fwd_m1"))
    pull_up = {name: microamps(plot.vector(name)) for name in pull_ups}
    figure("supply_ua", microamps(plot.vector("i_supply")))
    figure("generator_ua", generator)
    figure("generator_own_ua", generator - switch_lines - plate_lines)
    figure("switch_lines_ua", switch_lines)
    figure("plate_lines_ua", plate_lines)
    figure("core_ua", core)
    for name, value in pull_up.items():
        figure(f"pull_{name}_ua", value)
    figure("core_rest_ua", core - chain_input - sum(pull_up.values()))
    figure("input_ua", chain_input)
    figure("load_ua", microamps(plot.vector("i_out")))
    for switch, share in shares.items():
        figure(f"reverse_{switch}_pct", share)
    figure("reverse_pct", worst_share)
    report_turn_off(margins)
    report_junctions(biases, gate_biases)


# TURN-OFF AND JUNCTIONS

def schematic_library(arguments, folder):
    """The schematic cells with the deck's top level."""
    files = []
    for pattern in arguments.cells or DEFAULT_CELLS:
        found = sorted(Path().glob(pattern)) if any(mark in pattern for mark in "*?[") else [Path(pattern)]
        if not found:
            raise MeasureError(f"no schematic netlist matches {pattern}")
        files.extend(found)
    return netlist.read(files, deck_file(arguments, folder))


def voltages(plot):
    zeros = np.zeros(plot.points)
    return lambda net: zeros if net == "0" else plot.vector(net)


def transfer_switches(library, voltage):
    """Vsg of each transfer switch, from the PMOS of the transfer chain's instances and the PMOS on the deck's top
    level (a block bench's switch), and the voltage of each plate, from the plate buffers' outputs."""
    devices = []
    for instance, cell, nets in junctions.cell_instances(library, TRANSFER_CELLS):
        devices.extend(netlist.flatten(library, [(instance, cell)], {instance: list(nets.values())}))
    for line in library.top:
        if line.name.startswith("x"):
            nodes, model = netlist.nodes_and_model(line)
            if model in netlist.MOS_MODELS:
                devices.append(netlist.Device(line.name, model, dict(zip("dgsb", ["0" if node in netlist.GROUND else node
                                                                                  for node in nodes])), line.source))
    vsg = {}
    for device in devices:
        if device.model.endswith("pmos"):
            name = device.name.rsplit(".", 1)[-1].removeprefix("x").upper()
            terminals = device.terminals
            vsg[name] = turnoff.source_gate(voltage(terminals["d"]), voltage(terminals["s"]), voltage(terminals["g"]))
    if not vsg:
        raise MeasureError(f"the deck holds no transfer switch: no {', '.join(TRANSFER_CELLS)} and no PMOS on its top level")
    plates = {nets[PLATE_PORT]: voltage(nets[PLATE_PORT]) for _, _, nets in junctions.cell_instances(library, PLATE_CELLS)}
    if not plates:
        raise MeasureError(f"the deck holds no {', '.join(PLATE_CELLS)} to take the plates from")
    return vsg, plates


def turn_off_and_junctions(plot, library):
    time, voltage = plot.time(), voltages(plot)
    vsg, plates = transfer_switches(library, voltage)
    margins = turnoff.off_margins(time, vsg, plates)
    latch = junctions.junctions(library, junctions.LATCH_CELLS, junctions.LATCH_PORTS)
    gates = junctions.junctions(library, junctions.GATE_CELLS, junctions.GATE_PORTS)
    return margins, junctions.forward_bias(latch, voltage, time), junctions.forward_bias(gates, voltage, time)


def report_turn_off(margins):
    worst = turnoff.worst(margins)
    figure("switch_off_margin_ns", worst.seconds * 1e9)
    for switch in dict.fromkeys(margin.switch for margin in margins):
        own = turnoff.worst([margin for margin in margins if margin.switch == switch])
        figure(f"switch_off_margin_{switch.lower()}_ns", own.seconds * 1e9)
    print(f"# switch_off_margin_ns: {worst.describe()}")


def report_junctions(biases, gate_biases=()):
    worst = junctions.worst(biases)
    figure("junction_forward_v", worst.volts)
    print(f"# junction_forward_v: {worst.describe()}")
    if gate_biases:
        worst_gate = junctions.worst(gate_biases)
        figure("gate_junction_forward_v", worst_gate.volts)
        print(f"# gate_junction_forward_v: {worst_gate.describe()}")


def startup_bench(arguments):
    folder = run_folder(arguments)
    plot = raw.load(folder / "startup.raw", ["vout", "en", "vdd"])
    time, en, vdd = plot.time(), plot.vector("en"), plot.vector("vdd")
    delay, level = startup(time, plot.vector("vout"), en, vdd)
    figure("startup_us", delay * 1e6)
    figure("settled_v", level)

    # A stop holds every node of the IP. Its stress counts from 200 ns after en falls, when the phase that the stop
    # cuts short has ended, to en rising again.
    stopped = stop_window(time, en - vdd / 2)
    if stopped is None:
        return
    stopped = (stopped[0] + SETTLE_AFTER_STOP, stopped[1])
    devices = netlist.flatten(netlist.read(netlist_files(arguments), deck_file(arguments, folder)),
                              top_instances(arguments, ("xdut=kohva",)))
    report_stress(stress.terminal_stress(devices, plot, stopped), "stop_")
    # The restart and the fast range that follows it, at the corner's supply
    report_stress(stress.terminal_stress(devices, plot, (stopped[1], float(time[-1]))), "run_")


def stop_window(time, difference):
    """From the last fall of en to its last rise, or None when en never falls after being high."""
    high = difference >= 0
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if not falls.size:
        return None
    if not rises.size or rises[-1] < falls[-1]:
        raise MeasureError("en falls and never rises again")
    return float(time[falls[-1]]), float(time[rises[-1] + 1])


def deck_file(arguments, folder):
    deck = Path(arguments.deck) if arguments.deck else folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no deck to take the top instances' nets from (give --deck)")
    return deck


def top_instances(arguments, default):
    tops = []
    for text in arguments.top or default:
        instance, equals, subcircuit = text.partition("=")
        if not equals or not instance or not subcircuit:
            raise MeasureError(f"--top {text}: expected INSTANCE=SUBCIRCUIT")
        tops.append((instance, subcircuit))
    return tops


def report_stress(stresses, prefix=""):
    overall = stress.worst(stresses)
    low_voltage = [item for item in stresses if item.device.low_voltage]
    if not low_voltage:
        raise MeasureError("the top instances hold no low-voltage device")
    worst_low = stress.worst(low_voltage)
    figure(f"{prefix}stress_v", overall.volts)
    figure(f"{prefix}stress_lv_v", worst_low.volts)
    print(f"# {prefix}stress_v: {overall.describe()}")
    print(f"# {prefix}stress_lv_v: {worst_low.describe()}")
    print(f"# {len(stresses)} devices")


def slow(arguments):
    folder = run_folder(arguments)
    plot = raw.load(folder / "slow.raw")

    devices = netlist.flatten(netlist.read(netlist_files(arguments), deck_file(arguments, folder)),
                              top_instances(arguments, DEFAULT_TOPS))
    report_stress(stress.terminal_stress(devices, plot))


def turnoff_bench(arguments):
    """M3's turn-off against the plate edges in benches/blocks/turnoff.sp."""
    folder = run_folder(arguments)
    plot = raw.load(folder / "turnoff.raw")
    library = schematic_library(arguments, folder)
    vsg, plates = transfer_switches(library, voltages(plot))
    report_turn_off(turnoff.off_margins(plot.time(), vsg, plates))


BENCHES = {"fast": fast, "startup": startup_bench, "slow": slow, "turnoff": turnoff_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post", description="Figures of a bench from its raw file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    netlists, tops = " ".join(DEFAULT_NETLISTS), " ".join(DEFAULT_TOPS)
    parser.add_argument("--netlist", action="append",
                        help=f"SPICE file with subcircuits, repeated (fast and slow, default $SIGNOFF_NETLIST {netlists})")
    parser.add_argument("--top", action="append",
                        help=f"INSTANCE=SUBCIRCUIT on the deck's top level, repeated (slow, default {tops}; startup, default xdut=kohva)")
    parser.add_argument("--deck", help="deck with the top instances (fast, slow and a startup with a stop, default $SIGNOFF_DIR/run.sp)")
    cells = " ".join(DEFAULT_CELLS)
    parser.add_argument("--cells", action="append",
                        help=f"schematic netlist of the cells, a pattern, repeated (fast and turnoff, default {cells})")
    parser.add_argument("--switches", default="build/switches.inc",
                        help="finger lists of the transfer switches that the deck included (fast)")
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](arguments)
    except MeasureError as error:
        print(f"measure.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
