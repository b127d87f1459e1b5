import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from measure import MeasureError

KIT_DEVICES = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "cap_rfcmim": ("plus", "minus", "bn"),
    "isolbox": ("isosub", "nwell", "bn"),
    "rsil": ("1", "2", "bn"),
    "rppd": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "dantenna": ("1", "2"),
    "dpantenna": ("1", "2"),
}
LOW_VOLTAGE = {"sg13_lv_nmos", "sg13_lv_pmos"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
WIRE_LOADS = {"cparasitic", "rparasitic"}
WIRING_ELEMENTS = "rclk"  # plain R, C, L and K lines are wiring, as an extraction writes them
GROUND = {"0", "gnd"}

TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"]+(?:(?:\{[^}]*\}|'[^']*')[^\s{'\"]*)*")


@dataclass
class Line:
    source: str
    tokens: list

    @property
    def name(self):
        return self.tokens[0].lower()


@dataclass
class Subcircuit:
    name: str
    ports: list
    source: str
    lines: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    terminals: dict
    source: str

    @property
    def low_voltage(self):
        return self.model in LOW_VOLTAGE


@dataclass
class Library:
    subcircuits: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=set)
    files: list = field(default_factory=list)


# READING

def kit_include_folders():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return [root / "libs.ref/sg13g2_stdcell/spice", root / "libs.tech/ngspice/models"]


def logical_lines(path):
    """(line number, text) of each statement, continuations joined and comments dropped."""
    statements = []
    for number, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        text = re.sub(r"(^|\s)[$;].*", "", raw).rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise MeasureError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + stripped[1:]
            continue
        statements.append([number, stripped])
    return [(number, text) for number, text in statements]


def tokens(text):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", text))


def read(paths, deck=None, include_folders=None):
    """Subcircuits of the netlist files, the first definition of a name winning as in ngspice, and the deck's top."""
    library = Library()
    include_folders = kit_include_folders() if include_folders is None else include_folders
    for path in paths:
        _read_file(library, Path(path), include_folders, top=False, title=False, stack=())
    if deck is not None:
        _read_file(library, Path(deck), include_folders, top=True, title=True, stack=())
    return library


def _read_file(library, path, include_folders, top, title, stack):
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist file")
    if path.resolve() in stack:
        raise MeasureError(f"{path}: includes itself")
    library.files.append(path)
    statements = logical_lines(path)
    if title:
        statements = [(number, text) for number, text in statements if number > 1]

    open_subcircuits = []
    in_control = False
    for number, text in statements:
        source = f"{path}:{number}"
        words = tokens(text)
        keyword = words[0].lower()

        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue

        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{source}: .subckt without a name")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            open_subcircuits.append(Subcircuit(words[1].lower(), ports, source))
            continue
        if keyword == ".ends":
            if not open_subcircuits:
                raise MeasureError(f"{source}: .ends outside a subcircuit")
            subcircuit = open_subcircuits.pop()
            library.subcircuits.setdefault(subcircuit.name, subcircuit)
            continue

        # Skip the deck's includes, because ngspice finds them through its sourcepath and the netlist files
        # stand in for them.
        if keyword in (".include", ".inc"):
            if not top:
                if len(words) < 2:
                    raise MeasureError(f"{source}: .include without a file")
                included = _find_include(words[1].strip("'\""), path, include_folders, source)
                _read_file(library, included, include_folders, False, False, (*stack, path.resolve()))
            continue
        if keyword == ".global":
            library.globals.update(word.lower() for word in words[1:])
            continue
        if keyword.startswith("."):
            continue

        line = Line(source, words)
        if open_subcircuits:
            open_subcircuits[-1].lines.append(line)
        elif top:
            library.top.append(line)

    if open_subcircuits:
        raise MeasureError(f"{open_subcircuits[-1].source}: .subckt {open_subcircuits[-1].name} has no .ends")


def _find_include(name, path, include_folders, source):
    candidate = Path(name)
    if candidate.is_absolute():
        if candidate.is_file():
            return candidate
    else:
        for folder in [path.parent, Path.cwd(), *include_folders]:
            if (Path(folder) / candidate).is_file():
                return Path(folder) / candidate
    raise MeasureError(f"{source}: included file {name} not found")


