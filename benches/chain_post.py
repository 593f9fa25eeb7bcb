"""Mission gain of the whole circuit, shown only once the mode switch worked."""
import os
import sys
from pathlib import Path

import numpy as np

from conv_post import channel_tones, print_offsets, require_quadrature
from frontend_measure import (MeasurementError, conversion_gain_db, lower_gain_db, quadrature_deg,
                              read_wrdata)

MISSION_END = 400e-9
TEST_END = 800e-9
IF_CYCLES = 2
RF_CYCLES = 490

TEST_GAIN_WINDOW_DB = 3.0
Q_DROP_DB = 20.0


def level(time, vectors, name, at, supply):
    value = float(np.interp(at, time, vectors[name]))
    if value > 0.9 * supply:
        return 1
    if value < 0.1 * supply:
        return 0
    raise MeasurementError(f"{name} is {value:.3f} V at {at * 1e9:.0f} ns, neither level")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    time, vectors = read_wrdata(folder / "chain.txt")
    control_time, control = read_wrdata(folder / "chain_control.txt")

    expected = {390e-9: {"mission": 1, "test_i": 0, "test_q": 0, "word_error": 0, "pd": 0},
                790e-9: {"mission": 0, "test_i": 1, "test_q": 0, "word_error": 0, "pd": 0}}
    for at, states in expected.items():
        for name, state in states.items():
            seen = level(control_time, control, f"v(xdut.{name})", at, supply)
            if seen != state:
                raise MeasurementError(f"{name} is {seen} at {at * 1e9:.0f} ns, expected {state}: "
                                       "the test word was not applied")

    rf, mission_i, mission_q = channel_tones(time, vectors, RF_CYCLES, IF_CYCLES, MISSION_END)
    rf_test, test_i, test_q = channel_tones(time, vectors, RF_CYCLES, IF_CYCLES, TEST_END)
    print_offsets("mission", mission_i, mission_q)
    print_offsets("test_i", test_i, test_q)

    gain_i = conversion_gain_db(mission_i.amplitude, rf.amplitude)
    gain_q = conversion_gain_db(mission_q.amplitude, rf.amplitude)
    gain_test_i = conversion_gain_db(test_i.amplitude, rf_test.amplitude)
    q_drop = 20 * np.log10(mission_q.amplitude / test_q.amplitude)
    phase = quadrature_deg(mission_i, mission_q)
    print(f"mission gains I {gain_i:.2f} dB, Q {gain_q:.2f} dB, Q relative to I {phase:.2f} degrees")
    print(f"test-LO I gain {gain_test_i:.2f} dB, Q amplitude down {q_drop:.1f} dB")

    require_quadrature(phase)
    if abs(gain_test_i - gain_i) > TEST_GAIN_WINDOW_DB:
        raise MeasurementError(f"test-LO I gain is {gain_test_i - gain_i:+.2f} dB from mission")
    if q_drop < Q_DROP_DB:
        raise MeasurementError(f"Q amplitude fell only {q_drop:.1f} dB in test-LO I")
    print(f"gain_min_db = {lower_gain_db(gain_i, gain_q):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"chain_post: {error}")
