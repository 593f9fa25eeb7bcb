from pathlib import Path

import pytest

from frontend_measure import MeasurementError
from frontend_measure.netlist import between, flatten, mosfets, parse_netlist

CASES = Path(__file__).parent / "cases"
VIEWS = ["netlist_schematic.spice", "netlist_extracted.spice"]


def devices(view):
    return flatten(parse_netlist((CASES / view).read_text()), "top", "xcore")


@pytest.mark.parametrize("view", VIEWS)
def test_mirror_and_switches_found_by_their_nets(view):
    found = devices(view)
    diode = mosfets(found, gate="x", channel={"x", "vss"})
    assert diode
    assert {d.nets[1] for d in diode} == {"x"}
    transconductor = mosfets(found, gate="x", channel={"xmixi_cs", "vss"})
    assert len(transconductor) == 1
    switches = mosfets(found, gate={"g_ip", "g_in"}, channel={"xmixi_cs"})
    assert len(switches) == 2
    assert {d.nets[1] for d in switches} == {"g_ip", "g_in"}
    loads = between(found, "sky130_fd_pr__res_high_po*", "vdd", "if_in")
    assert len(loads) == 1


def test_schematic_names_and_probes():
    found = devices("netlist_schematic.spice")
    (m3,) = mosfets(found, gate="x", channel={"xmixq_cs", "vss"})
    assert m3.instance == "xcore.xmixq.xm3"
    assert m3.probe("id") == "@m.xcore.xmixq.xm3.msky130_fd_pr__nfet_01v8_lvt[id]"
    (capacitor,) = [d for d in found if d.instance == "xcore.xmixi.xcb"]
    assert capacitor.nets == ("g_ip", "xmixi_cs")
    with pytest.raises(MeasurementError):
        capacitor.probe("id")


def test_reversed_channel_is_found_either_way_round():
    found = devices("netlist_extracted.spice")
    first, second = mosfets(found, gate="x", channel={"x", "vss"})
    assert (first.nets[0], second.nets[2]) == ("x", "x")
    assert first.instance == "xcore.x0"


def test_bench_nodes_replace_ports():
    netlist = parse_netlist((CASES / "netlist_schematic.spice").read_text())
    nodes = ["x", "lo_a", "lo_b", "out_a", "out_b", "supply", "0"]
    found = flatten(netlist, "pair", "xmix", nodes)
    (m3,) = mosfets(found, gate="x")
    assert m3.nets == ("cs", "x", "0", "0")
    with pytest.raises(MeasurementError):
        flatten(netlist, "pair", "xmix", nodes[:-1])


@pytest.mark.parametrize("text", [
    ".subckt a p q\nr1 p q 1k\n",                                  # no .ends
    ".subckt a p q\nx1 p q missing_cell\n.ends a\n",               # undefined subcircuit
    "+ w=1\n.subckt a p\n.ends a\n",                                # continuation first
    ".subckt a p q\nr1 p\n.ends a\n",                               # one node
    ".subckt a p q\nq1 p q p npn\n.ends a\n",                       # unknown kind
    ".subckt a p q\nr1 p q 1k\n.ends a\n.subckt a p\n.ends a\n",    # defined twice
    ".subckt a p\nx1 p a\n.ends a\n",                               # contains itself
])
def test_garbled_netlists_fail(text):
    with pytest.raises(MeasurementError):
        flatten(parse_netlist(text), "a", "xa")


def test_missing_top_fails():
    with pytest.raises(MeasurementError):
        flatten(parse_netlist((CASES / "netlist_schematic.spice").read_text()), "core", "xcore")
