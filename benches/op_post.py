# ==============================================================================
# benches/op_post.py  Output current extremes and core margin of the op bench
# ==============================================================================

import os
import re
import sys
from pathlib import Path

OUTPUTS = [f"isnk{k}_ua" for k in range(1, 5)] + [f"isrc{k}_ua" for k in range(1, 5)]
MARGINS = [f"margin_{device}_mv" for device in ("mn1", "mn2", "mp3", "mp4")]
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# least VDS - vdsat of a core device, as the core_margin row asks
MARGIN_MIN_MV = 50.0


class PostError(RuntimeError):
    pass


def read_figures(text: str, names: list) -> dict:
    """Every named figure printed once as 'name = number'; anything else is an error."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise PostError(f"{name} printed {len(lines)} times, expected once")
        if not re.fullmatch(NUMBER, lines[0]):
            raise PostError(f"{name} = {lines[0]} is not a number")
        found[name] = float(lines[0])
    return found


def read_outputs(text: str) -> dict:
    return read_figures(text, OUTPUTS)


def read_margins(text: str) -> dict:
    return read_figures(text, MARGINS)


def extremes(values: dict) -> tuple:
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return (least, values[least]), (greatest, values[greatest])


def least_margin(margins: dict) -> tuple:
    """The core device with the least margin, by its name (MN1 to MP4), and the margin in mV."""
    name = min(margins, key=margins.get)
    return name.split("_")[1].upper(), margins[name]


def margin_met(value_mv: float) -> bool:
    return value_mv >= MARGIN_MIN_MV


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("op_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise PostError(f"{log} is missing")
        text = log.read_text()
        (low_name, low), (high_name, high) = extremes(read_outputs(text))
        device, margin = least_margin(read_margins(text))
    except PostError as error:
        print(f"op_post: {error}", file=sys.stderr)
        return 1
    print(f"iout_min_ua = {low:.6g}")
    print(f"iout_max_ua = {high:.6g}")
    print(f"* least {low_name}, greatest {high_name}")
    print(f"core_margin_mv = {margin:.6g}")
    judged = "meets" if margin_met(margin) else "falls short of"
    print(f"* least core margin at {device}, which {judged} {MARGIN_MIN_MV:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
