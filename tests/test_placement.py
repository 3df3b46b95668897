# ==============================================================================
# tests/test_placement.py  Tests of the common-centroid placement check
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import placement_cases as cases
from ribstrand.checks.gds import CheckError
from ribstrand.checks.placement import TOLERANCE_UM, check_bank, check_file, main
from ribstrand.design import DESIGN
from ribstrand.layout.ccpair import BOTTOM_TRACKS, EDGE_MARGIN, FIRST_TRACK, SIDE_MARGIN, UNIT_GAP
from ribstrand.layout.cgm_bias import NETS
from ribstrand.layout.draw import TRACK_PITCH, TRACK_WIDTH
from ribstrand.testcells import CORE_PAIR, MIRROR_PAIR, SMALL_BANK, TWO_ROW_PAIR

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return cases.write_all(tmp_path_factory.mktemp("placement"))


def run(path, ratio=(1, 4)):
    return check_file(path, cases.NETS, ratio)


def shared(path, ratio=(1, 4), **options):
    return check_file(path, cases.SHARED_NETS, ratio, drains=options.pop("drains", cases.DRAINS), **options)


def cli(*words):
    return subprocess.run([sys.executable, "-m", "ribstrand.checks.placement", *map(str, words)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Good layouts
# ------------------------------------------------------------------------------

def test_good_row_passes(gds):
    result = run(gds["good"])
    assert result.passed, result.findings
    assert result.roles() == [cases.GOOD]
    assert result.distance == pytest.approx(0.0, abs=1e-6)


def test_two_rows_pass(gds):
    result = run(gds["two_rows"], (2, 2))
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
# Units against the ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, ratio, says", [
    ("two_three", (1, 4), "units A:B are 2:3, not 1:4"),
    ("four_one",  (1, 4), "units A:B are 4:1, not 1:4"),
    ("one_six",   (1, 4), "units A:B are 1:6, not 1:4"),
    ("good",      (2, 4), "units A:B are 1:4, not 2:4"),
    ("good",      (1, 5), "units A:B are 1:4, not 1:5"),
    ("good",      (4, 1), "units A:B are 1:4, not 4:1"),
    ("two_rows",  (1, 1), "units A:B are 2:2, not 1:1"),
])
def test_counts_off_the_ratio_fail(gds, name, ratio, says):
    result = run(gds[name], ratio)
    assert not result.passed
    assert result.findings == [says]
    assert result.distance == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name", ["good", "two_three", "four_one", "one_six", "two_rows"])
def test_each_layout_passes_its_drawn_ratio(gds, name):
    result = run(gds[name], cases.RATIOS[name])
    assert result.passed, result.findings
    assert result.counts == cases.RATIOS[name]


def test_correct_core_ratio_passes(gds):
    result = run(gds["good"], (1, 4))
    assert result.passed, result.findings
    assert result.counts == (1, 4)


@pytest.mark.parametrize("name, says", [
    ("a_longer", "units differ in gate area: A 1.4000, B 1.0000 um2"),
    ("b_longer", "units differ in gate area: A 1.0000, B 1.0000 or 1.4000 um2"),
])
def test_unit_of_another_size_fails(gds, name, says):
    # A gate of 0.7 um against 0.5 um on 2.0 um of Activ: 1.4 against 1.0 um2.
    result = run(gds[name])
    assert result.counts == (1, 4)
    assert result.findings == [says]


@pytest.mark.parametrize("ratio", [(1,), (1, 4, 4), (0, 4), (1, -4), (1.0, 4), (True, 4)])
def test_malformed_ratio_raises(gds, ratio):
    with pytest.raises(CheckError, match="whole counts of units of at least 1"):
        run(gds["good"], ratio)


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
    done = cli("--ratio", "1:4", tmp_path / "x.gds")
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
        check_file(gds["shared_good"], cases.SHARED_NETS, (1, 4))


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


