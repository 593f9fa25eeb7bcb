import math

import pytest

from frontend_measure import MeasurementError
from frontend_measure.model_sweeps import emf_volts, falls_by
from frontend_measure.sweep_record import figures, record


def test_emf_of_a_known_power():
    # 0 dBm into a matched 50 ohm load is 0.316 V peak, from twice that EMF
    assert emf_volts(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3), rel=1e-12)
    assert emf_volts(-20.0) == pytest.approx(emf_volts(0.0) / 10, rel=1e-12)


def test_falls_by_interpolates_the_first_crossing():
    levels = [-40, -30, -20, -10]
    gains = [30.0, 29.8, 28.6, 20.0]
    # 29.0 lies a third of the way from 29.8 down to 28.6
    assert falls_by(levels, gains) == pytest.approx(-30 + 10 * (0.8 / 1.2))
    assert falls_by(levels, [30.0, 30.1, 30.2, 30.3]) is None
    # expansion first, then compression: measured from the lowest level
    assert falls_by([-40, -30, -20], [30.0, 30.5, 28.0]) == pytest.approx(-30 + 10 * 1.5 / 2.5)


def test_falls_by_refuses_bad_sweeps():
    with pytest.raises(MeasurementError, match="rise"):
        falls_by([-20, -30, -40], [30.0, 29.0, 28.0])
    with pytest.raises(MeasurementError, match="two or more"):
        falls_by([-20], [30.0])
    with pytest.raises(MeasurementError):
        falls_by([-30, -20], [30.0])


def test_figures_of_a_log():
    assert figures("text\np1db_dbm = -23.5\nfailed_runs = 0\n") == {"p1db_dbm": -23.5, "failed_runs": 0.0}
    with pytest.raises(MeasurementError, match="twice"):
        figures("a = 1\na = 2\n")


def test_record_keeps_tables_and_failures(tmp_path):
    run = tmp_path / "run"
    (run / "tt").mkdir(parents=True)
    (run / "tt" / "command.log").write_text("small_signal_gain_db = 30.5\np1db_dbm = -23.1\n")
    (run / "tt" / "p1db.csv").write_text("input_dbm,gain_i_db,gain_q_db\n-70.0,30.5,30.5\n")
    (run / "ss_hot").mkdir()
    (run / "ss_hot" / "command.log").write_text("model_sweeps: the model failed at the lowest input level\n")
    failed = record("p1db", run, tmp_path / "record")
    assert failed == ["ss_hot"]
    summary = (tmp_path / "record" / "summary.csv").read_text().splitlines()
    assert "tt,p1db_dbm,-23.1" in summary
    assert any(line.startswith("ss_hot,failed,") and "lowest input level" in line for line in summary)
    assert (tmp_path / "record" / "tt" / "p1db.csv").is_file()
    with pytest.raises(MeasurementError, match="no corner"):
        record("p1db", tmp_path / "empty", tmp_path / "record2")
    with pytest.raises(MeasurementError, match="no sweep"):
        record("noise", run, tmp_path / "record3")


def test_dft_amplitude_ignores_a_large_tone_on_the_grid():
    import numpy as np

    from frontend_measure.model_sweeps import dft_amplitude

    time = np.linspace(0, 230e-9, 20001)
    wanted = 2e-3 * np.cos(2 * math.pi * 10e6 * time + 0.3)
    blocker = 0.5 * np.sin(2 * math.pi * 35e6 * time)
    amplitude = dft_amplitude(time, wanted + blocker + 0.7, 10e6, 30e-9, 230e-9)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(MeasurementError, match="whole number"):
        dft_amplitude(time, wanted, 12e6, 30e-9, 230e-9)
    with pytest.raises(MeasurementError, match="span"):
        dft_amplitude(time, wanted, 10e6, 30e-9, 330e-9)
