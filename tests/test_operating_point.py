import shutil
from pathlib import Path

import pytest

from frontend_measure import MeasurementError
from frontend_measure.netlist import Device, flatten, parse_netlist
from frontend_measure.operating_point import main
from frontend_measure.saturation import (NOT_SATURATED, SATURATED, Group, Margin, groups, margins,
                                         placed_cells, read_printed, smallest, total_current)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "operating_point"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def device(name, model, nets=("d", "g", "s", "b")):
    return Device((name,), model, nets)


def vector(name, model, quantity):
    return f"@m.{name}.m{model}[{quantity}]"


def core_parts(drop=(), add=()):
    lines = [line for line in (CASES / "core_parts.spice").read_text().splitlines()
             if not line.startswith(tuple(f"{name} " for name in drop))]
    lines[-1:-1] = add
    return flatten(parse_netlist("\n".join(lines)), "core", "xcore")


# roles found by their nets

def test_core_roles_in_extracted_parts():
    found = {group.role: sorted(part.instance for part in group.parts)
             for group in groups("core", "xcore", core_parts())}
    assert found == {
        "m1": ["xcore.x1", "xcore.x2"],
        "mp": ["xcore.x3", "xcore.x4"],
        "m2": ["xcore.x5", "xcore.x6"],
        "mc": ["xcore.x7"],
        "m3i": ["xcore.x8"],
        "m3q": ["xcore.x9"],
    }


@pytest.mark.parametrize("dropped", [("X7",), ("X3", "X4"), ("X9",)])
def test_missing_core_device_fails(dropped):
    with pytest.raises(MeasurementError):
        groups("core", "xcore", core_parts(drop=dropped))


def test_device_without_a_role_fails():
    extra = "X20 x vdd xlna_dm2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15"
    with pytest.raises(MeasurementError, match="no role"):
        groups("core", "xcore", core_parts(add=[extra]))


def test_part_in_two_roles_fails():
    roles = {"m2": ("x", {"xlna_dm2", "vss"}), "copy": ("x", {"xlna_dm2", "vss"})}
    with pytest.raises(MeasurementError, match="both"):
        groups("core", "xcore", core_parts(), roles=roles, not_saturated=NOT_SATURATED["core"])


def test_schematic_cells_match_the_roles(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuit" / name).read_text()
                                 for name in ("lna.spice", "mixer.spice", "bias.spice", "bb_amp.spice")))
    placed = placed_cells(ROOT / "benches" / "operating_point.sp", netlist, list(SATURATED), root=ROOT)
    assert [instance for instance, _ in placed["bb_amp"]] == ["xbbi", "xbbq"]
    for cell, instances in placed.items():
        for instance, devices in instances:
            chosen = groups(cell, instance, devices)
            assert [group.role for group in chosen] == list(SATURATED[cell])
            if cell != "core":
                assert all(group.label == f"{instance}.{group.role}" for group in chosen)

    # the power-down switches, inverters and monitor gates are left out
    bias = dict(placed["bias"])["xbias"]
    listed = {part.instance for group in groups("bias", "xbias", bias) for part in group.parts}
    left = sorted(part.instance for part in bias if part.is_mos and part.instance not in listed)
    assert "xbias.xsw_t" in left and "xbias.xtgx_n" in left and "xbias.xig_p" in left
    assert all(part.nets[1] in NOT_SATURATED["bias"] for part in bias if part.instance in left)


