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
    for mode in ("mission", "test_i", "test_q"):
        shutil.copy(CASE / f"lo_mux_{mode}.txt", tmp_path)
    return tmp_path


def test_known_answer(folder):
    done = run(folder)
    assert done.returncode == 0, done.stderr
    # test-LO I holds both worst cases: the nfet gate at 1.95 V over its body,
    # and lo_ip 0.1 V above the pfet's body.
    assert figures(done.stdout) == {"device_voltage_max_v": 1.95, "junction_forward_max_v": 0.1}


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
