import sys
from pathlib import Path

import numpy as np
import pytest

from frontend_measure import MeasurementError
from frontend_measure.supply import settled_average, window_average

BENCHES = Path(__file__).parent.parent / "benches"


def test_ramp_average_is_its_midpoint():
    time = np.linspace(0, 400e-9, 201)
    current = 2e-6 + 4e-6 * time / 400e-9
    # 100 to 300 ns on a ramp from 2 to 6 uA: the level at 200 ns, 4 uA
    assert window_average(time, current, 100e-9, 300e-9) == pytest.approx(4e-6, rel=1e-9)


def test_window_edges_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 10.0, 10.0])
    # from 0.5 to 2.5: 0 for 0.5, a ramp to 10 worth 5 for 1, then 10 for 0.5
    assert window_average(time, values, 0.5, 2.5) == pytest.approx(5.0)


def test_settled_average_takes_a_flat_record():
    time = np.linspace(0, 400e-9, 201)
    assert settled_average(time, np.full_like(time, 7e-6), 200e-9, 400e-9, 1e-9) == pytest.approx(7e-6)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_settled_average_refuses_drift_either_way(slope):
    time = np.linspace(0, 400e-9, 201)
    current = 5e-6 + slope * 1e-6 * time / 400e-9
    with pytest.raises(MeasurementError, match="not settled"):
        settled_average(time, current, 200e-9, 400e-9, 1e-9)


@pytest.mark.parametrize("start, end", [(100e-9, 500e-9), (300e-9, 200e-9)])
def test_window_outside_or_reversed_fails(start, end):
    time = np.linspace(0, 400e-9, 201)
    with pytest.raises(MeasurementError):
        window_average(time, np.ones_like(time), start, end)


def test_garbled_record_fails():
    time = np.array([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(MeasurementError, match="increasing"):
        window_average(time, np.ones(4), 0.5, 2.5)
    with pytest.raises(MeasurementError, match="finite"):
        window_average(np.arange(4.0), np.array([1.0, np.nan, 1.0, 1.0]), 0.5, 2.5)


@pytest.fixture
def power_down_post(monkeypatch, tmp_path):
    monkeypatch.syspath_prepend(str(BENCHES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    import power_down_post
    yield power_down_post
    sys.modules.pop("power_down_post", None)


def write_record(folder, columns):
    time = np.linspace(0, 400e-9, 201)
    lines = [" ".join(("time",) + tuple(columns))]
    values = [np.broadcast_to(np.asarray(value(time) if callable(value) else value, dtype=float), time.shape)
              for value in columns.values()]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *values)]
    (folder / "power_down.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {name: float(value) for name, equals, value in
            (line.partition(" = ") for line in text.splitlines()) if equals}


def test_known_currents(power_down_post, tmp_path, capsys):
    # one pin sources current back into the bench, so the sum is of magnitudes
    write_record(tmp_path, {"idd": 6.5e-6, "i_lo_ip": 0.2e-6, "i_lo_in": -0.1e-6,
                            "i_lo_qp": 0.03e-6, "i_lo_qn": 0.0})
    power_down_post.main()
    found = figures(capsys.readouterr().out)
    assert found == {"pd_supply_current_ua": pytest.approx(6.5, abs=1e-4),
                     "pd_lo_pin_current_ua": pytest.approx(0.33, abs=1e-4)}


def test_missing_pin_fails(power_down_post, tmp_path):
    write_record(tmp_path, {"idd": 6.5e-6, "i_lo_ip": 0.0, "i_lo_in": 0.0, "i_lo_qp": 0.0})
    with pytest.raises(MeasurementError, match="i_lo_qn"):
        power_down_post.main()


def test_supply_still_falling_fails(power_down_post, tmp_path):
    write_record(tmp_path, {"idd": lambda time: 20e-6 * np.exp(-time / 150e-9), "i_lo_ip": 0.0,
                            "i_lo_in": 0.0, "i_lo_qp": 0.0, "i_lo_qn": 0.0})
    with pytest.raises(MeasurementError, match="not settled"):
        power_down_post.main()


def test_missing_record_fails(power_down_post):
    with pytest.raises(MeasurementError):
        power_down_post.main()
