# ==============================================================================
# ribstrand/layout/cgm_bias.py  Constant-gm bias cell placed from primitives
# ==============================================================================

from dataclasses import dataclass, field
from typing import Dict, List, Optional, Tuple

import klayout.db as db

from ribstrand import kit
from ribstrand.design import DESIGN, BiasDesign
from ribstrand.layout import draw
from ribstrand.layout.cascode import draw_bank, draw_cascode
from ribstrand.layout.ccpair import draw_ccpair
from ribstrand.layout.rarray import draw_rarray
from ribstrand.layout.ring import RING_WIDTH, draw_nring, draw_pring

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

RAIL          = 2.5          # VSS along the bottom, VDD along the top, on Metal3
EDGE          = 1.0          # rails from the parts' rings, and the cell's sides
PART_GAP      = 2.0          # between parts in a row and between rows
CHANNEL_GAP   = 2.0          # between the channel and the rows on either side
TRACK         = 0.30         # Metal3 channel tracks and Metal4 drops
TRACK_PITCH   = 0.80
DROP_PITCH    = 0.70         # least distance between two Metal4 drops side by side
DROP_CLEAR    = 0.50         # drops one above the other keep this much apart
PAD           = 0.40         # Metal2 and Metal3 under a stacked via, above Metal2's least area
PIN_MARGIN    = 0.35         # a drop keeps this far inside the end of its pin
REACH         = 8.0          # a short pin, such as a resistor head, reaches its drop along Metal3
METAL3_CLEAR  = 0.30

# The sink bank's sources reach VSS through their power-down switch, and every millivolt on
# that path leaves the sinks less room at 0.35 V, so SKS runs on a wide track with a drop
# every few um along its pins. The core's drains reach their cascodes through the core
# switches, and wiring there takes VDS from MN1, so those four nets are wide as well.
WIDE          = {"SKS": 2.0, "ND1": 1.0, "ND2": 1.0, "C1S": 1.0, "C2S": 1.0}     # track width, um
MANY_DROPS    = {"SKS": 6.0, "ND1": 6.0, "ND2": 6.0, "C1S": 6.0, "C2S": 6.0}     # least distance between drops of one pin, um

# nMOS rows bottom first; the resistor column stands at the right of them.
NMOS_ROWS     = (("sink_switch", "sinks"),
                 ("core_cascodes", "startup_pull", "startup_lift", "startup_cascodes", "n_copy"),
                 ("core", "rs", "rs_switch", "switches_n"))
RESISTORS     = ("r_source_leg", "r_sink_leg", "r_star")
PMOS_ROW      = ("sources", "mirror", "mirror_cascodes", "p_copy", "switches_p")
MEMBER_GAP    = 3.0          # between two stacks of one group, beyond their own margins

# ------------------------------------------------------------------------------
# Connections, written apart from the schematic so that LVS compares two views
# ------------------------------------------------------------------------------

SINKS   = {f"D{k}": f"ISNK{k}" for k in range(1, 5)}
SOURCES = {f"D{k}": f"SQ{k}" for k in range(1, 5)}

NETS = {
    "core":             dict(GA="VBN", GB="VBN", DA="ND1", DB="ND2", SA="VSS", SB="NS"),
    "core_cascodes":    dict(GA="VBNC", GB="VBNC", SA="C1S", DA="VBN", SB="C2S", DB="VBP"),
    "mirror":           dict(GA="VBP", GB="VBP", SA="VDD", SB="VDD", DA="PD3", DB="PD4"),
    "mirror_cascodes":  dict(GA="VBPC", GB="VBPC", SA="M3S", DA="VBP", SB="M4S", DB="VBN"),
    "rs":               dict(A="NS", B="RSB"),
    "r_star":           dict(A="RST", B="SU"),
    "r_sink_leg":       dict(A="RLA", B="VBNO"),
    "r_source_leg":     dict(A="VBPO", B="RLB"),
    "startup_pull":     dict(S="VSS", GB="VBN", GC="VBNC", X="S1X", D="SU"),
    "startup_lift":     dict(S="VBNC", GB="SU", GC="SU", X="VBN", D="VDD"),
    "startup_cascodes": dict(S="VSS", GB="VBN", GC="SU", X="S5X", D="VBPC"),
    "p_copy":           dict(S="VDD", GB="VBP", GC="VBPC", D="PCD"),
    "n_copy":           dict(S="SKS", GB="VBNO", GC="VBNC", D="VBPC"),
    "sinks":            dict(S="SKS", GB="VBNO", GC="VBNC", DR="VBNO", **SINKS),
    "sources":          dict(S="VDD", GB="VBPO", GC="VBPC", DR="SQR", **SOURCES),
    "rs_switch":        dict(S="VSS", G="PDB", D="RSB"),
    "sink_switch":      dict(S="VSS", G="PDB", D="SKS"),
}

