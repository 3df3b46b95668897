# ==============================================================================
# tests/cases/ring_cases.py  Test layouts for the guard ring check
# ==============================================================================

import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Dict, List, Tuple

# Run as a script, Python puts only this folder on sys.path, so the checkout goes first.
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import case_files  # noqa: E402
import klayout.db as db  # noqa: E402

import ribstrand.layout  # noqa: E402,F401  registers SG13_dev
from ribstrand import kit  # noqa: E402
from ribstrand.layout import draw  # noqa: E402
from ribstrand.checks.ring import CLOSE_UM, REACH_UM  # noqa: E402
from ribstrand.layout.mos import draw_device, pcell_string  # noqa: E402
from ribstrand.layout.ring import IMPLANT_ENC, RING_WIDTH, draw_pring  # noqa: E402

# ------------------------------------------------------------------------------
# Group and ring dimensions (um)
# ------------------------------------------------------------------------------

DEVICE       = (1.0, 0.5)     # width, length
MARGIN       = 1.5            # device to the ring's inner edge
GROUP_PITCH  = 8.0            # between two groups side by side
WELL_ENC     = 0.31           # NWell beyond the n+ ring, as the pMOS PCell draws it
WELL_TO_RING = 0.60           # NWell to a p+ ring drawn around it
GAP          = 0.005          # one grid step
RESISTOR     = (0.5, 2.0)     # rppd width, length in a ring without gates
HOLLOW       = (3.0, 3.0)     # inside of an empty ring
LOOP         = (6.0, 4.0)     # inside of a Metal1 loop lined partly by diffusion
LINED_STEP   = 0.05           # diffusion beyond or short of lining half the loop
WIDE_CUT     = 2.0            # a cut well past CLOSE_UM
BENT_ARM     = 10.0           # width of the lower arm of an L-shaped ring
SPACE_SIDE   = 3.0            # the space's other side in a U-shaped tap
CORNERS      = ["upper left", "lower right"]
APART        = 2.0            # between the taps' ends across a long corner cut
LONG_CUT     = APART + RING_WIDTH       # corner cut that leaves the taps' ends APART
FAR_CUT      = 5.0            # corner cut that leaves the taps' ends 2.54 um apart round a resistor
DEEP_CUT     = 4.0            # corner cut that leaves the side taps' ends short of each other
LEVEL_CUT    = HOLLOW[1] / 2 + RING_WIDTH    # corner cut that leaves the taps' ends level round a space
STRIP_SPACE  = 2.0            # between a ring and a straight tap beside it


@dataclass
class Case:
    name:    str
    expect:  str                        # "pass", "error" or the word a finding starts with
    build:   Callable
    also:    Tuple[str, ...] = ()       # words further findings of the same fault may start with
    miss:    str = ""                   # why the check judges this case wrongly, when it does


@dataclass
class Written:
    case:    Case
    path:    Path
    outside: List[str] = field(default_factory=list)    # gate positions the check has to name


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


def _group(top, kind: str, x: float, y: float) -> Tuple[db.DBox, str]:
    """One small MOS placed at (x, y); its ring's inner edge and its gate centre as the check words it."""
    layout = top.layout()
    width, length = DEVICE
    device = draw_device(layout, kind, width, length, 1, f"{top.name}_{kind}_{int(x * 1000)}")
    top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(x + MARGIN, y + MARGIN)))
    inner = db.DBox(x, y, x + 2 * MARGIN + device.width, y + 2 * MARGIN + device.strap_y[1])
    centre = f"({x + MARGIN + device.width / 2:.3f}, {y + MARGIN + device.height / 2:.3f}) um"
    return inner, centre


def _layer_region(cell, spec) -> db.Region:
    return db.Region(cell.shapes(draw.layer(cell, spec)))


def _replace(cell, spec, shapes: db.Region) -> None:
    target = cell.shapes(draw.layer(cell, spec))
    target.clear()
    target.insert(shapes)


def _cut(cell, inner: db.DBox, layers) -> None:
    """Cut one grid step across the ring's left side, between two contacts."""
    dbu = cell.layout().dbu
    contacts = _layer_region(cell, kit.CONT)
    left = inner.left - RING_WIDTH - IMPLANT_ENC - 0.1
    right = inner.left + IMPLANT_ENC + 0.1
    for step in range(int(inner.height() / GAP)):
        y = inner.center().y + step * GAP
        slit = db.DBox(left, y, right, y + GAP).to_itype(dbu)
        if (contacts & db.Region(slit)).is_empty():
            break
    else:
        raise RuntimeError(f"no contact-free place for a cut on the ring of {cell.name}")
    for spec in layers:
        _replace(cell, spec, _layer_region(cell, spec) - db.Region(slit))


