# ==============================================================================
# tests/test_bank_placement.py  Tests of the output bank placement check
# ==============================================================================

import subprocess
import sys

import pytest

import bank_cases as cases
from ribstrand import kit
from ribstrand.checks.gds import CheckError
from ribstrand.checks.placement import TOLERANCE_UM, check_bank, main

PITCH = cases.FINGER_PITCH


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return cases.write_all(tmp_path_factory.mktemp("bank"))


def run(path, counts=cases.COUNTS, **options):
    return check_bank(path, cases.NETS, cases.REFERENCE, counts, **options)


def each(count):
    return {"DR": 2, **{name: count for name in cases.OUTPUTS}}


def failing(result):
    return [finding.split()[0] for finding in result.findings if " lies " in finding]


# ------------------------------------------------------------------------------
# Good banks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, fingers, count", [("good", 20, 4), ("full", 36, 8), ("split", 20, 4)])
def test_good_bank_passes(gds, name, fingers, count):
    result = run(gds[name], each(count))
    assert result.passed, result.findings
    assert len(result.fingers) == fingers
    assert sorted(result.distances) == cases.OUTPUTS
    assert all(d == pytest.approx(0.0, abs=1e-6) for d in result.distances.values())
    assert result.counts == each(count)


def test_good_bank_line(gds):
    result = run(gds["good"])
    assert result.order() == "dummy ISNK1x2 ISNK2x2 ISNK3x2 ISNK4x2 DRx2 ISNK4x2 ISNK3x2 ISNK2x2 ISNK1x2 dummy"
    assert result.line() == (f"PASS {gds['good']}: bank {result.order()}; "
                             "from DR ISNK1 0.0000, ISNK2 0.0000, ISNK3 0.0000, ISNK4 0.0000 um")


def test_pmos_bank_passes(gds):
    result = check_bank(gds["pmos"], cases.PMOS_NETS, cases.REFERENCE, cases.COUNTS, kind="pmos")
    assert result.passed, result.findings


def test_pmos_bank_has_no_nmos_gate(gds):
    with pytest.raises(CheckError, match="no nmos gate"):
        check_bank(gds["pmos"], cases.PMOS_NETS, cases.REFERENCE, cases.COUNTS)


# ------------------------------------------------------------------------------
# Outputs off the reference's centroid
# ------------------------------------------------------------------------------

def test_swapped_halves_fail_naming_both(gds):
    # The right halves of 2 and 3 trade places, two fingers apart: each centroid moves by one pitch.
    result = run(gds["two_swapped"])
    assert not result.passed
    assert sorted(failing(result)) == ["ISNK2", "ISNK3"]
    assert result.distances["ISNK2"] == pytest.approx(PITCH, abs=1e-6)
    assert result.distances["ISNK3"] == pytest.approx(PITCH, abs=1e-6)


def test_both_halves_left_of_reference_fail(gds):
    # D 1111 22 33 44 RR 44 33 22 D: output 1 sits on fingers 1 to 4, the reference on 11 and 12.
    result = run(gds["one_left"])
    assert not result.passed
    assert failing(result) == ["ISNK1"]
    assert result.distances["ISNK1"] == pytest.approx((11.5 - 2.5) * PITCH, abs=1e-6)


def test_offset_just_inside_tolerance_passes(gds):
    result = run(gds["just_inside"])
    assert result.passed, result.findings
    assert result.distances["ISNK1"] == pytest.approx(0.095, abs=1e-6)


def test_offset_just_past_tolerance_fails(gds):
    result = run(gds["just_past"])
    assert not result.passed
    assert result.distances["ISNK1"] == pytest.approx(0.105, abs=1e-6)
    assert result.findings == [f"ISNK1 lies 0.1050 um from DR, more than {TOLERANCE_UM} um"]


@pytest.mark.parametrize("name, worst, other", [("one_further", "ISNK1", "ISNK2"),
                                                ("two_further", "ISNK2", "ISNK1")])
