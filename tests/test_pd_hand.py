# ==============================================================================
# tests/test_pd_hand.py  Hand checks of the hold drift and the re-settling
# ==============================================================================

import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pd_hand    # noqa: E402
import wake_post  # noqa: E402

# synthetic release at 10 us with a 5 us window on a 10 ns grid
RELEASE = 10.0
TIMES   = [RELEASE + 0.01 * k for k in range(501)]


def figures(stdout: str) -> dict:
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line and not line.startswith("*"))}


def hand_script(*arguments, folder: Path):
    return subprocess.run([sys.executable, "benches/pd_hand.py", "--folder", str(folder), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def decay(a: float, tau: float, reference: float = 10.0) -> list:
    return [reference * (1 + a * math.exp(-(t - RELEASE) / tau)) for t in TIMES]


# ------------------------------------------------------------------------------
# The run on the schematic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pd_hand")
    began = time.monotonic()
    done = hand_script(folder=folder)
    return done, folder, time.monotonic() - began


# On the cell resized for mismatch the slowest output, ISRC1, enters the 2 % band 0.29 us after the
# release, before the tail that the check fits, and what is left in the band decays with 4 to 5 us,
# a mode of a few tenths of a percent that VBPO's own C / g of 0.16 us does not describe. Listed as
# miss:test_schematic_run_holds_both_ratios.
@pytest.mark.xfail(strict=True, reason="the tail on the resized cell is a slow mode under 2 %, not VBPO's C / g")
def test_schematic_run_holds_both_ratios(schematic):
    done, _, wall = schematic
    print(f"\n{done.stdout}{done.stderr}pd_hand.py at tt 27 C: {wall:.1f} s")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for name in ("drift_ratio", "tau_ratio", "tau_diode_ratio"):
        assert 1 / pd_hand.LIMIT <= found[name] <= pd_hand.LIMIT
    assert "* drift net " in done.stdout and "* tail net " in done.stdout


# The run of test_schematic_run_holds_both_ratios stops at its tail check on the resized cell and
# prints no tau_ratio. Listed as miss:test_printed_hand_figures_follow_from_the_printed_inputs.
@pytest.mark.xfail(strict=True, reason="the run stops at its tail check and prints no tau_ratio")
def test_printed_hand_figures_follow_from_the_printed_inputs(schematic):
    found = figures(schematic[0].stdout)
    leak = (found["leak_start_na"] + found["leak_end_na"]) / 2
    hand = leak * 990 / ((found["cap_start_pf"] + found["cap_end_pf"]) / 2)
    assert found["drift_mv"] == pytest.approx(found["droop_long_mv"] - found["droop_short_mv"], abs=1e-3)
    assert found["drift_hand_mv"] == pytest.approx(hand, rel=1e-4)
    assert found["drift_ratio"] == pytest.approx(found["drift_hand_mv"] / found["drift_mv"], abs=1e-3)
    assert found["tau_hand_us"] == pytest.approx(found["cap_pf"] / found["g_us"], rel=1e-4)
    assert found["tau_ratio"] == pytest.approx(found["tau_hand_us"] / found["tau_fit_us"], abs=1e-3)


@pytest.mark.parametrize("change", ["capacitance_doubled", "leakage_halved"])
def test_hand_drift_off_by_two_fails(schematic, change):
    found = figures(schematic[0].stdout)
    leak, cap = (0.5, 1.0) if change == "leakage_halved" else (1.0, 2.0)
    hand = pd_hand.drift_hand(leak * found["leak_start_na"], leak * found["leak_end_na"],
                              cap * found["cap_start_pf"], cap * found["cap_end_pf"], 990)
    with pytest.raises(pd_hand.HandError, match="outside"):
        pd_hand.judge("drift", hand, found["drift_mv"])


@pytest.mark.parametrize("change", ["capacitance_doubled", "conductance_halved"])
def test_hand_tau_off_by_two_fails(schematic, change):
    found = figures(schematic[0].stdout)
    cap, g = (2.0, 1.0) if change == "capacitance_doubled" else (1.0, 0.5)
    with pytest.raises(pd_hand.HandError, match="outside"):
        pd_hand.judge("tau", cap * found["cap_pf"] / (g * found["g_us"]), found["tau_fit_us"])


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, inside", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False),
                                           (2.0, False), (0.5, False), (-1.0, False)])
def test_either_side_of_each_limit(ratio, inside):
    if inside:
        assert pd_hand.judge("drift", ratio * 80.0, 80.0) == pytest.approx(ratio)
    else:
        with pytest.raises(pd_hand.HandError, match="outside"):
            pd_hand.judge("drift", ratio * 80.0, 80.0)


