# ==============================================================================
# benches/ring.py  Ring frequency spread on cgm_bias and on a resistor
# ==============================================================================

import argparse
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ribstrand.kit import KitError, pdk_root          # noqa: E402
from ribstrand.spice import SimulationError, run_deck  # noqa: E402

BENCHES = ROOT / "benches"
LIMITS  = ROOT / "signoff" / "ribstrand.limits.toml"
RING    = BENCHES / "ring.sp"
INPUT   = BENCHES / "ring_input.sp"
CELL    = BENCHES / "ring_cgm.sp"
FEEDS   = {"cgm": BENCHES / "ring_handoff.sp", "fixed": BENCHES / "ring_fixed.sp"}
TEMPS   = (-40.0, 27.0, 125.0)
TYPICAL = ("tt", 27.0)
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

STAGES   = 5
PERIODS  = 10        # rising edges 3 to 13
SETTLED  = 0.01      # greatest difference of the two halves' periods, relative
SINK_V   = (0.35, 0.95)   # range of ISNK1, Ribstrand architecture section 2.4
DIODE_V  = 0.001     # greatest difference of V(feed) at ISNK1 and in the ring run
MEASURES = ("t_first", "t_middle", "t_last", "t_high", "t_low")
UNSOLVED = r"(?im)simulation\(s\) aborted|timestep too small|iterations without convergence"


class RingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    res:     str
    vdd:     float


@dataclass(frozen=True)
class Run:
    feed_ua: float
    feed_v:  float
    f_mhz:   float


# ------------------------------------------------------------------------------
# Corners and decks
# ------------------------------------------------------------------------------

