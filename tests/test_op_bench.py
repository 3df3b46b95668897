# ==============================================================================
# tests/test_op_bench.py  The op bench of cgm_bias and its post script
# ==============================================================================

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ribstrand import opcheck
from ribstrand.design import DESIGN
from ribstrand.schematic.cgm_bias import INNER, ports

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import op_post  # noqa: E402


def log(values: dict) -> str:
    return "".join(f"{name} = {value}\n" for name, value in values.items())


FLAT = {name: 10.0 for name in op_post.OUTPUTS}
CLEAR = {name: 80.0 for name in op_post.MARGINS}

# make unit runs six test workers, so the 42 points take two runs at a time on any machine.
RUNS_AT_ONCE = 2


# ------------------------------------------------------------------------------
# Least and greatest output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [("isnk1_ua", "isrc4_ua"), ("isrc4_ua", "isnk1_ua"),
                                       ("isnk3_ua", "isrc2_ua"), ("isrc2_ua", "isnk3_ua")])
def test_extremes_in_both_orders(low, high):
    values = dict(FLAT, **{low: 9.49, high: 10.51})
    (low_name, least), (high_name, greatest) = op_post.extremes(op_post.read_outputs(log(values)))
    assert (low_name, least) == (low, 9.49)
    assert (high_name, greatest) == (high, 10.51)


def test_negative_output_is_the_least():
    values = dict(FLAT, isnk2_ua=-0.01)
    (name, least), _ = op_post.extremes(op_post.read_outputs(log(values)))
    assert (name, least) == ("isnk2_ua", -0.01)


