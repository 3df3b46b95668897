# ==============================================================================
# benches/pd_hand.py  Hand checks of the hold drift and the re-settling
# ==============================================================================

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import wake_post                                       # noqa: E402
from ribstrand import opcheck                          # noqa: E402
from ribstrand.design import DESIGN                    # noqa: E402
from ribstrand.kit import KitError                     # noqa: E402
from ribstrand.params import check_bank                # noqa: E402
from ribstrand.spice import SimulationError, run_deck  # noqa: E402
from sweep_post import PostError, value_at             # noqa: E402

WAKE = ROOT / "benches" / "wake.sp"
HOLD = ROOT / "benches" / "pd_hand.sp"
LOOP = ROOT / "benches" / "pd_hand_loop.sp"
NETS = wake_post.NETS

SHORT_US = 10            # pd_us of the short hold, whose release is fitted
LONG_US  = 1000
LIMIT    = 1.4           # hand over measured, either way; a factor of 2 lies outside

# tail of the slowest output: from its entry into the settle band, but not before
# TAIL_START us after the release, until it stays within TAIL_FLOOR of the band
TAIL_START  = 0.5
TAIL_FLOOR  = 0.1
TAIL_POINTS = 20

# gate nets of each kind of output's bank: bottom, cascode
BANK_NETS = {"isnk": ("vbno", "vbnc"), "isrc": ("vbpo", "vbpc")}

LEVEL_SLACK = 1e-5       # V, held level printed against the one asked
NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HandError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def diode_probes() -> str:
    """gm_<net>_us of the diode devices that restore VBN, VBP, VBNO and VBPO, by device probe."""
    units = {"vbn": [f"xcore.xma{k}.nsg13_lv_nmos" for k in range(DESIGN.core.ratio[0])],
             "vbp": [f"xmirror.xma{k}.nsg13_lv_pmos" for k in range(DESIGN.mirror.ratio[0])]}
    for net, name, bank in (("vbno", "sinks", DESIGN.sinks), ("vbpo", "sources", DESIGN.sources)):
        fingers = [f for f, finger in enumerate(check_bank(bank)) if finger.owner == "DR"]
        units[net] = [f"x{name}.xmb{f}.nsg13_lv_{bank.kind}" for f in fingers]
    lines = []
    for net, devices in units.items():
        lines.append(f"let gm = 1e6 * (" + " + ".join(f"@n.xdut.{device}[gm]" for device in devices) + ")")
        lines.append(f'echo "gm_{net}_us = $&gm"')
    return "\n".join(lines) + "\n"


def run_point(deck: Path, corner: str, temp: float, folder: Path, cell: Path,
              params: dict = None, control: str = "") -> tuple:
    """The log and run folder of one deck on the schematic, with run.log written beside its output."""
    params = params or {}
    try:
        text = opcheck.deck_text(deck, corner, temp, params=params, control=control, cell=cell)
    except (SimulationError, KitError, OSError) as error:
        raise HandError(str(error)) from None

    # The values are repeated after the deck, as signoff does, so that they win over its defaults.
    body, _, _ = text.rpartition(".end")
    text = body + "".join(f".param {name}={value}\n" for name, value in params.items()) + ".end\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(text)
    try:
        log = run_deck(folder / deck.name, folder / "run")
    except (SimulationError, KitError) as error:
        raise HandError(str(error)) from None
    (folder / "run" / "run.log").write_text(log)
    return log, folder / "run"


