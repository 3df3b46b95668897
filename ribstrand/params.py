# ==============================================================================
# ribstrand/params.py  Parameter records shared by both generators
# ==============================================================================

from dataclasses import dataclass
from typing import List, Optional, Tuple

GRID_UM        = 0.005
MIN_LENGTH_UM  = 0.13
MIN_FINGER_UM  = 0.15
BROKEN_BELOW_UM = 0.3
KINDS          = ("nmos", "pmos")


class ParameterError(ValueError):
    pass


def on_grid(value_um: float, step_um: float) -> bool:
    steps = value_um / step_um
    return abs(steps - round(steps)) < 1e-6


def check_finger(width_um: float, fingers: int) -> float:
    if not isinstance(fingers, int) or fingers < 1:
        raise ParameterError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    finger = width_um / fingers
    if finger < MIN_FINGER_UM - 1e-9:
        raise ParameterError(f"finger width {finger:.4g} um is below the kit's {MIN_FINGER_UM} um")
    if not on_grid(finger, GRID_UM):
        raise ParameterError(f"finger width {finger:.4g} um is off the {GRID_UM * 1000:.0f} nm grid")

    # The SG13_dev PCells draw such a finger with no contacts and carry on.
    if finger < BROKEN_BELOW_UM - 1e-9 and not on_grid(finger, 0.01):
        raise ParameterError(
            f"finger width {finger:.4g} um is under {BROKEN_BELOW_UM} um and no multiple of 10 nm,"
            " which the kit's PCell draws without contacts")
    return finger


def check_length(length_um: float) -> None:
    if length_um < MIN_LENGTH_UM - 1e-9:
        raise ParameterError(f"length {length_um:.4g} um is below the kit's {MIN_LENGTH_UM} um")
    if not on_grid(length_um, GRID_UM):
        raise ParameterError(f"length {length_um:.4g} um is off the {GRID_UM * 1000:.0f} nm grid")


# ------------------------------------------------------------------------------
# Common-centroid pair
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PairParams:
    kind:    str              = "nmos"
    width:   float            = 16.0
    length:  float            = 7.5
    fingers: int              = 2
    ratio:   Tuple[int, int]  = (1, 4)
    rows:    int              = 1
    dummies: int              = 1

    @property
    def units(self) -> int:
        return self.ratio[0] + self.ratio[1]

    @property
    def columns(self) -> int:
        return self.units // self.rows

    @property
    def bulk(self) -> str:
        return "VSS" if self.kind == "nmos" else "VDD"


def check_pair(p: PairParams) -> None:
    if p.kind not in KINDS:
        raise ParameterError(f"device kind {p.kind!r} is neither nmos nor pmos")
    check_length(p.length)
    check_finger(p.width, p.fingers)
    if len(p.ratio) != 2 or not all(isinstance(n, int) for n in p.ratio):
        raise ParameterError(f"ratio {p.ratio!r} must be two whole unit counts")
    if min(p.ratio) < 1:
        raise ParameterError(f"ratio {p.ratio[0]}:{p.ratio[1]} has a device with zero units")
    if not isinstance(p.rows, int) or p.rows < 1:
        raise ParameterError(f"rows must be a whole number of at least 1, not {p.rows!r}")
    if p.units % p.rows:
        raise ParameterError(f"{p.units} units do not fill {p.rows} equal rows")
    if not isinstance(p.dummies, int) or p.dummies < 1:
        raise ParameterError(f"dummies must be at least 1 at each row end, not {p.dummies!r}")

    # A point-symmetric grid needs every count even, bar one odd count on the centre.
    centre = p.rows % 2 == 1 and p.columns % 2 == 1
    odd = sum(n % 2 for n in p.ratio)
    if (centre and odd != 1) or (not centre and odd != 0):
        raise ParameterError(
            f"ratio {p.ratio[0]}:{p.ratio[1]} in {p.rows} row(s) of {p.columns} has no common centroid")


