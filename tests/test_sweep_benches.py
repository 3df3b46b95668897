# ==============================================================================
# tests/test_sweep_benches.py  Supply and compliance benches and their post script
# ==============================================================================

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ribstrand import opcheck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sweep_post  # noqa: E402

# The project's own limit on the sources (second review, case 2), beside the locked sink row.
SOURCE_LIMIT_PCT = 2.0
POINTS = [(corner, temp) for corner in opcheck.CORNERS for temp in (-40.0, 27.0, 125.0)]

# make unit runs six test workers, so the sweeps take two runs at a time on any machine.
RUNS_AT_ONCE = 2


def table(path: Path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.8e}" for v in row) + "\n" for row in rows))
    return path


def supply_rows(shift: dict):
    """VDD 1.08 to 1.32 V; every column 10 uA at 1.2 V rising linearly by its shift in %."""
    rows = []
    for k in range(25):
        vdd = 1.08 + 0.01 * k
        row = [vdd] + [10.0 * (1 + shift.get(name, 0.0) / 100 * (vdd - 1.2) / 0.24)
                       for name in sweep_post.COLUMNS + ["ibias"]]
        rows.append(row)
    return rows


def run_post(folder, bench):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sweep_post.py"), bench], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


# ------------------------------------------------------------------------------
# Spread and worst
# ------------------------------------------------------------------------------

def test_spread_by_hand():
    sweep = [0.35, 0.65, 0.95]
    assert sweep_post.spread_pct(sweep, [9.8, 10.0, 10.1], 0.65) == pytest.approx(3.0)
    assert sweep_post.spread_pct(sweep, [9.8, 9.9, 10.1], 0.5) == pytest.approx(100 * 0.3 / 9.85)


@pytest.mark.parametrize("first, second", [(("a", 2.5), ("b", 1.5)), (("b", 1.5), ("a", 2.5))])
def test_worst_in_both_orders(first, second):
    assert sweep_post.worst(dict([first, second])) == ("a", 2.5)


@pytest.mark.parametrize("worst", ["isnk1", "isrc4"])
def test_supply_reports_the_worst_column(tmp_path, worst):
    table(tmp_path / "supply.txt", ["v-sweep"] + sweep_post.COLUMNS + ["ibias"],
          supply_rows({"isnk2": 1.0, worst: 3.1, "ibias": 0.5}))
    done = run_post(tmp_path, "supply")
    assert done.returncode == 0, done.stderr
    assert "shift_pct = 3.1\n" in done.stdout
    assert "core_shift_pct = 0.5\n" in done.stdout
    assert f"* worst {worst}" in done.stdout


@pytest.mark.parametrize("spread, holds", [(1.99, True), (2.01, False)])
def test_source_spread_either_side_of_the_limit(tmp_path, spread, holds):
    for name in sweep_post.SINKS + sweep_post.SOURCES:
        column = "isnk" if name.startswith("sink") else "isrc"
        share = spread if name == "source3" else 0.5
        rows = [[v, 10.0 * (1 + share / 100 * (v - 0.55) / 0.6)] for v in (0.25, 0.55, 0.85)]
        if column == "isnk":
            rows = [[v, 10.0] for v in (0.35, 0.65, 0.95)]
        table(tmp_path / f"{name}.txt", ["v-sweep", column], rows)
    done = run_post(tmp_path, "compliance")
    assert done.returncode == 0, done.stderr
    figures = opcheck.figures_of(done.stdout)
    assert (figures["source_spread_pct"] <= SOURCE_LIMIT_PCT) is holds


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "v-sweep isnk\n0.35 10\n",
    "v-sweep isnk\n0.35 10\n0.65 10 3\n0.95 10\n",
    "v-sweep isnk\n0.35 10\n0.65 ten\n0.95 10\n",
    "v-sweep isnk\n0.35 10\n0.65 nan\n0.95 10\n",
])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(sweep_post.PostError):
        sweep_post.read_table(tmp_path / "t.txt")


def test_reference_outside_the_sweep_fails():
    with pytest.raises(sweep_post.PostError):
        sweep_post.spread_pct([0.35, 0.95], [10.0, 10.0], 1.2)


def test_non_positive_reference_fails():
    with pytest.raises(sweep_post.PostError):
        sweep_post.spread_pct([0.35, 0.95], [-1.0, 0.0], 0.65)


@pytest.mark.parametrize("bench", ["supply", "compliance"])
def test_missing_tables_fail(tmp_path, bench):
    done = run_post(tmp_path, bench)
    assert done.returncode == 1
    assert "pct" not in done.stdout


# ------------------------------------------------------------------------------
# Benches on the schematic
# ------------------------------------------------------------------------------

def test_supply_figure_by_hand_from_the_raw_sweep(tmp_path):
    _, folder = opcheck.run_bench(ROOT / "benches" / "supply.sp", "tt", 27.0, tmp_path)
    lines = [line.split() for line in (folder / "supply.txt").read_text().splitlines()]
    names, rows = lines[0], [[float(v) for v in line] for line in lines[1:]]
    at = min(range(len(rows)), key=lambda k: abs(rows[k][0] - 1.2))
    assert rows[at][0] == pytest.approx(1.2)
    shifts = []
    for column in range(1, 9):
        values = [row[column] for row in rows]
        shifts.append(100 * (max(values) - min(values)) / rows[at][column])
    printed = float(sweep_post.supply(folder)[0].split("=")[1])
    assert printed == pytest.approx(max(shifts), rel=1e-4)


def test_compliance_figure_by_hand_from_the_raw_sweep(tmp_path):
    _, folder = opcheck.run_bench(ROOT / "benches" / "compliance.sp", "tt", 27.0, tmp_path)
    spreads = []
    for k in range(1, 5):
        rows = [[float(v) for v in line.split()] for line in (folder / f"sink{k}.txt").read_text().splitlines()[1:]]
        values = [row[1] for row in rows]
        reference = next(row[1] for row in rows if abs(row[0] - 0.65) < 1e-6)
        spreads.append(100 * (max(values) - min(values)) / reference)
    lines = sweep_post.compliance(folder)
    assert float(lines[0].split("=")[1]) == pytest.approx(max(spreads), rel=1e-4)


@pytest.fixture(scope="module")
def source_spreads(tmp_path_factory):
    """Source spread at every corner and temperature, RUNS_AT_ONCE runs side by side."""
    base = tmp_path_factory.mktemp("compliance")

    def one(point):
        corner, temp = point
        _, folder = opcheck.run_bench(ROOT / "benches" / "compliance.sp", corner, temp, base / f"{corner}_{temp:g}")
        return opcheck.figures_of("\n".join(sweep_post.compliance(folder)))["source_spread_pct"]

    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        return dict(zip(POINTS, pool.map(one, POINTS)))


@pytest.mark.parametrize("corner, temp", POINTS)
def test_sources_hold_their_range(source_spreads, corner, temp):
    assert source_spreads[(corner, temp)] <= SOURCE_LIMIT_PCT