def in_parallel(jobs: int, calls: list) -> list:
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(call, *arguments) for call, *arguments in calls]
        return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(log: str, name: str) -> float:
    """A figure printed once as a finite number."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise HandError(f"{name} printed {len(found)} times or not as a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise HandError(f"{name} = {found[0]} is not finite")
    return value


def wake_run(folder: Path, pd_us: float) -> dict:
    """Figures, edges, waves and net levels of one wake run, read as the sign-off reads them."""
    try:
        lines = wake_post.wake(folder)
        text = (folder / "run.log").read_text()
        start, end, release = wake_post.read_edges(text)
        times, waves, nets = wake_post.read_waves(folder / "wake.txt")
        if abs(end - start - pd_us - 0.001) > 1e-6:
            raise HandError(f"{folder} holds PD from {start} to {end} us, not for {pd_us} us")
        found = "\n".join(lines)
        slowest = re.findall(r"^\* settle_us slowest (\w+)$", found, re.M)
        if len(slowest) != 1 or slowest[0] not in wake_post.OUTPUTS:
            raise HandError(f"{folder}: the slowest output is not named once")
        return {"wake_us": figure(found, "wake_us"), "settle_us": figure(found, "settle_us"), "slowest": slowest[0],
                "droop": {net: figure(found, f"droop_{net}_mv") for net in NETS},
                "working": {net: value_at(times, nets[net], start) for net in NETS},
                "held": {net: value_at(times, nets[net], end) for net in NETS},
                "reference": {name: figure(text, f"ref_{name}_ua") for name in wake_post.OUTPUTS},
                "release": release, "times": times, "waves": waves, "nets": nets}
    except PostError as error:
        raise HandError(f"{folder}: {error}") from None


def hold_run(log: str, held: dict) -> dict:
    """leak_na and cap_pf of each net, with the levels checked against those asked."""
    for net, level in held.items():
        printed = figure(log, f"level_{net}_v")
        if abs(printed - level) > LEVEL_SLACK:
            raise HandError(f"the hold run held {net} at {printed} V, not at {level:.6f} V")
    return {net: {"leak_na": figure(log, f"leak_{net}_na"), "cap_pf": figure(log, f"cap_{net}_pf")}
            for net in NETS}


def loop_run(log: str) -> dict:
    """g_us and cap_pf of each net, and gm_us of each diode net's devices."""
    found = {net: {"g_us": figure(log, f"g_{net}_us"), "cap_pf": figure(log, f"cap_{net}_pf")} for net in NETS}
    for net in ("vbn", "vbp", "vbno", "vbpo"):
        found[net]["gm_us"] = figure(log, f"gm_{net}_us")
    return found


# ------------------------------------------------------------------------------
# Drift over the longer hold
# ------------------------------------------------------------------------------

def greatest_drift(short: dict, long: dict) -> tuple:
    """The net whose droop grows most in magnitude from the short hold to the long one."""
    drifts = {net: long[net] - short[net] for net in NETS}
    net = max(NETS, key=lambda name: abs(drifts[name]))
    return net, drifts[net]


def drift_hand(leak_start: float, leak_end: float, cap_start: float, cap_end: float, hold_us: float) -> float:
    """mV moved in hold_us by the mean of the two ends' leakage on the mean of their capacitance."""
    cap = (cap_start + cap_end) / 2
    if not cap > 0:
        raise HandError(f"the held net's capacitance of {cap_start} and {cap_end} pF is not positive")
    return (leak_start + leak_end) / 2 * hold_us / cap


# ------------------------------------------------------------------------------
# Tail of the re-settling
# ------------------------------------------------------------------------------

def tail_window(times: list, values: list, reference: float, release: float, settle_us: float) -> tuple:
    """us after the release where the fitted tail begins and ends."""
    begin = max(settle_us, TAIL_START)
    band = TAIL_FLOOR * wake_post.SETTLE_BAND
    try:
        end = wake_post.time_within(times, values, reference, release, band)
    except PostError as error:
        raise HandError(str(error)) from None
    if end >= times[-1] - release - 1e-9:
        raise HandError(f"the output never stays within {100 * band:g} % in the window, so its tail is not seen")
    if not end > begin:
        raise HandError(f"the output is within {100 * band:g} % at {end:.4g} us, before the tail begins "
                        f"at {begin:.4g} us")
    return begin, end


def tail_points(times: list, values: list, reference: float, release: float, window: tuple) -> tuple:
    """Times from the release and relative errors of the output within window, all of one sign."""
    pairs = [(t - release, value / reference - 1) for t, value in zip(times, values)
             if window[0] <= t - release <= window[1]]
    if len(pairs) < TAIL_POINTS:
        raise HandError(f"the tail from {window[0]:.4g} to {window[1]:.4g} us holds {len(pairs)} points, "
                        f"fewer than {TAIL_POINTS}")
    if not (all(error > 0 for _, error in pairs) or all(error < 0 for _, error in pairs)):
        raise HandError(f"the error changes sign between {window[0]:.4g} and {window[1]:.4g} us, "
                        f"which no single exponential fits")
    return [t for t, _ in pairs], [error for _, error in pairs]


