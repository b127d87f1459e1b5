import numpy as np

from measure import MeasureError


def integral(time, values):
    """Trapezoid integral over the samples, for any spacing."""
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2)


def mean(time, values):
    """Time average over the record."""
    span = time[-1] - time[0]
    if not span > 0:
        raise MeasureError("the record spans no time")
    return integral(time, values) / span


def positive_integral(time, values):
    """Integral of max(values, 0) with the samples joined by straight lines."""
    before, after = values[:-1], values[1:]
    step = np.diff(time)
    area = step * (np.maximum(before, 0) + np.maximum(after, 0)) / 2

    # Split a step that changes sign at its zero, so the parts of both signs sum to the plain trapezoid.
    mixed = before * after < 0
    peak = np.maximum(before, after)[mixed]
    area[mixed] = step[mixed] * peak**2 / (2 * (np.abs(before[mixed]) + np.abs(after[mixed])))
    return float(np.sum(area))


def first_rise(time, difference, after=-np.inf):
    """First time at which difference passes from below zero to zero or above, after the given time."""
    below = difference < 0
    steps = np.nonzero(below[:-1] & ~below[1:])[0]
    steps = steps[time[steps + 1] > after]
    if not steps.size:
        return None
    index = steps[0]
    fraction = -difference[index] / (difference[index + 1] - difference[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))
