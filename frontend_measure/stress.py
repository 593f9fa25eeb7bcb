"""Voltage stress on devices over a transient: terminal to terminal, and junction forward bias."""
import itertools
import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .netlist import KIT_PREFIX

MOS_TERMINALS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class Stress:
    """The worst case found: its voltage, the device, the two terminals and the time."""
    volts: float
    device: str
    terminals: tuple
    time: float

    def __str__(self):
        first, second = self.terminals
        return (f"{self.volts:.4f} V on {self.device} from {first} to {second} "
                f"at {self.time * 1e9:.3f} ns")


def channel_type(device):
    """'n' or 'p' for a kit MOSFET."""
    if not device.is_mos:
        raise MeasurementError(f"{device.instance} ({device.model}) is not a kit MOSFET")
    kind = device.model[len(KIT_PREFIX):]
    if re.search(r"(^|_)nfet_", kind):
        return "n"
    if re.search(r"(^|_)pfet_", kind):
        return "p"
    raise MeasurementError(f"{device.instance}: cannot tell the channel type of {device.model}")


def terminal_names(device):
    """Names of a device's terminals, in netlist order."""
    kind = device.model[len(KIT_PREFIX):] if device.model.startswith(KIT_PREFIX) else None
    count = len(device.nets)
    if device.is_mos and count == 4:
        return MOS_TERMINALS
    if kind is not None and kind.startswith("res_") and count == 3:
        return ("r0", "r1", "b")
    if kind is not None and kind.startswith("cap_") and count == 2:
        return ("c0", "c1")
    if kind is not None and "diode" in kind and count == 2:
        return ("a", "c")
    if device.model in ("r", "c") and count == 2:
        return ("n1", "n2")
    raise MeasurementError(f"{device.instance}: no stress rule for {device.model} with {count} terminals")


class Waveforms:
    """Node voltages from a transient record, looked up by net name; net 0 is ground."""

    def __init__(self, time, vectors):
        self.time = np.asarray(time, dtype=float)
        if self.time.ndim != 1 or self.time.size < 2:
            raise MeasurementError("a transient record needs at least two time points")
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) <= 0):
            raise MeasurementError("time is not finite and strictly increasing")
        self.vectors = {}
        for name, values in vectors.items():
            values = np.asarray(values, dtype=float)
            if values.shape != self.time.shape:
                raise MeasurementError(f"vector {name} has {values.size} points, time has {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise MeasurementError(f"vector {name} is not finite")
            self.vectors[name.lower()] = values

    def __getitem__(self, net):
        if net == "0":
            return np.zeros_like(self.time)
        for name in (net, f"v({net})"):
            if name in self.vectors:
                return self.vectors[name]
        raise MeasurementError(f"no waveform of net {net} in the record")

    def between(self, start, end, slack):
        """The part of the record from start to end, which it must cover to within slack."""
        if not start < end:
            raise MeasurementError(f"window out of order: {start} s to {end} s")
        if self.time[0] > start + slack or self.time[-1] < end - slack:
            raise MeasurementError(
                f"record {self.time[0] * 1e9:.3f} ns to {self.time[-1] * 1e9:.3f} ns does not "
                f"cover {start * 1e9:.3f} ns to {end * 1e9:.3f} ns")
        inside = (self.time >= start - slack) & (self.time <= end + slack)
        return Waveforms(self.time[inside], {name: values[inside] for name, values in self.vectors.items()})


def _worst(cases, waveforms):
    """The largest value over time of the waveforms in cases, with what it belongs to."""
    worst = None
    for device, terminals, values in cases:
        index = int(np.argmax(values))
        if worst is None or values[index] > worst.volts:
            worst = Stress(float(values[index]), device.instance, terminals, float(waveforms.time[index]))
    if worst is None:
        raise MeasurementError("no devices to check")
    return worst


def largest_terminal_voltage(devices, waveforms):
    """Largest voltage between any two terminals of any device, either polarity."""
    def cases():
        for device in devices:
            names = terminal_names(device)
            for (first, net_a), (second, net_b) in itertools.combinations(zip(names, device.nets), 2):
                yield device, (first, second), np.abs(waveforms[net_a] - waveforms[net_b])
    return _worst(cases(), waveforms)


def largest_junction_forward_bias(devices, waveforms):
    """Largest forward bias of a MOSFET's drain or source junction to its body, or of a diode.

    An nfet junction is forward-biased when the body is above the diffusion, a
    pfet junction when the diffusion is above the body. The result is negative
    when every junction stays reverse-biased throughout.
    """
    def cases():
        for device in devices:
            names = terminal_names(device)
            if names == ("a", "c"):
                anode, cathode = device.nets
                yield device, names, waveforms[anode] - waveforms[cathode]
            elif names == MOS_TERMINALS:
                drain, _, source, body = device.nets
                sign = 1.0 if channel_type(device) == "n" else -1.0
                for name, net in (("d", drain), ("s", source)):
                    yield device, ("b", name), sign * (waveforms[body] - waveforms[net])
    return _worst(cases(), waveforms)


def worst_of(found):
    """The Stress with the largest voltage of those found."""
    found = list(found)
    if not found:
        raise MeasurementError("no results to choose from")
    return max(found, key=lambda stress: stress.volts)


def steady_worst(measure, devices, waveforms, start, end, slack, tolerance):
    """measure over start to end, refused unless both halves of the window agree within tolerance.

    measure is largest_terminal_voltage or largest_junction_forward_bias. A
    worst case that still moves shows a run too short to have settled.
    """
    middle = (start + end) / 2
    early = measure(devices, waveforms.between(start, middle, slack)).volts
    late = measure(devices, waveforms.between(middle, end, slack)).volts
    if abs(late - early) > tolerance:
        raise MeasurementError(
            f"{measure.__name__} moved from {early:.4f} V to {late:.4f} V within "
            f"{start * 1e9:g} ns to {end * 1e9:g} ns, so the run had not settled")
    return measure(devices, waveforms.between(start, end, slack))
