# ==============================================================================
# ribstrand/checks/placement.py  Units, dummies and centroids of pairs and banks
# ==============================================================================

import argparse
import contextlib
import math
import sys
from dataclasses import dataclass, field
from typing import Dict, List, Optional, Sequence, Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.checks.gds import CheckError, read_top, region, report

TOLERANCE_UM = 0.1
ROW_SNAP_UM  = 0.5

CONNECTED = (kit.GATPOLY, kit.CONT, kit.METAL1, kit.VIA1, kit.METAL2, kit.VIA2, kit.METAL3, kit.VIA3, kit.METAL4)
TEXTS     = ((kit.METAL1, kit.METAL1_TXT), (kit.METAL2, kit.METAL2_TXT), (kit.METAL3, kit.METAL3_TXT),
             (kit.METAL4, kit.METAL4_TXT))


@dataclass
class Unit:
    role:   str                    # pair "A", "B", "D"; bank "B", "C", "D"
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
    path:      str = ""
    counts:    Tuple[int, int] = (0, 0)     # units of A and B as drawn

    def roles(self) -> List[str]:
        return ["".join(u.role for u in row) for row in self.rows]

    def line(self) -> str:
        rows = " / ".join(self.roles())
        if self.passed:
            return f"PASS {self.path}: rows {rows}, centroids {self.distance:.4f} um apart"
        return f"FAIL {self.path}: rows {rows}; " + "; ".join(self.findings)


def centroid(units: Sequence[Unit]) -> Tuple[float, float]:
    area = sum(u.area for u in units)
    return (sum(u.area * u.centre[0] for u in units) / area,
            sum(u.area * u.centre[1] for u in units) / area)


def counts_of(values: Sequence[int], size: int, what: str) -> Tuple[int, ...]:
    """A ratio as whole counts of at least one; a wrong one raises CheckError."""
    counts = tuple(values)
    if len(counts) != size or not all(isinstance(n, int) and not isinstance(n, bool) and n >= 1 for n in counts):
        raise CheckError(f"ratio {':'.join(map(str, counts))} is not {size} whole counts of {what} of at least 1")
    return counts


def _at(layout, polygon) -> Tuple[float, float]:
    box, dbu = polygon.bbox(), layout.dbu
    return (round((box.left + box.right) / 2 * dbu, 4), round((box.bottom + box.top) / 2 * dbu, 4))


# ------------------------------------------------------------------------------
# Nets of gates and strips
# ------------------------------------------------------------------------------

class Nets:
    """Poly and source/drain strips connected up to Metal4 and named by the label texts."""

    def __init__(self, layout, top):
        # Strips are Activ less GatPoly, drawn on a scratch layer, so that no gate joins them.
        strip_index = layout.insert_layer(db.LayerInfo())
        top.shapes(strip_index).insert(region(layout, top, kit.ACTIV) - region(layout, top, kit.GATPOLY))

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for spec in CONNECTED:
            layers[spec] = self.l2n.make_polygon_layer(layout.layer(*spec), f"l{spec[0]}_{spec[1]}")
            self.l2n.connect(layers[spec])
        for lower, upper in zip(CONNECTED, CONNECTED[1:]):
            self.l2n.connect(layers[lower], layers[upper])
        self.strip = self.l2n.make_polygon_layer(strip_index, "strip")
        self.l2n.connect(self.strip)
        self.l2n.connect(self.strip, layers[kit.CONT])
        for metal, text in TEXTS:
            texts = self.l2n.make_text_layer(layout.layer(*text), f"t{text[0]}_{text[1]}")
            self.l2n.connect(layers[metal], texts)
        self.l2n.extract_netlist()
        self.poly = layers[kit.GATPOLY]

    def name(self, layer, polygon) -> str:
        """Label of the net under a polygon; "" when unlabelled, "A,B" when labelled twice."""
        point = polygon.bbox().center()
        if not polygon.inside(point):
            corners = list(polygon.decompose_convex()[0].each_point())
            count = len(corners)
            point = db.Point(sum(p.x for p in corners) // count, sum(p.y for p in corners) // count)
        net = self.l2n.probe_net(layer, point)
        return net.name if net is not None and net.name else ""


def _devices(layout, top, kind: str) -> Tuple[db.Region, db.Region]:
    activ = region(layout, top, kit.ACTIV)
    psd = region(layout, top, kit.PSD)
    well = region(layout, top, kit.NWELL)
    poly = region(layout, top, kit.GATPOLY)
    device = (activ - psd - well) if kind == "nmos" else (activ & psd & well)
    if poly.is_empty() or (device & poly).is_empty():
        raise CheckError(f"no {kind} gate in the layout")
    return device, poly


def _placed_box(layout, top, name: str) -> db.Box:
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"no cell {name} in the layout")
    if cell.cell_index() == top.cell_index():
        return top.bbox()
    found = db.RecursiveInstanceIterator(layout, top)
    found.targets = [cell.cell_index()]
    boxes = []
    while not found.at_end():
        boxes.append((found.trans() * found.inst_trans()) * cell.bbox())
        found.next()
    if len(boxes) != 1:
        raise CheckError(f"cell {name} is placed {len(boxes)} times, it is judged in one placement")
    return boxes[0]


