# ==============================================================================
# tests/cases/wide_space_cases.py  Test layouts for the wide-metal spacing check
# ==============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Dict, Optional

# Run as a script, Python puts only this folder on sys.path, so the checkout goes first.
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import case_files  # noqa: E402
import klayout.db as db  # noqa: E402

from ribstrand import kit  # noqa: E402
from ribstrand.checks.wide_space import RULES, Rule  # noqa: E402

# ------------------------------------------------------------------------------
# Steps beside each limit (um)
# ------------------------------------------------------------------------------

SPACE_STEP = 0.005     # one grid step
WIDTH_STEP = 0.01
RUN_STEP   = 0.1
CLOSE      = 0.02      # spacing under the limit in the width and run cases
NEIGHBOUR  = {"Metal1": 0.16, "TopMetal2": 1.64}    # width of the narrow line, 0.2 um elsewhere


@dataclass
class Case:
    name:   str
    expect: str                          # "pass", "error" or the word a finding starts with
    build:  Callable
    rule:   Optional[str]   = None       # the rule that has to fail or be measured
    least:  Optional[float] = None       # um, that rule's least spacing as the check has to report it
    dbu:    float           = 0.001
    miss:   str             = ""         # why the check judges this case wrongly, when it does


@dataclass
class Written:
    case: Case
    path: Path


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


def box(top, spec, x1, y1, x2, y2):
    dbu = top.layout().dbu
    top.shapes(top.layout().layer(*spec)).insert(
        db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))


def pair(rule: Rule, width: float, space: float, run: float):
    """A wide line along x and a narrow line above it, beside it over run."""
    margin = rule.run / 2
    narrow = NEIGHBOUR.get(rule.layer, 0.2)

    def build(top):
        box(top, rule.spec, 0, 0, run + 2 * margin, width)
        box(top, rule.spec, margin, width + space, margin + run, width + space + narrow)
    return build


# ------------------------------------------------------------------------------
# Cases at each limit of each rule
# ------------------------------------------------------------------------------


def limit_cases(rule: Rule):
    wide  = rule.width + WIDTH_STEP
    long  = rule.run + 2 * RUN_STEP
    close = rule.space - CLOSE
    stem  = rule.name.lower().replace(".", "_")
    return [
        Case(f"{stem}_space_inside", "pass", pair(rule, wide, rule.space + SPACE_STEP, long),
             rule.name, rule.space + SPACE_STEP),
        Case(f"{stem}_space_at", "pass", pair(rule, wide, rule.space, long), rule.name, rule.space),
        Case(f"{stem}_space_past", "too close", pair(rule, wide, rule.space - SPACE_STEP, long),
             rule.name, rule.space - SPACE_STEP),
        Case(f"{stem}_width_inside", "pass", pair(rule, rule.width - WIDTH_STEP, close, long), rule.name),
        Case(f"{stem}_width_at", "pass", pair(rule, rule.width, close, long), rule.name),
        Case(f"{stem}_width_past", "too close", pair(rule, wide, close, long), rule.name, close),
        Case(f"{stem}_run_inside", "pass", pair(rule, wide, close, rule.run - RUN_STEP), rule.name),
        Case(f"{stem}_run_at", "pass", pair(rule, wide, close, rule.run), rule.name),
        Case(f"{stem}_run_past", "too close", pair(rule, wide, close, rule.run + RUN_STEP), rule.name, close),
    ]


# ------------------------------------------------------------------------------
# Lines of unequal width and spacings on either side (Metal1, um)
# ------------------------------------------------------------------------------

WIDE   = 0.31
NARROW = 0.16
LENGTH = 2.0
INSET  = 0.4       # the narrow line starts and stops this far inside the wide one
GAP    = 0.215


def wide_left_narrow_right(top):
    box(top, kit.METAL1, 0, 0, WIDE, LENGTH)
    box(top, kit.METAL1, WIDE + GAP, INSET, WIDE + GAP + NARROW, LENGTH - INSET)


def narrow_left_wide_right(top):
    box(top, kit.METAL1, 0, INSET, NARROW, LENGTH - INSET)
    box(top, kit.METAL1, NARROW + GAP, 0, NARROW + GAP + WIDE, LENGTH)


def both_wide(top):
    box(top, kit.METAL1, 0, 0, WIDE, LENGTH)
    box(top, kit.METAL1, WIDE + GAP, INSET, 2 * WIDE + GAP, LENGTH - INSET)


def sides(left: float, right: float):
    """A wide line between two narrow ones, left and right um away."""
    def build(top):
        box(top, kit.METAL1, -left - NARROW, INSET, -left, LENGTH - INSET)
        box(top, kit.METAL1, 0, 0, WIDE, LENGTH)
        box(top, kit.METAL1, WIDE + right, INSET, WIDE + right + NARROW, LENGTH - INSET)
    return build


# ------------------------------------------------------------------------------
# Shapes of one polygon and runs that jog (Metal1, um)
# ------------------------------------------------------------------------------

