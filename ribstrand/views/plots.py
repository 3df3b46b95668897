# ==============================================================================
# ribstrand/views/plots.py  Datasheet plots of cgm_bias from extracted runs
# ==============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

# No display here, so the plots are drawn off-screen.
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

from ribstrand import kit                      # noqa: E402
from ribstrand.checks.gds import CheckError    # noqa: E402
from ribstrand.views import picture            # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import settle_post  # noqa: E402
import sweep_post   # noqa: E402
import wake_post    # noqa: E402

TEMPS        = (-40, 27, 125)
CORNERS      = ("tt", "ss_wcs", "ff_bcs", "ss_bcs", "ff_wcs", "sf", "fs")
SINKS        = [f"isnk{k}" for k in range(1, 5)]
SOURCES      = [f"isrc{k}" for k in range(1, 5)]
OUTPUTS      = SINKS + SOURCES
SAMPLES      = 300
START        = ("ff_wcs", 1, 125)          # corner, ramp in us, temperature
WAKE         = ("ss_wcs", 1000, 125)       # corner, hold in us, temperature
GM_RS_LIMITS = (0.85, 1.15)
AGREE        = 1e-4                        # relative, a figure against signoff's values.csv
AFTER_US     = 15.0                        # of the start-up wave shown past the ramp
BEFORE_US    = 0.5                         # of the wake wave shown before the release
DPI          = 100
SIZE         = (7.0, 3.6)
LAYOUT_WIDTH = 1400
MOST_BYTES   = 150_000
COLOURS      = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
NET_COLOURS  = {"vbn": "tab:blue", "vbp": "tab:orange", "vbnc": "tab:green", "vbno": "tab:red",
                "vbpc": "tab:purple", "vbpo": "tab:brown"}
HEADER       = ["row", "where", "value", "unit", "netlist"]


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def run_folder(runs: Path, bench: str, name: str) -> Path:
    folder = Path(runs) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    return folder


def read_values(runs: Path) -> dict:
    """signoff's spec/values.csv as {(row, where): value}; every row must be of the extracted netlist."""
    path = Path(runs) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        raise PlotError(f"{path} does not start with the header {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(HEADER):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, expected {len(HEADER)}")
        row, where, value, _, netlist = fields
        if netlist != "layout":
            raise PlotError(f"{path} line {number} is of the {netlist} netlist, not the extracted one")
        try:
            values[(row, where)] = float(value)
        except ValueError:
            raise PlotError(f"{path} line {number} holds no number: {value}") from None
        if not math.isfinite(values[(row, where)]):
            raise PlotError(f"{path} line {number} holds {value}")
    if not values:
        raise PlotError(f"{path} holds no rows")
    return values


def value_of(values: dict, row: str, where: str) -> float:
    if (row, where) not in values:
        raise PlotError(f"values.csv has no row {row} at {where}")
    return values[(row, where)]


def _same_point(words: list, corner: str, settings: dict) -> bool:
    """words name a corner and NAME=VALUE settings; signoff writes 1 or 1.0 as it was given."""
    if not words or words[0] != corner or len(words) != 1 + len(settings):
        return False
    given = dict(word.partition("=")[::2] for word in words[1:])
    try:
        return given.keys() == settings.keys() and all(float(given[name]) == value
                                                       for name, value in settings.items())
    except ValueError:
        return False


def value_at(values: dict, row: str, corner: str, settings: dict) -> float:
    """The one value of row at corner and settings, however signoff spelled the numbers."""
    found = [value for (name, where), value in values.items()
             if name == row and _same_point(where.split(), corner, settings)]
    if len(found) != 1:
        point = " ".join([corner] + [f"{name}={value:g}" for name, value in settings.items()])
        raise PlotError(f"values.csv has {len(found)} rows {row} at {point}, not one")
    return found[0]


def point_folder(runs: Path, bench: str, corner: str, settings: dict) -> Path:
    """The one run folder of bench at corner and settings, named CORNER_NAME_VALUE_..."""
    folder = Path(runs) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    found = []
    for path in folder.iterdir():
        if not path.is_dir() or not path.name.startswith(corner + "_"):
            continue
        rest = path.name[len(corner) + 1:]
        pairs = []
        for name in settings:
            if not rest.startswith(name + "_"):
                break
            value, _, rest = rest[len(name) + 1:].partition("_")
            pairs.append(f"{name}={value}")
        else:
            if not rest and _same_point([corner] + pairs, corner, settings):
                found.append(path)
    if len(found) != 1:
        point = " ".join([corner] + [f"{name}={value:g}" for name, value in settings.items()])
        raise PlotError(f"{folder} holds {len(found)} runs at {point}, not one")
    return found[0]


