# ==============================================================================
# tests/test_mismatch_split.py  Mismatch split of cgm_bias by part
# ==============================================================================

import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from ribstrand.design import DESIGN

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mismatch_split as split        # noqa: E402
from ribstrand.kit import pdk_root    # noqa: E402
from ribstrand.spice import run_deck  # noqa: E402

# kit's lv mismatch, sg13g2_moslv_mismatch.lib
SIGMA_VT_NMOS = 3.9e-3     # V um
SIGMA_VT_PMOS = 2.2e-3     # V um
SIGMA_UO_NMOS = 5e-3       # um
SIGMA_UO_PMOS = 3.3e-3     # um
SIGMA_DW      = 4e-3       # um
SIGMA_DL      = 2e-3       # um
HAND_LIMIT    = 1.2        # simulated over hand, either way; a factor of 2 lies outside

# fingers of each part that mirrors its current straight to an output
SINK_FINGER   = (DESIGN.sinks.finger, DESIGN.sinks.bottom_length)
SINK_FINGERS  = 8
HAND_PARTS = {             # part, its bottom devices' level key, kind, finger, fingers, output
    "sink_reference":   ("sink_reference_vbno_vbno",   "nmos", (4.565, 12.0),  2, "isnk1"),
    "sink_outputs":     ("sink_outputs_vbno_isnk1",    "nmos", (4.565, 12.0),  8, "isnk1"),
    "p_copy":           ("p_copy_vbp_pcd",             "pmos", (18.0, 5.0),    1, "isnk1"),
    "n_copy":           ("n_copy_vbno_vbpc",           "nmos", (4.565, 28.0),  4, "isrc1"),
    "source_reference": ("source_reference_vbpo_sqr",  "pmos", (11.375, 3.5),  2, "isrc1"),
    "source_outputs":   ("source_outputs_vbpo_sq1",    "pmos", (11.375, 3.5),  8, "isrc1"),
}
CASES  = ROOT / "tests" / "cases" / "mismatch_split"
POINTS = {"ff_wcs_m40": -40.0, "tt_m40": -40.0, "tt_27": 27.0}

SAMPLES = 40
POINT   = ("tt", 27.0)


def script(*arguments, folder: Path):
    return subprocess.run([sys.executable, "benches/mismatch_split.py", *arguments, "--folder", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout: str) -> dict:
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line and not line.startswith("*"))}


def sample_log(temp: float = 27.0, **changes) -> str:
    lines = {f"{output}_ua": "9.8" for output in split.OUTPUTS}
    lines.update(changes)
    return (f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n"
            + "".join(f"{name} = {value}\n" for name, value in lines.items() if value is not None))


def hand_pct(gm_id: float, kind: str, finger: tuple, fingers: int) -> float:
    """sigma/mean in % of fingers in parallel, each moved by gm/Id dVT, by its mobility factor and by
    dW/W and dL/L, so that the whole has a finger's over the root of their count."""
    width, length = finger
    area = width * length
    vt, uo = (SIGMA_VT_NMOS, SIGMA_UO_NMOS) if kind == "nmos" else (SIGMA_VT_PMOS, SIGMA_UO_PMOS)
    one = math.sqrt((gm_id * vt / math.sqrt(area)) ** 2 + uo ** 2 / area + (SIGMA_DW / width) ** 2
                    + (SIGMA_DL / length) ** 2)
    return 100 * one / math.sqrt(fingers)


def made_up(columns: dict) -> dict:
    """Every output of each variant given the same samples."""
    return {name: {output: list(samples) for output in split.OUTPUTS} for name, samples in columns.items()}


# ------------------------------------------------------------------------------
# Runs on the schematic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sink_outputs(tmp_path_factory):
    """The sink output fingers alone and the inversion levels, at a point and with samples the sign-off
    never runs in this form, since it switches no part's mismatch off."""
    folder = tmp_path_factory.mktemp("mismatch_split")
    corner, temp = POINT
    alone = script("split", "--corner", corner, "--temp", f"{temp:g}", "--samples", str(SAMPLES),
                   "--parts", "sink_outputs", "--jobs", "2", folder=folder)
    levels = script("levels", "--corner", corner, "--temp", f"{temp:g}", folder=folder)
    return alone, levels, folder