def test_unequal_offsets_in_both_orders(gds, name, worst, other):
    result = run(gds[name])
    assert not result.passed
    assert result.worst == worst
    assert failing(result) == [worst, other]
    assert result.distances[worst] == pytest.approx(0.3, abs=1e-6)
    assert result.distances[other] == pytest.approx(0.2, abs=1e-6)


def test_centroids_by_hand(gds):
    # D1 | RR | 11 | D with bottom gates 0.8 um and cascode gates 0.4 um long, strips 0.6 um.
    # A finger that starts at xs has its bottom centre at xs + 1.0 and its cascode centre at
    # xs + 2.2, so its centroid is (0.8 x 1.0 + 0.4 x 2.2) / 1.2 = 1.4 from xs; mirrored, the
    # cascode centre is at 0.8 and the bottom at 2.0, so (0.4 x 0.8 + 0.8 x 2.0) / 1.2 = 1.6.
    # Islands of two fingers are 0.6 + 2 x 2.4 = 5.4 um long, 1 um apart. Output 1 starts at
    # 2.4, 12.8 and 15.2 (mirrored), the reference at 6.4 and 8.8 (mirrored).
    normal = (0.8 * 1.0 + 0.4 * 2.2) / 1.2
    mirrored = (0.4 * 0.8 + 0.8 * 2.0) / 1.2
    output = (2.4 + normal + 12.8 + normal + 15.2 + mirrored) / 3
    reference = (6.4 + normal + 8.8 + mirrored) / 2
    assert (output, reference) == pytest.approx((11.6, 9.1))

    result = run(gds["lone"], {"DR": 2, "ISNK1": 3})
    assert not result.passed
    assert result.centroids["ISNK1"] == pytest.approx((output, cases.HEIGHT / 2), abs=1e-6)
    assert result.centroids["DR"] == pytest.approx((reference, cases.HEIGHT / 2), abs=1e-6)
    assert result.distances["ISNK1"] == pytest.approx(2.5, abs=1e-6)
    assert result.findings == ["ISNK1 lies 2.5000 um from DR, more than 0.1 um"]


# ------------------------------------------------------------------------------
# Dummies, sources and the list of outputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, end", [("no_left_dummy", "left"), ("no_right_dummy", "right")])
def test_missing_dummy_at_each_end(gds, name, end):
    result = run(gds[name])
    assert not result.passed
    assert result.findings == [f"bank lacks its dummy at the {end} end"]


def test_reversed_finger_fails_on_its_source(gds):
    result = run(gds["reversed"])
    assert not result.passed
    assert "sources on several nets: ISNK2, VSS" in result.findings


def test_listed_outputs_pass(gds):
    assert run(gds["good"], cases.COUNTS).passed


def test_listed_output_without_finger_fails(gds):
    result = run(gds["good"], {**cases.COUNTS, "ISNK5": 4})
    assert result.findings == ["output ISNK5 has no finger"]


def test_unlisted_drain_fails(gds):
    counts = {name: count for name, count in cases.COUNTS.items() if name != "ISNK3"}
    result = run(gds["good"], counts)
    assert result.findings == ["fingers drain to ISNK3, which is not an output"]


# ------------------------------------------------------------------------------
# Fingers against the counts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts, says", [
    ({"ISNK1": 6}, "ISNK1 has 4 fingers, not 6"),
    ({"ISNK2": 2}, "ISNK2 has 4 fingers, not 2"),
    ({"DR": 4},    "DR has 2 fingers, not 4"),
    ({"DR": 1},    "DR has 2 fingers, not 1"),
])
def test_counts_off_the_drawn_fail(gds, counts, says):
    result = run(gds["good"], {**cases.COUNTS, **counts})
    assert not result.passed
    assert result.findings == [says]