def agree(plotted: float, recorded: float, what: str) -> None:
    """A figure drawn here must be the one that signoff judged."""
    if abs(plotted - recorded) > AGREE * max(abs(recorded), 1e-12):
        raise PlotError(f"{what}: {plotted:.6g} from the run, {recorded:.6g} in values.csv")


def printed(log: Path, names: list) -> dict:
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    text = log.read_text()
    try:
        return {name: settle_post.printed(text, name) for name in names}
    except sweep_post.PostError as error:
        raise PlotError(f"{log}: {error}") from None


def table(path: Path, columns: list) -> dict:
    try:
        found = sweep_post.read_table(path)
    except sweep_post.PostError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in columns if name not in found]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    return {name: np.asarray(found[name], float) for name in columns}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _two_panels(title: str):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=False, constrained_layout=True)
    figure.suptitle(title, fontsize=10)
    for axis in axes:
        axis.grid(True, linewidth=0.4)
        axis.tick_params(labelsize=8)
    return figure, axes


def _legend(axis) -> None:
    axis.legend(fontsize=7, loc="best", frameon=False)


def _label_panels(panels, xlabel: str) -> None:
    for axis, title in panels:
        axis.set_title(title, fontsize=9)
        axis.set_xlabel(xlabel, fontsize=8)
        axis.set_ylabel("Current (uA)", fontsize=8)
        _legend(axis)


def supply_figure(runs: Path):
    """Every output against VDD at tt and three temperatures."""
    figure, (sinks, sources) = _two_panels("Output current against VDD, tt, outputs at 0.6 V")
    for temp in TEMPS:
        columns = table(run_folder(runs, "supply", f"tt_temp_{temp}") / "supply.txt", ["v-sweep"] + OUTPUTS)
        for axis, names in ((sinks, SINKS), (sources, SOURCES)):
            for k, name in enumerate(names):
                axis.plot(columns["v-sweep"], columns[name], color=COLOURS[temp], linewidth=1,
                          label=f"{temp} C" if k == 0 else None)
    _label_panels(((sinks, "Sinks ISNK1 to ISNK4"), (sources, "Sources ISRC1 to ISRC4")), "VDD (V)")
    return figure


def compliance_figure(runs: Path):
    """Every output against its own voltage at tt and three temperatures."""
    figure, (sinks, sources) = _two_panels("Output current against output voltage, tt, VDD 1.2 V")
    for temp in TEMPS:
        folder = run_folder(runs, "compliance", f"tt_temp_{temp}")
        for axis, stem, column in ((sinks, "sink", "isnk"), (sources, "source", "isrc")):
            for k in range(1, 5):
                columns = table(folder / f"{stem}{k}.txt", ["v-sweep", column])
                axis.plot(columns["v-sweep"], columns[column], color=COLOURS[temp], linewidth=1,
                          label=f"{temp} C" if k == 1 else None)
    _label_panels(((sinks, "Sinks, each swept alone"), (sources, "Sources, each swept alone")),
                  "Output voltage (V)")
    return figure


def startup_figure(runs: Path, values: dict):
    """Every output after the 1 us ramp at the slowest corner, with its settle time."""
    corner, ramp, temp = START
    settings = {"ramp_us": ramp, "temp": temp}
    folder = point_folder(runs, "startup", corner, settings)
    figures = printed(folder / "run.log", ["release_us"] + [f"ref_{name}_ua" for name in OUTPUTS])
    try:
        times, waves = settle_post.read_waves(folder / "startup.txt")
        settles = {name: settle_post.settle_time(times, waves[name], figures[f"ref_{name}_ua"],
                                                 figures["release_us"]) for name in OUTPUTS}
    except sweep_post.PostError as error:
        raise PlotError(f"{folder}: {error}") from None
    settle = max(settles.values())
    agree(settle, value_at(values, "startup_ramp", corner, settings), "startup_ramp")

    release = figures["release_us"]
    times = np.asarray(times)
    shown = times <= release + AFTER_US
    figure, axis = plt.subplots(figsize=SIZE, constrained_layout=True)
    for name in OUTPUTS:
        colour = "tab:blue" if name in SINKS else "tab:orange"
        kind = "sinks" if name in SINKS else "sources"
        axis.plot(times[shown], np.asarray(waves[name])[shown], color=colour, linewidth=1,
                  label=kind if name in ("isnk1", "isrc1") else None)
    least = min(figures[f"ref_{name}_ua"] for name in OUTPUTS)
    axis.axhline(settle_post.SHARE * least, color="grey", linestyle=":", linewidth=1,
                 label=f"{100 * settle_post.SHARE:.0f} % of the least working point")
    axis.axvline(release, color="black", linestyle="--", linewidth=0.8, label="end of the ramp")
    axis.axvline(release + settle, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"settled, {settle:.2f} us after the ramp")
    top = 1.3 * max(figures[f"ref_{name}_ua"] for name in OUTPUTS)
    axis.set_ylim(-0.1 * top, top)
    axis.set_title(f"Start-up, {corner}, {temp} C, 0 to 1.2 V in {ramp} us, outputs at 0.6 V", fontsize=9)
    axis.set_xlabel("Time (us)", fontsize=8)
    axis.set_ylabel("Current (uA)", fontsize=8)
    axis.grid(True, linewidth=0.4)
    axis.tick_params(labelsize=8)
    _legend(axis)
    return figure


