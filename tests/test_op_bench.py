# ==============================================================================
# tests/test_op_bench.py  The op bench of cgm_bias and its post script
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ribstrand import opcheck
from ribstrand.schematic.cgm_bias import INNER, ports

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import op_post  # noqa: E402


def log(values: dict) -> str:
    return "".join(f"{name} = {value}\n" for name, value in values.items())


FLAT = {name: 10.0 for name in op_post.OUTPUTS}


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
    (tmp_path / "run.log").write_text("noise\n" + log(dict(FLAT, isrc1_ua=9.8)) + "more noise\n")
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert "iout_min_ua = 9.8\n" in done.stdout and "iout_max_ua = 10\n" in done.stdout


def test_post_fails_without_a_log(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "iout_min_ua" not in done.stdout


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
