# ==============================================================================
# ribstrand/checks/ring.py  Guard ring closure, implant and enclosure on GDS
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from typing import Dict, List, Optional, Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.checks.gds import CheckError, read_top, region, report, um

# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------


@dataclass
class RingResult:
    path:     str
    passed:   bool
    findings: List[str] = field(default_factory=list)    # reasons for a failure
    notes:    List[str] = field(default_factory=list)    # what was found and judged

    def line(self) -> str:
        words = "; ".join(self.findings if self.findings else self.notes)
        return f"{'PASS' if self.passed else 'FAIL'} {self.path}: {words}"


@dataclass(frozen=True)
class RingKind:
    gate: str      # device named in the words, "nMOS"
    tap:  str      # ring named in the words, "p+"


NMOS = RingKind("nMOS", "p+")
PMOS = RingKind("pMOS", "n+")


# ------------------------------------------------------------------------------
# Judging one kind
# ------------------------------------------------------------------------------


def _position(layout, box: db.Box) -> str:
    centre = box.center()
    return f"({um(layout, centre.x):.3f}, {um(layout, centre.y):.3f}) um"


def _extent(layout, box: db.Box) -> str:
    return (f"({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f}) to "
            f"({um(layout, box.right):.3f}, {um(layout, box.top):.3f}) um")


def _plural(count: int, word: str) -> str:
    return f"{count} {word}" + ("" if count == 1 else "s")


def judge(layout, kind: RingKind, gates: db.Region, taps: db.Region, result: RingResult) -> None:
    """Add to result whether every gate of kind sits in the hole of a closed tap ring."""
    gates = gates.dup()
    gates.merge()
    if gates.is_empty():
        result.notes.append(f"no {kind.gate} gate, no {kind.tap} ring needed")
        return
    shapes = sorted(gates.each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y))

    # Diffusion that meets only at a corner point does not conduct, so such a ring stays open.
    taps = taps.dup()
    taps.min_coherence = True
    taps.merge()
    if taps.is_empty():
        result.findings.append(f"missing: {_plural(len(shapes), kind.gate + ' gate')} "
                               f"and no {kind.tap} tap")
        return

    # holes of the closed rings
    rings = [p for p in taps.each() if p.holes() > 0]
    loose = [p.bbox() for p in taps.each() if p.holes() == 0]
    if not rings:
        widest = max(loose, key=lambda b: b.width() + b.height())
        result.findings.append(f"open: {_plural(len(loose), kind.tap + ' tap shape')} "
                               f"with no closed loop, the largest spans {_extent(layout, widest)}")
        return
    holes = db.Region()
    for ring in rings:
        for k in range(ring.holes()):
            holes.insert(db.Polygon(list(ring.each_point_hole(k))))

    # gates outside every hole
    enclosed = 0
    for shape in shapes:
        if not db.Region(shape).inside(holes).is_empty():
            enclosed += 1
            continue
        box = shape.bbox()
        words = f"outside: {kind.gate} gate at {_position(layout, box)} is in no closed {kind.tap} ring"
        if any(tap.contains(box.center()) for tap in loose):
            words += f", within the outline of an open {kind.tap} tap"
        result.findings.append(words)
    result.notes.append(f"{_plural(enclosed, kind.gate + ' gate')} inside "
                        f"{_plural(len(rings), 'closed ' + kind.tap + ' ring')}")


# ------------------------------------------------------------------------------
# Finding every drawn ring
# ------------------------------------------------------------------------------

REACH_UM = 0.10    # Metal1 this near tap diffusion counts as lying on it
LINED    = 0.5     # share of a Metal1 loop's inner edge that tap diffusion must line
CLOSE_UM = 1.00    # tap diffusion ends this near each other face across a cut
SIDES    = 3       # sides of a device or space that open taps lie on to be its ring
RAYS     = ("left", "bottom", "right", "top")

# By the kit's least widths and spaces, a ring opened for a poly wire keeps its ends 0.27 um apart
# and one opened for a Metal1 wire 0.52 um. A wider cut is found by SIDES alone, since a tap bent
# round a corner lies on two sides of what it passes. A ring cut at two corners falls into two
# such taps, which may lie any distance apart, so open taps are grouped by what they surround.
# The tap nearest a device or space on each side, anywhere across its width, belongs to its ring,
# and a closed ring in between hides the taps beyond it. The words of a finding name the sides
# that the centre lines of the device or space cross without meeting a tap.


