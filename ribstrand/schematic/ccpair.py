# ==============================================================================
# ribstrand/schematic/ccpair.py  Ratioed common-centroid pair, schematic view
# ==============================================================================

import hdl21 as h

from ribstrand.params import PairParams, pair_placement
from ribstrand.schematic.devices import mos

PORTS = ("GA", "GB", "DA", "DB", "SA", "SB")


def ccpair(p: PairParams, name: str = "ccpair") -> h.Module:
    """Ports GA GB DA DB SA SB and the bulk; one instance per unit, dummies included."""
    rows = pair_placement(p)
    m = h.Module(name=name)
    for port in PORTS + (p.bulk,):
        m.add(h.Port(name=port))
    bulk = getattr(m, p.bulk)
    device = mos(p.kind, p.width, p.length, p.fingers)

    count = {"A": 0, "B": 0, "D": 0}
    for roles in rows:
        for role in roles:
            index = count[role]
            count[role] += 1
            if role == "D":
                conns = dict(d=bulk, g=bulk, s=bulk, b=bulk)
            else:
                conns = dict(d=getattr(m, "D" + role), g=getattr(m, "G" + role),
                             s=getattr(m, "S" + role), b=bulk)
            m.add(device(**conns), name=f"m{role.lower()}{index}")
    return m
