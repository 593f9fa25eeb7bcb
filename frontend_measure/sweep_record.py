"""Records of the model sweeps: each corner's tables and log, and one summary
that holds every corner's figures or its failure.

python -m frontend_measure.sweep_record SWEEP RUN_FOLDER RECORD_FOLDER
exits 1 when a corner failed or gave no figure, after writing the record.
"""
import csv
import re
import shutil
import sys
from pathlib import Path

from .errors import MeasurementError

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.MULTILINE)
NEEDED = {"p1db": "small_signal_gain_db", "blockers": "small_signal_gain_db"}


def figures(log):
    """name = number lines of a command's log, in order, each name once."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        found[name] = float(value)
    return found


def record(sweep, run_folder, record_folder):
    """Copy each corner's tables and log, and write summary.csv. Returns the failed corners."""
    if sweep not in NEEDED:
        raise MeasurementError(f"no sweep {sweep}, only {', '.join(NEEDED)}")
    run_folder, record_folder = Path(run_folder), Path(record_folder)
    corners = sorted(path for path in run_folder.iterdir() if path.is_dir()) if run_folder.is_dir() else []
    if not corners:
        raise MeasurementError(f"{run_folder} holds no corner's run")
    rows, failed = [], []
    for corner in corners:
        target = record_folder / corner.name
        target.mkdir(parents=True, exist_ok=True)
        log_path = corner / "command.log"
        log = log_path.read_text() if log_path.is_file() else ""
        if log:
            shutil.copy(log_path, target / "command.log")
        for table in corner.glob("*.csv"):
            shutil.copy(table, target / table.name)
        try:
            found = figures(log)
        except MeasurementError as error:
            found, problem = {}, str(error)
        else:
            problem = "" if NEEDED[sweep] in found else "no " + NEEDED[sweep]
        if problem or not log:
            lines = [line for line in log.splitlines() if line.strip()]
            reason = problem if log else "no command log"
            rows.append([corner.name, "failed", f"{reason}: {lines[-1] if lines else ''}".strip()])
            failed.append(corner.name)
        rows += [[corner.name, name, f"{value:g}"] for name, value in found.items()]
    with open(record_folder / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "value"])
        writer.writerows(rows)
    return failed


def main(argv):
    if len(argv) != 3:
        raise MeasurementError("usage: python -m frontend_measure.sweep_record SWEEP RUN_FOLDER RECORD_FOLDER")
    failed = record(*argv)
    if failed:
        sys.exit(f"sweep_record: {argv[0]} failed at {', '.join(failed)}; see {argv[2]}/summary.csv")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"sweep_record: {error}")
