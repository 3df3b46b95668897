# ==============================================================================
# benches/op_post.py  Least and greatest output current of the op bench
# ==============================================================================

import os
import re
import sys
from pathlib import Path

OUTPUTS = [f"isnk{k}_ua" for k in range(1, 5)] + [f"isrc{k}_ua" for k in range(1, 5)]
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PostError(RuntimeError):
    pass


def read_outputs(text: str) -> dict:
    """Every output current printed once as 'name = number'; anything else is an error."""
    found = {}
    for name in OUTPUTS:
        lines = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise PostError(f"{name} printed {len(lines)} times, expected once")
        if not re.fullmatch(NUMBER, lines[0]):
            raise PostError(f"{name} = {lines[0]} is not a number")
        found[name] = float(lines[0])
    return found


def extremes(values: dict) -> tuple:
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return (least, values[least]), (greatest, values[greatest])


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("op_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise PostError(f"{log} is missing")
        (low_name, low), (high_name, high) = extremes(read_outputs(log.read_text()))
    except PostError as error:
        print(f"op_post: {error}", file=sys.stderr)
        return 1
    print(f"iout_min_ua = {low:.6g}")
    print(f"iout_max_ua = {high:.6g}")
    print(f"* least {low_name}, greatest {high_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
