"""Devices of a SPICE netlist found by what they connect to, not by their names.

Magic renumbers the devices of an extracted layout (X0, X1, ...) and joins the
inner nets of the hierarchy with underscores (xmixi/cs becomes xmixi_cs), so a
bench that must name a device, to probe its current or to leave its noise out,
finds it by its terminals. Flattening the schematic gives the same net names,
so one selection serves both.
"""
import fnmatch
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasurementError

KIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    elements: tuple


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    params: dict = field(default_factory=dict, compare=False)


@dataclass(frozen=True)
class Device:
    """A leaf device: a kit subcircuit or a SPICE primitive, with flattened nets."""
    path: tuple
    model: str
    nets: tuple

    @property
    def instance(self):
        """Hierarchical instance name as ngspice prints it, xcore.xmixi.xsp."""
        return ".".join(self.path)

    @property
    def is_mos(self):
        return self.model.startswith(KIT_PREFIX) and "fet_" in self.model

    def probe(self, quantity):
        """ngspice vector of a kit MOSFET's inner model, @m.xcore.x12.msky130_fd_pr__nfet_01v8[id]."""
        if not self.is_mos:
            raise MeasurementError(f"{self.instance} ({self.model}) is not a kit MOSFET")
        return f"@m.{self.instance}.m{self.model}[{quantity}]"

    @property
    def noise_pattern(self):
        """Shell pattern of the names that ngspice's .noise gives this device's noise sources.

        A kit device is a subcircuit, so its sources sit below it (m.xcore.xmixi.xsp.m...,
        r.xcore.xmixi.xrlp.x0.rbody). A primitive is named by its kind and then its path
        (r.xcore.xmixi.r1), or by its own name at the top level (rs).
        """
        escaped = [re.sub(r"([*?[])", r"[\1]", part) for part in self.path]
        if self.model.startswith(KIT_PREFIX):
            return "?." + ".".join(escaped) + ".*"
        if len(self.path) == 1:
            return escaped[0]
        return self.path[-1][0] + "." + ".".join(escaped)


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return [(number, line.lower()) for number, line in lines]


def _split(tokens):
    """Positional tokens and key=value parameters of one element or .subckt line."""
    joined = " ".join(tokens).replace(" = ", "=").replace("= ", "=").replace(" =", "=")
    positional, params = [], {}
    for token in joined.split():
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise MeasurementError(f"bad parameter {token!r}")
            params[key] = value
        elif token != "params:":
            positional.append(token)
    return positional, params


def parse_netlist(text):
    """Subcircuits of a netlist, by lower-case name.

    Element lines outside any subcircuit are ignored, because a cell file
    holds subcircuits only and a bench's own lines are not needed here.
    """
    subckts, current, elements, ports = {}, None, [], ()
    for number, line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"line {number}: .subckt {tokens[1:2]} inside {current}")
            positional, _ = _split(tokens[1:])
            if not positional:
                raise MeasurementError(f"line {number}: .subckt without a name")
            current, ports, elements = positional[0], tuple(positional[1:]), []
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f"line {number}: .ends outside a subcircuit")
            if current in subckts:
                raise MeasurementError(f"subcircuit {current} is defined twice")
            subckts[current] = Subckt(current, ports, tuple(elements))
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            elements.append(_element(number, tokens))
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return subckts


def _element(number, tokens):
    name = tokens[0]
    positional, params = _split(tokens[1:])
    kind = name[0]
    if kind == "x":
        if len(positional) < 2:
            raise MeasurementError(f"line {number}: instance {name} needs nodes and a subcircuit")
        return Element(name, tuple(positional[:-1]), positional[-1], params)
    if kind in "rclvi":
        if len(positional) < 2:
            raise MeasurementError(f"line {number}: {name} needs two nodes")
        return Element(name, tuple(positional[:2]), kind, params)
    if kind == "m":
        if len(positional) < 5:
            raise MeasurementError(f"line {number}: MOSFET {name} needs four nodes and a model")
        return Element(name, tuple(positional[:4]), positional[4], params)
    raise MeasurementError(f"line {number}: element {name} of a kind this reader does not take")


def flatten(subckts, top, instance, ports=None, spice_names=False):
    """Leaf devices of subcircuit `top` placed as `instance` (the bench's name for it).

    Nets are named as in the top subcircuit: its ports keep their names (or
    take `ports`, the bench's nodes, in order), and inner nets of a child
    instance are joined to it with underscores, xmixi_cs. With spice_names,
    inner nets are named as ngspice saves them instead, with the whole path
    and dots (xcore.xmixi.cs), so that they can be looked up in a waveform
    file. An instance of a subcircuit that is not defined must be a kit device.
    """
    top = top.lower()
    if top not in subckts:
        raise MeasurementError(f"no subcircuit {top} in the netlist")
    if ports is not None and len(ports) != len(subckts[top].ports):
        raise MeasurementError(f"{top} has {len(subckts[top].ports)} ports, {len(ports)} given")
    outer = dict(zip(subckts[top].ports, ports if ports is not None else subckts[top].ports))
    separator = "." if spice_names else "_"
    prefix = instance.lower() + "." if spice_names else ""
    devices = []
    _place(subckts, subckts[top], (instance.lower(),), outer, prefix, separator, devices, set())
    return devices


