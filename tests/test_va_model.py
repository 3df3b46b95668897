# ==============================================================================
# tests/test_va_model.py  Verilog-A model of cgm_bias against the cell
# ==============================================================================

import json
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from ribstrand import opcheck
from ribstrand.spice import SimulationError
from ribstrand.views import vafit

BENCHES = ("op", "supply", "compliance")
KEYS    = [f"{t:g}" for t in vafit.TEMPS]
WAKE    = f"{vafit.WAKE_TEMP:g}"
OP      = opcheck.ROOT / "benches" / "op.sp"
CONFIG  = opcheck.ROOT / "signoff" / "ribstrand.toml"
FAULTS  = opcheck.ROOT / "tests" / "faults"
FITTED  = vafit.read_fit()
WAKE_PARAMETERS = [f"{kind}_wake_tau{k}" for kind in ("snk", "src") for k in range(1, vafit.MODES + 1)]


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


# The sign-off runs the op and supply benches on the extracted cell at -40, 27 and 125 C only,
# so the cell extracted here runs at 85 C. It lies between the fitted temperatures and tries
# the second-order forms too, and the two supply ends try the slope that a supply sweep would.
# This case replaces test_model_holds_a_fresh_extraction_op[27.0] and
# test_model_holds_a_fresh_extraction_supply, which ran the sign-off's own op and supply points
# at tt and 27 C. test_model_holds_the_cell[op-27] and [supply-27] keep the comparison at that
# point, against the committed points of a signoff sim run.
@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_model_holds_a_fresh_extraction_op(osdi, cell, extracted, tmp_path, vdd):
    log, _ = opcheck.run_bench(OP, "tt", 85.0, tmp_path / "cell", vdd, cell=extracted)
    figures = opcheck.figures_of(log)
    theirs = {name: figures[f"{name}_ua"] for name in vafit.OUTPUTS}
    model = vafit.run_model("op", 85.0, tmp_path / "model", cell, osdi, vdd=vdd)
    error, where = vafit.held(vafit.errors("op", "85", model, theirs))
    print(f"\nworst model error {error:.3g} % at {where}, {vdd} V")


# At 27 C and VDD past the start-up's rise, the sinks scale by 1 + snk_kvdd0 (VDD - 1.2) alone,
# so their ratio across the supply ends shows that the op deck ran at the VDD given.
def test_model_at_the_supply_ends_by_hand(osdi, cell, tmp_path):
    low, high = (vafit.run_model("op", 27.0, tmp_path / f"{vdd}", cell, osdi, vdd=vdd) for vdd in (1.08, 1.32))
    slope = FITTED["snk_kvdd0"]
    assert FITTED["settle_on0"] + FITTED["settle_width0"] < 1.08
    assert high["isnk1"] / low["isnk1"] == pytest.approx((1 + 0.12 * slope) / (1 - 0.12 * slope), rel=1e-5)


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
    model = op_of(osdi, tmp_path, 27.0, overrides={parameter: factor * FITTED[parameter]})
    found = vafit.errors("op", "27", model, points["op"]["27"])
    pin = "isnk" if parameter == "snk_i0" else "isrc"
    with pytest.raises(vafit.FitError, match=f"at op {pin}"):
        vafit.held(found)
    error, _ = vafit.worst(found)
    assert error == pytest.approx(100 * abs(factor - 1), abs=1.0)


# The two kinds differ by 0.5 % at 27 C and by 1.3 % at -40 C since the mismatch repair, whose
# nMOS copy tracks the sink reference over temperature, so the exchange is judged at -40 C with
# every term of each kind's current swapped, just past the model's 1 % there.
def test_kinds_with_each_others_current_fail(osdi, points, tmp_path):
    swapped = {}
    for term in ("i0", "i0_t1", "i0_t2"):
        swapped[f"snk_{term}"] = FITTED[f"src_{term}"]
        swapped[f"src_{term}"] = FITTED[f"snk_{term}"]
    model = op_of(osdi, tmp_path, -40.0, overrides=swapped)
    found = vafit.errors("op", "-40", model, points["op"]["-40"])
    with pytest.raises(vafit.FitError, match="past 1.0 %"):
        vafit.held(found)
    print(f"\nexchanged kinds at -40 C, least error {min(error for error, _ in found):.2f} %")
    assert min(error for error, _ in found) > 1.0


# ------------------------------------------------------------------------------
# Power-down and re-settling against the wake bench
# ------------------------------------------------------------------------------

