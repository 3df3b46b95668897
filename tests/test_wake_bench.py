# ==============================================================================
# tests/test_wake_bench.py  Power-down and wake benches and wake_post
# ==============================================================================

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ribstrand import opcheck
from ribstrand.spice import run_deck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wake_post  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "cgm_bias_pd_standin.spice"

# synthetic runs: PD rises at 1 us, falls from 9.999 us to 10 us, 5 us window
START, END, RELEASE = 1.0, 9.999, 10.0
TIMES = sorted({round(0.01 * k, 6) for k in range(1501)} | {START + 0.001, END})
NET_LEVELS = {"vbn": 0.28, "vbp": 0.74, "vbnc": 0.50, "vbno": 0.30, "vbpc": 0.60, "vbpo": 0.76}


def output(after, reference: float = 10.0) -> list:
    """The reference before PD, nothing while PD is up, and after(us from release) from the release."""
    values = []
    for t in TIMES:
        if t <= START:
            values.append(reference)
        elif t < RELEASE:
            values.append(0.0)
        else:
            values.append(after(t - RELEASE))
    return values


def recovery(a: float, tau: float, reference: float = 10.0) -> list:
    return output(lambda s: reference * (1 - a * math.exp(-s / tau)), reference)


def step_to(share: float, at: float = 1.0, reference: float = 10.0) -> list:
    """Half the reference until at us after the release, then share of it."""
    return output(lambda s: reference * (0.5 if s < at else share), reference)


def write_run(folder: Path, waves: dict = None, nets: dict = None, references: dict = None) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    waves, nets, references = waves or {}, nets or {}, references or {}
    log = "".join(f"ref_{name}_ua = {references.get(name, 10.0)}\n" for name in wake_post.OUTPUTS)
    log += f"pd_start_us = {START}\npd_end_us = {END}\nrelease_us = {RELEASE}\nwindow_us = 5\n"
    (folder / "run.log").write_text(log)
    columns = [waves.get(name) or output(lambda s: 10.0) for name in wake_post.OUTPUTS]
    columns += [nets.get(name) or [NET_LEVELS[name]] * len(TIMES) for name in wake_post.NETS]
    lines = ["time " + " ".join(wake_post.OUTPUTS + wake_post.NETS)]
    for k, t in enumerate(TIMES):
        lines.append(" ".join(f"{v:.8e}" for v in [t * 1e-6] + [column[k] for column in columns]))
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")
    return folder