@dataclass
class DrawnRing:
    diffusion: db.Region                                   # tap diffusion outside gates
    inside:    db.Region                                   # what the ring encloses
    gaps:      List[db.Box] = field(default_factory=list)  # outer edge closed by Metal1 alone
    cuts:      List[db.Box] = field(default_factory=list)  # cut through diffusion and Metal1 alike
    unclosed:  str = ""                                    # how a tap round a device stays open


def _holes(polygon: db.Polygon) -> db.Region:
    holes = db.Region()
    for k in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(k))))
    return holes


def _coherent(region: db.Region) -> db.Region:
    region = region.dup()
    region.min_coherence = True
    region.merge()
    return region


def _boxes(region: db.Region) -> List[db.Box]:
    return sorted((piece.bbox() for piece in region.each()), key=lambda b: (b.center().x, b.center().y))


def _encloses(region: db.Region, inside: db.Region) -> bool:
    around = db.Region()
    for polygon in _coherent(region).each():
        around += _holes(polygon)
    return (inside - around).is_empty()


def _point(layout, point: db.Point) -> str:
    return f"({um(layout, point.x):.3f}, {um(layout, point.y):.3f}) um"


def _kissing(region: db.Region) -> List[db.Point]:
    """Corner points where the pieces of region meet without an edge in common."""
    pieces = [db.Region(piece).sized(1) for piece in _coherent(region).each()]
    points = []
    for k, first in enumerate(pieces):
        for second in pieces[k + 1:]:
            points += [common.bbox().center() for common in (first & second).each()]
    return sorted(points, key=lambda p: (p.x, p.y))


def _open_loops(layout, free: db.Region, metal: db.Region):
    """Tap loops left open under a Metal1 bridge or at a short cut, and the taps in no loop."""
    if free.is_empty():
        return [], []

    # A bridge is Metal1 off the diffusion that lands on it in two places or more.
    off = _coherent(metal.overlapping(free) - free)
    landing = free.sized(1)
    bridges = db.Region([piece for piece in off.each() if (db.Region(piece) & landing).merged().count() >= 2])
    loop = _coherent(free + bridges)

    # Closing by half of CLOSE_UM from each side joins ends up to CLOSE_UM apart. The plain merge
    # joins shapes that meet at a corner point, so a ring that only kisses itself is found as cut.
    reach = round(CLOSE_UM / 2 / layout.dbu)
    closed = loop.sized(reach).sized(-reach).merged(False, 0)

    # A hole counts when the diffusion lines more than LINED of its edge.
    lined = free.sized(round(REACH_UM / layout.dbu))
    rings, rest = [], []
    for part in closed.each():
        inside = db.Region()
        for hole in _holes(part).each():
            hole = db.Region(hole)
            edge = hole.sized(1) - hole
            if (edge & lined).area() > LINED * edge.area():
                inside += hole
        if inside.is_empty():
            rest.append(part)
            continue

        # openings on the outer edge, or anywhere when none reaches it
        area = db.Region(part)
        hull = db.Region(db.Polygon(list(part.each_point_hull())))
        rim = (hull - hull.sized(-1)) - free
        walls = loop & area
        bridged = walls - free
        gaps = bridged.interacting(rim)
        cuts = db.Region()
        unclosed = ""
        if not _encloses(walls, inside):
            fills = _coherent(area - loop)
            cuts = fills.interacting(rim).interacting(inside.sized(1))
            cuts = fills if cuts.is_empty() else cuts
            if cuts.is_empty():
                unclosed = "meets itself only at corner points, " + " and ".join(
                    _point(layout, point) for point in _kissing(walls))
        elif gaps.is_empty():
            gaps = bridged
        rings.append(DrawnRing(free & area, inside, _boxes(gaps), _boxes(cuts), unclosed))
    return rings, rest


def _ray(box: db.Box, centre: db.Point, side: str) -> db.Region:
    """A line one unit wide from centre to the edge of box, towards side."""
    x, y = centre.x, centre.y
    ends = {"left":   db.Box(box.left, y, x, y + 1),
            "bottom": db.Box(x, box.bottom, x + 1, y),
            "right":  db.Box(x, y, box.right, y + 1),
            "top":    db.Box(x, y, x + 1, box.top)}
    return db.Region(ends[side])


def _by_centre(region: db.Region) -> List[db.Polygon]:
    return sorted(region.each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y))


