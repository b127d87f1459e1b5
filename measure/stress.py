from dataclasses import dataclass
from itertools import combinations

import numpy as np

from measure import MeasureError
from measure.netlist import Device


@dataclass
class Stress:
    device: Device
    pair: tuple
    volts: float
    time: float

    def describe(self):
        first, second = self.pair
        return (f"{self.device.name} ({self.device.model}) {first}-{second}: {self.volts:.4g} V at {self.time * 1e6:.4g} us,"
                f" nets {self.device.terminals[first]} and {self.device.terminals[second]}")


def net_waveforms(devices, plot):
    """The voltage of every net that a device terminal touches, ground as zeros."""
    nets = sorted({net for device in devices for net in device.terminals.values()})
    missing = [net for net in nets if net != "0" and not plot.has(net)]
    if missing:
        users = {net: next(device.name for device in devices if net in device.terminals.values()) for net in missing}
        shown = ", ".join(f"{net} (at {users[net]})" for net in missing[:8])
        more = f" and {len(missing) - 8} more" if len(missing) > 8 else ""
        raise MeasureError(f"{plot.path}: no saved vector for net {shown}{more}")
    zeros = np.zeros(plot.points)
    return {net: zeros if net == "0" else plot.vector(net) for net in nets}


def device_stress(device, waveforms, time):
    """The largest voltage between any two terminals of a device over the record."""
    worst = None
    for pair in combinations(device.terminals, 2):
        difference = np.abs(waveforms[device.terminals[pair[0]]] - waveforms[device.terminals[pair[1]]])
        index = int(np.argmax(difference))
        if worst is None or difference[index] > worst.volts:
            worst = Stress(device, pair, float(difference[index]), float(time[index]))
    return worst


def terminal_stress(devices, plot, window=None):
    """Each device's largest terminal-pair voltage, over the record or over the time window (start, end)."""
    waveforms = net_waveforms(devices, plot)
    time = plot.time()
    if window is not None:
        start, end = window
        inside = (time >= start) & (time <= end)
        if not inside.any():
            raise MeasureError(f"{plot.path}: no point between {start * 1e6:.4g} and {end * 1e6:.4g} us")
        waveforms = {net: values[inside] for net, values in waveforms.items()}
        time = time[inside]
    return [device_stress(device, waveforms, time) for device in devices]


def worst(stresses):
    """The largest stress, the first one on a tie."""
    if not stresses:
        raise MeasureError("no device to take the stress of")
    return max(stresses, key=lambda stress: stress.volts)
