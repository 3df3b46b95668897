# ==============================================================================
# ribstrand/replicas.py  Replica devices of the op bench, from DESIGN
# ==============================================================================

import argparse
import string
import sys
from pathlib import Path

from ribstrand.design import DESIGN, BiasDesign
from ribstrand.params import ParameterError, check_finger, check_length

GENERATOR = "ribstrand.replicas"
NAME      = "replicas.sp"
RULE      = "* " + "=" * 78


def _size(kind: str, width: float, length: float, fingers: int) -> str:
    check_length(length)
    check_finger(width, fingers)
    return f"sg13_lv_{kind} w={width:g}u l={length:g}u ng={fingers}"


def _device(name: str, drain: str, gate: str, source: str, bulk: str, model: str) -> str:
    return f"{name:<8}{drain:<7}{gate:<7}{source:<7}{bulk:<5}{model}"


def _source(name: str, plus: str, minus: str, value: str) -> str:
    return f"{name:<8}{plus:<7}{minus:<7}{value}"


def _kind(what: str, kind: str, wanted: str) -> None:
    if kind != wanted:
        raise ParameterError(f"{what} is {kind}, but its replica stands where the cell has {wanted}")


def deck(design: BiasDesign = DESIGN) -> str:
    core, mirror, lift = design.core, design.mirror, design.startup_lift

    # kinds and unit counts
    _kind("the core", core.kind, "nmos")
    _kind("the mirror", mirror.kind, "pmos")
    _kind("the start-up lift", lift.kind, "nmos")
    if len(core.ratio) != 2 or not all(isinstance(units, int) and units >= 1 for units in core.ratio):
        raise ParameterError(f"core ratio {core.ratio!r} must be two whole unit counts of at least 1")
    first, second = core.ratio

    # The bench and the schematic's probe both read gm of MN1 from a single device.
    if first != 1:
        raise ParameterError(f"MN1 has {first} units; the op bench reads its gm from one replica unit")
    if second > len(string.ascii_lowercase):
        raise ParameterError(f"MN2 has {second} units; its replica names run out at {len(string.ascii_lowercase)}")

    # sizes, S3 being the lift's cascode
    unit = _size("nmos", core.width, core.length, core.fingers)
    s3 = _size("nmos", lift.cascode.width, lift.cascode.length, lift.cascode.fingers)
    half = _size("pmos", mirror.width, mirror.length, mirror.fingers)
    lines = [f"* {NAME}  Replicas of cgm_bias devices for the benches",
             RULE,
             f"* Written by {GENERATOR} from DESIGN in ribstrand/design.py; do not edit.",
             "* benches/op.sp and benches/supply.sp include it, and make cells rewrites it.",
             RULE,
             "",
             "* replica of MN1",
             _source("Vmn1", "rnd1", "rd1", "0"),
             _device("Xmn1", "rd1", "rbn", "0", "0", unit),
             "",
             f"* replica of MN2, {second} unit{'s' * (second > 1)}",
             _source("Vmn2", "rnd2", "rd2", "0")]
    lines += [_device(f"Xmn2{letter}", "rd2", "rbn", "rns", "0", unit) for letter in string.ascii_lowercase[:second]]
    lines += ["",
              "* replica of S3, read by its channel current, since its junctions leak more than it conducts",
              _device("Xs3", "vdd", "rsu", "rbn", "0", s3),
              "",
              "* replicas of one unit of MP3 and of MP4",
              "* They draw from a supply of their own, so that iq_ua counts the cell alone.",
              _source("Vrep", "rvdd", "0", "{vdd}"),
              _device("Xmp3", "rpd3", "rbp", "rvdd", "rvdd", half),
              _device("Xmp4", "rpd4", "rbp", "rvdd", "rvdd", half)]
    return "\n".join(lines) + "\n"


def write(folder: Path, design: BiasDesign = DESIGN) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / NAME
    path.write_text(deck(design))
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--out", required=True, type=Path, help=f"folder of {NAME}")
    args = parser.parse_args(argv)
    try:
        print(write(args.out))
    except ParameterError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
