"""Lower mission gain and I/Q gain mismatch from the iq bench."""
import os
import sys
from pathlib import Path

from conv_post import require_quadrature, tones
from frontend_measure import MeasurementError, lower_gain_db


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    gain_i, gain_q, phase = tones(folder / "iq_mission.txt")
    print(f"Q relative to I: {phase:.2f} degrees")
    require_quadrature(phase)
    print(f"gain_min_db = {lower_gain_db(gain_i, gain_q):.3f}")
    print(f"gain_mismatch_db = {gain_i - gain_q:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"iq_post: {error}")
