# ==============================================================================
# benches/wake_post.py  Wake and re-settle times of the wake bench
# ==============================================================================

import sys
from pathlib import Path

from settle_post import printed, refuse_stopped
from sweep_post import PostError, read_table, run, value_at

OUTPUTS = [f"isnk{k}" for k in range(1, 5)] + [f"isrc{k}" for k in range(1, 5)]
NETS    = ["vbn", "vbp", "vbnc", "vbno", "vbpc", "vbpo"]

# bands of each output's working-point current: pd_wake and pd_resettle
WAKE_BAND   = 0.10
SETTLE_BAND = 0.02

# us of window after the release that a run must hold, past pd_resettle's 3.0 us,
# less a slack for the eight digits of the times in wake.txt
MIN_AFTER = 5.0
SLACK     = 1e-3


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_waves(path: Path) -> tuple:
    """Time in us, each output's current in uA and each bias net in V from wake.txt."""
    columns = read_table(path)
    names = list(columns)
    if names[1:] != OUTPUTS + NETS:
        raise PostError(f"{path} does not hold the columns {' '.join(OUTPUTS + NETS)} after the time")
    times = [value * 1e6 for value in columns[names[0]]]
    if any(b < a for a, b in zip(times, times[1:])):
        raise PostError(f"{path} has time running backwards")
    return times, {name: columns[name] for name in OUTPUTS}, {name: columns[name] for name in NETS}


def read_edges(text: str) -> tuple:
    """Start of PD's rise, start of its fall and the release, in us."""
    start, end = printed(text, "pd_start_us"), printed(text, "pd_end_us")
    if not any(line.startswith("release_us") for line in text.splitlines()):
        raise PostError("release_us is not printed, so PD is never released")
    release = printed(text, "release_us")
    if not start < end < release:
        raise PostError(f"PD rises at {start} us, falls at {end} us and is released at {release} us, out of order")
    return start, end, release


# ------------------------------------------------------------------------------
# Times within a band
# ------------------------------------------------------------------------------

def time_within(times: list, values: list, reference: float, release: float, band: float) -> float:
    """us from release after which values stay within band of reference; the window when never."""
    if not reference > 0:
        raise PostError(f"reference {reference} is not positive")
    limit = band * reference
    outside = [k for k, value in enumerate(values) if abs(value - reference) > limit]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        return times[-1] - release
    t1, t2, v1, v2 = times[last], times[last + 1], values[last], values[last + 1]
    level = reference + limit if v1 > reference else reference - limit
    crossing = t1 + (t2 - t1) * (level - v1) / (v2 - v1)
    return max(0.0, crossing - release)


def slowest(times: dict) -> tuple:
    name = max(times, key=times.get)
    return name, times[name]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def wake(folder: Path) -> list:
    log = folder / "run.log"
    if not log.is_file():
        raise PostError(f"{log} is missing")
    text = log.read_text()
    refuse_stopped(text)
    references = {name: printed(text, f"ref_{name}_ua") for name in OUTPUTS}
    for name, value in references.items():
        if not value > 0:
            raise PostError(f"ref_{name}_ua = {value} is not positive")
    start, end, release = read_edges(text)
    times, waves, nets = read_waves(folder / "wake.txt")

    # span of the run
    if not times[0] <= start:
        raise PostError(f"wake.txt begins at {times[0]} us, after PD rises at {start} us")
    if release > times[-1]:
        raise PostError(f"PD is released at {release} us, past the end of wake.txt at {times[-1]} us")
    window = times[-1] - release
    if window < MIN_AFTER - SLACK:
        raise PostError(f"the run ends {window:.3g} us after the release, short of {MIN_AFTER} us")

    # The references hold only if the transient began at the .op's working point.
    for name in OUTPUTS:
        before = value_at(times, waves[name], start)
        if abs(before - references[name]) > SETTLE_BAND * abs(references[name]):
            raise PostError(f"{name} carries {before:.6g} uA when PD rises, away from its working point "
                            f"of {references[name]:.6g} uA")

    lines = []
    for figure, band in (("wake_us", WAKE_BAND), ("settle_us", SETTLE_BAND)):
        found = {name: time_within(times, waves[name], references[name], release, band) for name in OUTPUTS}
        name, value = slowest(found)
        lines += [f"{figure} = {value:.6g}", f"* {figure} slowest {name}"]
    for net in NETS:
        droop = 1000 * (value_at(times, nets[net], end) - value_at(times, nets[net], start))
        lines.append(f"droop_{net}_mv = {droop:.6g}")
    return lines


def main(argv=None) -> int:
    return run("wake_post", {"wake": wake}, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
