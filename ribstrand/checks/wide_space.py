# ==============================================================================
# ribstrand/checks/wide_space.py  Spacing beside wide metal lines
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, field
from typing import Dict, List, Optional, Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.checks.gds import CheckError, read_top, region, report, um

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Rule:
    name:   str
    layer:  str
    spec:   tuple
    width:  float      # a line wider than this is wide
    space:  float      # least spacing beside a wide line
    run:    float      # parallel run beyond which the spacing applies
    search: float      # how far out the least spacing is sought


RULES = [
    Rule("M1.e",   "Metal1",    kit.METAL1,     0.30,  0.22,  1.0,  1.0),
    Rule("M2.e",   "Metal2",    kit.METAL2,     0.39,  0.24,  1.0,  1.0),
    Rule("M3.e",   "Metal3",    kit.METAL3,     0.39,  0.24,  1.0,  1.0),
    Rule("M4.e",   "Metal4",    kit.METAL4,     0.39,  0.24,  1.0,  1.0),
    Rule("M5.e",   "Metal5",    kit.METAL5,     0.39,  0.24,  1.0,  1.0),
    Rule("M1.f",   "Metal1",    kit.METAL1,    10.0,   0.60, 10.0,  2.0),
    Rule("M2.f",   "Metal2",    kit.METAL2,    10.0,   0.60, 10.0,  2.0),
    Rule("M3.f",   "Metal3",    kit.METAL3,    10.0,   0.60, 10.0,  2.0),
    Rule("M4.f",   "Metal4",    kit.METAL4,    10.0,   0.60, 10.0,  2.0),
    Rule("M5.f",   "Metal5",    kit.METAL5,    10.0,   0.60, 10.0,  2.0),
    Rule("TM2.bR", "TopMetal2", kit.TOPMETAL2,  5.0,   5.0,  50.0, 10.0),
]

BY_NAME = {rule.name: rule for rule in RULES}


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

Extent = Tuple[float, float, float, float]      # left, bottom, right, top in um


@dataclass
class Violation:
    spacing_um: float      # spacing held over the run
    run_um:     float      # run under the rule's spacing
    extent:     Extent     # the gap between the lines


@dataclass
class RuleFigure:
    rule:       Rule
    wide:       bool                      # the layer has a line wider than the rule's width
    least_um:   Optional[float]  = None   # least spacing held over a run past the rule's run
    extent:     Optional[Extent] = None   # where that spacing is held
    violations: List[Violation]  = field(default_factory=list)


@dataclass
class WideResult:
    path:     str
    passed:   bool
    figures:  Dict[str, RuleFigure] = field(default_factory=dict)
    findings: List[str] = field(default_factory=list)    # reasons for a failure
    notes:    List[str] = field(default_factory=list)    # what was found and judged

    def line(self) -> str:
        words = "; ".join(self.findings if self.findings else self.notes)
        return f"{'PASS' if self.passed else 'FAIL'} {self.path}: {words}"


# ------------------------------------------------------------------------------
# Gaps beside the wide parts
# ------------------------------------------------------------------------------


@dataclass
class Gap:
    distance: float          # dbu
    zone:     db.Polygon     # the area between the two facing edges
    axis:     Tuple[int, int]
    centre:   db.Point


@dataclass
class Run:
    zone:   db.Polygon
    length: float            # dbu along the wide edge
    gaps:   List[Gap]


def wide_part(metal: db.Region, width: int) -> db.Region:
    # Wide is where a square wider than the limit fits, so a wide polygon's narrow arms are neighbours.
    half = width // 2
    return metal.sized(-half).sized(half)


def _axis(edge: db.Edge) -> Tuple[int, int]:
    dx, dy = edge.dx(), edge.dy()
    common = math.gcd(abs(dx), abs(dy)) or 1
    dx, dy = dx // common, dy // common
    return (dx, dy) if dx > 0 or (dx == 0 and dy > 0) else (-dx, -dy)


