import shutil
from pathlib import Path

import pytest

from frontend_measure import MeasurementError
from frontend_measure.ctrl_sim import BENCHES, parse, run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/ctrl_sim"


def parsed(top, log=None):
    files, names, tally = BENCHES[top]
    if log is None:
        log = (CASES / f"{top}.log").read_text()
    return parse(log, top, names, tally)


def bench_log():
    return (CASES / "test_ctrl_tb.log").read_text()


def test_known_logs():
    assert parsed("test_ctrl_tb") == {"checks": 7022, "failures": 2}
    assert parsed("test_ctrl_reset_tb") == {"reset_unknown_outputs": 1}


@pytest.mark.parametrize("old, new", [
    ("test_ctrl_tb finished\n", ""),
    ("test_ctrl_tb finished\n", "test_ctrl_tb finis"),
    ("failures = 2\n", ""),
    ("checks = 7022\n", ""),
    ("failures = 2\n", "failures = 2\nfailures = 2\n"),
    ("failures = 2\n", "failures = 2\nfailures = 0\n"),
    ("failures = 2\n", "failures = 2x\n"),
    ("failures = 2\n", "failures = \n"),
    ("failures = 2\n", "failures = -2\n"),
    ("checks = 7022\n", "checks = 7.0e3\n"),
    ("failures = 2\n", "failures = 1\n"),
    ("failures = 2\n", "failures = 3\n"),
])
def test_bad_log_raises(old, new):
    log = bench_log()
    assert old in log
    with pytest.raises(MeasurementError):
        parsed("test_ctrl_tb", log.replace(old, new))


def test_reset_log_without_figure_raises():
    log = (CASES / "test_ctrl_reset_tb.log").read_text().replace("reset_unknown_outputs = 1\n", "")
    with pytest.raises(MeasurementError):
        parsed("test_ctrl_reset_tb", log)


def copied_tree(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    return tree


def test_compile_warning_raises(tmp_path):
    tree = copied_tree(tmp_path)
    rtl = tree / "rtl/test_ctrl.sv"
    text = rtl.read_text()
    assert text.count("assign word_mode    = shift[1:0];") == 1
    rtl.write_text(text.replace("assign word_mode    = shift[1:0];", "assign word_mode    = shift[9:8];"))
    with pytest.raises(MeasurementError, match="warning"):
        run(tmp_path, tree)


def test_missing_source_raises(tmp_path):
    tree = copied_tree(tmp_path)
    (tree / "rtl/tb/test_ctrl_reset_tb.sv").unlink()
    with pytest.raises(MeasurementError):
        run(tmp_path, tree)


def test_benches_pass_on_the_rtl(tmp_path):
    figures = run(tmp_path, ROOT)
    assert figures["failures"] == 0
    assert figures["reset_unknown_outputs"] == 0
    assert figures["checks"] > 5000
