"""Test controller through the stock OpenROAD flow on sky130hd, timed at its slow and fast corners."""
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

from .errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DESIGN_CONFIG = ROOT / "flow" / "test_ctrl" / "config.mk"
CORNERS = ("slow", "fast")
NUM_CORES = 1

# Guards against a hung tool only. All four runs together stay under the
# bench's own 20 minutes, so that we, and not signoff, stop the flow and its
# children.
FLOW_GUARD_S = 15 * 60
STA_GUARD_S = 60

FLOW_VARIABLES = ("DESIGN_NAME", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SDC_FILE",
                  *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS))

STA_SCRIPT = """\
foreach liberty $::env(CTRL_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(CTRL_NETLIST)
link_design $::env(CTRL_DESIGN)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# A pin that drives no net (a tree's dummy load) has no parasitics to annotate
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical -filter "direction == output" *] {
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || $net eq "NULL"} {
    puts "unconnected [get_full_name $pin]"
  }
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "timing done"
"""

_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_WORST = re.compile(r"worst slack (max|min) (\S+)")
_FOUND = re.compile(r"Found (\d+) (partially )?unannotated drivers\.")


class FlowError(RuntimeError):
    """A tool of the flow failed or hung."""


def make_variables(text, names=FLOW_VARIABLES):
    """Values of the flow's print-NAME targets ("NAME: value" lines); each must be there and non-empty."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            values[name.strip()] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise MeasurementError(f"the flow gave no value for {', '.join(missing)}")
    return values


def route_violations(log, report):
    """The detailed router's last violation count, which its DRC report must list one by one."""
    counts = [line.strip() for line in log.splitlines() if "Number of violations" in line]
    if not counts:
        raise MeasurementError("the detailed route log has no violation count")
    last = _VIOLATIONS.fullmatch(counts[-1])
    if not last:
        raise MeasurementError(f"unreadable violation count: {counts[-1]}")
    count = int(last[1])
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise MeasurementError(f"the route log counts {count} violations, its DRC report lists {listed}")
    return count


def _annotation(lines):
    unannotated, partial, unconnected = None, None, set()
    index = 0
    while index < len(lines):
        line = lines[index]
        found = _FOUND.fullmatch(line)
        if found and found[2]:
            partial = int(found[1])
        elif found:
            count = int(found[1])
            unannotated = lines[index + 1:index + 1 + count]
            if len(unannotated) != count or not all(unannotated) or any(
                    _FOUND.fullmatch(name) for name in unannotated):
                raise MeasurementError(f"the annotation report lists fewer than {count} drivers")
            index += count
        elif line.startswith("unconnected "):
            unconnected.add(line.split(None, 1)[1])
        index += 1
    if unannotated is None or partial is None:
        raise MeasurementError("the timing log has no parasitic annotation report")
    if partial:
        raise MeasurementError(f"{partial} drivers are only partly annotated")
    loose = [name for name in unannotated if name not in unconnected]
    if loose:
        raise MeasurementError(f"no parasitics for {', '.join(loose[:3])}")


def corner_slacks(log):
    """Worst setup and hold slack in ns from one corner's timing log, after checking the log is whole."""
    lines = [line.strip() for line in log.splitlines()]
    if "timing done" not in lines:
        raise MeasurementError("the timing log stops before its end")
    trouble = [line for line in lines if re.match(r"(Error|Warning)\b", line)]
    if trouble:
        raise MeasurementError("; ".join(trouble[:3]))
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise MeasurementError("the timing log has no check_setup section") from None
    if begin > end or any(lines[begin + 1:end]):
        raise MeasurementError("check_setup found trouble: " + " ".join(lines[begin + 1:end])[:200])
    _annotation(lines)

    slacks = {}
    for line in lines:
        match = _WORST.fullmatch(line)
        if not match:
            continue
        if match[1] in slacks:
            raise MeasurementError(f"two worst {match[1]} slacks in the timing log")
        try:
            slacks[match[1]] = float(match[2])
        except ValueError:
            raise MeasurementError(f"worst {match[1]} slack is not a number: {match[2]}") from None
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasurementError(f"the timing log has no worst {kind} slack")
        if not math.isfinite(slacks[kind]):
            raise MeasurementError(f"worst {kind} slack is {slacks[kind]}, so nothing was timed")
    return slacks["max"], slacks["min"]


