# ==============================================================================
# ribstrand/layout/cascode.py  Cascode stacks and banks, layout view
# ==============================================================================

from typing import Dict, List

import klayout.db as db

from ribstrand import kit
from ribstrand.layout import draw
from ribstrand.layout.draw import Drawn
from ribstrand.layout.mos import BAR_MIN, BAR_TOP, draw_device, pcell_string
from ribstrand.params import (TRACK_PITCH_UM, BankParams, CascodeParams, Finger, check_bank,
                              check_cascode)

# ------------------------------------------------------------------------------
# Row geometry (um)
# ------------------------------------------------------------------------------

BAR_NEAR       = 0.40          # poly bar from Activ, clear of the other gates' ends
BAR_FAR        = 0.70
STRAP_NEAR     = 0.42
STRAP_FAR      = 0.68
TRACK_HALF     = 0.15
TRACK_END      = 0.20          # track past its last strip
TRACK_LEAST    = 0.50          # a track over one strip, long enough for Metal2's least area (M2.d)
PAD_WIDTH      = 0.21          # Metal1 under a via on a 0.16 um strip
PAD_HEIGHT     = 0.29
SIDE_MARGIN    = 1.00
END_MARGIN     = 0.60
DEVICE_GAP     = 1.20          # between the two devices of an unshared stack, room for the middle jog
TIE_CLEAR      = 0.55          # tie of two gate straps, left of the first strip's centre
TIE_HALF       = 0.15


def _shape(layout, pcell):
    """Gate span and the two strip centres of a one-finger PCell, in um from its origin."""
    dbu = layout.dbu
    gate = [b for b in pcell.shapes(layout.layer(*kit.GATPOLY)).each() if b.is_box()][0].box
    strips = sorted({(b.box.left + b.box.right) / 2 * dbu
                     for b in pcell.shapes(layout.layer(*kit.METAL1)).each() if b.is_box()})
    if len(strips) != 2:
        raise kit.KitError(f"one-finger PCell drew {len(strips)} strips")
    return (gate.left * dbu, gate.right * dbu), strips


