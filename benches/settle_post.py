# ==============================================================================
# benches/settle_post.py  Settle time of the start-up and restart benches
# ==============================================================================

import re
import sys
from pathlib import Path

from sweep_post import PostError, read_table, run

OUTPUTS   = [f"isnk{k}" for k in range(1, 5)] + [f"isrc{k}" for k in range(1, 5)]
SHARE     = 0.9          # of each output's working-point current
MIN_AFTER = 50.0         # us of window after the release that a run must hold
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STOPPED   = r"(?im)timestep too small|simulation\(s\) aborted"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def printed(text: str, name: str) -> float:
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise PostError(f"{name} printed {len(found)} times or not as a number")
    return float(found[0])


def refuse_stopped(text: str) -> None:
    """A transient that ngspice stopped short leaves a waveform that ends early; refuse it by its log."""
    found = re.search(STOPPED, text)
    if found:
        line = next(line for line in text.splitlines() if found.group(0) in line)
        raise PostError(f"ngspice stopped the run short: {line.strip()}")


def read_waves(path: Path) -> tuple:
    """Time in us and each output's current in uA from a wrdata file with vector names."""
    columns = read_table(path)
    names = list(columns)
    if names[1:] != OUTPUTS:
        raise PostError(f"{path} does not hold the columns {' '.join(OUTPUTS)} after the time")
    times = [value * 1e6 for value in columns[names[0]]]
    if any(b < a for a, b in zip(times, times[1:])):
        raise PostError(f"{path} has time running backwards")
    return times, {name: columns[name] for name in OUTPUTS}


# ------------------------------------------------------------------------------
# Settle time
# ------------------------------------------------------------------------------

def settle_time(times: list, values: list, reference: float, release: float) -> float:
    """us from release after which values stay at or above SHARE of reference; the window when never."""
    if not reference > 0:
        raise PostError(f"reference {reference} is not positive")
    window = times[-1] - release
    if window < MIN_AFTER - 1e-9:
        raise PostError(f"the run ends {window:.3g} us after the release, short of {MIN_AFTER} us")
    level = SHARE * reference
    below = [k for k, value in enumerate(values) if value < level]
    if not below:
        return 0.0
    last = below[-1]
    if last == len(values) - 1:
        return window
    t1, t2, v1, v2 = times[last], times[last + 1], values[last], values[last + 1]
    crossing = t1 + (t2 - t1) * (level - v1) / (v2 - v1)
    return max(0.0, crossing - release)


def slowest(settles: dict) -> tuple:
    name = max(settles, key=settles.get)
    return name, settles[name]


def settle(folder: Path, wave_file: str) -> list:
    log = folder / "run.log"
    if not log.is_file():
        raise PostError(f"{log} is missing")
    text = log.read_text()
    refuse_stopped(text)
    release = printed(text, "release_us")
    times, waves = read_waves(folder / wave_file)
    settles = {name: settle_time(times, waves[name], printed(text, f"ref_{name}_ua"), release)
               for name in OUTPUTS}
    name, value = slowest(settles)
    return [f"settle_us = {value:.6g}", f"* slowest {name}"]


BENCHES = {"startup": lambda folder: settle(folder, "startup.txt"),
           "restart": lambda folder: settle(folder, "restart.txt")}


def main(argv=None) -> int:
    return run("settle_post", BENCHES, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