def _place(subckts, subckt, path, outer, prefix, separator, devices, visiting):
    if subckt.name in visiting:
        raise MeasurementError(f"subcircuit {subckt.name} contains itself")
    visiting = visiting | {subckt.name}

    def net(name):
        if name in outer:
            return outer[name]
        if name in ("0", "gnd"):
            return "0"
        return prefix + name

    for element in subckt.elements:
        nets = tuple(net(node) for node in element.nodes)
        child = subckts.get(element.model) if element.name[0] == "x" else None
        if child is not None:
            if len(nets) != len(child.ports):
                raise MeasurementError(
                    f"{'.'.join(path + (element.name,))}: {len(nets)} nodes for "
                    f"{len(child.ports)} ports of {child.name}")
            _place(subckts, child, path + (element.name,), dict(zip(child.ports, nets)),
                   prefix + element.name + separator, separator, devices, visiting)
        elif element.name[0] == "x" and not element.model.startswith(KIT_PREFIX):
            raise MeasurementError(f"{element.name} instantiates {element.model}, which is not defined")
        else:
            devices.append(Device(path + (element.name,), element.model, nets))


def mosfets(devices, model="*", gate=None, channel=None):
    """Kit MOSFETs whose model matches the shell pattern, gate net and channel nets.

    gate is one net or a set of nets. channel is a set of one or two nets that
    drain and source must hold, in either order, because extraction does not
    keep which end of a channel was called the drain.
    """
    gates = {gate} if isinstance(gate, str) else set(gate or ())
    chosen = []
    for device in devices:
        if not device.is_mos or not fnmatch.fnmatchcase(device.model, model):
            continue
        drain, device_gate, source, _ = device.nets
        if gates and device_gate not in gates:
            continue
        if channel is not None:
            wanted = set(channel)
            ends = {drain, source}
            if len(wanted) == 2 and ends != wanted:
                continue
            if len(wanted) == 1 and not wanted <= ends:
                continue
        chosen.append(device)
    return chosen


def between(devices, model, first, second):
    """Two-terminal kit devices (resistors) of a model pattern joining two nets, either way round."""
    return [device for device in devices
            if fnmatch.fnmatchcase(device.model, model) and {device.nets[0], device.nets[1]} == {first, second}]


INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)""", re.IGNORECASE)


def include_path(name, folder, root):
    """File that an .include names: as given if absolute, else beside the including file, else under root."""
    name = Path(os.path.expandvars(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), name)))
    if name.is_absolute():
        return name
    return Path(folder) / name if (Path(folder) / name).exists() else Path(root) / name


def deck_files(path, root, seen=()):
    """The text of a deck and of every file it includes, the deck first, with $ROOT given."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)
    files = [(path, text)]
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            continue
        name = include_path(match[1], path.parent, root)
        if name.resolve() in seen or name.resolve() == path.resolve():
            raise MeasurementError(f"{path} includes {name} again")
        files += deck_files(name, root, (*seen, path.resolve()))
    return files


def top_instances(text, cell):
    """Instances of a subcircuit placed outside any subcircuit and outside .control."""
    found, depth, control = [], 0, False
    for number, line in _logical_lines(text):
        keyword = line.split()[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif not control and depth == 0 and keyword[0] == "x":
            element = _element(number, line.split())
            if element.model == cell:
                found.append(element)
    return found


def bench_devices(deck, netlist, cell="core", root="."):
    """Leaf devices of the one instance of `cell` in a bench, with nets named as in the cell.

    The subcircuits come from the netlist that signoff simulates ($SIGNOFF_NETLIST)
    and then from the deck and the files it includes. Where both define one, the
    netlist's is kept, as ngspice keeps the first definition and signoff includes
    its netlist ahead of the deck.
    """
    try:
        subckts = parse_netlist(Path(netlist).read_text())
    except OSError as error:
        raise MeasurementError(f"{netlist}: {error.strerror}") from error
    cell = cell.lower()
    placed = []
    for path, text in deck_files(deck, Path(root).resolve()):
        for name, subckt in parse_netlist(text).items():
            subckts.setdefault(name, subckt)
        placed += top_instances(text, cell)
    if len(placed) != 1:
        raise MeasurementError(f"{deck} places {len(placed)} instances of {cell}, not one")
    return flatten(subckts, cell, placed[0].name)
