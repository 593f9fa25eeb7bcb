"""Devices of the core (LNA and the I and Q mixers) that the benches probe or leave out.

Nets are named as in the core subcircuit, with a child's inner nets joined by
underscores (xmixi_cs), which is also how Magic names them in the extracted core.
"""
from .errors import MeasurementError
from .netlist import KIT_PREFIX, between, mosfets

# gate nets, channel nets, and the drain net whose current is measured
MOSFETS = {
    "m1": ({"vg_lna"}, {"x", "rf"}, "x"),
    "m2": ({"x"}, {"xlna_dm2", "vss"}, "xlna_dm2"),
    "m3i": ({"x"}, {"xmixi_cs", "vss"}, "xmixi_cs"),
}


def group(devices, role):
    """The devices that make up one MOSFET of the schematic, and its drain net.

    An extracted layout can split a device into several in parallel, some with
    the channel the other way round.
    """
    if role not in MOSFETS:
        raise MeasurementError(f"no MOSFET {role} in the core, only {', '.join(MOSFETS)}")
    gates, channel, drain = MOSFETS[role]
    found = mosfets(devices, gate=gates, channel=channel)
    if not found:
        raise MeasurementError(
            f"no MOSFET with its gate on {', '.join(sorted(gates))} and its channel between "
            f"{' and '.join(sorted(channel))}, as {role}")
    return found, drain


def drain_current(devices, role):
    """ngspice expression for the drain current of one MOSFET, summed over its parts.

    No part takes a sign for a channel drawn the other way round: ngspice's BSIM4
    reports [id] along the channel as it conducts, whichever end the netlist
    calls the drain (tests/cases/reversed_finger.sp shows it).
    """
    found, _ = group(devices, role)
    return "(" + " + ".join(device.probe("id") for device in found) + ")"


def probe_variables(devices):
    """ngspice variables for a deck's .control: id_ROLE, the drain current, and save_ROLE, its vectors."""
    variables = {}
    for role in MOSFETS:
        found, _ = group(devices, role)
        variables[f"id_{role}"] = drain_current(devices, role)
        variables[f"save_{role}"] = [device.probe("id") for device in found]
    return variables


def after_transconductor(devices):
    """Devices after the M3I drain: the I switch pair on xmixi_cs and the I loads from vdd."""
    switches = mosfets(devices, gate={"g_ip", "g_in"}, channel={"xmixi_cs"})
    missing = {"g_ip", "g_in"} - {device.nets[1] for device in switches}
    if missing:
        raise MeasurementError(f"no I switch with its gate on {', '.join(sorted(missing))}")
    loads = []
    for output in ("if_ip", "if_in"):
        found = between(devices, KIT_PREFIX + "res_*", "vdd", output)
        if not found:
            raise MeasurementError(f"no load resistor from vdd to {output}")
        loads += found
    return switches + loads
