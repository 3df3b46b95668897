# ==============================================================================
# tests/test_operating_point_proof.py  Two guesses of the benches' operating point
# ==============================================================================

import re
from pathlib import Path

import pytest

from ribstrand import opcheck
from ribstrand.spice import SimulationError, run_deck

ROOT       = Path(__file__).resolve().parent.parent
TWO_POINTS = ROOT / "tests" / "cases" / "cgm_bias_two_points.spice"
ONE_POINT  = ROOT / "tests" / "cases" / "cgm_bias_pd_standin.spice"

# The stand-in's VBNO settles at the working point's guess, 0.32 V, and at the other guess,
# 0.40 V, so the two answers lie 80 mV apart on the bias nets.
HAND_APART_MV = 1000 * (0.40 - 0.32)


def run(bench: str, cell: Path, folder: Path, params: dict = None) -> tuple:
    """(log, error) of a bench on a stand-in at tt and 27 C; error is None when it ran."""
    params = params or {}
    text = opcheck.deck_text(ROOT / "benches" / bench, "tt", 27.0, params=params, cell=cell)

    # The values are repeated after the deck, as signoff does, so that they win over its defaults.
    body, _, _ = text.rpartition(".end")
    text = body + "".join(f".param {name}={value}\n" for name, value in params.items()) + ".end\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / bench).write_text(text)
    try:
        return run_deck(folder / bench, folder / "run"), None
    except SimulationError as error:
        return (folder / "run" / "run.txt").read_text(), str(error)


def apart(log: str) -> list:
    return [float(value) for value in re.findall(r"^\w*apart_mv = (\S+)\s*$", log, re.M)]


# ------------------------------------------------------------------------------
# A false solution beside the working point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["op.sp", "supply.sp", "compliance.sp", "mc.sp"])
def test_two_working_points_fail(tmp_path, bench):
    log, error = run(bench, TWO_POINTS, tmp_path)
    assert error is not None and "apart" in error
    assert apart(log) and max(apart(log)) == pytest.approx(HAND_APART_MV, rel=1e-4)
    assert not re.search(r"^(gm_rs|isnk\d_ua|isrc\d_ua) = ", log, re.M)


@pytest.mark.parametrize("bench", ["op.sp", "mc.sp"])
@pytest.mark.parametrize("limit, fails", [(HAND_APART_MV - 0.1, True), (HAND_APART_MV + 0.1, False)])
def test_either_side_of_the_limit(tmp_path, bench, limit, fails):
    log, error = run(bench, TWO_POINTS, tmp_path, {"apart_mv": limit})
    assert (error is not None) == fails
    if not fails:
        figures = opcheck.figures_of(log)
        assert figures["isnk1_ua"] == pytest.approx(10.0, rel=1e-6)


def test_mc_deck_on_one_working_point(tmp_path):
    log, error = run("mc.sp", ONE_POINT, tmp_path)
    assert error is None, error
    figures = opcheck.figures_of(log)
    assert figures["op_apart_mv"] < 1e-3
    assert all(f"{kind}{k}_ua" in figures for kind in ("isnk", "isrc") for k in range(1, 5))
