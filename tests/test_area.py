# ==============================================================================
# tests/test_area.py  Area of built cgm_bias by floorplan region
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import lef_cases
import view_cases
from ribstrand import kit
from ribstrand.checks.gds import CheckError
from ribstrand.design import DESIGN
from ribstrand.layout.cgm_bias import NMOS_ROWS, PMOS_ROW, RESISTORS
from ribstrand.layout.rarray import END_MARGIN, SIDE_MARGIN
from ribstrand.layout.ring import RING_WIDTH
from ribstrand.views import area

ROOT = Path(__file__).resolve().parents[1]

# The kit's rppd draws its p+ implant this far past each end of the body, which sets the
# outline that the resistor array spaces its ends from.
RPPD_HEAD = 0.61


@pytest.fixture(scope="module")
def cgm_bias(built_gds):
    return built_gds / "cgm_bias.gds"


@pytest.fixture(scope="module")
def measured(cgm_bias):
    return area.measure(cgm_bias)


def _ring_by_hand(p):
    """Sides of a resistor array's ring, along the segments' pitch and along their bodies."""
    across = 2 * SIDE_MARGIN + (p.segments + 2 * p.dummies) * (p.width + p.spacing) - p.spacing
    along = 2 * END_MARGIN + p.length + 2 * RPPD_HEAD
    return across + 2 * RING_WIDTH, along + 2 * RING_WIDTH


# ------------------------------------------------------------------------------
# Built cell
# ------------------------------------------------------------------------------

def test_regions_sum_to_cell(cgm_bias, measured):
    layout = db.Layout()
    layout.read(str(cgm_bias))
    assert measured.summed == measured.total == layout.top_cell().bbox().area()
    assert [r.name for r in measured.regions] == [plan.name for plan in area.PLAN] + [area.REST]
    assert measured.region(area.REST).area > 0
    names = [n for row in NMOS_ROWS for n in row] + list(RESISTORS) + list(PMOS_ROW)
    assert sorted(measured.parts) == sorted(names)


# Power-down parts beside their partners, Ribstrand architecture, section 12
SWITCH_PARTS = {"sink_switch": "nMOS row 1", "rs_switch": "nMOS row 3", "switches_n": "nMOS row 3",
                "switches_p": "pMOS row"}


def test_switch_parts_in_their_regions(measured):
    assert {name: measured.parts[name].region for name in SWITCH_PARTS} == SWITCH_PARTS
    for name, region in SWITCH_PARTS.items():
        box = measured.region(region).box
        assert box.contains(measured.parts[name].box.p1) and box.contains(measured.parts[name].box.p2), name
    assert len(measured.parts) == 19


def test_rings_inside_regions(measured):
    for region in measured.regions:
        if region.rings:
            assert 0 < region.rings <= region.area
    parts = sum(p.area for p in measured.parts.values())
    assert parts == sum(r.rings for r in measured.regions)


def test_rppd_head_in_built_cell(cgm_bias):
    layout = db.Layout()
    layout.read(str(cgm_bias))
    segment = next(layout.cell(i) for i in layout.cell("part_rs").each_child_cell())
    assert segment.dbbox().height() == pytest.approx(DESIGN.rs.length + 2 * RPPD_HEAD, abs=1e-9)


def test_row_part_by_hand(measured):
    across, along = _ring_by_hand(DESIGN.rs)
    part = measured.parts["rs"]
    dbu = measured.dbu
    assert (part.box.width() * dbu, part.box.height() * dbu) == pytest.approx((across, along), abs=1e-9)
    assert part.area * dbu * dbu == pytest.approx(across * along, abs=1e-6)


def test_turned_part_by_hand(measured):
    across, along = _ring_by_hand(DESIGN.r_star)
    part = measured.parts["r_star"]
    dbu = measured.dbu
    assert (part.box.width() * dbu, part.box.height() * dbu) == pytest.approx((along, across), abs=1e-9)
    assert part.area * dbu * dbu == pytest.approx(across * along, abs=1e-6)


