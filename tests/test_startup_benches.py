# ==============================================================================
# tests/test_startup_benches.py  Start-up and restart benches and settle_post
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ribstrand import opcheck
from ribstrand.spice import run_deck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import settle_post  # noqa: E402

TIMES = [0.1 * k for k in range(601)]          # us, release at 0, 60 us window


def step(settle_us: float, reference: float = 10.0) -> list:
    """A ramp that crosses 90 % of reference at settle_us and ends at reference."""
    return [reference * min(1.0, 0.9 * t / settle_us) for t in TIMES]


def write_run(folder: Path, waves: dict, release: float = 0.0, wave_file: str = "restart.txt") -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    refs = "".join(f"ref_{name}_ua = 10.0\n" for name in settle_post.OUTPUTS)
    (folder / "run.log").write_text(refs + f"release_us = {release}\nwindow_us = 60\n")
    columns = [waves.get(name, step(1.0)) for name in settle_post.OUTPUTS]
    lines = ["time " + " ".join(settle_post.OUTPUTS)]
    for k, t in enumerate(TIMES):
        lines.append(" ".join(f"{v:.8e}" for v in [t * 1e-6] + [column[k] for column in columns]))
    (folder / wave_file).write_text("\n".join(lines) + "\n")
    return folder


def run_post(folder: Path, bench: str = "restart"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "settle_post.py"), bench],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


# ------------------------------------------------------------------------------
# Settle time of one output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("settle_us", [9.9, 10.1])
def test_either_side_of_ten_us(settle_us):
    value = settle_post.settle_time(TIMES, step(settle_us), 10.0, 0.0)
    assert value == pytest.approx(settle_us, abs=1e-6)
    assert (value <= 10.0) == (settle_us < 10.0)


def test_time_counts_from_the_release():
    value = settle_post.settle_time(TIMES, step(9.9), 10.0, 2.0)
    assert value == pytest.approx(7.9, abs=1e-6)


def test_never_settling_reads_the_window():
    assert settle_post.settle_time(TIMES, [8.9] * len(TIMES), 10.0, 0.0) == pytest.approx(60.0)


def test_ringing_counts_the_last_crossing():
    values = [12.0 if 2.0 <= t < 5.0 else (8.0 if t < 7.0 else 10.0) for t in TIMES]
    values = [0.0 if t < 1.0 else v for t, v in zip(TIMES, values)]
    assert settle_post.settle_time(TIMES, values, 10.0, 0.0) == pytest.approx(6.95, abs=1e-6)


def test_already_settled_reads_zero():
    assert settle_post.settle_time(TIMES, [10.0] * len(TIMES), 10.0, 0.0) == 0.0


@pytest.mark.parametrize("reference", [0.0, -10.0, float("nan")])
def test_reference_not_positive_fails(reference):
    with pytest.raises(settle_post.PostError):
        settle_post.settle_time(TIMES, step(1.0), reference, 0.0)


def test_short_window_fails():
    with pytest.raises(settle_post.PostError):
        settle_post.settle_time(TIMES, step(1.0), 10.0, 10.5)


# ------------------------------------------------------------------------------
# Slowest output of a run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [("isnk1", "isrc4"), ("isrc4", "isnk1")])
def test_slowest_in_both_orders(tmp_path, slow, fast):
    write_run(tmp_path, {slow: step(8.0), fast: step(3.0)})
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["settle_us = 8", f"* slowest {slow}"]


def test_startup_reads_its_own_file(tmp_path):
    write_run(tmp_path, {"isrc2": step(4.0)}, release=1.0, wave_file="startup.txt")
    done = run_post(tmp_path, "startup")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "settle_us = 3"


