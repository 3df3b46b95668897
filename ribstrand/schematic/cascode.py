# ==============================================================================
# ribstrand/schematic/cascode.py  Cascode stacks and banks, schematic view
# ==============================================================================

import hdl21 as h

from ribstrand.params import BankParams, CascodeParams, check_bank, check_cascode
from ribstrand.schematic.devices import mos


def ports(p) -> tuple:
    if isinstance(p, BankParams):
        return ("S", "GB", "GC") + tuple("D" + o for o in p.outputs) + (p.bulk,)
    gates = ("G",) if p.tied else ("GB", "GC")
    return ("S",) + gates + ("D",) + (("X",) if p.middle else ()) + (p.bulk,)


def _module(p, name):
    m = h.Module(name=name)
    for port in ports(p):
        m.add(h.Port(name=port))
    return m


def _fingers(m, kind, fingers, width, lengths, bulk):
    """One instance a level a finger; each finger's middle strip is a net of its own, as drawn."""
    bottom = mos(kind, width, lengths[0], 1)
    top = mos(kind, width, lengths[1], 1)
    gate_b, gate_c = (m.G, m.G) if hasattr(m, "G") else (m.GB, m.GC)
    for k, finger in enumerate(fingers):
        if finger.owner is None:
            m.add(bottom(d=m.S, g=m.S, s=m.S, b=bulk), name=f"mdb{k}")
            m.add(top(d=m.S, g=m.S, s=m.S, b=bulk), name=f"mdc{k}")
            continue
        middle = m.X if "X" in finger.strips else m.add(h.Signal(name=f"x{k}"))
        m.add(bottom(d=middle, g=gate_b, s=m.S, b=bulk), name=f"mb{k}")
        m.add(top(d=getattr(m, finger.owner), g=gate_c, s=middle, b=bulk), name=f"mc{k}")


def cascode(p: CascodeParams, name: str = "cascode") -> h.Module:
    fingers = check_cascode(p)
    m = _module(p, name)
    bulk = getattr(m, p.bulk)
    if fingers:
        _fingers(m, p.kind, fingers, p.bottom.finger, (p.bottom.length, p.cascode.length), bulk)
        return m

    # two devices side by side
    middle = m.X if p.middle else m.add(h.Signal(name="x"))
    bottom = mos(p.kind, p.bottom.width, p.bottom.length, p.bottom.fingers)
    top = mos(p.kind, p.cascode.width, p.cascode.length, p.cascode.fingers)
    m.add(bottom(d=middle, g=m.GB, s=m.S, b=bulk), name="mb")
    m.add(top(d=m.D, g=m.GC, s=middle, b=bulk), name="mc")
    return m


def bank(p: BankParams, name: str = "bank") -> h.Module:
    fingers = check_bank(p)
    m = _module(p, name)
    _fingers(m, p.kind, fingers, p.finger, (p.bottom_length, p.cascode_length), getattr(m, p.bulk))
    return m