def test_swapped_drains_fail_the_count(gds):
    # DB given for A makes the four B units the side of one.
    result = shared(gds["shared_good"], drains={"A": "DB", "B": "DA"})
    assert result.findings == ["units A:B are 4:1, not 1:4"]
    result = shared(gds["shared_four_one"])
    assert result.findings == ["units A:B are 4:1, not 1:4"]
    assert shared(gds["shared_four_one"], (4, 1)).passed


@pytest.mark.parametrize("name, drains, net, role", [
    ("shared_good",   ("S", "DB"),   "S",  "A"),
    ("shared_good",   ("DA", "S"),   "S",  "B"),
    ("apart_sources", ("SA", "DB"),  "SA", "A"),
    ("apart_sources", ("DA", "SB"),  "SB", "B"),
    ("apart_sources", ("SB", "DB"),  "SB", "A"),
    ("apart_sources", ("DA", "SA"),  "SA", "B"),
])
def test_source_given_as_drain_raises(gds, name, drains, net, role):
    words = rf"^drain net {net} given for {role} is the source of the unit at \(.+\) um and the drain of no unit$"
    with pytest.raises(CheckError, match=words):
        shared(gds[name], drains=dict(zip("AB", drains)))


@pytest.mark.parametrize("drains, net, role, neither", [
    (("NX", "DB"),  "NX",  "A", r"neither NX nor DB; its strips are on S, DA, S"),
    (("DA", "NX"),  "NX",  "B", r"neither DA nor NX; its strips are on S, DB, S"),
    (("VSS", "DB"), "VSS", "A", r"neither VSS nor DB; its strips are on S, DA, S"),
    (("DA", "VG"),  "VG",  "B", r"neither DA nor VG; its strips are on S, DB, S"),
])
def test_drain_of_no_unit_raises(gds, drains, net, role, neither):
    words = rf"^drain net {net} given for {role} is the drain of no unit; unit at \(.+\) um drains to {neither}$"
    with pytest.raises(CheckError, match=words):
        shared(gds["shared_good"], drains=dict(zip("AB", drains)))


def test_apart_sources_pass(gds):
    result = shared(gds["apart_sources"])
    assert result.passed, result.findings


def test_drain_on_the_end_strips_raises(gds):
    words = r"^unit at \(4.0, 1.0\) um has its strips on DB, S, DB, not DB on every other strip from the second$"
    with pytest.raises(CheckError, match=words):
        shared(gds["drain_outside"])


def test_unit_of_one_gate_raises(gds):
    words = r"^unit at \(4.0, 1.0\) um has an odd count of gates, 1, so its drain cannot be told from its source$"
    with pytest.raises(CheckError, match=words):
        shared(gds["one_gate"])


def test_one_drain_for_both_raises(gds):
    with pytest.raises(CheckError, match="share the drain net DA"):
        check_file(gds["shared_good"], cases.SHARED_NETS, (1, 4), drains={"A": "DA", "B": "DA"})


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

SHARED = ["--gates", "VG", "VG", "--drains", "DA", "DB", "--kind", "nmos", "--bulk", "VSS", "--ratio", "1:4"]


