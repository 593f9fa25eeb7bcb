import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError


@dataclass(frozen=True)
class Tone:
    """A fitted sinusoid amplitude * cos(2 pi frequency t + phase) + offset + slope (t - middle).

    offset is the level at the middle of the fitted window, and slope is in units per second.
    """
    frequency: float
    amplitude: float
    phase_deg: float
    offset: float
    slope: float
    window: float

    @property
    def drift(self):
        """Change of the fitted level across the window, slope times window length."""
        return self.slope * self.window


def fit_tone(time, signal, frequency, cycles, end=None, points_per_cycle=64):
    """Fit a tone of known frequency over whole cycles ending at `end`.

    The record is resampled with a cubic spline onto a uniform grid, and
    a cos + b sin + c + d (t - middle) is fitted by least squares. The slope
    term keeps a record that is still settling from leaking into the tone.
    Phase is referred to t = 0.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("NaN or infinity in the record")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasurementError(f"tone frequency must be positive, got {frequency}")
    if cycles != int(cycles) or cycles < 1:
        raise MeasurementError(f"cycles must be a positive whole number, got {cycles}")
    if len(time) < 4:
        raise MeasurementError(f"record of {len(time)} samples is too short")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")

    period = 1.0 / frequency
    stop = time[-1] if end is None else float(end)
    start = stop - cycles * period
    # Printed time values carry nine digits, so allow a rounding slack at both ends.
    slack = 1e-9 * max(abs(start), abs(stop), period)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"record {time[0]:.6g} s to {time[-1]:.6g} s does not hold {cycles} cycles "
            f"of {frequency:.6g} Hz ending at {stop:.6g} s")
    start = max(start, time[0])
    stop = min(stop, time[-1])

    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * cycles:
        raise MeasurementError(
            f"only {np.count_nonzero(inside)} samples in {cycles} cycles, too coarse to fit")

    points = max(int(cycles) * points_per_cycle, 2 * np.count_nonzero(inside))
    grid = start + (stop - start) * np.arange(points) / points
    samples = CubicSpline(time, signal)(grid)

    # The ramp column runs from -1/2 to 1/2 over the window, so it is scaled like the others.
    angle = 2 * np.pi * frequency * grid
    window = stop - start
    ramp = (grid - 0.5 * (start + stop)) / window
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(grid), ramp])
    (a, b, c, d), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return Tone(frequency, math.hypot(a, b), math.degrees(math.atan2(-b, a)), float(c),
                float(d / window), float(window))


def conversion_gain_db(if_amplitude, rf_amplitude):
    """Conversion gain 20 log10(IF amplitude / RF amplitude)."""
    for label, value in (("IF", if_amplitude), ("RF", rf_amplitude)):
        if not (value > 0 and math.isfinite(value)):
            raise MeasurementError(f"{label} amplitude must be positive, got {value}")
    return 20 * math.log10(if_amplitude / rf_amplitude)


def wrap_deg(angle):
    """Wrap an angle in degrees to (-180, 180]."""
    return angle - 360.0 * math.ceil((angle - 180.0) / 360.0)


def quadrature_deg(i_tone, q_tone):
    """Phase of Q relative to I in degrees, phase(Q) - phase(I), in (-180, 180]."""
    if i_tone.frequency != q_tone.frequency:
        raise MeasurementError(
            f"I and Q tones differ in frequency ({i_tone.frequency} Hz, {q_tone.frequency} Hz)")
    return wrap_deg(q_tone.phase_deg - i_tone.phase_deg)


def quadrature_ok(measured_deg, expected_deg, tolerance_deg):
    """True when measured lies within tolerance of expected, across the wrap."""
    values = (measured_deg, expected_deg, tolerance_deg)
    if not all(math.isfinite(value) for value in values) or tolerance_deg < 0:
        raise MeasurementError(f"bad phase check arguments {values}")
    return abs(wrap_deg(measured_deg - expected_deg)) <= tolerance_deg
