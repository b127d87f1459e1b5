import math

import numpy as np
import pytest

from measure import MeasureError, post
from measure.raw import write_raw
from measure.startup import settled_level, startup

VDD = 1.08


def record(level=3.4, tau=1.5e-6, delay=0.3e-6, enable=1.0e-6, end=10e-6, ripple=5e-3, edge=1e-6, seed=2):
    """en ramps through vdd/2 at the enable time, and vout rises as level (1 - exp(-t / tau)) from enable + delay."""
    generator = np.random.default_rng(seed)
    steps = np.arange(0, end, 2e-9)
    time = np.unique(np.concatenate([steps + generator.uniform(0, 1.5e-9, steps.size), [0, end]]))
    time = time[time <= end]
    en = VDD * np.clip((time - enable) / edge + 0.5, 0, 1)
    rise = np.clip(time - enable - delay, 0, None)
    sawtooth = ripple * (2 * ((time / 50e-9) % 1) - 1)
    vout = level * (1 - np.exp(-rise / tau)) + sawtooth * (rise > 0)
    return time, vout, en, np.full(time.size, VDD)


def expected_delay(tau, delay):
    return delay + tau * math.log(10)


@pytest.mark.parametrize("level, tau, delay", [(3.4, 1.5e-6, 0.3e-6), (3.1, 0.8e-6, 1.0e-6), (3.6, 2.5e-6, 0.5e-6)])
def test_known_exponential(level, tau, delay):
    time, vout, en, vdd = record(level, tau, delay, end=14e-6)
    delay_found, level_found = startup(time, vout, en, vdd)
    assert level_found == pytest.approx(level, rel=3e-3)
    assert delay_found == pytest.approx(expected_delay(tau, delay), rel=0.02)


def test_without_ripple_is_exact():
    time, vout, en, vdd = record(ripple=0)
    delay_found, level_found = startup(time, vout, en, vdd)
    assert level_found == pytest.approx(3.4, rel=1e-6)
    assert delay_found == pytest.approx(expected_delay(1.5e-6, 0.3e-6), rel=1e-4)


def test_enable_falling_first_is_skipped():
    time, vout, en, vdd = record(ripple=0)
    en = np.where(time < 0.4e-6, VDD, en)
    delay_found, _ = startup(time, vout, en, vdd)
    assert delay_found == pytest.approx(expected_delay(1.5e-6, 0.3e-6), rel=1e-4)


def test_restart_is_timed_from_the_last_rise():
    time, _, en, vdd = record(ripple=0, end=14e-6)
    restart = 4.0e-6
    stopped = (time > 2.5e-6) & (time < restart)
    en = np.where(stopped, 0.0, en)
    en = np.where(time >= restart, VDD * np.clip((time - restart) / 1e-6 + 0.5, 0, 1), en)
    rise = np.clip(time - restart - 0.3e-6, 0, None)
    vout = np.where(time < restart + 0.3e-6, 1.2, 1.2 + 2.2 * (1 - np.exp(-rise / 1.5e-6)))
    delay_found, level_found = startup(time, vout, en, vdd)
    assert level_found == pytest.approx(3.4, rel=1e-5)
    # 90% of 3.4 V is 3.06 V, reached where the exponential has covered 1.86 of its 2.2 V
    assert delay_found == pytest.approx(0.3e-6 - 1.5e-6 * math.log(1 - 1.86 / 2.2), rel=1e-3)


def test_flat_end_takes_the_mean():
    time, vout, en, vdd = record(tau=0.2e-6)
    delay_found, level_found = startup(time, vout, en, vdd)
    assert level_found == pytest.approx(3.4, abs=2e-3)
    assert delay_found == pytest.approx(expected_delay(0.2e-6, 0.3e-6), rel=0.02)


def test_crowded_steps_do_not_bias_the_level():
    coarse = np.arange(0, 6e-6, 5e-9)
    crowded = np.concatenate([start + np.linspace(0, 25e-9, 10, endpoint=False) for start in np.arange(0, 6e-6, 50e-9)])
    time = np.unique(np.concatenate([coarse, crowded, [6e-6]]))
    ripple = np.where((time % 50e-9) < 25e-9, 0.02, -0.02)
    vout = 3.3 - 0.5 * np.exp(-time / 1e-6) + ripple
    assert settled_level(time, vout) == pytest.approx(3.3, abs=3e-3)


