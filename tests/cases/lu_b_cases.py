# ==============================================================================
# tests/cases/lu_b_cases.py  Test layouts for the LU.b check
# ==============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Dict, Optional, Tuple

# Run as a script, Python puts only this folder on sys.path, so the checkout goes first.
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import case_files  # noqa: E402
import ribstrand.layout  # noqa: E402,F401  registers SG13_dev
from ribstrand import kit  # noqa: E402
from ribstrand.layout import draw  # noqa: E402

# ------------------------------------------------------------------------------
# Box dimensions (um)
# ------------------------------------------------------------------------------

TIE         = 1.0      # side of a square p+ tap, its lower left corner at the origin
IMPLANT_ENC = 0.03     # pSD beyond a tap's Activ
TAP_GAP     = 0.5      # tap to the near end of an N+ strip
STRIP       = 1.0      # height of an N+ strip, level with the tap
WELL_ENC    = 0.31     # NWell beyond the Activ it holds
RING_HOLE   = 41.0     # inner side of a square p+ ring
RING_WIDTH  = 0.62


@dataclass
class Case:
    name:   str
    expect: str                                   # "pass", "error" or the word a finding starts with
    build:  Callable
    worst:  Optional[float]              = None   # um, as the check has to report it
    at:     Optional[Tuple[float, float]] = None   # um, the worst N+ point
    miss:   str                          = ""     # why the check judges this case wrongly, when it does


@dataclass
class Written:
    case: Case
    path: Path


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


def _tap(top, x1, y1, x2, y2, contact=True):
    """p+ tap of Activ under pSD, with one contact at its centre unless told otherwise."""
    draw.box(top, kit.ACTIV, x1, y1, x2, y2)
    draw.box(top, kit.PSD, x1 - IMPLANT_ENC, y1 - IMPLANT_ENC, x2 + IMPLANT_ENC, y2 + IMPLANT_ENC)
    if contact:
        draw.square(top, kit.CONT, (x1 + x2) / 2, (y1 + y2) / 2, draw.CONT_SIZE)


def _nplus(top, x1, y1, x2, y2):
    draw.box(top, kit.ACTIV, x1, y1, x2, y2)


def _strip_to(far_x):
    """A tap at the origin and an N+ strip to its right ending at far_x."""
    def build(top):
        _tap(top, 0, 0, TIE, TIE)
        _nplus(top, TIE + TAP_GAP, 0, far_x, STRIP)
    return build


# ------------------------------------------------------------------------------
# Distance cases
# ------------------------------------------------------------------------------


def two_areas_worse_first(top):
    """The right strip reaches 22 um, drawn before the upper strip that reaches 12 um."""
    _tap(top, 0, 0, TIE, TIE)
    _nplus(top, TIE + TAP_GAP, 0, TIE + 22.0, STRIP)
    _nplus(top, 0, TIE + TAP_GAP, STRIP, TIE + 12.0)


def two_areas_worse_second(top):
    """The right strip reaches 12 um, drawn before the upper strip that reaches 22 um."""
    _tap(top, 0, 0, TIE, TIE)
    _nplus(top, TIE + TAP_GAP, 0, TIE + 12.0, STRIP)
    _nplus(top, 0, TIE + TAP_GAP, STRIP, TIE + 22.0)


def tie_both_ends(top):
    """A 38.5 um strip between two taps, its middle 19.75 um from either."""
    _tap(top, 0, 0, TIE, TIE)
    _nplus(top, TIE + TAP_GAP, 0, 40.0, STRIP)
    _tap(top, 40.0 + TAP_GAP, 0, 40.0 + TAP_GAP + TIE, TIE)


def diagonal(top):
    """N+ box up and to the right of the tap, its far corner 11 um and 15 um off the tap's corner."""
    _tap(top, 0, 0, TIE, TIE)
    _nplus(top, 3.0, 3.0, 12.0, 16.0)