def corners(path: Path = LIMITS) -> list:
    """The specification's [[corner]] entries, in its order."""
    if not path.is_file():
        raise RingError(f"{path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise RingError(f"{path} is not TOML: {error}") from None
    found = []
    for entry in entries if isinstance(entries, list) else [None]:
        try:
            corner = Corner(str(entry.get("name", "")), str(entry.get("process", "")),
                            str(entry.get("res", "typ")), float(entry.get("vdd", 0)))
        except (AttributeError, TypeError, ValueError):
            raise RingError(f"{path}: a [[corner]] entry is not read: {entry!r}") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs") or corner.res not in ("typ", "wcs", "bcs"):
            raise RingError(f"{path}: corner {corner.name!r} has process {corner.process!r}, res {corner.res!r}")
        if not corner.vdd > 0:
            raise RingError(f"{path}: corner {corner.name!r} has no vdd")
        found.append(corner)
    names = [corner.name for corner in found]
    if TYPICAL[0] not in names or len(set(names)) != len(names):
        raise RingError(f"{path} holds the corners {names}, without tt or with a name twice")
    return found


def label(temp: float) -> str:
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def run_name(feed: str, corner: str, temp: float) -> str:
    return f"{feed}_{corner}_{label(temp)}"


def corner_header(header: str, corner: Corner, temp: float) -> str:
    """The signoff header moved to another corner and temperature; the lines that set no corner stay."""
    dio = corner.process if corner.process in ("ss", "ff") else "tt"
    changes = (
        (r"(?im)^(\.lib\s+\S*cornerMOSlv\.lib\s+)\S+[ \t]*$", f"mos_{corner.process}", True),
        (r"(?im)^(\.lib\s+\S*cornerMOShv\.lib\s+)\S+[ \t]*$", f"mos_{corner.process}", False),
        (r"(?im)^(\.lib\s+\S*cornerRES\.lib\s+)\S+[ \t]*$",   f"res_{corner.res}",      True),
        (r"(?im)^(\.lib\s+\S*cornerDIO\.lib\s+)\S+[ \t]*$",   f"dio_{dio}",             False),
        (r"(?im)^(\.temp\s+)\S+[ \t]*$",                      f"{temp:g}",              True),
        (r"(?im)^(\.param\s+vdd\s*=\s*)\S+[ \t]*$",           f"{corner.vdd:g}",        True),
    )
    if re.search(r"(?i)_(mismatch|stat)\b", header):
        raise RingError("the header loads statistical models, and the ring study runs without mismatch")
    # Its comment names the corner of the command, which is not the run's.
    header = "".join(line for line in header.splitlines(keepends=True) if not line.lstrip().startswith("*"))
    for pattern, value, needed in changes:
        count = len(re.findall(pattern, header))
        if count > 1 or needed and count == 0:
            raise RingError(f"the header holds {count} lines of the form {pattern!r}, expected one")
        header = re.sub(pattern, lambda found: found.group(1) + value, header)
    return header


def input_text(header: str, corner: Corner, temp: float) -> str:
    """The hand-off operating point: cgm_bias from cells.spice one folder up, on the ring's input."""
    return (f"* ring study, ISNK1 on the ring's input at {corner.name}, {temp:g} C\n"
            + corner_header(header, corner, temp) + ".include ../cells.spice\n"
            + CELL.read_text() + INPUT.read_text())


def deck_text(feed: str, header: str, corner: Corner, temp: float, ring: Path = RING, feed_ua: float = None) -> str:
    """One ring run's deck; the cgm feed is the current handed over from ISNK1, in uA."""
    if feed not in FEEDS:
        raise RingError(f"no feed {feed!r}")
    if not ring.is_file():
        raise RingError(f"the ring deck {ring} is missing")
    if (feed == "cgm") != (feed_ua is not None):
        raise RingError(f"the {feed} feed takes {'a' if feed == 'cgm' else 'no'} handed current")
    handed = f".param feed_ua = {feed_ua:.9g}\n" if feed == "cgm" else ""
    return (f"* ring study, {feed} feed at {corner.name}, {temp:g} C\n"
            + corner_header(header, corner, temp) + handed
            + FEEDS[feed].read_text() + ring.read_text())


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def printed(log: str, name: str) -> float:
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise RingError(f"{name} printed {len(found)} times or not as a number: {found}")
    return float(found[0])


def check_temp(log: str, temp: float) -> None:
    if temp is not None:
        temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
        if not temps or any(abs(value - temp) > 0.01 for value in temps):
            raise RingError(f"the run was at {sorted(temps)} C, not {temp:g} C")


def read_input(log: str, temp: float = None) -> tuple:
    """ISNK1's current in uA and voltage from the hand-off operating point."""
    if re.search(UNSOLVED, log):
        raise RingError("the operating point of ISNK1 on the ring's input did not converge")
    if re.search(r"(?im)^\s*error", log):
        raise RingError("the operating point of ISNK1 on the ring's input stopped with an error")
    try:
        current, volts = printed(log, "feed_ua"), printed(log, "feed_v")
    except RingError as error:
        raise RingError(f"the operating point printed no current or voltage of ISNK1: {error}") from None
    check_temp(log, temp)
    if not current > 0:
        raise RingError(f"ISNK1 carries {current} uA out of the ring's input, not a positive current")
    return current, volts


def read_run(log: str, temp: float = None) -> Run:
    """Feed current and frequency of one run's log; a ring that did not oscillate fails."""
    if re.search(r"(?im)timestep too small|simulation\(s\) aborted|^\s*error", log):
        raise RingError("ngspice stopped with an error")
    check_temp(log, temp)
    feed = printed(log, "feed_ua")
    if not feed > 0:
        raise RingError(f"the feed carries {feed} uA")
    try:
        times = {name: printed(log, name) for name in MEASURES}
    except RingError as error:
        raise RingError(f"the ring did not oscillate in full swing for 13 periods: {error}") from None
    first, middle, last = times["t_first"], times["t_middle"], times["t_last"]
    if not 0 < first < middle < last:
        raise RingError(f"the edges at {first}, {middle}, {last} s are out of order")
    early, late = (middle - first) / 5, (last - middle) / 5
    if abs(early - late) > SETTLED * late:
        raise RingError(f"the period moved from {early:.5g} to {late:.5g} s, so the ring had not settled")
    return Run(feed, printed(log, "feed_v"), PERIODS / (last - first) / 1e6)


def handed(run: Run, current: float, volts: float) -> Run:
    """The ring run on the handed current, with ISNK1's own current and voltage."""
    # The ring's diode on the handed current must sit where ISNK1 held it, or the ring ran
    # on another input than ring_input.sp or on another current.
    if abs(run.feed_v - volts) > DIODE_V:
        raise RingError(f"the ring's diode sits at {run.feed_v:.6g} V on the handed current and ISNK1 at "
                        f"{volts:.6g} V, so the ring did not run at ISNK1's operating point")
    return Run(current, volts, run.f_mhz)


# ------------------------------------------------------------------------------
# Spread and gain
# ------------------------------------------------------------------------------

def spread(frequencies: dict) -> tuple:
    """(f_max - f_min) / f(tt, 27 C), and the points of the fastest and the slowest."""
    if TYPICAL not in frequencies:
        raise RingError("no frequency at tt and 27 C")
    if any(not value > 0 for value in frequencies.values()):
        raise RingError("a frequency is not positive")
    fastest = max(frequencies, key=frequencies.get)
    slowest = min(frequencies, key=frequencies.get)
    value = (frequencies[fastest] - frequencies[slowest]) / frequencies[TYPICAL]
    return value, fastest, slowest


def check_sink(results: dict) -> None:
    """ISNK1 must stay in its range on the ring's pMOS diode, or the cgm feed is not the cell's."""
    for (feed, corner, temp), run in results.items():
        if feed == "cgm" and not SINK_V[0] <= run.feed_v <= SINK_V[1]:
            raise RingError(f"ISNK1 sits at {run.feed_v:.4g} V at {corner} {temp:g} C, "
                            f"outside {SINK_V[0]} to {SINK_V[1]} V")


def gain(spread_fixed: float, spread_cgm: float) -> float:
    if not spread_cgm > 0:
        raise RingError(f"the spread on cgm_bias is {spread_cgm}, so no gain can be formed")
    return spread_fixed / spread_cgm


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def spice_init() -> str:
    try:
        return (pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    except KitError as error:
        raise RingError(str(error)) from None


def run_one(deck: Path, folder: Path, temp: float) -> Run:
    try:
        log = run_deck(deck, folder)
    except SimulationError as error:
        # ngspice reports an edge that never came as an error of its measure.
        text = (folder / "run.txt").read_text() if (folder / "run.txt").is_file() else ""
        if re.search(r"(?m)^Error: measure\s+t_\w+\s.*out of interval", text):
            raise RingError(f"{folder}: the ring did not oscillate in full swing for 13 periods "
                            f"within the bound of the run: {error}") from None
        raise RingError(str(error)) from None
    try:
        return read_run(log, temp)
    except RingError as error:
        raise RingError(f"{folder}: {error}") from None


def run_input(deck: Path, folder: Path, temp: float) -> tuple:
    try:
        log = run_deck(deck, folder)
    except SimulationError as error:
        text = (folder / "run.txt").read_text() if (folder / "run.txt").is_file() else ""
        if re.search(UNSOLVED, text):
            raise RingError(f"{folder}: the operating point of ISNK1 on the ring's input did not converge: "
                            f"{error}") from None
        raise RingError(str(error)) from None
    try:
        return read_input(log, temp)
    except RingError as error:
        raise RingError(f"{folder}: {error}") from None


def run_point(folder: Path, feed: str, header: str, corner: Corner, temp: float, ring: Path = RING) -> Run:
    """One point's ring; on the cgm feed the ring runs alone on ISNK1's handed current.

    A joint transient of the ring and the rc-extracted cgm_bias costs 20 to 57 s, against a
    few seconds for the operating point and the ring alone (Ribstrand architecture, section 16)."""
    name = run_name(feed, corner.name, temp)
    (folder / "decks").mkdir(parents=True, exist_ok=True)
    current = volts = None
    if feed == "cgm":
        deck = folder / "decks" / f"{name}_input.sp"
        deck.write_text(input_text(header, corner, temp))
        current, volts = run_input(deck, folder / f"{name}_input", temp)
    deck = folder / "decks" / f"{name}.sp"
    deck.write_text(deck_text(feed, header, corner, temp, ring, current))
    run = run_one(deck, folder / name, temp)
    return handed(run, current, volts) if feed == "cgm" else run


def study(folder: Path, header: str, netlist: str, points: list, ring: Path = RING) -> dict:
    """{(feed, corner, temp): Run} over points [(feed, Corner, temp)], run one after another.

    signoff starts this command once for each of its corners, so every corner's command
    makes the whole set in its own folder, and all of them print the same figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    results = {}
    for feed, corner, temp in points:
        results[(feed, corner.name, temp)] = run_point(folder, feed, header, corner, temp, ring)
    return results


def report(results: dict, corner_names: list) -> list:
    check_sink(results)
    lines, spreads = [], {}

    # frequencies and feed currents
    for feed in FEEDS:
        for corner in corner_names:
            for temp in TEMPS:
                lines.append(f"f_{feed}_{corner}_{label(temp)}_mhz = {results[(feed, corner, temp)].f_mhz:.6g}")
    for feed in FEEDS:
        for corner in corner_names:
            for temp in TEMPS:
                lines.append(f"i_{feed}_{corner}_{label(temp)}_ua = {results[(feed, corner, temp)].feed_ua:.6g}")

    # spreads and gain
    for feed in FEEDS:
        frequencies = {(corner, temp): run.f_mhz for (one, corner, temp), run in results.items() if one == feed}
        spreads[feed], fastest, slowest = spread(frequencies)
        lines += [f"spread_{feed} = {spreads[feed]:.6g}",
                  f"* {feed}: fastest {fastest[0]} {fastest[1]:g} C, slowest {slowest[0]} {slowest[1]:g} C"]
    lines.append(f"spread_gain = {gain(spreads['fixed'], spreads['cgm']):.6g}")
    return lines


def arguments(argv: list) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog="ring.py", description="ring frequency spread on cgm_bias and on a resistor")
    parser.add_argument("--ring", type=Path, default=RING, help="ring deck after the feed (default benches/ring.sp)")
    return parser.parse_args(argv)


def main(argv: list = ()) -> int:
    options = arguments(argv)
    try:
        if not options.ring.is_file():
            raise RingError(f"the ring deck {options.ring} is missing")
        names = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
        if not all(names.values()):
            raise RingError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must all be set")
        header, netlist = Path(names["HEADER"]), Path(names["NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise RingError(f"{path} is missing")
        if not re.search(r"(?im)^\.subckt\s+cgm_bias\s", netlist.read_text()):
            raise RingError(f"{netlist} defines no cgm_bias")
        chosen = corners()
        points = [(feed, corner, temp) for feed in FEEDS for corner in chosen for temp in TEMPS]
        start = time.monotonic()
        results = study(Path(names["DIR"]), header.read_text(), netlist.read_text(), points, options.ring)
        lines = report(results, [corner.name for corner in chosen])
    except RingError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    runs = len(points) + sum(feed == "cgm" for feed, _, _ in points)
    print(f"* {len(points)} points in {runs} runs, {time.monotonic() - start:.0f} s in this command")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
