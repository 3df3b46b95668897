# ==============================================================================
# ribstrand/layout/cells.py  Layouts of the signed-off primitive test cells
# ==============================================================================

import klayout.db as db

from ribstrand import kit
from ribstrand.layout import draw
from ribstrand.layout.ccpair import draw_ccpair
from ribstrand.layout.mos import draw_device
from ribstrand.layout.ring import draw_pring
from ribstrand.testcells import CORE_PAIR, RING_DEVICE


def ccpair_cell(layout, name: str = "ccpair"):
    top = layout.create_cell(name)
    drawn = draw_ccpair(top, CORE_PAIR, prefix=name)
    for net, (metal, x, y) in drawn.ports.items():
        draw.label(top, metal, net, x, y)
    draw_pring(top, drawn.outline, CORE_PAIR.bulk)
    return top


def pring_cell(layout, name: str = "pring"):
    """One small nMOS inside the ring, its terminals brought out on Metal1."""
    top = layout.create_cell(name)
    kind, width, length = RING_DEVICE
    device = draw_device(layout, kind, width, length, 1, f"{name}_device")
    margin = 1.5
    top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(margin, margin)))

    half = draw.STUB_WIDTH / 2
    source, drain = (margin + x for x in device.strips)
    low = margin - 1.0
    for net, x in (("S", source), ("D", drain)):
        draw.box(top, kit.METAL1, x - half, low, x + half, margin + 0.1)
        draw.label(top, kit.METAL1, net, x, low + 0.2)
    gx = margin + device.width / 2
    high = margin + device.strap_y[1] + 0.8
    draw.box(top, kit.METAL1, gx - half, margin + device.strap_y[0], gx + half, high)
    draw.label(top, kit.METAL1, "G", gx, high - 0.2)

    inner = db.DBox(0, 0, margin * 2 + device.width, high + 0.8)
    draw_pring(top, inner, "VSS")
    return top


BUILDERS = {"ccpair": ccpair_cell, "pring": pring_cell}


def write_gds(name: str, path: str) -> None:
    layout = kit.new_layout()
    BUILDERS[name](layout, name)
    layout.write(path)
