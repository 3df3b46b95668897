# ==============================================================================
# ribstrand/views/vafit.py  Fit, build and runs of the Verilog-A model
# ==============================================================================

import argparse
import itertools
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ribstrand import opcheck
from ribstrand.spice import SimulationError

ROOT   = Path(__file__).resolve().parents[2]
MODELS = ROOT / "models"
SOURCE = MODELS / "cgm_bias.va"
FIT    = MODELS / "cgm_bias_fit.va"
POINTS = MODELS / "cgm_bias_points.json"
KNEE   = MODELS / "knee.sp"
sys.path.insert(0, str(ROOT / "benches"))
import settle_post  # noqa: E402
import sweep_post   # noqa: E402
import wake_post    # noqa: E402

TEMPS         = (-40.0, 27.0, 125.0)
RAMPS         = (1.0, 10.0)
VDD           = 1.2
VOUT          = 0.6
SINK_EDGE     = 0.35         # lowest headroom of the compliance bench, either kind
TOLERANCE     = 1.0          # % of the transistor-level current, any output at any point
SETTLE_SLIP   = 1.0          # us between the model's settle time and the cell's
SETTLE_MARGIN = 0.5          # us of the same that the fit may use, the rest left to the simulation
INNER         = ("VBN", "VBNC", "VBNO", "SU", "VBP", "VBPC", "VBPO", "PDB", "C1S", "C2S", "M3S", "M4S",
                 "RSB", "RST", "PCD", "RLA", "RLB", "SKS", "SQR")       # nets that the benches name
SINKS         = [f"isnk{k}" for k in range(1, 5)]
SOURCES       = [f"isrc{k}" for k in range(1, 5)]
OUTPUTS       = SINKS + SOURCES

# Power-down and re-settling, fitted to the wake bench at tt and 27 C
WAKE_TEMP     = 27.0
WAKE_HOLD     = 10.0         # us of power-down in the fitted run
WAKE_SPAN     = 5.0          # us after the release
WAKE_STEP     = 0.01         # us, grid of the stored waves
WAKE_SKIP     = 0.025        # us after the release that the fit leaves out
MODES         = 4            # decaying modes of each kind
MODE_TAUS     = np.exp(np.linspace(math.log(0.05), math.log(4.0), 31))     # us
MODE_GAP      = 3            # grid steps at least between two modes of a kind
WAKE_SLIP     = 0.05         # us between the model's wake_us and the cell's
RESETTLE_SLIP = 0.1          # us between the model's settle_us and the cell's
PD_LEAK       = 0.005        # uA, greatest output of the model in power-down


class FitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Transistor-level points
# ------------------------------------------------------------------------------

def _folder(runs: Path, bench: str, temp: float, ramp: float = None) -> Path:
    name = f"tt_ramp_us_{ramp:g}_temp_{temp:g}" if ramp else f"tt_temp_{temp:g}"
    folder = runs / bench / name
    if not folder.is_dir():
        raise FitError(f"{folder} is missing")
    return folder


def _op(folder: Path) -> dict:
    figures = opcheck.figures_of((folder / "run.log").read_text())
    missing = [name for name in [f"{n}_ua" for n in OUTPUTS] + ["iq_ua"] if name not in figures]
    if missing:
        raise FitError(f"{folder} run.log lacks {', '.join(missing)}")
    return {name: figures[f"{name}_ua"] for name in OUTPUTS + ["iq"]}


def _sweep(path: Path, column: str) -> dict:
    table = sweep_post.read_table(path)
    if "v-sweep" not in table or column not in table:
        raise FitError(f"{path} lacks v-sweep or {column}")
    return {"v": table["v-sweep"], "i": table[column]}


def _knees(cell: Path, work: Path) -> dict:
    """Sink 1 and source 1 over the whole supply at each temperature, two runs at a time."""
    def one(temp):
        _, folder = opcheck.run_bench(KNEE, "tt", temp, work / f"knee_{temp:g}", cell=cell)
        return {"sink": _sweep(folder / "sink.txt", "isnk"), "source": _sweep(folder / "source.txt", "isrc")}

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip((f"{t:g}" for t in TEMPS), pool.map(one, TEMPS)))


