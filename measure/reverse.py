from measure import MeasureError
from measure.waveform import positive_integral


def charges(time, current):
    """Forward and reverse charge of a current, positive forward."""
    return positive_integral(time, current), positive_integral(time, -current)


def reverse_pct(time, current, name="the device"):
    forward, reverse = charges(time, current)
    if not forward > 0:
        raise MeasureError(f"{name} carries no forward charge over the record")
    return 100 * reverse / forward


def worst(shares):
    """The name and value of the largest share, the first one on a tie."""
    name = max(shares, key=lambda key: shares[key])
    return name, shares[name]
