import sys
from pathlib import Path

import pytest

DOC = Path(__file__).parent.parent / "doc"


@pytest.fixture
def electrical(monkeypatch):
    monkeypatch.syspath_prepend(str(DOC))
    import electrical
    yield electrical
    sys.modules.pop("electrical", None)


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,extracted" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


def process_rows(gains, at="temp=27.0 vdd=1.8"):
    rows = []
    for corner, (gain_i, delta_i, gain_q, delta_q) in gains.items():
        where = f"{corner} {at}"
        rows += [("conversion_gain_i", where, gain_i), ("test_gain_delta_i", where, delta_i),
                 ("conversion_gain_q", where, gain_q), ("test_gain_delta_q", where, delta_q)]
    return rows


GAINS = {"tt": (30.0, -1.0, 30.2, -1.0), "ss_hot": (27.0, -0.5, 27.1, -0.5), "ff_hot": (33.0, -1.5, 33.4, -1.2)}


def test_known_window(electrical, tmp_path):
    write_values(tmp_path / "process.csv", process_rows(GAINS))
    # samples 29 and 31 have a standard deviation of 1.414 dB, 4.24 dB at 3 sigma
    write_values(tmp_path / "mismatch.csv", [("gain_with_mismatch", "tt sample 1", 29.0),
                                             ("gain_with_mismatch", "tt sample 2", 31.0)])
    text = electrical.gain_window(tmp_path / "process.csv", tmp_path / "mismatch.csv", "a test run")
    # test-mode gains run from 26.5 (ss) to 32.2 (ff, Q): 22.26 and 36.44, rounded out
    assert "**22.0 to 36.5 dB**" in text
    assert "leaves 2.0 dB" in text
    rows = text.split("   * - ")[2:]
    assert [row.split("\n")[0] for row in rows] == ["tt", "ss, high R and C", "ff, low R and C"]
    assert "26.50" in rows[1] and "32.20" in rows[2]


def test_values_off_the_tester_conditions_fail(electrical, tmp_path):
    write_values(tmp_path / "process.csv", process_rows(GAINS, at="temp=105.0 vdd=1.8"))
    write_values(tmp_path / "mismatch.csv", [("gain_with_mismatch", "tt sample 1", 29.0),
                                             ("gain_with_mismatch", "tt sample 2", 31.0)])
    with pytest.raises(SystemExit, match="not at 27 C"):
        electrical.gain_window(tmp_path / "process.csv", tmp_path / "mismatch.csv", "a test run")


def test_missing_corner_or_samples_fail(electrical, tmp_path):
    write_values(tmp_path / "process.csv", process_rows({"tt": GAINS["tt"], "ss_hot": GAINS["ss_hot"]}))
    write_values(tmp_path / "mismatch.csv", [("gain_with_mismatch", "tt sample 1", 29.0),
                                             ("gain_with_mismatch", "tt sample 2", 31.0)])
    with pytest.raises(SystemExit, match="2 process corners"):
        electrical.gain_window(tmp_path / "process.csv", tmp_path / "mismatch.csv", "a test run")
    write_values(tmp_path / "process.csv", process_rows(GAINS))
    write_values(tmp_path / "mismatch.csv", [("gain_with_mismatch", "tt sample 1", 29.0)])
    with pytest.raises(SystemExit, match="no mismatch samples"):
        electrical.gain_window(tmp_path / "process.csv", tmp_path / "mismatch.csv", "a test run")
