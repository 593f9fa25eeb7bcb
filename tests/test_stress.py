from pathlib import Path

import numpy as np
import pytest

from frontend_measure import MeasurementError, read_wrdata
from frontend_measure.netlist import Device, flatten, parse_netlist
from frontend_measure.stress import (Stress, Waveforms, largest_junction_forward_bias,
                                     largest_terminal_voltage, steady_worst, worst_of)

CASES = Path(__file__).parent / "cases"


def cell():
    netlist = parse_netlist((CASES / "stress_cell.spice").read_text())
    return flatten(netlist, "cell", "xcell", ["a", "b", "vdd", "0"], spice_names=True)


def record(rows=None):
    time, vectors = read_wrdata(CASES / "stress_wave.txt")
    if rows is not None:
        time = time[:rows]
        vectors = {name: values[:rows] for name, values in vectors.items()}
    return Waveforms(time, vectors)


def test_largest_terminal_voltage_known_answer():
    worst = largest_terminal_voltage(cell(), record())
    # The feed resistor holds g at 2.25 V against gp at -0.3 V at 1 ns.
    assert worst.volts == pytest.approx(2.55, abs=1e-9)
    assert worst.device == "xcell.xr"
    assert worst.terminals == ("r0", "r1")
    assert worst.time == pytest.approx(1e-9)


def test_forward_bias_known_answer():
    worst = largest_junction_forward_bias(cell(), record())
    # b falls to -0.25 V under the nfet's body at 3 ns; the pfet's source is
    # only 0.15 V above vdd then.
    assert worst.volts == pytest.approx(0.25, abs=1e-9)
    assert (worst.device, worst.terminals) == ("xcell.xn", ("b", "d"))
    assert worst.time == pytest.approx(3e-9)


def test_reverse_bias_reads_negative():
    worst = largest_junction_forward_bias(cell(), record(rows=3))
    # a at 1.6 V is the pfet junction nearest to forward, 0.2 V reverse.
    assert worst.volts == pytest.approx(-0.2, abs=1e-9)
    assert (worst.device, worst.terminals) == ("xcell.xp", ("b", "s"))


def test_pfet_and_nfet_junctions_have_opposite_signs():
    time = np.array([0.0, 1e-9])
    above = Waveforms(time, {"a": [1.0, 1.9], "b": [1.0, 1.0], "vdd": [1.8, 1.8],
                             "xcell.g": [0.0, 0.0], "xcell.gp": [1.8, 1.8]})
    worst = largest_junction_forward_bias(cell(), above)
    assert worst.volts == pytest.approx(0.1, abs=1e-9)
    assert (worst.device, worst.terminals) == ("xcell.xp", ("b", "s"))


def test_worst_device_in_either_order():
    devices = cell()
    for order in (devices, devices[::-1]):
        assert largest_terminal_voltage(order, record()).device == "xcell.xr"
        assert largest_junction_forward_bias(order, record()).device == "xcell.xn"


def test_worst_of_either_order():
    low = Stress(1.2, "x1", ("g", "b"), 0.0)
    high = Stress(1.9, "x2", ("d", "s"), 1e-9)
    assert worst_of([low, high]) is high
    assert worst_of([high, low]) is high
    with pytest.raises(MeasurementError):
        worst_of([])


def test_window_and_settling():
    time = np.arange(0, 20.5e-9, 0.5e-9)
    ripple = 0.3 * np.sin(2 * np.pi * 1e9 * time)
    steady = {"a": 1.0 + ripple, "b": 1.0 + ripple, "vdd": np.full(time.size, 1.8),
              "xcell.g": 1.8 + 0.1 * ripple, "xcell.gp": 0.1 * ripple}
    worst = steady_worst(largest_terminal_voltage, cell(), Waveforms(time, steady), 10e-9, 20e-9, 1e-12, 5e-3)
    assert 10e-9 <= worst.time <= 20e-9
    drifting = dict(steady, **{"xcell.g": steady["xcell.g"] + 0.02 * time / 1e-9})
    with pytest.raises(MeasurementError):
        steady_worst(largest_terminal_voltage, cell(), Waveforms(time, drifting), 10e-9, 20e-9, 1e-12, 5e-3)
    with pytest.raises(MeasurementError):
        Waveforms(time, steady).between(10e-9, 25e-9, 1e-12)


def test_missing_net_fails():
    time, vectors = read_wrdata(CASES / "stress_wave.txt")
    del vectors["xcell.gp"]
    with pytest.raises(MeasurementError):
        largest_terminal_voltage(cell(), Waveforms(time, vectors))


@pytest.mark.parametrize("device", [
    Device(("x", "q1"), "sky130_fd_pr__npn_05v5_w1p00l1p00", ("c", "b", "0")),
    Device(("x", "m2"), "sky130_fd_pr__nfet_01v8", ("d", "g", "s")),
])
def test_device_without_a_rule_fails(device):
    time = np.array([0.0, 1e-9])
    waveforms = Waveforms(time, {name: [0.0, 1.0] for name in ("c", "b", "d", "g", "s")})
    with pytest.raises(MeasurementError):
        largest_terminal_voltage([device], waveforms)
    with pytest.raises(MeasurementError):
        largest_junction_forward_bias([device], waveforms)


def test_junction_of_unknown_channel_fails():
    device = Device(("x", "m1"), "sky130_fd_pr__xfet_01v8", ("d", "g", "s", "0"))
    waveforms = Waveforms(np.array([0.0, 1e-9]), {name: [0.0, 1.0] for name in ("d", "g", "s")})
    assert largest_terminal_voltage([device], waveforms).volts == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        largest_junction_forward_bias([device], waveforms)


@pytest.mark.parametrize("time, values", [
    ([0.0], [1.0]),
    ([0.0, 0.0], [1.0, 1.0]),
    ([0.0, 1e-9], [1.0, float("nan")]),
    ([0.0, 1e-9], [1.0]),
])
def test_garbled_record_fails(time, values):
    with pytest.raises(MeasurementError):
        Waveforms(time, {"a": values})


def test_no_devices_fails():
    with pytest.raises(MeasurementError):
        largest_terminal_voltage([], record())
