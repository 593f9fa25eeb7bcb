import math

import numpy as np
import pytest

from frontend_measure import MeasurementError
from frontend_measure import model
from frontend_measure.model_bench import channel_gains, echoed, require, worst_error

BAND = np.linspace(2.0e9, 2.9e9, 9)
WIDE = np.logspace(8, 10, 11)


def test_input_admittance_of_a_known_core():
    omega = 2 * math.pi * BAND
    core = 0.03 + 1j * omega * 100e-15
    rf = np.full(len(BAND), 0.4 + 0.1j)
    inductor = rf / (1.2 + 1j * omega * 8e-9)
    source = rf + model.SOURCE_OHMS * (core * rf + 1j * omega * model.PAD_FARADS * rf + inductor)
    found = model.input_admittance(BAND, source, rf, inductor)
    assert found["g_in"] == pytest.approx(0.03, rel=1e-9)
    assert found["c_in"] == pytest.approx(100e-15, rel=1e-9)


def test_input_admittance_needs_the_frequency():
    with pytest.raises(MeasurementError, match="no point"):
        model.input_admittance(BAND[:4], np.ones(4), np.ones(4), np.ones(4))


def x_response(g_drive=0.04, g_x=3e-3, gm2=1.5e-3, c_x=540e-15, l_x=7.4e-9, frequency=BAND):
    omega = 2 * math.pi * frequency
    admittance = g_x + gm2 + 1j * omega * c_x + 1 / (1j * omega * l_x)
    rf = np.full(len(frequency), 0.4 + 0.05j)
    return rf, g_drive * rf / admittance


def test_node_x_of_a_known_tank():
    rf, x = x_response()
    found = model.node_x(BAND, rf, x, 0.04, 1.5e-3)
    assert found["g_x"] == pytest.approx(3e-3, rel=1e-6)
    assert found["c_x"] == pytest.approx(540e-15, rel=1e-6)
    assert found["l_x"] == pytest.approx(7.4e-9, rel=1e-6)


def test_node_x_in_the_wrong_sign_fails():
    rf, x = x_response()
    with pytest.raises(MeasurementError):
        model.node_x(BAND, rf, -x, 0.04, 1.5e-3)


def test_common_source_capacitance_leaves_the_share():
    conductance, omega = 1.5e-3, 2 * math.pi * model.RF_HZ
    capacitance = model.common_source_capacitance(conductance, 0.4)
    assert abs(conductance / (conductance + 1j * omega * capacitance)) == pytest.approx(0.4, rel=1e-9)
    # a smaller share needs more capacitance
    assert model.common_source_capacitance(conductance, 0.2) > capacitance
    for share in (0.0, 1.0, 1.3):
        with pytest.raises(MeasurementError, match="share"):
            model.common_source_capacitance(conductance, share)


def test_diode_law_through_the_bias():
    offset = np.linspace(-0.3, 0.3, 61)
    i_spec, v_knee, n_ut = 4e-6, -0.1, 0.03
    current, _ = model.diode_current(offset, i_spec, v_knee, n_ut)
    id2, gm2 = model.diode_current(0.0, i_spec, v_knee, n_ut)
    found = model.diode(offset, current, float(id2), float(gm2))
    assert found["n_ut"] == pytest.approx(n_ut, rel=1e-3)
    assert found["v_knee"] == pytest.approx(v_knee, rel=1e-3)
    assert found["i_spec"] == pytest.approx(i_spec, rel=1e-3)
    # the gate swept the other way round
    with pytest.raises(MeasurementError, match="rise"):
        model.diode(offset, current[::-1], float(id2), float(gm2))


def test_parallel_rc_of_a_known_load():
    omega = 2 * math.pi * WIDE
    impedance = 1 / (1 / 8.9e3 + 1j * omega * 280e-15)
    resistance, capacitance = model.parallel_rc(WIDE, impedance, 1e9)
    assert resistance == pytest.approx(8.9e3, rel=1e-6)
    assert capacitance == pytest.approx(280e-15, rel=1e-6)


def test_switching_voltage_of_a_tanh_pair():
    difference = np.linspace(-0.8, 0.8, 81)
    split = np.tanh(difference / 0.13)
    drop_p, drop_n = 0.4 * (1 + split) / 2, 0.4 * (1 - split) / 2
    assert model.switching_voltage(difference, drop_p, drop_n) == pytest.approx(0.13, rel=1e-6)
    # sides exchanged: the split falls with the difference
    with pytest.raises(MeasurementError, match="positive"):
        model.switching_voltage(difference, drop_n, drop_p)
    with pytest.raises(MeasurementError, match="no current"):
        model.switching_voltage(difference, 0 * drop_p, 0 * drop_n)