# Seed 20 of this run once failed the mc bench's proof, which then compared output currents within
# 0.05 %: after gmin stepping from its other guess they lay 0.0596 % apart, and at reltol 1e-6 within
# 1e-5 %. The proof now compares the bias nets within 0.2 mV.
def test_sink_output_fingers_against_hand_calculation(sink_outputs):
    alone, levels, _ = sink_outputs
    assert levels.returncode == 0, levels.stderr
    assert alone.returncode == 0, alone.stderr
    found, level = figures(alone.stdout), figures(levels.stdout)
    ratios = [found[f"pct_sink_outputs_isnk{k}"] / hand_pct(level[f"gm_id_sink_outputs_vbno_isnk{k}"], "nmos",
                                                             SINK_FINGER, SINK_FINGERS) for k in range(1, 5)]

    # The four sinks' fingers are drawn apart, so their mean square pools 160 samples.
    pooled = math.sqrt(statistics.fmean(r * r for r in ratios))
    print(f"\nsink output fingers alone over hand: {', '.join(f'{r:.3f}' for r in ratios)}, pooled {pooled:.3f}")
    assert 1 / HAND_LIMIT < pooled < HAND_LIMIT
    for k in range(1, 5):
        assert found[f"pct_sink_outputs_isrc{k}"] < 0.01 * found[f"pct_sink_outputs_isnk{k}"]


def test_slope_factor_against_a_lone_device(sink_outputs, tmp_path):
    # second simulation: a sink finger alone, swept deep into weak inversion, where
    # gm/Id = 1 / (n UT), at the same corner and temperature
    corner, temp = POINT
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    width, length = SINK_FINGER
    deck = tmp_path / "lone.sp"
    deck.write_text(f"* lone sink finger\n.lib {models / 'cornerMOSlv.lib'} mos_tt\n.temp {temp:g}\n"
                    f"Vd d 0 0.6\nVg g 0 0\nXm d g 0 0 sg13_lv_nmos w={width}u l={length}u\n"
                    ".control\ndc Vg 0 0.3 0.002\nlet id = -i(Vd)\nlet ratio = deriv(id) / id\n"
                    "let top = maximum(ratio)\necho \"peak_gm_id = $&top\"\n.endc\n.end\n")
    log = run_deck(deck, tmp_path / "run")
    peak = float(re.search(r"^peak_gm_id = (\S+)", log, re.M).group(1))
    weak = 1 / (peak * split.UT_PER_K * (temp + split.KELVIN))
    slope = figures(sink_outputs[1].stdout)["n_sink_outputs_vbno_isnk1"]
    print(f"\nn from gmb/gm {slope:.4f}, from the weak-inversion slope {weak:.4f}")
    assert slope == pytest.approx(weak, rel=0.1)


def test_levels_cover_each_part_but_the_switches(sink_outputs):
    printed = sink_outputs[1].stdout
    for part in split.PART_NAMES:
        if part in ("switches", "rs", "r_sink_leg", "r_source_leg"):
            assert f"gm_id_{part}_" not in printed
        elif part != "startup":
            assert f"gm_id_{part}_" in printed, part
    assert re.search(r"^\* startup_su_vbn: off", printed, re.M)


# ------------------------------------------------------------------------------
# Recorded runs of the characterisation
# ------------------------------------------------------------------------------

def recorded(name: str) -> dict:
    return figures((CASES / f"{name}.txt").read_text())


@pytest.mark.parametrize("point", list(POINTS))
@pytest.mark.parametrize("part", list(HAND_PARTS))
def test_recorded_part_alone_against_hand_calculation(point, part):
    key, kind, finger, fingers, output = HAND_PARTS[part]
    gm_id = recorded(f"levels_{point}")[f"gm_id_{key}"]
    ratio = recorded(point)[f"pct_{part}_{output}"] / hand_pct(gm_id, kind, finger, fingers)
    assert 1 / HAND_LIMIT < ratio < HAND_LIMIT, ratio


@pytest.mark.parametrize("point", list(POINTS))
def test_recorded_mirror_against_twice_its_error(point):
    # dI/I = 2 epsilon (Ribstrand architecture, section 2.1), epsilon from MP3 and MP4 of 2 units each
    level = recorded(f"levels_{point}")
    area = 2 * 36.0 * 5.0
    epsilon = level["gm_id_core_mirror_vbp_pd3"] * SIGMA_VT_PMOS * math.sqrt(2 / area)
    ratio = recorded(point)["pct_core_mirror_isnk1"] / (200 * epsilon)
    assert 1 / HAND_LIMIT < ratio < HAND_LIMIT, ratio


