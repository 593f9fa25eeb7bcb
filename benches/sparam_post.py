"""Input S11 over the band and Rollett K from 0.1 to 10 GHz."""
import os
import sys
from pathlib import Path

from frontend_measure import (MeasurementError, k_min, read_wrdata, remove_shunt, rollett,
                              s11_db, s11_max_db, s_from_z, z_from_injection)

SOURCE_OHMS = 50.0


def two_port(folder, sweep):
    runs = [read_wrdata(folder / f"{sweep}_port{port}.txt", complex_data=True) for port in (1, 2)]
    frequency, z = z_from_injection(runs[0], runs[1], "v(rf_in)", "v(x)")
    return frequency, remove_shunt(z, 1, SOURCE_OHMS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    frequency, z = two_port(folder, "band")
    s11 = s11_db(z[:, 0, 0])
    print(f"s11_max_db = {s11_max_db(frequency, s11, 2.400e9, 2.4835e9):.3f}")

    frequency, z = two_port(folder, "wide")
    k, _ = rollett(s_from_z(frequency, z))
    print(f"k_min = {k_min(frequency, k, 0.1e9, 10e9):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"sparam_post: {error}")