def _slit(cell, inner: db.DBox, width: float) -> None:
    """Clear width of Activ, Metal1 and contacts across the ring's left side, from below its middle."""
    bottom = inner.center().y - CLOSE_UM / 2
    slit = db.DBox(inner.left - RING_WIDTH - 0.1, bottom, inner.left + 0.1, bottom + width)
    for spec in (kit.ACTIV, kit.METAL1, kit.CONT):
        _clear(cell, spec, slit)


def _draw_nring(cell, inner: db.DBox, net: str = "VDD") -> db.DBox:
    """n+ well ring: the p+ ring without its implant, in an NWell reaching WELL_ENC beyond it."""
    ring = cell.layout().create_cell(f"{cell.name}_nring_{int(inner.left * 1000)}")
    outer = draw_pring(ring, inner, net)
    ring.shapes(draw.layer(ring, kit.PSD)).clear()
    draw.box(ring, kit.NWELL, outer.left - WELL_ENC, outer.bottom - WELL_ENC,
             outer.right + WELL_ENC, outer.top + WELL_ENC)
    cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    return outer


def _resistor(top, x: float, y: float) -> db.DBox:
    """One rppd segment placed MARGIN inside a ring's inner edge at (x, y); that inner edge."""
    layout = top.layout()
    width, length = RESISTOR
    segment = layout.create_cell("rppd", "SG13_dev", {"w": pcell_string(width), "l": pcell_string(length)})
    outline = segment.dbbox()
    top.insert(db.DCellInstArray(segment.cell_index(),
                                 db.DTrans(x + MARGIN - outline.left, y + MARGIN - outline.bottom)))
    return db.DBox(x, y, x + 2 * MARGIN + outline.width(), y + 2 * MARGIN + outline.height())


def _hollow(x: float = 0.0, y: float = 0.0) -> db.DBox:
    return db.DBox(x, y, x + HOLLOW[0], y + HOLLOW[1])


def _clear(cell, spec, box: db.DBox) -> None:
    _replace(cell, spec, _layer_region(cell, spec) - db.Region(box.to_itype(cell.layout().dbu)))


def _left_band(inner: db.DBox, spec) -> db.DBox:
    """The left side of a ring as draw_pring draws it on spec, between its bottom and top sides."""
    if spec == kit.PSD:
        return db.DBox(inner.left - RING_WIDTH - IMPLANT_ENC, inner.bottom + IMPLANT_ENC,
                       inner.left + IMPLANT_ENC, inner.top - IMPLANT_ENC)
    return db.DBox(inner.left - RING_WIDTH, inner.bottom, inner.left, inner.top)


