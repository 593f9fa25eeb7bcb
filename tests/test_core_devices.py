import fnmatch
import re
from pathlib import Path

import pytest

from frontend_measure import MeasurementError
from frontend_measure.core import after_transconductor, drain_current, group, probe_variables
from frontend_measure.netlist import bench_devices, flatten, parse_netlist

CASES = Path(__file__).parent / "cases"
DECK = CASES / "bench_core.sp"
NFET_LVT = "msky130_fd_pr__nfet_01v8_lvt[id]"


def core(view):
    return flatten(parse_netlist((CASES / view).read_text()), "core", "xcore")


def names(devices):
    return sorted(device.instance for device in devices)


def test_schematic_roles():
    devices = core("core_schematic.spice")
    assert names(group(devices, "m1")[0]) == ["xcore.xlna.xm1"]
    assert names(group(devices, "m2")[0]) == ["xcore.xlna.xm2"]
    assert names(group(devices, "m3i")[0]) == ["xcore.xmixi.xm3"]
    assert drain_current(devices, "m2") == f"(@m.xcore.xlna.xm2.{NFET_LVT})"
    assert drain_current(devices, "m1") == "(@m.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[id])"


def test_extracted_fingers_add_whichever_way_round():
    devices = core("core_extracted.spice")
    assert names(group(devices, "m2")[0]) == ["xcore.x0", "xcore.x1", "xcore.x3", "xcore.x6"]
    assert drain_current(devices, "m2") == (
        f"(@m.xcore.x0.{NFET_LVT} + @m.xcore.x1.{NFET_LVT} + "
        f"@m.xcore.x3.{NFET_LVT} + @m.xcore.x6.{NFET_LVT})")
    assert drain_current(devices, "m3i") == f"(@m.xcore.x4.{NFET_LVT} + @m.xcore.x5.{NFET_LVT})"
    assert drain_current(devices, "m1") == "(@m.xcore.x8.msky130_fd_pr__nfet_01v8[id])"


def test_probe_variables():
    variables = probe_variables(core("core_extracted.spice"))
    assert sorted(variables) == ["id_m1", "id_m2", "id_m3i", "save_m1", "save_m2", "save_m3i"]
    assert variables["save_m3i"] == [f"@m.xcore.x4.{NFET_LVT}", f"@m.xcore.x5.{NFET_LVT}"]


@pytest.mark.parametrize("view, expected", [
    ("core_schematic.spice", ["xcore.xmixi.xrln", "xcore.xmixi.xrlp", "xcore.xmixi.xsn", "xcore.xmixi.xsp"]),
    ("core_extracted.spice", ["xcore.x11", "xcore.x12", "xcore.x15", "xcore.x16"]),
])
def test_after_transconductor(view, expected):
    assert names(after_transconductor(core(view))) == expected


def test_noise_patterns_reach_only_their_devices():
    devices = core("core_schematic.spice")
    patterns = [device.noise_pattern for device in after_transconductor(devices)]
    sources = ["m.xcore.xmixi.xsp.msky130_fd_pr__nfet_01v8_lvt",
               "r.xcore.xmixi.xrlp.x0.rbody",
               "m.xcore.xmixi.xm3.msky130_fd_pr__nfet_01v8_lvt",
               "m.xcore.xmixq.xsp.msky130_fd_pr__nfet_01v8_lvt",
               "r.xcore.xmixq.xrlp.x0.rbody"]
    hit = [source for source in sources if any(fnmatch.fnmatchcase(source, p) for p in patterns)]
    assert hit == sources[:2]
    extracted = {device.instance: device for device in core("core_extracted.spice")}
    assert extracted["xcore.x1"].noise_pattern == "?.xcore.x1.*"
    assert not fnmatch.fnmatchcase("m.xcore.x12.msky130_fd_pr__nfet_01v8_lvt", "?.xcore.x1.*")
    assert extracted["xcore.c0"].noise_pattern == "c.xcore.c0"


@pytest.mark.parametrize("role, line", [
    ("m2", "X1 xlna_dm2 x vss vss"),
    ("m3i", "X5 xmixi_cs x vss vss"),
])
def test_missing_mirror_device_fails(role, line):
    text = (CASES / "core_extracted.spice").read_text()
    kept = [row for row in text.splitlines()
            if not row.startswith(("X0 ", "X3 ", "X4 ", "X6 ")) and not row.startswith(line)]
    devices = flatten(parse_netlist("\n".join(kept)), "core", "xcore")
    with pytest.raises(MeasurementError):
        group(devices, role)


@pytest.mark.parametrize("dropped", ["X11 ", "X16 "])
def test_missing_switch_or_load_fails(dropped):
    text = (CASES / "core_extracted.spice").read_text()
    kept = [row for row in text.splitlines() if not row.startswith(dropped)]
    with pytest.raises(MeasurementError):
        after_transconductor(flatten(parse_netlist("\n".join(kept)), "core", "xcore"))


def test_unknown_role_fails():
    with pytest.raises(MeasurementError):
        group(core("core_schematic.spice"), "m3q")


def test_bench_netlist_wins_over_the_deck(tmp_path):
    devices = bench_devices(DECK, CASES / "core_extracted.spice", root=CASES)
    assert "xcore.x8" in names(devices)
    empty = tmp_path / "cells.spice"
    empty.write_text("* no cells\n")
    devices = bench_devices(DECK, empty, root=CASES)
    assert "xcore.xlna.xm1" in names(devices)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("xcore rf_in", "* xcore rf_in"),                     # no instance
    lambda text: text.replace("vdd vdd 0 1.8", "xcore2 rf_in x vg_lna vg_p g_ip g_in g_qp g_qn "
                                               "if_ip if_in if_qp if_qn vdd 0 core"),  # two
    lambda text: text.replace("core_schematic.spice", "core_missing.spice"),        # lost include
])
def test_bad_bench_decks_fail(tmp_path, change):
    deck = tmp_path / "bench.sp"
    deck.write_text(change(DECK.read_text()))
    empty = tmp_path / "cells.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(MeasurementError):
        bench_devices(deck, empty, root=CASES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench_devices(DECK, tmp_path / "cells.spice", root=CASES)


def test_ngspice_reports_a_reversed_channel_as_conducting(kit_deck):
    # drain_current adds the parts' [id] with no sign, which holds only if
    # ngspice reports a channel drawn the other way round as conducting forward.
    output = kit_deck(CASES / "reversed_finger.sp")
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    assert sorted(values) == ["forward_branch", "forward_id", "reversed_branch", "reversed_id"]
    # both supplies deliver the same current into the two devices
    assert values["forward_branch"] == pytest.approx(values["reversed_branch"], rel=1e-6)
    assert values["forward_id"] > 1e-5
    assert values["reversed_id"] == pytest.approx(values["forward_id"], rel=1e-6)
    # vrev feeds the reversed device's declared source, so its drain current
    # in netlist terms is -reversed_branch; ngspice reports +reversed_branch
    assert values["reversed_id"] == pytest.approx(values["reversed_branch"], rel=1e-6)