def wake_figure(runs: Path, values: dict):
    """The held nets over the hold, and every output after the release at the slowest point."""
    corner, hold, temp = WAKE
    settings = {"pd_us": hold, "temp": temp}
    folder = point_folder(runs, "wake", corner, settings)
    log = folder / "run.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    try:
        figures = dict(line.split(" = ") for line in wake_post.wake(folder) if not line.startswith("*"))
        start, end, release = wake_post.read_edges(log.read_text())
        times, waves, nets = wake_post.read_waves(folder / "wake.txt")
        references = {name: settle_post.printed(log.read_text(), f"ref_{name}_ua") for name in OUTPUTS}
    except sweep_post.PostError as error:
        raise PlotError(f"{folder}: {error}") from None
    wake, settle = float(figures["wake_us"]), float(figures["settle_us"])
    agree(wake, value_at(values, "pd_wake", corner, settings), "pd_wake")
    agree(settle, value_at(values, "pd_resettle", corner, settings), "pd_resettle")
    window = times[-1] - release

    figure, (held, outputs) = _two_panels(f"Wake after {hold:g} us of power-down, {corner}, {temp} C, "
                                          "outputs at 0.6 V")

    # held nets over the whole run
    times = np.asarray(times)
    for net in wake_post.NETS:
        held.plot(times, nets[net], color=NET_COLOURS[net], linewidth=1, label=net.upper())
    for edge in (start, release):
        held.axvline(edge, color="black", linestyle="--", linewidth=0.8)
    held.set_title(f"Held nets, PD at VDD from {start:g} to {end:g} us", fontsize=9)
    held.set_xlabel("Time (us)", fontsize=8)
    held.set_ylabel("Voltage (V)", fontsize=8)
    held.legend(fontsize=7, ncol=3, loc="best", frameon=False)

    # outputs against their working points after the release
    after = times - release
    shown = after >= -BEFORE_US
    for name in OUTPUTS:
        colour = "tab:blue" if name in SINKS else "tab:orange"
        kind = "sinks" if name in SINKS else "sources"
        share = 100 * np.asarray(waves[name]) / references[name]
        outputs.plot(after[shown], share[shown], color=colour, linewidth=1,
                     label=kind if name in ("isnk1", "isrc1") else None)
    for band, style in ((wake_post.WAKE_BAND, "--"), (wake_post.SETTLE_BAND, ":")):
        for sign in (-1, 1):
            outputs.axhline(100 * (1 + sign * band), color="grey", linestyle=style, linewidth=0.8,
                            label=f"{100 * band:.0f} % band" if sign < 0 else None)
    outputs.axvline(wake, color="tab:red", linestyle="--", linewidth=0.8, label=f"within 10 %, {wake:.2f} us")
    if settle < window - wake_post.SLACK:
        outputs.axvline(settle, color="tab:red", linestyle=":", linewidth=0.8, label=f"within 2 %, {settle:.2f} us")
    else:
        outputs.plot([], [], color="tab:red", linestyle=":", linewidth=0.8,
                     label=f"not within 2 % in the {window:.0f} us window")
    outputs.set_xlim(-BEFORE_US, window)
    outputs.set_ylim(0, 200)
    outputs.set_title("Outputs after the release", fontsize=9)
    outputs.set_xlabel("Time from the release of PD (us)", fontsize=8)
    outputs.set_ylabel("Share of the working point (%)", fontsize=8)
    _legend(outputs)
    return figure


def mc_samples(runs: Path, samples: int) -> dict:
    """Each output's current in every mismatch sample; the folder must hold exactly samples of them."""
    folder = Path(runs) / "spec" / "mc"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    found = sorted(path.name for path in folder.iterdir() if path.is_dir())
    expected = sorted(f"tt_sample_{k}" for k in range(1, samples + 1))
    if found != expected:
        raise PlotError(f"{folder} holds {len(found)} sample folders, not tt_sample_1 to tt_sample_{samples}")
    currents = {name: [] for name in OUTPUTS}
    for k in range(1, samples + 1):
        figures = printed(folder / f"tt_sample_{k}" / "run.log", [f"{name}_ua" for name in OUTPUTS])
        for name in OUTPUTS:
            currents[name].append(figures[f"{name}_ua"])
    return {name: np.asarray(values) for name, values in currents.items()}


