"""Datasheet curves from a sign-off run and the model sweeps.

python doc/curves.py RUN_SPEC_FOLDER SWEEPS_FOLDER OUTPUT_FOLDER

RUN_SPEC_FOLDER is a signoff run's spec folder (build/signoff/frontend/spec),
whose sparam and noise runs give S11 and the noise figure at each corner, and
SWEEPS_FOLDER holds the records of make p1db and make blockers.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from frontend_measure import noise_figure_db, noise_factor, read_wrdata, s11_db  # noqa: E402
from frontend_measure.core import after_transconductor  # noqa: E402
from frontend_measure.netlist import bench_devices  # noqa: E402
from noise_post import DOWNSTREAM_OUTSIDE, SOURCE, SOURCE_OHMS  # noqa: E402
from sparam_post import two_port  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
BAND_GHZ = (2.400, 2.4835)
SIZE = (5.2, 3.4)


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=110)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def s11_curve(spec, output):
    fig, axes = figure("Input S11, extracted core", "frequency (GHz)", "S11 (dB)")
    for corner in CORNERS:
        frequency, z = two_port(spec / "sparam" / corner, "wide")
        keep = (frequency >= 1.5e9) & (frequency <= 3.5e9)
        axes.plot(frequency[keep] / 1e9, s11_db(z[keep, 0, 0]), label=corner)
    axes.axvspan(*BAND_GHZ, color="green", alpha=0.1)
    axes.axhline(-8, color="red", linestyle="--", linewidth=1, label="limit in band")
    axes.legend(fontsize=7)
    save(fig, output / "s11.png")


def noise_curve(spec, output):
    fig, axes = figure("Noise figure to the I transconductor's current", "frequency (GHz)", "NF (dB)")
    for corner in CORNERS:
        folder = spec / "noise" / corner
        devices = bench_devices(ROOT / "benches/noise.sp", folder / "cells.spice", root=ROOT)
        excluded = [device.noise_pattern for device in after_transconductor(devices)] + DOWNSTREAM_OUTSIDE
        frequency, band = read_wrdata(folder / "noise_band.txt")
        nf = noise_figure_db(noise_factor(band, SOURCE, SOURCE_OHMS, excluded))
        axes.plot(frequency / 1e9, nf, marker="o", markersize=3, label=corner)
    axes.axhline(8, color="red", linestyle="--", linewidth=1, label="limit")
    axes.legend(fontsize=7)
    save(fig, output / "noise_figure.png")


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def summary(folder):
    found = {}
    for row in read_rows(folder / "summary.csv"):
        found.setdefault(row["corner"], {})[row["figure"]] = row["value"]
    return found


def compression_curve(sweeps, output):
    folder = sweeps / "p1db"
    figures = summary(folder)
    fig, axes = figure("Conversion gain against input level, model", "available input power (dBm)",
                       "gain (dB)")
    for corner in CORNERS:
        rows = [row for row in read_rows(folder / corner / "p1db.csv") if row["gain_i_db"] != "failed"]
        level = np.array([float(row["input_dbm"]) for row in rows])
        gain = np.array([min(float(row["gain_i_db"]), float(row["gain_q_db"])) for row in rows])
        line, = axes.plot(level, gain, label=corner)
        point = figures.get(corner, {}).get("p1db_dbm")
        if point is not None:
            axes.plot([float(point)], [np.interp(float(point), level, gain)], "o", color=line.get_color())
    axes.set_xlim(-70, -14)
    axes.set_ylim(15, 35)
    tt = figures.get("tt", {})
    if "transistor_gain_at_p1db_db" in tt:
        axes.plot([float(tt["p1db_dbm"])], [float(tt["transistor_gain_at_p1db_db"])], "kx",
                  label="transistors, tt")
    axes.legend(fontsize=7)
    save(fig, output / "compression.png")


def blocker_curve(sweeps, output, corner="tt"):
    folder = sweeps / "blockers"
    shown = [-2.41e9, -505e6, -105e6, -35e6, 35e6, 105e6, 505e6, 3.56e9]
    fig, axes = figure(f"Wanted tone's gain change against a blocker, model, {corner}", "blocker (dBm)",
                       "gain change (dB)")
    rows = read_rows(folder / corner / "blockers.csv")
    for offset in shown:
        points = [(float(row["blocker_dbm"]), -float(row["desense_db"])) for row in rows
                  if abs(float(row["offset_hz"]) - offset) < 1 and row["blocker_dbm"] != "1dB_point"
                  and row["desense_db"] != "failed"]
        label = f"{offset / 1e9:+g} GHz" if abs(offset) >= 1e9 else f"{offset / 1e6:+g} MHz"
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=label)
    axes.axhline(-1, color="red", linestyle="--", linewidth=1, label="1 dB loss")
    axes.legend(fontsize=6, ncol=2)
    save(fig, output / "blockers.png")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python doc/curves.py RUN_SPEC_FOLDER SWEEPS_FOLDER OUTPUT_FOLDER")
    spec, sweeps, output = (Path(arg) for arg in argv)
    output.mkdir(parents=True, exist_ok=True)
    s11_curve(spec, output)
    noise_curve(spec, output)
    compression_curve(sweeps, output)
    blocker_curve(sweeps, output)


if __name__ == "__main__":
    main(sys.argv[1:])