# FLATTENING

def nodes_and_model(line):
    """The nodes and subcircuit or model name of an X or M line."""
    words = [word for word in line.tokens[1:] if "=" not in word]
    if not words:
        raise MeasureError(f"{line.source}: {line.name} names no subcircuit")
    return [word.lower() for word in words[:-1]], words[-1].lower()


def instance_connections(library, instance):
    """The subcircuit and nets of an instance on the deck's top level."""
    for line in library.top:
        if line.name == instance.lower() and line.name.startswith("x"):
            nodes, subcircuit = nodes_and_model(line)
            return subcircuit, ["0" if node in GROUND else node for node in nodes]
    raise MeasureError(f"the deck has no instance {instance} on its top level")


def flatten(library, tops, connections=None):
    """Devices of the named top instances, [(instance, subcircuit)], with ngspice's hierarchical net names.

    connections maps an instance to the top-level nets on its ports; without it they come from the deck."""
    devices = []
    for instance, subcircuit in tops:
        instance, subcircuit = instance.lower(), subcircuit.lower()
        if connections and instance in connections:
            nets = connections[instance]
        else:
            found, nets = instance_connections(library, instance)
            if found != subcircuit:
                raise MeasureError(f"the deck's {instance} is an instance of {found}, not {subcircuit}")
        definition = _definition(library, subcircuit, f"top instance {instance}")
        if len(nets) != len(definition.ports):
            raise MeasureError(f"{instance} has {len(nets)} nets for the {len(definition.ports)} ports of {subcircuit}")
        _expand(library, definition, instance, dict(zip(definition.ports, nets)), devices, (subcircuit,))
    if not devices:
        raise MeasureError("the top instances hold no devices")
    return devices


def _definition(library, name, user):
    if name in library.subcircuits:
        return library.subcircuits[name]
    files = ", ".join(str(path) for path in dict.fromkeys(library.files)) or "no file"
    if name.startswith("sg13g2_"):
        raise MeasureError(f"{user} is the standard cell {name}, whose definition is not in {files}")
    raise MeasureError(f"{user} names subcircuit {name}, which is not defined in {files}")


def inner_net(library, path, ports):
    """The flat name of a cell's local net, for the instance at path whose ports connect to the nets given."""
    def net(local):
        if local in GROUND:
            return "0"
        if local in ports:
            return ports[local]
        if local in library.globals:
            return local
        return f"{path}.{local}"

    return net


def _expand(library, definition, path, ports, devices, stack):
    net = inner_net(library, path, ports)

    for line in definition.lines:
        element = line.name[0]
        name = f"{path}.{line.name}"

        if element == "x":
            nodes, model = nodes_and_model(line)
            if model in WIRE_LOADS:
                continue
            if model in KIT_DEVICES:
                devices.append(_device(line, name, model, [net(node) for node in nodes]))
                continue
            if model in stack:
                raise MeasureError(f"{line.source}: subcircuit {model} instantiates itself")
            child = _definition(library, model, f"{line.source}: {line.tokens[0]}")
            if len(nodes) != len(child.ports):
                raise MeasureError(
                    f"{line.source}: {line.tokens[0]} has {len(nodes)} nets for the {len(child.ports)} ports of {model}")
            child_ports = {port: net(node) for port, node in zip(child.ports, nodes)}
            _expand(library, child, name, child_ports, devices, (*stack, model))
            continue

        if element == "m":
            nodes, model = nodes_and_model(line)
            if model not in MOS_MODELS:
                raise MeasureError(f"{line.source}: {line.tokens[0]} uses model {model}, not a kit MOSFET")
            devices.append(_device(line, name, model, [net(node) for node in nodes]))
            continue

        if element in WIRING_ELEMENTS:
            continue
        raise MeasureError(f"{line.source}: element {line.tokens[0]} is no device that the stress check knows")


def _device(line, name, model, nets):
    terminals = KIT_DEVICES[model]
    if len(nets) != len(terminals):
        raise MeasureError(
            f"{line.source}: {line.tokens[0]} has {len(nets)} nets for the {len(terminals)} terminals of {model}")
    return Device(name, model, dict(zip(terminals, nets)), line.source)
