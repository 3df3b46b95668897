# ==============================================================================
# ribstrand/checks/ring.py  Guard ring closure and enclosure on a built GDS
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from typing import List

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

    # A ring is its tap under its Metal1 strap, so a cut in either opens it.
    result = RingResult(str(path), True)
    judge(layout, NMOS, (gate - nwell) - psd, ((activ & psd) - nwell) & metal1, result)
    judge(layout, PMOS, (gate & nwell) & psd, ((activ & nwell) - psd) & metal1, result)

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