def _startup(folder: Path, text: str = None) -> dict:
    """Settle time and each kind's mean wave; text is the run's log, run.log of signoff when None."""
    if text is None:
        text = (folder / "run.log").read_text()
    times, waves = settle_post.read_waves(folder / "startup.txt")
    release = settle_post.printed(text, "release_us")
    references = {name: settle_post.printed(text, f"ref_{name}_ua") for name in OUTPUTS}
    settle = max(settle_post.settle_time(times, waves[name], references[name], release) for name in OUTPUTS)

    # Each kind's mean on a 0.1 us grid to 20 us past the release keeps the file small.
    grid = np.arange(0.0, release + 20.0 + 1e-9, 0.1)
    means = {kind: np.interp(grid, times, _mean([waves[name] for name in names]))
             for kind, names in (("snk", SINKS), ("src", SOURCES))}
    return {"release_us": release, "settle_us": settle, "t_us": [round(float(t), 4) for t in grid],
            **{kind: [round(float(v), 5) for v in wave] for kind, wave in means.items()}}


def _wake_folder(runs: Path) -> Path:
    """The one wake run at tt, WAKE_HOLD and WAKE_TEMP, however signoff spelled the numbers."""
    folder = runs / "wake"
    if not folder.is_dir():
        raise FitError(f"{folder} is missing")
    found = []
    for path in sorted(folder.iterdir()):
        named = re.fullmatch(r"tt_pd_us_([-+.\d]+)_temp_([-+.\d]+)", path.name)
        if path.is_dir() and named and (float(named[1]), float(named[2])) == (WAKE_HOLD, WAKE_TEMP):
            found.append(path)
    if len(found) != 1:
        raise FitError(f"{folder} holds {len(found)} runs at tt, pd_us={WAKE_HOLD:g} and {WAKE_TEMP:g} C, not one")
    return found[0]


def _wake(folder: Path, text: str = None) -> dict:
    """wake_us, settle_us and each kind's mean error in % after the release, from a wake run folder."""
    if text is not None:
        (folder / "run.log").write_text(text)
    figures = opcheck.figures_of("\n".join(wake_post.wake(folder)))
    text = (folder / "run.log").read_text()
    references = {name: settle_post.printed(text, f"ref_{name}_ua") for name in OUTPUTS}
    _, _, release = wake_post.read_edges(text)
    times, waves, _ = wake_post.read_waves(folder / "wake.txt")

    grid = np.arange(0.0, WAKE_SPAN + 1e-9, WAKE_STEP)
    errors = {name: 100 * (np.asarray(waves[name], float) / references[name] - 1.0) for name in OUTPUTS}
    means = {kind: np.interp(release + grid, times, _mean([errors[name] for name in names]))
             for kind, names in (("snk", SINKS), ("src", SOURCES))}
    return {"wake_us": figures["wake_us"], "settle_us": figures["settle_us"],
            "t_us": [round(float(t), 4) for t in grid],
            **{kind: [round(float(v), 5) for v in wave] for kind, wave in means.items()}}


def gather(runs: Path, cell: Path, work: Path, wake_runs: Path) -> dict:
    """The extracted cell's figures at tt from signoff sim folders, and its knees from runs of its own."""
    points = {"op": {}, "supply": {}, "compliance": {}, "startup": {}}
    points["wake"] = {f"{WAKE_TEMP:g}": {"pd_us": WAKE_HOLD, **_wake(_wake_folder(wake_runs))}}
    for temp in TEMPS:
        key = f"{temp:g}"
        points["op"][key] = _op(_folder(runs, "op", temp))
        table = sweep_post.read_table(_folder(runs, "supply", temp) / "supply.txt")
        points["supply"][key] = {"vdd": table["v-sweep"], **{name: table[name] for name in OUTPUTS}}
        folder = _folder(runs, "compliance", temp)
        points["compliance"][key] = {
            **{f"isnk{k}": _sweep(folder / f"sink{k}.txt", "isnk") for k in range(1, 5)},
            **{f"isrc{k}": _sweep(folder / f"source{k}.txt", "isrc") for k in range(1, 5)}}
        points["startup"][key] = {f"{ramp:g}": _startup(_folder(runs, "startup", temp, ramp)) for ramp in RAMPS}
    points["knee"] = _knees(cell, work)
    return points


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def _mean(columns: list) -> np.ndarray:
    return np.mean([np.asarray(column, float) for column in columns], axis=0)


