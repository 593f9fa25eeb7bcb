import fnmatch
import re

import numpy as np

from .errors import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0
TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"

# Rounding slack on sums of squared densities printed with nine digits.
ROUNDING = 1e-6

_PREFIX = re.compile(r"onoise[._]")
_SUBTERM = re.compile(r"(.+)[._]([a-z0-9]+)")


def device_noise(vectors):
    """Output noise density of every device, in V/sqrt(Hz), keyed by device name.

    ngspice names a device total onoise_<device> (onoise.<device> for BSIM4)
    and its generators with a suffix: _thermal, _1overf for a resistor,
    .id, .1overf, .rd and so on for a MOSFET. A name that is another name plus
    one such suffix is a generator and is left out. The totals must add in
    squares to onoise_spectrum, so a double count cannot pass.
    """
    if TOTAL not in vectors:
        raise MeasurementError(f"no {TOTAL} vector (was .noise run with a summary count?)")
    entries = {}
    for name, density in vectors.items():
        if not np.all(np.isfinite(density)):
            raise MeasurementError(f"NaN or infinity in {name}")
        if name != TOTAL and _PREFIX.match(name):
            entries[name[len("onoise_"):].lower()] = np.asarray(density, dtype=float)
    if not entries:
        raise MeasurementError("no per-device onoise vectors; give .noise a points-per-summary count")

    devices = {}
    generators = {}
    for name, density in entries.items():
        parts = _SUBTERM.fullmatch(name)
        if parts and parts.group(1) in entries:
            generators.setdefault(parts.group(1), []).append(density)
        else:
            devices[name] = density

    for name, terms in generators.items():
        summed = np.sum(np.square(terms), axis=0)
        if not np.allclose(summed, devices[name] ** 2, rtol=ROUNDING, atol=0):
            raise MeasurementError(f"generators of {name} do not add up to its total")
    summed = np.sum(np.square(list(devices.values())), axis=0)
    total = np.asarray(vectors[TOTAL], dtype=float) ** 2
    if not np.allclose(summed, total, rtol=ROUNDING, atol=0):
        raise MeasurementError(f"device totals do not add up to {TOTAL}")
    return devices


def _matching(devices, patterns):
    """Device names that the shell patterns name; every pattern must name one."""
    chosen = set()
    for pattern in patterns:
        matches = [name for name in devices if fnmatch.fnmatchcase(name, pattern.lower())]
        if not matches:
            raise MeasurementError(f"pattern {pattern!r} matches no device")
        chosen.update(matches)
    return chosen


def noise_factor(vectors, source, source_ohms, excluded=()):
    """Noise factor F = (total - excluded) / source, in powers, over frequency.

    source names the source resistor, which must be at 290 K. excluded holds
    shell patterns (fnmatch) of devices whose noise is left out of the total.
    """
    if isinstance(excluded, str):
        raise MeasurementError("excluded must be a list of patterns, not one string")
    if not source_ohms > 0:
        raise MeasurementError(f"source resistance must be positive, got {source_ohms}")
    devices = device_noise(vectors)
    source = source.lower()
    if source not in devices:
        raise MeasurementError(f"source resistor {source} not among the noise sources")
    if INPUT not in vectors:
        raise MeasurementError(f"no {INPUT} vector")

    source_power = devices[source] ** 2
    if np.any(source_power <= 0):
        raise MeasurementError(f"source resistor {source} has no noise")

    # Check the source's noise temperature instead of trusting the deck, because
    # ngspice 45 puts a resistor given temp=16.85 at 317 K. The source is in series
    # with the input voltage source, so its density over the input gain is sqrt(4kTR).
    gain_squared = (np.asarray(vectors[TOTAL]) / np.asarray(vectors[INPUT])) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        temperature = source_power / (4 * BOLTZMANN * source_ohms * gain_squared)
    error = np.abs(temperature - T0)
    if not np.all(error <= 0.1):
        worst = temperature[np.argmax(np.nan_to_num(error, nan=np.inf))]
        raise MeasurementError(
            f"source resistor {source} reads {worst:.2f} K, not {T0} K "
            f"(or is not {source_ohms} ohm in series with the input source)")

    excluded_power = np.zeros_like(source_power)
    chosen = _matching(devices, excluded)
    if source in chosen:
        raise MeasurementError(f"the exclusions take in the source resistor {source}")
    for name in chosen:
        excluded_power += devices[name] ** 2

    remaining = np.asarray(vectors[TOTAL], dtype=float) ** 2 - excluded_power
    factor = remaining / source_power
    if np.any(factor < 1 - ROUNDING):
        raise MeasurementError(f"noise after exclusions is below the source alone (F = {factor.min()})")
    return factor


def noise_figure_db(factor):
    """Noise figure 10 log10 F."""
    factor = np.asarray(factor, dtype=float)
    if factor.size == 0 or np.any(~np.isfinite(factor)) or np.any(factor <= 0):
        raise MeasurementError(f"noise factor must be positive and finite, got {factor}")
    return 10 * np.log10(factor)


def selected_noise(vectors, patterns):
    """Output noise density in V/sqrt(Hz) of the devices that the patterns name, added in squares."""
    if isinstance(patterns, str) or not patterns:
        raise MeasurementError("patterns must be a non-empty list")
    devices = device_noise(vectors)
    return np.sqrt(sum(devices[name] ** 2 for name in _matching(devices, patterns)))


def dsb_noise_factor(front_factor, source_current, if_noise, transimpedance):
    """Receiver DSB noise factor from the RF front end and the IF side.

    The source's noise current at the transconductor drain (A/sqrt(Hz)) reaches
    the IF output from both sidebands. The switches turn a drain current of
    amplitude I into a differential IF current of I/pi on each output, and
    transimpedance (ohm) is the differential output voltage for a test current
    of +1 A into one mixer output and -1 A into the other. The IF side's own
    output noise (V/sqrt(Hz)) is referred to that. Harmonic folding and the
    switches' noise during the LO transitions are left out.
    """
    values = {"front factor": front_factor, "source current": source_current,
              "IF noise": if_noise, "transimpedance": transimpedance}
    for label, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise MeasurementError(f"{label} must be positive and finite, got {value}")
    if front_factor < 1:
        raise MeasurementError(f"front-end noise factor below 1: {front_factor}")
    source_output = 2 * (transimpedance * source_current / np.pi) ** 2
    return front_factor + if_noise ** 2 / source_output