def _psd_short_left(inner: db.DBox, short: float) -> db.DBox:
    """pSD cleared from beyond the ring's outer left edge to short inside it."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    return db.DBox(outer.left - 1.0, outer.bottom - 1.0, outer.left + short, outer.top + 1.0)


# ------------------------------------------------------------------------------
# nMOS cases
# ------------------------------------------------------------------------------


def nmos_ring(top):
    inner, _ = _group(top, "nmos", 0, 0)
    draw_pring(top, inner)
    return []


def _ring_with_cut(layers):
    def build(top):
        inner, _ = _group(top, "nmos", 0, 0)
        draw_pring(top, inner)
        _cut(top, inner, layers)
        return []
    return build


def nmos_no_ring(top):
    _group(top, "nmos", 0, 0)
    return []


def nmos_ring_beside(top):
    inner, centre = _group(top, "nmos", 0, 0)
    shift = inner.width() + 2 * RING_WIDTH + 1.0
    draw_pring(top, inner.moved(shift, 0))
    return [centre]


def nmos_ringed_left(top):
    inner, _ = _group(top, "nmos", 0, 0)
    _, centre = _group(top, "nmos", GROUP_PITCH, 0)
    draw_pring(top, inner)
    return [centre]


def nmos_ringed_right(top):
    _, centre = _group(top, "nmos", 0, 0)
    inner, _ = _group(top, "nmos", GROUP_PITCH, 0)
    draw_pring(top, inner)
    return [centre]


def nmos_two_rings_one_cut(top):
    inner, _ = _group(top, "nmos", 0, 0)
    draw_pring(top, inner)
    inner, centre = _group(top, "nmos", GROUP_PITCH, 0)
    draw_pring(top, inner)
    _cut(top, inner, [kit.ACTIV])
    return [centre]


def _corner_touch(top, inner: db.DBox) -> None:
    """Two L-shaped halves of Activ and Metal1 round inner that meet only at two corner points."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    lower_left = [(outer.left, outer.bottom), (inner.right, outer.bottom), (inner.right, inner.bottom),
                  (inner.left, inner.bottom), (inner.left, inner.top), (outer.left, inner.top)]
    upper_right = [(inner.right, inner.bottom), (outer.right, inner.bottom), (outer.right, outer.top),
                   (inner.left, outer.top), (inner.left, inner.top), (inner.right, inner.top)]
    for points in (lower_left, upper_right):
        polygon = db.DPolygon([db.DPoint(x, y) for x, y in points]).to_itype(top.layout().dbu)
        top.shapes(draw.layer(top, kit.ACTIV)).insert(polygon)
        top.shapes(draw.layer(top, kit.METAL1)).insert(polygon)
    implant = outer.enlarged(IMPLANT_ENC, IMPLANT_ENC)
    frame = db.Region(implant.to_itype(top.layout().dbu)) - \
        db.Region(inner.enlarged(-IMPLANT_ENC, -IMPLANT_ENC).to_itype(top.layout().dbu))
    top.shapes(draw.layer(top, kit.PSD)).insert(frame)


def nmos_ring_corner_touch(top):
    inner, _ = _group(top, "nmos", 0, 0)
    _corner_touch(top, inner)
    return []


# ------------------------------------------------------------------------------
# pMOS cases
# ------------------------------------------------------------------------------


def pmos_nring(top):
    inner, _ = _group(top, "pmos", 0, 0)
    _draw_nring(top, inner)
    return []


def pmos_no_ring(top):
    inner, _ = _group(top, "pmos", 0, 0)
    draw.box(top, kit.NWELL, inner.left, inner.bottom, inner.right, inner.top)
    return []


def pmos_pring(top):
    """Only a substrate ring around the well, which is the wrong kind for a pMOS."""
    inner, _ = _group(top, "pmos", 0, 0)
    draw.box(top, kit.NWELL, inner.left, inner.bottom, inner.right, inner.top)
    draw_pring(top, inner.enlarged(WELL_TO_RING, WELL_TO_RING))
    return []


def cmos_rings(top):
    inner, _ = _group(top, "nmos", 0, 0)
    draw_pring(top, inner)
    inner, _ = _group(top, "pmos", GROUP_PITCH, 0)
    _draw_nring(top, inner)
    return []


def nmos_under_psd(top):
    """A p+ implant drawn over the whole device, so its gate is of neither kind."""
    inner, _ = _group(top, "nmos", 0, 0)
    draw_pring(top, inner)
    draw.box(top, kit.PSD, inner.left + 1.0, inner.bottom + 1.0, inner.right - 1.0, inner.top - 1.0)
    return []


def pmos_without_psd(top):
    """The pMOS flattened and its implant cleared, so the gate sits in NWell without pSD."""
    inner, _ = _group(top, "pmos", 0, 0)

    # Flatten first, since a layer cleared in the placed PCell comes back in the written GDS.
    top.flatten(True)
    top.shapes(draw.layer(top, kit.PSD)).clear()
    _draw_nring(top, inner)
    return []


# ------------------------------------------------------------------------------
# Rings without gates
# ------------------------------------------------------------------------------


def resistor_ring(top):
    draw_pring(top, _resistor(top, 0, 0))
    return []


def resistor_psd_side(top):
    """The rarray fault: pSD drawn along three sides of the ring only."""
    inner = _resistor(top, 0, 0)
    draw_pring(top, inner)
    _clear(top, kit.PSD, _left_band(inner, kit.PSD))
    return []


def resistor_activ_side(top):
    inner = _resistor(top, 0, 0)
    draw_pring(top, inner)
    _clear(top, kit.ACTIV, _left_band(inner, kit.ACTIV))
    return []


def resistor_activ_gap(top):
    inner = _resistor(top, 0, 0)
    draw_pring(top, inner)
    _cut(top, inner, [kit.ACTIV])
    return []


