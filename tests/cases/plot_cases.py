# ==============================================================================
# tests/cases/plot_cases.py  Run folders written for the datasheet plots
# ==============================================================================

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import settle_post  # noqa: E402
import wake_post    # noqa: E402
from ribstrand.views.plots import CORNERS, OUTPUTS, TEMPS  # noqa: E402

RELEASE  = 1.0            # us
WINDOW   = 60.0           # us
SETTLE   = 2.5            # us of the rise's time constant
SEED     = 16

# wake run: PD rises at 1 us, falls over 1 ns after 1000 us of hold, 5 us window
PD_START   = 1.0
PD_END     = 1001.001
PD_RELEASE = 1001.002
PD_WINDOW  = 5.0
WAKE_ERROR = 0.5          # of the working point, at the release
WAKE_TAU   = 0.4          # us
NET_LEVELS = {"vbn": 0.28, "vbp": 0.74, "vbnc": 0.50, "vbno": 0.30, "vbpc": 0.60, "vbpo": 0.76}


def _table(path: Path, names: list, rows) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def current(temp: float) -> float:
    """10 uA at 27 C, rising 3 % a decade of degrees, so the temperatures draw apart."""
    return 10.0 * (1 + 0.003 * (temp - 27))


def _values(runs: Path, rows: list) -> Path:
    path = runs / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)
    return path


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def write_tt(runs: Path) -> Path:
    """Supply and compliance sweeps at tt, each output a little apart from the next."""
    for temp in TEMPS:
        base = current(temp)
        vdd = np.arange(1.08, 1.3201, 0.01)
        rows = [[v] + [base * (1 + 0.01 * (v - 1.2)) + 0.001 * k for k in range(8)] + [base] for v in vdd]
        _table(runs / "spec" / "supply" / f"tt_temp_{temp}" / "supply.txt", ["v-sweep"] + OUTPUTS + ["ibias"], rows)
        folder = runs / "spec" / "compliance" / f"tt_temp_{temp}"
        for k in range(1, 5):
            sweep = np.arange(0.35, 0.9501, 0.01)
            _table(folder / f"sink{k}.txt", ["v-sweep", "isnk"], [[v, base * (1 + 0.01 * (v - 0.65))] for v in sweep])
            sweep = np.arange(0.25, 0.8501, 0.01)
            _table(folder / f"source{k}.txt", ["v-sweep", "isrc"], [[v, base * (1 - 0.01 * (v - 0.55))] for v in sweep])
    return runs


def write_op(runs: Path) -> Path:
    """gm_rs at every corner and temperature in values.csv."""
    rows = [["gm_rs", f"{corner} temp={temp}", 0.98 - 0.0001 * temp - 0.002 * n, "", "layout"]
            for n, corner in enumerate(CORNERS) for temp in TEMPS]
    _values(runs, rows)
    return runs


def startup_folder(runs: Path, spelled: str = "{:g}") -> Path:
    """signoff spells the ramp and temperature as they were given: 1 and 125, or 1.0 and 125.0."""
    ramp, temp = spelled.format(1.0), spelled.format(125.0)
    return runs / "spec" / "startup" / f"ff_wcs_ramp_us_{ramp}_temp_{temp}"


def rise(times, tau: float):
    return np.where(times < RELEASE, 0.0, 1 - np.exp(-(times - RELEASE) / tau))


