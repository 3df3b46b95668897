# ==============================================================================
# tests/cases/lef_cases.py  Edits of a built cgm_bias for the LEF writer
# ==============================================================================

from pathlib import Path

import klayout.db as db

from ribstrand import kit
from view_cases import _edit


def _texts(layout, top, spec):
    index = layout.find_layer(*spec)
    return [shape for shape in top.shapes(index).each(db.Shapes.STexts)]


def _label(layout, top, name, spec=kit.METAL3_TXT):
    return next(shape for shape in _texts(layout, top, spec) if shape.text.string == name)


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

def without_labels(built: Path, out: Path) -> Path:
    """Every text of the top cell gone."""
    def change(layout, top):
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each(db.Shapes.STexts)):
                shape.delete()
    return _edit(built, out, change)


def without_label(built: Path, out: Path, name: str) -> Path:
    def change(layout, top):
        _label(layout, top, name).delete()
    return _edit(built, out, change)


def label_moved(built: Path, out: Path, name: str, dx: float, dy: float) -> Path:
    def change(layout, top):
        shape = _label(layout, top, name)
        shape.text = shape.text.moved(db.Vector(round(dx / layout.dbu), round(dy / layout.dbu)))
    return _edit(built, out, change)


def label_added(built: Path, out: Path, name: str, x: float, y: float, spec=kit.METAL3_TXT) -> Path:
    def change(layout, top):
        top.shapes(layout.layer(*spec)).insert(db.DText(name, db.DTrans(x, y)))
    return _edit(built, out, change)


# ------------------------------------------------------------------------------
# Whole cell
# ------------------------------------------------------------------------------

def cell_moved(built: Path, out: Path, dx: float, dy: float) -> Path:
    """Shapes and instances of the top cell moved, so that the box no longer starts at 0, 0."""
    def change(layout, top):
        top.transform(db.DTrans(dx, dy))
    return _edit(built, out, change)


def renamed(built: Path, out: Path, name: str) -> Path:
    def change(layout, top):
        top.name = name
    return _edit(built, out, change)
