# ==============================================================================
# tests/test_ring_bench.py  Ring study: spread, gain, logs and a hand check
# ==============================================================================

import io
import math
import sys
from contextlib import redirect_stdout
from pathlib import Path

import pytest

from ribstrand import opcheck
from ribstrand.kit import pdk_root
from ribstrand.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402

CASES   = ROOT / "tests" / "cases"
GM_RING = ROOT / "benches" / "ring_gm.sp"
ROW_MIN = 1.0          # ring_spread in the specification
TT      = ring.Corner("tt", "tt", "typ", 1.2)
SS_WCS  = ring.Corner("ss_wcs", "ss", "wcs", 1.2)


def header(process: str = "tt", res: str = "typ", temp: float = 27) -> str:
    """The header in signoff's form, for one corner."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    dio = process if process in ("ss", "ff") else "tt"
    return (f"* {process}\n"
            f".lib {models}/cornerMOSlv.lib mos_{process}\n"
            f".lib {models}/cornerMOShv.lib mos_{process}\n"
            f".lib {models}/cornerRES.lib res_{res}\n"
            f".lib {models}/cornerCAP.lib cap_typ\n"
            f".lib {models}/cornerHBT.lib hbt_typ\n"
            f".lib {models}/cornerDIO.lib dio_{dio}\n"
            f".include {models}/sg13g2_bondpad.lib\n"
            f".option seed=1 \n"
            f".temp {temp}\n"
            f".param vdd=1.2\n")


def log(feed: float = 10.0, feed_v: float = 0.6, period: float = 8e-9, drift: float = 0.0,
        temp: float = 27.0, drop: tuple = (), lines: dict = None) -> str:
    """A run's log in ngspice's form; drift lengthens the second five periods, relative."""
    first = 20e-9
    middle = first + 5 * period
    values = {"t_first": first, "t_middle": middle, "t_last": middle + 5 * period * (1 + drift),
              "t_high": first + 9.1 * period, "t_low": first + 9.6 * period}
    values.update(lines or {})
    text = f"feed_ua = {feed}\nfeed_v = {feed_v}\n"
    text += f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n\n"
    text += "  Measurements for Transient Analysis\n\n"
    text += "".join(f"{name:<20}=   {value}\n" for name, value in values.items() if name not in drop)
    return text + "\nngspice-45 done\n"


def input_log(feed: str = "9.80659", feed_v: str = "0.610281", temp: float = 27.0) -> str:
    """The hand-off operating point's log in ngspice's form."""
    return (f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n"
            f"No. of Data Rows : 1\nfeed_ua = {feed}\nfeed_v = {feed_v}\nngspice-45 done\n")


# ------------------------------------------------------------------------------
# Spread and gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fast, slow", [("ff_bcs", "ss_wcs"), ("ss_wcs", "ff_bcs")])
def test_spread_picks_greatest_and_least_in_either_order(fast, slow):
    values = {("tt", 27.0): 100.0, (fast, 125.0): 130.0, (slow, -40.0): 80.0, ("sf", 27.0): 95.0}
    value, fastest, slowest = ring.spread(values)
    assert value == pytest.approx(0.5)
    assert fastest == (fast, 125.0) and slowest == (slow, -40.0)


def test_spread_refers_to_the_typical_point():
    values = {("tt", 27.0): 120.0, ("ff_bcs", 125.0): 150.0, ("ss_wcs", -40.0): 50.0}
    assert ring.spread(values)[0] == pytest.approx(100.0 / 120.0)


def test_spread_without_the_typical_point_fails():
    with pytest.raises(ring.RingError, match="tt and 27"):
        ring.spread({("ff_bcs", 27.0): 150.0, ("ss_wcs", 27.0): 50.0})


def test_spread_of_a_zero_frequency_fails():
    with pytest.raises(ring.RingError, match="not positive"):
        ring.spread({("tt", 27.0): 100.0, ("ss_wcs", -40.0): 0.0})


@pytest.mark.parametrize("fixed, cgm, expected", [(0.6, 0.3, 2.0), (0.3, 0.6, 0.5)])
def test_gain_is_the_fixed_spread_over_the_cgm_spread(fixed, cgm, expected):
    assert ring.gain(fixed, cgm) == pytest.approx(expected)


def test_gain_over_no_spread_fails():
    with pytest.raises(ring.RingError, match="no gain"):
        ring.gain(0.4, 0.0)


def study_results(spread_cgm: float, spread_fixed: float) -> dict:
    """100 MHz everywhere but ff_bcs at 125 C, which sets each spread."""
    results = {}
    for feed, value in (("cgm", spread_cgm), ("fixed", spread_fixed)):
        for name in opcheck.CORNERS:
            for temp in ring.TEMPS:
                top = (name, temp) == ("ff_bcs", 125.0)
                results[(feed, name, temp)] = ring.Run(10.0, 0.6, 100.0 * (1 + value) if top else 100.0)
    return results


@pytest.mark.parametrize("spread_fixed, met", [(0.5005, True), (0.4995, False)])
def test_gain_just_either_side_of_the_row(spread_fixed, met):
    lines = ring.report(study_results(0.5, spread_fixed), list(opcheck.CORNERS))
    value = float(next(line for line in lines if line.startswith("spread_gain =")).split("=")[1])
    assert value == pytest.approx(spread_fixed / 0.5, abs=1e-6)
    assert (value >= ROW_MIN) == met


# ------------------------------------------------------------------------------
# One run's log
# ------------------------------------------------------------------------------

def test_frequency_from_ten_periods():
    run = ring.read_run(log(feed=9.5, feed_v=0.61, period=8e-9), 27.0)
    assert (run.feed_ua, run.feed_v) == (9.5, 0.61)
    assert run.f_mhz == pytest.approx(125.0, rel=1e-9)


@pytest.mark.parametrize("drift, settled", [(0.009, True), (0.011, False)])
def test_period_drift_just_either_side_of_settled(drift, settled):
    if settled:
        ring.read_run(log(drift=drift))
    else:
        with pytest.raises(ring.RingError, match="not settled"):
            ring.read_run(log(drift=drift))


GARBLED = {
    "empty":             "",
    "no_first_edge":     log(drop=("t_first",)),
    "no_last_edge":      log(drop=("t_last",)),
    "no_full_swing":     log(drop=("t_high",)),
    "no_low_swing":      log(drop=("t_low",)),
    "measure_failed":    log(lines={"t_last": "failed"}),
    "measure_nan":       log(lines={"t_middle": "nan"}),
    "printed_twice":     log() + "t_first             =   2.1e-08\n",
    "no_feed":           log().replace("feed_ua = 10.0\n", ""),
    "no_feed_voltage":   log().replace("feed_v = 0.6\n", ""),
    "no_feed_current":   log(feed=0.0),
    "edges_reversed":    log(lines={"t_first": 9e-8}),
    "error_line":        log() + "Error: unknown subckt: cgm_bias\n",
    "step_too_small":    log() + "doAnalyses: TRAN:  Timestep too small; time = 1e-8\n",
    "aborted":           log() + "tran simulation(s) aborted\n",
    "other_temperature": log(temp=-40.0),
}


@pytest.mark.parametrize("name", GARBLED)
def test_missing_or_garbled_log_fails(name):
    with pytest.raises(ring.RingError):
        ring.read_run(GARBLED[name], 27.0)


@pytest.mark.parametrize("volts, inside", [(0.349, False), (0.351, True), (0.949, True), (0.951, False)])
def test_isnk1_just_either_side_of_its_range(volts, inside):
    results = {("cgm", "tt", 27.0): ring.Run(10.0, volts, 100.0), ("fixed", "tt", 27.0): ring.Run(10.0, 0.2, 100.0)}
    if inside:
        ring.check_sink(results)
    else:
        with pytest.raises(ring.RingError, match="ISNK1"):
            ring.check_sink(results)


# ------------------------------------------------------------------------------
# Hand-off operating point
# ------------------------------------------------------------------------------

def test_input_gives_isnk1_current_and_voltage():
    assert ring.read_input(input_log(), 27.0) == (9.80659, 0.610281)


@pytest.mark.parametrize("feed, positive", [("0", False), ("-0", False), ("-9.8", False), ("1e-06", True)])
def test_input_current_just_either_side_of_zero(feed, positive):
    if positive:
        assert ring.read_input(input_log(feed=feed))[0] == pytest.approx(1e-6)
    else:
        with pytest.raises(ring.RingError, match="not a positive current"):
            ring.read_input(input_log(feed=feed))


UNSOLVED_LOG = ("Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
                "op simulation(s) aborted\nError: RHS \"1e6 * i(vfeed)\" invalid\n")

GARBLED_INPUT = {
    "empty":             ("", "printed no current"),
    "no_current":        (input_log().replace("feed_ua = 9.80659\n", ""), "printed no current"),
    "no_voltage":        (input_log().replace("feed_v = 0.610281\n", ""), "printed no current"),
    "current_blank":     (input_log(feed=""), "printed no current"),
    "current_nan":       (input_log(feed="nan"), "printed no current"),
    "printed_twice":     (input_log() + "feed_ua = 9.8\n", "printed no current"),
    "aborted":           (UNSOLVED_LOG + input_log(feed="", feed_v=""), "did not converge"),
    "too_many_steps":    ("doAnalyses: Too many iterations without convergence\n" + input_log(), "did not converge"),
    "error_line":        (input_log() + "Error: unknown subckt: cgm_bias\n", "stopped with an error"),
    "other_temperature": (input_log(temp=125.0), "not 27 C"),
}


@pytest.mark.parametrize("name", GARBLED_INPUT)
def test_missing_or_garbled_input_fails(name):
    text, message = GARBLED_INPUT[name]
    with pytest.raises(ring.RingError, match=message):
        ring.read_input(text, 27.0)


@pytest.mark.parametrize("ring_v, agrees", [(0.6109, True), (0.6111, False), (0.5101, True), (0.5099, False)])
def test_diodes_just_either_side_of_agreement(ring_v, agrees):
    volts = 0.610 if ring_v > 0.6 else 0.511
    run = ring.Run(9.80659, ring_v, 127.6)
    if agrees:
        assert ring.handed(run, 9.80659, volts) == ring.Run(9.80659, volts, 127.6)
    else:
        with pytest.raises(ring.RingError, match="did not run at ISNK1's operating point"):
            ring.handed(run, 9.80659, volts)


def test_handed_run_carries_isnk1_figures():
    assert ring.handed(ring.Run(9.8066, 0.6103, 127.6), 9.80659, 0.610281) == ring.Run(9.80659, 0.610281, 127.6)


def test_hand_off_deck_draws_the_current_out_of_feed():
    text = ring.deck_text("cgm", header(), TT, 27.0, feed_ua=9.80659)
    assert ".param feed_ua = 9.80659\n" in text
    assert "Ifeed   feed   0      {feed_ua * 1e-6}" in text
    assert ".include ../cells.spice" not in text and "Xdut" not in text


@pytest.mark.parametrize("feed, current", [("cgm", None), ("fixed", 10.0)])
def test_ring_deck_without_or_with_a_stray_current_fails(feed, current):
    with pytest.raises(ring.RingError, match="handed current"):
        ring.deck_text(feed, header(), TT, 27.0, feed_ua=current)


def test_input_deck_holds_the_cell_its_feed_and_the_ring_input():
    text = ring.input_text(header("ff", "bcs"), SS_WCS, -40.0)
    assert ".temp -40\n" in text and "mos_ss\n" in text
    assert text.index(".include ../cells.spice") < text.index("Xdut") < text.index("Xmpd")
    assert "tran" not in text.split(".control")[1]


# ------------------------------------------------------------------------------
# Corners and headers
# ------------------------------------------------------------------------------

def test_corners_are_the_specification_seven():
    found = ring.corners()
    assert [corner.name for corner in found] == list(opcheck.CORNERS)
    for corner in found:
        assert (f"mos_{corner.process}", f"res_{corner.res}") == opcheck.CORNERS[corner.name]
        assert corner.vdd == 1.2


@pytest.mark.parametrize("text", ["", "[[corner]\n", "corner = 3\n", '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\n',
                                  '[[corner]]\nname = "tt"\nprocess = "xx"\nvdd = 1.2\n',
                                  '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.2\n',
                                  '[[corner]]\nname = "tt"\nprocess = "tt"\n'])
def test_garbled_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ring.RingError):
        ring.corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ring.RingError, match="missing"):
        ring.corners(tmp_path / "none.toml")


def test_header_moved_to_the_run_corner():
    text = ring.corner_header(header(), SS_WCS, -40.0)
    assert "cornerMOSlv.lib mos_ss\n" in text and "cornerMOShv.lib mos_ss\n" in text
    assert "cornerRES.lib res_wcs\n" in text and "cornerDIO.lib dio_ss\n" in text
    assert ".temp -40\n" in text and ".param vdd=1.2\n" in text
    assert "cornerCAP.lib cap_typ\n" in text and ".option seed=1" in text
    assert "* tt" not in text and "mos_tt" not in text


def test_header_of_every_command_gives_the_same_deck():
    decks = {ring.deck_text("cgm", header(process, res, 27), SS_WCS, 125.0, feed_ua=9.8)
             for process, res in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"))}
    inputs = {ring.input_text(header(process, res, 27), SS_WCS, 125.0)
              for process, res in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"))}
    assert len(decks) == 1 and len(inputs) == 1


@pytest.mark.parametrize("cut", [".temp 27\n", ".param vdd=1.2\n", "cornerRES.lib res_typ\n", "cornerMOSlv.lib mos_tt\n"])
def test_header_lacking_a_corner_line_fails(cut):
    text = "".join(line for line in header().splitlines(keepends=True) if not line.endswith(cut))
    with pytest.raises(ring.RingError, match="expected one"):
        ring.corner_header(text, TT, 27.0)


def test_header_with_a_line_twice_fails():
    with pytest.raises(ring.RingError, match="expected one"):
        ring.corner_header(header() + ".temp 125\n", TT, 27.0)


def test_header_with_mismatch_models_fails():
    with pytest.raises(ring.RingError, match="mismatch"):
        ring.corner_header(header().replace("mos_tt\n", "mos_tt_mismatch\n"), TT, 27.0)


# ------------------------------------------------------------------------------
# Shared runs and the command
# ------------------------------------------------------------------------------

class FakeRuns:
    """Stands in for run_deck: writes each run's log, from a frequency by feed, corner and temperature.

    The hand-off operating points give 10 uA at 0.6 V, as the ring runs' logs do."""

    def __init__(self, fail: str = ""):
        self.calls, self.fail = [], fail

    @staticmethod
    def frequency(name: str) -> float:
        feed, rest = name.split("_", 1)
        corner, temp = rest.rsplit("_", 1)
        temp = -40.0 if temp == "m40" else float(temp)
        step = list(opcheck.CORNERS).index(corner)
        return 100.0 * (1 + (0.04 if feed == "cgm" else 0.01) * step) * (1 + (0.004 if feed == "cgm" else 0.001) * (temp - 27))

    def __call__(self, deck: Path, folder: Path, extra=()) -> str:
        self.calls.append(folder.name)
        if folder.name == self.fail:
            raise SimulationError(f"{deck.name} failed in {folder}: Error: no convergence")
        folder.mkdir(parents=True, exist_ok=True)
        temp = float(deck.read_text().split(".temp ")[1].split()[0])
        if folder.name.endswith("_input"):
            text = input_log(feed="10.0", feed_v="0.6", temp=temp)
        else:
            text = log(period=1e-6 / self.frequency(folder.name), temp=temp)
        (folder / "run.txt").write_text(text)
        return text