def test_constant_record_gives_its_level():
    time = np.linspace(0, 4e-6, 500)
    assert settled_level(time, np.full(time.size, 2.5)) == pytest.approx(2.5, abs=1e-9)


def test_slight_drift_takes_the_mean():
    time = np.linspace(0, 4e-6, 800)
    assert settled_level(time, 3.3 + 300 * time) == pytest.approx(3.3 + 300 * 2.5e-6, abs=1e-5)


def test_output_still_ramping_fails():
    time = np.linspace(0, 8e-6, 2000)
    with pytest.raises(MeasureError, match="still moves"):
        settled_level(time, 0.1 + 0.4e6 * time)


def test_record_shorter_than_window_fails():
    time = np.linspace(0, 2e-6, 100)
    with pytest.raises(MeasureError, match="shorter than"):
        settled_level(time, np.ones(time.size))


def test_enable_never_rising_fails():
    time, vout, _, vdd = record()
    with pytest.raises(MeasureError, match="en never rises"):
        startup(time, vout, np.full(time.size, 0.4 * VDD), vdd)


def test_output_high_before_enable_fails():
    time, vout, en, vdd = record(ripple=0)
    with pytest.raises(MeasureError, match="already at 90%"):
        startup(time, np.full(time.size, 3.3), en, vdd)


# POST SCRIPT

def test_post_startup(tmp_path, capsys):
    time, vout, en, vdd = record()
    write_raw(tmp_path / "startup.raw", {"time": time, "vout": vout, "en": en, "vdd": vdd}, binary=False)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["startup_us"]) == pytest.approx(expected_delay(1.5, 0.3), rel=0.02)
    assert float(lines["settled_v"]) == pytest.approx(3.4, rel=3e-3)


def test_post_startup_missing_vector(tmp_path, capsys):
    time, vout, _, vdd = record()
    write_raw(tmp_path / "startup.raw", {"time": time, "vout": vout, "vdd": vdd})
    assert post.main(["startup", "--dir", str(tmp_path)]) != 0
    assert "no vector en" in capsys.readouterr().err


def test_post_startup_garbled_raw(tmp_path, capsys):
    time, vout, en, vdd = record()
    write_raw(tmp_path / "startup.raw", {"time": time, "vout": vout, "en": en, "vdd": vdd}, binary=False)
    text = (tmp_path / "startup.raw").read_text()
    (tmp_path / "startup.raw").write_text(text[: len(text) // 2].replace("\t", " x"))
    assert post.main(["startup", "--dir", str(tmp_path)]) != 0
    assert "measure.post startup" in capsys.readouterr().err


# STOP WINDOW

def test_stop_window_from_last_fall_to_last_rise():
    time = np.linspace(0, 10e-6, 10001)
    en = np.where((time > 1e-6) & (time < 4e-6), 0.0, VDD)
    start, end = post.stop_window(time, en - VDD / 2)
    assert start == pytest.approx(1e-6, abs=2e-9)
    assert end == pytest.approx(4e-6, abs=2e-9)


def test_no_stop_without_a_fall():
    time = np.linspace(0, 10e-6, 10001)
    en = np.where(time > 1e-6, VDD, 0.0)
    assert post.stop_window(time, en - VDD / 2) is None


def test_stop_without_restart_fails():
    time = np.linspace(0, 10e-6, 10001)
    en = np.where(time < 1e-6, VDD, 0.0)
    with pytest.raises(MeasureError, match="never rises again"):
        post.stop_window(time, en - VDD / 2)


def test_stop_without_deck_fails(tmp_path, capsys):
    time, vout, en, vdd = record(ripple=0, end=14e-6)
    en = np.where((time > 2e-6) & (time < 4e-6), 0.0, np.where(time >= 4e-6, en, VDD))
    write_raw(tmp_path / "startup.raw", {"time": time, "v(vout)": vout, "v(en)": en, "v(vdd)": vdd})
    assert post.main(["startup", "--dir", str(tmp_path)]) != 0
    assert "no deck to take the top instances' nets from" in capsys.readouterr().err
