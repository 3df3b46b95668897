# ==============================================================================
# tests/cases/bank_cases.py  Output bank layouts for the placement check tests
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

import ribstrand.layout  # noqa: F401  registers SG13_dev
from ribstrand import kit
from ribstrand.layout import draw

# ------------------------------------------------------------------------------
# Plain stack finger (um)
# ------------------------------------------------------------------------------

HEIGHT         = 2.0           # Activ across the row, the gate width
BOTTOM_LENGTH  = 0.8
CASCODE_LENGTH = 0.4
STRIP          = 0.6
ISLAND_GAP     = 1.0
FINGER_PITCH   = BOTTOM_LENGTH + CASCODE_LENGTH + 2 * STRIP

NETS      = {"B": "GB", "C": "GC", "D": "VSS"}
PMOS_NETS = {"B": "GB", "C": "GC", "D": "VDD"}
DRAINS    = {"1": "ISNK1", "2": "ISNK2", "3": "ISNK3", "4": "ISNK4", "R": "DR"}
REFERENCE = "DR"
OUTPUTS   = ["ISNK1", "ISNK2", "ISNK3", "ISNK4"]
COUNTS    = {"DR": 2, "ISNK1": 4, "ISNK2": 4, "ISNK3": 4, "ISNK4": 4}    # fingers of GOOD and SPLIT

GOOD      = "D11223344RR44332211D"
FULL      = "D1111222233334444RR4444333322221111D"
SPLIT     = "D|11|22|33|44|RR|44|33|22|11|D"


def _gate(cell, x, length, net):
    """Poly across the row, brought up through Cont to a labelled Metal1 pad."""
    draw.box(cell, kit.GATPOLY, x, -0.2, x + length, HEIGHT + 0.8)
    gx = x + length / 2
    draw.square(cell, kit.CONT, gx, HEIGHT + 0.5, draw.CONT_SIZE)
    draw.box(cell, kit.METAL1, gx - 0.2, HEIGHT + 0.3, gx + 0.2, HEIGHT + 0.7)
    draw.label(cell, kit.METAL1, net, gx, HEIGHT + 0.5)


def _strip(cell, x, outer, labels):
    """Cont and Metal1 on a strip; an outer strip goes on through Via1 to Metal2 and its labels."""
    sx = x + STRIP / 2
    draw.square(cell, kit.CONT, sx, HEIGHT / 2, draw.CONT_SIZE)
    draw.box(cell, kit.METAL1, sx - 0.2, HEIGHT / 2 - 0.2, sx + 0.2, HEIGHT / 2 + 0.2)
    if not outer:
        return
    draw.via1(cell, sx, HEIGHT / 2)
    draw.box(cell, kit.METAL2, sx - 0.2, HEIGHT / 2 - 0.2, sx + 0.2, HEIGHT / 2 + 0.2)
    for net in labels:
        draw.label(cell, kit.METAL2, net, sx, HEIGHT / 2)


# ------------------------------------------------------------------------------
# Bank row
# ------------------------------------------------------------------------------

def _island(island, first):
    """Strips and gates of one island, each finger turned to share the strip on its left."""
    strips, fingers = ["S"], []
    for number, finger in enumerate(island, first):
        if finger == "D":
            if strips[-1] != "S":
                raise ValueError(f"dummy after a drain strip in {island}")
            fingers.append((number, (("D", BOTTOM_LENGTH), ("D", CASCODE_LENGTH))))
            strips += ["X", "S"]
        elif strips[-1] == "S":
            fingers.append((number, (("B", BOTTOM_LENGTH), ("C", CASCODE_LENGTH))))
            strips += ["X", finger]
        elif strips[-1] == finger:
            fingers.append((number, (("C", CASCODE_LENGTH), ("B", BOTTOM_LENGTH))))
            strips += ["X", "S"]
        else:
            raise ValueError(f"finger {finger} after a drain of {strips[-1]} in {island}")
    return strips, fingers