POINTS = [(feed, corner, temp) for feed in ring.FEEDS for corner in (TT, SS_WCS) for temp in (27.0, 125.0)]


def test_study_runs_every_point_in_its_own_folder(tmp_path, monkeypatch):
    fake = FakeRuns()
    monkeypatch.setattr(ring, "run_deck", fake)
    results = ring.study(tmp_path / "tt", header(), "* cells\n", POINTS)
    inputs = [ring.run_name(f, c.name, t) + "_input" for f, c, t in POINTS if f == "cgm"]
    assert sorted(fake.calls) == sorted([ring.run_name(f, c.name, t) for f, c, t in POINTS] + inputs)
    assert all(fake.calls.index(name) + 1 == fake.calls.index(name[:-len("_input")]) for name in inputs)
    assert results[("cgm", "ss_wcs", 125.0)].f_mhz == pytest.approx(FakeRuns.frequency("cgm_ss_wcs_125"), rel=1e-9)
    assert (tmp_path / "tt" / "cgm_ss_wcs_125" / "run.txt").is_file()


@pytest.mark.parametrize("fail", ["fixed_tt_27", "cgm_ss_wcs_125_input", "cgm_ss_wcs_125"])
def test_a_failed_run_fails_the_study(tmp_path, monkeypatch, fail):
    fake = FakeRuns(fail=fail)
    monkeypatch.setattr(ring, "run_deck", fake)
    with pytest.raises(ring.RingError, match="no convergence"):
        ring.study(tmp_path / "tt", header(), "* cells\n", POINTS)
    assert fake.calls[-1] == fail