def test_cell_not_placed_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench without a bias\n.include core_parts.spice\n"
                    "xcore rf_in x vg_lna vg_p vsw g_ip g_in g_qp g_qn a b c d vdd 0 core\n.end\n")
    shutil.copy(CASES / "core_parts.spice", tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    assert len(placed_cells(deck, netlist, ["core"], root=tmp_path)["core"]) == 1
    with pytest.raises(MeasurementError):
        placed_cells(deck, netlist, ["core", "bias"], root=tmp_path)


# reading ngspice's print lines

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
@m.xa.msky130_fd_pr__nfet_01v8[vds] = 4.000000e-01
@m.xa.msky130_fd_pr__nfet_01v8[vdsat] = 2.500000e-01
v(x) = 5.0e-01
"""
VECTORS = [vector("xa", NFET, "vds"), vector("xa", NFET, "vdsat")]


def test_read_printed():
    values = read_printed(LOG, [name.upper() for name in VECTORS])
    assert values == {VECTORS[0]: pytest.approx(0.4), VECTORS[1]: pytest.approx(0.25)}


@pytest.mark.parametrize("log", [
    LOG.replace("[vdsat] = 2.500000e-01", "[vdsat] = "),               # no value
    LOG.replace("2.500000e-01", "2.5e-01x"),                           # garbled
    LOG.replace("2.500000e-01", "nan"),
    LOG.replace("@m.xa.msky130_fd_pr__nfet_01v8[vdsat]", "@m.xb.msky130_fd_pr__nfet_01v8[vdsat]"),
    LOG + "@m.xa.msky130_fd_pr__nfet_01v8[vds] = 4.1e-01\n",            # printed twice
])
def test_bad_print_lines_fail(log):
    with pytest.raises(MeasurementError):
        read_printed(log, VECTORS)


# margins and the worst of them

def values_for(parts):
    values = {}
    for part, (vds, vdsat, current) in parts.items():
        values[part.probe("vds")] = vds
        values[part.probe("vdsat")] = vdsat
        values[part.probe("id")] = current
    return values


def test_margin_of_nfet_and_reversed_pfet():
    nfet = device("xn", NFET)
    pfet = device("xp", PFET)
    values = values_for({nfet: (0.4, 0.25, 1e-4), pfet: (-0.5, 0.3, 2e-5)})
    found = margins([Group("n", "xbias", (nfet,)), Group("p", "xbias", (pfet,))], values)
    assert [entry.margin for entry in found] == [pytest.approx(0.15), pytest.approx(0.2)]


@pytest.mark.parametrize("order", [1, -1])
def test_group_takes_its_worst_part(order):
    first, second = device("x1", NFET), device("x2", NFET)
    values = values_for({first: (0.30, 0.25, 1e-5), second: (-0.40, 0.25, 1e-5)})
    found = margins([Group("m2", "xcore", (first, second)[::order])], values)
    assert found[0].margin == pytest.approx(0.05)
    assert found[0].vds == pytest.approx(0.30)


def test_missing_value_fails():
    part = device("x1", NFET)
    values = values_for({part: (0.3, 0.1, 1e-5)})
    del values[part.probe("vdsat")]
    with pytest.raises(MeasurementError):
        margins([Group("m2", "xcore", (part,))], values)
    with pytest.raises(MeasurementError):
        total_current((part, device("x2", NFET)), values)


def test_negative_vdsat_fails():
    part = device("x1", NFET)
    with pytest.raises(MeasurementError):
        margins([Group("m2", "xcore", (part,))], values_for({part: (0.3, -0.1, 1e-5)}))


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_in_either_order(order):
    low = Margin(Group("a", "xbias", ()), 0.30, 0.28)
    high = Margin(Group("b", "xbias", ()), 0.50, 0.20)
    assert smallest([low, high][::order]) is low


def test_smallest_of_nothing_fails():
    with pytest.raises(MeasurementError):
        smallest([])


def test_current_adds_the_parts():
    parts = (device("x1", PFET), device("x2", PFET))
    values = values_for({parts[0]: (1.0, 0.4, 1.25e-3), parts[1]: (-1.0, 0.4, 1.5e-3)})
    assert total_current(parts, values) == pytest.approx(2.75e-3)


def test_labels():
    part = Device(("xbias", "xm0"), NFET, ("d0", "vtail", "vss", "vss"))
    assert Group("xm0", "xbias", (part,)).label == "xbias.xm0"
    parts = tuple(Device(("xcore", name), NFET, ()) for name in ("x5", "x6"))
    assert Group("m2", "xcore", parts).label == "xcore.m2 (xcore.x5, xcore.x6)"


# ngspice's sign conventions on a known case



def test_ngspice_signs_on_a_known_case(kit_deck):
    log = kit_deck(CASES / "signs.sp")
    parts = {name: device(name, model) for name, model in
             (("xnf", NFET), ("xnr", NFET), ("xpf", PFET), ("xpr", PFET), ("xnt", NFET))}
    vectors = [part.probe(quantity) for part in parts.values() for quantity in ("vds", "vdsat", "id")]
    vectors += [parts["xnf"].probe("vth"), parts["xpf"].probe("vth")]
    values = read_printed(log, vectors)
    found = {entry.group.role: entry for entry in
             margins([Group(name, "", (part,)) for name, part in parts.items()], values)}

    # vds is the bench's voltage, positive for a pfet conducting forward
    assert found["xnf"].vds == pytest.approx(1.0, abs=2e-3)
    assert found["xnr"].vds == pytest.approx(-1.0, abs=2e-3)
    assert found["xpf"].vds == pytest.approx(1.2, abs=2e-3)
    assert found["xpr"].vds == pytest.approx(-1.2, abs=2e-3)

    # vdsat is near the overdrive, the same whichever way the channel is drawn
    for name, overdrive in (("xnf", 0.8), ("xpf", 1.4)):
        overdrive -= values[parts[name].probe("vth")]
        assert 0.7 * overdrive < found[name].vdsat < 1.1 * overdrive
    assert found["xnr"].margin == pytest.approx(found["xnf"].margin, abs=1e-4)
    assert found["xpr"].margin == pytest.approx(found["xpf"].margin, abs=1e-4)
    assert found["xnf"].margin == pytest.approx(1.0 - found["xnf"].vdsat, abs=2e-3)
    assert found["xpf"].margin == pytest.approx(1.2 - found["xpf"].vdsat, abs=2e-3)
    assert found["xnt"].margin < -0.5

    # [id] is positive along a conducting channel, nfet or pfet
    assert total_current((parts["xnf"], parts["xnr"]), values) > 1e-6
    assert total_current((parts["xpf"], parts["xpr"]), values) > 1e-6


# the command

def test_command_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError):
        main([str(ROOT / "benches" / "operating_point.sp")])
    with pytest.raises(MeasurementError):
        main([])
