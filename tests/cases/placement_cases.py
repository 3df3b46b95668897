# ==============================================================================
# tests/cases/placement_cases.py  Layouts for the placement check tests
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

import ribstrand.layout  # noqa: F401  registers SG13_dev
from ribstrand import kit
from ribstrand.layout import draw

# ------------------------------------------------------------------------------
# Plain unit (um)
# ------------------------------------------------------------------------------

PITCH  = 3.0
WIDTH  = 2.0
HEIGHT = 2.0
GATE   = 0.5
NETS   = {"A": "GA", "B": "GB", "D": "VSS"}
GOOD   = "DBBABBD"


def unit(cell, x, y, role, gate=GATE):
    """Activ crossed by one gate, the gate brought up to a labelled Metal1 pad."""
    draw.box(cell, kit.ACTIV, x, y, x + WIDTH, y + HEIGHT)
    gx = x + WIDTH / 2
    draw.box(cell, kit.GATPOLY, gx - gate / 2, y - 0.2, gx + gate / 2, y + HEIGHT + 0.8)
    draw.square(cell, kit.CONT, gx, y + HEIGHT + 0.5, draw.CONT_SIZE)
    draw.box(cell, kit.METAL1, gx - 0.2, y + HEIGHT + 0.3, gx + 0.2, y + HEIGHT + 0.7)
    draw.label(cell, kit.METAL1, NETS[role], gx, y + HEIGHT + 0.5)


def pair(path, rows=(GOOD,), shift=None, gates=None):
    """Rows of roles, bottom first; shift moves every unit of a role by dx um, gates gives the
    units of the bottom row's columns another gate length, um."""
    shift, gates = shift or {}, gates or {}
    layout = kit.new_layout()
    top = layout.create_cell("case")
    for r, roles in enumerate(rows):
        for c, role in enumerate(roles):
            length = gates.get(c, GATE) if r == 0 else GATE
            unit(top, c * PITCH + shift.get(role, 0.0), r * 5.0, role, length)
    layout.write(str(path))
    return path


CASES = {
    "good":            dict(),
    "two_rows":        dict(rows=("DBAD", "DABD")),
    "just_inside":     dict(shift={"A": 0.095}),
    "just_past":       dict(shift={"A": 0.105}),
    "a_further":       dict(shift={"A": 0.3, "B": 0.1}),
    "b_further":       dict(shift={"A": 0.1, "B": 0.3}),
    "no_left_dummy":   dict(rows=("BBABBD",)),
    "no_right_dummy":  dict(rows=("DBBABB",)),
    "off_centre":      dict(rows=("DBABBBD",)),
    "two_three":       dict(rows=("DBABABD",)),
    "four_one":        dict(rows=("DAABAAD",)),
    "one_six":         dict(rows=("DBBBABBBD",)),
    "a_longer":        dict(gates={3: 0.7}),
    "b_longer":        dict(gates={1: 0.7, 5: 0.7}),
}

# units of A and B that each layout draws
RATIOS = {
    "good": (1, 4), "two_rows": (2, 2), "just_inside": (1, 4), "just_past": (1, 4), "a_further": (1, 4),
    "b_further": (1, 4), "no_left_dummy": (1, 4), "no_right_dummy": (1, 4), "off_centre": (1, 4),
    "two_three": (2, 3), "four_one": (4, 1), "one_six": (1, 6), "a_longer": (1, 4), "b_longer": (1, 4),
}


# ------------------------------------------------------------------------------
# Units on one gate net, told apart by their drains (um)
# ------------------------------------------------------------------------------

SHARED_NETS = {"A": "VG", "B": "VG", "D": "VSS"}
DRAINS      = {"A": "DA", "B": "DB"}
STRIPS      = {"A": ("S", "DA", "S"), "B": ("S", "DB", "S"), "D": ("VSS", "VSS", "VSS")}
APART       = {"A": ("SA", "DA", "SA"), "B": ("SB", "DB", "SB"), "D": ("VSS", "VSS", "VSS")}
GATES_AT    = (0.6, 1.4)                  # gate centres from the unit's left edge
SHORT       = 0.3                         # gate length
STRIPS_AT   = (0.225, 1.0, 1.775)         # strip centres from the unit's left edge
ONE_GATE_AT = ((1.0,), (0.425, 1.575))    # gate and strip centres of a unit given two strips
STRAY       = 10                          # column of the unit that --cell leaves out


