"""Noise figure from the noise bench's .noise record."""
import os
import sys
from pathlib import Path

from frontend_measure import MeasurementError, noise_factor, noise_figure_db, read_wrdata

# I mixer parts after the M3I drain: switches and loads
DOWNSTREAM = ["m.xmixi.xs*", "r.xmixi.xrl*"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, vectors = read_wrdata(folder / "noise.txt")
    factor = noise_factor(vectors, source="rs", source_ohms=50.0, excluded=DOWNSTREAM)
    if factor.size != 1:
        raise MeasurementError(f"expected one frequency point, got {factor.size}")
    print(f"nf_db = {float(noise_figure_db(factor)[0]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"noise_post: {error}")
