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


def run(path, **options):
    return check_bank(path, cases.NETS, cases.REFERENCE, **options)


def failing(result):
    return [finding.split()[0] for finding in result.findings if " lies " in finding]


# ------------------------------------------------------------------------------
# Good banks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, fingers", [("good", 20), ("full", 36), ("split", 20)])
def test_good_bank_passes(gds, name, fingers):
    result = run(gds[name])
    assert result.passed, result.findings
    assert len(result.fingers) == fingers
    assert sorted(result.distances) == cases.OUTPUTS
    assert all(d == pytest.approx(0.0, abs=1e-6) for d in result.distances.values())


def test_good_bank_line(gds):
    result = run(gds["good"])
    assert result.order() == "dummy ISNK1x2 ISNK2x2 ISNK3x2 ISNK4x2 DRx2 ISNK4x2 ISNK3x2 ISNK2x2 ISNK1x2 dummy"
    assert result.line() == (f"PASS {gds['good']}: bank {result.order()}; "
                             "from DR ISNK1 0.0000, ISNK2 0.0000, ISNK3 0.0000, ISNK4 0.0000 um")


def test_pmos_bank_passes(gds):
    result = check_bank(gds["pmos"], cases.PMOS_NETS, cases.REFERENCE, kind="pmos")
    assert result.passed, result.findings


def test_pmos_bank_has_no_nmos_gate(gds):
    with pytest.raises(CheckError, match="no nmos gate"):
        check_bank(gds["pmos"], cases.PMOS_NETS, cases.REFERENCE)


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

    result = run(gds["lone"])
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
    assert run(gds["good"], outputs=cases.OUTPUTS).passed


def test_listed_output_without_finger_fails(gds):
    result = run(gds["good"], outputs=cases.OUTPUTS + ["ISNK5"])
    assert result.findings == ["output ISNK5 has no finger"]


def test_unlisted_drain_fails(gds):
    result = run(gds["good"], outputs=["ISNK1", "ISNK2", "ISNK4"])
    assert result.findings == ["fingers drain to ISNK3, which is not an output"]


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

BANK = ["--bank", "--reference", "DR", "--gates", "GB", "GC", "--bulk", "VSS", "--kind", "nmos"]


def test_cli_one_line_a_file(gds, capsys):
    assert main(BANK + [str(gds["good"]), str(gds["no_left_dummy"]), str(gds["unknown_gate"])]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["PASS", "FAIL", "FAIL"]
    assert lines[1].endswith("bank lacks its dummy at the left end")
    assert lines[2].startswith(f"FAIL {gds['unknown_gate']}: gate at ")


def test_cli_passes_a_good_bank(gds):
    done = subprocess.run([sys.executable, "-m", "ribstrand.checks.placement", *BANK,
                           "--outputs", ",".join(cases.OUTPUTS), str(gds["full"])],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith(f"PASS {gds['full']}: bank dummy ISNK1x4 ")


@pytest.mark.parametrize("words", [["--reference", "DR"], ["--bank"],
                                   ["--bank", "--reference", "DR", "--dummies", "2"]])
def test_cli_refuses_mixed_options(gds, words):
    with pytest.raises(SystemExit) as stop:
        main(words + [str(gds["good"])])
    assert stop.value.code == 2


# ------------------------------------------------------------------------------
# Banks of the cascode generator
# ------------------------------------------------------------------------------

GENERATED = {"B": "GB", "C": "GC", "D": "S"}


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
    result = check_bank(built_gds / "bank.gds", GENERATED, "DR", kind="pmos", outputs=["D1", "D2"])
    assert result.passed, result.findings
    assert result.distances == {"D1": pytest.approx(0.0, abs=1e-6), "D2": pytest.approx(0.0, abs=1e-6)}


def test_generated_bank_with_one_output_to_one_side_fails(tmp_path):
    # Output 1 keeps both halves left of the reference, and output 2 both to the right.
    result = check_bank(generated(tmp_path, "D1111RR2222D"), GENERATED, "DR", kind="pmos")
    assert not result.passed
    assert set(failing(result)) == {"D1", "D2"}
    good = check_bank(generated(tmp_path, "D1122RR2211D"), GENERATED, "DR", kind="pmos")
    assert good.passed, good.findings
