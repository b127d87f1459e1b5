import warnings

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from measure import MeasureError
from measure.waveform import first_rise

FIT_WINDOW = 3e-6
RUNAWAY_RATE = 0.05  # window over time constant, below which the fit has no curvature left
FLAT_FRACTION = 0.01
FLAT_FLOOR = 1e-3


def settled_level(time, values, window=FIT_WINDOW):
    """Level A of v = A - B exp(-(t - t0) / tau) fitted to the last window of the record."""
    origin = time[-1] - window
    if origin < time[0]:
        raise MeasureError(f"the record spans {time[-1] - time[0]:.4g} s, shorter than the {window:.4g} s fit window")

    inside = time > origin
    times = np.concatenate([[origin], time[inside]])
    levels = np.concatenate([[np.interp(origin, time, values)], values[inside]])
    scaled = (times - origin) / window

    # Weigh each sample by the time it stands for, so the fit minimises the error over time and not over the
    # simulator's uneven steps, which crowd at every clock edge.
    spans = np.diff(scaled)
    weights = np.concatenate([[spans[0]], spans[:-1] + spans[1:], [spans[-1]]]) / 2
    weights = np.maximum(weights, 1e-9)
    mean = float(np.sum(weights * levels) / np.sum(weights))

    # Fit v = initial + slope (1 - exp(-rate s)) / rate, which is A - B exp(-(t - t0) / tau) with s = (t - t0) / window,
    # rate = window / tau, initial = A - B and slope = B rate, because it stays well posed as tau runs away.
    def model(s, initial, slope, rate):
        return initial + slope * _shape(s, rate)

    guess = (levels[0], (levels[-1] - levels[0]) / _shape(1.0, 3.0), 3.0)
    bounds = ((-np.inf, -np.inf, -10.0), (np.inf, np.inf, 1e4))
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", OptimizeWarning)
            (initial, slope, rate), _ = curve_fit(
                model, scaled, levels, p0=guess, sigma=1 / np.sqrt(weights), bounds=bounds, max_nfev=4000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the exponential fit to the last {window * 1e6:.3g} us did not converge: {error}") from None
    if not np.all(np.isfinite((initial, slope, rate))):
        raise MeasureError(f"the exponential fit to the last {window * 1e6:.3g} us gave no finite level")
    if rate >= RUNAWAY_RATE:
        return float(initial + slope / rate)

    # A flat record leaves the time constant undetermined, so its mean is the level.
    change = abs(slope * _shape(1.0, rate))
    if change <= FLAT_FRACTION * abs(mean) + FLAT_FLOOR:
        return mean
    detail = f"time constant {window / rate * 1e6:.4g} us" if rate > 0 else "growing"
    raise MeasureError(f"the output still moves by {change:.4g} V over the last {window * 1e6:.3g} us ({detail})")


def _shape(s, rate):
    if abs(rate) < 1e-9:
        return s
    return -np.expm1(-rate * s) / rate


def last_rise(time, difference):
    """Last time at which difference passes from below zero to zero or above."""
    below = difference < 0
    steps = np.nonzero(below[:-1] & ~below[1:])[0]
    if not steps.size:
        return None
    index = steps[-1]
    fraction = -difference[index] / (difference[index + 1] - difference[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def startup(time, vout, en, vdd, window=FIT_WINDOW):
    """Start-up time from the last rise of en through vdd/2 to vout at 90% of its settled level, and that level."""
    enable = last_rise(time, en - vdd / 2)
    if enable is None:
        raise MeasureError("en never rises through vdd/2")
    if time[-1] - window < enable:
        raise MeasureError(f"the fit window of the last {window * 1e6:.3g} us begins before en rises")

    level = settled_level(time, vout, window)
    if not level > 0:
        raise MeasureError(f"the settled output is {level:.4g} V, not above ground")
    target = 0.9 * level
    if np.interp(enable, time, vout) >= target:
        raise MeasureError(f"vout is already at 90% of its settled {level:.4g} V when en rises")
    reached = first_rise(time, vout - target, after=enable)
    if reached is None:
        raise MeasureError(f"vout never reaches 90% of its settled {level:.4g} V")
    return reached - enable, level
