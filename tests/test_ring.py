# ==============================================================================
# tests/test_ring.py  Guard ring check on generated and built layouts
# ==============================================================================

import shutil
from pathlib import Path

import klayout.db as db
import pytest

import ring_cases
from support import ROOT, case_params, run_python
from ribstrand import kit
from ribstrand.build import CELLS
from ribstrand.checks.gds import CheckError
from ribstrand.checks.ring import check_ring, main

NOTHING = "missing: no MOS gate and no tap ring, so the layout holds nothing to judge"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return ring_cases.write_cases(tmp_path_factory.mktemp("ring"))


# ------------------------------------------------------------------------------
# Generated cases
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("name", list(case_params(ring_cases.CASES)))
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
    words = [f.split(":")[0] for f in result.findings]
    assert case.case.expect in words, result.line()
    assert set(words) <= {case.case.expect, *case.case.also}, result.line()
    if case.case.expect == "outside":
        outside = [f for f in result.findings if f.startswith("outside:")]
        assert len(outside) == len(case.outside)
        for position in case.outside:
            assert any(position in f for f in outside), (position, result.line())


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
                               "within the outline of an open p+ tap",
                               "open: p+ ring (7.380, -0.620) to (12.800, 5.200) um has its tap diffusion open, "
                               "Metal1 alone closes it at (7.380, 2.290) to (8.000, 2.295) um"]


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
# Rings without gates
# ------------------------------------------------------------------------------

# the hollow ring, inner edge 0..3 um, RING_WIDTH 0.62 um, pSD 0.03 um beyond the diffusion
HOLLOW_RING = "(-0.620, -0.620) to (3.620, 3.620) um"


def test_rarray_fault_caught(written):
    result = check_ring(written["resistor_psd_side"].path)
    assert not result.passed
    assert len(result.findings) == 1
    assert result.findings[0].startswith("implant: p+ ring ")
    assert "lacks pSD along its left side" in result.findings[0]


def test_missing_implant_by_hand(written):
    # left side between the bottom and top sides' pSD, which reach 0.03 um inside the corners
    result = check_ring(written["two_rings_bad_left"].path)
    assert result.findings == [f"implant: p+ ring {HOLLOW_RING} lacks pSD along its left side, "
                               "(-0.620, 0.030) to (0.000, 2.970) um"]


@pytest.mark.parametrize("name, bad, good", [
    ("two_rings_bad_left",  "(-0.620, -0.620) to (3.620, 3.620) um", "(7.380, -0.620) to (11.620, 3.620) um"),
    ("two_rings_bad_right", "(7.380, -0.620) to (11.620, 3.620) um", "(-0.620, -0.620) to (3.620, 3.620) um"),
])
def test_each_ring_judged(written, name, bad, good):
    result = check_ring(written[name].path)
    words = result.line()
    assert len(result.findings) == 1
    assert bad in words and good not in words


def test_implant_edge_on_the_diffusion_edge(written):
    result = check_ring(written["ring_psd_flush"].path)
    assert result.passed, result.line()
    result = check_ring(written["ring_psd_short"].path)
    assert result.findings == [f"implant: p+ ring {HOLLOW_RING} lacks pSD along its left side, "
                               "(-0.620, -0.620) to (-0.615, 3.620) um"]


@pytest.mark.parametrize("name, words", [
    ("ring_without_psd", f"implant: p+ ring {HOLLOW_RING} lacks pSD all round"),
    ("ring_nwell_side",  f"implant: p+ ring {HOLLOW_RING} lies in NWell along its right side, "
                         "(3.000, -0.620) to (3.620, 3.620) um"),
    ("nring_psd_side",   f"implant: n+ ring {HOLLOW_RING} lies under pSD along its right side, "
                         "(2.970, -0.620) to (3.620, 3.620) um"),
    ("nring_well_short", f"implant: n+ ring {HOLLOW_RING} lies outside NWell along its left side, "
                         "(-0.620, -0.620) to (-0.310, 3.620) um"),
])
def test_implant_words(written, name, words):
    assert check_ring(written[name].path).findings == [words]


def test_rings_without_gates_pass(written):
    result = check_ring(written["resistor_ring"].path)
    assert "1 drawn p+ ring and 0 drawn n+ rings closed with their implant all round" in result.notes
    result = check_ring(written["nring_hollow"].path)
    assert "0 drawn p+ rings and 1 drawn n+ ring closed with their implant all round" in result.notes


