# ==============================================================================
# tests/cases/placement_cases.py  Layouts for the placement check tests
# ==============================================================================

import sys
from pathlib import Path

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


def unit(cell, x, y, role):
    """Activ crossed by one gate, the gate brought up to a labelled Metal1 pad."""
    draw.box(cell, kit.ACTIV, x, y, x + WIDTH, y + HEIGHT)
    gx = x + WIDTH / 2
    draw.box(cell, kit.GATPOLY, gx - GATE / 2, y - 0.2, gx + GATE / 2, y + HEIGHT + 0.8)
    draw.square(cell, kit.CONT, gx, y + HEIGHT + 0.5, draw.CONT_SIZE)
    draw.box(cell, kit.METAL1, gx - 0.2, y + HEIGHT + 0.3, gx + 0.2, y + HEIGHT + 0.7)
    draw.label(cell, kit.METAL1, NETS[role], gx, y + HEIGHT + 0.5)


def pair(path, rows=(GOOD,), shift=None):
    """Rows of roles, bottom first; shift moves every unit of a role by dx um."""
    shift = shift or {}
    layout = kit.new_layout()
    top = layout.create_cell("case")
    for r, roles in enumerate(rows):
        for c, role in enumerate(roles):
            unit(top, c * PITCH + shift.get(role, 0.0), r * 5.0, role)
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
}


def write_all(folder) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {name: pair(folder / f"{name}.gds", **spec) for name, spec in CASES.items()}


if __name__ == "__main__":
    for name, path in write_all(sys.argv[1] if len(sys.argv) > 1 else "build/tests/placement").items():
        print(name, path)
