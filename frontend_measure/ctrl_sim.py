"""Runs the test controller's testbench and reset test in Icarus Verilog, as a signoff command bench."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .errors import MeasurementError

RTL = "rtl/test_ctrl.sv"

# Each bench: its sources, its figures, and the figure that counts its own FAIL or UNKNOWN lines
BENCHES = {
    "test_ctrl_tb": (["rtl/tb/test_ctrl_ref.sv", "rtl/tb/test_ctrl_tb.sv"], ["checks", "failures"],
                     ("failures", "FAIL")),
    "test_ctrl_reset_tb": (["rtl/tb/test_ctrl_reset_tb.sv"], ["reset_unknown_outputs"],
                           ("reset_unknown_outputs", "UNKNOWN")),
}

# A guard against a hung simulator only; both benches take well under a second.
TIMEOUT_S = 300

_TROUBLE = re.compile(r"(?im)^\s*(error|warning|fatal|sorry|internal error|vvp\b).*$")


def parse(log, top, names, tally=None):
    """The figures that bench top printed, by name. A missing finished line or figure raises.

    tally is a figure and the first word of the lines that it must count.
    """
    if not re.search(rf"(?m)^{top} finished\s*$", log):
        raise MeasurementError(f"{top} did not print its finished line")
    figures = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{name}\s*=.*$", log)
        if len(lines) != 1:
            raise MeasurementError(f"{top} printed {name} {len(lines)} times")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise MeasurementError(f"{top}: garbled figure {lines[0].strip()!r}")
        figures[name] = int(match[1])
    if tally:
        name, word = tally
        lines = len(re.findall(rf"(?m)^{word} ", log))
        if lines != figures[name]:
            raise MeasurementError(f"{top} counts {figures[name]} {name} but printed {lines} {word} lines")
    return figures


def _call(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{what} timed out after {TIMEOUT_S} s") from None
    return done.returncode, done.stdout + done.stderr


def compile_bench(top, sources, folder):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    status, output = _call(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)],
                           folder, f"iverilog on {top}")
    (folder / f"{top}.compile.log").write_text(output)
    if status != 0 or output.strip():
        first = output.strip().splitlines()[0] if output.strip() else f"exit status {status}"
        raise MeasurementError(f"iverilog on {top}: {first}")
    return image


def simulate(top, image, folder):
    status, log = _call(["vvp", "-n", str(image)], folder, f"vvp on {top}")
    (folder / f"{top}.log").write_text(log)
    if status != 0:
        raise MeasurementError(f"vvp on {top} exited with {status}")
    trouble = _TROUBLE.search(log)
    if trouble:
        raise MeasurementError(f"vvp on {top}: {trouble[0].strip()}")

    # The first few failing cases, for whoever reads the signoff log
    for line in re.findall(r"(?m)^(?:FAIL|UNKNOWN) .*$", log)[:5]:
        print(f"{top}: {line}", file=sys.stderr)
    return log


def run(folder, root="."):
    """Compile and run both benches in folder, and return their figures."""
    root, folder = Path(root).resolve(), Path(folder).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on PATH")
    figures = {}
    for top, (files, names, tally) in BENCHES.items():
        sources = [root / RTL, *(root / name for name in files)]
        for source in sources:
            if not source.is_file():
                raise MeasurementError(f"{source} is not a file")
        image = compile_bench(top, sources, folder)
        figures.update(parse(simulate(top, image, folder), top, names, tally))
    if figures["checks"] == 0:
        raise MeasurementError("test_ctrl_tb made no checks")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ctrl_sim_")
    Path(folder).mkdir(parents=True, exist_ok=True)
    figures = run(folder)
    for name in ("failures", "reset_unknown_outputs", "checks"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        sys.exit(f"ctrl_sim: {error}")