def ring_centre(top):
    """N+ box filling a p+ ring, its centre 20.5 um from the ring and every corner 1 um from it."""
    for x1, y1, x2, y2 in ((-RING_WIDTH, -RING_WIDTH, RING_HOLE + RING_WIDTH, 0),
                           (-RING_WIDTH, RING_HOLE, RING_HOLE + RING_WIDTH, RING_HOLE + RING_WIDTH),
                           (-RING_WIDTH, 0, 0, RING_HOLE),
                           (RING_HOLE, 0, RING_HOLE + RING_WIDTH, RING_HOLE)):
        _tap(top, x1, y1, x2, y2)
    _nplus(top, 1.0, 1.0, RING_HOLE - 1.0, RING_HOLE - 1.0)


def bare_tap_nearer(top):
    """A tap without a contact 0.5 um past the strip's far end, the contacted tap 10 um back."""
    _tap(top, 0, 0, TIE, TIE)
    _nplus(top, TIE + TAP_GAP, 0, 11.0, STRIP)
    _tap(top, 11.5, 0, 11.5 + TIE, TIE, contact=False)


# ------------------------------------------------------------------------------
# Cases without a figure
# ------------------------------------------------------------------------------


def no_tie(top):
    _nplus(top, 0, 0, 10.0, STRIP)


def tap_without_contact(top):
    _tap(top, 0, 0, TIE, TIE, contact=False)
    _nplus(top, TIE + TAP_GAP, 0, 10.0, STRIP)


def tap_in_nwell(top):
    """The only p+ tap sits in an n-well, so it ties the well's p+ and not the substrate."""
    _tap(top, 0, 0, TIE, TIE)
    draw.box(top, kit.NWELL, -WELL_ENC, -WELL_ENC, TIE + WELL_ENC, TIE + WELL_ENC)
    _nplus(top, TIE + WELL_ENC + 0.5, 0, 10.0, STRIP)


def no_nplus(top):
    """A substrate tap, and an n+ well tap and a p+ area inside an n-well far from it."""
    _tap(top, 0, 0, TIE, TIE)
    draw.box(top, kit.NWELL, 50.0 - WELL_ENC, -WELL_ENC, 60.0 + WELL_ENC, 4.0 + WELL_ENC)
    _nplus(top, 50.0, 0, 60.0, STRIP)
    _tap(top, 50.0, 3.0, 60.0, 4.0)


def empty_top(top):
    pass


# ------------------------------------------------------------------------------
# Case list
# ------------------------------------------------------------------------------

CASES = [
    Case("under_limit",            "pass",           _strip_to(20.9),  19.9,  (20.9, 0.0)),
    Case("at_limit",               "pass",           _strip_to(21.0),  20.0,  (21.0, 0.0)),
    Case("over_limit",             "too far",        _strip_to(21.1),  20.1,  (21.1, 0.0)),
    Case("two_areas_worse_first",  "too far",        two_areas_worse_first,  22.0, (23.0, 0.0)),
    Case("two_areas_worse_second", "too far",        two_areas_worse_second, 22.0, (0.0, 23.0)),
    Case("tie_one_end",            "too far",        _strip_to(40.0),  39.0,  (40.0, 0.0)),
    Case("tie_both_ends",          "pass",           tie_both_ends,    19.75, (20.75, 0.0)),
    Case("diagonal",               "pass",           diagonal,         18.601, (12.0, 16.0)),
    Case("ring_centre",            "too far",        ring_centre,      20.5,  (20.5, 20.5)),
    Case("bare_tap_nearer",        "pass",           bare_tap_nearer,  10.0,  (11.0, 0.0)),
    Case("no_tie",                 "no substrate tie", no_tie),
    Case("tap_without_contact",    "no substrate tie", tap_without_contact),
    Case("tap_in_nwell",           "no substrate tie", tap_in_nwell),
    Case("no_nplus",               "pass",           no_nplus),
    Case("empty_top",              "error",          empty_top),
]

BY_NAME = {case.name: case for case in CASES}


def write_case(case: Case, folder: Path) -> Written:
    layout = kit.new_layout()
    top = layout.create_cell(case.name)
    case.build(top)
    path = Path(folder) / f"{case.name}.gds"
    layout.write(str(path))
    return Written(case, path)


def write_cases(folder) -> Dict[str, Written]:
    return case_files.write_all(CASES, write_case, folder)


def main(argv) -> int:
    return case_files.main(argv, "lu_b_cases.py", write_cases)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
