import numpy as np
import pytest

from frontend_measure import MeasurementError, read_wrdata

AC = """\
 frequency       v(a)            v(a)            v(b)            v(b)
 1.00000000e+09  4.55084919e+01 -1.42969144e+01  3.1e+01  2.0e+00
 2.00000000e+09  4.0e+01 -2.0e+01  3.0e+01  1.0e+00
"""

TRAN = """\
 time            v(a)            v(b)
 0.00000000e+00  0.00000000e+00  1.0e+00
 1.00000000e-09  5.00000000e-01  2.0e+00
"""


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_complex_columns_pair_up(tmp_path):
    frequency, vectors = read_wrdata(write(tmp_path, AC), complex_data=True)
    assert list(frequency) == [1e9, 2e9]
    assert vectors["v(a)"][0] == pytest.approx(45.5084919 - 14.2969144j)
    assert vectors["v(b)"][1] == pytest.approx(30 + 1j)


def test_real_columns(tmp_path):
    time, vectors = read_wrdata(write(tmp_path, TRAN))
    assert list(time) == [0, 1e-9]
    assert list(vectors) == ["v(a)", "v(b)"]
    assert vectors["v(b)"][1] == 2.0


def test_repeated_scale_is_dropped(tmp_path):
    text = " frequency  frequency  onoise_spectrum\n 1e9  1e9  3e-9\n"
    frequency, vectors = read_wrdata(write(tmp_path, text))
    assert list(vectors) == ["onoise_spectrum"]


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, complex_data", [
    ("", False),
    (" time  v(a)\n", False),
    (" time  v(a)\n 0.0  1.0\n 1e-9  oops\n", False),
    (" time  v(a)\n 0.0  1.0\n 1e-9\n", False),
    (" time  v(a)\n 0.0  1.0\n\n 1e-9  2.0\n", False),
    (" time  v(a)\n 0.0  nan\n", False),
    (" 0.0  1.0\n 1e-9  2.0\n", False),
    (" time  v(a)  v(a)\n 0.0  1.0  2.0\n", False),
    (" frequency  v(a)  v(b)\n 1e9  1.0  2.0\n", True),
    (" frequency  v(a)  v(a)  v(b)\n 1e9  1.0  2.0  3.0\n", True),
])
def test_bad_input_raises(tmp_path, text, complex_data):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path, text), complex_data=complex_data)
