# ==============================================================================
# ribstrand/schematic/cells.py  Schematics of the signed-off primitive test cells
# ==============================================================================

import hdl21 as h

from ribstrand.schematic.cascode import bank, cascode
from ribstrand.schematic.ccpair import ccpair
from ribstrand.schematic.cgm_bias import cgm_bias
from ribstrand.schematic.rarray import rarray
from ribstrand.schematic.ring import nring, pring, pring_cell
from ribstrand.testcells import (APART_STACK, CORE_PAIR, MIRROR_PAIR, NARROW_STACK, RS_ARRAY, SINK_STACK, SMALL_BANK,
                                 SWITCH_STACK, TWO_ROW_PAIR)


def _in_ring(inner: h.Module, ring: h.Module, bulk: str, name: str) -> h.Module:
    """The primitive and its ring, with the primitive's ports brought up."""
    m = h.Module(name=name)
    conns = {}
    for port in inner.ports:
        conns[port] = m.add(h.Port(name=port))
    m.add(inner(**conns), name="core")
    m.add(ring(**{bulk: conns[bulk]}), name="ring")
    return m


BUILDERS = {
    "ccpair":  lambda: ccpair(CORE_PAIR),
    "pring":   pring_cell,
    "cascode": lambda: _in_ring(cascode(SINK_STACK, "cascode_sink"), pring(), SINK_STACK.bulk, "cascode"),
    "rarray":  lambda: _in_ring(rarray(RS_ARRAY, "rarray_rs"), pring(), "VSS", "rarray"),
    "nring":   lambda: _in_ring(ccpair(MIRROR_PAIR, "ccpair_mirror"), nring(), MIRROR_PAIR.bulk, "nring"),
    "ccpair_two_rows": lambda: _in_ring(ccpair(TWO_ROW_PAIR, "ccpair_rows"), pring(), "VSS", "ccpair_two_rows"),
    "cascode_narrow":  lambda: _in_ring(cascode(NARROW_STACK, "cascode_min"), pring(), "VSS", "cascode_narrow"),
    "cascode_apart":   lambda: _in_ring(cascode(APART_STACK, "cascode_unequal"), pring(), "VSS", "cascode_apart"),
    "bank":            lambda: _in_ring(bank(SMALL_BANK, "bank_rows"), nring(), "VDD", "bank"),
    "switch":          lambda: _in_ring(cascode(SWITCH_STACK, "switch_stack"), pring(), "VSS", "switch"),
    "cgm_bias":        cgm_bias,
}
