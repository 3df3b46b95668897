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

# power-down nets: the complement of PD, and the nodes that its switches open
SWITCHED = ("PDB", "C1S", "C2S", "M3S", "M4S", "RSB", "RST", "PCD", "RLA", "RLB", "SKS", "SQR")


def ports(outputs: int = 4):
    return ["VDD", "VSS", "PD"] + [f"ISNK{k}" for k in range(1, outputs + 1)] + \
           [f"ISRC{k}" for k in range(1, outputs + 1)]


def cgm_bias(d: BiasDesign = DESIGN, name: str = "cgm_bias") -> h.Module:
    m = h.Module(name=name)
    net = {}
    for port in ports(d.outputs):
        net[port] = m.add(h.Port(name=port))
    for inner in INNER + SWITCHED + tuple(f"SQ{k}" for k in range(1, d.outputs + 1)):
        net[inner] = m.add(h.Signal(name=inner))

    def pair(module, **conns):
        return module(**{k: net[v] for k, v in conns.items()})

    stacks = {}

    def switch(params, module, instance, on, **conns):
        """A power-down stack; on is the control net at which it conducts."""
        if module not in stacks:
            stacks[module] = cascode(params, f"{name}_{module}")
        m.add(pair(stacks[module], G=on, **conns), name=instance)

    # complement of PD
    switch(d.inverter_n, "inverter_n", "inverter_n", "PD", S="VSS", D="PDB", VSS="VSS")
    switch(d.inverter_p, "inverter_p", "inverter_p", "PD", S="VDD", D="PDB", VDD="VDD")

    # beta-multiplier core, K = 4
    # In power-down each core branch opens between its device and its cascode, and Rs lets go of VSS,
    # so that VBN and VBP see only gates and open switches and keep their charge.
    m.add(pair(ccpair(d.core, f"{name}_core"), GA="VBN", GB="VBN", DA="ND1", DB="ND2",
               SA="VSS", SB="NS", VSS="VSS"), name="core")
    m.add(pair(ccpair(d.core_cascodes, f"{name}_core_cascodes"), GA="VBNC", GB="VBNC", SA="C1S", DA="VBN",
               SB="C2S", DB="VBP", VSS="VSS"), name="core_cascodes")
    switch(d.core_switch, "core_switch", "core_switch_1", "PDB", S="ND1", D="C1S", VSS="VSS")
    switch(d.core_switch, "core_switch", "core_switch_2", "PDB", S="ND2", D="C2S", VSS="VSS")
    m.add(pair(ccpair(d.mirror, f"{name}_mirror"), GA="VBP", GB="VBP", SA="VDD", SB="VDD", DA="PD3",
               DB="PD4", VDD="VDD"), name="mirror")
    m.add(pair(ccpair(d.mirror_cascodes, f"{name}_mirror_cascodes"), GA="VBPC", GB="VBPC", SA="M3S",
               DA="VBP", SB="M4S", DB="VBN", VDD="VDD"), name="mirror_cascodes")
    switch(d.mirror_switch, "mirror_switch", "mirror_switch_3", "PD", S="PD3", D="M3S", VDD="VDD")
    switch(d.mirror_switch, "mirror_switch", "mirror_switch_4", "PD", S="PD4", D="M4S", VDD="VDD")
    m.add(pair(rarray(d.rs, f"{name}_rs"), A="NS", B="RSB", VSS="VSS"), name="rs")
    switch(d.rs_switch, "rs_switch", "rs_switch", "PDB", S="VSS", D="RSB", VSS="VSS")

    # start-up
    # S4, S5 and S6 act only while S3 lifts VBN, so that they cannot bias the outputs of a
    # core that never started; they free the cascodes on VBNC and VBPC, which would hold it off.
    # S2 keeps SU up until VBNC has risen too, since VBN alone rises with no current flowing.
    switch(d.r_star_switch, "r_star_switch", "r_star_switch", "PD", S="VDD", D="RST", VDD="VDD")
    m.add(pair(rarray(d.r_star, f"{name}_r_star"), A="RST", B="SU", VSS="VSS"), name="r_star")
    switch(d.startup_clamp, "startup_clamp", "startup_clamp", "PD", S="VSS", D="SU", VSS="VSS")
    m.add(pair(cascode(d.startup_pull, f"{name}_startup_pull"), S="VSS", GB="VBN", GC="VBNC", X="S1X", D="SU",
               VSS="VSS"), name="startup_pull")
    m.add(pair(cascode(d.startup_lift, f"{name}_startup_lift"), S="VBNC", GB="SU", GC="SU", X="VBN", D="VDD",
               VSS="VSS"), name="startup_lift")
    m.add(pair(cascode(d.startup_cascodes, f"{name}_startup_cascodes"), S="VSS", GB="VBN", GC="SU", X="S5X",
               D="VBPC", VSS="VSS"), name="startup_cascodes")

    def gate(instance, a, b):
        """A transmission gate of the legs' stacks, on while PD is low."""
        switch(d.leg_gate_n, "leg_gate_n", f"{instance}_n", "PDB", S=a, D=b, VSS="VSS")
        switch(d.leg_gate_p, "leg_gate_p", f"{instance}_p", "PD", S=a, D=b, VDD="VDD")

    # sink bias, exercise N1 leg fed by a pMOS copy
    # Both ends of the leg resistor open in power-down, so that VBNC and VBNO keep their difference.
    m.add(pair(cascode(d.p_copy, f"{name}_p_copy"), S="VDD", GB="VBP", GC="VBPC", D="PCD", VDD="VDD"),
          name="p_copy")
    gate("p_copy_gate", "PCD", "VBNC")
    gate("sink_leg_gate", "VBNC", "RLA")
    m.add(pair(rarray(d.r_sink_leg, f"{name}_r_sink_leg"), A="RLA", B="VBNO", VSS="VSS"), name="r_sink_leg")

    # source bias, the dual leg fed by an nMOS copy
    # n_copy shares the sink bank's switched source, so that it sees the sink reference's VGS.
    m.add(pair(cascode(d.n_copy, f"{name}_n_copy"), S="SKS", GB="VBNO", GC="VBNC", D="VBPC", VSS="VSS"),
          name="n_copy")
    m.add(pair(rarray(d.r_source_leg, f"{name}_r_source_leg"), A="VBPO", B="RLB", VSS="VSS"),
          name="r_source_leg")
    gate("source_leg_gate", "RLB", "VBPC")

    # output banks, each with its reference in the middle
    # The sink bank lets go of VSS in power-down; the source bank keeps its sources on VDD and opens
    # its reference drain and every output at the pin.
    outputs = {f"D{k}": f"ISNK{k}" for k in range(1, d.outputs + 1)}
    m.add(pair(bank(d.sinks, f"{name}_sinks"), S="SKS", GB="VBNO", GC="VBNC", DR="VBNO", VSS="VSS", **outputs),
          name="sinks")
    switch(d.sink_switch, "sink_switch", "sink_switch", "PDB", S="VSS", D="SKS", VSS="VSS")
    outputs = {f"D{k}": f"SQ{k}" for k in range(1, d.outputs + 1)}
    m.add(pair(bank(d.sources, f"{name}_sources"), S="VDD", GB="VBPO", GC="VBPC", DR="SQR", VDD="VDD",
               **outputs), name="sources")
    switch(d.reference_switch, "reference_switch", "reference_switch", "PD", S="SQR", D="VBPO", VDD="VDD")
    for k in range(1, d.outputs + 1):
        switch(d.source_gate_n, "source_gate_n", f"source_gate_n{k}", "PDB", S=f"SQ{k}", D=f"ISRC{k}", VSS="VSS")
        switch(d.source_gate_p, "source_gate_p", f"source_gate_p{k}", "PD", S=f"SQ{k}", D=f"ISRC{k}", VDD="VDD")
    return m
