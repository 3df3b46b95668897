# ==============================================================================
# tests/test_wide_space.py  Wide-metal spacing check on generated and built layouts
# ==============================================================================

import re
from pathlib import Path

import pytest

import wide_space_cases as cases
from support import ROOT, case_params, run_python
from ribstrand.checks.gds import CheckError
from ribstrand.checks.wide_space import BY_NAME, RULES, check_wide_space, main

EXACT = 1e-9      # um, the figures come from whole database units


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return cases.write_cases(tmp_path_factory.mktemp("wide_space"))


# ------------------------------------------------------------------------------
# Generated cases
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("name", list(case_params(cases.CASES)))
def test_case(written, name):
    case = written[name].case
    path = written[name].path
    if case.expect == "error":
        with pytest.raises(CheckError):
            check_wide_space(path)
        return

    result = check_wide_space(path)
    if case.expect == "pass":
        assert result.passed, result.line()
        assert result.findings == []
    else:
        assert not result.passed, result.line()
        assert result.findings
        assert all(f.startswith(f"{case.expect}: {case.rule} ") for f in result.findings), result.line()

    if case.rule is None:
        return
    figure = result.figures[case.rule]
    if case.least is None:
        assert figure.least_um is None, result.line()
    else:
        assert figure.least_um == pytest.approx(case.least, abs=EXACT), result.line()
        assert (figure.least_um >= figure.rule.space) == (case.expect == "pass")


def test_every_rule_has_its_limit_cases():
    names = {case.name for case in cases.CASES}
    for rule in RULES:
        stem = rule.name.lower().replace(".", "_")
        for limit in ("space", "width", "run"):
            for side in ("inside", "at", "past"):
                assert f"{stem}_{limit}_{side}" in names


def test_l_nested_by_hand(written):
    # The nested line's lower edge lies NEST[1] - LEG above the L's foot and its left edge
    # NEST[0] - LEG beside the upright leg; only the first is under 0.24 um.
    x1, y1, x2, y2 = cases.NEST
    below, beside = y1 - cases.LEG, x1 - cases.LEG
    assert (below, beside) == pytest.approx((0.23, 0.25), abs=EXACT)

    figure = check_wide_space(written["l_nested"].path).figures["M2.e"]
    assert figure.least_um == pytest.approx(below, abs=EXACT)
    assert figure.extent == pytest.approx((x1, cases.LEG, x2, y1), abs=EXACT)
    assert len(figure.violations) == 1
    violation = figure.violations[0]
    assert violation.spacing_um == pytest.approx(below, abs=EXACT)
    assert violation.run_um == pytest.approx(x2 - x1, abs=EXACT)
    assert violation.extent == pytest.approx((x1, cases.LEG, x2, y1), abs=EXACT)


@pytest.mark.parametrize("name, gap_from", [
    ("wide_left_narrow_right", cases.WIDE),
    ("narrow_left_wide_right", cases.NARROW),
    ("both_wide",              cases.WIDE),
])
def test_unequal_widths_either_order(written, name, gap_from):
    result = check_wide_space(written[name].path)
    extent = (gap_from, cases.INSET, gap_from + cases.GAP, cases.LENGTH - cases.INSET)
    assert result.findings == [
        "too close: M1.e 0.215 um over a 1.200 um run beside Metal1 wider than 0.30 um, "
        "under the 0.22 um limit, at ({:.3f}, {:.3f}) to ({:.3f}, {:.3f}) um".format(*extent)]


@pytest.mark.parametrize("name, left, right", [
    ("closer_left",        0.20, 0.21),
    ("closer_right",       0.21, 0.20),
    ("apart_left_nearer",  0.23, 0.25),
    ("apart_right_nearer", 0.25, 0.23),
])
def test_least_spacing_on_either_side(written, name, left, right):
    figure = check_wide_space(written[name].path).figures["M1.e"]
    top = cases.LENGTH - cases.INSET
    gaps = {left: (-left, cases.INSET, 0.0, top), right: (cases.WIDE, cases.INSET, cases.WIDE + right, top)}
    least = min(left, right)
    assert figure.least_um == pytest.approx(least, abs=EXACT)
    assert figure.extent == pytest.approx(gaps[least], abs=EXACT)

    # each side too close is a violation of its own, left first
    close = [spacing for spacing in (left, right) if spacing < 0.22]
    assert [v.spacing_um for v in figure.violations] == pytest.approx(close, abs=EXACT)
    assert [v.extent for v in figure.violations] == [pytest.approx(gaps[s], abs=EXACT) for s in close]