def command_environment(tmp_path, netlist_text: str = ".subckt cgm_bias VDD VSS\n.ends\n") -> dict:
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "header.spice").write_text(header())
    (tmp_path / "tt" / "cells.spice").write_text(netlist_text)
    return {"SIGNOFF_HEADER": str(tmp_path / "tt" / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "tt" / "cells.spice"), "SIGNOFF_DIR": str(tmp_path / "tt")}


def test_command_prints_every_frequency_both_spreads_and_the_gain(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "run_deck", FakeRuns())
    for name, value in command_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    printed = io.StringIO()
    with redirect_stdout(printed):
        assert ring.main() == 0
    figures = dict(line.split(" = ") for line in printed.getvalue().splitlines() if " = " in line)
    assert len([name for name in figures if name.startswith("f_") and name.endswith("_mhz")]) == 42
    assert len([name for name in figures if name.startswith("i_") and name.endswith("_ua")]) == 42

    # fs at 125 C is the fastest and tt at -40 C the slowest of both feeds
    def expected(feed):
        return (FakeRuns.frequency(f"{feed}_fs_125") - FakeRuns.frequency(f"{feed}_tt_m40")) / FakeRuns.frequency(f"{feed}_tt_27")

    assert float(figures["f_cgm_ss_wcs_m40_mhz"]) == pytest.approx(FakeRuns.frequency("cgm_ss_wcs_m40"), rel=1e-5)
    assert float(figures["spread_cgm"]) == pytest.approx(expected("cgm"), rel=1e-5)
    assert float(figures["spread_fixed"]) == pytest.approx(expected("fixed"), rel=1e-5)
    assert float(figures["spread_gain"]) == pytest.approx(expected("fixed") / expected("cgm"), rel=1e-5)
    assert "* cgm: fastest fs 125 C, slowest tt -40 C" in printed.getvalue()
    assert "* 42 points in 63 runs" in printed.getvalue()