def _slope(x, ratio, at) -> float:
    """Least-squares slope of ratio - 1 through (at, 0)."""
    x = np.asarray(x, float) - at
    return float(np.sum(x * (np.asarray(ratio, float) - 1.0)) / np.sum(x * x))


def _knee(headroom, current, reference) -> float:
    """Knee voltage of tanh(v / knee) that best fits current / reference below the compliance edge."""
    headroom, ratio = np.asarray(headroom, float), np.asarray(current, float) / reference
    keep = (headroom > 0.0) & (headroom <= SINK_EDGE)
    if keep.sum() < 5:
        raise FitError("fewer than 5 knee points below the compliance edge")
    knees = np.arange(0.005, 0.3, 1e-4)
    errors = [np.sum((np.tanh(headroom[keep] / k) - ratio[keep]) ** 2) for k in knees]
    return float(knees[int(np.argmin(errors))])


def rise(vdd, on, width):
    x = np.clip((np.asarray(vdd, float) - on) / width, 0.0, 1.0)
    return x * x * (3.0 - 2.0 * x)


def statics(points: dict, key: str) -> dict:
    """Current, supply and output slopes and knees of each kind at one temperature."""
    op, supply, compliance, knee = (points[part][key] for part in ("op", "supply", "compliance", "knee"))
    fitted = {}
    for kind, names in (("snk", SINKS), ("src", SOURCES)):
        curve = knee["sink" if kind == "snk" else "source"]
        headroom = np.asarray(curve["v"]) if kind == "snk" else VDD - np.asarray(curve["v"])
        order = np.argsort(headroom)
        at_nominal = float(np.interp(VOUT, headroom[order], np.asarray(curve["i"])[order]))
        knee_v = _knee(headroom, curve["i"], at_nominal)

        # output slope from the compliance sweeps, the four outputs averaged
        v = np.asarray(compliance[names[0]]["v"], float)
        h = v if kind == "snk" else VDD - v
        current = _mean([compliance[name]["i"] for name in names])
        reference = float(np.interp(VOUT, np.sort(h), current[np.argsort(h)]))
        ratio = current / reference * math.tanh(VOUT / knee_v) / np.tanh(h / knee_v)
        kout = _slope(h, ratio, VOUT)

        # supply slope, less the sources' own headroom, which moves with VDD
        vdd = np.asarray(supply["vdd"], float)
        current = _mean([supply[name] for name in names])
        ratio = current / float(np.interp(VDD, vdd, current))
        if kind == "src":
            h = vdd - VOUT
            ratio = ratio / ((1 + kout * (h - VOUT)) * np.tanh(h / knee_v) / math.tanh(VOUT / knee_v))
        kvdd = _slope(vdd, ratio, VDD)

        i0 = float(np.mean([op[name] for name in names])) * 1e-6 / math.tanh(VOUT / knee_v)
        fitted.update({f"{kind}_i0": i0, f"{kind}_kvdd": kvdd, f"{kind}_kout": kout, f"{kind}_knee": knee_v})
    fitted["iq"] = op["iq"] * 1e-6
    return fitted


def _lag(times, target, tau):
    """First-order lag of target, exact for a target linear between samples; tau may be an array."""
    tau = np.asarray(tau, float)
    state = np.zeros_like(tau) + target[0]
    out = [state]
    for k in range(1, len(times)):
        h = times[k] - times[k - 1]
        decay = np.exp(-h / tau)
        state = target[k] + (state - target[k - 1]) * decay - (target[k] - target[k - 1]) * tau / h * (1 - decay)
        out.append(state)
    return np.array(out)


