"""Input P1dB and blocker desensitisation from the Verilog-A model, at the corner
that signoff gives, with the model's parameters from the block decks.

python -m frontend_measure.model_sweeps p1db | blockers, as a command bench of
model/sweeps.toml. Tables go to the run folder. A model run that fails is kept
in its table as a failure and counted in failed_runs.
"""
import csv
import math
import os
import sys

import numpy as np

from .errors import MeasurementError
from .model_bench import DECKS, block_parameters, channel_gains, receiver_record
from .probed_run import run, signoff_paths
from .tone import conversion_gain_db

SOURCE_OHMS = 50.0
LO_HZ = 2.44e9
WANTED_HZ = 2.45e9

P1DB_LEVELS_DBM = np.arange(-70.0, -9.0, 2.0)

# wanted tone for the blocker sweep, well below compression
WANTED_DBM = -60.0
# Offsets from the LO. Near the LO they sit on a 5 MHz grid off the 10 MHz
# one, because with a blocker at 30 MHz the products 2 x 10 - 30 MHz of the
# wanted and blocker IFs fall on the wanted IF itself; further out the 10 MHz
# grid is safe. -2.41 GHz puts the blocker at 30 MHz and +3.56 GHz at 6 GHz.
BLOCKER_OFFSETS_HZ = [-2.41e9, -2.0e9, -1.5e9, -1.0e9, -505e6, -205e6, -105e6, -65e6, -35e6,
                      35e6, 65e6, 105e6, 205e6, 505e6, 1.0e9, 1.5e9, 2.0e9, 3.56e9]
BLOCKER_LEVELS_DBM = [-50.0, -45.0, -40.0, -35.0, -30.0, -25.0, -20.0]
# every product then lies on a 5 MHz grid, whole cycles in a 200 ns window
# after 30 ns of settling
BLOCKER_WINDOW = (30e-9, 230e-9)


def emf_volts(dbm):
    """Peak EMF of a 50 ohm source whose available power is dbm."""
    return math.sqrt(8 * SOURCE_OHMS * 10 ** ((dbm - 30) / 10))


def falls_by(levels, gains, drop_db=1.0):
    """First input level at which the gain is drop_db below its value at the lowest level,
    by linear interpolation in dB, or None when it never falls that far."""
    levels, gains = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
    if len(levels) < 2 or levels.shape != gains.shape:
        raise MeasurementError("a compression sweep needs two or more levels, each with a gain")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the levels of a compression sweep must rise")
    target = gains[0] - drop_db
    for index in range(1, len(levels)):
        if gains[index] <= target:
            low, high = gains[index - 1], gains[index]
            share = (low - target) / (low - high)
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    return None


def dft_amplitude(time, signal, frequency, start, stop, points=8192):
    """Amplitude of one frequency over [start, stop], from the signal resampled uniformly.

    Every stationary tone on a grid of 1 / (stop - start) is orthogonal to the others
    over the window, so a large blocker product does not leak into the wanted tone.
    """
    from scipy.interpolate import CubicSpline

    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 4 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the record needs rising times, each with a value")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the record does not span {start:.4g} to {stop:.4g} s")
    cycles = frequency * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasurementError(f"{frequency:.6g} Hz is not a whole number of cycles in the window")
    grid = start + (stop - start) * np.arange(points) / points
    samples = CubicSpline(time, signal)(np.minimum(grid, time[-1]))
    return float(2 * abs(np.mean(samples * np.exp(-2j * np.pi * frequency * grid))))


def window_gains(path, start, stop):
    """I and Q conversion gains in dB of the wanted tone over a window, by DFT."""
    time, vectors = receiver_record(path)
    rf = dft_amplitude(time, vectors["v(rf_in)"], WANTED_HZ, start, stop)
    return [conversion_gain_db(dft_amplitude(time, vectors[p] - vectors[n], WANTED_HZ - LO_HZ, start, stop), rf)
            for p, n in (("v(out_ip)", "v(out_in)"), ("v(out_qp)", "v(out_qn)"))]