@pytest.mark.parametrize("trouble", ["no_environment", "no_header", "no_cell"])
def test_command_without_its_inputs_fails(tmp_path, monkeypatch, trouble):
    fake = FakeRuns()
    monkeypatch.setattr(ring, "run_deck", fake)
    environment = command_environment(tmp_path, "* no cell\n" if trouble == "no_cell" else ".subckt cgm_bias A\n.ends\n")
    if trouble == "no_header":
        Path(environment["SIGNOFF_HEADER"]).unlink()
    for name, value in environment.items():
        if trouble == "no_environment" and name == "SIGNOFF_NETLIST":
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    assert ring.main() == 1
    assert fake.calls == []


# ------------------------------------------------------------------------------
# Choice of the ring deck
# ------------------------------------------------------------------------------

def test_deck_defaults_to_the_signoff_ring():
    text = ring.deck_text("fixed", header(), TT, 27.0)
    assert text == ring.deck_text("fixed", header(), TT, 27.0, ring.RING)
    assert text.endswith(ring.RING.read_text())
    assert ring.arguments([]).ring == ring.RING


def test_deck_takes_the_chosen_ring(tmp_path):
    chosen = tmp_path / "other.sp"
    chosen.write_text("* other ring\n.end\n")
    text = ring.deck_text("cgm", header(), TT, 27.0, chosen, 9.8)
    assert text.endswith(ring.FEEDS["cgm"].read_text() + "* other ring\n.end\n")
    assert "ring_stage" not in text


