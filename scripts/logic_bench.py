import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
RTL = ROOT / "rtl" / "kohva_ctrl.sv"
GATES = ROOT / "build" / "logic" / "kohva_ctrl.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
# bench top module and the figure it prints
BENCHES = {"ctrl_tb": "failures", "reset_tb": "unknown_outputs"}
TIMEOUT = 300


class BenchError(Exception):
    pass


# PARSING
def read_count(text, name):
    lines = [line for line in text.splitlines() if re.match(rf"{name}\s*=", line.strip())]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines")
    found = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0].strip())
    if not found:
        raise BenchError(f"garbled line '{lines[0].strip()}'")
    return int(found.group(1))


# RUNNING
def run_step(command, log, timeout=TIMEOUT):
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s, see {log}")
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return Path(log).read_text()


def views():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models are missing")
    models = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    gates = [GATES] + [models / name for name in CELL_MODELS]
    for path in [RTL] + gates:
        if not path.is_file():
            raise BenchError(f"{path} is missing (make logic builds the netlist)")
    return {"rtl": [RTL], "gates": gates}


def simulate(folder, view, sources, top):
    bench = ROOT / "benches" / "logic" / f"{top}.sv"
    image = folder / f"{view}_{top}.vvp"
    run_step(["iverilog", "-g2012", "-s", top, "-o", str(image), str(bench)] + [str(s) for s in sources],
             folder / f"{view}_{top}_compile.log")
    return run_step(["vvp", "-n", str(image)], folder / f"{view}_{top}.log")


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic's Icarus benches on the RTL and the gates.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder and no $SIGNOFF_DIR")
    folder = Path(args.folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)
    totals = dict.fromkeys(BENCHES.values(), 0)
    try:
        for view, sources in views().items():
            for top, figure in BENCHES.items():
                count = read_count(simulate(folder, view, sources, top), figure)
                print(f"{view} {top}: {count} {figure.replace('_', ' ')}")
                totals[figure] += count
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for figure, total in totals.items():
        print(f"{figure} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
