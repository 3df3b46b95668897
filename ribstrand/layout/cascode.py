# ==============================================================================
# ribstrand/layout/cascode.py  Bottom device and cascode in one diffusion
# ==============================================================================

from typing import List, Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.layout import draw
from ribstrand.layout.draw import Drawn
from ribstrand.layout.mos import BAR_MIN, pcell_string
from ribstrand.params import CascodeParams, check_cascode

# ------------------------------------------------------------------------------
# Stack geometry (um)
# ------------------------------------------------------------------------------

BAR_NEAR       = 0.40          # poly bar from Activ, clear of the other gates' ends
BAR_FAR        = 0.70
STRAP_NEAR     = 0.42
STRAP_FAR      = 0.68
TRACK_HALF     = 0.20
TRACK_OFFSET   = 0.50          # track centres from the middle of the finger
PAD_WIDTH      = 0.21          # Metal1 under a via on a 0.16 um strip
PAD_HEIGHT     = 0.29
SIDE_MARGIN    = 1.00
END_MARGIN     = 0.60


def stack_roles(fingers: int) -> Tuple[List[str], List[str]]:
    """Gate roles ("B" bottom, "C" cascode) and strip roles ("S", "X", "D"), left to right."""
    gates, strips = [], ["S"]
    for k in range(fingers):
        pair = ["B", "C"] if k % 2 == 0 else ["C", "B"]
        gates += pair
        strips += ["X", "D"] if k % 2 == 0 else ["X", "S"]
    return gates, strips


def _shape(layout, pcell):
    """Gate span and the two strip centres of a one-finger PCell, in um from its origin."""
    dbu = layout.dbu
    gate = [b for b in pcell.shapes(layout.layer(*kit.GATPOLY)).each() if b.is_box()][0].box
    strips = sorted({(b.box.left + b.box.right) / 2 * dbu
                     for b in pcell.shapes(layout.layer(*kit.METAL1)).each() if b.is_box()})
    if len(strips) != 2:
        raise kit.KitError(f"one-finger PCell drew {len(strips)} strips")
    return (gate.left * dbu, gate.right * dbu), strips


def draw_cascode(cell, p: CascodeParams, prefix: str = "cascode") -> Drawn:
    """Draw the stack into cell, origin at the outline's lower left corner."""
    finger = check_cascode(p)
    layout = cell.layout()
    gates, strips = stack_roles(p.fingers)
    lengths = {"B": p.bottom_length, "C": p.cascode_length}
    devices = {role: layout.create_cell(p.kind, "SG13_dev", {"w": pcell_string(finger),
                                                             "l": pcell_string(lengths[role]), "ng": "1"})
               for role in ("B", "C")}
    shapes = {role: _shape(layout, cell_) for role, cell_ in devices.items()}

    h = finger
    y0 = END_MARGIN + BAR_FAR
    first = shapes[gates[0]][1][0]

    # devices sharing their strips
    strip_x = [SIDE_MARGIN + first]
    gate_x = []
    for role in gates:
        (g1, g2), (s1, s2) = shapes[role]
        left = strip_x[-1] - s1
        cell.insert(db.DCellInstArray(devices[role].cell_index(), db.DTrans(left, y0)))
        gate_x.append((left + g1, left + g2))
        strip_x.append(left + s2)

    # gate extensions, bars and straps: bottoms above, cascodes below
    ports = {}
    for role, sign, net in (("B", 1, "GB"), ("C", -1, "GC")):
        spans = [x for x, r in zip(gate_x, gates) if r == role]
        edge = y0 + h if sign > 0 else y0
        for x1, x2 in spans:
            draw.box(cell, kit.GATPOLY, x1, edge, x2, edge + sign * BAR_FAR)
        centre = (spans[0][0] + spans[-1][1]) / 2
        bar_x1 = min(spans[0][0], centre - BAR_MIN / 2)
        bar_x2 = max(spans[-1][1], centre + BAR_MIN / 2)
        near, far = edge + sign * BAR_NEAR, edge + sign * BAR_FAR
        draw.box(cell, kit.GATPOLY, bar_x1, near, bar_x2, far)
        draw.contact_row(cell, bar_x1, bar_x2, min(near, far), max(near, far))
        draw.box(cell, kit.METAL1, bar_x1 + 0.02, edge + sign * STRAP_NEAR, bar_x2 - 0.02, edge + sign * STRAP_FAR)
        ports[net] = (kit.METAL1, centre, edge + sign * (STRAP_NEAR + STRAP_FAR) / 2)

    # source and drain tracks over the fingers
    middle = y0 + h / 2
    for net, y in (("S", middle - TRACK_OFFSET), ("D", middle + TRACK_OFFSET)):
        draw.box(cell, kit.METAL2, strip_x[0] - 0.2, y - TRACK_HALF, strip_x[-1] + 0.2, y + TRACK_HALF)
        for x in (x for x, r in zip(strip_x, strips) if r == net):
            draw.box(cell, kit.METAL1, x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
            draw.via1(cell, x, y)
        ports[net] = (kit.METAL2, strip_x[0], y)

    width = strip_x[-1] + first + SIDE_MARGIN
    height = y0 + h + BAR_FAR + END_MARGIN
    return Drawn(db.DBox(0, 0, width, height), ports)