def _flat(layout, top, kind: str, cell: Optional[str]) -> Tuple[db.Region, db.Region, Nets]:
    """Device islands, inside the one placement of cell when given, with poly and the nets."""
    box = _placed_box(layout, top, cell) if cell else None
    top.flatten(True)
    device, poly = _devices(layout, top, kind)
    if box is not None:
        # An island merged across the cell's edge would drop out of the judgement unseen, so it fails.
        outline = db.Region(box)
        crossing = list(device.overlapping(outline).not_inside(outline).each())
        if crossing:
            raise CheckError(f"active area at {_at(layout, crossing[0])} um crosses the edge of the cell")
        device = device.inside(outline)
    return device, poly, Nets(layout, top)


def _role(net: str, nets: Dict[str, str], at) -> str:
    role = next((r for r, n in nets.items() if n == net), None)
    if role is None:
        raise CheckError(f"gate at {at} um is on {net or 'an unlabelled net'},"
                         f" none of {', '.join(nets.values())}")
    return role


def _label(net: str) -> str:
    return net or "an unlabelled net"


def _where(path, cell: Optional[str]) -> str:
    return f"{path} cell {cell}" if cell else str(path)


@contextlib.contextmanager
def _within(cell: Optional[str]):
    """Names the judged cell in an error, so that six judgements of one file stay apart."""
    try:
        yield
    except CheckError as error:
        if cell is None or str(error).startswith((f"cell {cell}: ", f"cell {cell} ", f"no cell {cell} ")):
            raise
        raise CheckError(f"cell {cell}: {error}") from None


# ------------------------------------------------------------------------------
# Pair units
# ------------------------------------------------------------------------------

@dataclass
class Island:
    net:    str                    # gate net
    at:     Tuple[float, float]    # gate centroid, um
    area:   float                  # gate area, um2
    strips: List[str]              # strip nets left to right, read only when drains tell A from B


def _strips(connectivity: Nets, island, poly, at) -> List[str]:
    strips = sorted((db.Region(island) - poly).each(), key=lambda p: p.bbox().left)
    names = [connectivity.name(connectivity.strip, strip) for strip in strips]
    for name in names:
        if "," in name:
            raise CheckError(f"unit at {at} um has a strip on a net labelled {name}")
    return names


def _neither(island: Island, drains: Dict[str, str]) -> str:
    shown = ", ".join(_label(n) for n in island.strips)
    return (f"unit at {island.at} um drains to neither {drains['A']} nor {drains['B']};"
            f" its strips are on {shown}")


def _check_drains(islands: List[Island], nets: Dict[str, str], drains: Dict[str, str]) -> None:
    """Each drain net given must be the drain of a unit, on a strip from the second, every other one."""
    real = [island for island in islands if island.net != nets["D"]]

    # An odd count of gates puts the drain on one end strip, and a unit turned round puts it on the
    # other, so such a unit cannot tell its drain from its source and is refused.
    for island in real:
        if len(island.strips) % 2 == 0:
            raise CheckError(f"unit at {island.at} um has an odd count of gates, {len(island.strips) - 1},"
                             " so its drain cannot be told from its source")

    drained = {name for island in real for name in island.strips[1::2]}
    for role in ("A", "B"):
        net = drains[role]
        if net in drained:
            continue
        given = f"drain net {net} given for {role}"
        source = next((island for island in real if net in island.strips[0::2]), None)
        if source is not None:
            raise CheckError(f"{given} is the source of the unit at {source.at} um and the drain of no unit")
        stray = next((island for island in real if not {drains["A"], drains["B"]} & set(island.strips)), None)
        if stray is not None:
            raise CheckError(f"{given} is the drain of no unit; {_neither(stray, drains)}")
        raise CheckError(f"{given} is the drain of no unit; the units drain to {', '.join(sorted(drained))}")


