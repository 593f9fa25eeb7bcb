import numpy as np
import pytest

from frontend_measure import MeasurementError, k_min, lower_gain_db, s11_max_db

GHZ = 1e9
SWEEP = np.array([0.1, 1, 2.4, 2.44, 2.4835, 5, 10]) * GHZ


def test_k_min_either_order():
    k = np.array([3.0, 1.5, 2.0, 2.0, 2.0, 1.2, 4.0])
    assert k_min(SWEEP, k, 0.1 * GHZ, 10 * GHZ) == 1.2
    assert k_min(SWEEP, k[::-1], 0.1 * GHZ, 10 * GHZ) == 1.2
    assert k_min(SWEEP, k, 0.1 * GHZ, 2.44 * GHZ) == 1.5


def test_s11_max_inside_band_only():
    s11 = np.array([-1.0, -3.0, -12.0, -9.0, -15.0, -2.0, -1.0])
    assert s11_max_db(SWEEP, s11, 2.4 * GHZ, 2.4835 * GHZ) == -9.0
    assert s11_max_db(SWEEP, s11[::-1], 2.4 * GHZ, 2.4835 * GHZ) == -9.0


def test_band_errors():
    values = np.ones(len(SWEEP))
    with pytest.raises(MeasurementError):
        k_min(SWEEP, values, 10 * GHZ, 0.1 * GHZ)
    with pytest.raises(MeasurementError):
        k_min(SWEEP, values, 0.05 * GHZ, 10 * GHZ)
    with pytest.raises(MeasurementError):
        s11_max_db(SWEEP, values, 2.41 * GHZ, 2.42 * GHZ)
    values[3] = np.nan
    with pytest.raises(MeasurementError):
        s11_max_db(SWEEP, values, 2.4 * GHZ, 2.4835 * GHZ)


def test_lower_gain_either_order():
    assert lower_gain_db(21.0, 23.5) == 21.0
    assert lower_gain_db(23.5, 21.0) == 21.0
    with pytest.raises(MeasurementError):
        lower_gain_db(float("nan"), 21.0)
