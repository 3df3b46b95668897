# ==============================================================================
# ribstrand/schematic/ring.py  Guard rings, schematic view
# ==============================================================================

import hdl21 as h

from ribstrand.schematic.devices import mos
from ribstrand.testcells import RING_DEVICE


def pring(name: str = "pring_ring") -> h.Module:
    """A tap ring is only a wire to its net."""
    m = h.Module(name=name)
    m.add(h.Port(name="VSS"))
    return m


def nring(name: str = "nring_ring") -> h.Module:
    """The n-well ring, likewise a wire to VDD."""
    m = h.Module(name=name)
    m.add(h.Port(name="VDD"))
    return m


def pring_cell(name: str = "pring") -> h.Module:
    kind, width, length = RING_DEVICE
    m = h.Module(name=name)
    for port in ("G", "D", "S", "VSS"):
        m.add(h.Port(name=port))
    m.add(pring()(VSS=m.VSS), name="ring")
    m.add(mos(kind, width, length, 1)(d=m.D, g=m.G, s=m.S, b=m.VSS), name="mn")
    return m