@pytest.mark.parametrize("point", list(POINTS))
def test_recorded_shares_follow_from_the_recorded_figures(point):
    found = recorded(point)
    for output in split.OUTPUTS:
        total = found[f"pct_all_{output}"]
        for part in split.PART_NAMES:
            assert found[f"share_{part}_{output}"] == pytest.approx((found[f"pct_{part}_{output}"] / total) ** 2,
                                                                   rel=2e-3, abs=2e-6)
        assert found[f"share_sum_{output}"] == pytest.approx(
            sum(found[f"share_{part}_{output}"] for part in split.PART_NAMES), rel=2e-3)


def test_recorded_inversion_follows_from_the_recorded_gm_id():
    level = recorded("levels_tt_m40")
    for name in [key[6:] for key in level if key.startswith("gm_id_")]:
        g, ic = split.inversion(level[f"gm_id_{name}"], level[f"n_{name}"], -40.0)
        assert level[f"g_{name}"] == pytest.approx(g, rel=1e-3)
        assert level[f"ic_{name}"] == pytest.approx(ic, rel=1e-2)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("samples", [[], [9.8]])
def test_fewer_than_two_samples_fail(samples):
    with pytest.raises(split.SplitError, match="fewer than 2"):
        split.spread(samples)


def test_variant_with_one_sample_fails():
    with pytest.raises(split.SplitError, match="all: 1 samples, fewer than 2"):
        split.table({"all": {1: sample_log()}}, 27.0)


def test_command_with_one_sample_fails(tmp_path):
    done = script("split", "--samples", "1", folder=tmp_path)
    assert done.returncode == 1 and "1 samples, fewer than 2, give no sigma" in done.stderr
    assert not list(tmp_path.iterdir())


def test_two_samples_are_enough():
    values = split.table({"all": {1: sample_log(), 2: sample_log(isnk1_ua="9.9")}}, 27.0)
    assert values["all"]["isnk1"] == [9.8, 9.9]


@pytest.mark.parametrize("changes, message", [
    ({"isrc3_ua": None},   "isrc3_ua printed 0 times"),
    ({"isnk2_ua": "7.4a"}, r"isnk2_ua = 7.4a is not a number"),
    ({"isnk4_ua": "nan"},  "isnk4_ua = nan is not a number"),
    ({"isrc1_ua": "-0.2"}, "isrc1 carries -0.2 uA")])
def test_missing_or_garbled_output_fails(changes, message):
    logs = {1: sample_log(), 2: sample_log(**changes), 3: sample_log()}
    with pytest.raises(split.SplitError, match=f"sink_outputs, seed 2: {message}"):
        split.table({"sink_outputs": logs}, 27.0)


def test_output_printed_twice_fails():
    with pytest.raises(split.SplitError, match="isnk1_ua printed 2 times"):
        split.read_sample(sample_log() + "isnk1_ua = 9.8\n", 27.0)


def test_run_at_another_temperature_fails():
    with pytest.raises(split.SplitError, match="not -40 C"):
        split.read_sample(sample_log(temp=27.0), -40.0)


def test_unsolved_run_fails():
    with pytest.raises(split.SplitError, match="did not converge"):
        split.read_sample(sample_log() + "op simulation(s) aborted\n", 27.0)


def test_gmin_stepping_that_completes_passes():
    # A sample at tt and -40 C reached its operating point so, with singular matrices on the way.
    log = sample_log() + ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xdut.rlb\n"
                          "Note: Dynamic gmin stepping completed\n")
    assert split.read_sample(log, 27.0)["isrc4"] == 9.8


@pytest.mark.parametrize("arguments, message", [
    (["--jobs", "7"],             "1 to 6 runs at a time"),
    (["--parts", "all,nokit"],    "each once, from all"),
    (["--parts", "rs,rs"],        "each once, from all"),
    (["--corner", "nokit"],       "no corner 'nokit'"),
    (["--cell", "nokit.spice"],   "nokit.spice is missing")])
def test_command_refuses_its_arguments(tmp_path, arguments, message):
    done = script("split", "--samples", "2", *arguments, folder=tmp_path)
    assert done.returncode == 1 and message in done.stderr


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

def test_shares_against_hand_calculation():
    # all parts 1.5 %, alone 0.9 % and 1.2 %: 0.36 and 0.64 of the variance, 1.00 together
    found = split.shares({"core_pair": 0.009, "sink_reference": 0.012}, 0.015)
    assert found["core_pair"] == pytest.approx(0.36)
    assert found["sink_reference"] == pytest.approx(0.64)
    assert sum(found.values()) == pytest.approx(1.0)


def test_no_total_fails():
    with pytest.raises(split.SplitError, match="cannot be split"):
        split.shares({"rs": 0.001}, 0.0)


