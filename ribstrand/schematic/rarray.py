# ==============================================================================
# ribstrand/schematic/rarray.py  rppd segments in series, schematic view
# ==============================================================================

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpResParams
from ihp_hdl21.primitives.primitives import RPPD

from ribstrand.layout.rarray import roles
from ribstrand.params import ArrayParams, check_array


def rarray(p: ArrayParams, name: str = "rarray") -> h.Module:
    """Ports A, B and VSS; every segment its own rppd, dummies with both heads on VSS."""
    check_array(p)
    m = h.Module(name=name)
    for port in ("A", "B", "VSS"):
        m.add(h.Port(name=port))
    segment = RPPD(IhpResParams(w=p.width * µ, l=p.length * µ))

    chain = [m.A] + [m.add(h.Signal(name=f"n{k}")) for k in range(1, p.segments)] + [m.B]
    count = {"R": 0, "D": 0}
    for role in roles(p):
        k = count[role]
        count[role] += 1
        if role == "D":
            m.add(segment(p=m.VSS, n=m.VSS, b=m.VSS), name=f"rd{k}")
        else:
            m.add(segment(p=chain[k], n=chain[k + 1], b=m.VSS), name=f"r{k}")
    return m