def sigma_over_mean(values) -> float:
    return float(np.std(values, ddof=1) / np.mean(values))


def mc_figure(runs: Path, values: dict, samples: int = SAMPLES):
    """Histogram of each output over the mismatch samples at tt, 27 C."""
    currents = mc_samples(runs, samples)
    figure, axes = plt.subplots(2, 4, figsize=(9.0, 4.6), sharex="row", constrained_layout=True)
    figure.suptitle(f"Output currents over {samples} mismatch samples, tt, 27 C, outputs at 0.6 V", fontsize=10)
    for axis, name in zip(axes.flat, OUTPUTS):
        ratio = sigma_over_mean(currents[name])
        row = f"mismatch_{name[1:]}"
        agree(ratio, value_of(values, row, f"tt, sigma/mean of {samples} samples"), row)
        axis.hist(currents[name], bins=24, color="tab:blue" if name in SINKS else "tab:orange")
        axis.set_title(f"{name.upper()}, sigma/mean {100 * ratio:.3f} %", fontsize=8)
        axis.set_xlabel("Current (uA)", fontsize=7)
        axis.tick_params(labelsize=7)
    return figure


def gm_rs_figure(values: dict):
    """gm Rs of the reference device at every corner and temperature."""
    figure, axis = plt.subplots(figsize=SIZE, constrained_layout=True)
    for corner in CORNERS:
        points = [value_of(values, "gm_rs", f"{corner} temp={temp}") for temp in TEMPS]
        axis.plot(TEMPS, points, marker="o", markersize=3, linewidth=1, label=corner)
    for limit in GM_RS_LIMITS:
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.set_ylim(GM_RS_LIMITS[0] - 0.03, GM_RS_LIMITS[1] + 0.03)
    axis.set_xticks(TEMPS)
    axis.set_title("gm Rs of MN1 over corners and temperature, VDD 1.2 V, limits 0.85 and 1.15", fontsize=9)
    axis.set_xlabel("Temperature (C)", fontsize=8)
    axis.set_ylabel("gm Rs", fontsize=8)
    axis.grid(True, linewidth=0.4)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, ncol=4, loc="upper center", frameon=False)
    return figure


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def save(figure, path: Path) -> Path:
    # A file left by an earlier run must not pass for this one's.
    if path.exists():
        path.unlink()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MOST_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MOST_BYTES}")
    return path


def write_all(tt: Path, op: Path, start: Path, mc: Path, wake: Path, gds: Path, out: Path,
              samples: int = SAMPLES) -> list:
    """Every plot of the datasheet; nothing is written unless every input reads."""
    out = Path(out)
    if not out.is_dir():
        raise PlotError(f"no folder {out}")

    figures = {
        "supply.png":     supply_figure(tt),
        "compliance.png": compliance_figure(tt),
        "startup.png":    startup_figure(start, read_values(start)),
        "mc.png":         mc_figure(mc, read_values(mc), samples),
        "wake.png":       wake_figure(wake, read_values(wake)),
        "gm_rs.png":      gm_rs_figure(read_values(op)),
    }
    written = [save(figure, out / name) for name, figure in figures.items()]

    layout = out / "layout.png"
    try:
        picture.draw(gds, layout, width=LAYOUT_WIDTH)
    except (CheckError, kit.KitError) as error:
        raise PlotError(str(error)) from None
    if layout.stat().st_size > MOST_BYTES:
        raise PlotError(f"{layout} is {layout.stat().st_size} bytes, over {MOST_BYTES}")
    return written + [layout]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.views.plots",
                                     description="Write the datasheet's plots of cgm_bias from signoff sim folders")
    parser.add_argument("--tt", required=True, help="op, supply, compliance and startup at tt")
    parser.add_argument("--op", required=True, help="op at every corner")
    parser.add_argument("--startup", required=True, help="startup at ff_wcs, 125 C, 1 us ramp")
    parser.add_argument("--mc", required=True, help="mc with --samples")
    parser.add_argument("--wake", required=True, help="wake at ss_wcs, 125 C, 1000 us of power-down")
    parser.add_argument("--gds", required=True, help="built cgm_bias GDS")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        written = write_all(Path(args.tt), Path(args.op), Path(args.startup), Path(args.mc), Path(args.wake),
                            Path(args.gds), Path(args.out), args.samples)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