def test_missing_ring_deck_fails(tmp_path):
    with pytest.raises(ring.RingError, match="missing"):
        ring.deck_text("fixed", header(), TT, 27.0, tmp_path / "none.sp")


def test_command_runs_the_chosen_ring(tmp_path, monkeypatch):
    fake = FakeRuns()
    monkeypatch.setattr(ring, "run_deck", fake)
    for name, value in command_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    with redirect_stdout(io.StringIO()):
        assert ring.main(["--ring", str(GM_RING)]) == 0
    decks = [deck for deck in (tmp_path / "tt" / "decks").glob("*.sp") if not deck.stem.endswith("_input")]
    assert len(decks) == 42 and len(fake.calls) == 63
    assert all("gm_stage" in deck.read_text() and "ring_stage" not in deck.read_text() for deck in decks)


@pytest.mark.parametrize("argv", [["--ring", "none.sp"], ["--ring", "benches"]])
def test_command_without_its_ring_deck_fails(tmp_path, monkeypatch, argv):
    fake = FakeRuns()
    monkeypatch.setattr(ring, "run_deck", fake)
    for name, value in command_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    assert ring.main([argv[0], str(tmp_path / argv[1]) if argv[1] == "none.sp" else str(ROOT / argv[1])]) == 1
    assert fake.calls == []


