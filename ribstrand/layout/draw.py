# ==============================================================================
# ribstrand/layout/draw.py  Shapes, vias, contacts and labels in um
# ==============================================================================

import math
from dataclasses import dataclass
from typing import Dict, Tuple

import klayout.db as db

from ribstrand import kit

# ------------------------------------------------------------------------------
# Rules used by the drawing (um)
# ------------------------------------------------------------------------------

CONT_SIZE   = 0.16
CONT_SPACE  = 0.18
CONT_ENC    = 0.07
VIA_SIZE    = 0.19
TRACK_WIDTH = 0.40
TRACK_PITCH = 0.80
STUB_WIDTH  = 0.30


@dataclass
class Drawn:
    outline: db.DBox
    ports:   Dict[str, Tuple[tuple, float, float]]   # net: (metal, x, y)


GRID = 0.005


def nm(value_um: float) -> int:
    return int(round(value_um * 1000))


def on_grid(value_um: float) -> float:
    """The nearest point of the kit's 5 nm drawing grid, halves rounded up."""
    return math.floor(value_um / GRID + 0.5 + 1e-9) * GRID


def layer(cell, spec):
    return cell.layout().layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    import klayout.db as db
    cell.shapes(layer(cell, spec)).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, spec, x, y, size):
    box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, kit.VIA1, x, y, VIA_SIZE)


def via2(cell, x, y):
    square(cell, kit.VIA2, x, y, VIA_SIZE)


def via3(cell, x, y):
    square(cell, kit.VIA3, x, y, VIA_SIZE)


def label(cell, metal, text, x, y):
    import klayout.db as db
    cell.shapes(layer(cell, kit.TEXT_OF[metal])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def contact_row(cell, x1, x2, y1, y2):
    """Contacts centred along a strip at the kit's pitch, each CONT_ENC inside."""
    horizontal = (x2 - x1) >= (y2 - y1)
    start, stop = (x1, x2) if horizontal else (y1, y2)
    across = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    room = stop - start - 2 * CONT_ENC
    count = int(math.floor((room + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-9))
    if count < 1:
        raise ValueError(f"no room for a contact between {start:.3f} and {stop:.3f} um")
    used = count * CONT_SIZE + (count - 1) * CONT_SPACE

    # Snap the first contact once, so that every pitch stays whole; keep it inside the strip.
    first = on_grid(start + CONT_ENC + (room - used) / 2 + CONT_SIZE / 2)
    if first - CONT_SIZE / 2 < start + CONT_ENC - 1e-9:
        first += GRID
    if first + (count - 1) * (CONT_SIZE + CONT_SPACE) + CONT_SIZE / 2 > stop - CONT_ENC + 1e-9:
        first -= GRID
    for k in range(count):
        along = first + k * (CONT_SIZE + CONT_SPACE)
        if horizontal:
            square(cell, kit.CONT, along, across, CONT_SIZE)
        else:
            square(cell, kit.CONT, across, along, CONT_SIZE)
