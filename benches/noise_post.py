"""Noise figures from the noise bench's records."""
import os
import sys
from pathlib import Path

import numpy as np

from frontend_measure import (MeasurementError, dsb_noise_factor, noise_factor, noise_figure_db,
                              read_wrdata, selected_noise)
from frontend_measure.core import after_transconductor
from frontend_measure.netlist import bench_devices

DECK = "benches/noise.sp"
SOURCE = "rs"
SOURCE_OHMS = 50.0

# Devices outside the core keep their names. After the M3I drain: the baseband
# amplifiers, the bench's LO resistors and output loads. IF side of the I channel:
# its baseband amplifier.
DOWNSTREAM_OUTSIDE = ["m.xbb*", "r.xbb*", "rl*"]
IF_SIDE_OUTSIDE = ["m.xbbi.*", "r.xbbi.*"]


def single(values, label):
    values = np.asarray(values)
    if values.size != 1:
        raise MeasurementError(f"{label}: expected one frequency point, got {values.size}")
    return values.reshape(-1)[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_NETLIST" not in os.environ:
        raise MeasurementError("SIGNOFF_NETLIST is not set; run this under signoff")
    devices = bench_devices(DECK, os.environ["SIGNOFF_NETLIST"])
    mixer_i = [device.noise_pattern for device in after_transconductor(devices)]

    _, rf = read_wrdata(folder / "noise_rf.txt")
    front = single(noise_factor(rf, SOURCE, SOURCE_OHMS, mixer_i + DOWNSTREAM_OUTSIDE),
                   "front-end noise factor")
    print(f"nf_db = {float(noise_figure_db(front)):.3f}")

    _, band = read_wrdata(folder / "noise_band.txt")
    across = noise_figure_db(noise_factor(band, SOURCE, SOURCE_OHMS, mixer_i + DOWNSTREAM_OUTSIDE))
    if np.size(across) != 5:
        raise MeasurementError(f"expected five points across the band, got {np.size(across)}")
    print(f"nf_band_max_db = {float(np.max(across)):.3f}")

    _, z_cs = read_wrdata(folder / "z_cs.txt", complex_data=True)
    _, z_if = read_wrdata(folder / "z_if.txt", complex_data=True)
    _, if_run = read_wrdata(folder / "noise_if.txt")
    source_voltage = single(selected_noise(rf, [SOURCE]), "source noise at the common source")
    source_current = source_voltage / abs(single(z_cs["z_cs"], "common-source impedance"))
    transimpedance = abs(single(z_if["v(out_ip,out_in)"], "IF transimpedance"))
    if_noise = single(selected_noise(if_run, mixer_i + IF_SIDE_OUTSIDE), "IF-side noise")
    receiver = dsb_noise_factor(front, source_current, if_noise, transimpedance)
    print(f"nf_rx_dsb_db = {float(noise_figure_db(receiver)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"noise_post: {error}")
