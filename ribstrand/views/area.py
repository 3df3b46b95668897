# ==============================================================================
# ribstrand/views/area.py  Area of built cgm_bias by floorplan region
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from typing import Dict, List, Optional, Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.checks.gds import CheckError, read_top, reader_warnings_to_stderr
from ribstrand.layout.cgm_bias import CHANNEL, NMOS_ROWS, PMOS_ROW, RESISTORS
from ribstrand.layout.ring import RING_WIDTH

PREFIX = "part_"

# ------------------------------------------------------------------------------
# Floorplan regions, bottom first
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Plan:
    name:   str
    parts:  Tuple[str, ...] = ()      # bounded by these parts' rings
    labels: Tuple[str, ...] = ()      # or by the Metal3 shapes under these labels
    bound:  str = ""


def _rings(parts) -> str:
    return "bounding box of the rings of " + ", ".join(parts)


PLAN = ((Plan("VSS rail", labels=("VSS",), bound="Metal3 rail under the VSS label"),)
        + tuple(Plan(f"nMOS row {k}", parts=row, bound=_rings(row))
                for k, row in enumerate(NMOS_ROWS, start=1))
        + (Plan("resistor column", parts=RESISTORS, bound=_rings(RESISTORS)),
           Plan("Metal3 channel", labels=CHANNEL,
                bound=f"bounding box of the {len(CHANNEL)} Metal3 tracks under the channel's labels"),
           Plan("pMOS row", parts=PMOS_ROW, bound=_rings(PMOS_ROW)),
           Plan("VDD rail", labels=("VDD",), bound="Metal3 rail under the VDD label")))

EXPECTED   = tuple(name for plan in PLAN for name in plan.parts)
REST       = "rest"
REST_BOUND = ("cell's bounding box less the regions above, which holds the edges and gaps, "
              "the Metal4 drops outside the rings, and wells and implants past the rings")


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------


@dataclass
class Piece:
    name:   str
    box:    Optional[db.Box]       # none for the rest, which is no rectangle
    area:   int                    # dbu2
    bound:  str = ""               # what bounds a region
    rings:  int = 0                # dbu2 of the parts' rings inside a region
    region: str = ""               # where a part stands


@dataclass
class Areas:
    path:    str
    cell:    str
    dbu:     float
    box:     db.Box
    parts:   Dict[str, Piece] = field(default_factory=dict)
    regions: List[Piece] = field(default_factory=list)

    @property
    def total(self) -> int:
        return self.box.area()

    @property
    def summed(self) -> int:
        return sum(r.area for r in self.regions)

    def region(self, name: str) -> Piece:
        return next(r for r in self.regions if r.name == name)


# ------------------------------------------------------------------------------
# Measuring
# ------------------------------------------------------------------------------

def _ring(layout, inst, activ: int) -> db.Box:
    """Outer edge of the part's ring in the top cell, found as the bounding box of its Activ."""
    cell = inst.cell
    box = cell.bbox_per_layer(activ)
    if box.empty():
        raise CheckError(f"{cell.name}: no Activ, so no ring")
    trans = inst.cplx_trans
    if not trans.is_ortho() or abs(trans.mag - 1) > 1e-12:
        raise CheckError(f"{cell.name}: placed at an angle or scaled ({trans})")
    box = trans * box

    # The Activ must close a ring of full width along the box's edge, around a hole; a
    # device's solid diffusion covers the same frame but is no ring.
    width = round(RING_WIDTH / layout.dbu)
    tap = db.Region(cell.begin_shapes_rec(activ)).transformed(trans)
    tap.merge()
    frame = db.Region(box) - db.Region(box.enlarged(-width, -width))
    outer = [p for p in tap.each() if p.bbox() == box and p.holes() > 0]
    if not outer or not (frame - db.Region(outer[0])).is_empty():
        raise CheckError(f"{cell.name}: its Activ does not close a ring {RING_WIDTH} um wide "
                         f"at the edge of its bounding box")
    return box


