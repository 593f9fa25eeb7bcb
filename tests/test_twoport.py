import numpy as np
import pytest

from frontend_measure import (MeasurementError, remove_shunt, rollett, s11_db, s_from_z,
                              z_from_injection)

FREQUENCY = np.array([1e9, 2e9])


def constant(z11, z12, z21, z22):
    return np.array([[[z11, z12], [z21, z22]]] * len(FREQUENCY), dtype=complex)


def z_form_k(z):
    """K = (2 Re z11 Re z22 - Re(z12 z21)) / |z12 z21|."""
    product = z[:, 0, 1] * z[:, 1, 0]
    return (2 * z[:, 0, 0].real * z[:, 1, 1].real - product.real) / np.abs(product)


# K by hand from the Z form:
#   z12 z21 = (5 + 2j)(40 - 30j) = 260 - 70j, so K = (2*30*25 - 260) / sqrt(72500) = 4.6053
#   z12 z21 = 2 * 100j = 200j, so K = (2*10*8 - 0) / 200 = 0.8
@pytest.mark.parametrize("z, k_paper", [
    (constant(30 + 20j, 5 + 2j, 40 - 30j, 25 - 10j), 1240 / np.sqrt(72500)),
    (constant(10 + 5j, 2, 100j, 8), 0.8),
])
def test_rollett_k_matches_paper(z, k_paper):
    k, delta = rollett(s_from_z(FREQUENCY, z, z0=50))
    assert k == pytest.approx(k_paper, rel=1e-9)
    assert z_form_k(z) == pytest.approx(k_paper, rel=1e-9)
    k_100, _ = rollett(s_from_z(FREQUENCY, z, z0=100))
    assert k_100 == pytest.approx(k, rel=1e-9)
    assert np.all(delta > 0)


def test_injection_fills_z_in_place():
    z11, z12, z21, z22 = 30 + 20j, 5 + 2j, 40 - 30j, 25 - 10j
    into_port1 = (FREQUENCY, {"v(p1)": np.full(2, z11), "v(p2)": np.full(2, z21)})
    into_port2 = (FREQUENCY, {"v(p1)": np.full(2, z12), "v(p2)": np.full(2, z22)})
    frequency, z = z_from_injection(into_port1, into_port2, "v(p1)", "v(p2)")
    assert np.array_equal(z, constant(z11, z12, z21, z22))


def test_injection_rejects_mismatch():
    run = (FREQUENCY, {"v(p1)": np.ones(2), "v(p2)": np.ones(2)})
    with pytest.raises(MeasurementError):
        z_from_injection(run, (FREQUENCY * 2, run[1]), "v(p1)", "v(p2)")
    with pytest.raises(MeasurementError):
        z_from_injection(run, run, "v(p1)", "v(p3)")


def test_s11_of_loads():
    assert s11_db(np.array([50.0]))[0] < -100
    assert s11_db(np.array([100.0]))[0] == pytest.approx(20 * np.log10(1 / 3))
    assert s11_db(np.array([25.0]))[0] == pytest.approx(20 * np.log10(1 / 3))
    with pytest.raises(MeasurementError):
        s11_db(np.array([np.nan]))


def test_unilateral_k_raises():
    with pytest.raises(MeasurementError):
        rollett(s_from_z(FREQUENCY, constant(50, 0, 10, 50)))


def test_remove_shunt():
    # 100 ohm in series and 200 ohm across port 2 give Z11 300, Z12 = Z21 200, Z22 200;
    # the bench adds its 50 ohm source across port 1
    y = np.array([[1 / 100 + 1 / 50, -1 / 100], [-1 / 100, 1 / 100 + 1 / 200]])
    z_measured = np.array([np.linalg.inv(y)] * 2, dtype=complex)
    z = remove_shunt(z_measured, 1, 50)
    assert z[0] == pytest.approx(np.array([[300, 200], [200, 200]]))
    assert remove_shunt(z_measured, 2, 50)[0, 0, 0] != pytest.approx(300)
    with pytest.raises(MeasurementError):
        remove_shunt(z_measured, 3, 50)
    with pytest.raises(MeasurementError):
        remove_shunt(z_measured, 1, 0)