@pytest.mark.parametrize("name, drawn", [("extra_pair", 6), ("short_pair", 2)])
def test_output_drawn_with_more_or_fewer_fingers_fails(gds, name, drawn):
    result = run(gds[name])
    assert not result.passed
    assert result.counts["ISNK1"] == drawn
    assert f"ISNK1 has {drawn} fingers, not 4" in result.findings

    # asked its drawn count, only the centroid fails
    again = run(gds[name], {**cases.COUNTS, "ISNK1": drawn})
    assert [finding.split()[0] for finding in again.findings] == ["ISNK1"]
    assert " lies " in again.findings[0]


@pytest.mark.parametrize("name, longer", [("longer_output", "ISNK1"), ("longer_reference", "DR")])
def test_finger_of_another_size_fails(gds, name, longer):
    # A bottom gate of 1.0 um against 0.8 um on 2.0 um of Activ: 2.0 against 1.6 um2.
    result = run(gds[name])
    assert not result.passed
    others = " ".join(sorted(cases.COUNTS))
    assert f"bottom gates differ in area: 1.6000 um2 on {others}, 2.0000 um2 on {longer}" in result.findings


@pytest.mark.parametrize("counts, words", [
    ({"ISNK1": 4},                   "no finger count given for the reference DR"),
    ({"DR": 2},                      "no finger count given for an output besides the reference DR"),
    ({**cases.COUNTS, "ISNK1": 0},   "ratio 2:0:4:4:4 is not 5 whole counts of fingers of at least 1"),
    ({**cases.COUNTS, "ISNK1": 4.0}, "is not 5 whole counts of fingers"),
])
def test_malformed_counts_raise(gds, counts, words):
    with pytest.raises(CheckError, match=words):
        run(gds["good"], counts)


# ------------------------------------------------------------------------------
# Gates that cannot be placed
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("unknown_gate",     "is on GX, none of GB, GC, VSS"),
    ("unlabelled_drain", "drain on an unlabelled net"),
    ("no_partner",       "has no partner"),
    ("shorted_drain",    "drain on a net labelled ISNK1,ISNK2"),
    ("no_reference",     "no finger drains to the reference DR"),
    ("reference_only",   "no output besides the reference DR"),
    ("stub",             "not one row of gates"),
    ("two_rows",         "more than one row"),
    ("stray",            "is on GX"),
])
def test_unplaceable_bank_raises(gds, name, words):
    with pytest.raises(CheckError, match=words):
        run(gds[name])


def test_layout_without_gates_raises(tmp_path):
    layout = kit.new_layout()
    layout.create_cell("case")
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no nmos gate"):
        run(path)


# ------------------------------------------------------------------------------
# A bank inside a placed cell
# ------------------------------------------------------------------------------

def test_placed_bank_is_judged_alone(gds):
    result = run(gds["placed"], cell="bank")
    assert result.passed, result.findings
    assert len(result.fingers) == 20


def test_bank_placed_twice_raises(gds):
    with pytest.raises(CheckError, match="placed 2 times"):
        run(gds["placed_twice"], cell="bank")


def test_absent_cell_raises(gds):
    with pytest.raises(CheckError, match="no cell bank"):
        run(gds["stray"], cell="bank")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

BANK   = ["--bank", "--reference", "DR", "--gates", "GB", "GC", "--bulk", "VSS", "--kind", "nmos"]
LISTED = ["--outputs", ",".join(cases.OUTPUTS), "--ratio", "2:4:4:4:4"]