def _by_drain(island: Island, nets: Dict[str, str], drains: Dict[str, str]) -> str:
    """Role of a unit from the nets of its strips. A dummy has every strip on the bulk."""
    names, at, gate = island.strips, island.at, island.net
    shown = ", ".join(_label(n) for n in names)

    if gate == nets["D"]:
        if any(name != gate for name in names):
            raise CheckError(f"dummy at {at} um has its strips on {shown}, not all on {gate}")
        return "D"

    found = [role for role in ("A", "B") if drains[role] in names]
    if not found:
        raise CheckError(_neither(island, drains))
    if len(found) == 2:
        raise CheckError(f"unit at {at} um drains to both {drains['A']} and {drains['B']}")
    role = found[0]
    drain = drains[role]

    # drain on every other strip from the second, one source on the rest
    inner, outer = names[1::2], names[0::2]
    if any(name != drain for name in inner) or drain in outer or len(set(outer)) > 1:
        raise CheckError(f"unit at {at} um has its strips on {shown},"
                         f" not {drain} on every other strip from the second")
    if gate != nets[role]:
        raise CheckError(f"unit at {at} um drains to {drain} of {role}"
                         f" but has its gate on {_label(gate)}, not {nets[role]}")
    return role


def find_units(layout, top, nets: Dict[str, str], kind: str = "nmos",
               drains: Optional[Dict[str, str]] = None, cell: Optional[str] = None) -> List[Unit]:
    """Units of a pair, told apart by their gate nets, or by their drain nets when drains is given."""
    if drains is None and nets["A"] == nets["B"]:
        raise CheckError(f"A and B share the gate net {nets['A']}, and no drain nets tell them apart")
    if drains is not None and drains["A"] == drains["B"]:
        raise CheckError(f"A and B share the drain net {drains['A']}, which cannot tell them apart")
    device, poly, connectivity = _flat(layout, top, kind, cell)
    dbu = layout.dbu

    # gates and strips of each island
    islands = []
    for island in device.each():
        gates = db.Region(island) & poly
        if gates.is_empty():
            continue
        names = set()
        area = 0.0
        sx = sy = 0.0
        for gate in gates.each():
            centre = gate.bbox().center()
            names.add(connectivity.name(connectivity.poly, gate))
            a = gate.area()
            area += a
            sx += a * centre.x
            sy += a * centre.y
        at = (round(sx / area * dbu, 4), round(sy / area * dbu, 4))
        if len(names) != 1:
            raise CheckError(f"unit at {at} um has gates on several nets: {sorted(names)}")
        strips = _strips(connectivity, island, poly, at) if drains is not None else []
        islands.append(Island(names.pop(), at, area * dbu * dbu, strips))
    if not islands:
        raise CheckError(f"no {kind} unit found")

    # roles
    if drains is not None:
        _check_drains(islands, nets, drains)
    units = []
    for island in islands:
        if drains is not None:
            role = _by_drain(island, nets, drains)
        else:
            role = next((r for r, n in nets.items() if n == island.net), None)
        if role is None:
            raise CheckError(f"unit at {island.at} um has its gate on {_label(island.net)},"
                             f" none of {', '.join(nets.values())}")
        units.append(Unit(role, island.net, island.at, island.area))
    return units


# ------------------------------------------------------------------------------
# Pair judgement
# ------------------------------------------------------------------------------

def _areas(groups: Dict[str, List[float]]) -> Dict[str, List[float]]:
    """Distinct gate areas in each group, um2, so that one unit size shows as one value."""
    return {name: sorted({round(area, 6) for area in areas}) for name, areas in groups.items()}


