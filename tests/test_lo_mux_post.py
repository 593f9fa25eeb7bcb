import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "lo_mux_post"


def run(folder, netlist=CASE / "cells.spice"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lo_mux_post.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


@pytest.fixture
def folder(tmp_path):
    for record in ("mission", "test_i", "test_q", "pd_test_q", "pd_mission"):
        shutil.copy(CASE / f"lo_mux_{record}.txt", tmp_path)
    return tmp_path


def test_known_answer(folder):
    done = run(folder)
    assert done.returncode == 0, done.stderr
    # test-LO I holds both worst cases: the nfet gate at 1.95 V over its body,
    # and lo_ip 0.1 V above the pfet's body. In power-down the supply's worst
    # (2.5 uA) is over test-LO Q and the pins' (10 + 20 + 30 + 40 nA) over mission.
    assert figures(done.stdout) == {"device_voltage_max_v": 1.95, "junction_forward_max_v": 0.1,
                                    "pd_supply_na": 2500.0, "pd_lo_pin_na": 100.0}


def test_reverse_bias_reads_zero(folder):
    path = folder / "lo_mux_test_i.txt"
    path.write_text(path.read_text().replace("1.900000000e+00", "1.700000000e+00"))
    done = run(folder)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["junction_forward_max_v"] == 0.0


def test_missing_mode_prints_nothing(folder):
    (folder / "lo_mux_test_q.txt").unlink()
    done = run(folder)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_short_run_prints_nothing(folder):
    path = folder / "lo_mux_mission.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:6]) + "\n")
    done = run(folder)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_netlist_without_lo_mux_prints_nothing(folder):
    done = run(folder, netlist=Path(__file__).parent / "cases" / "stress_cell.spice")
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_power_down_worst_in_either_record(folder):
    first, second = folder / "lo_mux_pd_test_q.txt", folder / "lo_mux_pd_mission.txt"
    first_text, second_text = first.read_text(), second.read_text()
    first.write_text(second_text)
    second.write_text(first_text)
    done = run(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert (found["pd_supply_na"], found["pd_lo_pin_na"]) == (2500.0, 100.0)


def test_power_down_pin_currents_add_as_magnitudes(folder):
    # Over test-LO Q the pins read -10, +20, -30 and +10 nA: 70 nA drawn, not 10.
    (folder / "lo_mux_pd_mission.txt").write_text((folder / "lo_mux_pd_test_q.txt").read_text())
    done = run(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert (found["pd_supply_na"], found["pd_lo_pin_na"]) == (2500.0, 70.0)


def test_supply_feeding_back_reads_negative(folder):
    for record in ("pd_test_q", "pd_mission"):
        path = folder / f"lo_mux_{record}.txt"
        path.write_text(path.read_text().replace("-2.5000000000e-06", "2.5000000000e-06")
                        .replace("-1.0000000000e-06", "4.0000000000e-06"))
    done = run(folder)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["pd_supply_na"] == -2500.0


def test_missing_power_down_record_prints_nothing(folder):
    (folder / "lo_mux_pd_mission.txt").unlink()
    done = run(folder)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


@pytest.mark.parametrize("change", [
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: text.replace(" 1.0000000000e+00 ", " 1.6000000000e+00 ", 1),
    lambda text: text.replace("i(vlqn)", "i(vlqx)"),
    lambda text: text.replace("-2.5000000000e-06", "nan"),
])
def test_garbled_power_down_record_prints_nothing(folder, change):
    path = folder / "lo_mux_pd_test_q.txt"
    path.write_text(change(path.read_text()))
    done = run(folder)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