def test_command_with_an_unknown_option_fails():
    with pytest.raises(SystemExit) as stopped:
        ring.main(["--rings", str(GM_RING)])
    assert stopped.value.code != 0


# ------------------------------------------------------------------------------
# Runs of ngspice
# ------------------------------------------------------------------------------

def run_ring(tmp_path, feed: str, cell: Path = None, deck_path: Path = ring.RING) -> ring.Run:
    if cell:
        (tmp_path / "cells.spice").write_text(cell.read_text())
    return ring.run_point(tmp_path, feed, header(), TT, 27.0, deck_path)


# Load of a node at mid-swing, from the kit's PSP operating point at tt and 27 C (fF): the
# next stage's gates with their overlaps (nMOS 0.179 + 0.318 + 0.304, pMOS 0.386 + 0.514
# + 0.481), the own drain junctions (0.177 + 0.313) and the own gate-drain overlaps (0.304
# + 0.481), beside the MIM's 1.5 fF/um2 x 2.53 um x 2.53 um + 0.04 fF/um x 10.12 um.
LOAD_FF      = 10.006
PARASITIC_FF = 3.458


def test_frequency_against_hand_calculation(tmp_path):
    """f = I / (N C V): each stage slews its node over V/2 at I, twice a period, N stages.

    The plain load of 10 fF alone gives 167 MHz, 28 % above the run, since a node carries
    3.46 fF more of gates, junctions and overlaps. With them the formula reads 5 % below the
    run, probably from the charge of a stage's starved nodes reaching its output as it
    switches, which no run has measured. 15 % holds that and still fails a factor of 2 in the
    current, the load or the stages."""
    run = run_ring(tmp_path, "fixed")
    assert run.feed_ua == pytest.approx(10.0, rel=0.01)
    hand = run.feed_ua * 1e-6 / (ring.STAGES * (LOAD_FF + PARASITIC_FF) * 1e-15 * 1.2) / 1e6
    assert run.f_mhz == pytest.approx(hand, rel=0.15)


def test_ring_on_a_starved_bias_does_not_oscillate_and_fails(tmp_path):
    with pytest.raises(ring.RingError, match="did not oscillate"):
        run_ring(tmp_path, "cgm", CASES / "ring_slow_bias.spice")


def test_ring_on_a_dead_bias_fails(tmp_path):
    with pytest.raises(ring.RingError, match="not a positive current"):
        run_ring(tmp_path, "cgm", CASES / "ring_dead_bias.spice")
    assert not (tmp_path / "cgm_tt_27").exists()


