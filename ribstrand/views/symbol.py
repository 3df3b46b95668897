# ==============================================================================
# ribstrand/views/symbol.py  xschem symbol of cgm_bias from its netlist
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path
from typing import List

GENERATOR = "ribstrand.views.symbol"
CELL      = "cgm_bias"
ROOT      = Path(__file__).resolve().parents[2]
NETLIST   = ROOT / "cells" / f"{CELL}.spice"
XSCHEM    = "3.4.7"
NAME      = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")

# supply, side of the body
SUPPLIES = {"VDD": -1, "VSS": 1}

# inputs down the left side, every other port an output down the right
INPUTS = ("PD",)

# Geometry in xschem units
PITCH      = 20         # between outputs
HALF_WIDTH = 80         # of the body
STUB       = 20         # from the body to a pin
PIN        = 2.5        # half side of a pin's box
TEXT       = 0.2        # text scale
TEXT_HIGH  = 10         # drawn height of a text at that scale


class SymbolError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Ports from the netlist
# ------------------------------------------------------------------------------

def ports_of(text: str, where: str = "the netlist", cell: str = CELL) -> List[str]:
    """Ports of .SUBCKT cell in their netlist order; SymbolError when they cannot be read."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines)
             if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(heads) != 1:
        raise SymbolError(f"{where} holds {len(heads)} .SUBCKT {cell}, expected one")
    head = heads[0]

    # header and its continuation lines, up to the first parameter
    words = lines[head].split()[2:]
    end = head + 1
    while end < len(lines) and lines[end].startswith("+"):
        words += lines[end][1:].split()
        end += 1
    ports = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)

    if not ports:
        raise SymbolError(f"{where}: .SUBCKT {cell} has no ports")
    garbled = [port for port in ports if not NAME.match(port)]
    if garbled:
        raise SymbolError(f"{where}: .SUBCKT {cell} has garbled ports {' '.join(garbled)}")
    twice = sorted({port for port in ports if ports.count(port) > 1})
    if twice:
        raise SymbolError(f"{where}: .SUBCKT {cell} names {' '.join(twice)} more than once")

    # The body must close before another cell opens, or the header is not a whole cell.
    for line in lines[end:]:
        first = line.split()[:1]
        if first and first[0].lower() == ".ends":
            break
        if first and first[0].lower() == ".subckt":
            raise SymbolError(f"{where}: .SUBCKT {cell} is not closed before the next .SUBCKT")
    else:
        raise SymbolError(f"{where}: .SUBCKT {cell} has no .ENDS")
    return ports


def read_ports(path: Path) -> List[str]:
    """Ports of cgm_bias in path, held to the schematic generator's own list."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SymbolError(f"cannot read {path}: {error}") from None
    ports = ports_of(text, str(path))

    # Hdl21 loads slowly, so the generator is asked only about a netlist that parses.
    from ribstrand.design import DESIGN
    from ribstrand.schematic.cgm_bias import ports as generator_ports
    expected = generator_ports(DESIGN.outputs)
    if ports != expected:
        raise SymbolError(f"{path}: .SUBCKT {CELL} has ports {' '.join(ports)}, but the schematic generator "
                          f"gives {' '.join(expected)}; make cells writes the netlist anew")
    return ports


# ------------------------------------------------------------------------------
# Symbol
# ------------------------------------------------------------------------------

def _number(value: float) -> str:
    return f"{value:g}"


def _line(x1, y1, x2, y2) -> str:
    return f"L 4 {_number(x1)} {_number(y1)} {_number(x2)} {_number(y2)} {{}}"


def _pin(name: str, x: float, y: float, direction: str, number: int) -> str:
    box = " ".join(_number(v) for v in (x - PIN, y - PIN, x + PIN, y + PIN))
    return f"B 5 {box} {{name={name} dir={direction} pinnumber={number}}}"


