"""lo_mux device stress with the LO running, and its supply and LO pin currents in power-down."""
import os
import sys
from pathlib import Path

from frontend_measure import MeasurementError, read_wrdata
from frontend_measure.netlist import flatten, parse_netlist
from frontend_measure.stress import (Waveforms, largest_junction_forward_bias,
                                     largest_terminal_voltage, steady_worst)

MODES = ("mission", "test_i", "test_q")
INSTANCE = "xlomux"

# Power-down points of the static fixture, every LO pin at 1.0 V
POWER_DOWN_MODES = ("test_q", "mission")
POWER_DOWN_LEVEL = 1.0
SUPPLY_METER = "i(vsups)"
PIN_METERS = ("i(vlip)", "i(vlin)", "i(vlqp)", "i(vlqn)")

# The deck keeps 3 to 8 ns of each run, at steps of at most 10 ps.
START = 3e-9
END = 8e-9
SLACK = 20e-12
SETTLED_V = 5e-3


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set")
    return Path(value)


def lo_mux_devices(netlist_path):
    """The lo_mux devices as the LO fixture places them: its nodes carry the port names, vss on ground."""
    try:
        text = netlist_path.read_text()
    except OSError as error:
        raise MeasurementError(f"{netlist_path}: {error.strerror}") from error
    subckts = parse_netlist(text)
    if "lo_mux" not in subckts:
        raise MeasurementError(f"{netlist_path} holds no lo_mux")
    nodes = ["0" if port == "vss" else port for port in subckts["lo_mux"].ports]
    return flatten(subckts, "lo_mux", INSTANCE, nodes, spice_names=True)


def power_down_currents(folder):
    """Supply current drawn and summed LO pin current, in A, the larger of each over both records.

    A meter reads the current into its source's positive node, so the supply
    that feeds the lo_mux reads negative.
    """
    supply = pins = None
    for mode in POWER_DOWN_MODES:
        path = folder / f"lo_mux_pd_{mode}.txt"
        level, vectors = read_wrdata(path)
        if level.size != 1 or abs(level[0] - POWER_DOWN_LEVEL) > 1e-6:
            raise MeasurementError(f"{path}: expected one point at {POWER_DOWN_LEVEL} V, found {level.tolist()}")
        missing = [name for name in (SUPPLY_METER, *PIN_METERS) if name not in vectors]
        if missing:
            raise MeasurementError(f"{path}: no {', '.join(missing)}")
        mode_supply = -float(vectors[SUPPLY_METER][0])
        mode_pins = sum(abs(float(vectors[name][0])) for name in PIN_METERS)
        print(f"lo_mux_post: power-down over {mode}, supply {mode_supply * 1e9:.2f} nA, "
              f"LO pins {mode_pins * 1e9:.2f} nA")
        supply = mode_supply if supply is None else max(supply, mode_supply)
        pins = mode_pins if pins is None else max(pins, mode_pins)
    return supply, pins


def main():
    folder = environment("SIGNOFF_DIR")
    supply, pins = power_down_currents(folder)
    devices = lo_mux_devices(environment("SIGNOFF_NETLIST"))
    voltage = forward = None
    for mode in MODES:
        waveforms = Waveforms(*read_wrdata(folder / f"lo_mux_{mode}.txt"))
        mode_voltage, mode_forward = (
            steady_worst(measure, devices, waveforms, START, END, SLACK, SETTLED_V)
            for measure in (largest_terminal_voltage, largest_junction_forward_bias))
        print(f"lo_mux_post: {mode}, largest voltage {mode_voltage}; largest forward bias {mode_forward}")
        if voltage is None or mode_voltage.volts > voltage.volts:
            voltage = mode_voltage
        if forward is None or mode_forward.volts > forward.volts:
            forward = mode_forward

    print(f"device_voltage_max_v = {voltage.volts:.4f}")
    print(f"junction_forward_max_v = {max(forward.volts, 0.0):.4f}")
    print(f"pd_supply_na = {supply * 1e9:.3f}")
    print(f"pd_lo_pin_na = {pins * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"lo_mux_post: {failure}")