def judge(units: List[Unit], ratio: Sequence[int], dummies: int = 1,
          tolerance: float = TOLERANCE_UM) -> Placement:
    ratio = counts_of(ratio, 2, "units")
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

    # units against the ratio
    mine = {role: [u for u in units if u.role == role] for role in ("A", "B")}
    for role in ("A", "B"):
        if not mine[role]:
            raise CheckError(f"no unit of device {role}")
    counts = (len(mine["A"]), len(mine["B"]))
    if counts != ratio:
        findings.append(f"units A:B are {counts[0]}:{counts[1]}, not {ratio[0]}:{ratio[1]}")

    # A unit of another size would hold its share of the ratio by count but not by width.
    areas = _areas({role: [u.area for u in mine[role]] for role in ("A", "B")})
    if len(set(areas["A"]) | set(areas["B"])) > 1:
        shown = ", ".join(f"{role} {' or '.join(f'{a:.4f}' for a in areas[role])}" for role in ("A", "B"))
        findings.append(f"units differ in gate area: {shown} um2")

    # centroids of the two devices
    centroids = {role: centroid(mine[role]) for role in ("A", "B")}
    (ax, ay), (bx, by) = centroids["A"], centroids["B"]
    distance = math.hypot(ax - bx, ay - by)
    if distance > tolerance:
        findings.append(f"centroids of A and B lie {distance:.4f} um apart, more than {tolerance} um")

    return Placement(not findings, rows, centroids, distance, findings, counts=counts)


def check_file(path, nets: Dict[str, str], ratio: Sequence[int], kind: str = "nmos", dummies: int = 1,
               tolerance: float = TOLERANCE_UM, drains: Optional[Dict[str, str]] = None,
               cell: Optional[str] = None) -> Placement:
    counts_of(ratio, 2, "units")
    layout, top = read_top(path)
    with _within(cell):
        result = judge(find_units(layout, top, nets, kind, drains, cell), ratio, dummies, tolerance)
    result.path = _where(path, cell)
    return result


# ------------------------------------------------------------------------------
# Bank gates and fingers
# ------------------------------------------------------------------------------

@dataclass
class Gate(Unit):
    strips: Tuple[str, str] = ("", "")    # nets left and right of the gate


@dataclass
class Finger:
    gates:  Tuple[Gate, Gate]
    output: str                           # drain net, "" for a dummy
    source: str

    @property
    def dummy(self) -> bool:
        return self.gates[0].role == "D"

    @property
    def centre(self) -> Tuple[float, float]:
        return centroid(self.gates)


def find_gates(layout, top, nets: Dict[str, str], kind: str = "nmos",
               cell: Optional[str] = None) -> List[List[Gate]]:
    """Gates of each diffusion island, left to right, each with its net and the nets of its strips."""
    device, poly, connectivity = _flat(layout, top, kind, cell)
    area = layout.dbu * layout.dbu

    islands = []
    for island in sorted(device.each(), key=lambda p: p.bbox().left):
        whole = db.Region(island)
        gates = sorted((whole & poly).each(), key=lambda p: p.bbox().left)
        if not gates:
            continue
        strips = sorted((whole - poly).each(), key=lambda p: p.bbox().left)
        if len(strips) != len(gates) + 1 or any(
                strips[k].bbox().right != gate.bbox().left or gate.bbox().right != strips[k + 1].bbox().left
                for k, gate in enumerate(gates)):
            raise CheckError(f"active area at {_at(layout, island)} um is not one row of gates across it")

        names = [connectivity.name(connectivity.strip, strip) for strip in strips]
        row = []
        for k, gate in enumerate(gates):
            at = _at(layout, gate)
            net = connectivity.name(connectivity.poly, gate)
            row.append(Gate(_role(net, nets, at), net, at, gate.area() * area, (names[k], names[k + 1])))
        islands.append((island.bbox(), row))
    if not islands:
        raise CheckError(f"no {kind} gate in the bank")

    top_edge = min(b.top for b, _ in islands)
    if any(b.bottom >= top_edge for b, _ in islands):
        raise CheckError("gates of the bank lie in more than one row")
    return [row for _, row in islands]


def group_fingers(islands: List[List[Gate]]) -> List[Finger]:
    """Neighbouring gates that share their middle strip, a bottom with a cascode or two dummies."""
    fingers = []
    for gates in islands:
        for k in range(0, len(gates), 2):
            pair = gates[k:k + 2]
            roles = "".join(sorted(g.role for g in pair))
            if roles not in ("BC", "DD"):
                raise CheckError(f"gate at {pair[0].centre} um on {pair[0].net} has no partner"
                                 " that shares its middle strip")
            if roles == "DD":
                fingers.append(Finger(tuple(pair), "", pair[0].strips[0]))
                continue

            # the drain is beyond the cascode gate, the source beyond the bottom gate
            left, right = pair
            cascode_left = left.role == "C"
            drain = left.strips[0] if cascode_left else right.strips[1]
            source = right.strips[1] if cascode_left else left.strips[0]
            where = centroid(pair)
            at = (round(where[0], 4), round(where[1], 4))
            if not drain:
                raise CheckError(f"finger at {at} um has its drain on an unlabelled net")
            if "," in drain:
                raise CheckError(f"finger at {at} um has its drain on a net labelled {drain}")
            fingers.append(Finger(tuple(pair), drain, source))
    return fingers


