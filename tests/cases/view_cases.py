# ==============================================================================
# tests/cases/view_cases.py  Test layouts for the picture and area views
# ==============================================================================

from pathlib import Path

import klayout.db as db

from ribstrand import kit
from ribstrand.layout.ring import RING_WIDTH

GRID     = 0.005          # one grid step, um
HIDDEN   = (63, 63)       # a layer that the picture does not show
GARBLED  = bytes(range(256)) * 8


# ------------------------------------------------------------------------------
# Files the views cannot use
# ------------------------------------------------------------------------------

def write_unusable(folder: Path) -> dict:
    """Paths by name: absent, zero bytes, garbled, a top cell without shapes."""
    paths = {name: folder / f"{name}.gds" for name in ("absent", "zero_bytes", "garbled", "no_shapes")}
    paths["zero_bytes"].write_bytes(b"")
    paths["garbled"].write_bytes(GARBLED)
    layout = db.Layout()
    layout.create_cell("blank")
    layout.write(str(paths["no_shapes"]))
    return paths


def write_hidden_only(path: Path) -> Path:
    """One box on a layer that the picture leaves out."""
    layout = db.Layout()
    top = layout.create_cell("hidden")
    top.shapes(layout.layer(*HIDDEN)).insert(db.DBox(0, 0, 10, 4))
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Edits of a built cgm_bias
# ------------------------------------------------------------------------------

def _edit(built: Path, out: Path, change) -> Path:
    layout = db.Layout()
    layout.read(str(built))
    change(layout, layout.top_cell())
    layout.write(str(out))
    return out


def _instance(top, name):
    return next(i for i in top.each_inst() if i.cell.name == name)


def without_part(built: Path, out: Path, name: str) -> Path:
    """The part's instance and its cells gone, so that one top cell stays."""
    def change(layout, top):
        inst = _instance(top, name)
        index = inst.cell_index
        inst.delete()
        layout.prune_cell(index, -1)
    return _edit(built, out, change)


def ring_cleared(built: Path, out: Path, name: str) -> Path:
    """The part's own Activ removed, which is its ring; the devices' Activ stays in their cells."""
    def change(layout, top):
        layout.cell(name).shapes(layout.layer(*kit.ACTIV)).clear()
    return _edit(built, out, change)


def part_moved(built: Path, out: Path, name: str, dx: float = 0.0, dy: float = 0.0) -> Path:
    def change(layout, top):
        inst = _instance(top, name)
        inst.transform(db.DTrans(dx, dy))
    return _edit(built, out, change)


def extra_part(built: Path, out: Path, name: str) -> Path:
    """A stray part cell, ringed, placed at the lower left of the cell."""
    def change(layout, top):
        cell = layout.create_cell(name)
        frame(cell, db.DBox(0, 0, 4, 4), RING_WIDTH)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, 0)))
    return _edit(built, out, change)


# ------------------------------------------------------------------------------
# Small layouts
# ------------------------------------------------------------------------------

def frame(cell, outer: db.DBox, width: float) -> None:
    """A closed Activ ring of the width given inside outer."""
    region = db.Region(outer.to_itype(cell.layout().dbu)) - \
        db.Region(outer.enlarged(-width, -width).to_itype(cell.layout().dbu))
    cell.shapes(cell.layout().layer(*kit.ACTIV)).insert(region)


def ringed(width: float):
    """Layout, top cell and the instance of one part ringed in Activ of the width given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    part = layout.create_cell("part_rs")
    frame(part, db.DBox(0, 0, 10, 6), width)
    inst = top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(20, 5))))
    return layout, top, inst


def labelled(pad_first: bool):
    """A Metal3 label on both a pad and a track, the two inserted in the order asked."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal = top.shapes(layout.layer(*kit.METAL3))
    pad = db.DBox(4.8, -0.2, 5.2, 0.2)
    track = db.DBox(1.0, -0.15, 30.0, 0.15)
    for box in ((pad, track) if pad_first else (track, pad)):
        metal.insert(box)
    top.shapes(layout.layer(*kit.METAL3_TXT)).insert(db.DText("A", db.DTrans(5.0, 0.0)))
    return layout, top, track
