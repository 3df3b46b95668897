# ==============================================================================
# tests/test_placement.py  Tests of the common-centroid placement check
# ==============================================================================

import subprocess
import sys

import pytest

import placement_cases as cases
from ribstrand.checks.gds import CheckError
from ribstrand.checks.placement import TOLERANCE_UM, check_file
from ribstrand.layout.ccpair import SIDE_MARGIN, UNIT_GAP


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return cases.write_all(tmp_path_factory.mktemp("placement"))


def run(path):
    return check_file(path, cases.NETS)


# ------------------------------------------------------------------------------
# Good layouts
# ------------------------------------------------------------------------------

def test_good_row_passes(gds):
    result = run(gds["good"])
    assert result.passed, result.findings
    assert result.roles() == [cases.GOOD]
    assert result.distance == pytest.approx(0.0, abs=1e-6)


def test_two_rows_pass(gds):
    result = run(gds["two_rows"])
    assert result.passed, result.findings
    assert result.roles() == ["DBAD", "DABD"]


# ------------------------------------------------------------------------------
# Centroid tolerance
# ------------------------------------------------------------------------------

def test_offset_just_inside_tolerance_passes(gds):
    result = run(gds["just_inside"])
    assert result.passed
    assert result.distance == pytest.approx(0.095, abs=1e-6)


def test_offset_just_past_tolerance_fails(gds):
    result = run(gds["just_past"])
    assert not result.passed
    assert result.distance == pytest.approx(0.105, abs=1e-6)
    assert result.distance > TOLERANCE_UM


@pytest.mark.parametrize("name", ["a_further", "b_further"])
def test_unequal_offsets_in_both_orders(gds, name):
    result = run(gds[name])
    assert not result.passed
    assert result.distance == pytest.approx(0.2, abs=1e-6)


def test_off_centre_ratio_fails(gds):
    result = run(gds["off_centre"])
    assert not result.passed
    assert any("centroids" in f for f in result.findings)


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, end", [("no_left_dummy", "left"), ("no_right_dummy", "right")])
def test_missing_dummy_at_each_end(gds, name, end):
    result = run(gds[name])
    assert not result.passed
    assert result.findings == [f"row 0 lacks its dummy at the {end} end"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        run(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(CheckError):
        run(path)


def test_cli_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ribstrand.checks.placement", str(tmp_path / "x.gds")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.startswith("FAIL")


# ------------------------------------------------------------------------------
# Built test cell against a hand calculation
# ------------------------------------------------------------------------------

def test_core_pair_centroid_by_hand(built_gds):
    # Two fingers of 7.5 um: 2 x (0.34 + 7.5 + 0.04) + 0.3 = 16.06 um of Activ, so a pitch of
    # 17.06 um; A sits in column 3, its centre 1.0 + 3 x 17.06 + 8.03 = 60.21 um from the
    # outline. Vertically 4.0 um of tracks lie below Activ, whose 8 um finger centres at 8.0 um.
    activ = 2 * (0.34 + 7.5 + 0.04) + 0.30
    hand_x = SIDE_MARGIN + 3 * (activ + UNIT_GAP) + activ / 2
    assert hand_x == pytest.approx(60.21)
    result = check_file(built_gds / "ccpair.gds", {"A": "GA", "B": "GB", "D": "VSS"})
    assert result.passed, result.findings
    assert result.roles() == ["DBBABBD"]
    assert result.centroids["A"][0] == pytest.approx(60.21, abs=1e-6)
    assert result.centroids["A"][1] == pytest.approx(8.0, abs=1e-6)
    assert result.centroids["B"][0] == pytest.approx(60.21, abs=1e-6)
