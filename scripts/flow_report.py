import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COUNTS = ("antenna_nets", "unrouted_nets")
# OpenSTA gives 1e30 where no path is constrained.
NO_PATH_NS = 1e6


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"unreadable number {text!r} in {where}") from None
    if value != value or abs(value) >= NO_PATH_NS:
        raise ReportError(f"no constrained path ({text}) in {where}")
    return value


def count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"unreadable count {text!r} in {where}")
    return int(text)


def checks(path, corners=CORNERS):
    slacks = {}
    counts = {}
    for line in read(path).splitlines():
        fields = line.split()
        if not fields:
            continue
        where = f"{path}: {line.strip()}"
        if fields[0] in CHECKS and len(fields) == 3:
            slacks[(fields[0], fields[1])] = number(fields[2], where)
        elif fields[0] in COUNTS and len(fields) == 2:
            counts[fields[0]] = count(fields[1], where)
        else:
            raise ReportError(f"unexpected line in {where}")
    for check in CHECKS:
        for corner in corners:
            if (check, corner) not in slacks:
                raise ReportError(f"no {check} slack at corner {corner} in {path}")
    for name in COUNTS:
        if name not in counts:
            raise ReportError(f"no {name} in {path}")
    return slacks, counts


def route_violations(log_path, drc_path):
    # The router prints its count after each pass; the last one stands.
    found = re.findall(r"DRT-0199\]\s+Number of violations = (\S+?)\.?$", read(log_path), re.M)
    if not found:
        raise ReportError(f"no detailed-route violation count in {log_path}")
    logged = count(found[-1], log_path)
    listed = len(re.findall(r"^\s*violation type:", read(drc_path), re.M))
    return max(logged, listed)


def figures(checks_path, log_path, drc_path, corners=CORNERS):
    slacks, counts = checks(checks_path, corners)
    return {
        "setup_slack_ns": min(slacks[("setup", corner)] for corner in corners),
        "hold_slack_ns": min(slacks[("hold", corner)] for corner in corners),
        "violations": route_violations(log_path, drc_path) + sum(counts.values()),
    }


def main():
    parser = argparse.ArgumentParser(description="Figures of a finished ORFS run")
    parser.add_argument("checks", help="6_kohva_checks.rpt from the final report")
    parser.add_argument("route_log", help="5_2_route.log")
    parser.add_argument("drc", help="5_route_drc.rpt")
    args = parser.parse_args()
    try:
        values = figures(args.checks, args.route_log, args.drc)
    except ReportError as error:
        sys.exit(f"flow_report: {error}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")


if __name__ == "__main__":
    main()
