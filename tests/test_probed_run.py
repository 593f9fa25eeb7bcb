import shutil
from pathlib import Path

import pytest

from frontend_measure import MeasurementError
from frontend_measure.netlist import include_path
from frontend_measure.probed_run import compose, failures, run

DECK = """divider probed through control variables
.include parts/divider.spice
vin a 0 dc 2
xdiv a 0 divider
.control
save $save_top
op
let top = $id_top
echo "top_ma = $&top"
.endc
.end
"""

DIVIDER = """.subckt divider a b
r1 a mid 3k
r2 mid b 1k
.ends divider
"""

VARIABLES = {"id_top": "(1e3*@r.xdiv.r1[i])", "save_top": ["@r.xdiv.r1[i]", "@r.xdiv.r2[i]"]}


@pytest.fixture
def bench(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "divider.spice").write_text(DIVIDER)
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "run").mkdir()
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK)
    return tmp_path, deck


def test_compose_order(tmp_path):
    text = compose(DECK, "/h/header.spice", "/n/cells.spice", VARIABLES, tmp_path)
    lines = text.splitlines()
    assert lines[0] == "divider probed through control variables"
    assert lines[1:4] == ['.include "/h/header.spice"', '.include "/n/cells.spice"', ".control"]
    assert lines[4] == 'set id_top = "(1e3*@r.xdiv.r1[i])"'
    assert lines[5] == "set save_top = ( @r.xdiv.r1[i] @r.xdiv.r2[i] )"
    assert lines[6] == ".endc"
    assert lines[7] == f'.include "{tmp_path.resolve() / "parts/divider.spice"}"'
    assert lines.index("save $save_top") > 7


def test_root_is_given():
    text = compose(DECK.replace("parts/", "$ROOT/parts/"), "h", "n", {}, "/project")
    assert '.include "/project/parts/divider.spice"' in text.splitlines()


@pytest.mark.parametrize("deck", [
    "",
    ".include parts/divider.spice\n.control\nop\n.endc\n",   # no title line
    "title\nvin a 0 1\nr1 a 0 1k\n.end\n",                    # no .control
])
def test_bad_decks_fail(deck):
    with pytest.raises(MeasurementError):
        compose(deck, "h", "n", {}, ".")


def test_log_failures():
    clean = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nid2_ramp = 7.7e+01 at= 3.8e-05\n"
    assert failures(clean) == []
    assert failures("id2_ramp = 7.7e+01\n") == ["no analysis ran"]
    for line in ["Error: no such vector id_m2", "meas tran id2_ramp find id2_tran at=38u failed!",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-08", "id2_off = failed"]:
        assert len(failures(clean + line + "\n")) == 1, line


def test_run_with_variables(bench):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder, deck = bench
    log = run(deck, folder / "run", folder / "header.spice", folder / "cells.spice", VARIABLES, folder)
    assert "top_ma = 0.5" in log
    assert (folder / "run" / "divider.run.sp").is_file()
    assert (folder / "run" / "divider.run.log").read_text() == log


def test_run_with_a_missing_variable_fails(bench):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder, deck = bench
    with pytest.raises(MeasurementError):
        run(deck, folder / "run", folder / "header.spice", folder / "cells.spice",
            {"save_top": VARIABLES["save_top"]}, folder)


def test_run_with_missing_files_fails(bench):
    folder, deck = bench
    with pytest.raises(MeasurementError):
        run(deck, folder / "run", folder / "absent.spice", folder / "cells.spice", VARIABLES, folder)
    with pytest.raises(MeasurementError):
        run(folder / "absent.sp", folder / "run", folder / "header.spice", folder / "cells.spice",
            VARIABLES, folder)


def test_include_beside_the_deck_comes_first(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.spice").write_text("* here\n")
    assert include_path("fixture.spice", tmp_path / "benches", tmp_path) == tmp_path / "benches" / "fixture.spice"
    assert include_path("circuit/core.spice", tmp_path / "benches", tmp_path) == tmp_path / "circuit" / "core.spice"
    assert include_path("$ROOT/circuit/core.spice", "/elsewhere", "/project") == Path("/project/circuit/core.spice")