# The resistor sits MARGIN inside the ring's inner edge on every side, so its centre is that of
# the inner edge, 0..3.900 by 0..6.220 um.
@pytest.mark.parametrize("name, words", [
    ("resistor_activ_gap",    "has its tap diffusion open, Metal1 alone closes it at "
                                   "(-0.620, 3.190) to (0.000, 3.195) um"),
    ("resistor_activ_side",   "has its tap diffusion open, Metal1 alone closes it at "
                                   "(-0.620, 0.000) to (0.000, 6.220) um"),
    ("resistor_metal_gap",    "has no closed Metal1 strap over its tap diffusion, bare diffusion at "
                                   "(-0.620, 3.190) to (0.000, 3.195) um"),
    ("resistor_cut_through",  "is cut through its tap diffusion and Metal1 at "
                                   "(-0.620, 3.190) to (0.000, 3.195) um"),
    ("resistor_cut_wide",     "leaves the left side of the device at (1.950, 3.110) um open"),
    ("resistor_three_sides",  "leaves the left side of the device at (1.950, 3.110) um open"),
    ("resistor_corner_touch", "meets itself only at corner points, (0.000, 6.220) um and (3.900, 0.000) um"),
    ("resistor_corner_cut",   "runs round all four sides of the device at (1.950, 3.110) um without closing"),
    ("resistor_corners_cut",  "falls into 2 taps that together run round all four sides of the device "
                                   "at (1.950, 3.110) um without closing"),
])
def test_open_ring_without_gate(written, name, words):
    result = check_ring(written[name].path)
    assert len(result.findings) == 1
    assert result.findings[0].startswith("open: p+ ring (-0.620, -0.620) to (4.520, 6.840) um ")
    assert result.findings[0].endswith(words)


def test_metal_loop_lined_by_half(written):
    # lined for 6 + rise + 2 * 0.1 of 20 um: a ring when rise passes 3.8 um
    result = check_ring(written["metal_loop_lined_past"].path)
    assert [f.split(" has ")[1] for f in result.findings] == \
        ["its tap diffusion open, Metal1 alone closes it at (-0.620, 0.000) to (6.620, 4.620) um"]
    result = check_ring(written["metal_loop_lined_short"].path)
    assert result.findings == [NOTHING]
    assert "no drawn ring" in result.notes


# the hollow ring cut across its left side from 1.000 um up, or at 1.500 um by one grid step
@pytest.mark.parametrize("name, cut", [
    ("ring_cut_one_step", "(-0.620, 1.500) to (0.000, 1.505) um"),
    ("ring_cut_at_close", "(-0.620, 1.000) to (0.000, 2.000) um"),
])
def test_cut_within_close(written, name, cut):
    result = check_ring(written[name].path)
    assert result.findings == [f"open: p+ ring {HOLLOW_RING} is cut through its tap diffusion and Metal1 at {cut}"]


# The slit and the inside together span -0.620..3 by 0..3 um, and the slit crosses the left ray.
@pytest.mark.parametrize("name", ["ring_cut_past_close", "ring_cut_wide_beside_ring"])
def test_cut_past_close_found_by_sides(written, name):
    result = check_ring(written[name].path)
    assert result.findings == [f"open: p+ ring {HOLLOW_RING} leaves the left side of the space "
                               "at (1.190, 1.500) um open"]


def _together(what: str) -> str:
    return f"falls into 2 taps that together run round all four sides of the {what} um without closing"


def test_empty_ring_cut_at_two_corners(written):
    result = check_ring(written["ring_corners_cut_beside_ring"].path)
    assert result.findings == [f"open: p+ ring {HOLLOW_RING} {_together('space at (1.500, 1.500)')}"]


# Upright, the taps' ends face each other 1.38 um apart along x and 2 um apart along y, or one grid
# step more. Turned by 90 degrees, the two distances change places. Their distance does not matter.
@pytest.mark.parametrize("name, ring, device", [
    ("resistor_ends_apart",          "(-0.620, -0.620) to (4.520, 6.840)", "(1.950, 3.110)"),
    ("resistor_ends_farther",        "(-0.620, -0.620) to (4.520, 6.840)", "(1.950, 3.110)"),
    ("resistor_turned_ends_apart",   "(-6.840, -0.620) to (0.620, 4.520)", "(-3.110, 1.950)"),
    ("resistor_turned_ends_farther", "(-6.840, -0.620) to (0.620, 4.520)", "(-3.110, 1.950)"),
])
def test_taps_apart_judged_as_one(written, name, ring, device):
    result = check_ring(written[name].path)
    assert result.findings == [f"open: p+ ring {ring} um {_together('device at ' + device)}"]