def model_startup(fit: dict, times, ramp: float, on, width, tau) -> dict:
    """Sink and source current of the model in uA after a ramp, on, width and tau as arrays alike."""
    times = np.asarray(times, float)
    vdd = VDD * np.minimum(times / ramp, 1.0)
    on, width, tau = (np.atleast_1d(np.asarray(x, float)) for x in (on, width, tau))
    target = rise(vdd[:, None], on[None, :], width[None, :])
    state = _lag(times, target, tau)
    h = (vdd - VOUT)[:, None]
    sink = fit["snk_i0"] * (1 + fit["snk_kvdd"] * (vdd[:, None] - VDD)) * math.tanh(VOUT / fit["snk_knee"])
    source = (fit["src_i0"] * (1 + fit["src_kvdd"] * (vdd[:, None] - VDD))
              * (1 + fit["src_kout"] * (h - VOUT)) * np.tanh(h / fit["src_knee"]))
    return {"snk": 1e6 * sink * state, "src": 1e6 * source * state}


def settle_times(times_us, waves, release_us: float) -> np.ndarray:
    """us from the release after which each column of waves stays at or above settle_post's share
    of its last sample, as settle_post reads a run against its reference."""
    times, waves = np.asarray(times_us, float), np.asarray(waves, float)
    level = settle_post.SHARE * waves[-1]
    below = waves < level[None, :]
    count = len(times)
    last = count - 1 - np.argmax(below[::-1], axis=0)
    k = np.clip(last, 0, count - 2)
    columns = np.arange(waves.shape[1])
    v1, v2 = waves[k, columns], waves[k + 1, columns]
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = times[k] + (times[k + 1] - times[k]) * (level - v1) / (v2 - v1)
    return np.where(below.any(axis=0), np.maximum(crossing - release_us, 0.0), 0.0)


def settle_fit(points: dict, key: str, fit: dict) -> dict:
    """on, width and tau of the settle state that best match the start-up waves of both ramps,
    among those whose settle times lie within SETTLE_MARGIN of the cell's after each ramp."""
    grid = np.array([(on, width, tau) for on in np.arange(0.3, 0.95, 0.025)
                     for width in np.arange(0.05, 0.8, 0.025) if on + width <= 1.05
                     for tau in np.arange(0.1e-6, 3.0e-6, 0.1e-6)])
    error = np.zeros(len(grid))
    close = np.ones(len(grid), bool)
    for ramp in RAMPS:
        run = points["startup"][key][f"{ramp:g}"]
        times = np.asarray(run["t_us"]) * 1e-6
        model = model_startup(fit, times, ramp * 1e-6, grid[:, 0], grid[:, 1], grid[:, 2])
        for kind in ("snk", "src"):
            # The sources' reverse current at VDD near 0 is no part of the model.
            wave = np.clip(np.asarray(run[kind], float), 0.0, None)
            error += np.sum((model[kind] - wave[:, None]) ** 2, axis=0)

            # The last sample, 20 us past the release, lies within 0.1 % of the model's working
            # point for every tau of the grid, so it stands for the op reference.
            settle = settle_times(run["t_us"], model[kind], run["release_us"])
            close &= np.abs(settle - run["settle_us"]) <= SETTLE_MARGIN
    if not close.any():
        raise FitError(f"no settle state of the grid settles within {SETTLE_MARGIN} us of the cell at {key} C")
    on, width, tau = grid[int(np.argmin(np.where(close, error, np.inf)))]
    return {"settle_on": float(on), "settle_width": float(width), "settle_tau": float(tau)}


def model_wake(modes: dict, times) -> np.ndarray:
    """Error in % of one kind after the release: the sum of its decaying modes, times in us."""
    times = np.asarray(times, float)
    return 100 * sum(a * np.exp(-times / tau) for a, tau in zip(modes["a"], modes["tau_us"]))


