"""Conversion gains, I/Q phase, test-mode deltas and output offsets from the conv bench."""
import os
import sys
from pathlib import Path

from frontend_measure import (MeasurementError, conversion_gain_db, fit_tone, quadrature_deg,
                              quadrature_ok, read_wrdata)

RF_HZ = 2.45e9
IF_HZ = 10e6
# Each record ends its fitted IF cycle here. A test-mode record has 130 ns to
# settle first, because the LO mux's wells and gate feeds move its offset for
# about 100 ns after the mode's operating point.
ENDS = {"mission": 130e-9, "test_i": 230e-9, "test_q": 230e-9}
RF_CYCLES = 245
IF_CYCLES = 1
RECORDS = ("mission", "test_i", "test_q")

# Q lags I at the LO and RF lies above the LO, so Q leads I at the outputs
QUADRATURE_DEG = 90.0
QUADRATURE_TOLERANCE_DEG = 5.0


def channel_tones(time, vectors, rf_cycles, if_cycles, end):
    """RF tone at rf_in and the differential I and Q IF tones, over whole cycles ending at end."""
    for name in ("v(rf_in)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"):
        if name not in vectors:
            raise MeasurementError(f"no {name} in the record")
    rf = fit_tone(time, vectors["v(rf_in)"], RF_HZ, rf_cycles, end)
    channel_i = fit_tone(time, vectors["v(out_ip)"] - vectors["v(out_in)"], IF_HZ, if_cycles, end)
    channel_q = fit_tone(time, vectors["v(out_qp)"] - vectors["v(out_qn)"], IF_HZ, if_cycles, end)
    return rf, channel_i, channel_q


def print_offsets(record, channel_i, channel_q):
    """Differential output offset at the middle of the fitted window, and its drift across it."""
    for channel, tone in (("i", channel_i), ("q", channel_q)):
        # adding 0.0 turns a rounded -0.0 into 0.0
        print(f"offset_{record}_{channel}_mv = {round(1e3 * tone.offset, 3) + 0.0:.3f}")
        print(f"drift_{record}_{channel}_mv = {round(1e3 * tone.drift, 3) + 0.0:.3f}")


def require_quadrature(phase):
    if not quadrature_ok(phase, QUADRATURE_DEG, QUADRATURE_TOLERANCE_DEG):
        raise MeasurementError(
            f"I and Q are not in quadrature: Q is {phase:.2f} degrees from I, "
            f"expected {QUADRATURE_DEG:+.0f} within {QUADRATURE_TOLERANCE_DEG}")


def record_tones(path, end=ENDS["mission"]):
    time, vectors = read_wrdata(path)
    return channel_tones(time, vectors, RF_CYCLES, IF_CYCLES, end)


def gains(rf, channel_i, channel_q):
    """I and Q conversion gains in dB and the phase of Q relative to I."""
    return (conversion_gain_db(channel_i.amplitude, rf.amplitude),
            conversion_gain_db(channel_q.amplitude, rf.amplitude),
            quadrature_deg(channel_i, channel_q))


def tones(path):
    return gains(*record_tones(path))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    records = {record: record_tones(folder / f"conv_{record}.txt", ENDS[record]) for record in RECORDS}
    for record, (_, channel_i, channel_q) in records.items():
        print_offsets(record, channel_i, channel_q)

    gain_i, gain_q, phase = gains(*records["mission"])
    test_i, _, _ = gains(*records["test_i"])
    _, test_q, _ = gains(*records["test_q"])
    print(f"quadrature_deg = {phase:.2f}")
    require_quadrature(phase)
    print(f"gain_i_db = {gain_i:.3f}")
    print(f"gain_q_db = {gain_q:.3f}")
    print(f"test_delta_i_db = {test_i - gain_i:.3f}")
    print(f"test_delta_q_db = {test_q - gain_q:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"conv_post: {error}")