def garble(folder: Path, how: str):
    waves = folder / "restart.txt"
    lines = waves.read_text().splitlines()
    if how == "missing":
        waves.unlink()
    elif how == "header":
        waves.write_text("\n".join(["time isnk1 isnk2"] + lines[1:]) + "\n")
    elif how == "word":
        lines[40] = lines[40].replace(lines[40].split()[3], "abc")
        waves.write_text("\n".join(lines) + "\n")
    elif how == "nan":
        lines[40] = lines[40].replace(lines[40].split()[3], "nan")
        waves.write_text("\n".join(lines) + "\n")
    elif how == "short":
        waves.write_text("\n".join(lines[:-200]) + "\n")
    elif how == "no_release":
        log = folder / "run.log"
        log.write_text(log.read_text().replace("release_us", "released"))
    elif how == "no_log":
        (folder / "run.log").unlink()
    elif how == "step_too_small":
        log = folder / "run.log"
        log.write_text(log.read_text() + 'doAnalyses: TRAN:  Timestep too small; time = 4.79e-05, '
                       'timestep = 1.25e-18: trouble with node "xdut.vdd"\n')
    elif how == "aborted":
        log = folder / "run.log"
        log.write_text(log.read_text() + "run simulation(s) aborted\n")


@pytest.mark.parametrize("how", ["missing", "header", "word", "nan", "short", "no_release", "no_log",
                                 "step_too_small", "aborted"])
def test_missing_or_garbled_input_fails(tmp_path, how):
    garble(write_run(tmp_path, {}), how)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout
    if how in ("step_too_small", "aborted"):
        assert "ngspice stopped the run short" in done.stderr


def test_wrong_bench_name_fails(tmp_path):
    write_run(tmp_path, {})
    assert run_post(tmp_path, "nokit").returncode != 0


# ------------------------------------------------------------------------------
# Against a hand calculation
# ------------------------------------------------------------------------------

def test_rc_step_against_hand_calculation(tmp_path):
    deck = ROOT / "tests" / "cases" / "rc_step.sp"
    log = run_deck(deck, tmp_path)
    refs = "".join(f"ref_{name}_ua = 10\n" for name in settle_post.OUTPUTS)
    (tmp_path / "run.log").write_text(log + refs + "release_us = 0\n")
    lines = settle_post.settle(tmp_path, "restart.txt")

    # tau ln 10, plus half the 1 ns edge
    hand = 1.0 * math.log(10) + 0.0005
    measured = float(lines[0].split("=")[1])
    print(f"settle_us: hand {hand:.5f}, measured {measured:.5f}")
    assert measured == pytest.approx(hand, rel=0.005)


# ------------------------------------------------------------------------------
# Restart bench without S3 (finding R5)
# ------------------------------------------------------------------------------

# Without S3 the cell has no working point of its own to settle to: at ss_bcs and -40 C the
# restart bench's .op from its .nodeset lands in the zero-current state, where every reference
# reads about 0. The references are therefore the working point of the same point's run with S3,
# and the case shows the cell without S3 staying off through the window.
def test_restart_without_s3_never_settles(tmp_path):
    copy = tmp_path / "copy"
    for part in ("ribstrand", "benches", "cells"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "s3_removed.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-m", "ribstrand.build", "netlist", "--out", "cells", "cgm_bias"],
                          cwd=copy, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    cell = copy / "cells" / "cgm_bias.spice"
    assert "\nxstartup_lift\n+ VBNC SU SU VBN VBN VSS" in cell.read_text()

    # references of the cell with S3 at the same point
    bench = ROOT / "benches" / "restart.sp"
    with_s3, _ = opcheck.run_bench(bench, "ss_bcs", -40.0, tmp_path / "with_s3")
    references = {name: settle_post.printed(with_s3, f"ref_{name}_ua") for name in settle_post.OUTPUTS}
    assert all(value > 5.0 for value in references.values())

    log, run = opcheck.run_bench(bench, "ss_bcs", -40.0, tmp_path / "sim", cell=cell)
    own = [line for line in log.splitlines() if not line.startswith("ref_")]
    (run / "run.log").write_text("\n".join(own + [f"ref_{name}_ua = {value}" for name, value in references.items()]) + "\n")
    lines = settle_post.settle(run, "restart.txt")
    print("\n".join(lines))
    assert float(lines[0].split("=")[1]) == pytest.approx(60.0)
