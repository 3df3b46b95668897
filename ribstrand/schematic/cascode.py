# ==============================================================================
# ribstrand/schematic/cascode.py  Bottom device and cascode, schematic view
# ==============================================================================

import hdl21 as h

from ribstrand.params import CascodeParams, check_cascode
from ribstrand.schematic.devices import mos

PORTS = ("S", "GB", "GC", "D")


def cascode(p: CascodeParams, name: str = "cascode") -> h.Module:
    """One stack a finger; each finger's shared diffusion is a net of its own, as drawn."""
    finger = check_cascode(p)
    m = h.Module(name=name)
    for port in PORTS + (p.bulk,):
        m.add(h.Port(name=port))
    bulk = getattr(m, p.bulk)
    bottom = mos(p.kind, finger, p.bottom_length, 1)
    top = mos(p.kind, finger, p.cascode_length, 1)
    for k in range(p.fingers):
        middle = m.add(h.Signal(name=f"x{k}"))
        m.add(bottom(d=middle, g=m.GB, s=m.S, b=bulk), name=f"mb{k}")
        m.add(top(d=m.D, g=m.GC, s=middle, b=bulk), name=f"mc{k}")
    return m
