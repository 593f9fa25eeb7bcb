"""Input S11 of the core over the band."""
import os
import sys
from pathlib import Path

from frontend_measure import MeasurementError, read_wrdata, remove_shunt, s11_db, s11_max_db, z_from_injection

SOURCE_OHMS = 50.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = [read_wrdata(folder / f"band_port{port}.txt", complex_data=True) for port in (1, 2)]
    frequency, z = z_from_injection(runs[0], runs[1], "v(rf_in)", "v(x)")
    z = remove_shunt(z, 1, SOURCE_OHMS)
    s11 = s11_db(z[:, 0, 0])
    print(f"s11_max_db = {s11_max_db(frequency, s11, 2.400e9, 2.4835e9):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"core_sparam_post: {error}")
