# ==============================================================================
# tests/test_lu_b.py  LU.b check on generated and built layouts
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

import lu_b_cases
from support import ROOT, case_params, run_python
from ribstrand.checks.gds import CheckError
from ribstrand.checks.lu_b import LU_LIMIT_UM, check_lu_b, main

GRID = 0.002      # um, the disk polygon and the grid between the true and the reported figure


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return lu_b_cases.write_cases(tmp_path_factory.mktemp("lu_b"))


# ------------------------------------------------------------------------------
# Generated cases
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("name", list(case_params(lu_b_cases.CASES)))
def test_case(written, name):
    case = written[name].case
    path = written[name].path
    if case.expect == "error":
        with pytest.raises(CheckError):
            check_lu_b(path)
        return

    result = check_lu_b(path)
    if case.expect == "pass":
        assert result.passed, result.line()
        assert result.findings == []
    else:
        assert not result.passed, result.line()
        assert result.findings
        assert all(f.startswith(case.expect + ":") for f in result.findings), result.line()

    if case.worst is None:
        assert result.worst_um is None and result.at_um is None
        return
    assert result.worst_um == pytest.approx(case.worst, abs=GRID), result.line()
    assert result.at_um == pytest.approx(case.at, abs=GRID), result.line()
    assert (result.worst_um <= LU_LIMIT_UM) == result.passed


def test_diagonal_by_hand(written):
    # Tap 0..1 um square, N+ box 3..12 by 3..16 um, all of it up and to the right of the tap's
    # corner (1, 1), so the far corner (12, 16) is worst at sqrt(11^2 + 15^2) = sqrt(346).
    by_hand = math.sqrt((12.0 - 1.0) ** 2 + (16.0 - 1.0) ** 2)
    assert by_hand == pytest.approx(18.6011, abs=1e-4)

    result = check_lu_b(written["diagonal"].path)
    assert result.passed
    assert result.worst_um == pytest.approx(by_hand, abs=GRID)
    assert result.worst_um >= by_hand - 0.001
    assert result.notes[0] == "worst N+ point 18.602 um from a tie at (12.000, 16.000) um"


@pytest.mark.parametrize("name, worst_at", [
    ("two_areas_worse_first",  "(23.000, 0.000) um"),
    ("two_areas_worse_second", "(0.000, 23.000) um"),
])
def test_worse_area_reported_in_either_order(written, name, worst_at):
    result = check_lu_b(written[name].path)
    assert result.findings == [f"too far: worst N+ point 22.000 um from a tie at {worst_at}, "
                               "past the 20.0 um limit, 1 of 2 N+ areas reaching beyond it"]


def test_interior_maximum(written):
    # Every corner of the N+ box lies 1 um from the ring, its centre 41 / 2 = 20.5 um.
    result = check_lu_b(written["ring_centre"].path)
    assert result.worst_um == pytest.approx(41.0 / 2, abs=GRID)


def test_bare_tap_named(written):
    result = check_lu_b(written["tap_without_contact"].path)
    assert result.findings == ["no substrate tie: 1 N+ area outside NWell and no p+ tap with a contact, "
                               "1 p+ tap without Cont"]


def test_no_nplus_note(written):
    result = check_lu_b(written["no_nplus"].path)
    assert result.notes == ["no N+ area outside NWell, nothing to judge"]


# ------------------------------------------------------------------------------
# Truncated input
# ------------------------------------------------------------------------------


def test_truncated_gds(written, tmp_path):
    data = written["under_limit"].path.read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(CheckError):
        check_lu_b(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def test_cli_lines_and_exit(written, tmp_path, capsys):
    good = str(written["under_limit"].path)
    bad = str(written["over_limit"].path)
    absent = str(tmp_path / "absent.gds")

    assert main([good]) == 0
    assert capsys.readouterr().out == (f"PASS {good}: worst N+ point 19.900 um from a tie at "
                                       "(20.900, 0.000) um; 1 N+ area, 1 substrate tie\n")

    assert main([good, bad, absent]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["PASS", "FAIL", "FAIL"]
    assert lines[1].startswith(f"FAIL {bad}: too far: worst N+ point 20.100 um ")


def test_cli_module_exit(written, tmp_path):
    good = str(written["under_limit"].path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02junk" * 64)

    run = run_python("-m", "ribstrand.checks.lu_b", good)
    assert run.returncode == 0, run.stdout + run.stderr
    run = run_python("-m", "ribstrand.checks.lu_b", good, str(garbled))
    assert run.returncode == 1, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 2 and lines[1].startswith(f"FAIL {garbled}: ")
    run = run_python("-m", "ribstrand.checks.lu_b")
    assert run.returncode != 0


def test_case_script_runs(tmp_path):
    run = run_python(str(ROOT / "tests" / "cases" / "lu_b_cases.py"), str(tmp_path), cwd=tmp_path, path=False)
    assert run.returncode == 0, run.stderr
    assert sorted(p.stem for p in tmp_path.glob("*.gds")) == sorted(c.name for c in lu_b_cases.CASES)


# ------------------------------------------------------------------------------
# Project test cells
# ------------------------------------------------------------------------------


def test_fresh_build_passes(built_gds):
    files = sorted(str(p) for p in built_gds.glob("*.gds"))
    assert {"ccpair", "pring"} <= {Path(f).stem for f in files}
    run = run_python("-m", "ribstrand.checks.lu_b", *files)
    assert run.returncode == 0, run.stdout + run.stderr

    lines = run.stdout.splitlines()
    assert len(lines) == len(files)
    for line in lines:
        assert line.startswith("PASS "), line
        figure = re.search(r"worst N\+ point ([0-9.]+) um", line)
        assert figure or "nothing to judge" in line, line
        if figure:
            assert float(figure.group(1)) <= LU_LIMIT_UM, line