def gaps(metal: db.Region, wide: db.Region, search: int) -> List[Gap]:
    """Every gap under search (dbu) between metal and a facing edge of a wide part."""
    # Shielding is off, since klayout takes the wide line's own edge on the gap, or an arm touching
    # the gap, for a shield and then misses two wide lines and the notch that an arm closes.
    pairs = metal.separation_check(wide, search, False, db.Metrics.Projection, None, None, None,
                                   shielded=False)
    found = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        centre = db.Point((first.p1.x + first.p2.x + second.p1.x + second.p2.x) // 4,
                          (first.p1.y + first.p2.y + second.p1.y + second.p2.y) // 4)
        found.append(Gap(pair.distance(), pair.polygon(0), _axis(second), centre))
    return found


def _length(zone: db.Polygon, axis: Tuple[int, int]) -> float:
    size = math.hypot(*axis)
    along = [(p.x * axis[0] + p.y * axis[1]) / size for p in zone.each_point_hull()]
    return max(along) - min(along)


def runs(found: List[Gap], run: int) -> List[Run]:
    """Gaps joined along one axis into runs, those longer than run (dbu), in order of position."""
    # Touching gaps make one run, so a neighbour that jogs within the limit cannot cut its run short.
    long = []
    for axis in sorted({gap.axis for gap in found}):
        group = [gap for gap in found if gap.axis == axis]
        zones = db.Region()
        for gap in group:
            zones.insert(gap.zone)
        zones.merge()
        for zone in zones.each():
            length = _length(zone, axis)
            if length > run:
                members = [gap for gap in group if zone.inside(gap.centre)]
                long.append(Run(zone, length, members))
    return sorted(long, key=lambda r: (r.zone.bbox().left, r.zone.bbox().bottom))


def held(found: List[Gap], run: int) -> Optional[Tuple[float, Run]]:
    """The least spacing (dbu) that some run longer than run (dbu) keeps all along, and that run."""
    distances = sorted({gap.distance for gap in found})

    def long(limit):
        return runs([gap for gap in found if gap.distance <= limit], run)

    if not distances or not long(distances[-1]):
        return None

    # bisection on the spacing, as a run only grows with it
    low, high = -1, len(distances) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if long(distances[middle]):
            high = middle
        else:
            low = middle
    return distances[high], long(distances[high])[0]


# ------------------------------------------------------------------------------
# Judging one rule
# ------------------------------------------------------------------------------


def _dbu(layout, value_um: float, what: str, even: bool = False) -> int:
    count = value_um / layout.dbu
    whole = int(round(count))
    if abs(count - whole) > 1e-6 or (even and whole % 2):
        grid = "an even number" if even else "a whole number"
        raise CheckError(f"{what} {value_um} um is not {grid} of database units ({layout.dbu} um)")
    return whole


def _extent(layout, box: db.Box) -> Extent:
    return (um(layout, box.left), um(layout, box.bottom), um(layout, box.right), um(layout, box.top))


def _words(extent: Extent) -> str:
    return "({:.3f}, {:.3f}) to ({:.3f}, {:.3f}) um".format(*extent)


def judge(layout, metal: db.Region, rule: Rule) -> RuleFigure:
    width  = _dbu(layout, rule.width, f"{rule.name} width", even=True)
    space  = _dbu(layout, rule.space, f"{rule.name} spacing")
    run    = _dbu(layout, rule.run, f"{rule.name} run")
    search = _dbu(layout, rule.search, f"{rule.name} search")

    wide = wide_part(metal, width)
    figure = RuleFigure(rule, not wide.is_empty())
    if not figure.wide:
        return figure
    found = gaps(metal, wide, search)

    # least spacing over a long run
    least = held(found, run)
    if least is not None:
        distance, where = least
        figure.least_um = um(layout, distance)
        figure.extent = _extent(layout, where.zone.bbox())

    # each run too close
    for close in runs([gap for gap in found if gap.distance < space], run):
        spacing = held(close.gaps, run)
        if spacing is None:
            raise CheckError(f"undecided, {rule.name} run at {_words(_extent(layout, close.zone.bbox()))} "
                             "loses its gaps")
        figure.violations.append(Violation(um(layout, spacing[0]), um(layout, close.length),
                                           _extent(layout, close.zone.bbox())))
    return figure


# ------------------------------------------------------------------------------
# Check of one GDS
# ------------------------------------------------------------------------------


def _has_shapes(layout, top) -> bool:
    return any(not db.Region(top.begin_shapes_rec(index)).is_empty()
               for index in layout.layer_indexes())


def check_wide_space(path) -> WideResult:
    """Judge every wide-metal spacing rule on the flattened top cell; an unreadable GDS raises CheckError."""
    layout, top = read_top(path)
    if not _has_shapes(layout, top):
        raise CheckError(f"{path}: no shapes in top cell {top.name}")

    result = WideResult(str(path), True)
    metals = {}
    for rule in RULES:
        if rule.layer not in metals:
            metals[rule.layer] = region(layout, top, rule.spec)
        figure = judge(layout, metals[rule.layer], rule)
        result.figures[rule.name] = figure

        for violation in figure.violations:
            result.findings.append(f"too close: {rule.name} {violation.spacing_um:.3f} um over a "
                                   f"{violation.run_um:.3f} um run beside {rule.layer} wider than "
                                   f"{rule.width:.2f} um, under the {rule.space:.2f} um limit, at {_words(violation.extent)}")
        if figure.least_um is not None:
            result.notes.append(f"{rule.name} {figure.least_um:.3f} um at {_words(figure.extent)}")
        elif figure.wide:
            result.notes.append(f"{rule.name} none within {rule.search:.1f} um")

    narrow = [rule.name for rule in RULES if not result.figures[rule.name].wide]
    if narrow:
        result.notes.append("no wide line for " + ", ".join(narrow))
    result.passed = not result.findings
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.checks.wide_space",
                                     description="Spacing beside wide metal lines on built GDS files")
    parser.add_argument("files", nargs="+", help="GDS files to check")
    args = parser.parse_args(argv)
    return report(args.files, check_wide_space)


if __name__ == "__main__":
    sys.exit(main())
