# ==============================================================================
# ribstrand/checks/lu_b.py  Rule LU.b, N+ reach to a substrate tie
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, field
from typing import List, Optional, Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.checks.gds import CheckError, read_top, region, report, um

# ------------------------------------------------------------------------------
# Limit and growth
# ------------------------------------------------------------------------------

LU_LIMIT_UM = 20.0
DISK_SIDES  = 512      # sides of the polygon that stands for a circle
SLACK_DBU   = 3        # grid rounding allowed between the region and the point figures


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------


@dataclass
class LuResult:
    path:     str
    passed:   bool
    worst_um: Optional[float]              = None    # largest distance of an N+ point to a tie
    at_um:    Optional[Tuple[float, float]] = None    # that N+ point
    findings: List[str] = field(default_factory=list)    # reasons for a failure
    notes:    List[str] = field(default_factory=list)    # what was found and judged

    def line(self) -> str:
        words = "; ".join(self.findings if self.findings else self.notes)
        return f"{'PASS' if self.passed else 'FAIL'} {self.path}: {words}"


# ------------------------------------------------------------------------------
# Distance to the ties
# ------------------------------------------------------------------------------


def _disk(radius: int) -> db.Polygon:
    # Corners on the circle and one on each axis: the polygon falls inside the circle by at most
    # radius * (1 - cos(pi / DISK_SIDES)), 0.4 nm at 20 um, so a figure errs long and a Manhattan
    # distance comes out exact.
    step = 2 * math.pi / DISK_SIDES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_SIDES)])


def _band(edge: db.Edge, distance: int) -> db.Polygon:
    length = edge.length()
    across_x = -edge.dy() * distance / length
    across_y = edge.dx() * distance / length
    return db.Polygon([db.Point(round(p.x + sign * across_x), round(p.y + sign * across_y))
                       for p, sign in ((edge.p1, 1), (edge.p2, 1), (edge.p2, -1), (edge.p1, -1))])


def grown(ties: db.Region, distance: int) -> db.Region:
    """Every point within distance (dbu) of the ties, as each edge swept by a disk."""
    if distance <= 0:
        return ties.dup()
    disk = _disk(distance)
    parts = db.Region()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            if edge.is_degenerate():
                continue
            parts.insert(_band(edge, distance))
            parts.insert(disk.moved(edge.p1.x, edge.p1.y))
    parts += ties
    parts.merge()
    return parts


def _segment_distance(point: db.Point, edge: db.Edge) -> float:
    dx, dy = edge.dx(), edge.dy()
    span = dx * dx + dy * dy
    share = 0.0
    if span:
        share = min(1.0, max(0.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / span))
    return math.hypot(point.x - edge.p1.x - share * dx, point.y - edge.p1.y - share * dy)


class _Ties:
    """Exact distance (dbu) from a point to the nearest tie shape, zero inside one."""

    def __init__(self, ties: db.Region):
        self.polygons = list(ties.each())
        self.edges = [edge for polygon in self.polygons for edge in polygon.each_edge()]

    def distance(self, point: db.Point) -> float:
        if any(polygon.inside(point) for polygon in self.polygons):
            return 0.0
        return min(_segment_distance(point, edge) for edge in self.edges)


def _corners(shapes: db.Region) -> List[db.Point]:
    points = {edge.p1 for polygon in shapes.each() for edge in polygon.each_edge()}
    return sorted(points, key=lambda p: (p.x, p.y))


def _farthest(ties: _Ties, points: List[db.Point]) -> Tuple[db.Point, float]:
    return max(((p, ties.distance(p)) for p in points), key=lambda item: item[1])


def _reach_bound(nplus: db.Region, ties: _Ties) -> int:
    """A growth that surely covers the N+ area: its box corners seen from one corner of a tie."""
    box = nplus.bbox()
    corners = [db.Point(x, y) for x in (box.left, box.right) for y in (box.bottom, box.top)]
    reach = min(max(corner.distance(next(polygon.each_point_hull())) for corner in corners)
                for polygon in ties.polygons)
    return int(math.ceil(reach / math.cos(math.pi / DISK_SIDES))) + SLACK_DBU