def test_ring_on_a_bias_without_operating_point_fails(tmp_path):
    with pytest.raises(ring.RingError, match="did not converge"):
        run_ring(tmp_path, "cgm", CASES / "ring_unsolved_bias.spice")
    assert not (tmp_path / "cgm_tt_27").exists()


def test_hand_off_against_the_joint_run_on_an_ideal_sink(tmp_path):
    """On a sink of an ideal 10 uA the ring must run as it does beside the sink itself."""
    handed = run_ring(tmp_path, "cgm", CASES / "ring_ideal_bias.spice")
    deck = tmp_path / "decks" / "joint.sp"
    deck.write_text("* joint run\n" + ring.corner_header(header(), TT, 27.0) + ".include ../cells.spice\n"
                    + ring.CELL.read_text() + ring.RING.read_text())
    joint = ring.run_one(deck, tmp_path / "joint", 27.0)
    assert handed.feed_ua == joint.feed_ua == pytest.approx(10.0, rel=1e-5)
    assert handed.feed_v == pytest.approx(joint.feed_v, abs=1e-5)
    assert handed.f_mhz == pytest.approx(joint.f_mhz, rel=1e-4)


def test_ring_deck_with_another_input_diode_fails(tmp_path):
    other = tmp_path / "wide_diode.sp"
    text = ring.RING.read_text()
    line = "Xmpd    VBP    VBP    VDD    VDD    sg13_lv_pmos w=4u   l=1u    ng=1 m=1"
    assert text.count(line) == 1
    other.write_text(text.replace(line, line.replace("w=4u ", "w=8u ")))
    with pytest.raises(ring.RingError, match="did not run at ISNK1's operating point"):
        run_ring(tmp_path, "cgm", CASES / "ring_ideal_bias.spice", other)


# Load of an output node of the C / gm ring at balance, from the kit's PSP operating point at
# tt and 27 C (fF): the diode's gate and drain as one node (cgg 35.58 - cdg 12.21) with its
# drain junction 0.99, the gate of the other side's cross-coupled device 7.22, the next
# stage's pMOS gate 22.22, the drain junctions of the own cross-coupled device 0.21 and pMOS
# 2.22, beside the MIM's 1.5 fF/um2 x 8.1 um x 8.1 um + 0.04 fF/um x 32.4 um.
GM_MIM_FF  = 99.71
GM_NODE_FF = 155.93


def printed_figures(log: str) -> dict:
    names = ("gm_load_us", "gds_load_us", "gm_cross_us", "gds_cross_us", "gds_pair_us")
    return {name: ring.printed(log, name) for name in names}


def test_gm_ring_against_hand_calculation(tmp_path):
    """f = g / (2 pi C): four stages, each a single pole at g / C, turn 45 degrees each.

    g is the node's conductance at balance, the diode's gm less the cross-coupled device's,
    with the output conductances; C is the MIM and the devices' own load. The formula is the
    small-signal one, and each stage gives 1.29 times the gain the ring needs at that frequency,
    so the swing grows until it compresses the pair, which slows the ring: the run reads 26 %
    below the formula. 35 % holds that and still fails a factor of 2 in g or in C."""
    run = run_ring(tmp_path, "cgm", ROOT / "cells" / "cgm_bias.spice", GM_RING)
    figures = printed_figures((tmp_path / "cgm_tt_27" / "run.txt").read_text())
    conductance = (figures["gm_load_us"] + figures["gds_load_us"] - figures["gm_cross_us"]
                   + figures["gds_cross_us"] + figures["gds_pair_us"]) * 1e-6
    hand = conductance / (2 * math.pi * GM_NODE_FF * 1e-15) / 1e6
    assert run.feed_ua == pytest.approx(10.0, rel=0.05)
    assert run.f_mhz == pytest.approx(hand, rel=0.35)

    # Without the devices' load the formula would read twice the run.
    assert hand * GM_NODE_FF / GM_MIM_FF > 1.35 * run.f_mhz


def test_gm_ring_on_a_dead_bias_fails(tmp_path):
    with pytest.raises(ring.RingError, match="not a positive current"):
        run_ring(tmp_path, "cgm", CASES / "ring_dead_bias.spice", GM_RING)