def test_cli_judges_a_pair_by_its_cell(gds):
    done = subprocess.run([sys.executable, "-m", "ribstrand.checks.placement", *SHARED, "--cell", "pair",
                           str(gds["placed"]), str(gds["placed_gate_off"])],
                          capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == f"PASS {gds['placed']} cell pair: rows {cases.GOOD}, centroids 0.0000 um apart"
    assert lines[1].startswith(f"FAIL {gds['placed_gate_off']}: cell pair: unit at ")


@pytest.mark.parametrize("drains", [("S", "DB"), ("DA", "S"), ("NX", "DB"), ("DA", "NX")])
def test_cli_fails_on_a_drain_net_that_is_no_drain(gds, drains):
    done = cli(*SHARED, "--drains", *drains, gds["shared_good"])
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.startswith(f"FAIL {gds['shared_good']}: drain net ")


@pytest.mark.parametrize("ratio, code, line", [
    ("1:4", 0, "PASS"),
    ("2:3", 1, "FAIL"),
    ("4:1", 1, "FAIL"),
])
def test_cli_counts_against_the_ratio(gds, ratio, code, line):
    done = cli("--ratio", ratio, gds["good"])
    assert done.returncode == code, done.stdout + done.stderr
    assert done.stdout.startswith(f"{line} {gds['good']}: rows {cases.GOOD}")
    if code:
        assert done.stdout.rstrip().endswith(f"units A:B are 1:4, not {ratio}")


@pytest.mark.parametrize("words, says", [
    ([], "a pair needs --ratio NA:NB"),
    (["--ratio", "1:4:4"], "--ratio gives 3 counts, a pair has two devices"),
    (["--ratio", "1:x"], "is not whole counts joined by colons"),
    (["--ratio", "0:4"], "is not two or more counts of at least 1"),
    (["--ratio", "4"], "is not two or more counts of at least 1"),
])
def test_cli_refuses_a_pair_without_its_ratio(gds, capsys, words, says):
    with pytest.raises(SystemExit) as stop:
        main(words + [str(gds["good"])])
    assert stop.value.code == 2
    assert says in capsys.readouterr().err


@pytest.mark.parametrize("name", ["nothere", "pair"])
def test_cli_fails_on_an_absent_cell(gds, name):
    # The units of shared_good lie in its top cell, which holds no cell pair.
    done = cli(*SHARED, "--cell", name, gds["shared_good"])
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout == f"FAIL {gds['shared_good']}: no cell {name} in the layout\n"


@pytest.mark.parametrize("words, says", [
    (["--gates", "VG", "VG", "--drains", "DA", "DA"], "--drains names one net for A and B"),
    (["--gates", "VG", "VG"], "--gates names one net for A and B"),
    (["--bank", "--reference", "DR", "--outputs", "ISNK1", "--drains", "DA", "DB"], "--drains applies to a pair only"),
])
def test_cli_refuses_a_pair_without_two_drains(gds, capsys, words, says):
    with pytest.raises(SystemExit) as stop:
        main(words + ["--ratio", "1:4", str(gds["shared_good"])])
    assert stop.value.code == 2
    assert says in capsys.readouterr().err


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
    result = check_file(built_gds / "ccpair.gds", {"A": "GA", "B": "GB", "D": "VSS"}, (1, 4))
    assert result.passed, result.findings
    assert result.roles() == ["DBBABBD"]
    assert result.centroids["A"][0] == pytest.approx(60.21, abs=1e-6)
    assert result.centroids["A"][1] == pytest.approx(8.0, abs=1e-6)
    assert result.centroids["B"][0] == pytest.approx(60.21, abs=1e-6)


# ------------------------------------------------------------------------------
# Pairs and banks of the built cgm_bias, each by its instance
# ------------------------------------------------------------------------------

PAIRS = {
    "part_core":            ("nmos", "VSS", "VBN",  ("ND1", "ND2"), DESIGN.core.ratio),
    "part_core_cascodes":   ("nmos", "VSS", "VBNC", ("VBN", "VBP"), DESIGN.core_cascodes.ratio),
    "part_mirror":          ("pmos", "VDD", "VBP",  ("PD3", "PD4"), DESIGN.mirror.ratio),
    "part_mirror_cascodes": ("pmos", "VDD", "VBPC", ("VBP", "VBN"), DESIGN.mirror_cascodes.ratio),
}
# The sinks' sources sit on SKS, the net of their power-down switch, and the sources' drains
# on SQR and SQ1 to SQ4 ahead of their transmission gates.
BANKS = {
    "part_sinks":           ("nmos", "SKS", ("VBNO", "VBNC"), "VBNO", "ISNK", DESIGN.sinks.roles),
    "part_sources":         ("pmos", "VDD", ("VBPO", "VBPC"), "SQR",  "SQ",   DESIGN.sources.roles),
}


def test_cgm_bias_pairs_and_banks_pass(built_gds):
    path = built_gds / "cgm_bias.gds"
    failed = []
    for cell, (kind, bulk, gate, (drain_a, drain_b), ratio) in PAIRS.items():
        nets = {"A": gate, "B": gate, "D": bulk}
        result = check_file(path, nets, ratio, kind, drains={"A": drain_a, "B": drain_b}, cell=cell)
        if not result.passed or result.distance > 1e-6:
            failed.append(result.line())
    for cell, (kind, bulk, (bottom, cascode), reference, output, roles) in BANKS.items():
        counts = {reference: roles.count("R"), **{f"{output}{k}": roles.count(str(k)) for k in range(1, 5)}}
        result = check_bank(path, {"B": bottom, "C": cascode, "D": bulk}, reference, counts, kind, cell)
        if not result.passed or max(result.distances.values()) > 1e-6:
            failed.append(result.line())
    assert not failed, "\n".join(failed)


def _ratio(record) -> str:
    if hasattr(record, "ratio"):
        return ":".join(map(str, record.ratio))
    owners = ["R"] + [owner for owner in record.outputs if owner != "R"]
    return ":".join(str(record.roles.count(owner)) for owner in owners)


def test_makefile_states_the_ratios_in_use():
    # Each call of make check-placement, by its cell or its file, against the sizes in use.
    stated = {}
    for line in (ROOT / "Makefile").read_text().splitlines():
        words = line.split()
        if "$(PLACEMENT)" in words:
            name = words[words.index("--cell") + 1] if "--cell" in words else Path(words[-1]).stem
            stated[name] = words[words.index("--ratio") + 1]
    records = {"ccpair": CORE_PAIR, "ccpair_two_rows": TWO_ROW_PAIR, "nring": MIRROR_PAIR, "bank": SMALL_BANK,
               **{f"part_{name}": getattr(DESIGN, name) for name in
                  ("core", "core_cascodes", "mirror", "mirror_cascodes", "sinks", "sources")}}
    assert stated == {name: _ratio(record) for name, record in records.items()}
    assert (stated["part_core"], stated["part_mirror"], stated["part_sinks"], stated["part_sources"]) == \
        ("1:4", "4:4", "2:8:8:8:8", "4:8:8:8:8")


def _option(words, name, count=1):
    at = words.index(name)
    return words[at + 1] if count == 1 else tuple(words[at + 1:at + 1 + count])


def test_makefile_names_the_nets_of_the_layout():
    # Each call on cgm_bias against the connections that the layout draws, so that a net
    # renamed in the cell, such as the sinks' switched source SKS, reaches the Makefile.
    calls = {}
    for line in (ROOT / "Makefile").read_text().splitlines():
        words = line.split()
        if "$(PLACEMENT)" in words and "--cell" in words:
            calls[_option(words, "--cell")[len("part_"):]] = words
    assert sorted(calls) == sorted(["core", "core_cascodes", "mirror", "mirror_cascodes", "sinks", "sources"])
    for part, words in calls.items():
        nets = NETS[part]
        if "--bank" in words:
            assert _option(words, "--gates", 2) == (nets["GB"], nets["GC"]), part
            assert _option(words, "--reference") == nets["DR"], part
            assert _option(words, "--outputs").split(",") == [nets[f"D{k}"] for k in range(1, 5)], part
            assert _option(words, "--bulk") == nets["S"], part
        else:
            assert _option(words, "--gates", 2) == (nets["GA"], nets["GB"]), part
            assert _option(words, "--drains", 2) == (nets["DA"], nets["DB"]), part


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
    result = check_file(path, {"A": "VBN", "B": "VBN", "D": "VSS"}, (1, 4), drains={"A": "ND1", "B": "ND2"},
                        cell="part_core")
    assert result.passed, result.findings
    assert result.roles() == ["DBBABBD"]
    assert result.centroids["A"] == pytest.approx((hand_x + offset.x, hand_y + offset.y), abs=1e-6)
    assert result.centroids["B"] == pytest.approx((hand_x + offset.x, hand_y + offset.y), abs=1e-6)