def _modes(times, error) -> dict:
    """The MODES time constants from MODE_TAUS, each MODE_GAP steps apart, whose amplitudes fit best."""
    times, error = np.asarray(times, float), np.asarray(error, float) / 100
    keep = times >= WAKE_SKIP - 1e-9
    if keep.sum() < 10 * MODES:
        raise FitError(f"{keep.sum()} points of the wake wave past {WAKE_SKIP} us, too few for {MODES} modes")
    decays = np.exp(-times[keep, None] / MODE_TAUS[None, :])
    best = None
    for chosen in itertools.combinations(range(len(MODE_TAUS)), MODES):
        if any(b - a < MODE_GAP for a, b in zip(chosen, chosen[1:])):
            continue
        basis = decays[:, chosen]
        amplitudes = np.linalg.lstsq(basis, error[keep], rcond=None)[0]
        residue = float(np.sum((basis @ amplitudes - error[keep]) ** 2))
        if best is None or residue < best[0]:
            best = (residue, chosen, amplitudes)
    _, chosen, amplitudes = best
    return {"a": [float(a) for a in amplitudes], "tau_us": [float(MODE_TAUS[k]) for k in chosen]}


def wake_fit(points: dict) -> dict:
    """Decaying modes of each kind that best fit, in least squares, its mean error after the release."""
    run = points["wake"][f"{WAKE_TEMP:g}"]
    return {kind: _modes(run["t_us"], run[kind]) for kind in ("snk", "src")}


def fit(points: dict) -> dict:
    """Each value at -40, 27 and 125 C, and its second-order form in the temperature."""
    at = {}
    for temp in TEMPS:
        key = f"{temp:g}"
        values = statics(points, key)
        values.update(settle_fit(points, key, values))
        at[key] = values
    dt = np.array(TEMPS) - 27.0
    forms = {}
    for name in at["27"]:
        p2, p1, p0 = np.polyfit(dt, [at[f"{t:g}"][name] for t in TEMPS], 2)
        forms[name] = (float(p0), float(p1), float(p2))
    return {"at": at, "forms": forms, "wake": wake_fit(points)}


# ------------------------------------------------------------------------------
# Parameter table
# ------------------------------------------------------------------------------

STEMS = ("snk_i0", "snk_kvdd", "snk_kout", "snk_knee", "src_i0", "src_kvdd", "src_kout", "src_knee",
         "iq", "settle_on", "settle_width", "settle_tau")


def _names(stem: str) -> tuple:
    return (stem if stem.endswith("i0") else stem + "0"), f"{stem}_t1", f"{stem}_t2"


def fit_text(fitted: dict) -> str:
    lines = ["// ==============================================================================",
             "// models/cgm_bias_fit.va  Fitted values of the cgm_bias model",
             "// ==============================================================================",
             "// Generated by python -m ribstrand.views.vafit from the extracted cell at tt;",
             "// do not edit. Each static and start-up value is p0 + p1 dT + p2 dT^2 with dT the",
             "// temperature less 27 C. The re-settling modes are fitted at 27 C and used at every",
             "// temperature.",
             "",
             "    parameter real vdd_nominal = 1.2;",
             "    parameter real out_nominal = 0.6;"]
    for stem in STEMS:
        for parameter, value in zip(_names(stem), fitted["forms"][stem]):
            lines.append(f"    parameter real {parameter:<16} = {value: .8e};")
    for kind in ("snk", "src"):
        modes = fitted["wake"][kind]
        for k, (a, tau) in enumerate(zip(modes["a"], modes["tau_us"]), start=1):
            lines.append(f"    parameter real {f'{kind}_wake_a{k}':<16} = {a: .8e};")
            lines.append(f"    parameter real {f'{kind}_wake_tau{k}':<16} = {tau * 1e-6: .8e};")
    return "\n".join(lines) + "\n"


def table_text(fitted: dict) -> str:
    """The values at each temperature as an rst list-table for the model's document."""
    units = {"i0": ("uA", 1e6), "kvdd": ("1/V", 1), "kout": ("1/V", 1), "knee": ("mV", 1e3), "iq": ("uA", 1e6),
             "on": ("V", 1), "width": ("V", 1), "tau": ("us", 1e6)}
    rows = [".. list-table::", "   :header-rows: 1", "", "   * - Value", "     - Unit"]
    rows += [f"     - {t:g} C" for t in TEMPS]
    for name in STEMS:
        unit, scale = units[name.split("_")[-1]]
        rows.append(f"   * - {name}")
        rows.append(f"     - {unit}")
        rows += [f"     - {fitted['at'][f'{t:g}'][name] * scale:.4g}" for t in TEMPS]
    return "\n".join(rows) + "\n"