def _facing(box: db.Box, bounds: db.Box, side: str) -> db.Box:
    """The strip from one side of box out to bounds, as wide as that side."""
    strips = {"left":   db.Box(bounds.left, box.bottom, box.left, box.top),
              "bottom": db.Box(box.left, bounds.bottom, box.right, box.bottom),
              "right":  db.Box(box.right, box.bottom, bounds.right, box.top),
              "top":    db.Box(box.left, box.top, box.right, bounds.top)}
    return strips[side]


def _nearest(box: db.Box, bounds: db.Box, walls) -> Dict[str, Tuple[Optional[int], int]]:
    """For each side of box, the wall nearest it within the facing strip and that wall's near edge.

    walls holds (index, region) pairs, with index None for the diffusion of a closed ring, which
    hides whatever open tap lies behind it.
    """
    found = {}
    for side in RAYS:
        strip = _facing(box, bounds, side)
        if strip.empty() or strip.area() == 0:
            continue
        for index, wall in walls:
            if not wall.bbox().overlaps(strip):
                continue
            common = (wall & db.Region(strip)).bbox()
            if common.empty() or common.area() == 0:
                continue
            edge = {"left": common.right, "bottom": common.top,
                    "right": common.left, "top": common.bottom}[side]
            distance = {"left": box.left - edge, "bottom": box.bottom - edge,
                        "right": edge - box.right, "top": edge - box.top}[side]
            if side not in found or distance < found[side][2]:
                found[side] = (index, edge, distance)
    return {side: (index, edge) for side, (index, edge, _) in found.items()}


def _between(taps: db.Region, bounds: db.Box) -> db.Region:
    """Where open tap lies on both sides, left and right or below and above, outside the taps."""
    def swept(dx, dy):
        return taps.minkowski_sum(db.Edge(0, 0, dx, dy)) & db.Region(bounds)
    across = swept(bounds.width(), 0) & swept(-bounds.width(), 0)
    upright = swept(0, bounds.height()) & swept(0, -bounds.height())
    return (across + upright).merged() - taps


def _inner(box: db.Box, facing) -> db.Box:
    """box grown on each faced side to the near edge of the tap there."""
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    for side, (_, edge) in facing.items():
        if side == "left":
            left = edge
        elif side == "bottom":
            bottom = edge
        elif side == "right":
            right = edge
        else:
            top = edge
    return db.Box(left, bottom, right, top)


