import re
import subprocess
from pathlib import Path

from measure import netlist
from model.pump import ModelError

DECKS = Path(__file__).resolve().parent / "decks"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
STEP_LIMIT = 3600


def deck(title, header, netlist, body, extra=()):
    """A run deck: the corner's header, the configured cells, our own lines and a deck body."""
    lines = [title, f".include {header}", f".include {netlist}", *extra]
    return "\n".join(lines) + "\n" + body + ("" if body.endswith("\n") else "\n") + (".end\n" if ".end\n" not in body else "")


def run(folder, name, text, timeout=STEP_LIMIT):
    """Runs one deck with ngspice in its folder and returns its log. Any error stops the bench."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{path}: ngspice ran past {timeout} s") from error
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise ModelError(f"{path}: ngspice exited with {done.returncode}, see {log}")
    for marker in ("Error", "aborted", "Timestep too small"):
        if marker.lower() in output.lower():
            raise ModelError(f"{path}: ngspice reports '{marker}', see {log}")
    return output


def figures(output, names):
    """Values printed as name = number, each exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in found:
                raise ModelError(f"{key} is printed twice")
            found[key] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"ngspice printed no {', '.join(missing)}")
    return found


# NETLIST

def subckt(text, name):
    """The text of one subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", joined, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"the netlist has no subcircuit {name}")
    return match.group(0)


def with_ports(text, name, new_name, ports):
    """A copy of a flat subcircuit under a new name, with some inner nets made ports."""
    body = subckt(text, name)
    first, rest = body.split("\n", 1)
    header = first.split()
    if header[1].lower() != name.lower():
        raise ModelError(f"cannot read the header of {name}")
    inner = set()
    for line in rest.splitlines():
        inner.update(token.lower() for token in line.split()[1:])
    missing = [port for port in ports if port.lower() not in inner]
    if missing:
        raise ModelError(f"{name} has no net {', '.join(missing)}")
    return " ".join([header[0], new_name, *header[2:], *ports]) + "\n" + rest + "\n"


def devices(path, name, model):
    """Device lines of one model in a subcircuit of a netlist file: (line tokens, nets)."""
    library = netlist.read([path])
    if name not in library.subcircuits:
        raise ModelError(f"{path}: no subcircuit {name}")
    found = []
    for line in library.subcircuits[name].lines:
        if line.name.startswith("x"):
            nets, kind = netlist.nodes_and_model(line)
            if kind == model:
                found.append((line.tokens, nets))
    return found
