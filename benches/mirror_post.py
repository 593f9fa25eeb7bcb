"""Current ratio of the 1:1 mirror, M3I over M2, at 2.44 GHz and at DC."""
import os
import sys
from pathlib import Path

from frontend_measure import MeasurementError, fit_tone, read_wrdata

RF_HZ = 2.44e9
END = 30e-9
RF_CYCLES = 40


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, vectors = read_wrdata(folder / "mirror.txt")
    tones = {}
    for name in ("i_m2", "i_m3i"):
        if name not in vectors:
            raise MeasurementError(f"no {name} in the record")
        tones[name] = fit_tone(time, vectors[name], RF_HZ, RF_CYCLES, END)
    m2, m3i = tones["i_m2"], tones["i_m3i"]

    # Both drain currents flow in from the drain net, so each must be positive.
    for label, tone in (("M2", m2), ("M3I", m3i)):
        if not tone.offset > 0:
            raise MeasurementError(f"{label} carries {1e6 * tone.offset:.3g} uA into its drain")
    if not m2.amplitude > 0:
        raise MeasurementError("no 2.44 GHz current in M2")
    print(f"M2 {1e6 * m2.offset:.2f} uA, {1e6 * m2.amplitude:.3f} uA peak; "
          f"M3I {1e6 * m3i.offset:.2f} uA, {1e6 * m3i.amplitude:.3f} uA peak")
    print(f"rf_ratio = {m3i.amplitude / m2.amplitude:.4f}")
    print(f"dc_ratio = {m3i.offset / m2.offset:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"mirror_post: {error}")