def test_table_printed(cgm_bias, measured, capsys):
    assert area.main([str(cgm_bias)]) == 0
    out = capsys.readouterr().out
    total = f"{measured.total * measured.dbu ** 2:,.4f}"
    assert f"{'sum of regions':<54}{total:>16}" in out
    assert f"{'cell':<54}{total:>16}" in out
    for part in measured.parts.values():
        assert part.name in out


def test_exact_places():
    assert area._places(0.001) == 3
    assert area._area_places([1_000_000, 2_500_000], 3) == 1
    assert area._area_places([1_000_000, 25], 3) == 6


# ------------------------------------------------------------------------------
# Rings and labels
# ------------------------------------------------------------------------------

def test_ring_full_width_passes():
    layout, top, inst = view_cases.ringed(RING_WIDTH)
    box = area._ring(layout, inst, layout.find_layer(*kit.ACTIV))
    assert (box.width(), box.height()) == (6000, 10000)


def test_ring_one_step_narrow_fails():
    layout, top, inst = view_cases.ringed(RING_WIDTH - view_cases.GRID)
    with pytest.raises(CheckError, match="does not close a ring"):
        area._ring(layout, inst, layout.find_layer(*kit.ACTIV))


def test_solid_diffusion_fails():
    layout, top, inst = view_cases.ringed(3.0)
    with pytest.raises(CheckError, match="does not close a ring"):
        area._ring(layout, inst, layout.find_layer(*kit.ACTIV))


@pytest.mark.parametrize("pad_first", [True, False])
def test_label_takes_the_track_over_a_pad(pad_first):
    layout, top, track = view_cases.labelled(pad_first)
    assert area._labelled(layout, top, ("A",)) == track.to_itype(layout.dbu)


# ------------------------------------------------------------------------------
# Inputs that give no table
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def unusable(tmp_path_factory, built_gds, cgm_bias):
    folder = tmp_path_factory.mktemp("area")
    paths = view_cases.write_unusable(folder)
    paths["no_parts"] = built_gds / "cascode.gds"
    paths["rs_removed"] = view_cases.without_part(cgm_bias, folder / "rs_removed.gds", "part_rs")
    paths["ring_cleared"] = view_cases.ring_cleared(cgm_bias, folder / "ring_cleared.gds",
                                                    "part_startup_lift")
    paths["stray_part"] = view_cases.extra_part(cgm_bias, folder / "stray_part.gds", "part_stray")
    paths["switches_removed"] = view_cases.without_part(
        view_cases.without_part(cgm_bias, folder / "one_switch_group.gds", "part_switches_n"),
        folder / "switches_removed.gds", "part_switches_p")
    paths["no_vss_label"] = lef_cases.without_label(cgm_bias, folder / "no_vss_label.gds", "VSS")
    return paths


MESSAGES = {
    "absent":       "no such GDS",
    "zero_bytes":   "empty file",
    "garbled":      "unreadable GDS",
    "no_shapes":    "holds no shapes",
    "no_parts":     "19 of 19 parts missing",
    "rs_removed":   r"1 of 19 parts missing \(part_rs\)",
    "ring_cleared": "part_startup_lift: .*does not close a ring",
    "stray_part":   "part_stray is in no region",
    "switches_removed": r"2 of 19 parts missing \(part_switches_n, part_switches_p\)",
    "no_vss_label": "0 Metal3 labels VSS, expected one",
}


@pytest.mark.parametrize("name", list(MESSAGES))
def test_unusable_gds_fails(unusable, capsys, name):
    with pytest.raises(CheckError, match=MESSAGES[name]):
        area.measure(unusable[name])
    assert area.main([str(unusable[name])]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("area: ")
    assert captured.out == ""


@pytest.mark.parametrize("name", ["absent", "garbled", "no_parts"])
def test_command_line_exits_nonzero(unusable, name):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "ribstrand.views.area", str(unusable[name])],
                         cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert run.stderr.startswith("area: ")
    assert run.stdout == ""