@pytest.mark.parametrize("first, second", [("core_pair", "p_copy"), ("p_copy", "core_pair")])
def test_largest_share_in_both_orders(first, second):
    assert split.largest({first: 0.31, second: 0.30}) == first
    assert split.largest({second: 0.30, first: 0.31}) == first


@pytest.mark.parametrize("wide", ["core_pair", "sink_reference"])
def test_report_against_hand_calculation(wide):
    # all parts 9, 10, 11 uA: sigma 1, mean 10, 10 %; the wide part 0.8 of that spread, 64 %;
    # the narrow one 0.5 of it, 25 %; together 89 %
    narrow = "sink_reference" if wide == "core_pair" else "core_pair"
    values = made_up({"all": [9.0, 10.0, 11.0], wide: [9.2, 10.0, 10.8], narrow: [9.5, 10.0, 10.5]})
    found = figures("\n".join(split.report(values)))
    lines = "\n".join(split.report(values))
    assert found["pct_all_isrc3"] == pytest.approx(10.0)
    assert found[f"pct_{wide}_isrc3"] == pytest.approx(8.0)
    assert found[f"share_{wide}_isrc3"] == pytest.approx(0.64)
    assert found[f"share_{narrow}_isrc3"] == pytest.approx(0.25)
    assert found["share_sum_isrc3"] == pytest.approx(0.89)
    assert f"* isrc3 largest share {wide}" in lines
    assert re.search(rf"^\* {wide} +64\.0 ", lines, re.M)
    assert re.search(r"^\* sum +89\.0 ", lines, re.M)


def test_report_without_all_parts_gives_no_shares():
    values = made_up({"sink_outputs": [9.8, 9.9, 10.0]})
    lines = "\n".join(split.report(values))
    assert "pct_sink_outputs_isnk1" in lines and "share_" not in lines


# ------------------------------------------------------------------------------
# Samples off the others and second solutions
# ------------------------------------------------------------------------------

SPREAD = [9.0, 11.0] * 15      # mean 10, standard deviation sqrt(30/29)


@pytest.mark.parametrize("distance, fails", [(5.95, False), (6.05, True)])
def test_either_side_of_the_outlier_limit(distance, fails):
    sigma = math.sqrt(30 / 29)
    samples = SPREAD + [10.0 + distance * sigma]
    values = {"all": {output: list(samples) for output in split.OUTPUTS}}
    seeds = list(range(1, len(samples) + 1))
    if fails:
        with pytest.raises(split.SplitError, match="isnk1 of seed 31 lies 6.05 standard deviations"):
            split.check_samples(values, seeds)
    else:
        assert "every sample within 6" in split.check_samples(values, seeds)


def test_outlier_found_first_or_last():
    assert split.outlier([20.0] + SPREAD)[0] == 0
    assert split.outlier(SPREAD + [20.0])[0] == 30


def test_few_samples_are_not_judged_and_say_so():
    values = {"all": {output: [9.0, 11.0, 30.0] for output in split.OUTPUTS}}
    assert "no sample judged" in split.check_samples(values, [1, 2, 3])


@pytest.mark.parametrize("apart, fails", [(0.99e-3, False), (1.01e-3, True)])
def test_either_side_of_the_agreement_of_two_solutions(apart, fails):
    first = {output: [10.0, 10.0] for output in split.OUTPUTS}
    second = {output: [10.0, 10.0] for output in split.OUTPUTS}
    second["isrc2"] = [10.0, 10.0 * (1 + apart)]
    if fails:
        with pytest.raises(split.SplitError, match="seed 8: isrc2 solved to 10 uA"):
            split.check_proof(first, second, [7, 8])
    else:
        assert split.check_proof(first, second, [7, 8]) == pytest.approx(apart)


# ------------------------------------------------------------------------------
# Inversion coefficient
# ------------------------------------------------------------------------------

def test_inversion_against_hand_calculation():
    # 20 /V, n 1.25 at 27 C: UT 25.865 mV, g 0.6466, IC (1 - g) / g^2 = 0.8451
    g, ic = split.inversion(20.0, 1.25, 27.0)
    assert g == pytest.approx(20.0 * 1.25 * 8.617333e-5 * 300.15, rel=1e-9)
    assert ic == pytest.approx((1 - g) / g ** 2, rel=1e-9)
    assert ic == pytest.approx(0.8451, abs=2e-4)


@pytest.mark.parametrize("gm_id, fails", [(30.9, False), (31.1, True)])
def test_either_side_of_weak_inversion(gm_id, fails):
    # n 1.25 at 27 C: gm/Id can reach 1 / (n UT) = 30.93 /V at most
    if fails:
        with pytest.raises(split.SplitError, match="outside 0 to 1"):
            split.inversion(gm_id, 1.25, 27.0)
    else:
        assert split.inversion(gm_id, 1.25, 27.0)[1] >= 0