# ------------------------------------------------------------------------------
# Bank judgement
# ------------------------------------------------------------------------------

@dataclass
class Bank:
    passed:    bool
    fingers:   List[Finger]
    reference: str
    centroids: Dict[str, Tuple[float, float]]
    distances: Dict[str, float]                  # each output's centroid from the reference's, um
    findings:  List[str] = field(default_factory=list)
    path:      str = ""
    counts:    Dict[str, int] = field(default_factory=dict)    # fingers of each drain net as drawn

    @property
    def worst(self) -> str:
        return max(sorted(self.distances), key=lambda name: self.distances[name])

    def order(self) -> str:
        runs: List[List] = []
        for finger in self.fingers:
            name = finger.output or "dummy"
            if runs and runs[-1][0] == name:
                runs[-1][1] += 1
            else:
                runs.append([name, 1])
        return " ".join(name if count == 1 else f"{name}x{count}" for name, count in runs)

    def line(self) -> str:
        if self.passed:
            spread = ", ".join(f"{name} {self.distances[name]:.4f}" for name in sorted(self.distances))
            return f"PASS {self.path}: bank {self.order()}; from {self.reference} {spread} um"
        return f"FAIL {self.path}: bank {self.order()}; " + "; ".join(self.findings)


def _outputs(reference: str, counts: Dict[str, int]) -> List[str]:
    if reference not in counts:
        raise CheckError(f"no finger count given for the reference {reference}")
    outputs = [name for name in counts if name != reference]
    if not outputs:
        raise CheckError(f"no finger count given for an output besides the reference {reference}")
    counts_of([counts[reference]] + [counts[name] for name in outputs], 1 + len(outputs), "fingers")
    return outputs


def judge_bank(fingers: List[Finger], reference: str, counts: Dict[str, int],
               tolerance: float = TOLERANCE_UM) -> Bank:
    """counts gives the fingers of the reference and of each output; the outputs are its other nets."""
    outputs = _outputs(reference, counts)
    fingers = sorted(fingers, key=lambda f: f.centre[0])
    findings = []

    # dummies at both row ends
    for end, finger in (("left", fingers[0]), ("right", fingers[-1])):
        if not finger.dummy:
            findings.append(f"bank lacks its dummy at the {end} end")

    # one source for every finger
    sources = sorted({f.source for f in fingers if not f.dummy})
    if len(sources) > 1:
        findings.append("sources on several nets: " + ", ".join(_label(s) for s in sources))

    # outputs against the reference
    real = [finger for finger in fingers if not finger.dummy]
    groups: Dict[str, List[Gate]] = {}
    for finger in real:
        groups.setdefault(finger.output, []).extend(finger.gates)
    if reference not in groups:
        raise CheckError(f"no finger drains to the reference {reference}")
    if len(groups) < 2:
        raise CheckError(f"no output besides the reference {reference}")
    for name in outputs:
        if name not in groups:
            findings.append(f"output {name} has no finger")
    for name in sorted(set(groups) - set(counts)):
        findings.append(f"fingers drain to {name}, which is not an output")

    # fingers against the counts
    drawn = {name: sum(finger.output == name for finger in real) for name in groups}
    for name in [reference] + outputs:
        if name in drawn and drawn[name] != counts[name]:
            findings.append(f"{name} has {drawn[name]} fingers, not {counts[name]}")

    # one finger size
    for level, title in (("B", "bottom"), ("C", "cascode")):
        owners: Dict[float, set] = {}
        for finger in real:
            area = round(sum(g.area for g in finger.gates if g.role == level), 6)
            owners.setdefault(area, set()).add(finger.output)
        if len(owners) > 1:
            shown = ", ".join(f"{area:.4f} um2 on {' '.join(sorted(owners[area]))}" for area in sorted(owners))
            findings.append(f"{title} gates differ in area: {shown}")

    centroids = {name: centroid(gates) for name, gates in groups.items()}
    rx, ry = centroids[reference]
    distances = {name: math.hypot(x - rx, y - ry) for name, (x, y) in centroids.items() if name != reference}
    for name in sorted(distances, key=lambda n: (-distances[n], n)):
        if distances[name] > tolerance:
            findings.append(f"{name} lies {distances[name]:.4f} um from {reference}, more than {tolerance} um")

    return Bank(not findings, fingers, reference, centroids, distances, findings, counts=drawn)