def resistor_metal_gap(top):
    inner = _resistor(top, 0, 0)
    draw_pring(top, inner)
    _cut(top, inner, [kit.METAL1])
    return []


def resistor_cut_through(top):
    inner = _resistor(top, 0, 0)
    draw_pring(top, inner)
    _cut(top, inner, [kit.ACTIV, kit.METAL1])
    return []


def _resistor_sides_removed(sides):
    """The ring round a resistor with whole sides of its Activ, Metal1 and contacts cleared."""
    def build(top):
        inner = _resistor(top, 0, 0)
        outer = draw_pring(top, inner)
        bands = {"left": _left_band(inner, kit.ACTIV),
                 "top":  db.DBox(outer.left, inner.top, outer.right, outer.top)}
        for side in sides:
            for spec in (kit.ACTIV, kit.METAL1, kit.CONT):
                _clear(top, spec, bands[side])
        return []
    return build


def resistor_cut_wide(top):
    inner = _resistor(top, 0, 0)
    draw_pring(top, inner)
    _slit(top, inner, WIDE_CUT)
    return []


def resistor_corner_touch(top):
    _corner_touch(top, _resistor(top, 0, 0))
    return []


def tap_bent_beside_ring(top):
    """The two-sided tap round a resistor beside a closed empty ring, so that the layout passes."""
    _resistor_sides_removed(["left", "top"])(top)
    draw_pring(top, _hollow(GROUP_PITCH))
    return []


def _clear_corners(top, outer: db.DBox, corners, height: float, width: float = WIDE_CUT) -> None:
    """Activ, Metal1 and contacts cleared at corners of a ring, width wide and height tall."""
    boxes = {"upper left":  db.DBox(outer.left, outer.top - height, outer.left + width, outer.top),
             "lower right": db.DBox(outer.right - width, outer.bottom, outer.right, outer.bottom + height)}
    for corner in corners:
        for spec in (kit.ACTIV, kit.METAL1, kit.CONT):
            _clear(top, spec, boxes[corner])


def _corners_cut(corners, height: float = WIDE_CUT, beside: bool = True, turned: bool = False,
                 width: float = WIDE_CUT):
    """The ring round a resistor cut at corners, beside a closed empty ring or alone, upright or turned."""
    def build(top):
        outer = draw_pring(top, _resistor(top, 0, 0))
        _clear_corners(top, outer, corners, height, width)
        if beside:
            draw_pring(top, _hollow(GROUP_PITCH))

        # Turned by 90 degrees, the cut's height runs along x.
        if turned:
            top.transform(db.DTrans(db.DTrans.R90))
        return []
    return build


def _corners_at_body(reach: float):
    """Corners cut DEEP_CUT tall, leaving the top and bottom taps reach inside the resistor's span."""
    def build(top):
        inner = _resistor(top, 0, 0)
        outer = draw_pring(top, inner)
        width = RING_WIDTH + inner.width() / 2 + RESISTOR[0] / 2 - reach
        _clear_corners(top, outer, CORNERS, DEEP_CUT, width)
        return []
    return build


def _strip(top, left: float, bottom: float, top_edge: float) -> None:
    """A straight p+ tap RING_WIDTH wide, drawn in Activ, Metal1 and pSD."""
    for spec, grow in ((kit.ACTIV, 0.0), (kit.METAL1, 0.0), (kit.PSD, IMPLANT_ENC)):
        draw.box(top, spec, left - grow, bottom - grow, left + RING_WIDTH + grow, top_edge + grow)


def _across_centre_with_strip(side: str):
    """The ring round a resistor cut across its centre lines, with a straight tap STRIP_SPACE to one side."""
    def build(top):
        outer = draw_pring(top, _resistor(top, 0, 0))
        _clear_corners(top, outer, CORNERS, WIDE_CUT, LONG_CUT)
        x = outer.left - STRIP_SPACE - RING_WIDTH if side == "left" else outer.right + STRIP_SPACE
        _strip(top, x, outer.bottom, outer.top)
        return []
    return build


def resistor_tap_behind_ring(top):
    """The tap round three sides of a resistor, a closed empty ring to its left and a straight tap beyond."""
    _resistor_sides_removed(["left"])(top)
    hollow = _hollow(-GROUP_PITCH + 2 * RING_WIDTH)
    outer = draw_pring(top, hollow)
    _strip(top, outer.left - STRIP_SPACE - RING_WIDTH, outer.bottom, outer.top)
    return []