def fitted_tau(times: list, errors: list) -> float:
    """us of the exponential that fits the errors' magnitudes in least squares on a log scale."""
    logs = [math.log(abs(error)) for error in errors]
    mean_t, mean_log = sum(times) / len(times), sum(logs) / len(logs)
    slope = (sum((t - mean_t) * (y - mean_log) for t, y in zip(times, logs))
             / sum((t - mean_t) ** 2 for t in times))
    if not slope < 0:
        raise HandError(f"the tail grows with a slope of {slope:.4g} per us, and does not decay")
    return -1 / slope


def explained(errors: list, deviations: list) -> float:
    """Share of the output's error left over by the best multiple of one net's deviation."""
    square = sum(x * x for x in deviations)
    total = sum(e * e for e in errors)
    if not total > 0:
        raise HandError("the output's error is zero over the tail")
    if not square > 0:
        return 1.0
    gain = sum(x * e for x, e in zip(deviations, errors)) / square
    return math.sqrt(sum((e - gain * x) ** 2 for x, e in zip(deviations, errors)) / total)


def tail_net(residuals: dict) -> str:
    """The gate net whose deviation leaves the least of the output's error unexplained."""
    return min(residuals, key=residuals.get)


def judge(name: str, hand: float, measured: float) -> float:
    """hand / measured, which must lie within a factor LIMIT of 1 with the same sign."""
    if not (math.isfinite(hand) and math.isfinite(measured)) or measured == 0:
        raise HandError(f"{name}: hand {hand} against measured {measured} cannot be compared")
    ratio = hand / measured
    if not 1 / LIMIT <= ratio <= LIMIT:
        raise HandError(f"{name}: hand {hand:.4g} against measured {measured:.4g} is a ratio of {ratio:.4g}, "
                        f"outside {1 / LIMIT:.3g} to {LIMIT:g}")
    return ratio


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def drift_check(short: dict, long: dict, start: dict, end: dict) -> tuple:
    net, drift = greatest_drift(short["droop"], long["droop"])
    hand = drift_hand(start[net]["leak_na"], end[net]["leak_na"], start[net]["cap_pf"], end[net]["cap_pf"],
                      LONG_US - SHORT_US)
    lines = [f"* drift from the {SHORT_US} us to the {LONG_US} us hold, mV: "
             + " ".join(f"{name} {long['droop'][name] - short['droop'][name]:.4g}" for name in NETS),
             f"* drift net {net}",
             f"droop_short_mv = {short['droop'][net]:.6g}",
             f"droop_long_mv = {long['droop'][net]:.6g}",
             f"held_start_v = {short['held'][net]:.6g}",
             f"held_end_v = {long['held'][net]:.6g}",
             f"leak_start_na = {start[net]['leak_na']:.6g}",
             f"leak_end_na = {end[net]['leak_na']:.6g}",
             f"cap_start_pf = {start[net]['cap_pf']:.6g}",
             f"cap_end_pf = {end[net]['cap_pf']:.6g}",
             f"drift_mv = {drift:.6g}",
             f"drift_hand_mv = {hand:.6g}"]
    return lines, [("drift", hand, drift)]