# ------------------------------------------------------------------------------
# Parts of the netlist
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cell():
    text = split.CELL.read_text()
    return text, split.devices(text)


def test_parts_hold_the_cell(cell):
    _, found = cell
    counts = {}
    for device in found:
        counts[split.part_of(device)] = counts.get(split.part_of(device), 0) + 1
    assert counts == {"core_pair": 5, "core_mirror": 8, "rs": 8, "cascodes": 8, "startup": 16, "p_copy": 2,
                      "r_sink_leg": 4, "n_copy": 16, "r_source_leg": 4, "sink_reference": 4, "sink_outputs": 64,
                      "source_reference": 8, "source_outputs": 64, "switches": 148, None: 24}


def test_bank_fingers_reach_their_outputs(cell):
    _, found = cell
    bottom = {d.name: d.drain for d in found if d.subckt == "cgm_bias_sinks" and d.name.startswith("xmb")}
    cascode = {d.name: d.drain for d in found if d.subckt == "cgm_bias_sinks" and d.name.startswith("xmc")}
    assert bottom["xmb1"] == cascode["xmc1"] == "ISNK1"
    assert bottom["xmb17"] == cascode["xmc17"] == "VBNO"
    assert bottom["xmb34"] == "ISNK1"
    mn1 = [d for d in found if d.subckt == "cgm_bias_core" and d.drain == "ND1"]
    assert [d.path for d in mn1] == ["xdut.xcore.xma0"]


@pytest.mark.parametrize("on", ["sink_reference", "core_pair", "switches"])
def test_variant_switches_off_every_other_device(cell, on):
    text, found = cell
    written = split.variant(text, found, on)
    subckts = split.statements(written)
    lines = written.splitlines()
    for device in found:
        statement = next(s for s in subckts[device.subckt][1] if s.name == device.name)
        off = lines[statement.last].rstrip().endswith("mm_ok=0")
        assert off == (split.part_of(device) != on), device.path
    bare = [line.rstrip() for line in written.replace(" mm_ok=0", "").splitlines()]
    assert bare == [line.rstrip() for line in text.splitlines()]


def test_all_parts_is_the_cell_and_none_switches_every_device_off(cell):
    text, found = cell
    assert split.variant(text, found, split.ALL) == text
    kit = sum(1 for s in split.statements(text).values() for x in s[1] if x.model in split.KIT)
    assert split.variant(text, found, split.NONE).count(" mm_ok=0") == kit


def test_device_in_no_part_fails():
    text = (".subckt cgm_bias VDD VSS\nxextra VDD VDD VSS VSS\n+ cgm_bias_extra\n.ends\n"
            ".subckt cgm_bias_extra D G S B\nxm0\n+ D G S B\n+ sg13_lv_nmos\n+ w='1u' l='1u'\n.ends\n")
    with pytest.raises(split.SplitError, match=r"xdut.xextra.xm0 \(cgm_bias_extra, drain VDD\) lies in 0 parts"):
        split.part_of(split.devices(text)[0])


@pytest.mark.parametrize("text, message", [
    (".subckt cgm_bias A B\nE1 A B A B 2\n.ends\n",                "is not read"),
    ("R1 A B 1k\n.subckt cgm_bias A B\n.ends\n",                    "is not read"),
    (".subckt cgm_bias A B\nx1 A B nokit_device\n.ends\n",         "neither a subcircuit"),
    (".subckt other A B\n.ends\n",                                  "defines no cgm_bias"),
    (".subckt cgm_bias A B\nx1 A B A B sg13_lv_nmos w=1u\n",        "has no .ends")])
def test_unread_netlist_fails(text, message):
    with pytest.raises(split.SplitError, match=message):
        split.devices(text)


@pytest.mark.parametrize("where", ["last", "first"])
def test_device_with_its_own_mm_ok_fails(cell, where):
    text, _ = cell
    if where == "last":
        changed = text.replace("+ w='47u' l='14u' ng='4' m='1' ", "+ w='47u' l='14u' ng='4' m='1' mm_ok=1", 1)
    else:
        changed = text.replace("+ sg13_lv_nmos\n+ w='47u'", "+ sg13_lv_nmos mm_ok=1\n+ w='47u'", 1)
    assert changed != text
    with pytest.raises(split.SplitError, match="sets mm_ok already"):
        split.variant(changed, split.devices(changed), "rs")
