# ==============================================================================
# ribstrand/checks/placement.py  Dummies and centroids of a common-centroid pair
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, field
from typing import Dict, List, Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.checks.gds import CheckError, read_top, region

TOLERANCE_UM = 0.1
ROW_SNAP_UM  = 0.5

CONNECTED = (kit.GATPOLY, kit.CONT, kit.METAL1, kit.VIA1, kit.METAL2, kit.VIA2, kit.METAL3)
TEXTS     = ((kit.METAL1, kit.METAL1_TXT), (kit.METAL2, kit.METAL2_TXT), (kit.METAL3, kit.METAL3_TXT))


@dataclass
class Unit:
    role:   str                    # "A", "B" or "D"
    net:    str
    centre: Tuple[float, float]    # gate centroid, um
    area:   float                  # gate area, um2


@dataclass
class Placement:
    passed:    bool
    rows:      List[List[Unit]]
    centroids: Dict[str, Tuple[float, float]]
    distance:  float
    findings:  List[str] = field(default_factory=list)

    def roles(self) -> List[str]:
        return ["".join(u.role for u in row) for row in self.rows]


# ------------------------------------------------------------------------------
# Gate nets
# ------------------------------------------------------------------------------

def _gate_nets(layout, top):
    """Connect poly up to Metal3 with the label texts, so every gate probes to a named net."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for spec in CONNECTED:
        layers[spec] = l2n.make_polygon_layer(layout.layer(*spec), f"l{spec[0]}_{spec[1]}")
        l2n.connect(layers[spec])
    for lower, upper in zip(CONNECTED, CONNECTED[1:]):
        l2n.connect(layers[lower], layers[upper])
    for metal, text in TEXTS:
        texts = l2n.make_text_layer(layout.layer(*text), f"t{text[0]}_{text[1]}")
        l2n.connect(layers[metal], texts)
    l2n.extract_netlist()
    return l2n, layers[kit.GATPOLY]


def find_units(layout, top, nets: Dict[str, str], kind: str = "nmos") -> List[Unit]:
    top.flatten(True)
    activ = region(layout, top, kit.ACTIV)
    psd = region(layout, top, kit.PSD)
    well = region(layout, top, kit.NWELL)
    poly = region(layout, top, kit.GATPOLY)
    device = (activ - psd - well) if kind == "nmos" else (activ & psd & well)
    if poly.is_empty() or device.is_empty():
        raise CheckError(f"no {kind} gate in the layout")

    l2n, poly_layer = _gate_nets(layout, top)
    dbu = layout.dbu
    units = []
    for island in device.each():
        gates = db.Region(island) & poly
        if gates.is_empty():
            continue
        names = set()
        area = 0.0
        sx = sy = 0.0
        for gate in gates.each():
            centre = gate.bbox().center()
            probe = l2n.probe_net(poly_layer, db.Point(centre.x, centre.y))
            names.add(probe.name if probe is not None and probe.name else "")
            a = gate.area()
            area += a
            sx += a * centre.x
            sy += a * centre.y
        at = (round(sx / area * dbu, 4), round(sy / area * dbu, 4))
        if len(names) != 1:
            raise CheckError(f"unit at {at} um has gates on several nets: {sorted(names)}")
        net = names.pop()
        role = next((r for r, n in nets.items() if n == net), None)
        if role is None:
            raise CheckError(f"unit at {at} um has its gate on {net or 'an unlabelled net'},"
                             f" none of {', '.join(nets.values())}")
        units.append(Unit(role, net, at, area * dbu * dbu))
    if not units:
        raise CheckError(f"no {kind} unit found")
    return units


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def judge(units: List[Unit], dummies: int = 1, tolerance: float = TOLERANCE_UM) -> Placement:
    rows: List[List[Unit]] = []
    for unit in sorted(units, key=lambda u: (u.centre[1], u.centre[0])):
        if rows and abs(rows[-1][0].centre[1] - unit.centre[1]) < ROW_SNAP_UM:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    for row in rows:
        row.sort(key=lambda u: u.centre[0])

    findings = []

    # dummies at both row ends
    for r, row in enumerate(rows):
        for end, picked in (("left", row[:dummies]), ("right", row[len(row) - dummies:])):
            if len(row) < 2 * dummies or any(u.role != "D" for u in picked):
                findings.append(f"row {r} lacks its dummy at the {end} end")

    # centroids of the two devices
    centroids = {}
    for role in ("A", "B"):
        mine = [u for u in units if u.role == role]
        if not mine:
            raise CheckError(f"no unit of device {role}")
        area = sum(u.area for u in mine)
        centroids[role] = (sum(u.area * u.centre[0] for u in mine) / area,
                           sum(u.area * u.centre[1] for u in mine) / area)
    (ax, ay), (bx, by) = centroids["A"], centroids["B"]
    distance = math.hypot(ax - bx, ay - by)
    if distance > tolerance:
        findings.append(f"centroids of A and B lie {distance:.4f} um apart, more than {tolerance} um")

    return Placement(not findings, rows, centroids, distance, findings)


def check_file(path, nets: Dict[str, str], kind: str = "nmos", dummies: int = 1,
               tolerance: float = TOLERANCE_UM) -> Placement:
    layout, top = read_top(path)
    return judge(find_units(layout, top, nets, kind), dummies, tolerance)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.checks.placement")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--gates", nargs=2, default=("GA", "GB"), metavar=("A", "B"))
    parser.add_argument("--bulk", default="VSS")
    parser.add_argument("--kind", choices=("nmos", "pmos"), default="nmos")
    parser.add_argument("--dummies", type=int, default=1)
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_UM)
    args = parser.parse_args(argv)
    nets = {"A": args.gates[0], "B": args.gates[1], "D": args.bulk}

    failed = False
    for path in args.gds:
        try:
            result = check_file(path, nets, args.kind, args.dummies, args.tolerance)
        except CheckError as error:
            print(f"FAIL {path}: {error}")
            failed = True
            continue
        rows = " / ".join(result.roles())
        if result.passed:
            print(f"PASS {path}: rows {rows}, centroids {result.distance:.4f} um apart")
        else:
            print(f"FAIL {path}: rows {rows}; " + "; ".join(result.findings))
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