# Power-down stacks, grouped by kind in one ring each: member, its sizes in the design, the
# control net at which it conducts, and its source and drain.
SWITCHES = {
    "switches_n": (("inverter_n",        "inverter_n",    "PD",  "VSS", "PDB"),
                   ("core_switch_1",     "core_switch",   "PDB", "ND1", "C1S"),
                   ("core_switch_2",     "core_switch",   "PDB", "ND2", "C2S"),
                   ("startup_clamp",     "startup_clamp", "PD",  "VSS", "SU"),
                   ("p_copy_gate_n",     "leg_gate_n",    "PDB", "PCD", "VBNC"),
                   ("sink_leg_gate_n",   "leg_gate_n",    "PDB", "VBNC", "RLA"),
                   ("source_leg_gate_n", "leg_gate_n",    "PDB", "RLB", "VBPC"))
                  + tuple((f"source_gate_n{k}", "source_gate_n", "PDB", f"SQ{k}", f"ISRC{k}") for k in range(1, 5)),
    "switches_p": (("inverter_p",        "inverter_p",    "PD",  "VDD", "PDB"),
                   ("mirror_switch_3",   "mirror_switch", "PD",  "PD3", "M3S"),
                   ("mirror_switch_4",   "mirror_switch", "PD",  "PD4", "M4S"),
                   ("r_star_switch",     "r_star_switch", "PD",  "VDD", "RST"),
                   ("p_copy_gate_p",     "leg_gate_p",    "PD",  "PCD", "VBNC"),
                   ("sink_leg_gate_p",   "leg_gate_p",    "PD",  "VBNC", "RLA"),
                   ("source_leg_gate_p", "leg_gate_p",    "PD",  "RLB", "VBPC"),
                   ("reference_switch",  "reference_switch", "PD", "SQR", "VBPO"))
                  + tuple((f"source_gate_p{k}", "source_gate_p", "PD", f"SQ{k}", f"ISRC{k}") for k in range(1, 5)),
}
for group, members in SWITCHES.items():
    NETS[group] = {f"{member}.{port}": net for member, _, on, source, drain in members
                   for port, net in (("S", source), ("G", on), ("D", drain))}

# channel tracks, bottom first; PD and the outputs reach the right edge
OUTPUTS = tuple(f"ISNK{k}" for k in range(1, 5)) + tuple(f"ISRC{k}" for k in range(1, 5))
CHANNEL = ("VBNO", "VBNC", "NS", "ND1", "ND2", "VBN", "SU", "S1X", "S5X",
           "VBP", "PD3", "PD4", "VBPC", "VBPO",
           "RSB", "C1S", "C2S", "SKS", "RLA", "RLB", "PCD", "RST", "M3S", "M4S", "SQR",
           "SQ1", "SQ2", "SQ3", "SQ4", "PDB", "PD") + OUTPUTS
TO_EDGE = ("PD",) + OUTPUTS


@dataclass
class Pin:
    net:   str
    part:  str
    metal: tuple
    x1:    float           # span along the pin's metal where a drop may land
    x2:    float
    y:     float
    x:     Optional[float] = None     # the drop
    via:   Optional[float] = None     # the via stack, apart from the drop on a short pin
    more:  List[float] = field(default_factory=list)    # further drops along a long pin


@dataclass
class Part:
    name:     str
    cell:     object
    ports:    Dict[str, Tuple[tuple, float, float]]
    ring:     db.DBox          # outer edge of the ring, in the part's own frame
    rotated:  bool = False
    trans:    db.DTrans = None

    def size(self) -> Tuple[float, float]:
        box = self.ring
        return (box.height(), box.width()) if self.rotated else (box.width(), box.height())


