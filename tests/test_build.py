# ==============================================================================
# tests/test_build.py  Builds of the test cells from source
# ==============================================================================

import subprocess
import sys
from pathlib import Path

from ribstrand.build import CELLS

ROOT = Path(__file__).resolve().parent.parent


def test_builds_that_start_together_both_finish(tmp_path):
    runs = [subprocess.Popen([sys.executable, "-m", "ribstrand.build", "layout", "--out", str(tmp_path / str(k))],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for k in range(3)]
    for run in runs:
        output, _ = run.communicate(timeout=120)
        assert run.returncode == 0, output
    for k in range(3):
        assert sorted(p.name for p in (tmp_path / str(k)).iterdir()) == sorted(f"{c}.gds" for c in CELLS)


def test_committed_netlists_equal_the_generators(tmp_path):
    subprocess.run([sys.executable, "-m", "ribstrand.build", "netlist", "--out", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True)
    for name in CELLS:
        assert (tmp_path / f"{name}.spice").read_text() == (ROOT / "cells" / f"{name}.spice").read_text()