# PD at VDD in the pd bench, just above VDD / 2, and just below VDD / 2 less pd_width at 1.2 V
@pytest.mark.parametrize("pd_v, off", [(None, True), (0.601, True), (0.549, False)])
def test_outputs_off_while_pd_is_asserted(osdi, cell, tmp_path, pd_v, off):
    figures = vafit.run_model("pd", vafit.WAKE_TEMP, tmp_path, cell, osdi, pd_v=pd_v)
    largest = max(abs(figures[name]) for name in vafit.OUTPUTS)
    assert figures["iout_max"] == pytest.approx(largest, abs=1e-6)
    if off:
        print(f"\ngreatest output in power-down {largest:.3g} uA, iq {figures['iq']:.3g} uA")
        vafit.off_held(figures)
        assert abs(figures["iq"]) <= vafit.PD_LEAK
    else:
        assert min(abs(figures[name]) for name in vafit.OUTPUTS) > 5.0
        with pytest.raises(vafit.FitError, match="in power-down"):
            vafit.off_held(figures)


def test_model_with_outputs_on_in_power_down_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(vafit.MODELS, copy / "models")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "va_pd_ignored.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    osdi = vafit.compile_model(tmp_path / "osdi", copy / "models" / "cgm_bias.va")
    figures = vafit.run_model("pd", vafit.WAKE_TEMP, tmp_path / "pd", vafit.wrapper(tmp_path, osdi), osdi)
    with pytest.raises(vafit.FitError, match="in power-down, past"):
        vafit.off_held(figures)
    assert figures["iout_max"] > 5.0


@pytest.fixture(scope="module")
def model_wake(osdi, cell, tmp_path_factory):
    return vafit.run_model("wake", vafit.WAKE_TEMP, tmp_path_factory.mktemp("wake"), cell, osdi)


def test_wake_holds_the_cell(model_wake, points):
    cell = points["wake"][WAKE]
    gaps = vafit.wake_held(model_wake, cell)
    print(f"\nwake_us {model_wake['wake_us']:.4g} against {cell['wake_us']:.4g} us, "
          f"settle_us {model_wake['settle_us']:.4g} against {cell['settle_us']:.4g} us")
    assert set(gaps) == {"wake_us", "settle_us"}


# The sum of each kind's modes, read off the fit file and sampled as the stored wave is, gives
# the model's times without ngspice.
def test_wake_of_the_model_by_its_modes(model_wake, points):
    times = points["wake"][WAKE]["t_us"]
    by_hand = {}
    for figure, band in (("wake_us", vafit.wake_post.WAKE_BAND), ("settle_us", vafit.wake_post.SETTLE_BAND)):
        found = []
        for kind in ("snk", "src"):
            modes = {"a": [FITTED[f"{kind}_wake_a{k}"] for k in range(1, vafit.MODES + 1)],
                     "tau_us": [1e6 * FITTED[f"{kind}_wake_tau{k}"] for k in range(1, vafit.MODES + 1)]}
            wave = 100 + vafit.model_wake(modes, times)
            found.append(vafit.wake_post.time_within(times, list(wave), 100.0, 0.0, band))
        by_hand[figure] = max(found)
    print(f"\nby the modes {by_hand}, simulated wake_us = {model_wake['wake_us']:.4g}, "
          f"settle_us = {model_wake['settle_us']:.4g}")
    assert model_wake["wake_us"] == pytest.approx(by_hand["wake_us"], abs=0.01)
    assert model_wake["settle_us"] == pytest.approx(by_hand["settle_us"], abs=0.01)


def test_twice_slower_resettling_fails(osdi, points, tmp_path):
    slow = {name: 2 * FITTED[name] for name in WAKE_PARAMETERS}
    cell = vafit.wrapper(tmp_path, osdi, overrides=slow)
    model = vafit.run_model("wake", vafit.WAKE_TEMP, tmp_path / "wake", cell, osdi)
    with pytest.raises(vafit.FitError, match="wake_us|settle_us"):
        vafit.wake_held(model, points["wake"][WAKE])
    assert model["settle_us"] > 1.5 * points["wake"][WAKE]["settle_us"]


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