def test_cli_one_line_a_file(gds, capsys):
    assert main(BANK + LISTED + [str(gds["good"]), str(gds["no_left_dummy"]), str(gds["unknown_gate"])]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["PASS", "FAIL", "FAIL"]
    assert lines[1].endswith("bank lacks its dummy at the left end")
    assert lines[2].startswith(f"FAIL {gds['unknown_gate']}: gate at ")


def test_cli_passes_a_good_bank(gds):
    done = subprocess.run([sys.executable, "-m", "ribstrand.checks.placement", *BANK,
                           "--outputs", ",".join(cases.OUTPUTS), "--ratio", "2:8:8:8:8", str(gds["full"])],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith(f"PASS {gds['full']}: bank dummy ISNK1x4 ")


@pytest.mark.parametrize("words", [["--reference", "DR"], ["--bank"],
                                   ["--bank", "--reference", "DR", "--dummies", "2"]])
def test_cli_refuses_mixed_options(gds, words):
    with pytest.raises(SystemExit) as stop:
        main(words + [str(gds["good"])])
    assert stop.value.code == 2


@pytest.mark.parametrize("words, says", [
    (BANK + ["--ratio", "2:4:4:4:4"],                           "--bank needs --outputs"),
    (BANK + ["--outputs", "ISNK1,ISNK2"],                       "--bank needs --ratio"),
    (BANK + ["--outputs", "ISNK1,ISNK2", "--ratio", "2:4"],     "--ratio gives 2 counts for the reference and 2 outputs"),
    (BANK + ["--outputs", "ISNK1,ISNK2", "--ratio", "2:4:4:4"], "--ratio gives 4 counts for the reference and 2 outputs"),
    (BANK + ["--outputs", "ISNK1,DR", "--ratio", "2:4:4"],      "--reference and --outputs name a net twice"),
])
def test_cli_refuses_a_bank_without_its_counts(gds, capsys, words, says):
    with pytest.raises(SystemExit) as stop:
        main(words + [str(gds["good"])])
    assert stop.value.code == 2
    assert says in capsys.readouterr().err


@pytest.mark.parametrize("ratio, code", [("2:4:4:4:4", 0), ("2:4:4:4:6", 1), ("4:4:4:4:4", 1)])
def test_cli_counts_the_fingers(gds, capsys, ratio, code):
    assert main(BANK + ["--outputs", ",".join(cases.OUTPUTS), "--ratio", ratio, str(gds["good"])]) == code
    line = capsys.readouterr().out
    assert line.startswith("PASS" if code == 0 else "FAIL")


def test_cli_fails_on_an_absent_cell(gds, capsys):
    assert main(BANK + LISTED + ["--cell", "nothere", str(gds["good"])]) == 1
    assert capsys.readouterr().out == f"FAIL {gds['good']}: no cell nothere in the layout\n"


# ------------------------------------------------------------------------------
# Banks of the cascode generator
# ------------------------------------------------------------------------------

GENERATED    = {"B": "GB", "C": "GC", "D": "S"}
SMALL_COUNTS = {"DR": 2, "D1": 4, "D2": 4}     # D1122RR2211D


def generated(folder, roles):
    import dataclasses

    from ribstrand.layout import draw
    from ribstrand.layout.cascode import draw_bank
    from ribstrand.testcells import SMALL_BANK

    layout = kit.new_layout()
    top = layout.create_cell("bank")
    drawn = draw_bank(top, dataclasses.replace(SMALL_BANK, roles=tuple(roles)))
    for net, (metal, x, y) in drawn.ports.items():
        draw.label(top, metal, net, x, y)
    path = folder / f"{roles}.gds"
    layout.write(str(path))
    return path


def test_built_bank_cell_passes(built_gds):
    result = check_bank(built_gds / "bank.gds", GENERATED, "DR", SMALL_COUNTS, kind="pmos")
    assert result.passed, result.findings
    assert result.distances == {"D1": pytest.approx(0.0, abs=1e-6), "D2": pytest.approx(0.0, abs=1e-6)}


def test_generated_bank_with_one_output_to_one_side_fails(tmp_path):
    # Output 1 keeps both halves left of the reference, and output 2 both to the right.
    result = check_bank(generated(tmp_path, "D1111RR2222D"), GENERATED, "DR", SMALL_COUNTS, kind="pmos")
    assert not result.passed
    assert set(failing(result)) == {"D1", "D2"}
    good = check_bank(generated(tmp_path, "D1122RR2211D"), GENERATED, "DR", SMALL_COUNTS, kind="pmos")
    assert good.passed, good.findings
