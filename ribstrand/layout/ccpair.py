# ==============================================================================
# ribstrand/layout/ccpair.py  Ratioed common-centroid pair with row-end dummies
# ==============================================================================

from typing import Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.layout import draw
from ribstrand.layout.draw import Drawn
from ribstrand.layout.mos import Device, draw_device
from ribstrand.params import PairParams, pair_placement

# ------------------------------------------------------------------------------
# Row block (um)
# ------------------------------------------------------------------------------

UNIT_GAP      = 1.00
SIDE_MARGIN   = 1.00
EDGE_MARGIN   = 0.60
FIRST_TRACK   = 0.60
GATE_TRACK    = 1.18
DUMMY_BAR     = 0.30
JOINER_OFFSET = 0.50

BOTTOM_TRACKS = ("DA", "DB", "SA", "SB")
GATE_TRACKS   = ("GA", "GB")


def bottom_track(index: int) -> Tuple[float, float]:
    top = -FIRST_TRACK - index * draw.TRACK_PITCH
    return top - draw.TRACK_WIDTH, top


def gate_track(height: float, index: int) -> Tuple[float, float]:
    bottom = height + GATE_TRACK + index * draw.TRACK_PITCH
    return bottom, bottom + draw.TRACK_WIDTH


def draw_ccpair(cell, p: PairParams, prefix: str = "ccpair") -> Drawn:
    """Draw the pair into cell, origin at the outline's lower left corner."""
    layout = cell.layout()
    rows = pair_placement(p)
    unit = draw_device(layout, p.kind, p.width, p.length, p.fingers, f"{prefix}_unit")
    h = unit.height

    below = -bottom_track(len(BOTTOM_TRACKS) - 1)[0] + EDGE_MARGIN
    above = gate_track(h, len(GATE_TRACKS) - 1)[1] + EDGE_MARGIN
    block = below + above
    pitch = unit.width + UNIT_GAP
    count = len(rows[0])
    joined = len(rows) > 1
    joiners = len(BOTTOM_TRACKS) + len(GATE_TRACKS)

    devices_right = SIDE_MARGIN + count * pitch - UNIT_GAP
    if joined:
        joiner_x = [devices_right + JOINER_OFFSET + draw.TRACK_WIDTH / 2 + k * draw.TRACK_PITCH
                    for k in range(joiners)]
        width = joiner_x[-1] + draw.TRACK_WIDTH / 2 + SIDE_MARGIN
    else:
        joiner_x = []
        width = devices_right + SIDE_MARGIN
    outline = db.DBox(0, 0, width, len(rows) * block)

    real = [k for k, role in enumerate(rows[0]) if role != "D"]
    track_x1 = SIDE_MARGIN + real[0] * pitch - 0.2
    track_x2 = (joiner_x[-1] + draw.TRACK_WIDTH / 2) if joined else \
        SIDE_MARGIN + real[-1] * pitch + unit.width + 0.2
    ports = {}
    track_y = {}

    for r, roles in enumerate(rows):
        base = r * block + below

        # tracks of this row
        for k, net in enumerate(BOTTOM_TRACKS):
            y1, y2 = bottom_track(k)
            track_y.setdefault(net, []).append((base + y1, base + y2))
        for k, net in enumerate(GATE_TRACKS):
            y1, y2 = gate_track(h, k)
            track_y.setdefault(net, []).append((base + y1, base + y2))
        for net, spans in track_y.items():
            y1, y2 = spans[-1]
            draw.box(cell, kit.METAL2, track_x1, y1, track_x2, y2)
            if r == 0:
                ports[net] = (kit.METAL2, track_x1 + 0.2, (y1 + y2) / 2)

        # units
        for c, role in enumerate(roles):
            x0 = SIDE_MARGIN + c * pitch
            cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(x0, base)))
            if role == "D":
                _tie_dummy(cell, unit, x0, base, r * block, (r + 1) * block)
            else:
                _wire_unit(cell, unit, role, x0, base, h)

    # row joiners
    for k, net in enumerate(BOTTOM_TRACKS + GATE_TRACKS if joined else ()):
        x = joiner_x[k]
        spans = track_y[net]
        draw.box(cell, kit.METAL3, x - draw.TRACK_WIDTH / 2, spans[0][0], x + draw.TRACK_WIDTH / 2, spans[-1][1])
        for y1, y2 in spans:
            draw.via2(cell, x, (y1 + y2) / 2)

    return Drawn(outline, ports)


def _wire_unit(cell, unit: Device, role: str, x0: float, base: float, h: float):
    half = draw.STUB_WIDTH / 2

    # sources and drains down to their tracks
    for k, sx in enumerate(unit.strips):
        net = ("S" if k % 2 == 0 else "D") + role
        y1, y2 = bottom_track(BOTTOM_TRACKS.index(net))
        draw.box(cell, kit.METAL1, x0 + sx - half, base + y1, x0 + sx + half, base + 0.1)
        draw.via1(cell, x0 + sx, base + (y1 + y2) / 2)

    # gate up to its track
    gx = x0 + unit.width / 2
    y1, y2 = gate_track(h, GATE_TRACKS.index("G" + role))
    draw.box(cell, kit.METAL1, gx - half, base + unit.strap_y[0], gx + half, base + y2)
    draw.via1(cell, gx, base + (y1 + y2) / 2)


def _tie_dummy(cell, unit: Device, x0: float, base: float, block_bottom: float, block_top: float):
    half = draw.STUB_WIDTH / 2
    for sx in unit.strips:
        draw.box(cell, kit.METAL1, x0 + sx - half, block_bottom, x0 + sx + half, base + 0.1)
    gx = x0 + unit.width / 2
    draw.box(cell, kit.METAL1, gx - half, base + unit.strap_y[0], gx + half, block_top)

    # The first strip joins the gate strap, so that a dummy between two rows is tied both ways.
    left = x0 + unit.strips[0]
    draw.box(cell, kit.METAL1, left - half, base, left + half, base + unit.strap_y[1])
    draw.box(cell, kit.METAL1, left - half, base + unit.strap_y[0], x0 + unit.strap[0] + 0.1,
             base + unit.strap_y[1])

    # bars on the block edges meet the ring or the next row's dummy
    draw.box(cell, kit.METAL1, x0, block_bottom, x0 + unit.width, block_bottom + DUMMY_BAR)
    draw.box(cell, kit.METAL1, x0, block_top - DUMMY_BAR, x0 + unit.width, block_top)
