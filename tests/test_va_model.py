# ==============================================================================
# tests/test_va_model.py  Verilog-A model of cgm_bias against the cell
# ==============================================================================

import json
import math
import shutil
import subprocess

import numpy as np
import pytest

from ribstrand import opcheck
from ribstrand.spice import SimulationError
from ribstrand.views import vafit

BENCHES = ("op", "supply", "compliance")
KEYS    = [f"{t:g}" for t in vafit.TEMPS]
OP      = opcheck.ROOT / "benches" / "op.sp"
SUPPLY  = opcheck.ROOT / "benches" / "supply.sp"
CONFIG  = opcheck.ROOT / "signoff" / "ribstrand.toml"


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return vafit.compile_model(tmp_path_factory.mktemp("osdi"))


@pytest.fixture(scope="module")
def cell(osdi, tmp_path_factory):
    return vafit.wrapper(tmp_path_factory.mktemp("wrapper"), osdi)


@pytest.fixture(scope="module")
def points():
    return vafit.load_points()


@pytest.fixture(scope="module")
def model_errors(osdi, cell, points, tmp_path_factory):
    """Every output's error at every point of the three benches at the three temperatures."""
    base = tmp_path_factory.mktemp("model")
    found = {}
    for temp in vafit.TEMPS:
        key = f"{temp:g}"
        for bench in BENCHES:
            model = vafit.run_model(bench, temp, base / f"{bench}_{key}", cell, osdi)
            found[(bench, key)] = vafit.errors(bench, key, model, points[bench][key])
    return found


def op_of(osdi, folder, temp, **wrapper_options):
    cell = vafit.wrapper(folder, osdi, **wrapper_options)
    return vafit.run_model("op", temp, folder / "op", cell, osdi)


# ------------------------------------------------------------------------------
# Model against the extracted cell's points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("bench", BENCHES)
def test_model_holds_the_cell(model_errors, bench, key):
    error, where = vafit.held(model_errors[(bench, key)])
    print(f"\nworst model error {error:.3g} % at {where}")


def test_worst_error_over_every_point(model_errors):
    found = [pair for pairs in model_errors.values() for pair in pairs]
    assert len(found) == 3 * 8 * (1 + 25 + 61)
    error, where = vafit.held(found)
    print(f"\nworst model error {error:.3g} % at {where}")


@pytest.mark.parametrize("ramp", vafit.RAMPS)
@pytest.mark.parametrize("key", KEYS)
def test_settle_time_holds_the_cell(osdi, cell, points, tmp_path, key, ramp):
    model = vafit.run_model("startup", float(key), tmp_path, cell, osdi, ramp=ramp)
    theirs = points["startup"][key][f"{ramp:g}"]["settle_us"]
    print(f"\nsettle time {model['settle_us']:.3g} against {theirs:.3g} us at {key} C, {ramp:g} us ramp")
    assert abs(model["settle_us"] - theirs) <= vafit.SETTLE_SLIP


# ------------------------------------------------------------------------------
# Model against the cell extracted here
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(built_gds, tmp_path_factory):
    """cgm_bias extracted with wiring resistance and capacitance from this session's layout."""
    folder = tmp_path_factory.mktemp("extracted")
    tool = shutil.which("signoff")
    assert tool, "signoff is not on PATH"
    assert (built_gds / "cgm_bias.gds").is_file(), f"no cgm_bias.gds in {built_gds}"

    # gds points the configuration's layouts at this session's build, and --out keeps
    # signoff from emptying build/signoff/ribstrand.
    done = subprocess.run([tool, "extract", str(CONFIG), "cgm_bias", "-D", f"gds={built_gds}", "-j", "1",
                           "--out", str(folder / "log"), "--to", str(folder)],
                          cwd=opcheck.ROOT, capture_output=True, text=True, timeout=600)
    netlist = folder / "cgm_bias.spice"
    assert done.returncode == 0 and netlist.is_file(), (done.stdout + done.stderr)[-2000:]
    assert "\nR" in netlist.read_text(), f"{netlist} holds no wiring resistance"
    return netlist


# 85 C lies between the fitted temperatures, so it tries the second-order forms too.
@pytest.mark.parametrize("temp", [27.0, 85.0])
def test_model_holds_a_fresh_extraction_op(osdi, cell, extracted, tmp_path, temp):
    log, _ = opcheck.run_bench(OP, "tt", temp, tmp_path / "cell", cell=extracted)
    figures = opcheck.figures_of(log)
    theirs = {name: figures[f"{name}_ua"] for name in vafit.OUTPUTS}
    model = vafit.run_model("op", temp, tmp_path / "model", cell, osdi)
    error, where = vafit.held(vafit.errors("op", f"{temp:g}", model, theirs))
    print(f"\nworst model error {error:.3g} % at {where}")


def test_model_holds_a_fresh_extraction_supply(osdi, cell, extracted, tmp_path):
    _, folder = opcheck.run_bench(SUPPLY, "tt", 27.0, tmp_path / "cell", cell=extracted)
    table = vafit.sweep_post.read_table(folder / "supply.txt")
    theirs = {"vdd": table["v-sweep"], **{name: table[name] for name in vafit.OUTPUTS}}
    model = vafit.run_model("supply", 27.0, tmp_path / "model", cell, osdi)
    error, where = vafit.held(vafit.errors("supply", "27", model, theirs))
    print(f"\nworst model error {error:.3g} % at {where}")


# ------------------------------------------------------------------------------
# Wrong models fail
# ------------------------------------------------------------------------------