RESISTOR_RING = "(-0.620, -0.620) to (4.520, 6.840) um"
TURNED_RING   = "(-6.840, -0.620) to (0.620, 4.520) um"
RESISTOR      = "device at (1.950, 3.110)"
TURNED        = "device at (-3.110, 1.950)"
SPACE         = "space at (1.500, 1.500)"


def _leave(sides: str, what: str) -> str:
    return f"falls into 2 taps that together leave the {sides} side of the {what} um open"


# Cut 2.62 um wide and 2 um tall, the corners leave the top tap from x = 2.000 um and the bottom
# tap up to 1.900 um, so that neither crosses the resistor's centre line at 1.950 um. Cut 5 um
# tall, they leave the left tap up to y = 1.840 um and the right one from 4.380 um, either side of
# the centre line at 3.110 um. The straight tap beside the ring lies farther out than its side.
@pytest.mark.parametrize("name, ring, words", [
    ("resistor_across_centre",       RESISTOR_RING, _leave("bottom and top", RESISTOR)),
    ("resistor_across_turned",       TURNED_RING,   _leave("left and right", TURNED)),
    ("resistor_ends_far",            RESISTOR_RING, _leave("left and right", RESISTOR)),
    ("resistor_strip_left",          RESISTOR_RING, _leave("bottom and top", RESISTOR)),
    ("resistor_strip_right",         RESISTOR_RING, _leave("bottom and top", RESISTOR)),
    ("resistor_corners_past_body",   RESISTOR_RING, _leave("left, bottom, right and top", RESISTOR)),
    ("ring_across_centre",           HOLLOW_RING,   _leave("bottom and top", SPACE)),
    ("ring_corners_ends_past_level", HOLLOW_RING,   _leave("bottom and top", SPACE)),
])
def test_ring_cut_at_two_corners(written, name, ring, words):
    result = check_ring(written[name].path)
    assert result.findings == [f"open: p+ ring {ring} {words}"]


# The resistor's body spans 1.700 to 2.200 um along x. Cut 4 um tall, the left tap ends at
# y = 2.840 um, below the right tap's start at 3.380 um, and the top and bottom taps count once
# they reach into that span. The empty ring's taps count once their ends pass each other.
@pytest.mark.parametrize("name", ["resistor_corners_at_body", "ring_corners_ends_level"])
def test_taps_short_of_facing_are_no_ring(written, name):
    result = check_ring(written[name].path)
    assert result.findings == [NOTHING]
    assert "no drawn ring" in result.notes


def test_closed_ring_hides_tap_behind_it(written):
    result = check_ring(written["resistor_tap_behind_ring"].path)
    assert result.findings == [f"open: p+ ring {RESISTOR_RING} leaves the left side of the {RESISTOR} um open"]


# A U of tap round an empty space, open at the top, with the space's centre on the grid step below.
@pytest.mark.parametrize("name, words", [
    ("tap_narrow_past_close",  "(-0.620, -0.620) to (1.625, 3.000) um leaves the top side of the space "
                               "at (0.502, 1.500) um open"),
    ("tap_shallow_past_close", "(-0.620, -0.620) to (3.620, 1.005) um leaves the top side of the space "
                               "at (1.500, 0.502) um open"),
])
def test_space_past_close(written, name, words):
    assert check_ring(written[name].path).findings == [f"open: p+ ring {words}"]


@pytest.mark.parametrize("name", ["tap_narrow_at_close", "tap_shallow_at_close"])
def test_notch_at_close_is_no_ring(written, name):
    result = check_ring(written[name].path)
    assert result.passed, result.line()
    assert "1 drawn p+ ring and 0 drawn n+ rings closed with their implant all round" in result.notes


def test_tap_on_two_sides_is_no_ring(written):
    result = check_ring(written["resistor_two_sides"].path)
    assert result.findings == [NOTHING]
    assert "no drawn ring" in result.notes
    result = check_ring(written["tap_bent_beside_ring"].path)
    assert result.passed, result.line()
    assert "1 drawn p+ ring and 0 drawn n+ rings closed with their implant all round" in result.notes