@pytest.mark.parametrize("share, holds", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_power_down_either_side_of_the_leak(share, holds, sign):
    figures = op_points(0.0, isnk3=sign * share * vafit.PD_LEAK)
    if holds:
        assert vafit.off_held(figures) == (pytest.approx(share * vafit.PD_LEAK), "isnk3")
    else:
        with pytest.raises(vafit.FitError, match="isnk3"):
            vafit.off_held(figures)


@pytest.mark.parametrize("first, second", [(("isnk1", -0.004), ("isrc2", 0.003)),
                                           (("isrc2", 0.003), ("isnk1", -0.004))])
def test_power_down_greatest_in_both_orders(first, second):
    assert vafit.off_held(op_points(0.0, **dict([first, second]))) == (pytest.approx(0.004), "isnk1")


def test_power_down_without_an_output_fails():
    figures = op_points(0.0)
    del figures["isrc4"]
    with pytest.raises(vafit.FitError, match="isrc4"):
        vafit.off_held(figures)


@pytest.mark.parametrize("figure, slip", [("wake_us", vafit.WAKE_SLIP), ("settle_us", vafit.RESETTLE_SLIP)])
@pytest.mark.parametrize("share, holds", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_wake_either_side_of_the_slip(figure, slip, share, holds, sign):
    cell = {"wake_us": 0.3, "settle_us": 1.2}
    model = dict(cell, **{figure: cell[figure] + sign * share * slip})
    if holds:
        assert vafit.wake_held(model, cell)[figure] == pytest.approx(sign * share * slip)
    else:
        with pytest.raises(vafit.FitError, match=figure):
            vafit.wake_held(model, cell)


@pytest.mark.parametrize("whose", ["model", "cell"])
def test_wake_without_a_figure_fails(whose):
    figures = {"model": {"wake_us": 0.0, "settle_us": 1.2}, "cell": {"wake_us": 0.0, "settle_us": 1.2}}
    del figures[whose]["settle_us"]
    with pytest.raises(vafit.FitError, match=f"no settle_us of the {whose}"):
        vafit.wake_held(figures["model"], figures["cell"])


def test_points_lacking_the_wake_run_fail(tmp_path, points):
    cut = json.loads(json.dumps(points))
    del cut["wake"][WAKE]["settle_us"]
    (tmp_path / "points.json").write_text(json.dumps(cut))
    with pytest.raises(vafit.FitError, match="wake run's settle_us"):
        vafit.load_points(tmp_path / "points.json")


@pytest.mark.parametrize("names, found", [((), 0), (("tt_pd_us_10.0_temp_27.0",), 1), (("tt_pd_us_10_temp_27",), 1),
                                          (("tt_pd_us_10_temp_27", "tt_pd_us_10.0_temp_27.0"), 2),
                                          (("tt_pd_us_1000.0_temp_27.0", "ff_bcs_pd_us_10.0_temp_27.0"), 0)])
def test_wake_folder_is_the_one_run(tmp_path, names, found):
    (tmp_path / "wake").mkdir()
    for name in names:
        (tmp_path / "wake" / name).mkdir()
    if found == 1:
        assert vafit._wake_folder(tmp_path) == tmp_path / "wake" / names[0]
    else:
        with pytest.raises(vafit.FitError, match=f"holds {found} runs"):
            vafit._wake_folder(tmp_path)


def test_wake_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "wake" / "tt_pd_us_10.0_temp_27.0"
    folder.mkdir(parents=True)
    with pytest.raises(vafit.sweep_post.PostError, match="run.log is missing"):
        vafit._wake(vafit._wake_folder(tmp_path))


# ------------------------------------------------------------------------------
# Fit steps
# ------------------------------------------------------------------------------

# settle_post reads one wave against its printed reference; settle_times reads many at once.
def test_settle_times_as_settle_post_reads_them():
    times = list(np.arange(0.0, 62.0, 0.1))
    release = 1.0
    waves = [[10.0 * (1 - math.exp(-max(t - release, 0.0) / tau)) + (0.3 if t < 0.5 else 0.0) for t in times]
             for tau in (0.4, 1.0, 2.5)]
    waves.append([10.0] * len(times))
    waves.append([9.5 if abs(t - 30.0) < 0.05 else 10.0 for t in times])
    found = vafit.settle_times(times, np.array(waves).T, release)
    by_post = [vafit.settle_post.settle_time(times, wave, wave[-1], release) for wave in waves]
    assert list(found) == pytest.approx(by_post, abs=1e-9)
    assert found[1] == pytest.approx(math.log(10.0), abs=0.01)


def test_settle_fit_without_a_close_state_fails(points):
    far = json.loads(json.dumps(points))
    far["startup"]["27"]["10"]["settle_us"] = 15.0
    statics = vafit.statics(far, "27")
    with pytest.raises(vafit.FitError, match="no settle state"):
        vafit.settle_fit(far, "27", statics)


def test_modes_found_from_their_sum():
    chosen = (2, 6, 12, 20)
    modes = {"a": [0.04, -0.12, 0.09, 0.02], "tau_us": [float(vafit.MODE_TAUS[k]) for k in chosen]}
    times = np.arange(0.0, vafit.WAKE_SPAN + 1e-9, vafit.WAKE_STEP)
    found = vafit._modes(times, vafit.model_wake(modes, times))
    assert found["tau_us"] == pytest.approx(modes["tau_us"], rel=1e-9)
    assert found["a"] == pytest.approx(modes["a"], abs=1e-9)


def test_modes_from_too_few_points_fail():
    with pytest.raises(vafit.FitError, match="too few"):
        vafit._modes([0.0, 0.01, 0.02, 0.03, 0.04], [1.0, 0.9, 0.8, 0.7, 0.6])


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
