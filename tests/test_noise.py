import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from frontend_measure import (MeasurementError, device_noise, dsb_noise_factor, noise_factor,
                              noise_figure_db, read_wrdata, selected_noise)

CASES = Path(__file__).parent / "cases"


def run_noise_deck(deck, folder):
    """Run a case deck in batch under the sign-off settings and read noise.txt."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / deck, folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_wrdata(folder / "noise.txt")


def test_hand_made_file():
    # In units of the source's output power: rs 1, mn1 2 then 1.75, rl 3.
    frequency, vectors = read_wrdata(CASES / "noise_hand.txt")
    assert sorted(device_noise(vectors)) == ["m.x1.mn1", "rl", "rs"]
    factor = noise_factor(vectors, "rs", 50, excluded=["rl"])
    assert factor == pytest.approx([3.0, 2.75], abs=1e-6)
    assert noise_figure_db(factor)[0] == pytest.approx(10 * math.log10(3))
    assert noise_factor(vectors, "rs", 50, excluded=["m.*", "rl"]) == pytest.approx([1, 1])


@pytest.mark.parametrize("source, ohms, excluded", [
    ("rsrc", 50, ["rl"]),
    ("rs", 50, ["xbb*"]),
    ("rs", 50, ["r*"]),
    ("rs", 100, ["rl"]),
    ("rs", 50, "rl"),
])
def test_bad_requests_raise(source, ohms, excluded):
    frequency, vectors = read_wrdata(CASES / "noise_hand.txt")
    with pytest.raises(MeasurementError):
        noise_factor(vectors, source, ohms, excluded)


def test_double_count_is_caught():
    frequency, vectors = read_wrdata(CASES / "noise_hand.txt")
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.01
    with pytest.raises(MeasurementError):
        device_noise(vectors)


def test_pad_at_105c(tmp_path):
    # The pad's loss between 50 ohm ends is L = 4 (6.02 dB), so
    # F = 1 + (L - 1) * 378.15 / 290 = 4.912, or 6.91 dB.
    frequency, vectors = run_noise_deck("pad_noise.sp", tmp_path)
    factor = noise_factor(vectors, "rs", 50, excluded=["rl"])
    assert factor[0] == pytest.approx(4.912, abs=0.005)
    assert noise_figure_db(factor)[0] == pytest.approx(6.91, abs=0.01)


def test_mosfet_generators(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not hold sky130A")
    (tmp_path / "sky130A").symlink_to(Path(pdk) / "sky130A")
    frequency, vectors = run_noise_deck("mos_noise.sp", tmp_path)
    mosfet = "m.xdut.xm1.msky130_fd_pr__nfet_01v8"
    assert sorted(device_noise(vectors)) == [mosfet, "rl", "rs"]
    assert "onoise." + mosfet + ".id" in vectors
    factor = noise_factor(vectors, "rs", 50, excluded=["rl"])
    assert np.all(factor > 1)
    assert factor[0] > factor[-1]


def test_selected_noise_adds_in_squares():
    # rs 1, rl 3 in source power units: together sqrt(4) times the source's density
    frequency, vectors = read_wrdata(CASES / "noise_hand.txt")
    source = vectors["onoise_rs"]
    assert selected_noise(vectors, ["rs", "rl"]) == pytest.approx(2 * source)
    assert selected_noise(vectors, ["rl"]) == pytest.approx(np.sqrt(3) * source)
    with pytest.raises(MeasurementError):
        selected_noise(vectors, ["xnothing*"])
    with pytest.raises(MeasurementError):
        selected_noise(vectors, "rl")


def test_dsb_estimate():
    # 1 pA source noise through 1 kohm: 2 (1e-12 1e3 / pi)^2 = 2.026e-19 V^2/Hz at the
    # output, so an IF side of 4.5e-10 V/sqrt(Hz) adds 1.0
    if_noise = np.sqrt(2 * (1e-9 / np.pi) ** 2)
    assert dsb_noise_factor(2.0, 1e-12, if_noise, 1e3) == pytest.approx(3.0)
    assert dsb_noise_factor(2.0, 1e-12, if_noise, 2e3) == pytest.approx(2.25)
    assert dsb_noise_factor(2.0, 2e-12, if_noise, 1e3) == pytest.approx(2.25)
    for bad in [(0.9, 1e-12, if_noise, 1e3), (2.0, 0.0, if_noise, 1e3),
                (2.0, 1e-12, float("nan"), 1e3), (2.0, 1e-12, if_noise, -1e3)]:
        with pytest.raises(MeasurementError):
            dsb_noise_factor(*bad)
