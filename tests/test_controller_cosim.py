import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_controller_in_ngspice():
    # The deck shifts a test-LO I word, a wrong key and a test-LO Q word
    # through the d_cosim model at 1.62, 1.8 and 1.98 V.
    done = subprocess.run([sys.executable, str(ROOT / "tests/cases/run_ctrl_cosim.py")],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "12 passed, 0 failed" in done.stdout