# A swapped model drives each pin the other way, about 200 % off.
def test_swapped_sinks_and_sources_fail(osdi, points, tmp_path):
    model = op_of(osdi, tmp_path, 27.0, swapped=True)
    found = vafit.errors("op", "27", model, points["op"]["27"])
    with pytest.raises(vafit.FitError, match="past 1.0 %"):
        vafit.held(found)
    assert min(error for error, _ in found) > 190.0


@pytest.mark.parametrize("parameter", ["snk_i0", "src_i0"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_current_off_by_two_fails(osdi, points, tmp_path, parameter, factor):
    nominal = {"snk_i0": 9.896e-6, "src_i0": 10.202e-6}[parameter]
    model = op_of(osdi, tmp_path, 27.0, overrides={parameter: factor * nominal})
    found = vafit.errors("op", "27", model, points["op"]["27"])
    pin = "isnk" if parameter == "snk_i0" else "isrc"
    with pytest.raises(vafit.FitError, match=f"at op {pin}"):
        vafit.held(found)
    error, _ = vafit.worst(found)
    assert error == pytest.approx(100 * abs(factor - 1), abs=1.0)


# The two kinds differ by only 3.1 % at 27 C, so each is 2.7 to 3.4 % off.
def test_kinds_with_each_others_current_fail(osdi, points, tmp_path):
    model = op_of(osdi, tmp_path, 27.0, overrides={"snk_i0": 10.202e-6, "src_i0": 9.896e-6})
    found = vafit.errors("op", "27", model, points["op"]["27"])
    with pytest.raises(vafit.FitError, match="past 1.0 %"):
        vafit.held(found)
    assert min(error for error, _ in found) > 2.0


def test_missing_openvaf_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="openvaf"):
        vafit.compile_model(tmp_path)


def test_broken_source_fails(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text("module cgm_bias(VDD); analog begin I(VDD) <+ ; end endmodule\n")
    with pytest.raises(SimulationError, match="openvaf failed"):
        vafit.compile_model(tmp_path, source)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def op_points(value=10.0, **changed):
    return {name: changed.get(name, value) for name in vafit.OUTPUTS}


@pytest.mark.parametrize("share, holds", [(0.999, True), (1.001, False)])
def test_either_side_of_the_tolerance(share, holds):
    model = op_points(isrc3=10.0 * (1 + share * vafit.TOLERANCE / 100))
    found = vafit.errors("op", "27", model, op_points())
    if holds:
        assert vafit.held(found)[1] == "op isrc3 at 27 C"
    else:
        with pytest.raises(vafit.FitError, match="isrc3"):
            vafit.held(found)


@pytest.mark.parametrize("first, second", [((0.4, "a"), (0.7, "b")), ((0.7, "b"), (0.4, "a"))])
def test_worst_in_both_orders(first, second):
    assert vafit.worst([first, second]) == (0.7, "b")


def test_nothing_compared_fails():
    with pytest.raises(vafit.FitError):
        vafit.worst([])


def test_non_positive_cell_current_fails():
    with pytest.raises(vafit.FitError, match="not positive"):
        vafit.errors("op", "27", op_points(), op_points(isnk2=0.0))


def test_sweeps_on_different_grids_fail():
    cell = {"vdd": [1.08, 1.2], **{name: [10.0, 10.0] for name in vafit.OUTPUTS}}
    model = dict(cell, vdd=[1.08, 1.21])
    with pytest.raises(vafit.FitError, match="different VDD"):
        vafit.errors("supply", "27", model, cell)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"op": {}})])
def test_garbled_points_fail(tmp_path, text):
    path = tmp_path / "points.json"
    path.write_text(text)
    with pytest.raises(vafit.FitError):
        vafit.load_points(path)


@pytest.mark.parametrize("made", [(), ("op/tt_temp_-40",)])
def test_fit_without_runs_fails(tmp_path, capsys, made):
    for folder in made:
        (tmp_path / folder).mkdir(parents=True)
    before = vafit.FIT.read_text()
    assert vafit.main(["--runs", str(tmp_path), "--cell", str(tmp_path / "none.spice"),
                       "--work", str(tmp_path / "work")]) == 1
    assert "vafit:" in capsys.readouterr().err
    assert vafit.FIT.read_text() == before


def test_missing_points_fail(tmp_path):
    with pytest.raises(vafit.FitError, match="missing"):
        vafit.load_points(tmp_path / "points.json")


def test_points_lacking_a_temperature_fail(tmp_path, points):
    cut = json.loads(json.dumps(points))
    del cut["supply"]["125"]
    (tmp_path / "points.json").write_text(json.dumps(cut))
    with pytest.raises(vafit.FitError, match="supply"):
        vafit.load_points(tmp_path / "points.json")


# ------------------------------------------------------------------------------
# Fit steps
# ------------------------------------------------------------------------------

def test_knee_found_from_a_tanh():
    headroom = np.arange(0.0, 1.2, 0.01)
    assert vafit._knee(headroom, 10.0 * np.tanh(headroom / 0.07), 10.0) == pytest.approx(0.07, abs=2e-4)


def test_knee_without_points_below_the_edge_fails():
    with pytest.raises(vafit.FitError):
        vafit._knee([0.5, 0.6, 0.7], [10.0, 10.0, 10.0], 10.0)


def test_slope_by_hand():
    assert vafit._slope([1.08, 1.2, 1.32], [0.99, 1.0, 1.01], 1.2) == pytest.approx(0.01 / 0.12)


def test_lag_reaches_its_target_at_tau():
    times = np.linspace(0.0, 5e-6, 501)
    state = vafit._lag(times, np.ones_like(times) * (times > 0), np.array([1e-6]))
    assert state[100, 0] == pytest.approx(1 - math.exp(-1), abs=0.01)
