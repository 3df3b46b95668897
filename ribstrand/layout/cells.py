# ==============================================================================
# ribstrand/layout/cells.py  Layouts of the signed-off primitive test cells
# ==============================================================================

import klayout.db as db

from ribstrand import kit
from ribstrand.layout import draw
from ribstrand.layout.cascode import draw_bank, draw_cascode
from ribstrand.layout.ccpair import draw_ccpair
from ribstrand.layout.cgm_bias import draw_cgm_bias
from ribstrand.layout.mos import draw_device
from ribstrand.layout.rarray import draw_rarray
from ribstrand.layout.ring import draw_nring, draw_pring
from ribstrand.testcells import (APART_STACK, CORE_PAIR, MIRROR_PAIR, NARROW_STACK, RING_DEVICE, RS_ARRAY,
                                 SINK_STACK, SMALL_BANK, SWITCH_STACK, TWO_ROW_PAIR)


def _labelled(top, drawn, ring, net):
    for name, (metal, x, y) in drawn.ports.items():
        draw.label(top, metal, name, x, y)
    ring(top, drawn.outline, net)
    return top


def ccpair_cell(layout, name: str = "ccpair"):
    top = layout.create_cell(name)
    drawn = draw_ccpair(top, CORE_PAIR, prefix=name)
    for net, (metal, x, y) in drawn.ports.items():
        draw.label(top, metal, net, x, y)
    draw_pring(top, drawn.outline, CORE_PAIR.bulk)
    return top


def nring_cell(layout, name: str = "nring"):
    top = layout.create_cell(name)
    return _labelled(top, draw_ccpair(top, MIRROR_PAIR, prefix=name), draw_nring, MIRROR_PAIR.bulk)


def cascode_cell(layout, name: str = "cascode"):
    top = layout.create_cell(name)
    return _labelled(top, draw_cascode(top, SINK_STACK, prefix=name), draw_pring, SINK_STACK.bulk)


def ccpair_two_rows_cell(layout, name: str = "ccpair_two_rows"):
    top = layout.create_cell(name)
    return _labelled(top, draw_ccpair(top, TWO_ROW_PAIR, prefix=name), draw_pring, TWO_ROW_PAIR.bulk)


def cascode_narrow_cell(layout, name: str = "cascode_narrow"):
    top = layout.create_cell(name)
    return _labelled(top, draw_cascode(top, NARROW_STACK, prefix=name), draw_pring, NARROW_STACK.bulk)


def cascode_apart_cell(layout, name: str = "cascode_apart"):
    top = layout.create_cell(name)
    return _labelled(top, draw_cascode(top, APART_STACK, prefix=name), draw_pring, APART_STACK.bulk)


def bank_cell(layout, name: str = "bank"):
    top = layout.create_cell(name)
    return _labelled(top, draw_bank(top, SMALL_BANK, prefix=name), draw_nring, SMALL_BANK.bulk)


def switch_cell(layout, name: str = "switch"):
    top = layout.create_cell(name)
    return _labelled(top, draw_cascode(top, SWITCH_STACK, prefix=name), draw_pring, SWITCH_STACK.bulk)


def rarray_cell(layout, name: str = "rarray"):
    top = layout.create_cell(name)
    return _labelled(top, draw_rarray(top, RS_ARRAY, prefix=name), draw_pring, "VSS")


def cgm_bias_cell(layout, name: str = "cgm_bias"):
    top = layout.create_cell(name)
    draw_cgm_bias(top)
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


BUILDERS = {
    "ccpair":          ccpair_cell,
    "pring":           pring_cell,
    "cascode":         cascode_cell,
    "rarray":          rarray_cell,
    "nring":           nring_cell,
    "ccpair_two_rows": ccpair_two_rows_cell,
    "cascode_narrow":  cascode_narrow_cell,
    "cascode_apart":   cascode_apart_cell,
    "bank":            bank_cell,
    "switch":          switch_cell,
    "cgm_bias":        cgm_bias_cell,
}


def write_gds(name: str, path: str) -> None:
    layout = kit.new_layout()
    BUILDERS[name](layout, name)
    layout.write(path)
