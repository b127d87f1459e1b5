from measure import MeasureError
from measure.waveform import integral


def efficiency_pct(time, vout, i_out, vdd, i_supply):
    """Output energy over supply energy, in percent."""
    energy_out = integral(time, vout * i_out)
    energy_in = integral(time, vdd * i_supply)
    if not energy_in > 0:
        raise MeasureError(f"no energy drawn from vdd over the record ({energy_in:.4g} J)")
    return 100 * energy_out / energy_in
