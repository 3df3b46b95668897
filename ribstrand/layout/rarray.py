# ==============================================================================
# ribstrand/layout/rarray.py  rppd segments in series with end dummies
# ==============================================================================

from typing import List, Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.layout import draw
from ribstrand.layout.draw import Drawn
from ribstrand.layout.mos import pcell_string
from ribstrand.params import ArrayParams, check_array

SIDE_MARGIN = 1.0
END_MARGIN  = 1.0
TIE_WIDTH   = 0.30


def roles(p: ArrayParams) -> List[str]:
    """Segment roles left to right, "R" in the series chain and "D" for a dummy."""
    return ["D"] * p.dummies + ["R"] * p.segments + ["D"] * p.dummies


def draw_rarray(cell, p: ArrayParams, prefix: str = "rarray") -> Drawn:
    """Draw the array into cell, origin at the outline's lower left corner."""
    check_array(p)
    layout = cell.layout()
    segment = layout.create_cell("rppd", "SG13_dev", {"w": pcell_string(p.width), "l": pcell_string(p.length)})
    if segment is None:
        raise kit.KitError("SG13_dev gave no rppd PCell")
    dbu = layout.dbu
    pads = sorted((b.box for b in segment.shapes(layout.layer(*kit.METAL1)).each() if b.is_box()),
                  key=lambda b: b.bottom)
    if len(pads) != 2:
        raise kit.KitError(f"rppd PCell drew {len(pads)} Metal1 heads")
    low = db.DBox(pads[0].left * dbu, pads[0].bottom * dbu, pads[0].right * dbu, pads[0].top * dbu)
    high = db.DBox(pads[1].left * dbu, pads[1].bottom * dbu, pads[1].right * dbu, pads[1].top * dbu)
    outline_box = segment.dbbox()

    pitch = p.width + p.spacing
    y0 = END_MARGIN - outline_box.bottom
    order = roles(p)
    chain = [k for k, r in enumerate(order) if r == "R"]
    ports = {}

    for k, role in enumerate(order):
        x = SIDE_MARGIN + k * pitch
        cell.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(x, y0)))
        if role == "D":
            # one strap ties both heads to the outline's bottom edge
            centre = x + low.center().x
            draw.box(cell, kit.METAL1, centre - TIE_WIDTH / 2, 0.0, centre + TIE_WIDTH / 2, y0 + high.top)

    # heads joined alternately top and bottom
    for n, (a, b) in enumerate(zip(chain, chain[1:])):
        head = high if n % 2 == 0 else low
        xa = SIDE_MARGIN + a * pitch
        xb = SIDE_MARGIN + b * pitch
        draw.box(cell, kit.METAL1, xa + head.left, y0 + head.bottom, xb + head.right, y0 + head.top)

    first, last = chain[0], chain[-1]
    end_head = low if len(chain) % 2 == 0 else high
    ports["A"] = (kit.METAL1, SIDE_MARGIN + first * pitch + low.center().x, y0 + low.center().y)
    ports["B"] = (kit.METAL1, SIDE_MARGIN + last * pitch + end_head.center().x, y0 + end_head.center().y)

    width = SIDE_MARGIN * 2 + len(order) * pitch - p.spacing
    height = y0 + outline_box.top + END_MARGIN
    return Drawn(db.DBox(0, 0, width, height), ports)