def check_bank(path, nets: Dict[str, str], reference: str, counts: Dict[str, int], kind: str = "nmos",
               cell: Optional[str] = None, tolerance: float = TOLERANCE_UM) -> Bank:
    _outputs(reference, counts)
    layout, top = read_top(path)
    with _within(cell):
        result = judge_bank(group_fingers(find_gates(layout, top, nets, kind, cell)), reference, counts, tolerance)
    result.path = _where(path, cell)
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _ratio(text: str) -> Tuple[int, ...]:
    try:
        counts = tuple(int(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not whole counts joined by colons") from None
    if len(counts) < 2 or min(counts) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not two or more counts of at least 1")
    return counts


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.checks.placement",
                                     description="Units, dummies and centroids of a pair or an output bank")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--bank", action="store_true", help="judge an output bank instead of a pair")
    parser.add_argument("--gates", nargs=2, metavar=("FIRST", "SECOND"),
                        help="gate nets, A and B of a pair (GA GB) or bottom and cascode of a bank (GB GC)")
    parser.add_argument("--bulk", default="VSS", help="gate net of the dummies")
    parser.add_argument("--kind", choices=("nmos", "pmos"), default="nmos")
    parser.add_argument("--dummies", type=int, help="dummies at each row end of a pair (1)")
    parser.add_argument("--reference", help="drain net of the bank's reference")
    parser.add_argument("--outputs", type=lambda text: [n for n in text.split(",") if n], metavar="NET,NET",
                        help="drain nets that the bank holds besides the reference")
    parser.add_argument("--drains", nargs=2, metavar=("DA", "DB"),
                        help="drain nets that tell A from B in a pair whose devices share a gate net")
    parser.add_argument("--ratio", type=_ratio, metavar="N:N",
                        help="units of A and B of a pair as drawn (2:2, not 1:1), or fingers of a bank's"
                             " reference and of each output in the order of --outputs")
    parser.add_argument("--cell", help="judge the pair or bank inside the one placement of this cell")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_UM)
    args = parser.parse_args(argv)

    if not args.bank:
        for name in ("reference", "outputs"):
            if getattr(args, name) is not None:
                parser.error(f"--{name} needs --bank")
        first, second = args.gates or ("GA", "GB")
        drains = None
        if args.drains is not None:
            drains = {"A": args.drains[0], "B": args.drains[1]}
            if drains["A"] == drains["B"]:
                parser.error("--drains names one net for A and B")
        elif first == second:
            parser.error("--gates names one net for A and B; tell them apart with --drains")

        # A pair judged without its ratio would pass on any count, so the ratio is asked for.
        if args.ratio is None:
            parser.error("a pair needs --ratio NA:NB, the units of A and B as drawn")
        if len(args.ratio) != 2:
            parser.error(f"--ratio gives {len(args.ratio)} counts, a pair has two devices")
        nets = {"A": first, "B": second, "D": args.bulk}
        dummies = 1 if args.dummies is None else args.dummies
        return report(args.gds, lambda path: check_file(path, nets, args.ratio, args.kind, dummies,
                                                        args.tolerance, drains, args.cell))

    if args.reference is None:
        parser.error("--bank needs --reference")
    for name in ("dummies", "drains"):
        if getattr(args, name) is not None:
            parser.error(f"--{name} applies to a pair only")
    if not args.outputs:
        parser.error("--bank needs --outputs")
    names = [args.reference] + args.outputs
    if len(set(names)) != len(names):
        parser.error("--reference and --outputs name a net twice")
    if args.ratio is None:
        parser.error("--bank needs --ratio, the fingers of the reference and of each output")
    if len(args.ratio) != len(names):
        parser.error(f"--ratio gives {len(args.ratio)} counts for the reference and {len(args.outputs)} outputs")
    counts = dict(zip(names, args.ratio))
    bottom, cascode = args.gates or ("GB", "GC")
    nets = {"B": bottom, "C": cascode, "D": args.bulk}
    return report(args.gds, lambda path: check_bank(path, nets, args.reference, counts, args.kind,
                                                    args.cell, args.tolerance))


if __name__ == "__main__":
    sys.exit(main())