def draw_bank(cell, row=GOOD, nets=NETS, shift=None, gates=None, drains=None, extra=None, kind="nmos",
              longer=None):
    """Islands split by "|", a character a finger: D dummy, R reference, 1 to 4 outputs.

    shift moves the islands of one output by dx um, gates puts the bottom ("B") or cascode ("C")
    gate of a finger (counted along the row) on another net, drains relabels or (None) unlabels
    an output's drains, extra adds a second label to the drain strip of a finger, and longer
    lengthens the bottom gate of a finger by dl um.
    """
    shift, gates, drains, extra = shift or {}, gates or {}, {**DRAINS, **(drains or {})}, extra or {}
    longer = longer or {}
    x = 0.0
    first = 0
    for island in row.split("|"):
        strips, fingers = _island(island, first)
        first += len(fingers)
        owners = set(island)
        if len(owners) > 1 and owners & set(shift):
            raise ValueError(f"island {island} holds more than the shifted output")
        dx = shift.get(island[0], 0.0)

        # labels of the strips
        labels = [[] if s == "X" else [nets["D"]] if s == "S" else [drains[s]] for s in strips]
        labels = [[net for net in names if net] for names in labels]
        for j, (number, levels) in enumerate(fingers):
            if number in extra:
                labels[2 * j + 2 if levels[1][0] == "C" else 2 * j].append(extra[number])

        # strips and gates left to right
        left = cursor = x + dx
        for k, strip in enumerate(strips):
            _strip(cell, cursor, strip != "X", labels[k])
            cursor += STRIP
            if k == len(strips) - 1:
                break
            number, levels = fingers[k // 2]
            role, length = levels[k % 2]
            if role == "B":
                length += longer.get(number, 0.0)
            _gate(cell, cursor, length, gates.get(number, {}).get(role, nets[role]))
            cursor += length

        draw.box(cell, kit.ACTIV, left, 0.0, cursor, HEIGHT)
        if kind == "pmos":
            draw.box(cell, kit.PSD, left - 0.3, -0.3, cursor + 0.3, HEIGHT + 0.3)
            draw.box(cell, kit.NWELL, left - 0.6, -0.6, cursor + 0.6, HEIGHT + 0.6)
        x = cursor - dx + ISLAND_GAP


def bank(path, placed=(), stray=False, stub=False, **spec):
    """A bank in the top cell, or placed as the cell "bank" at each (x, y) um of placed.

    stray adds a finger on other nets beside the bank, stub a poly stub that stops inside a strip.
    """
    layout = kit.new_layout()
    top = layout.create_cell("case")
    if placed:
        inner = layout.create_cell("bank")
        draw_bank(inner, **spec)
        for x, y in placed:
            top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(x, y)))
    else:
        draw_bank(top, **spec)
    if stray:
        draw_bank(top, row="1", gates={0: {"B": "GX", "C": "GY"}}, drains={"1": "OUTX"}, shift={"1": 60.0})
    if stub:
        draw.box(top, kit.GATPOLY, 0.2, -0.2, 0.4, 0.6)
    layout.write(str(path))
    return path


CASES = {
    "good":             dict(),
    "full":             dict(row=FULL),
    "split":            dict(row=SPLIT),
    "pmos":             dict(nets=PMOS_NETS, kind="pmos"),
    "two_swapped":      dict(row="D11223344RR44223311D"),
    "one_left":         dict(row="D1111223344RR443322D"),
    "lone":             dict(row="D1|RR|11|D"),
    "just_inside":      dict(row=SPLIT, shift={"1": 0.095}),
    "just_past":        dict(row=SPLIT, shift={"1": 0.105}),
    "one_further":      dict(row=SPLIT, shift={"1": 0.3, "2": 0.2}),
    "two_further":      dict(row=SPLIT, shift={"1": 0.2, "2": 0.3}),
    "no_left_dummy":    dict(row="11223344RR44332211D"),
    "no_right_dummy":   dict(row="D11223344RR44332211"),
    "unknown_gate":     dict(gates={3: {"B": "GX"}}),
    "unlabelled_drain": dict(drains={"3": None}),
    "no_partner":       dict(gates={3: {"C": "GB"}}),
    "reversed":         dict(gates={3: {"B": "GC", "C": "GB"}}),
    "shorted_drain":    dict(extra={1: "ISNK2"}),
    "no_reference":     dict(row="D11223344332211D"),
    "reference_only":   dict(row="DRRD"),
    "stray":            dict(stray=True),
    "placed":           dict(placed=[(0.0, 0.0)], stray=True),
    "placed_twice":     dict(placed=[(0.0, 0.0), (0.0, 10.0)], stray=True),
    "two_rows":         dict(placed=[(0.0, 0.0), (0.0, 10.0)]),
    "stub":             dict(stub=True),
    "extra_pair":       dict(row="D1111223344RR44332211D"),
    "short_pair":       dict(row="D223344RR44332211D"),
    "longer_output":    dict(longer={1: 0.2}),
    "longer_reference": dict(longer={9: 0.2}),
}


def write_all(folder) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {name: bank(folder / f"{name}.gds", **spec) for name, spec in CASES.items()}


if __name__ == "__main__":
    for name, path in write_all(sys.argv[1] if len(sys.argv) > 1 else "build/tests/bank").items():
        print(name, path)
