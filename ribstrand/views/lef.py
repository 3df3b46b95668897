# ==============================================================================
# ribstrand/views/lef.py  LEF abstract of a built block
# ==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.checks.gds import CheckError, read_top, reader_warnings_to_stderr
from ribstrand.layout.cgm_bias import OUTPUTS

GENERATOR = "python -m ribstrand.views.lef"

# ------------------------------------------------------------------------------
# Metals by their names in the kit's technology LEF, bottom first
# ------------------------------------------------------------------------------

METALS = (("Metal1",    kit.METAL1),
          ("Metal2",    kit.METAL2),
          ("Metal3",    kit.METAL3),
          ("Metal4",    kit.METAL4),
          ("Metal5",    kit.METAL5),
          ("TopMetal1", kit.TOPMETAL1),
          ("TopMetal2", kit.TOPMETAL2))

# ------------------------------------------------------------------------------
# Ports of each block, in the order of its schematic's subcircuit
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Port:
    name:      str
    direction: str
    use:       str


PORTS = {
    "cgm_bias": (Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND"), Port("PD", "INPUT", "SIGNAL"))
                + tuple(Port(net, "OUTPUT", "SIGNAL") for net in OUTPUTS),
}

# ------------------------------------------------------------------------------
# Abstract
# ------------------------------------------------------------------------------

NM = 0.001      # um a unit of the abstract


@dataclass
class Pin:
    port:   Port
    shapes: List[Tuple[str, List[db.Polygon]]] = field(default_factory=list)    # (layer, pieces) a PORT


@dataclass
class Abstract:
    name:         str
    box:          db.Box                       # in nm
    pins:         List[Pin]
    obstructions: List[Tuple[str, List[db.Polygon]]]


def _pieces(region: db.Region) -> List[db.Polygon]:
    """Rectangles where the metal is Manhattan, in a fixed order."""
    pieces = list(region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
    return sorted(pieces, key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right,
                                         [(q.x, q.y) for q in p.each_point_hull()]))


def _at(point: db.Point) -> str:
    return f"({point.x * NM:.3f}, {point.y * NM:.3f})"


def _labels(layout, top, scale) -> Dict[str, List[Tuple[str, db.Point]]]:
    """Texts of the top cell by the metal they lie on; any datatype of a metal's number counts."""
    numbers = {spec[0]: name for name, spec in METALS}
    found: Dict[str, List[Tuple[str, db.Point]]] = {name: [] for name, _ in METALS}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in numbers:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found[numbers[info.layer]].append((text.string, scale * text.position()))
    return found


def build(gds) -> Abstract:
    """The abstract of the GDS's top cell; CheckError where the cell cannot give one."""
    layout, top = read_top(gds)
    if top.name not in PORTS:
        raise CheckError(f"{gds}: no ports are known for the top cell {top.name} (known: {', '.join(PORTS)})")
    ports = PORTS[top.name]
    scale = db.ICplxTrans(layout.dbu / NM)

    box = top.bbox().transformed(scale)
    if box.empty():
        raise CheckError(f"{gds}: top cell {top.name} holds no shapes")

    metal: Dict[str, db.Region] = {}
    for name, spec in METALS:
        region = db.Region()
        index = layout.find_layer(*spec)
        if index is not None:
            region.insert(top.begin_shapes_rec(index), scale)
        metal[name] = region.merged()
    labels = _labels(layout, top, scale)

    # shapes under each label
    under: Dict[str, List[Tuple[str, db.Point, db.Polygon]]] = {name: [] for name, _ in METALS}
    for layer, texts in labels.items():
        for text, point in texts:
            polygon = next((p for p in metal[layer].each() if p.inside(point)), None)
            under[layer].append((text, point, polygon))

    # pins
    pins: List[Pin] = []
    missing = []
    for port in ports:
        found = [(layer, point, polygon) for layer, entries in under.items()
                 for text, point, polygon in entries if text == port.name]
        if not found:
            missing.append(port.name)
            continue
        for layer, point, polygon in found:
            if polygon is None:
                raise CheckError(f"{gds}: the label {port.name} at {_at(point)} lies on no {layer}")
            others = sorted({text for text, _, shape in under[layer]
                             if shape is not None and shape == polygon and text != port.name})
            if others:
                raise CheckError(f"{gds}: the {layer} shape under {port.name} at {_at(point)} "
                                 f"also carries {', '.join(others)}")

        # A pin is the whole merged shape under its label, on that label's metal alone.
        order = [name for name, _ in METALS]
        shapes = sorted({(layer, polygon) for layer, _, polygon in found},
                        key=lambda pair: (order.index(pair[0]), pair[1].bbox().bottom, pair[1].bbox().left))
        pins.append(Pin(port, [(layer, _pieces(db.Region(polygon))) for layer, polygon in shapes]))
    if missing:
        raise CheckError(f"{gds}: no label in the top cell {top.name} names the port"
                         f"{'s' if len(missing) > 1 else ''} {', '.join(missing)}")

    # obstructions
    obstructions = []
    for name, _ in METALS:
        held = db.Region()
        for pin in pins:
            for layer, pieces in pin.shapes:
                if layer == name:
                    held.insert(pieces)
        rest = metal[name] - held
        if not rest.is_empty():
            obstructions.append((name, _pieces(rest)))
    return Abstract(top.name, box, pins, obstructions)


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def _um(value: int) -> str:
    return f"{value * NM:.3f}"


def _shape(polygon: db.Polygon) -> str:
    if polygon.is_box():
        b = polygon.bbox()
        return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"
    points = " ".join(f"{_um(p.x)} {_um(p.y)}" for p in polygon.each_point_hull())
    return f"POLYGON {points} ;"


def text(abstract: Abstract) -> str:
    box = abstract.box
    lines = [f"# Written by {GENERATOR} from the built GDS of {abstract.name}; do not edit by hand.",
             "VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {abstract.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {abstract.name} 0.000 0.000 ;",
             f"  ORIGIN {_um(-box.left)} {_um(-box.bottom)} ;",
             f"  SIZE {_um(box.width())} BY {_um(box.height())} ;"]

    # pins
    for pin in abstract.pins:
        lines += [f"  PIN {pin.port.name}",
                  f"    DIRECTION {pin.port.direction} ;",
                  f"    USE {pin.port.use} ;"]
        for layer, pieces in pin.shapes:
            lines += ["    PORT", f"      LAYER {layer} ;"]
            lines += [f"        {_shape(p)}" for p in pieces]
            lines += ["    END"]
        lines += [f"  END {pin.port.name}"]

    # obstructions
    if abstract.obstructions:
        lines += ["  OBS"]
        for layer, pieces in abstract.obstructions:
            lines += [f"    LAYER {layer} ;"]
            lines += [f"      {_shape(p)}" for p in pieces]
        lines += ["  END"]
    lines += [f"END {abstract.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds, out) -> Abstract:
    """Write the abstract of the GDS to out; on failure no file is left there."""
    out = Path(out)
    if out.exists():
        out.unlink()
    abstract = build(gds)
    if not out.parent.is_dir():
        raise CheckError(f"{out}: no folder {out.parent}")
    part = out.with_name(out.name + ".part")
    part.write_text(text(abstract))
    os.replace(part, out)
    return abstract


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the LEF abstract of a built block")
    parser.add_argument("gds", help="built GDS with one top cell")
    parser.add_argument("lef", help="LEF file to write")
    args = parser.parse_args(argv)
    try:
        with reader_warnings_to_stderr():
            abstract = write(args.gds, args.lef)
    except CheckError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    pieces = sum(len(p) for pin in abstract.pins for _, p in pin.shapes)
    blocked = sum(len(p) for _, p in abstract.obstructions)
    print(f"wrote {args.lef} from {args.gds}: {len(abstract.pins)} pins in {pieces} shapes, "
          f"{blocked} obstructions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
