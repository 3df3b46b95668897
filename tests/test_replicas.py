# ==============================================================================
# tests/test_replicas.py  Op bench replicas written from DESIGN
# ==============================================================================

import dataclasses
import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ribstrand import opcheck, replicas
from ribstrand.design import DESIGN
from ribstrand.params import Level, ParameterError
from ribstrand.spice import SimulationError

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "benches" / "replicas.sp"
DEVICE    = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(\w+)\s+(.*?)\s*$", re.M)


def devices(text: str) -> dict:
    """Name: (kind, sizes) of every replica device."""
    return {found[0]: (found[5], found[6]) for found in DEVICE.findall(text)}


def sizes(width, length, fingers) -> str:
    return f"w={width:g}u l={length:g}u ng={fingers}"


def with_core(**changes):
    return dataclasses.replace(DESIGN, core=dataclasses.replace(DESIGN.core, **changes))


# ------------------------------------------------------------------------------
# Committed deck
# ------------------------------------------------------------------------------

def test_committed_deck_equals_a_fresh_one():
    assert COMMITTED.read_text() == replicas.deck()


def test_command_writes_the_committed_deck(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ribstrand.replicas", "--out", str(tmp_path / "benches")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "benches" / "replicas.sp").read_text() == COMMITTED.read_text()


def test_deck_says_it_is_generated():
    head = COMMITTED.read_text().split("\n")[:5]
    assert head[0].startswith("* replicas.sp  ")
    assert any("Written by ribstrand.replicas from DESIGN" in line and "do not edit" in line for line in head)


def test_op_bench_includes_the_deck_and_holds_no_replica_of_its_own():
    bench = (ROOT / "benches" / "op.sp").read_text()
    assert re.findall(r"(?im)^\.include\s+(\S+)", bench) == ["replicas.sp"]
    assert re.findall(r"(?m)^X\w+", bench) == ["Xdut"]


def test_rebuilt_holds_the_committed_deck():
    config = tomllib.loads((ROOT / "signoff" / "ribstrand.toml").read_text())
    entry = [rebuilt for rebuilt in config["rebuilt"] if rebuilt["committed"] == "benches/replicas.sp"]
    assert entry == [{"committed": "benches/replicas.sp", "built": "build/benches/replicas.sp"}]


@pytest.mark.parametrize("target, folder", [("cells", "benches"), ("netlists", "build/benches")])
def test_make_targets_write_the_deck(target, folder):
    done = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"-m ribstrand.replicas --out {folder}\n" in done.stdout


# ------------------------------------------------------------------------------
# Deck follows the design
# ------------------------------------------------------------------------------

def test_sizes_of_the_design_in_use():
    found = devices(replicas.deck())
    core, mirror, lift = DESIGN.core, DESIGN.mirror, DESIGN.startup_lift.cascode
    unit = ("nmos", sizes(core.width, core.length, core.fingers))
    half = ("pmos", sizes(mirror.width, mirror.length, mirror.fingers))
    assert found == {"Xmn1": unit, **{f"Xmn2{letter}": unit for letter in "abcd"[:core.ratio[1]]},
                     "Xs3": ("nmos", sizes(lift.width, lift.length, lift.fingers)), "Xmp3": half, "Xmp4": half}


@pytest.mark.parametrize("units", [1, 2, 3, 6])
def test_mn2_units_follow_the_ratio(units):
    text = replicas.deck(with_core(ratio=(1, units)))
    names = [name for name in devices(text) if name.startswith("Xmn2")]
    assert names == [f"Xmn2{letter}" for letter in "abcdef"[:units]]
    assert f"* replica of MN2, {units} unit" in text
    for line in text.split("\n"):
        if line.startswith("Xmn2"):
            assert line.split()[1:4] == ["rd2", "rbn", "rns"]


def test_core_sizes_follow_the_design():
    found = devices(replicas.deck(with_core(width=24.0, length=20.0, fingers=2)))
    for name in ("Xmn1", "Xmn2a", "Xmn2d"):
        assert found[name] == ("nmos", "w=24u l=20u ng=2"), name
    assert found["Xmp3"] == ("pmos", sizes(DESIGN.mirror.width, DESIGN.mirror.length, DESIGN.mirror.fingers))


def test_mirror_sizes_follow_the_design():
    design = dataclasses.replace(DESIGN, mirror=dataclasses.replace(DESIGN.mirror, width=18.0, length=2.5, fingers=1))
    found = devices(replicas.deck(design))
    assert found["Xmp3"] == found["Xmp4"] == ("pmos", "w=18u l=2.5u ng=1")


# S3 is the cascode level of the start-up lift; the levels are equal in DESIGN, so both orders are tried.
@pytest.mark.parametrize("bottom, cascode", [(Level(6.0, 2.0, 1), Level(4.0, 1.0, 1)),
                                             (Level(4.0, 1.0, 1), Level(6.0, 2.0, 1))])
def test_s3_is_the_cascode_of_the_lift(bottom, cascode):
    lift = dataclasses.replace(DESIGN.startup_lift, bottom=bottom, cascode=cascode)
    found = devices(replicas.deck(dataclasses.replace(DESIGN, startup_lift=lift)))
    assert found["Xs3"] == ("nmos", sizes(cascode.width, cascode.length, cascode.fingers))


@pytest.mark.parametrize("design", [
    with_core(ratio=(2, 4)),
    with_core(ratio=(1, 0)),
    with_core(ratio=(1, 2.0)),
    with_core(ratio=(1, 2, 3)),
    with_core(ratio=(1, 27)),
    with_core(kind="pmos"),
    with_core(width=47.003),
    with_core(length=0.1),
    dataclasses.replace(DESIGN, mirror=dataclasses.replace(DESIGN.mirror, kind="nmos")),
])
def test_design_the_deck_cannot_follow_is_refused(design):
    with pytest.raises(ParameterError):
        replicas.deck(design)


def test_most_units_are_named():
    assert len([name for name in devices(replicas.deck(with_core(ratio=(1, 26)))) if name.startswith("Xmn2")]) == 26


# ------------------------------------------------------------------------------
# Includes of a bench run by opcheck
# ------------------------------------------------------------------------------

def test_relative_include_is_made_absolute(tmp_path):
    (tmp_path / "part.sp").write_text("R1 a 0 1k\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.include part.sp\n.control\nop\n.endc\n.end\n")
    text = opcheck.deck_text(bench, "tt", 27.0)
    assert f"\n.include {tmp_path / 'part.sp'}\n" in text
    assert "\n.include part.sp\n" not in text


def test_missing_include_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.include part.sp\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="part.sp"):
        opcheck.deck_text(bench, "tt", 27.0)