def worst_distance(path, nplus: db.Region, ties: db.Region) -> Tuple[int, db.Point]:
    """The least growth (dbu) of the ties that covers the N+ area, and the N+ point it reaches last."""
    exact = _Ties(ties)

    def bare(distance: int) -> db.Region:
        return nplus - grown(ties, distance)

    # A maximum can lie inside a shape, away from every corner, so the corners only narrow the search.
    _, corner_reach = _farthest(exact, _corners(nplus))
    low = max(int(math.floor(corner_reach)) - SLACK_DBU, 0)
    high = int(math.ceil(corner_reach)) + SLACK_DBU
    if not bare(high).is_empty():
        low, high = high, _reach_bound(nplus, exact)
    if bare(low).is_empty() or not bare(high).is_empty():
        raise CheckError(f"{path}: undecided, the tie growth does not bracket the N+ reach "
                         f"({low} to {high} dbu)")

    # bisection on the growth
    while high - low > 1:
        middle = (low + high) // 2
        if bare(middle).is_empty():
            high = middle
        else:
            low = middle

    # The last bare piece holds the worst point, so its farthest corner names it.
    point, reach = _farthest(exact, _corners(bare(low)))
    if abs(reach - high) > SLACK_DBU + high * (1 - math.cos(math.pi / DISK_SIDES)):
        raise CheckError(f"{path}: undecided, the growth covers the N+ area at {high} dbu "
                         f"but its last point lies {reach:.1f} dbu from a tie")
    return high, point


# ------------------------------------------------------------------------------
# Check of one GDS
# ------------------------------------------------------------------------------


def _position(layout, point: db.Point) -> str:
    return f"({um(layout, point.x):.3f}, {um(layout, point.y):.3f}) um"


def _plural(count: int, word: str) -> str:
    return f"{count} {word}" + ("" if count == 1 else "s")


def _has_shapes(layout, top) -> bool:
    return any(not db.Region(top.begin_shapes_rec(index)).is_empty()
               for index in layout.layer_indexes())


def check_lu_b(path) -> LuResult:
    """Judge LU.b on the flattened top cell; an unreadable or empty GDS raises CheckError."""
    layout, top = read_top(path)
    if not _has_shapes(layout, top):
        raise CheckError(f"{path}: no shapes in top cell {top.name}")

    activ = region(layout, top, kit.ACTIV)
    cont  = region(layout, top, kit.CONT)
    psd   = region(layout, top, kit.PSD)
    nwell = region(layout, top, kit.NWELL)
    nplus = (activ - nwell) - psd
    taps  = (activ & psd) - nwell
    ties  = taps.overlapping(cont)

    result = LuResult(str(path), True)
    if nplus.is_empty():
        result.notes.append("no N+ area outside NWell, nothing to judge")
        return result
    areas = _plural(nplus.count(), "N+ area")
    if ties.is_empty():
        words = f"no substrate tie: {areas} outside NWell and no p+ tap with a contact"
        bare_taps = taps.count()
        if bare_taps:
            words += f", {_plural(bare_taps, 'p+ tap')} without Cont"
        result.findings.append(words)
        result.passed = False
        return result

    limit = int(round(LU_LIMIT_UM / layout.dbu))
    reach, point = worst_distance(path, nplus, ties)
    result.worst_um = um(layout, reach)
    result.at_um = (um(layout, point.x), um(layout, point.y))
    words = f"worst N+ point {result.worst_um:.3f} um from a tie at {_position(layout, point)}"
    if reach > limit:
        beyond = nplus.overlapping(nplus - grown(ties, limit)).count()
        result.findings.append(f"too far: {words}, past the {LU_LIMIT_UM:.1f} um limit, "
                               f"{beyond} of {areas} reaching beyond it")
        result.passed = False
    else:
        result.notes.append(words)
        result.notes.append(f"{areas}, {_plural(ties.count(), 'substrate tie')}")
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.checks.lu_b",
                                     description="Rule LU.b, N+ distance to a substrate tie, on built GDS files")
    parser.add_argument("files", nargs="+", help="GDS files to check")
    args = parser.parse_args(argv)
    return report(args.files, check_lu_b)


if __name__ == "__main__":
    sys.exit(main())