def pair_placement(p: PairParams) -> List[List[str]]:
    """Rows of unit roles ("A", "B", "D" for a dummy), bottom row first."""
    check_pair(p)
    rows, cols = p.rows, p.columns
    cells = [(r, c) for r in range(rows) for c in range(cols)]

    def offset(rc):
        return (2 * rc[0] - (rows - 1), 2 * rc[1] - (cols - 1))

    grid: List[List[Optional[str]]] = [[None] * cols for _ in range(rows)]
    left = {"A": p.ratio[0], "B": p.ratio[1]}

    # centre unit
    centre = [rc for rc in cells if offset(rc) == (0, 0)]
    if centre:
        role = "A" if p.ratio[0] % 2 else "B"
        grid[centre[0][0]][centre[0][1]] = role
        left[role] -= 1

    # symmetric pairs, nearest the centre first
    pairs = []
    for rc in cells:
        dy, dx = offset(rc)
        if (dy, dx) > (0, 0):
            pairs.append(((dx * dx + dy * dy, -dy, dx), rc, (rows - 1 - rc[0], cols - 1 - rc[1])))
    pairs.sort()
    target = dict(left)
    for _, one, other in pairs:
        role = min(("A", "B"), key=lambda k: ((target[k] - left[k]) / target[k] if target[k] else 2.0,
                                              k) if left[k] else (3.0, k))
        left[role] -= 2
        grid[one[0]][one[1]] = role
        grid[other[0]][other[1]] = role

    ends = ["D"] * p.dummies
    return [ends + list(row) + ends for row in grid]


# ------------------------------------------------------------------------------
# Cascode stack and bank
# ------------------------------------------------------------------------------

# Metal2 tracks run across the fingers' active area, one a net, at this pitch.
TRACK_PITCH_UM = 0.6
TRACK_EDGE_UM  = 0.8
DUMMY          = "D"


@dataclass(frozen=True)
class Level:
    width:   float          # all fingers
    length:  float
    fingers: int = 1

    @property
    def finger(self) -> float:
        return self.width / self.fingers


@dataclass(frozen=True)
class CascodeParams:
    kind:    str   = "nmos"
    bottom:  Level = Level(36.5, 12.0, 2)
    cascode: Level = Level(36.5, 1.0, 2)
    middle:  bool  = False      # the middle node out as port X
    tied:    bool  = False      # both gates one net, joined in the layout, as a power-down switch

    @property
    def bulk(self) -> str:
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def shared(self) -> bool:
        """Both levels finger by finger in one diffusion, else two devices side by side."""
        return (self.bottom.fingers == self.cascode.fingers
                and abs(self.bottom.finger - self.cascode.finger) < 1e-9)


@dataclass(frozen=True)
class BankParams:
    kind:           str             = "nmos"
    finger:         float           = 4.565
    bottom_length:  float           = 12.0
    cascode_length: float           = 2.0
    roles:          Tuple[str, ...] = tuple("D11RR11D")   # owner of each finger, DUMMY at the ends

    @property
    def bulk(self) -> str:
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def outputs(self) -> List[str]:
        """Owners in the order of their first finger."""
        seen = []
        for role in self.roles:
            if role != DUMMY and role not in seen:
                seen.append(role)
        return seen


@dataclass(frozen=True)
class Finger:
    owner:   Optional[str]       # drain port, None for a dummy
    gates:   Tuple[str, str]     # "B" bottom and "C" cascode, left to right
    strips:  Tuple[str, str, str]


def track_room(tracks: int) -> float:
    return (tracks - 1) * TRACK_PITCH_UM + TRACK_EDGE_UM


def _room(finger: float, tracks: int) -> None:
    need = track_room(tracks)
    if finger < need - 1e-9:
        raise ParameterError(f"finger width {finger:.4g} um leaves no room for the source and drain"
                             f" contacts to their {tracks} tracks, which need {need:.4g} um")


