#!/usr/bin/env python3
"""Runs the test controller co-simulation deck at the low, nominal and high supply."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests/cases/test_ctrl_cosim.sp"
RUNS = ROOT / "build/cosim/check"
SUPPLIES = ("1.62", "1.8", "1.98")

INCLUDE = re.compile(r"""(?im)^\.inc\w*\s+['"]?([^'"\s]+)['"]?\s*$""")
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.I)
TROUBLE = re.compile(
    r"(?im)^\s*(error|warning)\b|\bERROR\b|unable to open|mismatched xspice|"
    r"can't|cannot|not found|aborted|interrupted|too small|singular matrix")
VERDICT = re.compile(r"(?m)^test_ctrl_cosim: (\d+) passed, (\d+) failed\s*$")
CHECK = re.compile(r"(?m)^(pass|FAIL): .*$")


class CheckError(Exception):
    pass


def with_root(text):
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)


def flattened(path):
    """The deck with $ROOT substituted and the project's own includes read in, as the sign-off tool does."""
    text = with_root(path.read_text())

    def inline(match):
        name = Path(os.path.expandvars(match[1]))
        for place in (name, path.parent / name, ROOT / name):
            if place.is_file():
                break
        else:
            raise CheckError(f"{path}: include {match[1]} not found")
        if ROOT not in place.resolve().parents:
            return match[0]
        return f"* from {place.relative_to(ROOT)}\n{flattened(place)}"

    return INCLUDE.sub(inline, text)


def linked_models(text, folder):
    """Point sim_args at the built model, through a link wherever ngspice would lower the path's case."""
    count = 0

    def link(match):
        nonlocal count
        model = Path(match[2])
        if not model.is_file():
            raise CheckError(f"d_cosim model {model} is missing; ngspice would run on without it")
        if match[2] == match[2].lower():
            return match[0]
        place = folder / f"cosim{count}.vvp"
        count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(model)
        return f"{match[1]}./{place.name}{match[3]}"

    return SIM_ARGS.sub(link, text)


def run(supply, deck_text):
    folder = RUNS / ("vdd_" + supply.replace(".", "v"))
    folder.mkdir(parents=True, exist_ok=True)

    text, found = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={supply}", deck_text)
    if found != 1:
        raise CheckError("the deck must hold exactly one .param vdd line")
    deck = folder / "test_ctrl_cosim.sp"
    deck.write_text(linked_models(text, folder))

    environment = dict(os.environ, ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    if done.returncode != 0:
        raise CheckError(f"ngspice exited with {done.returncode}, see {folder / 'run.log'}")
    if trouble := TROUBLE.search(log):
        raise CheckError(f"ngspice printed '{trouble.group(0).strip()}', see {folder / 'run.log'}")
    verdict = VERDICT.search(log)
    if not verdict:
        raise CheckError(f"no verdict line from the deck, see {folder / 'run.log'}")

    checks = [match[0] for match in CHECK.finditer(log)]
    for line in checks:
        print(f"vdd={supply} {line}")
    passed, failed = int(verdict[1]), int(verdict[2])
    if passed + failed != len(checks) or passed == 0:
        raise CheckError(f"the verdict does not match the printed checks, see {folder / 'run.log'}")
    return passed, failed


def main():
    passed = failed = 0
    try:
        for tool in ("make", "iverilog", "ngspice"):
            if not shutil.which(tool):
                raise CheckError(f"{tool} not found")
        if not os.environ.get("PDK_ROOT"):
            raise CheckError("PDK_ROOT is not set")

        build = subprocess.run(["make", "--no-print-directory", "-f", "mk/cosim.mk", "cosim"], cwd=ROOT)
        if build.returncode != 0:
            raise CheckError("building the co-simulation model failed")

        deck_text = flattened(DECK)
        for supply in SUPPLIES:
            more_passed, more_failed = run(supply, deck_text)
            passed += more_passed
            failed += more_failed
    except CheckError as error:
        print(f"test_ctrl_cosim: {error}", file=sys.stderr)
        failed += 1

    print(f"test_ctrl_cosim: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