def _pad_and_via(cell, x, y):
    draw.box(cell, kit.METAL1, x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
    draw.via1(cell, x, y)


def _track(cell, x1, x2, y):
    grow = max(0.0, TRACK_LEAST - (x2 - x1)) / 2
    draw.box(cell, kit.METAL2, x1 - TRACK_END - grow, y - TRACK_HALF, x2 + TRACK_END + grow, y + TRACK_HALF)


def _bar(cell, spans, edge, sign):
    """Gate extensions, a contacted poly bar and its Metal1 strap; the strap's centre."""
    for x1, x2 in spans:
        draw.box(cell, kit.GATPOLY, x1, edge, x2, edge + sign * BAR_FAR)
    centre = (spans[0][0] + spans[-1][1]) / 2
    bar_x1 = min(spans[0][0], centre - BAR_MIN / 2)
    bar_x2 = max(spans[-1][1], centre + BAR_MIN / 2)
    near, far = edge + sign * BAR_NEAR, edge + sign * BAR_FAR
    draw.box(cell, kit.GATPOLY, bar_x1, near, bar_x2, far)
    draw.contact_row(cell, bar_x1, bar_x2, min(near, far), max(near, far))
    draw.box(cell, kit.METAL1, bar_x1 + 0.02, edge + sign * STRAP_NEAR, bar_x2 - 0.02, edge + sign * STRAP_FAR)
    return centre, edge + sign * (STRAP_NEAR + STRAP_FAR) / 2


# ------------------------------------------------------------------------------
# One row of stack fingers
# ------------------------------------------------------------------------------

def _draw_row(cell, kind: str, finger: float, lengths: Dict[str, float], fingers: List[Finger],
              tracks: List[str], tied: bool = False) -> Drawn:
    layout = cell.layout()
    devices = {role: layout.create_cell(kind, "SG13_dev", {"w": pcell_string(finger),
                                                           "l": pcell_string(lengths[role]), "ng": "1"})
               for role in ("B", "C")}
    shapes = {role: _shape(layout, cell_) for role, cell_ in devices.items()}

    gates = [(role, f.owner is None) for f in fingers for role in f.gates]
    nets = [fingers[0].strips[0]] + [net for f in fingers for net in f.strips[1:]]
    h = finger
    y0 = END_MARGIN + BAR_FAR
    first = shapes[gates[0][0]][1][0]

    # devices sharing their strips
    strip_x = [SIDE_MARGIN + first]
    gate_x = []
    for role, _ in gates:
        (g1, g2), (s1, s2) = shapes[role]
        left = strip_x[-1] - s1
        cell.insert(db.DCellInstArray(devices[role].cell_index(), db.DTrans(left, y0)))
        gate_x.append((left + g1, left + g2))
        strip_x.append(left + s2)

    # tracks over the fingers, S lowest
    middle = draw.on_grid(y0 + h / 2)
    track_y = {net: draw.on_grid(middle + (k - (len(tracks) - 1) / 2) * TRACK_PITCH_UM)
               for k, net in enumerate(tracks)}
    ports = {}
    for net in tracks:
        xs = [x for x, n in zip(strip_x, nets) if n == net]
        _track(cell, xs[0], xs[-1], track_y[net])
        for x in xs:
            _pad_and_via(cell, x, track_y[net])
        ports[net] = (kit.METAL2, xs[0], track_y[net])

    # bottom gates strapped above, cascode gates below
    straps = {}
    for role, sign, net in (("B", 1, "GB"), ("C", -1, "GC")):
        spans = [x for x, (r, dummy) in zip(gate_x, gates) if r == role and not dummy]
        x, y = _bar(cell, spans, y0 + h if sign > 0 else y0, sign)
        ports[net] = (kit.METAL1, x, y)
        straps[net] = (spans[0][0], y)

    # tied gates: both straps joined by Metal1 down the left side, clear of the first strip
    if tied:
        side = strip_x[0] - TIE_CLEAR
        (top_x, top_y), (low_x, low_y) = straps["GB"], straps["GC"]
        for x_strap, y in ((top_x, top_y), (low_x, low_y)):
            draw.box(cell, kit.METAL1, side - TIE_HALF, y - TIE_HALF, x_strap + 0.2, y + TIE_HALF)
        draw.box(cell, kit.METAL1, side - TIE_HALF, low_y - TIE_HALF, side + TIE_HALF, top_y + TIE_HALF)
        ports["G"] = ports.pop("GB")
        del ports["GC"]

    # dummies: both gates strapped above and taken down to the S track
    for k, f in enumerate(fingers):
        if f.owner is None:
            x, y = _bar(cell, gate_x[2 * k:2 * k + 2], y0 + h, 1)
            draw.via1(cell, x, y)
            draw.box(cell, kit.METAL2, x - TRACK_HALF, track_y["S"], x + TRACK_HALF, y + TRACK_HALF)

    width = strip_x[-1] + first + SIDE_MARGIN
    height = y0 + h + BAR_FAR + END_MARGIN
    return Drawn(db.DBox(0, 0, width, height), ports)


# ------------------------------------------------------------------------------
# Two devices side by side
# ------------------------------------------------------------------------------

def _draw_apart(cell, p: CascodeParams, prefix: str) -> Drawn:
    """Bottom on the left, cascode on the right, the middle joined by a Metal2 jog between them."""
    layout = cell.layout()
    bottom = draw_device(layout, p.kind, p.bottom.width, p.bottom.length, p.bottom.fingers, f"{prefix}_bottom")
    top = draw_device(layout, p.kind, p.cascode.width, p.cascode.length, p.cascode.fingers, f"{prefix}_cascode")
    x_bottom = SIDE_MARGIN
    x_top = SIDE_MARGIN + bottom.width + DEVICE_GAP
    jog = SIDE_MARGIN + bottom.width + DEVICE_GAP / 2
    ports = {}

    # each device's strips: S and X under the bottom, X and D under the cascode
    joins = []
    for device, x0, nets in ((bottom, x_bottom, ("S", "X")), (top, x_top, ("X", "D"))):
        cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(x0, END_MARGIN)))
        middle = draw.on_grid(END_MARGIN + device.height / 2)
        for k, net in enumerate(nets):
            y = draw.on_grid(middle + (k - 0.5) * TRACK_PITCH_UM)
            xs = [x0 + s for s in device.strips[k::2]]
            if net == "X":
                joins.append(y)
                x1, x2 = (xs[0], jog) if device is bottom else (jog, xs[-1])
                _track(cell, x1, x2, y)
            else:
                _track(cell, xs[0], xs[-1], y)
                ports[net] = (kit.METAL2, xs[0], y)
            for x in xs:
                _pad_and_via(cell, x, y)
        gate = "GB" if device is bottom else "GC"
        ports[gate] = (kit.METAL1, x0 + sum(device.strap) / 2, END_MARGIN + sum(device.strap_y) / 2)

    # middle jog
    y1, y2 = sorted(joins)
    draw.box(cell, kit.METAL2, jog - TRACK_HALF, y1 - TRACK_HALF, jog + TRACK_HALF, y2 + TRACK_HALF)
    if p.middle:
        ports["X"] = (kit.METAL2, jog, (y1 + y2) / 2)

    width = x_top + top.width + SIDE_MARGIN
    height = END_MARGIN + max(bottom.height, top.height) + BAR_TOP + END_MARGIN
    return Drawn(db.DBox(0, 0, width, height), ports)


# ------------------------------------------------------------------------------
# Generators
# ------------------------------------------------------------------------------

def draw_cascode(cell, p: CascodeParams, prefix: str = "cascode") -> Drawn:
    """Draw the stack into cell, origin at the outline's lower left corner."""
    fingers = check_cascode(p)
    if not fingers:
        return _draw_apart(cell, p, prefix)
    tracks = ["S"] + (["X"] if p.middle else []) + ["D"]
    return _draw_row(cell, p.kind, p.bottom.finger, {"B": p.bottom.length, "C": p.cascode.length}, fingers,
                     tracks, p.tied)


def draw_bank(cell, p: BankParams, prefix: str = "bank") -> Drawn:
    """Draw the bank into cell; drain ports are D and the owner, as in the schematic."""
    fingers = check_bank(p)
    tracks = ["S"] + ["D" + o for o in p.outputs]
    return _draw_row(cell, p.kind, p.finger, {"B": p.bottom_length, "C": p.cascode_length}, fingers, tracks)