# ------------------------------------------------------------------------------
# Parts, each a primitive in its ring
# ------------------------------------------------------------------------------

def _draw_group(layout, d: BiasDesign, name: str) -> Part:
    """The group's stacks side by side in one cell, inside one ring; ports named MEMBER.PORT."""
    members = SWITCHES[name]
    kind = getattr(d, members[0][1]).kind
    cell = layout.create_cell(f"part_{name}")
    ports = {}
    x = 0.0
    top = 0.0
    for member, sizes, *_ in members:
        sub = layout.create_cell(f"part_{name}_{member}")
        drawn = draw_cascode(sub, getattr(d, sizes), prefix=f"part_{name}_{member}")
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(x - drawn.outline.left, -drawn.outline.bottom)))
        for port, (metal, px, py) in drawn.ports.items():
            ports[f"{member}.{port}"] = (metal, x - drawn.outline.left + px, py - drawn.outline.bottom)
        x += drawn.outline.width() + MEMBER_GAP
        top = max(top, drawn.outline.height())
    outline = db.DBox(0, 0, x - MEMBER_GAP, top)
    ring = draw_pring(cell, outline, "VSS") if kind == "nmos" else draw_nring(cell, outline, "VDD")
    return Part(name, cell, ports, ring)


def _draw_part(layout, d: BiasDesign, name: str) -> Part:
    if name in SWITCHES:
        return _draw_group(layout, d, name)
    p = getattr(d, name)
    cell = layout.create_cell(f"part_{name}")
    prefix = f"part_{name}"
    if hasattr(p, "roles"):
        drawn = draw_bank(cell, p, prefix=prefix)
    elif hasattr(p, "ratio"):
        drawn = draw_ccpair(cell, p, prefix=prefix)
    elif hasattr(p, "segments"):
        drawn = draw_rarray(cell, p, prefix=prefix)
    else:
        drawn = draw_cascode(cell, p, prefix=prefix)
    kind = getattr(p, "kind", "nmos")
    ring = draw_pring(cell, drawn.outline, "VSS") if kind == "nmos" else draw_nring(cell, drawn.outline, "VDD")
    return Part(name, cell, drawn.ports, ring, rotated=name in RESISTORS)


def _place(top, part: Part, x: float, y: float) -> None:
    """Lower left corner of the part's ring at (x, y); resistors turn a quarter, so their bodies lie along x."""
    box = part.ring
    if part.rotated:
        part.trans = db.DTrans(db.DTrans.R90, db.DVector(x + box.top, y - box.left))
    else:
        part.trans = db.DTrans(db.DVector(x - box.left, y - box.bottom))
    top.insert(db.DCellInstArray(part.cell.cell_index(), part.trans))


def _row(top, parts: List[Part], x: float, y: float) -> float:
    """Parts left to right from (x, y); the row's height."""
    height = 0.0
    for part in parts:
        width, tall = part.size()
        _place(top, part, x, y)
        x += width + PART_GAP
        height = max(height, tall)
    return height


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def _span(layout, part: Part, metal, x: float, y: float) -> Tuple[float, float]:
    """Extent along x, in the top cell, of the metal under a port of the part."""
    region = db.Region(part.cell.begin_shapes_rec(layout.layer(*metal)))
    region.merge()
    region.transform(part.trans.to_itype(layout.dbu))
    at = part.trans * db.DPoint(x, y)
    probe = db.Point(draw.nm(at.x), draw.nm(at.y))
    band = db.Region(db.Box(probe.x - 1, probe.y - 1, probe.x + 1, probe.y + 1))
    found = [p for p in region.each() if not (db.Region(p) & band).is_empty()]
    if not found:
        raise kit.KitError(f"{part.name}: no {metal} under its port at ({at.x:.3f}, {at.y:.3f})")
    cut = db.Region(found[0]) & db.Region(db.Box(-10 ** 9, probe.y - 50, 10 ** 9, probe.y + 50))
    piece = [p for p in cut.each() if p.bbox().contains(probe)][0].bbox()
    return piece.left * layout.dbu, piece.right * layout.dbu


