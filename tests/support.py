# ==============================================================================
# tests/support.py  Shared runners of the checks' tests
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_python(*args, cwd=ROOT, path=True):
    """Python on args; path puts the project on PYTHONPATH, as the Makefile's runs have it."""
    environment = dict(os.environ)
    environment.pop("PYTHONPATH", None)
    if path:
        environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, *args], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=120)


def case_params(cases):
    """One parameter a case, a listed miss marked as a strict expected failure."""
    for case in cases:
        marks = [pytest.mark.xfail(strict=True, reason=case.miss)] if case.miss else []
        yield pytest.param(case.name, marks=marks, id=case.name)