def resistor_no_ring(top):
    _resistor(top, 0, 0)
    return []


def _hollow_slit(width: float):
    def build(top):
        draw_pring(top, _hollow())
        _slit(top, _hollow(), width)
        return []
    return build


def ring_cut_wide_beside_ring(top):
    _hollow_slit(WIDE_CUT)(top)
    draw_pring(top, _hollow(GROUP_PITCH))
    return []


def _hollow_corners(width: float, height: float, beside: bool = True):
    """The empty ring cut at two corners, width wide and height tall, beside a closed empty ring or alone."""
    def build(top):
        outer = draw_pring(top, _hollow())
        _clear_corners(top, outer, CORNERS, height, width)
        if beside:
            draw_pring(top, _hollow(GROUP_PITCH))
        return []
    return build


def _u_tap(width: float, depth: float):
    """A p+ tap round three sides of an empty space width by depth, open at the top, beside a closed ring."""
    def build(top):
        dbu = top.layout().dbu
        space = db.Region(db.DBox(0, 0, width, depth).to_itype(dbu))
        tap = db.Region(db.DBox(-RING_WIDTH, -RING_WIDTH, width + RING_WIDTH, depth).to_itype(dbu)) - space
        implant = tap.sized(round(IMPLANT_ENC / dbu))
        for spec, shapes in ((kit.ACTIV, tap), (kit.METAL1, tap), (kit.PSD, implant)):
            top.shapes(draw.layer(top, spec)).insert(shapes)
        draw_pring(top, _hollow(GROUP_PITCH))
        return []
    return build


def ring_cut_one_step(top):
    draw_pring(top, _hollow())
    _cut(top, _hollow(), [kit.ACTIV, kit.METAL1])
    return []


def ring_bent(top):
    """A closed L-shaped ring, an nMOS in its lower arm and a resistor in its upper arm."""
    lower, _ = _group(top, "nmos", 0, 0)
    upper = _resistor(top, 0, lower.top)
    dbu = top.layout().dbu
    inside = db.Region(db.DBox(0, 0, BENT_ARM, lower.top).to_itype(dbu)) + \
        db.Region(db.DBox(0, lower.top, upper.right, upper.top).to_itype(dbu))
    inside.merge()

    # Contacts are left out, as the check does not read them.
    ring = inside.sized(round(RING_WIDTH / dbu)) - inside
    implant = inside.sized(round((RING_WIDTH + IMPLANT_ENC) / dbu)) - inside.sized(-round(IMPLANT_ENC / dbu))
    for spec, shapes in ((kit.ACTIV, ring), (kit.METAL1, ring), (kit.PSD, implant)):
        top.shapes(draw.layer(top, spec)).insert(shapes)
    return []


def ring_psd_flush(top):
    """pSD ends on the ring's outer left edge, which the implant check allows."""
    draw_pring(top, _hollow())
    _clear(top, kit.PSD, _psd_short_left(_hollow(), 0.0))
    return []


def ring_psd_short(top):
    draw_pring(top, _hollow())
    _clear(top, kit.PSD, _psd_short_left(_hollow(), GAP))
    return []


def nring_hollow(top):
    _draw_nring(top, _hollow())
    return []


def nring_psd_side(top):
    """pSD drawn over the right side of an n+ ring."""
    inner = _hollow()
    _draw_nring(top, inner)
    draw.box(top, kit.PSD, inner.right - IMPLANT_ENC, inner.bottom - RING_WIDTH - IMPLANT_ENC,
             inner.right + RING_WIDTH + IMPLANT_ENC, inner.top + RING_WIDTH + IMPLANT_ENC)
    return []


def ring_without_psd(top):
    draw_pring(top, _hollow())
    _replace(top, kit.PSD, db.Region())
    return []


def ring_nwell_side(top):
    """NWell drawn over the right side of a p+ ring."""
    inner = _hollow()
    draw_pring(top, inner)
    draw.box(top, kit.NWELL, inner.right, inner.bottom - 2.0, inner.right + 3.0, inner.top + 2.0)
    return []


def nring_well_short(top):
    """NWell ending short of the left side of an n+ ring."""
    inner = _hollow()
    _draw_nring(top, inner)
    top.flatten(True)
    _clear(top, kit.NWELL,
           db.DBox(inner.left - 2.0, inner.bottom - 2.0, inner.left - RING_WIDTH / 2, inner.top + 2.0))
    return []