def _parts(layout, top) -> Dict[str, db.Box]:
    activ = layout.find_layer(*kit.ACTIV)
    if activ is None:
        raise CheckError(f"{top.name}: no Activ layer, so no parts in rings")
    found: Dict[str, db.Box] = {}
    for inst in top.each_inst():
        name = inst.cell.name
        if not name.startswith(PREFIX):
            continue
        part = name[len(PREFIX):]
        if part not in EXPECTED:
            raise CheckError(f"{top.name}: {name} is in no region of the floorplan")
        if part in found or inst.is_regular_array():
            raise CheckError(f"{top.name}: {name} is placed more than once")
        found[part] = _ring(layout, inst, activ)
    missing = [PREFIX + p for p in EXPECTED if p not in found]
    if missing:
        raise CheckError(f"{top.name}: {len(missing)} of {len(EXPECTED)} parts missing "
                         f"({', '.join(missing)})")
    return found


def _labelled(layout, top, texts) -> db.Box:
    """Bounding box of the widest top-cell Metal3 box under each label."""
    metal = layout.find_layer(*kit.METAL3)
    text = layout.find_layer(*kit.METAL3_TXT)
    if metal is None or text is None:
        raise CheckError(f"{top.name}: no Metal3 or no Metal3 labels")
    at = {}
    for shape in top.shapes(text).each():
        if shape.is_text() and shape.text_string in texts:
            at.setdefault(shape.text_string, []).append(shape.text_pos)
    box = db.Box()
    for label in texts:
        if len(at.get(label, [])) != 1:
            raise CheckError(f"{top.name}: {len(at.get(label, []))} Metal3 labels {label}, expected one")
        point = at[label][0]
        under = [s.bbox() for s in top.shapes(metal).each() if s.bbox().contains(point)]
        if not under:
            raise CheckError(f"{top.name}: no Metal3 under the label {label}")
        box += max(under, key=lambda b: (b.width(), b.height()))
    return box


def measure(path) -> Areas:
    """Areas of the parts, the floorplan's regions and the rest; CheckError when it cannot."""
    layout, top = read_top(path)
    if top.bbox().empty():
        raise CheckError(f"{path}: top cell {top.name} holds no shapes")
    rings = _parts(layout, top)
    names = list(rings)
    for k, one in enumerate(names):
        for other in names[k + 1:]:
            if rings[one].overlaps(rings[other]):
                raise CheckError(f"{path}: rings of {PREFIX + one} and {PREFIX + other} overlap")
    areas = Areas(str(path), top.name, layout.dbu, top.bbox())

    for plan in PLAN:
        for part in plan.parts:
            areas.parts[part] = Piece(PREFIX + part, rings[part], rings[part].area(), region=plan.name)
        if plan.parts:
            box = db.Box()
            for part in plan.parts:
                box += rings[part]
            inside = sum(rings[p].area() for p in plan.parts)
        else:
            box = _labelled(layout, top, plan.labels)
            inside = 0
        areas.regions.append(Piece(plan.name, box, box.area(), plan.bound, inside))

    # The rails bound the cell. A part moved past their span grows the bounding box with it,
    # so each region is held within that span rather than within the bounding box.
    frame = areas.region("VSS rail").box + areas.region("VDD rail").box
    span = (f"({frame.left * layout.dbu:.3f}, {frame.bottom * layout.dbu:.3f}) to "
            f"({frame.right * layout.dbu:.3f}, {frame.top * layout.dbu:.3f}) um")
    for one in areas.regions:
        if not frame.contains(one.box.p1) or not frame.contains(one.box.p2):
            raise CheckError(f"{path}: {one.name} reaches outside the cell, past the rails' span of {span}")

    # The regions must tile part of the cell without overlap, or the rest would not be the remainder.
    cell = db.Region(areas.box)
    boxes = list(areas.regions)
    for k, one in enumerate(boxes):
        for other in boxes[k + 1:]:
            if one.box.overlaps(other.box):
                raise CheckError(f"{path}: {one.name} and {other.name} overlap")
    rest = cell - db.Region([r.box for r in boxes])
    areas.regions.append(Piece(REST, None, rest.area(), REST_BOUND))
    if areas.summed != areas.total:
        raise CheckError(f"{path}: regions sum to {areas.summed} dbu2, the cell is {areas.total}")
    return areas


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def _places(dbu: float) -> int:
    """Decimals of one database unit in um."""
    places = 0
    while abs(round(dbu * 10 ** places) - dbu * 10 ** places) > 1e-9:
        places += 1
    return places


