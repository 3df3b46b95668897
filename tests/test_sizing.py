# ==============================================================================
# tests/test_sizing.py  Hand sizing against the series and the kit's models
# ==============================================================================

import ast
import math
import re
from pathlib import Path

import pytest

from ribstrand import fit, sizing
from ribstrand.sizing import SERIES, SizingError, StartupPoint
from ribstrand.spice import run_deck

NMOS = SERIES.device("nmos")
PMOS = SERIES.device("pmos")
ROOT = Path(__file__).resolve().parent.parent


def both(capsys, what, series, ours):
    with capsys.disabled():
        print(f"\n  {what}: the series prints {series}, ours is {ours}")


# ------------------------------------------------------------------------------
# Exercise N2, wide-swing mirror
# ------------------------------------------------------------------------------

def test_inversion_factor_about_16():
    assert sizing.inversion_factor(100e-6, 20, NMOS) == pytest.approx(16.75, rel=0.01)


def test_gate_voltages():
    vg = sizing.gate_voltage(100e-6, 20, NMOS)
    assert vg == pytest.approx(0.533, abs=0.002)
    assert sizing.cascode_gate_max_swing(vg, NMOS.vt) == pytest.approx(0.766, abs=0.002)


def test_bias_leg_resistor_3k():
    vg = sizing.gate_voltage(100e-6, 20, NMOS)
    vg_star = sizing.cascode_gate_max_swing(vg, NMOS.vt)
    assert sizing.wide_swing_resistor(vg, vg_star, 100e-6) == pytest.approx(3000, rel=1e-6)


def test_cascode_deviation_differs_from_series(capsys):
    gm4 = sizing.transconductance(300e-6, 60, NMOS)
    ro = sizing.output_resistance(300e-6, 1.0, NMOS)
    assert gm4 == pytest.approx(2573e-6, rel=0.001)
    assert ro == pytest.approx(15.333e3, rel=0.001)
    ours = sizing.cascode_deviation(1.0, gm4, ro, ro)
    both(capsys, "exercise N2 cascode deviation for a 1 V step", "1.53 uA", f"{ours * 1e6:.2f} uA")
    assert ours == pytest.approx(1.653e-6, rel=0.002)


# ------------------------------------------------------------------------------
# Exercise N1, self-biasing mirror
# ------------------------------------------------------------------------------

def test_self_bias_resistor_for_swing():
    vg = sizing.gate_voltage(100e-6, 20, NMOS)
    assert sizing.self_bias_resistor(vg, NMOS.vt, 100e-6) == pytest.approx((vg - 0.3) / 100e-6)


@pytest.mark.parametrize("product, holds", [(0.299, True), (0.301, False)])
def test_self_bias_bound_either_side_of_vt(product, holds):
    assert sizing.self_bias_holds(product / 100e-6, 100e-6, NMOS.vt) is holds


# ------------------------------------------------------------------------------
# Exercise N3 and Lecture 8, beta-multiplier
# ------------------------------------------------------------------------------

def test_widths_of_11_and_46():
    assert sizing.ratio_for_overdrive(10e-6, 0.2, NMOS, multiple=4) == pytest.approx(10.87, rel=0.005)
    assert sizing.ratio_for_overdrive(10e-6, 0.2, PMOS, multiple=4) == pytest.approx(46.5, rel=0.005)


def test_rs_near_10k_and_gm_rs_of_one():
    beta1 = NMOS.kp * sizing.ratio_for_overdrive(10e-6, 0.2, NMOS)
    rs = sizing.beta_multiplier_rs(10e-6, beta1, 4)
    assert rs == pytest.approx(10e3, rel=0.01)
    assert sizing.reference_gm(10e-6, beta1) * rs == pytest.approx(1.0, rel=1e-9)
    assert sizing.beta_multiplier_current(rs, beta1, 4) == pytest.approx(10e-6, rel=1e-9)


def test_gm_rs_is_not_one_away_from_k4():
    beta1 = 5e-4
    rs = sizing.beta_multiplier_rs(10e-6, beta1, 9)
    assert sizing.reference_gm(10e-6, beta1) * rs == pytest.approx(4 / 3, rel=1e-9)


@pytest.mark.parametrize("vov1, printed, ours", [(0.2, "25 kOhm", 100e3), (0.4, "20 kOhm", 80e3)])
def test_startup_bound_differs_from_series(capsys, vov1, printed, ours):
    got = sizing.series_startup_bound(SERIES.vdd, vov1, NMOS.vt, 10e-6)
    both(capsys, f"exercise N3 R* bound at Vov1 = {vov1} V", printed, f"{got / 1e3:.0f} kOhm")
    assert got == pytest.approx(ours, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_startup_resistor_takes_the_largest(order):
    points = [StartupPoint(1.32, 0.33, 0.21, 10e-6), StartupPoint(1.32, 0.33, 0.21, 5e-6)]
    picked = sizing.startup_resistor([points[k] for k in order])
    assert picked == pytest.approx((1.32 - 0.33 - 0.21) / 5e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: sizing.overdrive(0.0, 2, NMOS),
    lambda: sizing.overdrive(-1e-6, 2, NMOS),
    lambda: sizing.ratio_for_overdrive(10e-6, 0.0, NMOS),
    lambda: sizing.ratio_for_overdrive(10e-6, -0.2, NMOS),
    lambda: sizing.beta_multiplier_rs(10e-6, 5e-4, 1.0),
    lambda: sizing.beta_multiplier_rs(10e-6, 5e-4, 0.5),
    lambda: sizing.beta_multiplier_current(10e3, 5e-4, 1.0),
    lambda: sizing.beta_multiplier_rs(-10e-6, 5e-4, 4),
    lambda: sizing.startup_resistor([]),
    lambda: sizing.first_sizes(current=0.0),
    lambda: sizing.first_sizes(k=1),
    lambda: SERIES.device("nokit_mos"),
    lambda: sizing.sg13g2("nokit_corner"),
])
def test_bad_input_refused(call):
    with pytest.raises(SizingError):
        call()