def two_rings_bad_left(top):
    draw_pring(top, _hollow())
    draw_pring(top, _hollow(GROUP_PITCH))
    _clear(top, kit.PSD, _left_band(_hollow(), kit.PSD))
    return []


def two_rings_bad_right(top):
    draw_pring(top, _hollow())
    draw_pring(top, _hollow(GROUP_PITCH))
    _clear(top, kit.PSD, _left_band(_hollow(GROUP_PITCH), kit.PSD))
    return []


def _metal_loop(step: float):
    """A whole Metal1 and pSD frame over diffusion along the bottom side and part of the left side.

    The diffusion, grown by REACH_UM, lines the loop's inner edge for a length of width + rise
    + 2 REACH_UM out of 2 (width + height), so it lines half the edge when rise is height - 2 REACH_UM.
    """
    def build(top):
        width, height = LOOP
        inner = db.DBox(0, 0, width, height)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        rise = height - 2 * REACH_UM + step
        draw.box(top, kit.ACTIV, outer.left, outer.bottom, outer.right, inner.bottom)
        draw.box(top, kit.ACTIV, outer.left, inner.bottom, inner.left, inner.bottom + rise)
        for spec, enclosure in ((kit.METAL1, 0.0), (kit.PSD, IMPLANT_ENC)):
            frame = db.Region(outer.enlarged(enclosure, enclosure).to_itype(top.layout().dbu)) - \
                db.Region(inner.enlarged(-enclosure, -enclosure).to_itype(top.layout().dbu))
            top.shapes(draw.layer(top, spec)).insert(frame)
        return []
    return build


def empty_top(top):
    return []


# ------------------------------------------------------------------------------
# Case list
# ------------------------------------------------------------------------------

