# ==============================================================================
# ribstrand/schematic/cgm_bias.py  Constant-gm bias cell from the primitives
# ==============================================================================

import hdl21 as h

from ribstrand.design import DESIGN, BiasDesign
from ribstrand.schematic.cascode import bank, cascode
from ribstrand.schematic.ccpair import ccpair
from ribstrand.schematic.rarray import rarray

# labelled inner nets, ND1 for the MN1 replica
INNER = ("VBN", "NS", "ND1", "ND2", "SU", "VBP", "VBNO", "VBNC", "VBPO", "VBPC", "PD3", "PD4", "S1X", "S5X")


def ports(outputs: int = 4):
    return ["VDD", "VSS"] + [f"ISNK{k}" for k in range(1, outputs + 1)] + \
           [f"ISRC{k}" for k in range(1, outputs + 1)]


def cgm_bias(d: BiasDesign = DESIGN, name: str = "cgm_bias") -> h.Module:
    m = h.Module(name=name)
    net = {}
    for port in ports(d.outputs):
        net[port] = m.add(h.Port(name=port))
    for inner in INNER:
        net[inner] = m.add(h.Signal(name=inner))

    def pair(module, **conns):
        return module(**{k: net[v] for k, v in conns.items()})

    # beta-multiplier core, K = 4
    m.add(pair(ccpair(d.core, f"{name}_core"), GA="VBN", GB="VBN", DA="ND1", DB="ND2",
               SA="VSS", SB="NS", VSS="VSS"), name="core")
    m.add(pair(ccpair(d.core_cascodes, f"{name}_core_cascodes"), GA="VBNC", GB="VBNC", SA="ND1", DA="VBN",
               SB="ND2", DB="VBP", VSS="VSS"), name="core_cascodes")
    m.add(pair(ccpair(d.mirror, f"{name}_mirror"), GA="VBP", GB="VBP", SA="VDD", SB="VDD", DA="PD3",
               DB="PD4", VDD="VDD"), name="mirror")
    m.add(pair(ccpair(d.mirror_cascodes, f"{name}_mirror_cascodes"), GA="VBPC", GB="VBPC", SA="PD3",
               DA="VBP", SB="PD4", DB="VBN", VDD="VDD"), name="mirror_cascodes")
    m.add(pair(rarray(d.rs, f"{name}_rs"), A="NS", B="VSS", VSS="VSS"), name="rs")

    # start-up
    # S4, S5 and S6 act only while S3 lifts VBN, so that they cannot bias the outputs of a
    # core that never started; they free the cascodes on VBNC and VBPC, which would hold it off.
    # S2 keeps SU up until VBNC has risen too, since VBN alone rises with no current flowing.
    m.add(pair(rarray(d.r_star, f"{name}_r_star"), A="VDD", B="SU", VSS="VSS"), name="r_star")
    m.add(pair(cascode(d.startup_pull, f"{name}_startup_pull"), S="VSS", GB="VBN", GC="VBNC", X="S1X", D="SU",
               VSS="VSS"), name="startup_pull")
    m.add(pair(cascode(d.startup_lift, f"{name}_startup_lift"), S="VBNC", GB="SU", GC="SU", X="VBN", D="VDD",
               VSS="VSS"), name="startup_lift")
    m.add(pair(cascode(d.startup_cascodes, f"{name}_startup_cascodes"), S="VSS", GB="VBN", GC="SU", X="S5X",
               D="VBPC", VSS="VSS"), name="startup_cascodes")

    # sink bias, exercise N1 leg fed by a pMOS copy
    m.add(pair(cascode(d.p_copy, f"{name}_p_copy"), S="VDD", GB="VBP", GC="VBPC", D="VBNC", VDD="VDD"),
          name="p_copy")
    m.add(pair(rarray(d.r_sink_leg, f"{name}_r_sink_leg"), A="VBNC", B="VBNO", VSS="VSS"), name="r_sink_leg")

    # source bias, the dual leg fed by an nMOS copy
    m.add(pair(cascode(d.n_copy, f"{name}_n_copy"), S="VSS", GB="VBNO", GC="VBNC", D="VBPC", VSS="VSS"),
          name="n_copy")
    m.add(pair(rarray(d.r_source_leg, f"{name}_r_source_leg"), A="VBPO", B="VBPC", VSS="VSS"),
          name="r_source_leg")

    # output banks, each with its reference in the middle
    outputs = {f"D{k}": f"ISNK{k}" for k in range(1, d.outputs + 1)}
    m.add(pair(bank(d.sinks, f"{name}_sinks"), S="VSS", GB="VBNO", GC="VBNC", DR="VBNO", VSS="VSS", **outputs),
          name="sinks")
    outputs = {f"D{k}": f"ISRC{k}" for k in range(1, d.outputs + 1)}
    m.add(pair(bank(d.sources, f"{name}_sources"), S="VDD", GB="VBPO", GC="VBPC", DR="VBPO", VDD="VDD",
               **outputs), name="sources")
    return m
