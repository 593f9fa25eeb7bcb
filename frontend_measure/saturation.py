"""Devices meant to run saturated, found by their nets, and their V_DS - V_DSAT margins."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasurementError
from .netlist import deck_files, top_instances, flatten, mosfets, parse_netlist

# Roles of every cell whose devices are checked: role name (the schematic
# instance, or the core's name for it) to gate net and channel nets, with the
# nets named as inside the cell.
SATURATED = {
    "core": {
        "m1": ("vg_lna", {"x", "rf"}),
        "mp": ("vg_p", {"x", "xlna_sp"}),
        "m2": ("x", {"xlna_dm2", "vss"}),
        "mc": ("vsw", {"x", "xlna_dm2"}),
        "m3i": ("x", {"xmixi_cs", "vss"}),
        "m3q": ("x", {"xmixq_cs", "vss"}),
    },
    "bias": {
        # reference and its cascode bias
        "xmcr": ("vcas", {"vtail", "d0"}),
        "xm0": ("vtail", {"d0", "vss"}),
        "xmb0": ("vtail", {"pb", "vss"}),
        "xmbp": ("pb", {"pb", "vdd"}),
        "xmbc": ("pb", {"vcas", "vdd"}),
        "xmcc": ("vcas", {"vcas", "vss"}),

        # low-density gate
        "xmnp": ("pg", {"vn", "vdd"}),
        "xmnd": ("vn", {"vn", "vss"}),

        # MP replica
        "xmp0": ("vn", {"vg_p", "vss"}),
        "xmpr": ("vg_p", {"vg_p", "spr"}),

        # PMOS reference
        "xmcq": ("vcas", {"pg", "dq"}),
        "xmq0": ("vtail", {"dq", "vss"}),
        "xmpd": ("pg", {"pg", "vdd"}),

        # servo replica
        "xmrs": ("pg", {"rep", "vdd"}),
        "xmsr": ("vsw", {"rep", "drep"}),
        "xm2r": ("rep", {"drep", "vss"}),

        # level shifters
        "xmsa": ("pg", {"sa", "vdd"}),
        "xmfa": ("xf", {"sa", "vss"}),
        "xmsb": ("pg", {"sb", "vdd"}),
        "xmfb": ("rep", {"sb", "vss"}),

        # OTA
        "xmot": ("vn", {"tail", "vss"}),
        "xmoa": ("sa", {"oa", "tail"}),
        "xmob": ("sb", {"vc", "tail"}),
        "xmla": ("oa", {"oa", "vdd"}),
        "xmlb": ("oa", {"vc", "vdd"}),
    },
    "bb_amp": {
        "xmtp": ("vtail", {"sp", "vss"}),
        "xmtn": ("vtail", {"sn", "vss"}),
        "xmip": ("in_p", {"out_n", "sp"}),
        "xmin": ("in_n", {"out_p", "sn"}),
    },
}

# Gate nets of the devices in each cell that are switches, logic, transmission
# gates or dummies. Every other MOSFET of the cell must have a role above, so a
# device added to a cell is never left out unseen.
NOT_SATURATED = {
    "core": {"g_ip", "g_in", "g_qp", "g_qn", "vss"},
    "bias": {"pd", "pd_b", "mon_x", "mon_x_b", "mon_g", "mon_g_b", "mon_t", "mon_t_b"},
    "bb_amp": set(),
}


@dataclass(frozen=True)
class Group:
    """One device of a schematic, made of one or more parts in the simulated netlist."""
    role: str
    instance: str
    parts: tuple

    @property
    def label(self):
        name = f"{self.instance}.{self.role}"
        names = [part.instance for part in self.parts]
        return name if names == [name] else f"{name} ({', '.join(names)})"

    def vectors(self, quantity):
        return [part.probe(quantity) for part in self.parts]


@dataclass(frozen=True)
class Margin:
    group: Group
    vds: float
    vdsat: float

    @property
    def margin(self):
        return abs(self.vds) - self.vdsat


def placed_cells(deck, netlist, cells, root="."):
    """Every instance of each cell placed at the top of a bench, as (instance, leaf devices).

    Subcircuits come from the netlist that signoff simulates first and then from the
    deck and its includes, as in netlist.bench_devices; each instance's nets are
    named as inside its cell.
    """
    try:
        subckts = parse_netlist(Path(netlist).read_text())
    except OSError as error:
        raise MeasurementError(f"{netlist}: {error.strerror}") from error
    placed = {cell: [] for cell in cells}
    for _, text in deck_files(deck, Path(root).resolve()):
        for name, subckt in parse_netlist(text).items():
            subckts.setdefault(name, subckt)
        for cell in cells:
            placed[cell] += top_instances(text, cell)
    found = {}
    for cell in cells:
        if not placed[cell]:
            raise MeasurementError(f"{deck} places no instance of {cell}")
        found[cell] = [(element.name, flatten(subckts, cell, element.name)) for element in placed[cell]]
    return found


def groups(cell, instance, devices, roles=None, not_saturated=None):
    """The groups of one placed cell that are meant to be saturated.

    A role with no part, a part claimed by two roles, or a MOSFET that is neither
    in a role nor gated by one of the cell's control nets is an error.
    """
    roles = SATURATED[cell] if roles is None else roles
    not_saturated = NOT_SATURATED[cell] if not_saturated is None else not_saturated
    chosen, claimed = [], {}
    for role, (gate, channel) in roles.items():
        parts = mosfets(devices, gate=gate, channel=channel)
        if not parts:
            raise MeasurementError(
                f"{instance}: no MOSFET with its gate on {gate} and its channel between "
                f"{' and '.join(sorted(channel))}, as {role}")
        for part in parts:
            if part.instance in claimed:
                raise MeasurementError(f"{part.instance} is both {claimed[part.instance]} and {role}")
            claimed[part.instance] = role
        chosen.append(Group(role, instance, tuple(parts)))
    for device in devices:
        if device.is_mos and device.instance not in claimed and device.nets[1] not in not_saturated:
            raise MeasurementError(
                f"{device.instance} (gate {device.nets[1]}) has no role and is not gated by a "
                f"control net of {cell}")
    return chosen


def read_printed(log, vectors):
    """Values of the named vectors from ngspice's print lines (name = value).

    A vector that is missing, printed twice, or not a finite number is an error.
    """
    printed = {}
    for name, value in re.findall(r"^\s*(@\S+)\s+=\s+(\S+)\s*$", log, re.MULTILINE):
        name = name.lower()
        if name in printed:
            raise MeasurementError(f"{name} printed twice")
        printed[name] = value
    values = {}
    for vector in vectors:
        text = printed.get(vector.lower())
        if text is None:
            raise MeasurementError(f"no value printed for {vector}")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{vector} = {text} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{vector} = {text}")
        values[vector.lower()] = value
    return values


def _value(values, part, quantity):
    vector = part.probe(quantity).lower()
    if vector not in values:
        raise MeasurementError(f"no value for {vector}")
    return values[vector]


def margins(chosen, values):
    """Margin of each group, its worst part's |V_DS| - V_DSAT.

    ngspice's BSIM4 gives vds as type * (v(d) - v(s)) with the netlist's drain,
    so it is positive for a conducting pfet and negative for a part drawn the
    other way round, while vdsat is positive in the conducting direction.
    """
    found = []
    for group in chosen:
        worst = None
        for part in group.parts:
            vds = _value(values, part, "vds")
            vdsat = _value(values, part, "vdsat")
            if vdsat <= 0:
                raise MeasurementError(f"{part.instance}: V_DSAT {vdsat} V is not positive")
            entry = Margin(group, vds, vdsat)
            if worst is None or entry.margin < worst.margin:
                worst = entry
        found.append(worst)
    return found


def smallest(found):
    """The entry with the least margin."""
    if not found:
        raise MeasurementError("no device margins")
    return min(found, key=lambda entry: entry.margin)


def total_current(parts, values):
    """Sum of the parts' [id]; ngspice reports it positive along a conducting channel, nfet or pfet."""
    if not parts:
        raise MeasurementError("no parts to sum")
    return sum(_value(values, part, "id") for part in parts)
