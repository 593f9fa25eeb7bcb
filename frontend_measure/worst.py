import math

import numpy as np

from .errors import MeasurementError


def _in_band(frequency, values, low, high):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size == 0:
        raise MeasurementError("frequency and values must be non-empty and of equal length")
    if np.any(np.isnan(frequency)) or np.any(np.isnan(values)):
        raise MeasurementError("NaN in the sweep")
    if not low < high:
        raise MeasurementError(f"band edges out of order: {low} Hz to {high} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not strictly increasing")
    slack = 1e-9 * high
    if low < frequency[0] - slack or high > frequency[-1] + slack:
        raise MeasurementError(
            f"sweep {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz does not cover "
            f"{low:.6g} Hz to {high:.6g} Hz")
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two sweep points from {low:.6g} Hz to {high:.6g} Hz")
    return values[inside]


def k_min(frequency, k, low, high):
    """Lowest Rollett K from low to high."""
    return float(np.min(_in_band(frequency, k, low, high)))


def s11_max_db(frequency, s11, low, high):
    """Worst (largest) S11 in dB from low to high."""
    return float(np.max(_in_band(frequency, s11, low, high)))


def lower_gain_db(gain_a_db, gain_b_db):
    """The lower of two gains in dB."""
    if not (math.isfinite(gain_a_db) and math.isfinite(gain_b_db)):
        raise MeasurementError(f"gain is not finite: {gain_a_db}, {gain_b_db}")
    return min(gain_a_db, gain_b_db)
