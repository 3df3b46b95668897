# ==============================================================================
# ribstrand/layout/mos.py  One SG13_dev MOS with its gate strap
# ==============================================================================

from dataclasses import dataclass
from typing import List, Tuple

from ribstrand import kit
from ribstrand.layout import draw
from ribstrand.params import check_finger, check_length

# ------------------------------------------------------------------------------
# Gate strap above the active end (um from the top of Activ)
# ------------------------------------------------------------------------------

BAR_BOTTOM   = 0.30
BAR_TOP      = 0.60
STRAP_BOTTOM = 0.32
STRAP_TOP    = 0.58
BAR_MIN      = 0.40         # keeps the strap over Metal1's least area


@dataclass
class Device:
    cell:    object
    width:   float                   # Activ, x
    height:  float                   # Activ, y (one finger's width)
    strips:  List[float]             # source and drain strip centres, left to right
    strap:   Tuple[float, float]     # gate strap Metal1, x1 and x2
    strap_y: Tuple[float, float]


def pcell_string(value_um: float) -> str:
    return f"{value_um:.6g}u"


def draw_device(layout, kind: str, width: float, length: float, fingers: int, name: str) -> Device:
    """A PCell device wrapped with a contacted poly bar and Metal1 strap over its top."""
    check_length(length)
    check_finger(width, fingers)
    pcell = layout.create_cell(kind, "SG13_dev",
                               {"w": pcell_string(width), "l": pcell_string(length), "ng": str(fingers)})
    if pcell is None:
        raise kit.KitError(f"SG13_dev gave no {kind} PCell")

    activ = pcell.bbox_per_layer(layout.layer(*kit.ACTIV))
    dbu = layout.dbu
    height = activ.height() * dbu
    gates = sorted({(b.left * dbu, b.right * dbu)
                    for b in _boxes(pcell, layout.layer(*kit.GATPOLY))})
    strips = sorted({(b.left + b.right) / 2 * dbu
                     for b in _boxes(pcell, layout.layer(*kit.METAL1))})
    if len(gates) != fingers or len(strips) != fingers + 1:
        raise kit.KitError(f"{kind} PCell drew {len(gates)} gates and {len(strips)} strips for {fingers} fingers")

    cell = layout.create_cell(name)
    import klayout.db as db
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

    # gate extensions and bar
    for x1, x2 in gates:
        draw.box(cell, kit.GATPOLY, x1, height, x2, height + BAR_TOP)
    centre = (gates[0][0] + gates[-1][1]) / 2
    bar_x1 = min(gates[0][0], centre - BAR_MIN / 2)
    bar_x2 = max(gates[-1][1], centre + BAR_MIN / 2)
    draw.box(cell, kit.GATPOLY, bar_x1, height + BAR_BOTTOM, bar_x2, height + BAR_TOP)

    # contacts and strap
    draw.contact_row(cell, bar_x1, bar_x2, height + BAR_BOTTOM, height + BAR_TOP)
    strap = (bar_x1 + 0.02, bar_x2 - 0.02)
    strap_y = (height + STRAP_BOTTOM, height + STRAP_TOP)
    draw.box(cell, kit.METAL1, strap[0], strap_y[0], strap[1], strap_y[1])

    return Device(cell, activ.width() * dbu, height, strips, strap, strap_y)


def _boxes(cell, layer_index):
    return [s.box for s in cell.shapes(layer_index).each() if s.is_box()]