def _text(text: str, x: float, y: float, flip: int = 0, props: str = "") -> str:
    return f"T {{{text}}} {_number(x)} {_number(y)} 0 {flip} {TEXT} {TEXT} {{{props}}}"


def direction(port: str) -> str:
    """xschem's dir of a port: inout for a supply, in for an input, out for the rest."""
    return "inout" if port in SUPPLIES else "in" if port in INPUTS else "out"


def symbol(ports: List[str]) -> str:
    """Text of cgm_bias.sym, its pins in the order of ports."""
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise SymbolError(f"no supply port {' '.join(missing)} among {' '.join(ports)}")
    inputs = [port for port in ports if port in INPUTS]
    outputs = [port for port in ports if port not in SUPPLIES and port not in INPUTS]
    if not outputs:
        raise SymbolError(f"no output port among {' '.join(ports)}")

    # outputs down the right side from the top, inputs down the left, supplies at top and bottom
    half_height = PITCH * (len(outputs) - 1) / 2 + 1.5 * PITCH
    first = -PITCH * (len(outputs) - 1) / 2
    place = {port: (HALF_WIDTH + STUB, first + PITCH * k) for k, port in enumerate(outputs)}
    place.update({port: (-HALF_WIDTH - STUB, first + PITCH * k) for k, port in enumerate(inputs)})
    for supply, side in SUPPLIES.items():
        place[supply] = (0, side * (half_height + STUB))

    # The spice_primitive flag keeps xschem from descending into a cgm_bias.sch, which does not
    # exist, and from writing an empty .subckt that would hide the cell's netlist. An .include in
    # spice_sym_def is avoided too, since xschem then reorders the pins by the .subckt's names and
    # a wrong order here would pass unseen.
    lines = [f"v {{xschem version={XSCHEM} file_version=1.2",
             "* " + "=" * 78,
             f"* {CELL}.sym  xschem symbol of the constant-gm bias cell",
             "* " + "=" * 78,
             f"* Written by {GENERATOR} from the .SUBCKT {CELL} of the cell's",
             "* netlist; do not edit. Its pins follow the netlist's port order.",
             "}",
             "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             "spice_primitive=true",
             "}",
             "V {}",
             "S {}",
             "E {}"]

    # body
    left, right = -HALF_WIDTH, HALF_WIDTH
    top, bottom = -half_height, half_height
    lines += [_line(left, top, right, top), _line(right, top, right, bottom),
              _line(right, bottom, left, bottom), _line(left, bottom, left, top)]

    # stubs and pins
    for number, port in enumerate(ports, start=1):
        x, y = place[port]
        if port in SUPPLIES:
            lines.append(_line(x, y, x, SUPPLIES[port] * half_height))
        elif port in INPUTS:
            lines.append(_line(x, y, left, y))
        else:
            lines.append(_line(right, y, x, y))
        lines.append(_pin(port, x, y, direction(port), number))

    # names
    for port in ports:
        x, y = place[port]
        if port in SUPPLIES:
            inside = top + 4 if SUPPLIES[port] < 0 else bottom - 4 - TEXT_HIGH
            lines.append(_text(port, 0, inside, props="hcenter=true"))
        elif port in INPUTS:
            lines.append(_text(port, left + 5, y - TEXT_HIGH / 2))
        else:
            lines.append(_text(port, right - 5, y - TEXT_HIGH / 2, flip=1))
    lines.append(_text("@symname", left + 5, -TEXT_HIGH / 2))
    lines.append(_text("@name", left, top - 20))
    return "\n".join(lines) + "\n"


def write(netlist: Path, folder: Path) -> Path:
    text = symbol(read_ports(netlist))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.sym"
    path.write_text(text)
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description=f"xschem symbol of {CELL} from its netlist")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"netlist holding .SUBCKT {CELL}")
    parser.add_argument("--out", type=Path, required=True, help=f"folder for {CELL}.sym")
    args = parser.parse_args(argv)
    try:
        print(write(args.netlist, args.out))
    except SymbolError as error:
        print(f"symbol: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
