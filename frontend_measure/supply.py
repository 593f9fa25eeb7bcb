"""Average currents over a window of a transient record, refused while they still move."""
import numpy as np

from .errors import MeasurementError


def window_average(time, values, start, end):
    """Time average of values from start to end, by the trapezoid rule on the record's own points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be of equal length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the record is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not start < end:
        raise MeasurementError(f"window out of order: {start} s to {end} s")
    if start < time[0] or end > time[-1]:
        raise MeasurementError(
            f"record {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns does not cover "
            f"{start * 1e9:.3f} ns to {end * 1e9:.3f} ns")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (end - start))


def settled_average(time, values, start, end, tolerance):
    """window_average over start to end, refused unless its two halves agree within tolerance.

    A current that still moves across the window shows a record too short to
    have settled, and its average would read a figure that the circuit does
    not hold.
    """
    middle = (start + end) / 2
    early = window_average(time, values, start, middle)
    late = window_average(time, values, middle, end)
    if abs(late - early) > tolerance:
        raise MeasurementError(
            f"the average moved from {early:.4g} to {late:.4g} within {start * 1e9:g} ns to "
            f"{end * 1e9:g} ns, so the record had not settled")
    return window_average(time, values, start, end)
