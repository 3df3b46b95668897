# ==============================================================================
# ribstrand/layout/ring.py  Guard rings of tap diffusion around a group
# ==============================================================================

import klayout.db as db

from ribstrand import kit
from ribstrand.layout import draw

# ------------------------------------------------------------------------------
# Ring dimensions (um)
# ------------------------------------------------------------------------------

RING_WIDTH  = 0.62
IMPLANT_ENC = 0.03
WELL_ENC    = 0.31


def _frame(cell, spec, inner: db.DBox, width: float):
    outer = inner.enlarged(width, width)
    for x1, y1, x2, y2 in ((outer.left, outer.bottom, outer.right, inner.bottom),
                           (outer.left, inner.top, outer.right, outer.top),
                           (outer.left, inner.bottom, inner.left, inner.top),
                           (inner.right, inner.bottom, outer.right, inner.top)):
        draw.box(cell, spec, x1, y1, x2, y2)


def draw_pring(cell, inner: db.DBox, net: str = "VSS") -> db.DBox:
    """p+ substrate ring whose inner edge is inner; returns its outer edge."""
    _frame(cell, kit.PSD, inner.enlarged(-IMPLANT_ENC, -IMPLANT_ENC), RING_WIDTH + 2 * IMPLANT_ENC)
    return _tap(cell, inner, net)


def draw_nring(cell, inner: db.DBox, net: str = "VDD") -> db.DBox:
    """n+ ring in one n-well that also covers everything inside it; returns the ring's outer edge."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    well = outer.enlarged(WELL_ENC, WELL_ENC)
    draw.box(cell, kit.NWELL, well.left, well.bottom, well.right, well.top)
    return _tap(cell, inner, net)


def _tap(cell, inner: db.DBox, net: str) -> db.DBox:
    width = RING_WIDTH
    _frame(cell, kit.ACTIV, inner, width)
    _frame(cell, kit.METAL1, inner, width)

    # contacts along the centre line, corners with the long sides
    outer = inner.enlarged(width, width)
    mid = width / 2
    gap = draw.CONT_SPACE
    for y in (inner.bottom - mid, inner.top + mid):
        draw.contact_row(cell, outer.left, outer.right, y - mid, y + mid)
    for x in (inner.left - mid, inner.right + mid):
        draw.contact_row(cell, x - mid, x + mid, inner.bottom + gap - draw.CONT_ENC,
                         inner.top - gap + draw.CONT_ENC)

    draw.label(cell, kit.METAL1, net, outer.left + mid, outer.bottom + mid)
    return outer
