from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.netlist import GROUND, KIT_DEVICES, WIRE_LOADS, flatten, inner_net, nodes_and_model

# Cells and the ports that are latch nodes or gate drains
LATCH_CELLS = ("shifter_",)
LATCH_PORTS = ("out_p", "out_n")
GATE_CELLS = ("gate_control",)
GATE_PORTS = ("gate",)


@dataclass(frozen=True)
class Junction:
    node: str
    bulk: str
    pmos: bool
    instance: str
    cell: str

    def forward(self, voltage):
        """The forward bias over the record; voltage(net) gives a net's waveform."""
        node, bulk = voltage(self.node), voltage(self.bulk)
        return node - bulk if self.pmos else bulk - node

    def describe(self):
        well = "n-well" if self.pmos else "p-well"
        return f"{self.node} against {self.bulk} ({well}, {self.instance} {self.cell})"


@dataclass
class Bias:
    junction: Junction
    volts: float
    time: float

    def describe(self):
        return f"{self.junction.describe()}: {self.volts:.4g} V at {self.time * 1e9:.4g} ns"


def cell_instances(library, prefixes):
    """(path, cell, {port: net}) of every instance of a cell whose name starts with one of the prefixes, under the
    deck's top level, with ngspice's hierarchical net names."""
    prefixes = tuple(prefixes)
    found = []

    def walk(lines, path, net, stack):
        for line in lines:
            if not line.name.startswith("x"):
                continue
            nodes, model = nodes_and_model(line)
            if model in KIT_DEVICES or model in WIRE_LOADS:
                continue
            name = f"{path}{line.name}"
            nets = [net(node) for node in nodes]
            definition = library.subcircuits.get(model)
            if model.startswith(prefixes):
                if definition is None:
                    raise MeasureError(f"{line.source}: cell {model} is not defined in the netlists read")
                if len(nets) != len(definition.ports):
                    raise MeasureError(f"{line.source}: {name} has {len(nets)} nets for the {len(definition.ports)}"
                                       f" ports of {model}")
                found.append((name, model, dict(zip(definition.ports, nets))))
                continue
            # A subcircuit that the netlists do not define (a standard cell, a generator) holds no cell of these.
            if definition is None or model in stack:
                continue
            inner = inner_net(library, name, dict(zip(definition.ports, nets)))
            walk(definition.lines, f"{name}.", inner, (*stack, model))

    walk(library.top, "", lambda local: "0" if local in GROUND else local, ())
    return found


def junctions(library, prefixes, ports):
    """The drain junctions on the given ports of every instance of the cells named by the prefixes."""
    found = []
    for instance, cell, nets in cell_instances(library, prefixes):
        wanted = {nets[port] for port in ports if port in nets}
        devices = flatten(library, [(instance, cell)], {instance: [nets[port] for port in library.subcircuits[cell].ports]})
        for device in devices:
            if not device.model.endswith("mos"):
                continue
            bulk = device.terminals["b"]
            for terminal in ("d", "s"):
                node = device.terminals[terminal]
                if node in wanted and node != bulk:
                    junction = Junction(node, bulk, device.model.endswith("pmos"), instance, cell)
                    if junction not in found:
                        found.append(junction)
    return found


def forward_bias(junctions_found, voltage, time):
    """Each junction's largest forward bias over the record."""
    if not junctions_found:
        raise MeasureError("no junction to measure")
    biases = []
    for junction in junctions_found:
        forward = junction.forward(voltage)
        if not np.all(np.isfinite(forward)):
            raise MeasureError(f"the forward bias of {junction.describe()} is not a number")
        index = int(np.argmax(forward))
        biases.append(Bias(junction, float(forward[index]), float(time[index])))
    return biases


def worst(biases):
    """The largest forward bias, the first one on a tie."""
    if not biases:
        raise MeasureError("no junction to take the worst of")
    return max(biases, key=lambda bias: bias.volts)
