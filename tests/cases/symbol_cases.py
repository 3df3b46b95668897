# ==============================================================================
# tests/cases/symbol_cases.py  Netlists and symbols the symbol tests spoil
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

HEADER  = re.compile(r"(?m)^(\.SUBCKT cgm_bias\n\+ )(.*)$")
GARBLED = bytes(range(256)) * 8


# ------------------------------------------------------------------------------
# Netlists the symbol script must refuse
# ------------------------------------------------------------------------------

def _header(text: str, change: Callable) -> str:
    found = HEADER.findall(text)
    assert len(found) == 1, "the committed netlist no longer has one cgm_bias header"
    return HEADER.sub(lambda m: m.group(1) + " ".join(change(m.group(2).split())) + " ", text)


def _swapped(ports, one="ISNK1", other="ISRC1"):
    ports = list(ports)
    a, b = ports.index(one), ports.index(other)
    ports[a], ports[b] = ports[b], ports[a]
    return ports


def _replaced(ports, old, new):
    """The port old given the name new in its place."""
    ports = list(ports)
    ports[ports.index(old)] = new
    return ports


def _cell_block(text: str) -> str:
    start = text.index(".SUBCKT cgm_bias\n")
    return text[start:text.index(".ENDS", start) + len(".ENDS\n")]


def _without_last_ends(text: str) -> str:
    at = text.rindex(".ENDS")
    return text[:at] + text[at + len(".ENDS"):]


@dataclass(frozen=True)
class NetlistCase:
    name:   str
    spoil:  Callable            # committed text to the case's text or bytes, None for no file
    says:   str                 # in the script's message


NETLIST_CASES = (
    NetlistCase("absent",        lambda text: None,                                          "cannot read"),
    NetlistCase("empty",         lambda text: "",                                            "holds 0 .SUBCKT"),
    NetlistCase("binary",        lambda text: GARBLED,                                       "cannot read"),
    NetlistCase("cell_renamed",  lambda text: text.replace(".SUBCKT cgm_bias\n", ".SUBCKT cgm_bias_top\n"),
                "holds 0 .SUBCKT"),
    NetlistCase("cell_twice",    lambda text: text + "\n" + _cell_block(text),               "holds 2 .SUBCKT"),
    NetlistCase("no_ports",      lambda text: _header(text, lambda ports: []).replace("cgm_bias\n+  \n", "cgm_bias\n"),
                "has no ports"),
    NetlistCase("garbled_port",  lambda text: _header(text, lambda ports: _replaced(ports, "ISNK2", "ISNK2,")),
                "garbled ports ISNK2,"),
    NetlistCase("port_twice",    lambda text: _header(text, lambda ports: _replaced(ports, "ISNK2", "ISNK1")),
                "names ISNK1 more than once"),
    NetlistCase("pd_dropped",    lambda text: _header(text, lambda ports: [p for p in ports if p != "PD"]),
                "schematic generator"),
    NetlistCase("port_dropped",  lambda text: _header(text, lambda ports: ports[:-1]),    "schematic generator"),
    NetlistCase("stale_order",   lambda text: _header(text, _swapped),                     "schematic generator"),
    NetlistCase("no_ends",       _without_last_ends,                                         "has no .ENDS"),
    NetlistCase("next_cell_opens", lambda text: _without_last_ends(text) + ".SUBCKT extra A\nR1 A 0 1\n.ENDS\n",
                "not closed before the next .SUBCKT"),
    NetlistCase("cut_short",     lambda text: text[:text.index(".SUBCKT cgm_bias\n") + 40],  "has no .ENDS"),
)


def write_netlist(case: NetlistCase, committed: Path, folder: Path) -> Path:
    path = folder / f"{case.name}.spice"
    spoiled = case.spoil(committed.read_text())
    if isinstance(spoiled, bytes):
        path.write_bytes(spoiled)
    elif spoiled is not None:
        path.write_text(spoiled)
    return path


# ------------------------------------------------------------------------------
# Symbols with two pins exchanged
# ------------------------------------------------------------------------------

def _pin_line(text: str, name: str) -> str:
    found = re.findall(rf"(?m)^B 5 .*\{{name={name} .*\}}$", text)
    assert len(found) == 1, f"no single pin {name}"
    return found[0]


def reordered(text: str, one: str, other: str) -> str:
    """The two pins' lines exchanged whole, so that each keeps its place but the pin order is wrong."""
    first, second = _pin_line(text, one), _pin_line(text, other)
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


def renamed(text: str, one: str, other: str) -> str:
    """The two pins' names exchanged, the order and places kept."""
    first, second = _pin_line(text, one), _pin_line(text, other)
    return (text.replace(first, first.replace(f"name={one} ", f"name={other} "))
                .replace(second, second.replace(f"name={other} ", f"name={one} ")))