def _area_places(values, places: int) -> int:
    """Fewest decimals that print every area, held in dbu2, exactly."""
    unit = 10 ** (2 * places)
    for shown in range(2 * places + 1):
        if all(v * 10 ** shown % unit == 0 for v in values):
            return shown
    return 2 * places


def table(areas: Areas) -> str:
    places = _places(areas.dbu)
    unit = 10 ** (2 * places)
    values = ([p.area for p in areas.parts.values()] + [r.area for r in areas.regions]
              + [r.rings for r in areas.regions] + [areas.total])
    shown = _area_places(values, places)

    def um(value):
        return f"{value * areas.dbu:.{places}f}"

    def um2(value):
        return f"{value / unit:,.{shown}f}"

    def share(value):
        return f"{100 * value / areas.total:.1f} %"

    box = areas.box
    lines = [f"Area of {areas.cell} by region, from {areas.path}", ""]
    lines.append(f"Cell bounding box {um(box.width())} x {um(box.height())} um, "
                 f"from ({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)}) um.")
    lines.append("")

    # parts
    lines.append("Parts, each bounded by the outer edge of its ring")
    head = (f"{'part':<24}{'region':<18}{'x1':>9}{'y1':>9}{'x2':>9}{'y2':>9}"
            f"{'width':>9}{'height':>9}{'area um2':>16}{'share':>9}")
    lines += [head, "-" * len(head)]
    for part in areas.parts.values():
        b = part.box
        lines.append(f"{part.name:<24}{part.region:<18}{um(b.left):>9}{um(b.bottom):>9}{um(b.right):>9}"
                     f"{um(b.top):>9}{um(b.width()):>9}{um(b.height()):>9}{um2(part.area):>16}"
                     f"{share(part.area):>9}")
    rings = sum(p.area for p in areas.parts.values())
    lines.append(f"{'all parts':<96}{um2(rings):>16}{share(rings):>9}")
    lines.append("")

    # regions
    lines.append("Regions of the floorplan, bottom first, which tile the cell's bounding box")
    head = (f"{'region':<18}{'x1':>9}{'y1':>9}{'x2':>9}{'y2':>9}"
            f"{'area um2':>16}{'rings um2':>16}{'between um2':>16}{'share':>9}")
    lines += [head, "-" * len(head)]
    for region in areas.regions:
        if region.box is None:
            corners = f"{'':>36}"
            rings_, between = "", ""
        else:
            b = region.box
            corners = f"{um(b.left):>9}{um(b.bottom):>9}{um(b.right):>9}{um(b.top):>9}"
            rings_ = um2(region.rings) if region.rings else ""
            between = um2(region.area - region.rings) if region.rings else ""
        lines.append(f"{region.name:<18}{corners}{um2(region.area):>16}{rings_:>16}{between:>16}"
                     f"{share(region.area):>9}")
    lines.append("-" * len(head))
    lines.append(f"{'sum of regions':<54}{um2(areas.summed):>16}")
    lines.append(f"{'cell':<54}{um2(areas.total):>16}")
    lines.append("")

    # bounds
    lines.append("Bounds of the regions")
    for region in areas.regions:
        lines.append(f"  {region.name + ':':<18}{region.bound}")
    lines.append("")
    lines.append(f"The sum of the regions equals the cell's bounding box to the database unit "
                 f"({um2(areas.summed)} um2).")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.views.area",
                                     description="Area of a built cgm_bias by floorplan region")
    parser.add_argument("gds", help="built GDS of cgm_bias")
    args = parser.parse_args(argv)
    try:
        with reader_warnings_to_stderr():
            areas = measure(args.gds)
    except CheckError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(table(areas))
    return 0


if __name__ == "__main__":
    sys.exit(main())