def worst_slacks(corners):
    """Worst setup and hold slack over corners, a mapping of corner to (setup, hold)."""
    if not corners:
        raise MeasurementError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def _tail(path, count=15):
    lines = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(lines[-count:])


_group = None


def _run(command, log, env, guard_s, cwd=None):
    # The tool gets a process group of its own, so the guard and a stop
    # signal can end its children too.
    global _group
    with open(log, "w") as stream:
        process = subprocess.Popen([str(word) for word in command], cwd=cwd, env=env,
                                   stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        _group = process.pid
        try:
            code = process.wait(guard_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{Path(command[0]).name} had not finished after {guard_s} s; see {log}") from None
        finally:
            _group = None
    if code != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {code}; see {log}\n{_tail(log)}")
    return Path(log).read_text(errors="replace")


def _stop(number, _frame):
    if _group is not None:
        try:
            os.killpg(_group, signal.SIGKILL)
        except ProcessLookupError:
            pass
    sys.exit(128 + number)


def _file(path, label):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"the flow wrote no {label} ({path})")
    return path


def _environment(folder):
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    # KLayout keeps its settings under HOME and Qt (for the flow's pictures)
    # its runtime files under /tmp, so both are pointed into the run folder.
    runtime = folder / "runtime"
    runtime.mkdir(mode=0o700)
    env["KLAYOUT_HOME"] = str(folder / "klayout")
    env["XDG_RUNTIME_DIR"] = str(runtime)
    return env


def run_flow(folder):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if shutil.which("make") is None or shutil.which("sta") is None:
        raise FlowError("make or sta is not on PATH")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME {flow_home} holds no Makefile")

    # Fresh work folder
    work = folder / "orfs"
    for stale in (work, folder / "klayout", folder / "runtime"):
        if stale.exists():
            shutil.rmtree(stale)
    work.mkdir(parents=True)
    env = _environment(folder)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN_CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}"]

    # Flow
    printed = _run(make + ["-s"] + [f"print-{name}" for name in FLOW_VARIABLES],
                   folder / "variables.log", env, STA_GUARD_S)
    variables = make_variables(printed)
    _run(make + ["finish"], folder / "flow.log", env, FLOW_GUARD_S)

    results = Path(variables["RESULTS_DIR"])
    _file(results / "6_final.odb", "routed design")
    netlist = _file(results / "6_final.v", "routed netlist")
    spef = _file(results / "6_final.spef", "routed parasitics")
    route_log = _file(Path(variables["LOG_DIR"]) / "5_2_route.log", "detailed route log")
    drc = _file(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt", "detailed route DRC report")
    violations = route_violations(route_log.read_text(errors="replace"), drc.read_text(errors="replace"))

    # Timing, one corner per session
    script = folder / "ctrl_sta.tcl"
    script.write_text(STA_SCRIPT)
    corners = {}
    for corner in CORNERS:
        corner_env = env | {"CTRL_LIBERTY": variables[f"{corner.upper()}_LIB_FILES"],
                            "CTRL_NETLIST": str(netlist), "CTRL_DESIGN": variables["DESIGN_NAME"],
                            "CTRL_SDC": variables["SDC_FILE"], "CTRL_SPEF": str(spef)}
        log = _run(["sta", "-no_init", "-no_splash", "-exit", script], folder / f"sta_{corner}.log",
                   corner_env, STA_GUARD_S, cwd=folder)
        try:
            corners[corner] = corner_slacks(log)
        except MeasurementError as error:
            raise MeasurementError(f"{corner} corner: {error}") from None
        print(f"{corner}: setup {corners[corner][0]:.4f} ns, hold {corners[corner][1]:.4f} ns",
              file=sys.stderr)
    setup, hold = worst_slacks(corners)
    return setup, hold, violations


def main():
    for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, _stop)
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="ctrl_flow_"))
    print(f"run folder {folder}", file=sys.stderr)
    setup, hold, violations = run_flow(folder)
    print(f"setup_wns_ns = {setup:.4f}")
    print(f"hold_wns_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FlowError) as error:
        sys.exit(f"ctrl_flow: {error}")
