# ==============================================================================
# tests/test_placement.py  Tests of the common-centroid placement check
# ==============================================================================

import subprocess
import sys

import klayout.db as db
import pytest

import placement_cases as cases
from ribstrand.checks.gds import CheckError
from ribstrand.checks.placement import TOLERANCE_UM, check_bank, check_file, main
from ribstrand.design import DESIGN
from ribstrand.layout.ccpair import BOTTOM_TRACKS, EDGE_MARGIN, FIRST_TRACK, SIDE_MARGIN, UNIT_GAP
from ribstrand.layout.draw import TRACK_PITCH, TRACK_WIDTH


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return cases.write_all(tmp_path_factory.mktemp("placement"))


def run(path):
    return check_file(path, cases.NETS)


def shared(path, **options):
    return check_file(path, cases.SHARED_NETS, drains=cases.DRAINS, **options)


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
# Units on one gate net, told apart by their drains
# ------------------------------------------------------------------------------

def test_shared_good_row_passes(gds):
    result = shared(gds["shared_good"])
    assert result.passed, result.findings
    assert result.roles() == [cases.GOOD]
    assert result.distance == pytest.approx(0.0, abs=1e-6)


def test_shared_gate_without_drains_raises(gds):
    with pytest.raises(CheckError, match="share the gate net VG"):
        check_file(gds["shared_good"], cases.SHARED_NETS)


def test_shared_offset_just_inside_tolerance_passes(gds):
    result = shared(gds["shared_just_inside"])
    assert result.passed, result.findings
    assert result.distance == pytest.approx(0.095, abs=1e-6)


def test_shared_offset_just_past_tolerance_fails(gds):
    result = shared(gds["shared_just_past"])
    assert not result.passed
    assert result.distance == pytest.approx(0.105, abs=1e-6)
    assert result.findings == [f"centroids of A and B lie 0.1050 um apart, more than {TOLERANCE_UM} um"]


@pytest.mark.parametrize("name", ["shared_a_further", "shared_b_further"])
def test_shared_unequal_offsets_in_both_orders(gds, name):
    result = shared(gds[name])
    assert not result.passed
    assert result.distance == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("name, words", [
    ("both_drains",    r"unit at \(10.0, 1.0\) um drains to both DA and DB"),
    ("no_drain",       r"unit at \(10.0, 1.0\) um drains to neither DA nor DB; its strips are on S, DX, S"),
    ("drain_twice",    r"has its strips on DA, DA, S, not DA on every other strip"),
    ("shorted_strip",  r"unit at \(10.0, 1.0\) um has a strip on a net labelled DA,DB"),
    ("dummy_off_bulk", r"dummy at \(1.0, 1.0\) um has its strips on VSS, S, VSS, not all on VSS"),
    ("gate_off",       r"drains to DA of A but has its gate on VX, not VG"),
])
def test_unplaceable_shared_unit_raises(gds, name, words):
    with pytest.raises(CheckError, match=words):
        shared(gds[name])


def test_one_drain_for_both_raises(gds):
    with pytest.raises(CheckError, match="share the drain net DA"):
        check_file(gds["shared_good"], cases.SHARED_NETS, drains={"A": "DA", "B": "DA"})


# ------------------------------------------------------------------------------
# A pair inside a placed cell
# ------------------------------------------------------------------------------

def test_placed_pair_is_judged_alone(gds):
    # The stray A unit beside the placement spoils the row when the whole layout is judged.
    assert not shared(gds["placed"]).passed
    result = shared(gds["placed"], cell="pair")
    assert result.passed, result.findings
    assert result.roles() == [cases.GOOD]
    assert result.path == f"{gds['placed']} cell pair"

    # centroids follow the placement
    flat = shared(gds["shared_good"])
    for role in ("A", "B"):
        x, y = flat.centroids[role]
        assert result.centroids[role] == pytest.approx((x + 40.0, y + 10.0), abs=1e-6)


def test_absent_pair_cell_raises(gds):
    with pytest.raises(CheckError, match="no cell pair in the layout"):
        shared(gds["shared_good"], cell="pair")


def test_pair_placed_twice_raises(gds):
    with pytest.raises(CheckError, match="^cell pair is placed 2 times"):
        shared(gds["placed_twice"], cell="pair")


def test_error_inside_a_cell_names_it(gds):
    words = r"^cell pair: unit at \(10.0, 1.0\) um drains to DA of A but has its gate on VX, not VG"
    with pytest.raises(CheckError, match=words):
        shared(gds["placed_gate_off"], cell="pair")


def test_active_across_the_cell_edge_raises(gds):
    words = r"^cell pair: active area at \(19.5, 1.0\) um crosses the edge of the cell"
    with pytest.raises(CheckError, match=words):
        shared(gds["straddle"], cell="pair")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

SHARED = ["--gates", "VG", "VG", "--drains", "DA", "DB", "--kind", "nmos", "--bulk", "VSS"]


