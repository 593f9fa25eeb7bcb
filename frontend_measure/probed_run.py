"""Runs a bench deck whose transient saves core device currents, as a signoff command bench.

The extracted core renumbers its devices, so the deck names them through ngspice
variables (save $save_m2, let id2 = $id_m2), which are set here from the devices
found by their nets.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .core import probe_variables
from .errors import MeasurementError
from .netlist import INCLUDE, bench_devices, include_path

_ERRORS = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|undefined parameter|is not a valid|can't evaluate|no such command|"
    r"^\s*\S+\s*=\s*failed\s*$|\bmeas\w*\s+\w+\s+\S+.*failed!", re.IGNORECASE)


def _setting(name, value):
    if isinstance(value, str):
        return f'set {name} = "{value}"'
    return f"set {name} = ( {' '.join(value)} )"


def compose(deck_text, header, netlist, variables, root, folder=None, params=None):
    """Run deck: the bench's title, the header and netlist, the variables, then the bench deck.

    params, a dict of name to number, become .param lines ahead of the deck's body.

    The header and netlist come first, so ngspice keeps the netlist's cells over
    any copy that the deck includes. Includes are made absolute, with folder (the
    deck's own, by default root) tried first, because the run is in another folder.
    """
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise MeasurementError("the deck has no title line")
    if not any(line.strip().lower() == ".control" for line in lines):
        raise MeasurementError("the deck has no .control section")
    root = Path(root).resolve()
    folder = root if folder is None else Path(folder).resolve()

    def absolute(line):
        match = INCLUDE.match(line)
        return f'.include "{include_path(match[1], folder, root)}"' if match else line

    body = [absolute(line) for line in lines[1:]]
    settings = [_setting(name, value) for name, value in variables.items()]
    values = [f".param {name} = {value:.9g}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *values,
                      ".control", *settings, ".endc", *body]) + "\n"


def failures(log):
    """Lines of an ngspice log that make a run worthless, and a run with no analysis."""
    found = [line.strip() for line in log.splitlines() if _ERRORS.search(line)]
    if "Doing analysis at TEMP" not in log:
        found.append("no analysis ran")
    return found


def run(deck, folder, header, netlist, variables, root=".", params=None):
    """Run the composed deck with ngspice in folder, and return its output. Any failure raises."""
    deck, folder = Path(deck), Path(folder)
    for label, path in (("deck", deck), ("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise MeasurementError(f"{label} {path} is not a file")
    if shutil.which("ngspice") is None:
        raise MeasurementError("ngspice is not on PATH")
    text = compose(deck.read_text(), Path(header).resolve(), Path(netlist).resolve(), variables, root,
                   deck.parent, params)
    run_deck = folder / f"{deck.stem}.run.sp"
    run_deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{deck.stem}.run.log").write_text(log)
    found = failures(log)
    if done.returncode != 0:
        found.insert(0, f"ngspice exited with {done.returncode}")
    if found:
        raise MeasurementError(f"{run_deck}: " + "; ".join(found[:3]))
    return log


def signoff_paths():
    """Run folder, header and netlist that signoff gives a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in
                     ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set; run this under signoff") from None


def main(argv):
    if len(argv) != 1:
        raise MeasurementError("usage: python -m frontend_measure.probed_run DECK")
    folder, header, netlist = signoff_paths()
    variables = probe_variables(bench_devices(argv[0], netlist))
    print(run(argv[0], folder, header, netlist, variables), end="")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"probed_run: {error}")
