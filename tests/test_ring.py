# ==============================================================================
# tests/test_ring.py  Guard ring check on generated and built layouts
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

import ring_cases
from ribstrand.checks.gds import CheckError
from ribstrand.checks.ring import check_ring, main

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return ring_cases.write_cases(tmp_path_factory.mktemp("ring"))


def _run(*args, cwd=ROOT, path=True):
    environment = dict(os.environ)
    environment.pop("PYTHONPATH", None)
    if path:
        environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, *args], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Generated cases
# ------------------------------------------------------------------------------


def _params():
    for case in ring_cases.CASES:
        marks = [pytest.mark.xfail(strict=True, reason=case.miss)] if case.miss else []
        yield pytest.param(case.name, marks=marks, id=case.name)


@pytest.mark.parametrize("name", list(_params()))
def test_case(written, name):
    case = written[name]
    if case.case.expect == "error":
        with pytest.raises(CheckError):
            check_ring(case.path)
        return

    result = check_ring(case.path)
    if case.case.expect == "pass":
        assert result.passed, result.line()
        assert result.findings == []
        return

    assert not result.passed, result.line()
    assert result.findings
    assert all(f.startswith(case.case.expect + ":") for f in result.findings), result.line()
    if case.case.expect == "outside":
        assert len(result.findings) == len(case.outside)
        for position in case.outside:
            assert any(position in f for f in result.findings), (position, result.line())


def test_outside_position_by_hand(written):
    # PCell gate 0.34..0.84 um by 0..1 um, placed at MARGIN 1.5 um from the origin
    result = check_ring(written["nmos_ring_beside"].path)
    assert result.findings == ["outside: nMOS gate at (2.090, 2.000) um is in no closed p+ ring"]


@pytest.mark.parametrize("name, ringed, unringed", [
    ("nmos_ringed_left",  "(2.090, 2.000) um",  "(10.090, 2.000) um"),
    ("nmos_ringed_right", "(10.090, 2.000) um", "(2.090, 2.000) um"),
])
def test_each_gate_judged(written, name, ringed, unringed):
    result = check_ring(written[name].path)
    words = result.line()
    assert unringed in words and ringed not in words
    assert "1 nMOS gate inside 1 closed p+ ring" in result.notes


def test_gate_in_open_ring_beside_closed_one(written):
    result = check_ring(written["nmos_two_rings_one_cut"].path)
    assert result.findings == ["outside: nMOS gate at (10.090, 2.000) um is in no closed p+ ring, "
                               "within the outline of an open p+ tap"]


def test_kind_without_gates_needs_no_ring(written):
    result = check_ring(written["pmos_nring"].path)
    assert "no nMOS gate, no p+ ring needed" in result.notes
    assert "1 pMOS gate inside 1 closed n+ ring" in result.notes
    result = check_ring(written["nmos_ring"].path)
    assert "no pMOS gate, no n+ ring needed" in result.notes


def test_substrate_ring_does_not_serve_pmos(written):
    result = check_ring(written["pmos_pring"].path)
    assert result.findings == ["missing: 1 pMOS gate and no n+ tap"]


# ------------------------------------------------------------------------------
# Truncated input
# ------------------------------------------------------------------------------


def test_truncated_gds(written, tmp_path):
    data = written["nmos_ring"].path.read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(CheckError):
        check_ring(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def test_cli_lines_and_exit(written, tmp_path, capsys):
    good = str(written["nmos_ring"].path)
    bad = str(written["nmos_ring_activ_gap"].path)
    absent = str(tmp_path / "absent.gds")

    assert main([good]) == 0
    assert capsys.readouterr().out.startswith(f"PASS {good}: ")

    assert main([good, bad, absent]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["PASS", "FAIL", "FAIL"]
    assert lines[1].startswith(f"FAIL {bad}: open: ")


def test_cli_module_exit(written, tmp_path):
    good = str(written["nmos_ring"].path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02junk" * 64)

    run = _run("-m", "ribstrand.checks.ring", good)
    assert run.returncode == 0, run.stdout + run.stderr
    run = _run("-m", "ribstrand.checks.ring", good, str(garbled))
    assert run.returncode == 1, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 2 and lines[1].startswith(f"FAIL {garbled}: ")
    run = _run("-m", "ribstrand.checks.ring")
    assert run.returncode != 0


def test_case_script_runs(tmp_path):
    run = _run(str(ROOT / "tests" / "cases" / "ring_cases.py"), str(tmp_path), cwd=tmp_path, path=False)
    assert run.returncode == 0, run.stderr
    assert sorted(p.stem for p in tmp_path.glob("*.gds")) == sorted(c.name for c in ring_cases.CASES)


# ------------------------------------------------------------------------------
# Project test cells
# ------------------------------------------------------------------------------


def test_fresh_build_passes(built_gds):
    files = sorted(str(p) for p in built_gds.glob("*.gds"))
    assert [Path(f).stem for f in files] == ["cascode", "cascode_narrow", "ccpair", "ccpair_two_rows", "nring",
                                            "pring", "rarray"]
    run = _run("-m", "ribstrand.checks.ring", *files)
    assert run.returncode == 0, run.stdout + run.stderr

    # 1:4 pair with a dummy at each row end, 7 units of 2 fingers
    assert "14 nMOS gates inside 1 closed p+ ring" in run.stdout