def wake_table_text(fitted: dict) -> str:
    """The re-settling modes as an rst list-table for the model's document."""
    rows = [".. list-table::", "   :header-rows: 1", "", "   * - Mode", "     - Sinks, a", "     - Sinks, tau",
            "     - Sources, a", "     - Sources, tau"]
    for k in range(MODES):
        rows.append(f"   * - {k + 1}")
        for kind in ("snk", "src"):
            modes = fitted["wake"][kind]
            rows += [f"     - {100 * modes['a'][k]:.3f} %", f"     - {modes['tau_us'][k]:.4g} us"]
    return "\n".join(rows) + "\n"


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def compile_model(out: Path, source: Path = SOURCE) -> Path:
    """The model's .osdi in out; a missing openvaf or a failed build is an error."""
    tool = shutil.which("openvaf")
    if tool is None:
        raise SimulationError("openvaf is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    osdi = out / "cgm_bias.osdi"
    done = subprocess.run([tool, str(source), "-o", str(osdi)], capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not osdi.is_file():
        raise SimulationError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-500:]}")
    return osdi


def wrapper(folder: Path, osdi: Path, swapped: bool = False, overrides: dict = None) -> Path:
    """A cgm_bias subcircuit around the model; swapped ties its sink pins to the sources and back."""
    sinks, sources = "ISNK1 ISNK2 ISNK3 ISNK4", "ISRC1 ISRC2 ISRC3 ISRC4"
    pins = f"{sources} {sinks}" if swapped else f"{sinks} {sources}"
    values = " ".join(f"{name}={value:.8e}" for name, value in (overrides or {}).items())
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cgm_bias_va.spice"
    # The benches set nodesets and probes on the cell's inner nets, which ngspice refuses for a
    # net that does not exist, so the wrapper carries each as a node tied to VSS.
    inner = "".join(f"R{net.lower()} {net} VSS 1meg\n" for net in INNER)
    path.write_text(f"* cgm_bias on the Verilog-A model {osdi.name}\n"
                    f".model cgm_bias_va cgm_bias {values}\n"
                    f".subckt cgm_bias VDD VSS PD {sinks} {sources}\n"
                    f"N1 VDD VSS PD {pins} cgm_bias_va\n"
                    + inner + ".ends\n")
    return path


OP_DECK = """* op of the model, every output held at 0.6 V
.param vout = 0.6
Vdd     vdd    0      {vdd}
Xdut    vdd    0      0      snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias
Vsnk1   snk1   0      {vout}
Vsnk2   snk2   0      {vout}
Vsnk3   snk3   0      {vout}
Vsnk4   snk4   0      {vout}
Vsrc1   src1   0      {vout}
Vsrc2   src2   0      {vout}
Vsrc3   src3   0      {vout}
Vsrc4   src4   0      {vout}
.control
ANALYSIS
let isnk1 = -1e6 * i(Vsnk1)
let isnk2 = -1e6 * i(Vsnk2)
let isnk3 = -1e6 * i(Vsnk3)
let isnk4 = -1e6 * i(Vsnk4)
let isrc1 = 1e6 * i(Vsrc1)
let isrc2 = 1e6 * i(Vsrc2)
let isrc3 = 1e6 * i(Vsrc3)
let isrc4 = 1e6 * i(Vsrc4)
let iq    = -1e6 * i(Vdd) - isrc1 - isrc2 - isrc3 - isrc4
COMMANDS
.endc
.end
"""

ECHO   = "".join(f'echo "{name}_ua = $&{name}"\n' for name in OUTPUTS + ["iq"])
SWEEP  = "set wr_singlescale\nset wr_vecnames\noption numdgt=8\ndc Vdd 1.08 1.32 0.01\n"
SUPPLY = f"wrdata supply.txt {' '.join(OUTPUTS)}\n"