def test_baseband_of_a_known_pair():
    frequency = np.logspace(6, 10, 41)
    omega = 2 * math.pi * frequency
    r_out, c_out, g_bb, i_lim = 2.5e3, 10e-15, 0.9e-3, 400e-6
    side = 1 / (1 / r_out + 1j * omega * c_out)
    gain = g_bb * side
    difference = np.linspace(-1, 1, 201)
    out_dc = r_out * i_lim * np.tanh(g_bb * difference / i_lim)
    found = model.baseband(difference, out_dc, frequency, gain, side)
    assert found["r_out"] == pytest.approx(r_out, rel=1e-6)
    assert found["c_out"] == pytest.approx(c_out, rel=1e-4)
    assert found["g_bb"] == pytest.approx(g_bb, rel=1e-6)
    # the sweep reaches tanh(2.25) of the limit
    assert found["i_lim"] == pytest.approx(i_lim * math.tanh(2.25), rel=1e-6)


def test_lo_pole_of_a_known_rc():
    tau = 20e-12
    gate = 1 / (1 + 1j * 2 * math.pi * 2.44e9 * tau)
    assert model.lo_pole([1.0 + 0j], [gate]) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(MeasurementError):
        model.lo_pole([1.0], [0.0])


def test_worst_error_keeps_the_larger_with_its_sign():
    assert worst_error([30.2, 29.0], [30.0, 30.0]) == pytest.approx(-1.0)
    assert worst_error([29.0, 30.2], [30.0, 30.0]) == pytest.approx(-1.0)
    assert worst_error([31.5, 30.0], [30.0, 30.5]) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        worst_error([30.0], [30.0, 30.0])


def test_echoed_values():
    values = echoed("noise\nop_id_m2 = 7.7e-05\nop_x = 0.57\n")
    assert values == {"op_id_m2": 7.7e-05, "op_x": 0.57}
    assert require(values, ["op_x", "op_id_m2"]) == [0.57, 7.7e-05]
    with pytest.raises(MeasurementError, match="op_gm_m2"):
        require(values, ["op_gm_m2"])
    with pytest.raises(MeasurementError, match="twice"):
        echoed("op_x = 1\nop_x = 2\n")
    with pytest.raises(MeasurementError, match="not a number"):
        echoed("op_x = nan?\n")


def test_channel_gains_of_a_known_record(tmp_path):
    time = np.linspace(0, 130e-9, 11112)
    rf = 1e-3 * np.sin(2 * math.pi * 2.45e9 * time)
    out_i = 15e-3 * np.cos(2 * math.pi * 10e6 * time)
    out_q = 5e-3 * np.sin(2 * math.pi * 10e6 * time)
    rows = np.column_stack([time, rf, 1.3 + out_i, 1.3 - out_i, 1.3 + out_q, 1.3 - out_q])
    path = tmp_path / "record.txt"
    header = "time v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)"
    np.savetxt(path, rows, header=header, comments="")
    gain_i, gain_q = channel_gains(path)
    assert gain_i == pytest.approx(20 * math.log10(30), abs=0.01)
    assert gain_q == pytest.approx(20 * math.log10(10), abs=0.01)
    (tmp_path / "short.txt").write_text(header + "\n0 0 0 0 0 0\n")
    with pytest.raises(MeasurementError):
        channel_gains(tmp_path / "short.txt")
    with pytest.raises(MeasurementError):
        channel_gains(tmp_path / "missing.txt")


def test_switch_law_meets_both_conductances():
    current, on, even = 80e-6, 1.46e-3, 1.69e-3
    law = model.switch_law(current, on, even)
    at_bias, slope = model.diode_current(0.0, **law)
    assert at_bias == pytest.approx(current, rel=1e-6)
    assert slope == pytest.approx(on, rel=1e-6)
    # a pair nearer strong inversion gains more from sharing its current
    assert model.switch_law(current, on, 1.35e-3 * 1.3)["n_ut"] < law["n_ut"]
    for ratio in (0.9, 1.0, 1.5):
        with pytest.raises(MeasurementError, match="ratio"):
            model.switch_law(current, on, on * ratio)


def test_common_mode_step_of_a_logistic_pair():
    common_mode = np.arange(0.2, 1.81, 0.01)
    gain = 3.0 / (1 + np.exp(-(common_mode - 0.67) / 0.05))
    found = model.common_mode_step(common_mode, 0.01 * gain, 1.44)
    assert found["cm_half"] == pytest.approx(0.67, abs=2e-3)
    assert found["cm_width"] == pytest.approx(0.05, rel=0.03)
    with pytest.raises(MeasurementError, match="does not reach"):
        model.common_mode_step(common_mode, 0.01 * gain, 1.9)
    # a gain that falls with the common mode has no step below the bias
    with pytest.raises(MeasurementError, match="rise"):
        model.common_mode_step(common_mode, 0.01 * gain[::-1], 1.44)
