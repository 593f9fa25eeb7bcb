import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parent.parent / "benches"
RF_HZ = 2.44e9


@pytest.fixture
def mirror_post(monkeypatch, tmp_path):
    monkeypatch.syspath_prepend(str(BENCHES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    import mirror_post
    yield mirror_post
    sys.modules.pop("mirror_post", None)


def write_record(folder, m2, m3i, names=("i_m2", "i_m3i")):
    """Drain currents (DC in A, peak in A, phase in degrees) over 30 ns, with a settling start."""
    time = np.linspace(0, 30e-9, 2565)
    columns = []
    for dc, peak, phase in (m2, m3i):
        settling = 1 - np.exp(-time / 1e-9)
        columns.append(dc + settling * peak * np.cos(2 * np.pi * RF_HZ * time + np.radians(phase)))
    lines = [" ".join(("time",) + names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    (folder / "mirror.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {name: float(value) for name, equals, value in
            (line.partition(" = ") for line in text.splitlines()) if equals}


@pytest.mark.parametrize("m2, m3i, rf_ratio, dc_ratio", [
    ((78e-6, 3.0e-6, 10), (58e-6, 2.19e-6, 14), 0.73, 58 / 78),
    ((58e-6, 2.19e-6, 14), (78e-6, 3.0e-6, 10), 1 / 0.73, 78 / 58),
])
def test_known_ratios(mirror_post, tmp_path, capsys, m2, m3i, rf_ratio, dc_ratio):
    write_record(tmp_path, m2, m3i)
    mirror_post.main()
    found = figures(capsys.readouterr().out)
    assert found["rf_ratio"] == pytest.approx(rf_ratio, abs=2e-4)
    assert found["dc_ratio"] == pytest.approx(dc_ratio, abs=2e-4)


def test_current_out_of_the_drain_fails(mirror_post, tmp_path):
    write_record(tmp_path, (-78e-6, 3e-6, 0), (58e-6, 2e-6, 0))
    with pytest.raises(mirror_post.MeasurementError):
        mirror_post.main()


def test_missing_or_garbled_record_fails(mirror_post, tmp_path):
    with pytest.raises(mirror_post.MeasurementError):
        mirror_post.main()
    write_record(tmp_path, (78e-6, 3e-6, 0), (58e-6, 2e-6, 0), names=("i_m2", "i_m3q"))
    with pytest.raises(mirror_post.MeasurementError):
        mirror_post.main()
    (tmp_path / "mirror.txt").write_text("time i_m2 i_m3i\n0 1e-6\n")
    with pytest.raises(mirror_post.MeasurementError):
        mirror_post.main()
