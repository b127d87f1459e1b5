import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow_report  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"
GOOD = CASES / "checks_good.rpt"
ROUTE = CASES / "route_good.log"
DRC = CASES / "drc_empty.rpt"


def test_good_run():
    values = flow_report.figures(GOOD, ROUTE, DRC)
    assert values == {"setup_slack_ns": 4.2798, "hold_slack_ns": 0.1229, "violations": 0}


def swapped(tmp_path, first, second):
    path = tmp_path / "checks.rpt"
    path.write_text(f"setup slow {first}\nhold slow {second}\nsetup fast {second}\n"
                    f"hold fast {first}\nantenna_nets 0\nunrouted_nets 0\n")
    return path


@pytest.mark.parametrize("first, second", [("1.5", "-0.25"), ("-0.25", "1.5")])
def test_worst_corner_either_way(tmp_path, first, second):
    values = flow_report.figures(swapped(tmp_path, first, second), ROUTE, DRC)
    assert values["setup_slack_ns"] == -0.25
    assert values["hold_slack_ns"] == -0.25


def test_counts_add_up():
    values = flow_report.figures(CASES / "checks_open.rpt", CASES / "route_left.log",
                                 CASES / "drc_three.rpt")
    assert values["hold_slack_ns"] == -0.0312
    assert values["violations"] == 3 + 1 + 2


def test_last_router_pass_counts():
    assert flow_report.route_violations(CASES / "route_left.log", DRC) == 3


@pytest.mark.parametrize("checks, route, drc, message", [
    ("missing.rpt", "route_good.log", "drc_empty.rpt", "missing report"),
    ("checks_good.rpt", "route_good.log", "missing.rpt", "missing report"),
    ("checks_no_hold_fast.rpt", "route_good.log", "drc_empty.rpt", "no hold slack at corner fast"),
    ("checks_garbled.rpt", "route_good.log", "drc_empty.rpt", "unreadable number"),
    ("checks_no_path.rpt", "route_good.log", "drc_empty.rpt", "no constrained path"),
    ("checks_good.rpt", "route_no_count.log", "drc_empty.rpt", "no detailed-route violation count"),
])
def test_unreadable_runs_fail(checks, route, drc, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.figures(CASES / checks, CASES / route, CASES / drc)


def run_script(*names):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_report.py"),
                           *(str(CASES / name) for name in names)],
                          capture_output=True, text=True)


def test_script_prints_figures():
    result = run_script("checks_good.rpt", "route_good.log", "drc_empty.rpt")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["setup_slack_ns = 4.2798", "hold_slack_ns = 0.1229",
                                          "violations = 0"]


def test_script_fails_without_figures():
    result = run_script("checks_garbled.rpt", "route_good.log", "drc_empty.rpt")
    assert result.returncode != 0
    assert result.stdout == ""