# ------------------------------------------------------------------------------
# Mismatch budget
# ------------------------------------------------------------------------------

BASE = dict(unit_area=300.0, k=4, rs_drop=0.1, mirror_area=300.0, mirror_gm_id=10.0,
            rs_area=240.0, output_area=450.0, output_gm_id=13.3)


def test_pair_share_by_hand():
    # 3.9 mV um x sqrt(1/300 + 1/1200) = 0.2517 mV, times 2 / 0.1 V = 0.503 %
    got = sizing.mismatch_budget(**BASE)
    assert got.parts["pair"] == pytest.approx(2 * 3.9e-3 * math.sqrt(1 / 300 + 1 / 1200) / 0.1)
    assert got.parts["pair"] == pytest.approx(0.005034, rel=1e-3)


@pytest.mark.parametrize("area, over", [(310.0, False), (300.0, True)])
def test_pair_share_either_side(area, over):
    got = sizing.mismatch_budget(**dict(BASE, unit_area=area))
    assert ("pair" in got.over) is over


def test_total_past_one_percent_fails():
    got = sizing.mismatch_budget(**dict(BASE, unit_area=120.0))
    assert got.total > 0.010
    assert "total" in got.over


# ------------------------------------------------------------------------------
# SG13G2 record
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fresh_fit(tmp_path_factory):
    return fit.fit(tmp_path_factory.mktemp("fit"))


def test_record_is_the_fit_of_the_committed_deck(fresh_fit):
    text = fit.record_text(fresh_fit)
    assert (ROOT / "ribstrand" / "sg13g2_fit.py").read_text() == text


def test_record_imports_nothing():
    # sizing imports the record, so the record must not import sizing back
    tree = ast.parse((ROOT / "ribstrand" / "sg13g2_fit.py").read_text())
    assert not [node for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom))]
    assert sizing.sg13g2("ff_m40").device("pmos", 5.5) == sizing.Mos(kp=8.9622e-05, vt=0.3028, ua=8.384, n=1.1952)


def test_record_in_a_plausible_range(fresh_fit):
    n = fresh_fit["tt_27"]["nmos"][7.5]
    p = fresh_fit["tt_27"]["pmos"][5.5]
    assert 150e-6 < n.kp < 600e-6 and 0.05 < n.vt < 0.45 and 1.0 < n.n < 1.6
    assert 30e-6 < p.kp < 150e-6 and 0.15 < p.vt < 0.55
    assert fresh_fit["ff_m40"]["nmos"][7.5].kp > n.kp


def test_mn1_gate_voltage_against_simulation(tmp_path):
    log = run_deck(ROOT / "benches" / "fit" / "mn1_op.sp", tmp_path)
    simulated = float(re.search(r"vgs1 = ([-\d.eE+]+)", log).group(1))
    predicted = sizing.gate_voltage(10e-6, 16 / 7.5, sizing.sg13g2().device("nmos", 7.5))
    assert predicted == pytest.approx(simulated, abs=0.02)


def test_broken_sweep_fails(tmp_path):
    (tmp_path / "nmos_600.txt").write_text("v-sweep i(Vn1)\n0.0 garbled\n")
    with pytest.raises(fit.SimulationError):
        fit.read_sweep(tmp_path / "nmos_600.txt", 3)
    with pytest.raises(fit.SimulationError):
        fit.read_sweep(tmp_path / "absent.txt", 3)


# ------------------------------------------------------------------------------
# First sizes of cgm_bias
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def first():
    return sizing.first_sizes()


def test_r_star_binds_cold_fast_wcs_at_high_supply(first):
    assert max(first.startup, key=first.startup.get) == "ff_wcs -40 C 1.32 V"
    assert first.r_star.ohms == max(first.startup.values())


def test_budget_shares_hold(first):
    assert first.budget.over == []
    assert first.budget.total <= sizing.BUDGET_TOTAL


def test_core_is_cascoded_and_k_is_four(first):
    assert first.devices["MN2"].units == 4 * first.devices["MN1"].units
    assert {"MNC", "MPC"} <= set(first.devices)


def test_leg_drop_from_vdsat_not_overdrive(first):
    leg = first.current * sizing.LEG_SHARE
    assert first.r_leg.ohms * leg == pytest.approx(sizing.LEG_DROP)
    assert first.r_leg.ohms * leg > sizing.OUTPUT_VOV


def test_rs_is_near_the_plan(first):
    assert 8e3 < first.rs.ohms < 12e3
    assert first.rs.length / first.rs.width * sizing.RPPD_SHEET == pytest.approx(first.rs.ohms, rel=0.02)
