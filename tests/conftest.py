import os
import shutil
import subprocess
from pathlib import Path

import pytest


@pytest.fixture
def kit_deck(tmp_path):
    """Runs a case deck with ngspice in tmp_path, with the kit under ./sky130A, and returns its output."""
    def run(deck):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk or not (Path(pdk) / "sky130A").is_dir():
            pytest.fail("PDK_ROOT does not hold sky130A")
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        (tmp_path / "sky130A").symlink_to(Path(pdk) / "sky130A")
        shutil.copy(deck, tmp_path)
        (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=tmp_path, capture_output=True,
                              text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
        return done.stdout
    return run