# ------------------------------------------------------------------------------
# Regions that meet or overlap
# ------------------------------------------------------------------------------

def _rise_to_channel(measured) -> float:
    """How far rs must rise for its ring to meet the channel's lower edge."""
    channel = measured.region("Metal3 channel").box
    return (channel.bottom - measured.parts["rs"].box.top) * measured.dbu


def test_regions_meeting_pass(cgm_bias, measured, tmp_path):
    path = view_cases.part_moved(cgm_bias, tmp_path / "meet.gds", "part_rs",
                                 dy=_rise_to_channel(measured))
    moved = area.measure(path)
    assert moved.region("nMOS row 3").box.top == moved.region("Metal3 channel").box.bottom
    assert moved.summed == moved.total


def test_regions_overlapping_fail(cgm_bias, measured, tmp_path):
    rise = _rise_to_channel(measured) + view_cases.GRID
    path = view_cases.part_moved(cgm_bias, tmp_path / "overlap.gds", "part_rs", dy=rise)
    with pytest.raises(CheckError, match="nMOS row 3 and Metal3 channel overlap"):
        area.measure(path)


def _gap_to_pull(measured) -> float:
    """How far startup_lift must move left for its ring to meet startup_pull's."""
    return (measured.parts["startup_lift"].box.left - measured.parts["startup_pull"].box.right) * measured.dbu


def test_rings_meeting_pass(cgm_bias, measured, tmp_path):
    path = view_cases.part_moved(cgm_bias, tmp_path / "meet.gds", "part_startup_lift",
                                 dx=-_gap_to_pull(measured))
    moved = area.measure(path)
    assert moved.parts["startup_lift"].box.left == moved.parts["startup_pull"].box.right
    assert moved.region("nMOS row 2").rings == measured.region("nMOS row 2").rings


def test_rings_overlapping_fail(cgm_bias, measured, tmp_path):
    path = view_cases.part_moved(cgm_bias, tmp_path / "overlap.gds", "part_startup_lift",
                                 dx=-_gap_to_pull(measured) - view_cases.GRID)
    with pytest.raises(CheckError, match="rings of part_startup_pull and part_startup_lift overlap"):
        area.measure(path)


# ------------------------------------------------------------------------------
# Regions past the rails
# ------------------------------------------------------------------------------

def _past_right_edge(measured, name) -> float:
    """How far a part must move right for its ring to end on the rails' right end."""
    return (measured.region("VSS rail").box.right - measured.parts[name].box.right) * measured.dbu


def test_part_on_the_rails_end_passes(cgm_bias, measured, tmp_path):
    path = view_cases.part_moved(cgm_bias, tmp_path / "end.gds", "part_switches_p",
                                 dx=_past_right_edge(measured, "switches_p"))
    moved = area.measure(path)
    assert moved.region("pMOS row").box.right == moved.region("VDD rail").box.right
    assert moved.summed == moved.total


@pytest.mark.parametrize("name, region, dx", [("switches_p", "pMOS row", None),
                                              ("sink_switch", "nMOS row 1", -1.0)])
def test_region_outside_the_cell_fails(cgm_bias, measured, tmp_path, name, region, dx):
    # One grid step past the rails' right end, or a step past their left end at x = 0, where
    # the bounding box grows with the part and no region overlaps another.
    if dx is None:
        dx = _past_right_edge(measured, name) + view_cases.GRID
    else:
        dx = -(measured.parts[name].box.left * measured.dbu) - view_cases.GRID
    path = view_cases.part_moved(cgm_bias, tmp_path / "outside.gds", f"part_{name}", dx=dx)
    with pytest.raises(CheckError, match=f"{region} reaches outside the cell, past the rails' span"):
        area.measure(path)
    assert area.main([str(path)]) == 1