def _row(owners: List[Optional[str]], middle: bool) -> List[Finger]:
    """Fingers sharing their outer strips; a finger that cannot share with its left neighbour is refused."""
    fingers = []
    left = "S"
    for k, owner in enumerate(owners):
        x = "X" if middle else f"x{k}"
        if owner is None:
            gates = ("C", "B") if k == 0 else ("B", "C")
            if left != "S":
                raise ParameterError(f"dummy finger {k} cannot share the strip {left} of finger {k - 1}")
            fingers.append(Finger(None, gates, ("S", "S", "S")))
            left = "S"
        elif left == "S":
            fingers.append(Finger(owner, ("B", "C"), ("S", x, owner)))
            left = owner
        elif left == owner:
            fingers.append(Finger(owner, ("C", "B"), (owner, x, "S")))
            left = "S"
        else:
            raise ParameterError(f"finger {k} of {owner} cannot share the strip {left} of finger {k - 1};"
                                 " a drain strip is shared only within one output")
    return fingers


def check_cascode(p: CascodeParams) -> List[Finger]:
    """The fingers of a shared stack, or an empty list for two devices side by side."""
    if p.kind not in KINDS:
        raise ParameterError(f"device kind {p.kind!r} is neither nmos nor pmos")
    for level in (p.bottom, p.cascode):
        check_length(level.length)
        check_finger(level.width, level.fingers)
    if p.shared:
        _room(p.bottom.finger, 3 if p.middle else 2)
        return _row(["D"] * p.bottom.fingers, p.middle)
    for level in (p.bottom, p.cascode):
        _room(level.finger, 2)
    return []


def check_bank(p: BankParams) -> List[Finger]:
    if p.kind not in KINDS:
        raise ParameterError(f"device kind {p.kind!r} is neither nmos nor pmos")
    check_length(p.bottom_length)
    check_length(p.cascode_length)
    check_finger(p.finger, 1)
    roles = list(p.roles)
    if len(roles) < 3 or roles[0] != DUMMY or roles[-1] != DUMMY:
        raise ParameterError(f"bank {''.join(roles)} needs a dummy finger at both ends and an output between")
    if DUMMY in roles[1:-1]:
        raise ParameterError(f"bank {''.join(roles)} has a dummy finger inside the row")
    if any(not role.isalnum() for role in roles):
        raise ParameterError(f"bank roles {roles!r} must be letters or digits")
    _room(p.finger, 1 + len(p.outputs))
    return _row([None if r == DUMMY else "D" + r for r in roles], False)


# ------------------------------------------------------------------------------
# rppd array
# ------------------------------------------------------------------------------

MIN_SEGMENT_UM   = 0.5
SEGMENT_SPACE_UM = 0.82     # least gap between bodies, their salicide blocks 0.42 apart (Sal.b)


@dataclass(frozen=True)
class ArrayParams:
    segments: int   = 8
    width:    float = 2.5
    length:   float = 12.0      # one segment's body
    spacing:  float = 1.0       # between bodies
    dummies:  int   = 1         # at each end


def check_array(p: ArrayParams) -> None:
    if not isinstance(p.segments, int) or p.segments < 1:
        raise ParameterError(f"segments must be a whole number of at least 1, not {p.segments!r}")
    if not isinstance(p.dummies, int) or p.dummies < 1:
        raise ParameterError(f"dummies must be at least 1 at each end, not {p.dummies!r}")
    for name, value in (("width", p.width), ("length", p.length)):
        if value < MIN_SEGMENT_UM - 1e-9:
            raise ParameterError(f"segment {name} {value:.4g} um is below the kit's {MIN_SEGMENT_UM} um")
        if not on_grid(value, GRID_UM):
            raise ParameterError(f"segment {name} {value:.4g} um is off the {GRID_UM * 1000:.0f} nm grid")
    if p.spacing < SEGMENT_SPACE_UM - 1e-9:
        raise ParameterError(f"segments {p.spacing:.4g} um apart overlap in their salicide block and"
                             f" implant, which need {SEGMENT_SPACE_UM} um")
    if not on_grid(p.spacing, GRID_UM):
        raise ParameterError(f"segment spacing {p.spacing:.4g} um is off the {GRID_UM * 1000:.0f} nm grid")