def tail_check(short: dict, loop: dict) -> tuple:
    output = short["slowest"]
    times, values = short["times"], short["waves"][output]
    reference, release = short["reference"][output], short["release"]
    window = tail_window(times, values, reference, release, short["settle_us"])
    tail_times, errors = tail_points(times, values, reference, release, window)
    tau = fitted_tau(tail_times, errors)
    after = [(abs(value / reference - 1), t - release) for t, value in zip(times, values)
             if TAIL_START <= t - release <= window[0]]

    # the net of the output's bank that its error follows
    residuals = {}
    for net in BANK_NETS[output[:4]]:
        deviations = [value_at(times, short["nets"][net], t + release) - short["working"][net] for t in tail_times]
        residuals[net] = explained(errors, deviations)
    net = tail_net(residuals)

    figures = loop[net]
    if not (figures["cap_pf"] > 0 and figures["g_us"] > 0):
        raise HandError(f"{net} has {figures['cap_pf']} pF and {figures['g_us']} uS at the working point")
    hand = figures["cap_pf"] / figures["g_us"]
    lines = [f"settle_us = {short['settle_us']:.6g}", f"* settle_us slowest {output}"]
    if after:
        peak, peak_at = max(after)
        lines.append(f"* {output} is at most {100 * peak:.3g} % off from {TAIL_START} us to the tail, "
                     f"at {peak_at:.3g} us")
    lines += [f"tail_from_us = {window[0]:.6g}",
              f"tail_to_us = {window[1]:.6g}",
              f"tau_fit_us = {tau:.6g}",
              "* error left over by each gate net of the bank: "
              + " ".join(f"{name} {residual:.3g}" for name, residual in residuals.items()),
              f"* tail net {net}",
              f"cap_pf = {figures['cap_pf']:.6g}",
              f"g_us = {figures['g_us']:.6g}",
              f"tau_hand_us = {hand:.6g}"]
    comparisons = [("tau", hand, tau)]
    if "gm_us" in figures:
        diode = figures["cap_pf"] / figures["gm_us"]
        lines += [f"gm_diode_us = {figures['gm_us']:.6g}", f"tau_diode_us = {diode:.6g}"]
        comparisons.append(("tau_diode", diode, tau))
    return lines, comparisons


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def hand_check(folder: Path, corner: str, temp: float, cell: Path, jobs: int) -> tuple:
    # wake runs and the working point
    wake_short, wake_long, (loop_log, _) = in_parallel(jobs, [
        (run_point, WAKE, corner, temp, folder / f"wake_{SHORT_US}", cell, {"pd_us": SHORT_US}),
        (run_point, WAKE, corner, temp, folder / f"wake_{LONG_US}", cell, {"pd_us": LONG_US}),
        (run_point, LOOP, corner, temp, folder / "loop", cell, {}, diode_probes())])
    short, long = wake_run(wake_short[1], SHORT_US), wake_run(wake_long[1], LONG_US)
    loop = loop_run(loop_log)

    # holds at the levels that end the two holds, to the six digits that the runs echo
    held = {name: {net: float(f"{level:.6f}") for net, level in run["held"].items()}
            for name, run in (("start", short), ("end", long))}
    (start_log, _), (end_log, _) = in_parallel(jobs, [
        (run_point, HOLD, corner, temp, folder / f"hold_{name}", cell,
         {f"held_{net}": f"{level:.6f}" for net, level in levels.items()})
        for name, levels in held.items()])
    start, end = hold_run(start_log, held["start"]), hold_run(end_log, held["end"])

    # The longer hold is read only for its droops, so its wake figures are shown beside them.
    lines = [f"* {pd_us} us hold: wake_us {run['wake_us']:.4g}, settle_us {run['settle_us']:.4g} "
             f"slowest {run['slowest']}" for pd_us, run in ((SHORT_US, short), (LONG_US, long))]
    drift_lines, drift_comparisons = drift_check(short, long, start, end)
    tail_lines, tail_comparisons = tail_check(short, loop)
    return lines + drift_lines + tail_lines, drift_comparisons + tail_comparisons


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="pd_hand.py", description="hand checks of the hold drift and the re-settling")
    parser.add_argument("--corner", default="tt", help="corner of ribstrand.opcheck (default tt)")
    parser.add_argument("--temp", type=float, default=27.0, help="C (default 27)")
    parser.add_argument("--cell", type=Path, default=opcheck.CELL, help="netlist of cgm_bias")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "pd_hand")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    began = time.monotonic()
    try:
        if not options.cell.is_file():
            raise HandError(f"{options.cell} is missing")
        if not re.search(r"(?im)^\.subckt\s+cgm_bias\s", options.cell.read_text()):
            raise HandError(f"{options.cell} defines no cgm_bias")
        if not 1 <= options.jobs <= 2:
            raise HandError(f"--jobs {options.jobs}: one or two runs at a time")
        lines, comparisons = hand_check(options.folder, options.corner, options.temp, options.cell.resolve(),
                                        options.jobs)
    except HandError as error:
        print(f"pd_hand: {error}", file=sys.stderr)
        return 1
    cell = options.cell.resolve()
    shown = cell.relative_to(ROOT) if cell.is_relative_to(ROOT) else cell
    print(f"* pd_hand at {options.corner}, {options.temp:g} C on {shown}")
    print("\n".join(lines))

    # The figures are printed first, so that a failing comparison shows what it compared.
    failures = []
    for name, hand, measured in comparisons:
        try:
            print(f"{name}_ratio = {judge(name, hand, measured):.4g}")
        except HandError as error:
            failures.append(str(error))
    print(f"* 5 runs, {time.monotonic() - began:.0f} s")
    for failure in failures:
        print(f"pd_hand: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
