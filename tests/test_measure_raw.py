import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.raw import load, read_plots, write_raw

CASES = Path(__file__).parent / "cases"


def run_ngspice(deck, folder):
    """Run a case deck in a folder of its own, with no start-up file, and return the folder."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    shutil.copy(CASES / deck, folder / deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder


def sample_columns(points=50):
    time = np.linspace(0, 1e-6, points) ** 1.5 * 1e3
    return {"time": time, "vout": 3 + np.sin(time * 1e7), "i_out": 1e-5 * np.cos(time * 1e7)}


# NGSPICE OUTPUT

@pytest.mark.parametrize("name", ["reader_binary.raw", "reader_ascii.raw"])
def test_ngspice_raw_with_inner_node(tmp_path, name):
    run_ngspice("reader_sample.cir", tmp_path)
    plot = load(tmp_path / name, ["in", "out", "xtop.xdiv.inner", "i_in", "power"])

    assert plot.names == ["time", "v(in)", "v(out)", "v(xtop.xdiv.inner)", "i(i_in)", "power"]
    time, source = plot.time(), plot.vector("in")
    assert time[0] == 0 and time[-1] == pytest.approx(40e-9)
    assert np.ptp(np.diff(time)) > 0
    assert source.max() == pytest.approx(1) and source.min() == pytest.approx(-0.5)

    # two 1k resistors in series over 2k to ground
    np.testing.assert_allclose(plot.vector("xtop.xdiv.inner"), 0.75 * source, atol=1e-12)
    np.testing.assert_allclose(plot.vector("v(out)"), 0.5 * source, atol=1e-12)
    np.testing.assert_allclose(plot.vector("i_in"), source / 4e3, atol=1e-15)
    np.testing.assert_allclose(plot.vector("POWER"), source**2 / 4e3, atol=1e-15)


def test_ngspice_binary_matches_ascii(tmp_path):
    run_ngspice("reader_sample.cir", tmp_path)
    binary, ascii = load(tmp_path / "reader_binary.raw"), load(tmp_path / "reader_ascii.raw")
    np.testing.assert_allclose(binary.values, ascii.values, rtol=1e-14, atol=1e-20)


# ROUND TRIP

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    columns = sample_columns()
    write_raw(tmp_path / "sample.raw", columns, types={"i_out": "current"}, binary=binary)
    plot = load(tmp_path / "sample.raw", ["vout", "i_out"])
    assert plot.names == ["time", "vout", "i_out"]
    for name, values in columns.items():
        np.testing.assert_allclose(plot.vector(name), values, rtol=1e-14, atol=0)


def test_last_transient_plot_is_taken(tmp_path):
    first, second = sample_columns(), sample_columns(30)
    second["vout"] = second["vout"] + 1
    write_raw(tmp_path / "first.raw", first)
    write_raw(tmp_path / "second.raw", second)
    (tmp_path / "both.raw").write_bytes((tmp_path / "first.raw").read_bytes() + (tmp_path / "second.raw").read_bytes())

    assert len(read_plots(tmp_path / "both.raw")) == 2
    np.testing.assert_array_equal(load(tmp_path / "both.raw").vector("vout"), second["vout"])


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        load(tmp_path / "absent.raw")


@pytest.mark.parametrize("content, message", [(b"", "empty"), (b"Title: x\nthis is no raw file\n\x00\x01\x02", "garbled")])
def test_unreadable_file(tmp_path, content, message):
    (tmp_path / "sample.raw").write_bytes(content)
    with pytest.raises(MeasureError, match=message):
        load(tmp_path / "sample.raw")


def test_missing_vector(tmp_path):
    write_raw(tmp_path / "sample.raw", sample_columns())
    with pytest.raises(MeasureError, match="no vector i_supply"):
        load(tmp_path / "sample.raw", ["vout", "i_supply"])


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file(tmp_path, binary):
    write_raw(tmp_path / "sample.raw", sample_columns(), binary=binary)
    data = (tmp_path / "sample.raw").read_bytes()
    (tmp_path / "sample.raw").write_bytes(data[: len(data) - 100])
    with pytest.raises(MeasureError, match="truncated"):
        load(tmp_path / "sample.raw")


def test_garbled_ascii_number(tmp_path):
    write_raw(tmp_path / "sample.raw", sample_columns(), binary=False)
    text = (tmp_path / "sample.raw").read_text()
    (tmp_path / "sample.raw").write_text(text.replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="garbled"):
        load(tmp_path / "sample.raw")


def test_complex_plot_is_refused(tmp_path):
    write_raw(tmp_path / "sample.raw", sample_columns())
    data = (tmp_path / "sample.raw").read_bytes().replace(b"Flags: real", b"Flags: complex")
    (tmp_path / "sample.raw").write_bytes(data)
    with pytest.raises(MeasureError, match="complex"):
        load(tmp_path / "sample.raw")


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_not_a_number(tmp_path, bad):
    columns = sample_columns()
    columns["vout"][7] = bad
    write_raw(tmp_path / "sample.raw", columns)
    plot = load(tmp_path / "sample.raw", ["vout"])
    with pytest.raises(MeasureError, match="vout is not a number"):
        plot.vector("vout")


def test_time_running_backwards(tmp_path):
    columns = sample_columns()
    columns["time"][5] = columns["time"][3]
    write_raw(tmp_path / "sample.raw", columns)
    with pytest.raises(MeasureError, match="backwards"):
        load(tmp_path / "sample.raw")