def _wrapping(layout, taps, bodies: db.Region, closed: List[DrawnRing]) -> List[DrawnRing]:
    """Open taps, alone or together, that lie on SIDES sides or more of a device or of a space they enclose."""
    if not taps:
        return []
    least = round(CLOSE_UM / layout.dbu)
    every = db.Region(taps).merged(False, 0)
    held = db.Region()
    walls = [(index, db.Region(tap)) for index, tap in enumerate(taps)]
    for ring in closed:
        held += ring.diffusion + ring.inside
        walls.append((None, ring.diffusion))
    held.merge()
    bounds = (every + bodies + held).bbox().enlarged(1, 1)

    # devices and spaces outside every closed ring
    near = (bodies - every).merged()
    devices = [piece for piece in _by_centre(near) if (db.Region(piece) - held).area() > 0]
    spaces = _by_centre(_between(every, bounds) - held)

    # devices first, so that a ring is named by what it guards
    targets = []
    for piece in devices:
        box = piece.bbox()
        targets.append(("device", box, db.Region(piece), _nearest(box, bounds, walls)))

    # A space no wider or taller than CLOSE_UM, out to the taps that face it, is a notch in a tap.
    for piece in spaces:
        facing = _nearest(piece.bbox(), bounds, walls)
        box = _inner(piece.bbox(), facing)
        if box.width() > least and box.height() > least:
            targets.append(("space", box, db.Region(box), facing))

    # taps that face one target on SIDES sides or more are one ring
    parent = list(range(len(taps)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    wrapped = []
    for name, box, inside, facing in targets:
        faced = {index for index, _ in facing.values() if index is not None}
        sides = [side for side, (index, _) in facing.items() if index is not None]
        if len(sides) < SIDES:
            continue
        centre = box.center()
        if not every.interacting(db.Region(db.Box(centre, centre + db.Vector(1, 1)))).is_empty():
            continue
        first = min(faced)
        for index in faced:
            parent[root(index)] = root(first)
        wrapped.append((name, box, inside, faced))

    # one ring a group, named by its first device or else its first space
    rings, named = [], set()
    for name, box, inside, faced in wrapped:
        group = root(min(faced))
        if group in named:
            continue
        named.add(group)
        members = [tap for index, tap in enumerate(taps) if root(index) == group]
        area = db.Region(members).merged(False, 0)
        outline = area.bbox()
        centre = box.center()
        open_sides = [side for side in RAYS if area.interacting(_ray(outline, centre, side)).is_empty()]
        where = f"the {name} at {_point(layout, centre)}"
        alone = len(members) == 1
        subject = "" if alone else f"falls into {len(members)} taps that together "
        if open_sides:
            verb = "leaves" if alone else "leave"
            words = f"{subject}{verb} the {_series(open_sides)} side of {where} open"
        else:
            verb = "runs" if alone else "run"
            words = f"{subject}{verb} round all four sides of {where} without closing"
        rings.append(DrawnRing(area, inside, unclosed=words))
    return rings


def find_rings(layout, activ: db.Region, gate: db.Region, metal1: db.Region,
               devices: db.Region) -> List[DrawnRing]:
    """Every ring of tap diffusion, of either implant, with or without a gate inside."""
    diffusion = _coherent(activ - gate)
    metal = _coherent(metal1)

    # Diffusion that touches a gate is a source or drain, unless it closes a loop by itself.
    rings = []
    free = db.Region()
    for polygon in diffusion.each():
        if polygon.holes() > 0:
            rings.append(DrawnRing(db.Region(polygon), _holes(polygon)))
        elif db.Region(polygon).interacting(gate).is_empty():
            free.insert(polygon)
    loops, rest = _open_loops(layout, free, metal)

    # Metal1 that bridged taps in the loop search is dropped here, since a Metal1 wire is no tap.
    taps = list((free & db.Region(rest)).merged(False, 0).each())
    rings += loops + _wrapping(layout, taps, devices, rings + loops)
    return sorted(rings, key=lambda r: (r.diffusion.bbox().center().x, r.diffusion.bbox().center().y))


# ------------------------------------------------------------------------------
# Judging every drawn ring
# ------------------------------------------------------------------------------

def _series(words: List[str]) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _sides(outer: db.Box, inside: db.Box, piece: db.Region) -> str:
    """Roughly where on a ring a piece of it lies, as its sides or a corner."""
    sides = {"left":   db.Box(outer.left, inside.bottom, inside.left, inside.top),
             "bottom": db.Box(inside.left, outer.bottom, inside.right, inside.bottom),
             "right":  db.Box(inside.right, inside.bottom, outer.right, inside.top),
             "top":    db.Box(inside.left, inside.top, inside.right, outer.top)}
    corners = {
        "lower left":  (db.Box(outer.left, outer.bottom, inside.left, inside.bottom),  {"left", "bottom"}),
        "lower right": (db.Box(inside.right, outer.bottom, outer.right, inside.bottom), {"right", "bottom"}),
        "upper right": (db.Box(inside.right, inside.top, outer.right, outer.top),       {"right", "top"}),
        "upper left":  (db.Box(outer.left, inside.top, inside.left, outer.top),         {"left", "top"}),
    }

    def common(box):
        found = (piece & db.Region(box)).bbox()
        return None if found.empty() or found.area() == 0 else found

    # A side counts when the piece runs along it farther than the side is wide.
    long, touched = [], set()
    for side, band in sides.items():
        found = common(band)
        if found is None:
            continue
        touched.add(side)
        upright = side in ("left", "right")
        if (found.height() if upright else found.width()) > (band.width() if upright else band.height()):
            long.append(side)
    at = [corner for corner, (box, _) in corners.items() if common(box) is not None]

    if len(long) == 4:
        return "along all four sides"
    if long:
        return f"along its {_series(long)} side" + ("s" if len(long) > 1 else "")
    if len(at) == 1 and touched <= corners[at[0]][1]:
        return f"at its {at[0]} corner"
    if not at and len(touched) == 1:
        return f"on its {touched.pop()} side"
    return "within its outline"


def _strap_closed(ring: DrawnRing, metal1: db.Region) -> bool:
    # The strap has to run round what the ring encloses, not merely form some loop.
    strap = ring.diffusion & metal1
    strap.min_coherence = True
    strap.merge()
    around = db.Region()
    for polygon in strap.each():
        around += _holes(polygon)
    return (ring.inside - around).is_empty()


def judge_rings(layout, rings: List[DrawnRing], metal1: db.Region, psd: db.Region, nwell: db.Region,
                result: RingResult) -> None:
    """Add to result whether every drawn ring is closed and carries its implant all round."""
    if not rings:
        result.notes.append("no drawn ring")
        return
    counts = {"p+": 0, "n+": 0}
    for ring in rings:
        diffusion = ring.diffusion
        outer = diffusion.bbox()
        for gap in ring.gaps + ring.cuts:
            outer += gap
        inside = ring.inside.bbox()

        # kind by the well, so that a wrong implant is named against it
        kind = "n+" if (diffusion & nwell).area() > (diffusion - nwell).area() else "p+"
        counts[kind] += 1
        name = f"{kind} ring {_extent(layout, outer)}"

        # closure of diffusion and strap
        if ring.unclosed:
            result.findings.append(f"open: {name} {ring.unclosed}")
        if ring.cuts:
            where = " and ".join(_extent(layout, cut) for cut in ring.cuts)
            result.findings.append(f"open: {name} is cut through its tap diffusion and Metal1 at {where}")
        if ring.gaps:
            where = " and ".join(_extent(layout, gap) for gap in ring.gaps)
            result.findings.append(f"open: {name} has its tap diffusion open, Metal1 alone closes it at {where}")
        if not (ring.unclosed or ring.cuts or ring.gaps) and not _strap_closed(ring, metal1):
            words = f"open: {name} has no closed Metal1 strap over its tap diffusion"
            bare = diffusion - metal1
            if not bare.is_empty():
                widest = max((p.bbox() for p in bare.each()), key=lambda b: b.width() + b.height())
                words += f", bare diffusion at {_extent(layout, widest)}"
            result.findings.append(words)

        # implant all round
        if kind == "p+":
            wrong = (("lacks pSD", (diffusion - psd) - nwell), ("lies in NWell", diffusion & nwell))
        else:
            wrong = (("lies under pSD", (diffusion & nwell) & psd), ("lies outside NWell", diffusion - nwell))
        for words, lacking in wrong:
            lacking.merge()
            if (diffusion - lacking).is_empty():
                result.findings.append(f"implant: {name} {words} all round")
                continue
            pieces = sorted(lacking.each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y))
            for piece in pieces:
                side = _sides(outer, inside, db.Region(piece))
                result.findings.append(f"implant: {name} {words} {side}, {_extent(layout, piece.bbox())}")
    result.notes.append(f"{_plural(counts['p+'], 'drawn p+ ring')} and {_plural(counts['n+'], 'drawn n+ ring')} "
                        "closed with their implant all round")


# ------------------------------------------------------------------------------
# Check of one GDS
# ------------------------------------------------------------------------------


def _has_shapes(layout, top) -> bool:
    return any(not db.Region(top.begin_shapes_rec(index)).is_empty()
               for index in layout.layer_indexes())


def check_ring(path) -> RingResult:
    """Judge the guard rings of the flattened top cell; an unreadable or empty GDS raises CheckError."""
    layout, top = read_top(path)
    if not _has_shapes(layout, top):
        raise CheckError(f"{path}: no shapes in top cell {top.name}")

    activ   = region(layout, top, kit.ACTIV)
    gatpoly = region(layout, top, kit.GATPOLY)
    psd     = region(layout, top, kit.PSD)
    nwell   = region(layout, top, kit.NWELL)
    gate    = gatpoly & activ

    metal1  = region(layout, top, kit.METAL1)
    devices = activ + gatpoly + region(layout, top, kit.POLYRES)

    # A ring is its tap under its Metal1 strap, so a cut in either opens it.
    result = RingResult(str(path), True)
    judge(layout, NMOS, (gate - nwell) - psd, ((activ & psd) - nwell) & metal1, result)
    judge(layout, PMOS, (gate & nwell) & psd, ((activ & nwell) - psd) & metal1, result)
    rings = find_rings(layout, activ, gate, metal1, devices)
    judge_rings(layout, rings, metal1, psd, nwell, result)
    if gate.is_empty() and not rings:
        result.findings.append("missing: no MOS gate and no tap ring, so the layout holds nothing to judge")

    # A gate of neither kind leaves the ring it needs undecided, which fails.
    for where, stray in (("in pSD outside NWell", (gate - nwell) & psd),
                         ("in NWell without pSD", (gate & nwell) - psd)):
        for shape in stray.each():
            result.findings.append(f"unjudged: gate at {_position(layout, shape.bbox())} lies {where}, "
                                   "neither nMOS nor pMOS")
    result.passed = not result.findings
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.checks.ring",
                                     description="Guard ring closure and enclosure on built GDS files")
    parser.add_argument("files", nargs="+", help="GDS files to check")
    args = parser.parse_args(argv)
    return report(args.files, check_ring)


if __name__ == "__main__":
    sys.exit(main())