def test_cli_judges_a_pair_by_its_cell(gds):
    done = subprocess.run([sys.executable, "-m", "ribstrand.checks.placement", *SHARED, "--cell", "pair",
                           str(gds["placed"]), str(gds["placed_gate_off"])],
                          capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == f"PASS {gds['placed']} cell pair: rows {cases.GOOD}, centroids 0.0000 um apart"
    assert lines[1].startswith(f"FAIL {gds['placed_gate_off']}: cell pair: unit at ")


@pytest.mark.parametrize("words", [
    ["--gates", "VG", "VG", "--drains", "DA", "DA"],
    ["--gates", "VG", "VG"],
    ["--bank", "--reference", "DR", "--drains", "DA", "DB"],
])
def test_cli_refuses_a_pair_without_two_drains(gds, words):
    with pytest.raises(SystemExit) as stop:
        main(words + [str(gds["shared_good"])])
    assert stop.value.code == 2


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


# ------------------------------------------------------------------------------
# Pairs and banks of the built cgm_bias, each by its instance
# ------------------------------------------------------------------------------

PAIRS = {
    "part_core":            ("nmos", "VSS", "VBN",  ("ND1", "ND2")),
    "part_core_cascodes":   ("nmos", "VSS", "VBNC", ("VBN", "VBP")),
    "part_mirror":          ("pmos", "VDD", "VBP",  ("PD3", "PD4")),
    "part_mirror_cascodes": ("pmos", "VDD", "VBPC", ("VBP", "VBN")),
}
BANKS = {
    "part_sinks":           ("nmos", "VSS", ("VBNO", "VBNC"), "ISNK"),
    "part_sources":         ("pmos", "VDD", ("VBPO", "VBPC"), "ISRC"),
}


def test_cgm_bias_pairs_and_banks_pass(built_gds):
    path = built_gds / "cgm_bias.gds"
    failed = []
    for cell, (kind, bulk, gate, (drain_a, drain_b)) in PAIRS.items():
        nets = {"A": gate, "B": gate, "D": bulk}
        result = check_file(path, nets, kind, drains={"A": drain_a, "B": drain_b}, cell=cell)
        if not result.passed or result.distance > 1e-6:
            failed.append(result.line())
    for cell, (kind, bulk, (bottom, cascode), output) in BANKS.items():
        outputs = [f"{output}{k}" for k in range(1, 5)]
        result = check_bank(path, {"B": bottom, "C": cascode, "D": bulk}, bottom, kind, outputs, cell)
        if not result.passed or max(result.distances.values()) > 1e-6:
            failed.append(result.line())
    assert not failed, "\n".join(failed)


def test_cgm_bias_core_centroid_by_hand(built_gds):
    # Four fingers of 14.0 um with end strips of 0.34 um and inner strips of 0.38 um make
    # 2 x 0.34 + 3 x 0.38 + 4 x 14.0 = 57.82 um of Activ, at a pitch of 58.82 um. A sits in column 3
    # of DBBABBD, its centre 1.0 + 3 x 58.82 + 28.91 = 206.37 um from the pair's outline. Below Activ
    # lie four tracks, the lowest 0.6 + 3 x 0.8 + 0.4 = 3.4 um down, and 0.6 um of margin; the
    # 11.75 um finger centres 4.0 + 5.875 = 9.875 um up.
    core = DESIGN.core
    assert (core.length, core.fingers, core.width / core.fingers) == (14.0, 4, 11.75)
    activ = 2 * 0.34 + 3 * 0.38 + 4 * 14.0
    hand_x = SIDE_MARGIN + 3 * (activ + UNIT_GAP) + activ / 2
    below = FIRST_TRACK + (len(BOTTOM_TRACKS) - 1) * TRACK_PITCH + TRACK_WIDTH + EDGE_MARGIN
    hand_y = below + 11.75 / 2
    assert (hand_x, hand_y) == pytest.approx((206.37, 9.875))

    # placement of the core in the cell, as built
    layout = db.Layout()
    layout.read(str(built_gds / "cgm_bias.gds"))
    top = layout.top_cells()[0]
    placed = [inst.dcplx_trans for inst in top.each_inst() if inst.cell.name == "part_core"]
    assert len(placed) == 1
    assert placed[0].rot() == 0 and not placed[0].is_mirror()
    offset = placed[0].disp

    path = built_gds / "cgm_bias.gds"
    result = check_file(path, {"A": "VBN", "B": "VBN", "D": "VSS"}, drains={"A": "ND1", "B": "ND2"},
                        cell="part_core")
    assert result.passed, result.findings
    assert result.roles() == ["DBBABBD"]
    assert result.centroids["A"] == pytest.approx((hand_x + offset.x, hand_y + offset.y), abs=1e-6)
    assert result.centroids["B"] == pytest.approx((hand_x + offset.x, hand_y + offset.y), abs=1e-6)