def _pins(layout, parts: Dict[str, Part]) -> List[Pin]:
    pins = []
    for name, part in parts.items():
        for port, (metal, x, y) in part.ports.items():
            x1, x2 = _span(layout, part, metal, x, y)
            at = part.trans * db.DPoint(x, y)
            pins.append(Pin(NETS[name][port], name, metal, x1, x2, draw.on_grid(at.y)))

        # the ring's side that faces its rail
        ring = part.trans * part.ring
        net = "VSS" if part.name not in PMOS_ROW else "VDD"
        y = draw.on_grid(ring.bottom + RING_WIDTH / 2 if net == "VSS" else ring.top - RING_WIDTH / 2)
        pins.append(Pin(net, name, kit.METAL1, ring.left + RING_WIDTH, ring.right - RING_WIDTH, y))
    return pins


# ------------------------------------------------------------------------------
# Drops and channel
# ------------------------------------------------------------------------------

def _place_drops(pins: List[Pin], track_y: Dict[str, float]) -> None:
    """Give every pin the x of its Metal4 drop, nearest its span's middle, clear of the drops placed."""
    drops: List[Tuple[float, float, float]] = []
    metal3: List[Tuple[float, float, float]] = []
    for pin in sorted(pins, key=lambda p: (p.x2 - p.x1, p.x1)):
        low, high = sorted((pin.y, track_y[pin.net]))
        low, high = low - DROP_CLEAR, high + DROP_CLEAR
        lo, hi = pin.x1 + PIN_MARGIN, pin.x2 - PIN_MARGIN
        short = hi - lo < 3 * DROP_PITCH
        middle = draw.on_grid((pin.x1 + pin.x2) / 2)

        # A short pin takes its via at its middle or at either end, and reaches its drop along Metal3,
        # so that two short pins of one small stack, 0.6 um apart, need not meet on Metal3.
        vias = [middle]
        if short:
            vias += [draw.on_grid(lo), draw.on_grid(hi)]
        for via in vias:
            if short:
                lo, hi = via - REACH, via + REACH
            steps = int((hi - lo) / 2 / 0.05) + 1
            for k in range(2 * steps + 1):
                x = draw.on_grid(via + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1))
                if x < lo - 1e-9 or x > hi + 1e-9:
                    continue
                if any(abs(x - px) < DROP_PITCH and high > pl and low < ph for px, pl, ph in drops):
                    continue
                at = via if short else x
                x1, x2 = min(x, at) - PAD / 2, max(x, at) + PAD / 2
                if any(abs(pin.y - y) < PAD + METAL3_CLEAR and x2 + METAL3_CLEAR > a and x1 - METAL3_CLEAR < b
                       for y, a, b in metal3):
                    continue
                pin.x, pin.via = x, at
                drops.append((x, low, high))
                metal3.append((pin.y, x1, x2))
                break
            if pin.x is not None:
                break
        if pin.x is None:
            raise kit.KitError(f"no room for the drop of {pin.net} from {pin.part}")

    # further drops along the long pins of the nets that carry a large current
    for pin in pins:
        spacing = MANY_DROPS.get(pin.net)
        if spacing is None or pin.x2 - pin.x1 < 2 * spacing:
            continue
        low, high = sorted((pin.y, track_y[pin.net]))
        low, high = low - DROP_CLEAR, high + DROP_CLEAR
        x = draw.on_grid(pin.x1 + PIN_MARGIN)
        while x <= pin.x2 - PIN_MARGIN:
            clear_drop = all(abs(x - px) >= DROP_PITCH or high <= pl or low >= ph for px, pl, ph in drops)
            clear_metal = all(abs(pin.y - y) >= PAD + METAL3_CLEAR or x + PAD / 2 + METAL3_CLEAR <= a
                              or x - PAD / 2 - METAL3_CLEAR >= b for y, a, b in metal3)
            if clear_drop and clear_metal and all(abs(x - other) >= spacing for other in pin.more + [pin.x]):
                pin.more.append(x)
                drops.append((x, low, high))
                metal3.append((pin.y, x - PAD / 2, x + PAD / 2))
                x = draw.on_grid(x + spacing)
            else:
                x = draw.on_grid(x + 0.05)