def write_startup(runs: Path, slow: str = None, spelled: str = "{:g}") -> Path:
    """Every output rising from zero after the ramp, slow at half the rate, and values.csv holding the settle time."""
    folder = startup_folder(runs, spelled)
    folder.mkdir(parents=True, exist_ok=True)
    reference = current(125)
    times = np.arange(0.0, RELEASE + WINDOW + 1e-9, 0.05)
    waves = {name: reference * rise(times, 2 * SETTLE if name == slow else SETTLE) * (1 + 0.001 * k)
             for k, name in enumerate(OUTPUTS)}
    _table(folder / "startup.txt", ["time"] + OUTPUTS, [[t * 1e-6] + [waves[n][i] for n in OUTPUTS] for i, t in enumerate(times)])
    log = [f"ref_{name}_ua = {reference * (1 + 0.001 * k):.6g}" for k, name in enumerate(OUTPUTS)]
    (folder / "run.log").write_text("\n".join(log + [f"release_us = {RELEASE}", f"window_us = {WINDOW}"]) + "\n")

    read_times, read_waves = settle_post.read_waves(folder / "startup.txt")
    settle = max(settle_post.settle_time(read_times, read_waves[name], reference * (1 + 0.001 * k), RELEASE)
                  for k, name in enumerate(OUTPUTS))
    where = f"ff_wcs ramp_us={spelled.format(1.0)} temp={spelled.format(125.0)}"
    _values(runs, [["startup_ramp", where, settle, "us", "layout"]])
    return runs


def write_mc(runs: Path, samples: int = 300) -> Path:
    """Normal samples of every output from a fixed seed, and their sigma/mean in values.csv."""
    generator = np.random.default_rng(SEED)
    draws = {name: 10.0 + 0.09 * generator.standard_normal(samples) for name in OUTPUTS}
    for k in range(samples):
        folder = runs / "spec" / "mc" / f"tt_sample_{k + 1}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("".join(f"{name}_ua = {float(draws[name][k])!r}\n" for name in OUTPUTS))
    _values(runs, [[f"mismatch_{name[1:]}", f"tt, sigma/mean of {samples} samples",
                    float(np.std(draws[name], ddof=1) / np.mean(draws[name])), "", "layout"] for name in OUTPUTS])
    return runs


def wake_folder(runs: Path) -> Path:
    return runs / "spec" / "wake" / "ss_wcs_pd_us_1000_temp_125"


def write_wake(runs: Path, slow: str = None, slower: float = 2.0) -> Path:
    """Every output off over the hold and back as 1 - a exp(-t / tau), slow at slower times tau; the
    held nets drifting over the hold; values.csv holding the wake and settle times of wake_post."""
    folder = wake_folder(runs)
    folder.mkdir(parents=True, exist_ok=True)
    reference = current(125)
    times = np.concatenate([np.arange(0.0, PD_END, 0.5), [PD_START + 0.001, PD_END, PD_RELEASE],
                            PD_RELEASE + np.arange(0.005, PD_WINDOW + 1e-9, 0.005)])
    times = np.unique(np.round(times, 6))
    after = times - PD_RELEASE
    held = (times > PD_START) & (times < PD_RELEASE)
    waves = {}
    for k, name in enumerate(OUTPUTS):
        tau = slower * WAKE_TAU if name == slow else WAKE_TAU
        level = reference * (1 + 0.001 * k)
        back = level * (1 - WAKE_ERROR * np.exp(-np.clip(after, 0, None) / tau))
        waves[name] = np.where(times <= PD_START, level, np.where(held, 0.0, back))
    drift = np.clip((times - PD_START) / (PD_END - PD_START), 0, 1)
    nets = {net: level + 0.2 * drift * (1 if k % 2 else -1) for k, (net, level) in enumerate(NET_LEVELS.items())}
    _table(folder / "wake.txt", ["time"] + OUTPUTS + wake_post.NETS,
           [[t * 1e-6] + [waves[n][i] for n in OUTPUTS] + [nets[n][i] for n in wake_post.NETS]
            for i, t in enumerate(times)])
    log = [f"ref_{name}_ua = {reference * (1 + 0.001 * k):.6g}" for k, name in enumerate(OUTPUTS)]
    log += [f"pd_start_us = {PD_START}", f"pd_end_us = {PD_END}", f"release_us = {PD_RELEASE}",
            f"window_us = {PD_WINDOW}"]
    (folder / "run.log").write_text("\n".join(log) + "\n")

    figures = dict(line.split(" = ") for line in wake_post.wake(folder) if not line.startswith("*"))
    where = "ss_wcs pd_us=1000 temp=125"
    _values(runs, [["pd_wake", where, float(figures["wake_us"]), "us", "layout"],
                   ["pd_resettle", where, float(figures["settle_us"]), "us", "layout"]])
    return runs