CASES = [
    Case("nmos_ring",                    "pass",     nmos_ring),
    Case("nmos_ring_activ_gap",          "open",     _ring_with_cut([kit.ACTIV])),
    Case("nmos_ring_activ_psd_gap",      "open",     _ring_with_cut([kit.ACTIV, kit.PSD])),
    Case("nmos_ring_psd_gap",            "open",     _ring_with_cut([kit.PSD]), also=("implant",)),
    Case("nmos_ring_metal_gap",          "open",     _ring_with_cut([kit.METAL1])),
    Case("nmos_two_rings_one_cut",       "outside",  nmos_two_rings_one_cut, also=("open",)),
    Case("nmos_ring_corner_touch",       "open",     nmos_ring_corner_touch),
    Case("nmos_no_ring",                 "missing",  nmos_no_ring),
    Case("nmos_ring_beside",             "outside",  nmos_ring_beside),
    Case("nmos_ringed_left",             "outside",  nmos_ringed_left),
    Case("nmos_ringed_right",            "outside",  nmos_ringed_right),
    Case("pmos_nring",                   "pass",     pmos_nring),
    Case("pmos_no_ring",                 "missing",  pmos_no_ring),
    Case("pmos_pring",                   "missing",  pmos_pring),
    Case("cmos_rings",                   "pass",     cmos_rings),
    Case("nmos_under_psd",               "unjudged", nmos_under_psd),
    Case("pmos_without_psd",             "unjudged", pmos_without_psd),
    Case("resistor_ring",                "pass",     resistor_ring),
    Case("resistor_psd_side",            "implant",  resistor_psd_side),
    Case("resistor_activ_side",          "open",     resistor_activ_side),
    Case("resistor_activ_gap",           "open",     resistor_activ_gap),
    Case("resistor_metal_gap",           "open",     resistor_metal_gap),
    Case("resistor_cut_through",         "open",     resistor_cut_through),
    Case("resistor_cut_wide",            "open",     resistor_cut_wide),
    Case("resistor_three_sides",         "open",     _resistor_sides_removed(["left"])),
    Case("resistor_two_sides",           "missing",  _resistor_sides_removed(["left", "top"])),
    Case("tap_bent_beside_ring",         "pass",     tap_bent_beside_ring),
    Case("resistor_corner_touch",        "open",     resistor_corner_touch),
    Case("resistor_corner_cut",          "open",     _corners_cut(["upper left"])),
    Case("resistor_corners_cut",         "open",     _corners_cut(CORNERS)),
    Case("resistor_ends_apart",          "open",     _corners_cut(CORNERS, LONG_CUT, False)),
    Case("resistor_ends_farther",        "open",     _corners_cut(CORNERS, LONG_CUT + GAP, False)),
    Case("resistor_turned_ends_apart",   "open",     _corners_cut(CORNERS, LONG_CUT, False, True)),
    Case("resistor_turned_ends_farther", "open",     _corners_cut(CORNERS, LONG_CUT + GAP, False, True)),
    Case("resistor_ends_far",            "open",     _corners_cut(CORNERS, FAR_CUT)),
    Case("resistor_across_centre",       "open",     _corners_cut(CORNERS, WIDE_CUT, True, False, LONG_CUT)),
    Case("resistor_across_turned",       "open",     _corners_cut(CORNERS, WIDE_CUT, True, True, LONG_CUT)),
    Case("resistor_corners_at_body",     "missing",  _corners_at_body(0.0)),
    Case("resistor_corners_past_body",   "open",     _corners_at_body(GAP)),
    Case("resistor_strip_left",          "open",     _across_centre_with_strip("left")),
    Case("resistor_strip_right",         "open",     _across_centre_with_strip("right")),
    Case("resistor_tap_behind_ring",     "open",     resistor_tap_behind_ring),
    Case("resistor_no_ring",             "missing",  resistor_no_ring),
    Case("ring_cut_one_step",            "open",     ring_cut_one_step),
    Case("ring_cut_at_close",            "open",     _hollow_slit(CLOSE_UM)),
    Case("ring_cut_past_close",          "open",     _hollow_slit(CLOSE_UM + GAP)),
    Case("ring_cut_wide_beside_ring",    "open",     ring_cut_wide_beside_ring),
    Case("ring_corners_cut_beside_ring", "open",     _hollow_corners(WIDE_CUT, WIDE_CUT)),
    Case("ring_across_centre",           "open",     _hollow_corners(LONG_CUT, WIDE_CUT)),
    Case("ring_corners_ends_level",      "missing",  _hollow_corners(LONG_CUT, LEVEL_CUT, False)),
    Case("ring_corners_ends_past_level", "open",     _hollow_corners(LONG_CUT, LEVEL_CUT - GAP, False)),
    Case("ring_corners_level_beside_ring", "open",   _hollow_corners(LONG_CUT, LEVEL_CUT),
         miss="pieces whose ends stop level are no ring to the check, so beside a closed ring they pass"),
    Case("tap_narrow_at_close",          "pass",     _u_tap(CLOSE_UM, SPACE_SIDE)),
    Case("tap_narrow_past_close",        "open",     _u_tap(CLOSE_UM + GAP, SPACE_SIDE)),
    Case("tap_shallow_at_close",         "pass",     _u_tap(SPACE_SIDE, CLOSE_UM)),
    Case("tap_shallow_past_close",       "open",     _u_tap(SPACE_SIDE, CLOSE_UM + GAP)),
    Case("ring_bent",                    "pass",     ring_bent),
    Case("ring_psd_flush",               "pass",     ring_psd_flush),
    Case("ring_psd_short",               "implant",  ring_psd_short),
    Case("nring_hollow",                 "pass",     nring_hollow),
    Case("nring_psd_side",               "implant",  nring_psd_side),
    Case("ring_without_psd",             "implant",  ring_without_psd),
    Case("ring_nwell_side",              "implant",  ring_nwell_side),
    Case("nring_well_short",             "implant",  nring_well_short),
    Case("two_rings_bad_left",           "implant",  two_rings_bad_left),
    Case("two_rings_bad_right",          "implant",  two_rings_bad_right),
    Case("metal_loop_lined_past",        "open",     _metal_loop(+LINED_STEP)),
    Case("metal_loop_lined_short",       "missing",  _metal_loop(-LINED_STEP)),
    Case("empty_top",                    "error",    empty_top),
]

BY_NAME = {case.name: case for case in CASES}


def write_case(case: Case, folder: Path) -> Written:
    layout = kit.new_layout()
    top = layout.create_cell(case.name)
    outside = case.build(top)
    path = Path(folder) / f"{case.name}.gds"
    layout.write(str(path))
    return Written(case, path, outside)


def write_cases(folder) -> Dict[str, Written]:
    return case_files.write_all(CASES, write_case, folder)


def main(argv) -> int:
    return case_files.main(argv, "ring_cases.py", write_cases)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