def shared_unit(cell, x, y, gate, strips):
    """Activ crossed by two gates on one poly bar, each strip contacted up to a labelled Metal1 pad.

    A unit given two strips has one gate between them.
    """
    gates_at, strips_at = ONE_GATE_AT if len(strips) == 2 else (GATES_AT, STRIPS_AT)
    draw.box(cell, kit.ACTIV, x, y, x + WIDTH, y + HEIGHT)

    # gates joined above Activ
    for gx in gates_at:
        draw.box(cell, kit.GATPOLY, x + gx - SHORT / 2, y - 0.2, x + gx + SHORT / 2, y + HEIGHT + 0.8)
    draw.box(cell, kit.GATPOLY, x + gates_at[0] - SHORT / 2, y + HEIGHT + 0.3,
             x + gates_at[-1] + SHORT / 2, y + HEIGHT + 0.8)
    cx = x + WIDTH / 2
    draw.square(cell, kit.CONT, cx, y + HEIGHT + 0.55, draw.CONT_SIZE)
    draw.box(cell, kit.METAL1, cx - 0.2, y + HEIGHT + 0.35, cx + 0.2, y + HEIGHT + 0.75)
    draw.label(cell, kit.METAL1, gate, cx, y + HEIGHT + 0.55)

    # strips, a tuple of nets labelling one strip several times
    for sx, names in zip(strips_at, strips):
        draw.square(cell, kit.CONT, x + sx, y + HEIGHT / 2, draw.CONT_SIZE)
        draw.box(cell, kit.METAL1, x + sx - 0.15, y + HEIGHT / 2 - 0.15, x + sx + 0.15, y + HEIGHT / 2 + 0.15)
        for net in (names,) if isinstance(names, str) else names:
            draw.label(cell, kit.METAL1, net, x + sx, y + HEIGHT / 2)


def shared_row(cell, roles, shift, units, strips):
    for c, role in enumerate(roles):
        gate, nets = units.get(c, (SHARED_NETS[role], strips[role]))
        shared_unit(cell, c * PITCH + shift.get(role, 0.0), 0.0, gate, nets)


def shared_pair(path, roles=GOOD, shift=None, units=None, placed=(), stray=False, straddle=False,
                strips=STRIPS):
    """One row on the shared gate net, in the top cell or placed as the cell "pair" at each (x, y) um.

    units puts the unit in a column on another gate net and strips, stray adds an A unit in the top
    cell beside the row, and straddle an Activ of the top cell that merges with the right dummy.
    strips gives the nets of each role's strips.
    """
    shift, units = shift or {}, units or {}
    layout = kit.new_layout()
    top = layout.create_cell("case")
    if placed:
        inner = layout.create_cell("pair")
        shared_row(inner, roles, shift, units, strips)
        for x, y in placed:
            top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(x, y)))
    else:
        shared_row(top, roles, shift, units, strips)
    if stray:
        shared_unit(top, STRAY * PITCH, 0.0, SHARED_NETS["A"], STRIPS["A"])
    if straddle:
        right = (len(roles) - 1) * PITCH + WIDTH
        draw.box(top, kit.ACTIV, right - 0.1, 0.0, right + 1.0, HEIGHT)
    layout.write(str(path))
    return path


SHARED_CASES = {
    "shared_good":         dict(),
    "shared_just_inside":  dict(shift={"A": 0.095}),
    "shared_just_past":    dict(shift={"A": 0.105}),
    "shared_a_further":    dict(shift={"A": 0.3, "B": 0.1}),
    "shared_b_further":    dict(shift={"A": 0.1, "B": 0.3}),
    "both_drains":         dict(units={3: ("VG", ("S", "DA", "DB"))}),
    "no_drain":            dict(units={3: ("VG", ("S", "DX", "S"))}),
    "drain_twice":         dict(units={3: ("VG", ("DA", "DA", "S"))}),
    "shorted_strip":       dict(units={3: ("VG", ("S", ("DA", "DB"), "S"))}),
    "dummy_off_bulk":      dict(units={0: ("VSS", ("VSS", "S", "VSS"))}),
    "gate_off":            dict(units={3: ("VX", STRIPS["A"])}),
    "placed":              dict(placed=[(40.0, 10.0)], stray=True),
    "placed_twice":        dict(placed=[(0.0, 0.0), (0.0, 10.0)]),
    "placed_gate_off":     dict(placed=[(0.0, 0.0)], units={3: ("VX", STRIPS["A"])}),
    "straddle":            dict(placed=[(0.0, 0.0)], straddle=True),
    "apart_sources":       dict(strips=APART),
    "shared_four_one":     dict(roles="DAABAAD"),
    "drain_outside":       dict(units={1: ("VG", ("DB", "S", "DB"))}),
    "one_gate":            dict(units={1: ("VG", ("S", "DB"))}),
}


def write_all(folder) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {name: pair(folder / f"{name}.gds", **spec) for name, spec in CASES.items()}
    written.update({name: shared_pair(folder / f"{name}.gds", **spec) for name, spec in SHARED_CASES.items()})
    return written


if __name__ == "__main__":
    for name, path in write_all(sys.argv[1] if len(sys.argv) > 1 else "build/tests/placement").items():
        print(name, path)