def model_gains(folder, header, netlist, parameters, wanted_dbm, blocker_dbm=None, blocker_hz=1e9,
                window=None):
    """The model's I and Q gains in dB, over the last IF cycle of a 130 ns record, or by DFT
    over `window` of a longer one; None when the run fails."""
    stimulus = {"rf_emf": emf_volts(wanted_dbm),
                "blocker_emf": 0.0 if blocker_dbm is None else emf_volts(blocker_dbm),
                "blocker_hz": blocker_hz}
    stop = "130n" if window is None else f"{window[1] * 1e9:.0f}n"
    try:
        run(DECKS / "model.sp", folder, header, netlist, {"stop_time": stop}, params={**stimulus, **parameters})
        if window is None:
            return channel_gains(folder / "model.txt")
        return window_gains(folder / "model.txt", *window)
    except MeasurementError as error:
        print(f"failed: {wanted_dbm} dBm wanted, blocker {blocker_dbm} dBm at {blocker_hz:.6g} Hz: "
              f"{error}", file=sys.stderr)
        return None


def transistor_gain(folder, header, netlist, dbm):
    run(DECKS / "receiver.sp", folder, header, netlist, {}, params={"rf_emf": emf_volts(dbm)})
    return min(channel_gains(folder / "receiver.txt"))


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def _cell(value):
    return "failed" if value is None else f"{value:.3f}"


def p1db(folder, header, netlist, parameters):
    rows, levels, gains, failed = [], [], [], 0
    for level in P1DB_LEVELS_DBM:
        found = model_gains(folder, header, netlist, parameters, level)
        failed += found is None
        rows.append([f"{level:.1f}", *(_cell(g) for g in (found or (None, None)))])
        if found is not None:
            levels.append(level)
            gains.append(min(found))
    write_table(folder / "p1db.csv", ["input_dbm", "gain_i_db", "gain_q_db"], rows)
    if not levels or levels[0] != P1DB_LEVELS_DBM[0]:
        raise MeasurementError("the model failed at the lowest input level")
    point = falls_by(levels, gains)
    print(f"small_signal_gain_db = {gains[0]:.3f}")
    if point is None:
        print(f"the gain never fell by 1 dB up to {levels[-1]:.1f} dBm", file=sys.stderr)
    else:
        print(f"p1db_dbm = {point:.2f}")
    print(f"failed_runs = {failed}")

    # the transistors at the model's P1dB, typical corner only
    if point is not None and os.environ.get("SIGNOFF_CORNER") == "tt":
        small = transistor_gain(folder, header, netlist, P1DB_LEVELS_DBM[0])
        large = transistor_gain(folder, header, netlist, point)
        print(f"transistor_small_signal_gain_db = {small:.3f}")
        print(f"transistor_gain_at_p1db_db = {large:.3f}")
        print(f"transistor_compression_at_p1db_db = {small - large:.3f}")


def blockers(folder, header, netlist, parameters):
    reference = model_gains(folder, header, netlist, parameters, WANTED_DBM, window=BLOCKER_WINDOW)
    if reference is None:
        raise MeasurementError("the model failed with no blocker")
    reference = min(reference)
    print(f"small_signal_gain_db = {reference:.3f}")
    rows, failed, worst = [], 0, None
    for offset in BLOCKER_OFFSETS_HZ:
        levels, desense = [BLOCKER_LEVELS_DBM[0] - 10], [0.0]
        for level in BLOCKER_LEVELS_DBM:
            found = model_gains(folder, header, netlist, parameters, WANTED_DBM, level, LO_HZ + offset,
                                BLOCKER_WINDOW)
            failed += found is None
            loss = None if found is None else reference - min(found)
            rows.append([f"{offset:.6g}", f"{LO_HZ + offset:.6g}", f"{level:.1f}", _cell(loss)])
            if loss is not None:
                levels.append(level)
                desense.append(loss)
        point = falls_by(levels, -np.asarray(desense))
        rows.append([f"{offset:.6g}", f"{LO_HZ + offset:.6g}", "1dB_point",
                     "none" if point is None else f"{point:.2f}"])
        if point is not None and (worst is None or point < worst[0]):
            worst = (point, offset)
    write_table(folder / "blockers.csv", ["offset_hz", "blocker_hz", "blocker_dbm", "desense_db"], rows)
    if worst is not None:
        print(f"lowest_1db_blocker_dbm = {worst[0]:.2f}")
        print(f"lowest_1db_blocker_offset_mhz = {worst[1] / 1e6:.0f}")
    print(f"failed_runs = {failed}")


def main(argv):
    sweeps = {"p1db": p1db, "blockers": blockers}
    if len(argv) != 1 or argv[0] not in sweeps:
        raise MeasurementError(f"usage: python -m frontend_measure.model_sweeps {' | '.join(sweeps)}")
    folder, header, netlist = signoff_paths()
    parameters = block_parameters(folder, header, netlist)
    sweeps[argv[0]](folder, header, netlist, parameters)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"model_sweeps: {error}")
