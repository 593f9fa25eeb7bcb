import numpy as np
import skrf

from .errors import MeasurementError


def _checked(array, label):
    array = np.asarray(array)
    if array.size == 0:
        raise MeasurementError(f"{label} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"NaN or infinity in {label}")
    return array


def z_from_injection(port1_run, port2_run, v1, v2):
    """Z matrix from two AC runs with a 1 A current source into port 1, then port 2.

    Each run is (frequency, vectors) as read_wrdata returns it for a complex
    file, and v1, v2 name the two port voltages. Returns (frequency, z) with
    z of shape (points, 2, 2).
    """
    frequency, first = port1_run
    frequency_2, second = port2_run
    frequency = _checked(frequency, "frequency")
    if not np.array_equal(frequency, np.asarray(frequency_2)):
        raise MeasurementError("the two injection runs have different frequency sweeps")
    for label, vectors in (("port 1", first), ("port 2", second)):
        for name in (v1, v2):
            if name not in vectors:
                raise MeasurementError(f"{label} run has no vector {name}")

    z = np.empty((len(frequency), 2, 2), dtype=complex)
    z[:, 0, 0] = first[v1]
    z[:, 1, 0] = first[v2]
    z[:, 0, 1] = second[v1]
    z[:, 1, 1] = second[v2]
    return frequency, _checked(z, "Z matrix")


def s_from_z(frequency, z, z0=50.0):
    """S matrix over frequency for reference impedance z0, through scikit-rf."""
    frequency = _checked(frequency, "frequency")
    z = _checked(z, "Z matrix")
    if z.shape != (len(frequency), 2, 2):
        raise MeasurementError(f"Z matrix of shape {z.shape} does not match {len(frequency)} points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not strictly increasing")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), z=z, z0=z0)
    return network.s


def s11_db(z11, z0=50.0):
    """Input reflection in dB from Z11, port 2 terminated as in the circuit."""
    z11 = _checked(z11, "Z11")
    gamma = (z11 - z0) / (z11 + z0)
    # A perfect match is -inf dB, which is the right answer for a worst-case maximum.
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(gamma))


def rollett(s):
    """Rollett stability factor K and |Delta| over frequency from an S matrix."""
    s = _checked(s, "S matrix")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasurementError("S12 S21 is zero, K is undefined for a unilateral two-port")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def remove_shunt(z, port, ohms):
    """Z matrix with a resistor that shunts one port to ground taken away.

    The bench keeps the source resistor on port 1 so the operating point is
    the one in use; admittances in parallel add, so it is subtracted in Y.
    """
    z = _checked(z, "Z matrix")
    if port not in (1, 2) or not ohms > 0:
        raise MeasurementError(f"bad shunt: port {port}, {ohms} ohm")
    y = np.linalg.inv(z)
    y[:, port - 1, port - 1] -= 1.0 / ohms
    return np.linalg.inv(y)
