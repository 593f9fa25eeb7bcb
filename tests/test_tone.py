import numpy as np
import pytest

from frontend_measure import (MeasurementError, conversion_gain_db, fit_tone,
                              quadrature_deg, quadrature_ok)

IF = 10e6


def uneven_time(cycles, steps_per_cycle=150):
    """Time points over whole cycles with every inner step moved by up to 40%."""
    rng = np.random.default_rng(20240)
    step = 1 / IF / steps_per_cycle
    time = np.arange(cycles * steps_per_cycle + 1) * step
    time[1:-1] += rng.uniform(-0.4, 0.4, len(time) - 2) * step
    return time


def test_amplitude_and_phase_on_uneven_grid():
    time = uneven_time(5)
    angle = 2 * np.pi * IF * time
    signal = 0.25 * np.cos(angle + np.radians(40)) + 0.1 + 0.02 * np.cos(3 * angle)
    tone = fit_tone(time, signal, IF, cycles=4)
    assert tone.amplitude == pytest.approx(0.25, rel=1e-3)
    assert tone.phase_deg == pytest.approx(40, abs=0.1)
    assert tone.offset == pytest.approx(0.1, abs=1e-4)


def three_term_amplitude(time, signal, start, stop):
    """Amplitude from the fit without a slope term, a cos + b sin + c on the raw samples."""
    inside = (time >= start) & (time <= stop)
    angle = 2 * np.pi * IF * time[inside]
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (a, b, _), *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
    return np.hypot(a, b)


@pytest.mark.parametrize("rise", [0.05, -0.05])
def test_tone_over_a_ramp(rise):
    # 0.25 cos(wt + 40 deg) riding on a ramp that moves by `rise` over the two fitted cycles
    time = uneven_time(5)
    start, stop = 3 / IF, 5 / IF
    slope = rise / (stop - start)
    signal = 0.25 * np.cos(2 * np.pi * IF * time + np.radians(40)) + 0.1 + slope * time

    # Without a slope term the ramp leaks into the sine, rise / (2 pi) here
    assert abs(three_term_amplitude(time, signal, start, stop) - 0.25) > 0.004

    tone = fit_tone(time, signal, IF, cycles=2)
    assert tone.amplitude == pytest.approx(0.25, rel=1e-4)
    assert tone.phase_deg == pytest.approx(40, abs=0.01)
    assert tone.offset == pytest.approx(0.1 + slope * 4 / IF, abs=1e-5)
    assert tone.slope == pytest.approx(slope, rel=1e-3)
    assert tone.window == pytest.approx(2 / IF)
    assert tone.drift == pytest.approx(rise, rel=1e-3)


def test_flat_record_has_no_drift():
    time = uneven_time(4)
    tone = fit_tone(time, 0.5 * np.sin(2 * np.pi * IF * time) - 0.2, IF, cycles=4)
    assert tone.offset == pytest.approx(-0.2, abs=1e-6)
    assert abs(tone.drift) < 1e-5


def test_window_ending_early():
    time = uneven_time(5)
    signal = np.where(time < 3 / IF, np.cos(2 * np.pi * IF * time), 0.0)
    tone = fit_tone(time, signal, IF, cycles=2, end=3 / IF)
    assert tone.amplitude == pytest.approx(1, rel=1e-3)


def test_one_sample_short_raises():
    time = uneven_time(4)
    signal = np.cos(2 * np.pi * IF * time)
    assert fit_tone(time, signal, IF, cycles=4).amplitude == pytest.approx(1, rel=1e-3)
    with pytest.raises(MeasurementError):
        fit_tone(time[1:], signal[1:], IF, cycles=4)


def test_bad_records_raise():
    time = uneven_time(4)
    signal = np.cos(2 * np.pi * IF * time)
    with pytest.raises(MeasurementError):
        fit_tone(time[::-1], signal[::-1], IF, cycles=2)
    signal[10] = np.nan
    with pytest.raises(MeasurementError):
        fit_tone(time, signal, IF, cycles=2)


def test_conversion_gain():
    assert conversion_gain_db(1.0, 0.1) == pytest.approx(20)
    assert conversion_gain_db(0.1, 1.0) == pytest.approx(-20)
    with pytest.raises(MeasurementError):
        conversion_gain_db(0.0, 1.0)


def test_q_lagging_i_reads_minus_90():
    time = uneven_time(3)
    angle = 2 * np.pi * IF * time
    i_tone = fit_tone(time, np.cos(angle), IF, cycles=3)
    q_tone = fit_tone(time, np.sin(angle), IF, cycles=3)
    assert quadrature_deg(i_tone, q_tone) == pytest.approx(-90, abs=0.1)
    assert quadrature_deg(q_tone, i_tone) == pytest.approx(90, abs=0.1)


def test_quadrature_check_across_the_wrap():
    assert quadrature_ok(-179, 181, 0.5)
    assert quadrature_ok(-91, -90, 2)
    assert quadrature_ok(89.5, 90, 1)
    assert not quadrature_ok(-89.5, 90, 1)
    assert not quadrature_ok(80, 90, 5)