def test_bent_ring_passes(written):
    result = check_ring(written["ring_bent"].path)
    assert result.passed, result.line()
    assert "1 nMOS gate inside 1 closed p+ ring" in result.notes
    assert "1 drawn p+ ring and 0 drawn n+ rings closed with their implant all round" in result.notes


@pytest.mark.parametrize("name, words", [
    ("resistor_no_ring", [NOTHING]),
    ("nmos_no_ring",     ["missing: 1 nMOS gate and no p+ tap"]),
    ("pmos_no_ring",     ["missing: 1 pMOS gate and no n+ tap"]),
])
def test_layout_without_ring_fails(written, name, words):
    assert check_ring(written[name].path).findings == words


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


@pytest.mark.parametrize("name", ["resistor_no_ring", "nmos_no_ring", "resistor_corners_at_body",
                                  "empty_top"])
def test_cli_without_ring_fails(written, name):
    path = str(written[name].path)
    run = run_python("-m", "ribstrand.checks.ring", path)
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout.startswith(f"FAIL {path}: ")
    assert ("no shapes in top cell" if name == "empty_top" else "missing: ") in run.stdout


def test_cli_module_exit(written, tmp_path):
    good = str(written["nmos_ring"].path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02junk" * 64)

    run = run_python("-m", "ribstrand.checks.ring", good)
    assert run.returncode == 0, run.stdout + run.stderr
    run = run_python("-m", "ribstrand.checks.ring", good, str(garbled))
    assert run.returncode == 1, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 2 and lines[1].startswith(f"FAIL {garbled}: ")
    run = run_python("-m", "ribstrand.checks.ring")
    assert run.returncode != 0


def test_case_script_runs(tmp_path):
    run = run_python(str(ROOT / "tests" / "cases" / "ring_cases.py"), str(tmp_path), cwd=tmp_path, path=False)
    assert run.returncode == 0, run.stderr
    assert sorted(p.stem for p in tmp_path.glob("*.gds")) == sorted(c.name for c in ring_cases.CASES)


# ------------------------------------------------------------------------------
# Project test cells
# ------------------------------------------------------------------------------


def test_fresh_build_passes(built_gds):
    files = sorted(str(p) for p in built_gds.glob("*.gds"))
    assert [Path(f).stem for f in files] == sorted(CELLS)
    run = run_python("-m", "ribstrand.checks.ring", *files)
    assert run.returncode == 0, run.stdout + run.stderr

    # 1:4 pair with a dummy at each row end, 7 units of 2 fingers
    assert "14 nMOS gates inside 1 closed p+ ring" in run.stdout
    lines = run.stdout.splitlines()
    assert len(lines) == len(files)
    assert all(" drawn " in line and line.endswith("closed with their implant all round") for line in lines)
    assert "1 drawn p+ ring and 0 drawn n+ rings" in lines[-1]


def _without_left_side(built_gds, tmp_path, spec) -> Path:
    """A copy of the rarray cell with the upright shape at the far left of its ring's layer spec removed."""
    path = tmp_path / "rarray.gds"
    shutil.copy(built_gds / "rarray.gds", path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = top.shapes(layout.find_layer(*spec))
    upright = [shape for shape in shapes.each() if shape.is_box() and shape.box.height() > shape.box.width()]
    assert len(upright) == 2
    shapes.erase(min(upright, key=lambda shape: shape.box.left))
    layout.write(str(path))
    return path


def test_rarray_cell_without_psd_on_one_side(built_gds, tmp_path):
    assert check_ring(built_gds / "rarray.gds").passed
    result = check_ring(_without_left_side(built_gds, tmp_path, kit.PSD))
    assert not result.passed
    assert len(result.findings) == 1
    assert result.findings[0].startswith("implant: p+ ring (-0.620, -0.620) to ")
    assert "lacks pSD along its left side, (-0.620, 0.030) to (0.000, " in result.findings[0]


def test_rarray_cell_without_activ_on_one_side(built_gds, tmp_path):
    result = check_ring(_without_left_side(built_gds, tmp_path, kit.ACTIV))
    assert not result.passed
    assert len(result.findings) == 1
    assert "has its tap diffusion open, Metal1 alone closes it at (-0.620, 0.000) to (0.000, " \
        in result.findings[0]
