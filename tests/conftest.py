# ==============================================================================
# tests/conftest.py  Shared fixtures of the unit tests
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))


@pytest.fixture(scope="session")
def built_gds(tmp_path_factory):
    """The test cells' layouts, built from source for this session."""
    folder = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, "-m", "ribstrand.build", "layout", "--out", str(folder)],
                   cwd=ROOT, check=True, capture_output=True)
    return folder
