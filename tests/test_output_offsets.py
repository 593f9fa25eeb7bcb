import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parent.parent / "benches"
RF_HZ = 2.45e9
IF_HZ = 10e6
RF_VOLTS = 1e-3
COLUMNS = ["v(rf_in)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]


@pytest.fixture
def posts(monkeypatch):
    monkeypatch.syspath_prepend(str(BENCHES))
    import chain_post
    import conv_post
    yield conv_post, chain_post
    for name in ("conv_post", "chain_post"):
        sys.modules.pop(name, None)


def channel(time, amplitude, phase_deg, offset, drift, start, stop):
    """Differential IF voltage: a tone, an offset at the middle of [start, stop] and a ramp."""
    slope = drift / (stop - start)
    return (amplitude * np.cos(2 * np.pi * IF_HZ * time + math.radians(phase_deg))
            + offset + slope * (time - 0.5 * (start + stop)))


def write_record(path, time, i_diff, q_diff):
    rf = RF_VOLTS * np.cos(2 * np.pi * RF_HZ * time)
    columns = [rf, 0.9 + i_diff / 2, 0.9 - i_diff / 2, 0.9 + q_diff / 2, 0.9 - q_diff / 2]
    lines = [" ".join(["time"] + COLUMNS)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# (I offset, I drift, Q offset, Q drift) in volts, all different so a swap shows
CONV_RECORDS = {"mission": (0.004, -0.002, -0.006, 0.001),
                "test_i": (-0.084, 0.012, 0.030, -0.015),
                "test_q": (0.021, 0.017, -0.090, 0.010)}


def write_conv(folder):
    for record, (offset_i, drift_i, offset_q, drift_q) in CONV_RECORDS.items():
        # mission runs 0 to 130 ns, the test modes keep 100 to 230 ns
        begin = 0 if record == "mission" else 100e-9
        time = np.linspace(begin, begin + 130e-9, 11112)
        start, stop = time[-1] - 100e-9, time[-1]
        i_diff = channel(time, 0.07, 10, offset_i, drift_i, start, stop)
        q_diff = channel(time, 0.05, 100, offset_q, drift_q, start, stop)
        write_record(folder / f"conv_{record}.txt", time, i_diff, q_diff)


def test_conv_offsets_and_drifts(posts, tmp_path, monkeypatch, capsys):
    conv_post, _ = posts
    write_conv(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    conv_post.main()
    found = figures(capsys.readouterr().out)
    for record, (offset_i, drift_i, offset_q, drift_q) in CONV_RECORDS.items():
        assert found[f"offset_{record}_i_mv"] == pytest.approx(1e3 * offset_i, abs=0.01)
        assert found[f"drift_{record}_i_mv"] == pytest.approx(1e3 * drift_i, abs=0.01)
        assert found[f"offset_{record}_q_mv"] == pytest.approx(1e3 * offset_q, abs=0.01)
        assert found[f"drift_{record}_q_mv"] == pytest.approx(1e3 * drift_q, abs=0.01)
    assert found["gain_i_db"] == pytest.approx(20 * math.log10(70), abs=0.01)
    assert found["gain_q_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    assert found["quadrature_deg"] == pytest.approx(90, abs=0.05)
    assert found["test_delta_i_db"] == pytest.approx(0, abs=0.01)


def test_conv_missing_record_fails(posts, tmp_path, monkeypatch):
    conv_post, _ = posts
    write_conv(tmp_path)
    (tmp_path / "conv_test_q.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(conv_post.MeasurementError):
        conv_post.main()


def write_chain(folder, test_mode=1):
    time = np.linspace(0, 800e-9, 40001)
    mission = time < 495e-9
    i_diff = np.where(mission, channel(time, 0.07, 10, 0.005, 0.002, 200e-9, 400e-9),
                      channel(time, 0.06, 10, -0.080, 0.014, 600e-9, 800e-9))
    q_diff = np.where(mission, channel(time, 0.07, 100, -0.003, -0.001, 200e-9, 400e-9),
                      channel(time, 0.001, 100, 0.020, -0.009, 600e-9, 800e-9))
    write_record(folder / "chain.txt", time, i_diff, q_diff)

    supply = 1.8
    states = {"mission": np.where(mission, supply, 0.0),
              "test_i": np.where(mission, 0.0, supply * test_mode),
              "test_q": np.zeros_like(time), "word_error": np.zeros_like(time),
              "pd": np.zeros_like(time)}
    names = [f"v(xdut.{name})" for name in states]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *states.values())]
    (folder / "chain_control.txt").write_text("\n".join(lines) + "\n")


def test_chain_offsets_in_both_windows(posts, tmp_path, monkeypatch, capsys):
    _, chain_post = posts
    write_chain(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    chain_post.main()
    found = figures(capsys.readouterr().out)
    expected = {"offset_mission_i_mv": 5, "drift_mission_i_mv": 2,
                "offset_mission_q_mv": -3, "drift_mission_q_mv": -1,
                "offset_test_i_i_mv": -80, "drift_test_i_i_mv": 14,
                "offset_test_i_q_mv": 20, "drift_test_i_q_mv": -9}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.01), name
    assert found["gain_min_db"] == pytest.approx(20 * math.log10(70), abs=0.01)


def test_chain_without_the_test_word_fails(posts, tmp_path, monkeypatch):
    _, chain_post = posts
    write_chain(tmp_path, test_mode=0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(chain_post.MeasurementError):
        chain_post.main()