def _stack(top, pin: Pin) -> None:
    """Vias from the pin's metal up to Metal3, along Metal3 to the drop, and up to Metal4."""
    x, y = pin.via, pin.y
    if pin.metal == kit.METAL1:
        draw.via1(top, x, y)
        draw.square(top, kit.METAL2, x, y, PAD)
    draw.via2(top, x, y)
    draw.square(top, kit.METAL3, x, y, PAD)
    if pin.x != x:
        draw.box(top, kit.METAL3, min(x, pin.x) - PAD / 2, y - PAD / 2, max(x, pin.x) + PAD / 2, y + PAD / 2)
    draw.via3(top, pin.x, y)


def draw_cgm_bias(top, d: BiasDesign = DESIGN) -> db.DBox:
    layout = top.layout()
    parts = {name: _draw_part(layout, d, name) for name in NETS}

    # nMOS rows from the VSS rail up, the resistor column at their right
    y = RAIL + EDGE
    x0 = EDGE
    right = 0.0
    for names in NMOS_ROWS:
        row = [parts[n] for n in names]
        height = _row(top, row, x0, y)
        right = max(right, x0 + sum(p.size()[0] for p in row) + PART_GAP * (len(row) - 1))
        y += height + PART_GAP
    column_x = right + PART_GAP
    column_y = RAIL + EDGE
    for name in RESISTORS:
        part = parts[name]
        _place(top, part, column_x, column_y)
        column_y += part.size()[1] + PART_GAP
    band_top = max(y, column_y) - PART_GAP
    width = column_x + max(parts[n].size()[0] for n in RESISTORS) + EDGE

    # channel, then the pMOS row
    channel_y = band_top + CHANNEL_GAP
    track_y = {}
    y = channel_y
    for k, net in enumerate(CHANNEL):
        if k:
            y += TRACK_PITCH + (WIDE.get(net, TRACK) - TRACK) / 2 + (WIDE.get(CHANNEL[k - 1], TRACK) - TRACK) / 2
        track_y[net] = y
    pmos_y = y + CHANNEL_GAP
    pmos_height = _row(top, [parts[n] for n in PMOS_ROW], x0, pmos_y)
    height = pmos_y + pmos_height + EDGE + RAIL
    width = max(width, x0 + sum(parts[n].size()[0] for n in PMOS_ROW) + PART_GAP * (len(PMOS_ROW) - 1) + EDGE)
    track_y["VSS"] = RAIL / 2
    track_y["VDD"] = height - RAIL / 2

    # drops from every pin to its track
    pins = _pins(layout, parts)
    _place_drops(pins, track_y)
    for pin in pins:
        _stack(top, pin)
        ty = track_y[pin.net]
        y1, y2 = sorted((pin.y, ty))
        for x in [pin.x] + pin.more:
            if x != pin.x:
                _stack(top, Pin(pin.net, pin.part, pin.metal, pin.x1, pin.x2, pin.y, x, x))
            draw.box(top, kit.METAL4, x - TRACK / 2, y1 - PAD / 2, x + TRACK / 2, y2 + PAD / 2)
            draw.via3(top, x, ty)

    # rails and channel tracks, each labelled
    draw.box(top, kit.METAL3, 0, 0, width, RAIL)
    draw.box(top, kit.METAL3, 0, height - RAIL, width, height)
    draw.label(top, kit.METAL3, "VSS", 1.0, RAIL / 2)
    draw.label(top, kit.METAL3, "VDD", 1.0, height - RAIL / 2)
    for net in CHANNEL:
        xs = [x for p in pins if p.net == net for x in [p.x] + p.more]
        x1 = min(xs) - PAD
        x2 = width if net in TO_EDGE else max(xs) + PAD
        ty = track_y[net]
        half = WIDE.get(net, TRACK) / 2
        draw.box(top, kit.METAL3, x1, ty - half, x2, ty + half)
        draw.label(top, kit.METAL3, net, x2 - 0.3 if net in TO_EDGE else x1 + 0.3, ty)
    return db.DBox(0, 0, width, height)