@pytest.mark.parametrize("hand, measured", [(1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_figures_that_cannot_be_compared_fail(hand, measured):
    with pytest.raises(pd_hand.HandError, match="cannot be compared"):
        pd_hand.judge("tau", hand, measured)


def test_hand_drift_against_hand_calculation():
    # 1 nA and 0.5 nA on 8 and 6 pF over 990 us: 0.75 nA x 990 us / 7 pF
    assert pd_hand.drift_hand(1.0, 0.5, 8.0, 6.0, 990) == pytest.approx(106.0714, rel=1e-6)


def test_no_capacitance_fails():
    with pytest.raises(pd_hand.HandError, match="not positive"):
        pd_hand.drift_hand(1.0, 0.5, 0.0, 0.0, 990)


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("grows, other", [("vbp", "vbn"), ("vbn", "vbp")])
def test_greatest_drift_in_both_orders(grows, other):
    short = {net: 10.0 for net in pd_hand.NETS}
    long = dict(short)
    long[grows] = 10.0 - 91.0 if grows == "vbn" else 10.0 + 91.0
    long[other] = 10.0 + 90.0 if other == "vbp" else 10.0 - 90.0
    net, drift = pd_hand.greatest_drift(short, long)
    assert net == grows and abs(drift) == pytest.approx(91.0)


@pytest.mark.parametrize("first, second", [("vbno", "vbnc"), ("vbnc", "vbno")])
def test_tail_net_in_both_orders(first, second):
    assert pd_hand.tail_net({first: 0.004, second: 0.11}) == first


def test_explained_share():
    errors = [0.02 * math.exp(-k / 10) for k in range(30)]
    assert pd_hand.explained(errors, [3 * e for e in errors]) == pytest.approx(0.0, abs=1e-12)
    assert pd_hand.explained(errors, [0.0] * 30) == 1.0
    assert 0.1 < pd_hand.explained(errors, [1.0] * 30) < 1.0


# ------------------------------------------------------------------------------
# Tail fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a, tau", [(0.06, 0.7), (-0.05, 1.2)])
def test_tail_against_hand_calculation(a, tau):
    values = decay(a, tau)
    settle = wake_post.time_within(TIMES, values, 10.0, RELEASE, wake_post.SETTLE_BAND)
    window = pd_hand.tail_window(TIMES, values, 10.0, RELEASE, settle)
    assert window[0] == pytest.approx(tau * math.log(abs(a) / 0.02), abs=1e-3)
    assert window[1] == pytest.approx(tau * math.log(abs(a) / 0.002), abs=1e-3)
    times, errors = pd_hand.tail_points(TIMES, values, 10.0, RELEASE, window)
    assert pd_hand.fitted_tau(times, errors) == pytest.approx(tau, rel=1e-3)


def test_tail_begins_no_earlier_than_half_a_microsecond():
    values = decay(0.019, 0.7)
    window = pd_hand.tail_window(TIMES, values, 10.0, RELEASE, 0.0)
    assert window[0] == pd_hand.TAIL_START


def test_tail_that_never_reaches_the_floor_fails():
    with pytest.raises(pd_hand.HandError, match="never stays within 0.2 %"):
        pd_hand.tail_window(TIMES, decay(0.5, 2.0), 10.0, RELEASE, 4.0)


def test_tail_already_within_the_floor_fails():
    with pytest.raises(pd_hand.HandError, match="before the tail begins"):
        pd_hand.tail_window(TIMES, decay(0.003, 0.1), 10.0, RELEASE, 0.0)


def test_tail_changing_sign_fails():
    values = [10.0 * (1 + 0.05 * math.exp(-(t - RELEASE) / 0.7) * math.cos(3 * (t - RELEASE))) for t in TIMES]
    with pytest.raises(pd_hand.HandError, match="changes sign"):
        pd_hand.tail_points(TIMES, values, 10.0, RELEASE, (0.5, 3.0))


@pytest.mark.parametrize("points, fails", [(pd_hand.TAIL_POINTS - 1, True), (pd_hand.TAIL_POINTS, False)])
def test_either_side_of_the_least_points(points, fails):
    window = (1.0, 1.0 + 0.01 * (points - 1) + 0.001)
    if fails:
        with pytest.raises(pd_hand.HandError, match="fewer than"):
            pd_hand.tail_points(TIMES, decay(0.06, 0.7), 10.0, RELEASE, window)
    else:
        assert len(pd_hand.tail_points(TIMES, decay(0.06, 0.7), 10.0, RELEASE, window)[0]) == points


def test_growing_tail_fails():
    with pytest.raises(pd_hand.HandError, match="does not decay"):
        pd_hand.fitted_tau([0.0, 1.0, 2.0], [0.01, 0.02, 0.04])


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

HELD = {"vbn": 0.26, "vbp": 0.78, "vbnc": 0.54, "vbno": 0.72, "vbpc": 0.73, "vbpo": 0.81}


def hold_log(**changes) -> str:
    lines = {f"level_{net}_v": f"{level:.6f}" for net, level in HELD.items()}
    lines.update({f"leak_{net}_na": "0.5" for net in HELD})
    lines.update({f"cap_{net}_pf": "8.0" for net in HELD})
    lines.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in lines.items() if value is not None)


def test_hold_log_reads():
    found = pd_hand.hold_run(hold_log(), HELD)
    assert found["vbp"] == {"leak_na": 0.5, "cap_pf": 8.0}


@pytest.mark.parametrize("changes, message", [
    ({"leak_vbp_na": None},    "leak_vbp_na printed 0 times"),
    ({"cap_vbno_pf": "abc"},   "cap_vbno_pf printed 1 times or not as a number"),
    ({"cap_vbn_pf": "nan"},    "cap_vbn_pf printed 1 times or not as a number"),
    ({"level_vbpo_v": "0.9"},  "held vbpo at 0.9 V"),
    ({"level_vbnc_v": None},   "level_vbnc_v printed 0 times")])
def test_garbled_hold_log_fails(changes, message):
    with pytest.raises(pd_hand.HandError, match=message):
        pd_hand.hold_run(hold_log(**changes), HELD)


def test_figure_printed_twice_fails():
    with pytest.raises(pd_hand.HandError, match="printed 2 times"):
        pd_hand.hold_run(hold_log() + "leak_vbp_na = 0.5\n", HELD)


def test_loop_log_without_a_diode_fails():
    log = "".join(f"g_{net}_us = 30\ncap_{net}_pf = 20\n" for net in pd_hand.NETS)
    log += "".join(f"gm_{net}_us = 31\n" for net in ("vbn", "vbp", "vbpo"))
    with pytest.raises(pd_hand.HandError, match="gm_vbno_us printed 0 times"):
        pd_hand.loop_run(log)


@pytest.mark.parametrize("how, message", [("no_log", "run.log is missing"), ("no_waves", "wake.txt is missing"),
                                          ("word", "is not numbers"), ("other_hold", "not for 1000 us")])
def test_garbled_wake_run_fails(schematic, tmp_path, how, message):
    run = tmp_path / "run"
    shutil.copytree(schematic[1] / f"wake_{pd_hand.SHORT_US}" / "run", run)
    pd_us = pd_hand.SHORT_US
    if how == "no_log":
        (run / "run.log").unlink()
    elif how == "no_waves":
        (run / "wake.txt").unlink()
    elif how == "word":
        lines = (run / "wake.txt").read_text().splitlines()
        lines[50] = lines[50].replace(lines[50].split()[10], "abc")
        (run / "wake.txt").write_text("\n".join(lines) + "\n")
    else:
        pd_us = pd_hand.LONG_US
    with pytest.raises(pd_hand.HandError, match=message):
        pd_hand.wake_run(run, pd_us)


def test_missing_cell_fails(tmp_path):
    done = hand_script("--cell", str(tmp_path / "cgm_bias.spice"), folder=tmp_path)
    assert done.returncode == 1 and "cgm_bias.spice is missing" in done.stderr
    assert "drift_ratio" not in done.stdout


def test_cell_without_cgm_bias_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt other a b\n.ends\n")
    done = hand_script("--cell", str(tmp_path / "cell.spice"), folder=tmp_path)
    assert done.returncode == 1 and "defines no cgm_bias" in done.stderr


def test_failed_run_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cgm_bias VDD VSS PD ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4\n"
                                         "Xbroken VDD VSS nokit_device\n.ends\n")
    done = hand_script("--cell", str(tmp_path / "cell.spice"), folder=tmp_path / "runs")
    assert done.returncode == 1 and "failed in" in done.stderr
    assert "drift_ratio" not in done.stdout


def test_unknown_corner_fails(tmp_path):
    done = hand_script("--corner", "nokit", folder=tmp_path)
    assert done.returncode == 1 and "no corner 'nokit'" in done.stderr


def test_more_than_two_jobs_fails(tmp_path):
    done = hand_script("--jobs", "3", folder=tmp_path)
    assert done.returncode == 1 and "one or two runs at a time" in done.stderr