# ------------------------------------------------------------------------------
# Op bench under the mirror_2x fault
# ------------------------------------------------------------------------------

SKIPPED = shutil.ignore_patterns("build", ".venv", ".git", "__pycache__", ".pytest_cache")
READ_OP = ("import json, sys; from pathlib import Path; from ribstrand import opcheck; "
           "print(json.dumps(opcheck.run('tt', 27.0, Path(sys.argv[1]))))")


@pytest.fixture(scope="module")
def mirror_2x(tmp_path_factory):
    """gm_rs of the op bench and of the device probe on a patched copy's schematic at tt 27 C."""
    copy = tmp_path_factory.mktemp("mirror_2x") / "project"
    shutil.copytree(ROOT, copy, ignore=SKIPPED)
    (copy / ".venv").symlink_to(ROOT / ".venv")
    patch = (ROOT / "tests" / "faults" / "mirror_2x.patch").read_text()
    done = subprocess.run(["patch", "-p1"], cwd=copy, input=patch, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # as the fault's own build does, less the layouts
    done = subprocess.run(["make", "cells"], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    done = subprocess.run([sys.executable, "-c", READ_OP, str(copy / "build" / "op")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy, json.loads(done.stdout.strip().split("\n")[-1])


def test_copy_has_two_mn2_replicas(mirror_2x):
    copy, _ = mirror_2x
    names = [name for name in devices((copy / "benches" / "replicas.sp").read_text()) if name.startswith("Xmn2")]
    assert names == ["Xmn2a", "Xmn2b"]


def test_gm_rs_under_mirror_2x_is_the_cells_own(mirror_2x, capsys):
    _, figures = mirror_2x
    with capsys.disabled():
        print(f"\n  mirror_2x at tt 27 C: gm_rs {figures['gm_rs']:.5f} bench, {figures['gm_rs_probe']:.5f} probe")
    assert figures["gm_rs"] == pytest.approx(figures["gm_rs_probe"], rel=0.005)


def test_gm_rs_under_mirror_2x_is_off_the_design(mirror_2x):
    # The gm_rs row asks for 0.85 to 1.15, and the fault must fail it.
    _, figures = mirror_2x
    assert not 0.85 <= figures["gm_rs"] <= 1.15
