"""Supply current and LO pin current in power-down."""
import os
import sys
from pathlib import Path

from frontend_measure import MeasurementError, read_wrdata
from frontend_measure.supply import settled_average

START = 200e-9
END = 400e-9
# 1 nA of drift over 100 ns, far below the 10 uA that the row allows
SETTLED_A = 1e-9
PINS = ("ip", "in", "qp", "qn")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, vectors = read_wrdata(folder / "power_down.txt")
    names = ["idd"] + [f"i_lo_{pin}" for pin in PINS]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the record")
    average = {name: settled_average(time, vectors[name], START, END, SETTLED_A) for name in names}

    # The LO pins' currents flow in from the bench's sources, which a chip
    # powers down with the IP, so they are printed beside the supply's.
    pins = [average[f"i_lo_{pin}"] for pin in PINS]
    print("LO pins: " + ", ".join(f"lo_{pin} {1e6 * current:.4f} uA" for pin, current in zip(PINS, pins)))
    print(f"pd_supply_current_ua = {1e6 * average['idd']:.4f}")
    print(f"pd_lo_pin_current_ua = {1e6 * sum(abs(current) for current in pins):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"power_down_post: {error}")