@pytest.mark.parametrize("text", [
    log({k: v for k, v in FLAT.items() if k != "isrc3_ua"}),
    log(FLAT) + "isnk1_ua = 10.0\n",
    log(dict(FLAT, isnk4_ua="nan")),
    log(dict(FLAT, isnk4_ua="1.2.3")),
    "",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(op_post.PostError):
        op_post.read_outputs(text)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "op_post.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_post_prints_both_figures(tmp_path):
    (tmp_path / "run.log").write_text("noise\n" + log(dict(FLAT, isrc1_ua=9.8)) + log(CLEAR) + "more noise\n")
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert "iout_min_ua = 9.8\n" in done.stdout and "iout_max_ua = 10\n" in done.stdout


def test_post_fails_without_a_log(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "iout_min_ua" not in done.stdout


# ------------------------------------------------------------------------------
# Least core margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [("margin_mn1_mv", "margin_mp4_mv"), ("margin_mp4_mv", "margin_mn1_mv"),
                                       ("margin_mn2_mv", "margin_mp3_mv"), ("margin_mp3_mv", "margin_mn2_mv")])
def test_least_margin_in_both_orders(low, high):
    values = dict(CLEAR, **{low: 51.5, high: 52.5})
    device, margin = op_post.least_margin(op_post.read_margins(log(values)))
    assert (device, margin) == (low.split("_")[1].upper(), 51.5)


def test_negative_margin_is_the_least():
    values = dict(CLEAR, margin_mp3_mv=-6.8)
    assert op_post.least_margin(op_post.read_margins(log(values))) == ("MP3", -6.8)


@pytest.mark.parametrize("value, met", [(49.99, False), (50.0, True), (50.01, True), (-0.01, False)])
def test_margin_either_side_of_the_bound(value, met):
    assert op_post.margin_met(value) is met


def test_bound_is_the_rows_own():
    config = tomllib.loads((ROOT / "signoff" / "ribstrand.toml").read_text())
    row = [spec for spec in config["spec"] if spec["name"] == "core_margin"]
    assert len(row) == 1
    assert row[0]["figure"] == "op.core_margin_mv"
    assert row[0]["min"] == op_post.MARGIN_MIN_MV


@pytest.mark.parametrize("text", [
    log({k: v for k, v in CLEAR.items() if k != "margin_mn2_mv"}),
    log(CLEAR) + "margin_mp4_mv = 80.0\n",
    log(dict(CLEAR, margin_mn1_mv="nan")),
    log(dict(CLEAR, margin_mp3_mv="5O.2")),
    "",
])
def test_missing_or_garbled_margin_fails(text):
    with pytest.raises(op_post.PostError):
        op_post.read_margins(text)


@pytest.mark.parametrize("value, words", [(49.9, "falls short of 50 mV"), (50.1, "meets 50 mV")])
def test_post_prints_the_least_margin(tmp_path, value, words):
    (tmp_path / "run.log").write_text(log(FLAT) + log(dict(CLEAR, margin_mn2_mv=value, margin_mp4_mv=value + 0.5)))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert f"core_margin_mv = {value:g}\n" in done.stdout
    assert f"* least core margin at MN2, which {words}\n" in done.stdout


def test_post_fails_on_a_missing_margin(tmp_path):
    (tmp_path / "run.log").write_text(log(FLAT) + log({k: v for k, v in CLEAR.items() if k != "margin_mp3_mv"}))
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "core_margin_mv" not in done.stdout


def test_replica_sizes_follow_the_design():
    # The op bench takes its replicas from benches/replicas.sp, written from DESIGN.
    deck = (ROOT / "benches" / "replicas.sp").read_text()
    core, mirror = DESIGN.core, DESIGN.mirror
    size = {"nmos": f"w={core.width:g}u l={core.length:g}u ng={core.fingers}",
            "pmos": f"w={mirror.width:g}u l={mirror.length:g}u ng={mirror.fingers}"}
    units = [f"Xmn2{letter}" for letter in "abcdefghijklmnopqrstuvwxyz"[:core.ratio[1]]]
    replicas = re.findall(r"^(X(?:mn1|mn2\w|mp3|mp4))\s.*\ssg13_lv_(\w+)\s+(.*?)\s*$", deck, re.M)
    assert sorted(name for name, _, _ in replicas) == sorted(["Xmn1", "Xmp3", "Xmp4"] + units)
    for name, kind, words in replicas:
        assert words == size[kind], name


# ------------------------------------------------------------------------------
# Replicas against the device probes (finding R3)
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module", params=["tt:27", "ff_wcs:-40", "ss_bcs:125"])
def point(request, tmp_path_factory):
    corner, temp = request.param.split(":")
    return request.param, opcheck.run(corner, float(temp), tmp_path_factory.mktemp(corner))


def test_gm_rs_replica_against_probe(point):
    _, figures = point
    assert figures["gm_rs"] == pytest.approx(figures["gm_rs_probe"], rel=0.005)


def test_startup_replica_against_probe(point):
    # Relative agreement, or 0.5 % of the row's 1 % where both are far below it.
    _, figures = point
    replica, probe = figures["startup_pct"], figures["startup_pct_probe"]
    assert replica >= 0
    assert replica == pytest.approx(probe, rel=0.005, abs=0.005)


def test_output_bottom_devices_saturated(point, capsys):
    name, figures = point
    least = opcheck.margins(figures)
    assert len(least) == 8
    with capsys.disabled():
        words = ", ".join(f"{k} {v:.0f}" for k, v in sorted(least.items()))
        print(f"\n  VDS - vdsat of the output bottom devices at {name} C, mV: {words}")
    assert min(least.values()) > 0


# ------------------------------------------------------------------------------
# Core margins on the schematic (finding R10)
# ------------------------------------------------------------------------------

# MP3 and MP4 differ by about 1 mV at tt 27 C and by about 15 mV at ff_wcs 125 C,
# so the second point catches replicas on swapped drains.
@pytest.fixture(scope="module", params=["tt:27", "ff_wcs:125"])
def core_point(request, tmp_path_factory):
    corner, temp = request.param.split(":")
    return request.param, opcheck.run(corner, float(temp), tmp_path_factory.mktemp(f"core_{corner}"))


@pytest.mark.parametrize("device", ["mn1", "mn2", "mp3", "mp4"])
def test_core_margin_replica_against_probe(core_point, device):
    _, figures = core_point
    probe = opcheck.core_margins(figures)
    assert sorted(probe) == ["mn1", "mn2", "mp3", "mp4"]
    assert figures[f"margin_{device}_mv"] == pytest.approx(probe[device], rel=0.02, abs=1.0)


@pytest.fixture(scope="module")
def every_point(tmp_path_factory):
    """The four core margins at every corner, temperature and supply end, RUNS_AT_ONCE runs side by side."""
    folder = tmp_path_factory.mktemp("every_point")
    points = [(corner, temp, vdd) for corner in opcheck.CORNERS for temp in (-40.0, 27.0, 125.0) for vdd in (1.08, 1.32)]

    def one(point):
        corner, temp, vdd = point
        figures = opcheck.run(corner, temp, folder / f"{corner}_{temp:g}_{vdd}", vdd)
        return {name: figures[name] for name in op_post.MARGINS}

    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        found = dict(zip(points, pool.map(one, points)))
    assert len(found) == 42
    return found


def short_of_bound(every_point, devices, capsys):
    least = {point: op_post.least_margin({f"margin_{d}_mv": m[f"margin_{d}_mv"] for d in devices})
             for point, m in every_point.items()}
    short = {point: found for point, found in least.items() if not op_post.margin_met(found[1])}
    where = min(least, key=lambda point: least[point][1])
    with capsys.disabled():
        device, margin = least[where]
        print(f"\n  least margin of {', '.join(d.upper() for d in devices)}: {margin:.1f} mV at {device},"
              f" {where[0]} {where[1]:g} C {where[2]} V; {len(short)} of {len(least)} points under"
              f" {op_post.MARGIN_MIN_MV:g} mV")
        for (corner, temp, vdd), (device, margin) in sorted(short.items()):
            print(f"    {device} {margin:.1f} mV at {corner} {temp:g} C {vdd} V")
    return short


def test_mn2_mp3_mp4_margin_at_every_point(every_point, capsys):
    assert not short_of_bound(every_point, ("mn2", "mp3", "mp4"), capsys)


# MN1 is diode-connected through its cascode, so its VDS stays below its own VGS; at ff and 125 C
# its VGS - vdsat is under 50 mV. Listed as miss:test_core_margin_at_every_point.
@pytest.mark.xfail(strict=True, reason="MN1 short of 50 mV at 125 C with ff and fs MOS")
def test_core_margin_at_every_point(every_point, capsys):
    assert not short_of_bound(every_point, ("mn1", "mn2", "mp3", "mp4"), capsys)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist_has_no_ideal_element_and_no_own_multiplier():
    text = (ROOT / "cells" / "cgm_bias.spice").read_text()
    elements = re.findall(r"^([A-Za-z]\S*)\s*$", text, re.M)
    assert elements and all(name.startswith("x") for name in elements)
    own = set(re.findall(r"^\.SUBCKT (\S+)", text, re.M))
    for block in re.findall(r"^x\S*\n\+ [^\n]*\n\+ (\S+)\n\+ ([^\n]*)", text, re.M):
        if block[0] in own:
            assert "m=" not in block[1]


def test_netlist_names_every_port_and_labelled_net():
    text = (ROOT / "cells" / "cgm_bias.spice").read_text()
    top = text[text.index(".SUBCKT cgm_bias\n"):]
    assert top.split("\n")[1].split() == ["+"] + ports()
    for net in INNER:
        assert re.search(rf"\b{net}\b", top), net