def run_post(folder: Path, bench: str = "wake"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wake_post.py"), bench],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def figures(stdout: str) -> dict:
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


# ------------------------------------------------------------------------------
# Time within a band
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("band, share, inside", [
    (0.10, 0.901, True), (0.10, 0.899, False), (0.10, 1.099, True), (0.10, 1.101, False),
    (0.02, 0.981, True), (0.02, 0.979, False), (0.02, 1.019, True), (0.02, 1.021, False)])
def test_either_side_of_each_band(band, share, inside):
    value = wake_post.time_within(TIMES, step_to(share), 10.0, RELEASE, band)
    assert value == pytest.approx(1.0 if inside else 5.0, abs=0.01)


def test_overshoot_counts_the_last_crossing_from_above():
    values = output(lambda s: 12.0 if s < 2.0 else 10.0)
    assert wake_post.time_within(TIMES, values, 10.0, RELEASE, 0.10) == pytest.approx(1.995, abs=1e-6)


def test_never_settling_reads_the_window():
    values = output(lambda s: 8.5)
    assert wake_post.time_within(TIMES, values, 10.0, RELEASE, 0.10) == pytest.approx(5.0)


def test_always_settled_reads_zero(tmp_path):
    steady = [10.0] * len(TIMES)
    write_run(tmp_path, {name: steady for name in wake_post.OUTPUTS})
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["wake_us"] == 0.0
    assert figures(done.stdout)["settle_us"] == 0.0


@pytest.mark.parametrize("reference", [0.0, -10.0, float("nan")])
def test_reference_not_positive_fails(reference):
    with pytest.raises(wake_post.PostError):
        wake_post.time_within(TIMES, step_to(1.0), reference, RELEASE, 0.10)


def test_exponential_recovery_against_hand_calculation(tmp_path):
    a, tau = 0.6, 0.8
    write_run(tmp_path, {"isrc2": recovery(a, tau)})
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    print(f"wake_us: hand {tau * math.log(a / 0.1):.5f}, measured {found['wake_us']}")
    print(f"settle_us: hand {tau * math.log(a / 0.02):.5f}, measured {found['settle_us']}")
    assert found["wake_us"] == pytest.approx(tau * math.log(a / 0.1), rel=1e-3)
    assert found["settle_us"] == pytest.approx(tau * math.log(a / 0.02), rel=1e-3)


# ------------------------------------------------------------------------------
# Slowest output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [("isnk1", "isrc4"), ("isrc4", "isnk1")])
def test_slowest_in_both_orders(tmp_path, slow, fast):
    write_run(tmp_path, {slow: recovery(0.5, 1.0), fast: recovery(0.5, 0.3)})
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[:4] == [f"wake_us = {math.log(5):.6g}", f"* wake_us slowest {slow}",
                         f"settle_us = {math.log(25):.6g}", f"* settle_us slowest {slow}"]


@pytest.mark.parametrize("first, second", [("isnk2", "isrc3"), ("isrc3", "isnk2")])
def test_each_band_picks_its_own_slowest(tmp_path, first, second):
    # first starts 90 % off and recovers with 0.5 us, second 20 % off with 1 us
    write_run(tmp_path, {first: recovery(0.9, 0.5), second: recovery(0.2, 1.0)})
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert f"* wake_us slowest {first}" in done.stdout
    assert f"* settle_us slowest {second}" in done.stdout
    found = figures(done.stdout)
    assert found["wake_us"] == pytest.approx(0.5 * math.log(9), rel=1e-3)
    assert found["settle_us"] == pytest.approx(math.log(10), rel=1e-3)


# ------------------------------------------------------------------------------
# Droop
# ------------------------------------------------------------------------------

def held(level: float, entry_step: float, end_level: float, release_step: float) -> list:
    """level before PD, a step at the entry, a drift to end_level at END, a step at the release."""
    values = []
    for t in TIMES:
        if t <= START:
            values.append(level)
        elif t <= END:
            share = (t - START - 0.001) / (END - START - 0.001)
            values.append(level + entry_step + (end_level - level - entry_step) * max(0.0, share))
        else:
            values.append(end_level + release_step + 0.05 * (t - RELEASE))
    return values


def test_droop_against_hand_calculation(tmp_path):
    # VBN: 0.28 V, 10 mV down at the entry, 0.25 V at the end, 20 mV more at the release
    # VBP: 0.74 V, 5 mV up at the entry, 0.80 V at the end, 30 mV back at the release
    nets = {"vbn": held(0.28, -0.010, 0.25, -0.020), "vbp": held(0.74, 0.005, 0.80, -0.030)}
    write_run(tmp_path, nets=nets)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["droop_vbn_mv"] == pytest.approx(-30.0, abs=1e-4)
    assert found["droop_vbp_mv"] == pytest.approx(60.0, abs=1e-4)
    assert found["droop_vbno_mv"] == 0.0
    assert [name for name in found if name.startswith("droop_")] == [f"droop_{n}_mv" for n in wake_post.NETS]


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def rewrite(path: Path, change):
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


def garble(folder: Path, how: str):
    log, waves = folder / "run.log", folder / "wake.txt"
    if how == "no_log":
        log.unlink()
    elif how == "no_references":
        rewrite(log, lambda lines: [line for line in lines if not line.startswith("ref_")])
    elif how == "reference_word":
        rewrite(log, lambda lines: [line.replace("10.0", "abc") if "isnk2" in line else line for line in lines])
    elif how == "reference_twice":
        rewrite(log, lambda lines: lines + ["ref_isrc3_ua = 10.0"])
    elif how == "reference_zero":
        rewrite(log, lambda lines: [line.replace("10.0", "0") if "isrc1" in line else line for line in lines])
    elif how == "not_at_working_point":
        rewrite(log, lambda lines: [line.replace("10.0", "11.0") if "isnk3" in line else line for line in lines])
    elif how == "no_release":
        rewrite(log, lambda lines: [line for line in lines if not line.startswith("release_us")])
    elif how == "release_past_the_data":
        rewrite(log, lambda lines: [("release_us = 16.0" if line.startswith("release_us") else line) for line in lines])
    elif how == "edges_out_of_order":
        rewrite(log, lambda lines: [line.replace(str(END), "0.5") for line in lines])
    elif how == "short_window":
        rewrite(waves, lambda lines: lines[:-2])
    elif how == "missing":
        waves.unlink()
    elif how == "net_renamed":
        rewrite(waves, lambda lines: [lines[0].replace("vbpo", "vbpx")] + lines[1:])
    elif how == "outputs_only":
        rewrite(waves, lambda lines: [" ".join(line.split()[:9]) for line in lines])
    elif how == "word":
        rewrite(waves, lambda lines: lines[:40] + [lines[40].replace(lines[40].split()[3], "abc")] + lines[41:])
    elif how == "nan":
        rewrite(waves, lambda lines: lines[:40] + [lines[40].replace(lines[40].split()[3], "nan")] + lines[41:])
    elif how == "empty":
        waves.write_text("")
    elif how == "step_too_small":
        rewrite(log, lambda lines: lines + ['doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, '
                                            'timestep = 1.25e-18: trouble with node "xdut.vbno"'])
    elif how == "aborted":
        rewrite(log, lambda lines: lines + ["run simulation(s) aborted"])


FAILURES = {
    "no_log":                "run.log is missing",
    "no_references":         "ref_isnk1_ua printed 0 times",
    "reference_word":        "ref_isnk2_ua printed 1 times or not as a number",
    "reference_twice":       "ref_isrc3_ua printed 2 times",
    "reference_zero":        "ref_isrc1_ua = 0.0 is not positive",
    "not_at_working_point":  "isnk3 carries 10 uA when PD rises",
    "no_release":            "PD is never released",
    "release_past_the_data": "past the end of wake.txt",
    "edges_out_of_order":    "out of order",
    "short_window":          "short of 5.0 us",
    "missing":               "wake.txt is missing",
    "net_renamed":           "does not hold the columns",
    "outputs_only":          "does not hold the columns",
    "word":                  "is not numbers",
    "nan":                   "holds nan",
    "empty":                 "too few",
    "step_too_small":        "ngspice stopped the run short: doAnalyses: TRAN:  Timestep too small",
    "aborted":               "ngspice stopped the run short: run simulation(s) aborted",
}


@pytest.mark.parametrize("how", list(FAILURES))
def test_missing_or_garbled_input_fails(tmp_path, how):
    garble(write_run(tmp_path), how)
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert FAILURES[how] in done.stderr
    assert "wake_us" not in done.stdout


def test_window_of_exactly_five_us_passes(tmp_path):
    done = run_post(write_run(tmp_path))
    assert done.returncode == 0, done.stderr


def test_wrong_bench_name_fails(tmp_path):
    write_run(tmp_path)
    assert run_post(tmp_path, "nokit").returncode == 2


# ------------------------------------------------------------------------------
# Decks on the stand-in for cgm_bias
# ------------------------------------------------------------------------------

def standin_run(bench: str, folder: Path, vdd: float = 1.2, params: dict = None) -> tuple:
    """The log and run folder of a deck on the stand-in, at tt and 27 C."""
    params = params or {}
    text = opcheck.deck_text(ROOT / "benches" / bench, "tt", 27.0, vdd, params=params, cell=STANDIN)

    # The values are repeated after the deck, as signoff does, so that they win over its defaults.
    body, _, _ = text.rpartition(".end")
    text = body + "".join(f".param {name}={value}\n" for name, value in params.items()) + ".end\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / bench).write_text(text)
    log = run_deck(folder / bench, folder / "run")
    (folder / "run" / "run.log").write_text(log)
    return log, folder / "run"


@pytest.mark.parametrize("vdd, vsink, greatest", [(1.2, 0.95, "isnk4"), (1.2, 1.1, "isnk3"), (1.32, 0.95, "isnk4")])
def test_pd_deck_on_the_standin(tmp_path, vdd, vsink, greatest):
    log, _ = standin_run("pd.sp", tmp_path, vdd, {"vsink": vsink})
    found = opcheck.figures_of(log)

    # leaks of the stand-in: 12 Mohm supply, ISNK3 9.5 Mohm to VSS, ISNK4 1.25 Mohm to VDD, sources 95 Mohm
    isnk4 = -(vdd - vsink) / 1.25
    isnk3 = vsink / 9.5
    iq = vdd / 12 + (vdd - vsink) / 1.25 + 4 * (vdd - 0.25) / 95
    assert found["iq_ua"] == pytest.approx(iq, rel=1e-4)
    assert found["isnk4_ua"] == pytest.approx(isnk4, rel=1e-4)
    assert found["isnk3_ua"] == pytest.approx(isnk3, rel=1e-4)
    assert found["iout_max_ua"] == pytest.approx(abs(found[f"{greatest}_ua"]), rel=1e-6)
    assert found["iout_max_ua"] == pytest.approx(max(abs(isnk4), isnk3), rel=1e-4)


def timesteps(path: Path, begin: float, end: float) -> list:
    times = [float(line.split()[0]) * 1e6 for line in path.read_text().splitlines()[1:]]
    return [b - a for a, b in zip(times, times[1:]) if a >= begin - 1e-9 and b <= end + 1e-9], times


@pytest.mark.parametrize("pd_us", [10, 1000])
def test_wake_deck_on_the_standin(tmp_path, pd_us):
    began = time.monotonic()
    log, run = standin_run("wake.sp", tmp_path, params={"pd_us": pd_us})
    print(f"wake.sp on the stand-in with a {pd_us} us hold: {time.monotonic() - began:.2f} s")
    found = opcheck.figures_of(log)
    end, release = 1.001 + pd_us, 1.002 + pd_us
    assert (found["pd_start_us"], found["pd_end_us"], found["release_us"]) == pytest.approx((1.0, end, release))

    # time grid: under 10 ns at the entry and from 50 ns before the release, growing to 1 us in the hold
    entry_steps, times = timesteps(run / "wake.txt", 0.95, 1.4)
    wake_steps, _ = timesteps(run / "wake.txt", end - 0.05, release + 5.0)
    hold_steps, _ = timesteps(run / "wake.txt", 1.4, end - 0.05)
    assert max(entry_steps) < 0.010 and sum(entry_steps) == pytest.approx(0.45, abs=0.011)
    assert max(wake_steps) < 0.010 and times[-1] == pytest.approx(release + 5.0, abs=1e-6)
    assert max(hold_steps) == pytest.approx(1.0, abs=1e-6)
    for edge in (1.0, 1.001, end, release):
        assert min(abs(t - edge) for t in times) < 1e-6

    # PD edges: ISNK1 keeps only its 19 Mohm leak from the end of the rise to the start of the fall
    times, waves, nets = wake_post.read_waves(run / "wake.txt")
    leak = 0.6 / 19
    assert wake_post.value_at(times, waves["isnk1"], 1.0) == pytest.approx(10.0 + leak, rel=1e-4)
    assert wake_post.value_at(times, waves["isnk1"], 1.001) == pytest.approx(leak, rel=1e-3)
    assert wake_post.value_at(times, waves["isnk1"], end) == pytest.approx(leak, rel=1e-3)

    # hand calculation: VBN falls with 14.427 us and comes back with 1 us; ISNK4 loses 0.48 uA to its leak
    a = 1 - math.exp(-pd_us / 14.427)
    hand = {"wake_us": math.log(a * 10 / (0.1 * 9.52)), "settle_us": math.log(a * 10 / (0.02 * 9.52)),
            "droop_vbn_mv": -280 * a, "droop_vbp_mv": 460 * (1 - math.exp(-pd_us / 10.0))}
    done = subprocess.run([sys.executable, "benches/wake_post.py", "wake"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(run)))
    assert done.returncode == 0, done.stderr
    measured = figures(done.stdout)
    for name, value in hand.items():
        print(f"{name}: hand {value:.5g}, measured {measured[name]:.5g}")
        assert measured[name] == pytest.approx(value, rel=2e-3)
    assert "* wake_us slowest isnk4" in done.stdout and "* settle_us slowest isnk4" in done.stdout
    assert abs(measured["droop_vbno_mv"]) < 1e-6