BODY   = (0.0, 0.0, 3.0, 0.4)     # a wide body
ARM    = 0.16                     # width of a narrow arm
NOTCH  = 0.2


def hook(top):
    """A narrow arm that turns back over the body, closing a notch against it."""
    box(top, kit.METAL1, *BODY)
    box(top, kit.METAL1, BODY[2], 0, BODY[2] + ARM, BODY[3] + NOTCH + ARM)
    box(top, kit.METAL1, 0.5, BODY[3] + NOTCH, BODY[2] + ARM, BODY[3] + NOTCH + ARM)


def narrow_arm(top):
    """A narrow arm out of the body's side, with a line 0.2 um beside the arm alone."""
    box(top, kit.METAL1, 0, 0, 2.0, 0.4)
    box(top, kit.METAL1, 2.0, 0, 5.0, 0.2)
    box(top, kit.METAL1, 2.3, 0.2 + NOTCH, 5.0, 0.2 + NOTCH + ARM)


def stem(top):
    """A wide bar on a narrow stem, alone."""
    box(top, kit.METAL1, 0, 0, 3.0, 0.4)
    box(top, kit.METAL1, 1.4, -2.0, 1.56, 0)


def jog(second: float):
    """A line 0.2 um above a wide one for 0.9 um, then second um above it for 0.9 um."""
    def build(top):
        box(top, kit.METAL1, 0, 0, 3.0, WIDE)
        box(top, kit.METAL1, 0.5, WIDE + 0.2, 1.4, WIDE + 0.2 + 0.3)
        box(top, kit.METAL1, 1.4, WIDE + second, 2.3, WIDE + second + 0.3)
    return build


# ------------------------------------------------------------------------------
# Line in the inner corner of an L, measured by hand (Metal2, um)
# ------------------------------------------------------------------------------

LEG       = 0.5                   # width of both legs of the L
LEG_SPAN  = 4.0                   # outer length of both legs
NEST      = (0.75, 0.73, 3.0, 3.0)     # the nested line, 0.23 um over one leg and 0.25 um beside the other


def l_nested(top):
    box(top, kit.METAL2, 0, 0, LEG_SPAN, LEG)
    box(top, kit.METAL2, 0, 0, LEG, LEG_SPAN)
    box(top, kit.METAL2, *NEST)


# ------------------------------------------------------------------------------
# Cases without a figure
# ------------------------------------------------------------------------------


def no_metal(top):
    box(top, kit.ACTIV, 0, 0, 10.0, 10.0)


def coarse_grid(top):
    """Two Metal2 lines on a 2 nm grid, where half of 0.39 um falls between grid points."""
    box(top, kit.METAL2, 0, 0, 5.0, 0.5)
    box(top, kit.METAL2, 0, 1.0, 5.0, 1.5)


def empty_top(top):
    pass


# ------------------------------------------------------------------------------
# Case list
# ------------------------------------------------------------------------------

CASES = [case for rule in RULES for case in limit_cases(rule)] + [
    Case("wide_left_narrow_right", "too close", wide_left_narrow_right, "M1.e", GAP),
    Case("narrow_left_wide_right", "too close", narrow_left_wide_right, "M1.e", GAP),
    Case("both_wide",              "too close", both_wide,              "M1.e", GAP),
    Case("closer_left",            "too close", sides(0.20, 0.21),      "M1.e", 0.20),
    Case("closer_right",           "too close", sides(0.21, 0.20),      "M1.e", 0.20),
    Case("apart_left_nearer",      "pass",      sides(0.23, 0.25),      "M1.e", 0.23),
    Case("apart_right_nearer",     "pass",      sides(0.25, 0.23),      "M1.e", 0.23),
    Case("hook",                   "too close", hook,                   "M1.e", NOTCH),
    Case("narrow_arm",             "pass",      narrow_arm,             "M1.e"),
    Case("stem",                   "pass",      stem,                   "M1.e"),
    Case("jog_within",             "too close", jog(0.21),              "M1.e", 0.21),
    Case("jog_beyond",             "pass",      jog(0.30),              "M1.e", 0.30),
    Case("l_nested",               "too close", l_nested,               "M2.e", NEST[1] - LEG),
    Case("no_metal",               "pass",      no_metal),
    Case("coarse_grid",            "error",     coarse_grid,            dbu=0.002),
    Case("empty_top",              "error",     empty_top),
]

BY_NAME = {case.name: case for case in CASES}


def write_case(case: Case, folder: Path) -> Written:
    layout = db.Layout()
    layout.dbu = case.dbu
    top = layout.create_cell(case.name)
    case.build(top)
    path = Path(folder) / f"{case.name}.gds"
    layout.write(str(path))
    return Written(case, path)


def write_cases(folder) -> Dict[str, Written]:
    return case_files.write_all(CASES, write_case, folder)


def main(argv) -> int:
    return case_files.main(argv, "wide_space_cases.py", write_cases)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
