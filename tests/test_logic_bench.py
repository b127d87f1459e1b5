import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402

CASES = Path(__file__).parent / "cases"
CTRL = (CASES / "logic_ctrl_tb.log").read_text()
RESET = (CASES / "logic_reset_tb.log").read_text()


def test_good_output_gives_its_counts():
    assert logic_bench.read_count(CTRL, "failures") == 0
    assert logic_bench.read_count(RESET, "unknown_outputs") == 0
    assert logic_bench.read_count(CTRL.replace("failures = 0", "failures = 12"), "failures") == 12


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError, match="no 'failures"):
        logic_bench.read_count(CTRL.replace("failures = 0\n", ""), "failures")
    with pytest.raises(logic_bench.BenchError, match="no 'unknown_outputs"):
        logic_bench.read_count(CTRL, "unknown_outputs")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 0.5",
                                  "failures = 0 of 6258"])
def test_garbled_line_fails(line):
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.read_count(CTRL.replace("failures = 0", line), "failures")


def test_repeated_line_fails():
    with pytest.raises(logic_bench.BenchError, match="2 'failures' lines"):
        logic_bench.read_count(CTRL + "failures = 0\n", "failures")


def test_crash_and_timeout_fail(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="exited with 3"):
        logic_bench.run_step([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "crash.log")
    with pytest.raises(logic_bench.BenchError, match="timed out"):
        logic_bench.run_step([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path / "hang.log",
                             timeout=0.5)
