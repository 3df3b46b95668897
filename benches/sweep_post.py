# ==============================================================================
# benches/sweep_post.py  Worst spread of the supply and compliance sweeps
# ==============================================================================

import os
import sys
from pathlib import Path

SINKS   = [f"sink{k}" for k in range(1, 5)]
SOURCES = [f"source{k}" for k in range(1, 5)]
COLUMNS = [f"isnk{k}" for k in range(1, 5)] + [f"isrc{k}" for k in range(1, 5)]

# supply: VDD at which the shift is referred; compliance: the voltages of the sinks and sources
SUPPLY_AT = 1.2
SINK_AT   = 0.65
SOURCE_AT = 0.55


class PostError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def read_table(path: Path) -> dict:
    """Columns by name from an ngspice wrdata file with vector names and one sweep column."""
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PostError(f"{path} holds {len(lines)} lines, too few for a sweep")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PostError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path} line {number} is not numbers: {' '.join(fields)}") from None
        if any(value != value for value in values):
            raise PostError(f"{path} line {number} holds nan")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def value_at(sweep: list, values: list, at: float) -> float:
    """Linear interpolation; a point outside the sweep is an error."""
    if not min(sweep) - 1e-9 <= at <= max(sweep) + 1e-9:
        raise PostError(f"{at} lies outside the sweep {min(sweep)} to {max(sweep)}")
    pairs = sorted(zip(sweep, values))
    for (x1, y1), (x2, y2) in zip(pairs, pairs[1:]):
        if x1 - 1e-9 <= at <= x2 + 1e-9:
            return y1 if x2 == x1 else y1 + (y2 - y1) * (at - x1) / (x2 - x1)
    return pairs[-1][1]


def spread_pct(sweep: list, values: list, at: float) -> float:
    """(max - min) over the sweep relative to the value at at, in %."""
    reference = value_at(sweep, values, at)
    if not reference > 0:
        raise PostError(f"reference current {reference} is not positive")
    return 100 * (max(values) - min(values)) / reference


def worst(spreads: dict) -> tuple:
    name = max(spreads, key=spreads.get)
    return name, spreads[name]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def supply(folder: Path) -> list:
    table = read_table(folder / "supply.txt")
    sweep = table.get("v-sweep")
    missing = [name for name in COLUMNS + ["ibias"] if name not in table]
    if sweep is None or missing:
        raise PostError(f"supply.txt lacks {', '.join(missing or ['v-sweep'])}")
    spreads = {name: spread_pct(sweep, table[name], SUPPLY_AT) for name in COLUMNS}
    name, value = worst(spreads)
    return [f"shift_pct = {value:.6g}",
            f"core_shift_pct = {spread_pct(sweep, table['ibias'], SUPPLY_AT):.6g}",
            f"* worst {name}"]


def compliance(folder: Path) -> list:
    lines = []
    for group, names, at, figure in (("sink", SINKS, SINK_AT, "sink_spread_pct"),
                                     ("source", SOURCES, SOURCE_AT, "source_spread_pct")):
        spreads = {}
        for name in names:
            table = read_table(folder / f"{name}.txt")
            column = "isnk" if group == "sink" else "isrc"
            if "v-sweep" not in table or column not in table:
                raise PostError(f"{name}.txt lacks v-sweep or {column}")
            spreads[name] = spread_pct(table["v-sweep"], table[column], at)
        worst_name, value = worst(spreads)
        lines += [f"{figure} = {value:.6g}", f"* worst {worst_name}"]
    return lines


BENCHES = {"supply": supply, "compliance": compliance}


def run(program: str, benches: dict, argv: list) -> int:
    """Print the figures of the bench named in argv from the run in SIGNOFF_DIR."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: {program}.py {'|'.join(benches)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = benches[argv[0]](Path(folder))
    except PostError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None) -> int:
    return run("sweep_post", BENCHES, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