def _deck(folder: Path, name: str, text: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def _bench_text(bench: str, changes: list) -> str:
    """A project bench with each (pattern, text) change made at every match, and at least once."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for pattern, new in changes:
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count < 1:
            raise FitError(f"benches/{bench}.sp holds no line matching {pattern!r}")
    return text


def run_model(bench: str, temp: float, folder: Path, cell: Path, osdi: Path, ramp: float = None,
              pd_v: float = None, vdd: float = VDD) -> dict:
    """One bench on the model: op and supply from decks here, the others the project's own.

    pd holds PD at VDD, or at pd_v when given; wake writes the deck's six bias-net columns as
    zeros, since the model has no such nets."""
    load = f"pre_osdi {osdi}\n"
    params = {"ramp_us": ramp} if ramp else {}
    if bench == "op":
        deck = _deck(folder, "op.sp", "* op\n" + OP_DECK.replace("ANALYSIS", "op").replace("COMMANDS\n", ECHO))
    elif bench == "supply":
        text = OP_DECK.replace("ANALYSIS\n", SWEEP).replace("COMMANDS\n", SUPPLY)
        deck = _deck(folder, "supply.sp", "* supply\n" + text)
    elif bench == "pd" and pd_v is not None:
        deck = _deck(folder, "pd.sp", _bench_text("pd", [(r"^(Vpd\s+pd\s+0\s+DC 0 PWL\(0 0 1u 0 1\.001u )\{vdd\}\)$",
                                                          r"\g<1>{pd_v})")]))
        params["pd_v"] = pd_v
    elif bench == "wake":
        deck = _deck(folder, "wake.sp", _bench_text("wake", [(r"^(let \w+\s*=\s*)v\(xdut\.\w+\)$", r"\g<1>0 * time")]))
    else:
        deck = ROOT / "benches" / f"{bench}.sp"
    log, run = opcheck.run_bench(deck, "tt", temp, folder, vdd, control=load, params=params or None, cell=cell)
    if bench == "op":
        figures = opcheck.figures_of(log)
        return {name: figures[f"{name}_ua"] for name in OUTPUTS + ["iq"]}
    if bench == "pd":
        figures = opcheck.figures_of(log)
        missing = [name for name in OUTPUTS + ["iq", "iout_max"] if f"{name}_ua" not in figures]
        if missing:
            raise FitError(f"the pd bench on the model printed no {', '.join(missing)}")
        return {name: figures[f"{name}_ua"] for name in OUTPUTS + ["iq", "iout_max"]}
    if bench == "wake":
        return _wake(run, log)
    if bench == "supply":
        table = sweep_post.read_table(run / "supply.txt")
        return {"vdd": table["v-sweep"], **{name: table[name] for name in OUTPUTS}}
    if bench == "compliance":
        return {**{f"isnk{k}": _sweep(run / f"sink{k}.txt", "isnk") for k in range(1, 5)},
                **{f"isrc{k}": _sweep(run / f"source{k}.txt", "isrc") for k in range(1, 5)}}
    return _startup(run, log)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def errors(bench: str, temp: str, model: dict, cell: dict) -> list:
    """(error in %, where) of every output at every point of one bench."""
    found = []
    for name in OUTPUTS:
        if bench == "op":
            pairs = [(None, model[name], cell[name])]
        elif bench == "supply":
            if model["vdd"] != cell["vdd"]:
                raise FitError(f"supply at {temp} C: the model and the cell swept different VDD")
            pairs = list(zip(cell["vdd"], model[name], cell[name]))
        else:
            if model[name]["v"] != cell[name]["v"]:
                raise FitError(f"compliance at {temp} C: {name} swept over different voltages")
            pairs = list(zip(cell[name]["v"], model[name]["i"], cell[name]["i"]))
        if not pairs:
            raise FitError(f"{bench} at {temp} C holds no points of {name}")
        for at, ours, theirs in pairs:
            if not theirs > 0:
                raise FitError(f"{bench} at {temp} C: {name} of the cell is {theirs}, not positive")
            where = f"{bench} {name} at {temp} C" + ("" if at is None else f", {at:.3g} V")
            found.append((100 * abs(ours - theirs) / theirs, where))
    return found


def worst(found: list) -> tuple:
    if not found:
        raise FitError("no points compared")
    return max(found, key=lambda pair: pair[0])


def held(found: list, tolerance: float = TOLERANCE) -> tuple:
    """The worst (error, where); past the tolerance is an error."""
    error, where = worst(found)
    if not error <= tolerance:
        raise FitError(f"the model is {error:.3g} % off the cell at {where}, past {tolerance} %")
    return error, where


def off_held(figures: dict, limit: float = PD_LEAK) -> tuple:
    """The greatest output magnitude in uA and its output; past limit is an error."""
    missing = [name for name in OUTPUTS if name not in figures]
    if missing:
        raise FitError(f"no current of {', '.join(missing)} in power-down")
    name = max(OUTPUTS, key=lambda output: abs(figures[output]))
    if not abs(figures[name]) <= limit:
        raise FitError(f"the model's {name} carries {figures[name]:.4g} uA in power-down, past {limit} uA")
    return abs(figures[name]), name


def wake_held(model: dict, cell: dict) -> dict:
    """Each of wake_us and settle_us of the model less the cell's; past its slip is an error."""
    gaps = {}
    for figure, slip in (("wake_us", WAKE_SLIP), ("settle_us", RESETTLE_SLIP)):
        if figure not in model or figure not in cell:
            raise FitError(f"no {figure} of the {'model' if figure not in model else 'cell'}")
        gaps[figure] = model[figure] - cell[figure]
        if not abs(gaps[figure]) <= slip:
            raise FitError(f"the model's {figure} of {model[figure]:.4g} us is {gaps[figure]:+.3g} us off the "
                           f"cell's {cell[figure]:.4g} us, past {slip} us")
    return gaps


def read_fit(path: Path = FIT) -> dict:
    """The fitted values of the model by name."""
    values = dict(re.findall(r"(?m)^\s*parameter real (\w+)\s*=\s*(\S+);$", path.read_text()))
    try:
        return {name: float(value) for name, value in values.items()}
    except ValueError as error:
        raise FitError(f"{path} holds a value that is no number: {error}") from None


def load_points(path: Path = POINTS) -> dict:
    if not path.is_file():
        raise FitError(f"{path} is missing")
    try:
        points = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not JSON: {error}") from None
    for part in ("op", "supply", "compliance", "startup", "knee"):
        if part not in points or sorted(points[part]) != sorted(f"{t:g}" for t in TEMPS):
            raise FitError(f"{path} lacks {part} at {', '.join(f'{t:g}' for t in TEMPS)} C")
    run = points.get("wake", {}).get(f"{WAKE_TEMP:g}", {})
    missing = [name for name in ("wake_us", "settle_us", "t_us", "snk", "src") if name not in run]
    if missing:
        raise FitError(f"{path} lacks the wake run's {', '.join(missing)} at {WAKE_TEMP:g} C")
    return points


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.views.vafit")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "sim_va" / "spec",
                        help="spec folder of signoff sim op supply compliance startup --corner tt")
    parser.add_argument("--cell", type=Path, default=ROOT / "build" / "sim_va" / "netlists" / "cgm_bias.spice",
                        help="extracted netlist of the same run, for the knee sweeps")
    parser.add_argument("--wake", type=Path, default=ROOT / "build" / "va_wake" / "spec",
                        help=f"spec folder of signoff sim wake --corner tt --at temp={WAKE_TEMP:g} "
                             f"--at pd_us={WAKE_HOLD:g}")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "vafit")
    parser.add_argument("--table", action="store_true", help="print the values as rst tables as well")
    args = parser.parse_args(argv)
    try:
        points = gather(args.runs, args.cell, args.work, args.wake)
        fitted = fit(points)
    except (FitError, SimulationError, sweep_post.PostError, OSError) as error:
        print(f"vafit: {error}", file=sys.stderr)
        return 1
    POINTS.write_text(json.dumps({"generator": "python -m ribstrand.views.vafit", **points}) + "\n")
    FIT.write_text(fit_text(fitted))
    if args.table:
        print(table_text(fitted))
        print(wake_table_text(fitted), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