def test_jogged_neighbour_is_onerun_python(written):
    # Each step of the neighbour runs 0.9 um alone; together they keep 0.21 um for 1.8 um.
    figure = check_wide_space(written["jog_within"].path).figures["M1.e"]
    assert len(figure.violations) == 1
    assert figure.violations[0].run_um == pytest.approx(1.8, abs=EXACT)
    assert figure.violations[0].spacing_um == pytest.approx(0.21, abs=EXACT)


def test_narrow_arm_is_no_wide_line(written):
    result = check_wide_space(written["narrow_arm"].path)
    assert "M1.e none within 1.0 um" in result.notes


def test_no_metal_note(written):
    result = check_wide_space(written["no_metal"].path)
    assert result.notes == ["no wide line for " + ", ".join(rule.name for rule in RULES)]


def test_coarse_grid_named(written):
    with pytest.raises(CheckError, match="M2.e width 0.39 um is not an even number of database units"):
        check_wide_space(written["coarse_grid"].path)


# ------------------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------------------


def test_truncated_gds(written, tmp_path):
    data = written["m1_e_space_inside"].path.read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(CheckError):
        check_wide_space(path)


@pytest.mark.parametrize("name, contents", [
    ("absent.gds",  None),
    ("empty.gds",   b""),
    ("garbled.gds", b"\x00\x06\x00\x02junk" * 64),
])
def test_cli_unreadable_exit(written, tmp_path, name, contents):
    good = str(written["m1_e_space_inside"].path)
    path = tmp_path / name
    if contents is not None:
        path.write_bytes(contents)

    run = run_python("-m", "ribstrand.checks.wide_space", good, str(path))
    assert run.returncode == 1, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 2 and lines[0].startswith("PASS ") and lines[1].startswith(f"FAIL {path}: ")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def test_cli_lines_and_exit(written, capsys):
    good = str(written["m1_e_space_inside"].path)
    bad = str(written["m1_e_space_past"].path)
    narrow = ", ".join(rule.name for rule in RULES if rule.name != "M1.e")

    assert main([good]) == 0
    assert capsys.readouterr().out == (f"PASS {good}: M1.e 0.225 um at (0.500, 0.310) to (1.700, 0.535) um; "
                                       f"no wide line for {narrow}\n")

    assert main([good, bad]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == (f"FAIL {bad}: too close: M1.e 0.215 um over a 1.200 um run beside Metal1 wider "
                        "than 0.30 um, under the 0.22 um limit, at (0.500, 0.310) to (1.700, 0.525) um")


def test_cli_module_exit(written):
    run = run_python("-m", "ribstrand.checks.wide_space", str(written["m1_e_space_inside"].path))
    assert run.returncode == 0, run.stdout + run.stderr
    run = run_python("-m", "ribstrand.checks.wide_space", str(written["m1_e_space_past"].path))
    assert run.returncode == 1, run.stdout + run.stderr
    run = run_python("-m", "ribstrand.checks.wide_space")
    assert run.returncode != 0


def test_case_script_runs(tmp_path):
    run = run_python(str(ROOT / "tests" / "cases" / "wide_space_cases.py"), str(tmp_path), cwd=tmp_path, path=False)
    assert run.returncode == 0, run.stderr
    assert sorted(p.stem for p in tmp_path.glob("*.gds")) == sorted(c.name for c in cases.CASES)


# ------------------------------------------------------------------------------
# Project test cells
# ------------------------------------------------------------------------------


def test_fresh_build_passes(built_gds):
    files = sorted(str(p) for p in built_gds.glob("*.gds"))
    assert {"ccpair", "cgm_bias"} <= {Path(f).stem for f in files}
    run = run_python("-m", "ribstrand.checks.wide_space", *files)
    assert run.returncode == 0, run.stdout + run.stderr

    lines = run.stdout.splitlines()
    assert len(lines) == len(files)
    for line in lines:
        assert line.startswith("PASS "), line
        for name, figure in re.findall(r"(\S+) ([0-9.]+) um at ", line):
            assert float(figure) >= BY_NAME[name].space, line
