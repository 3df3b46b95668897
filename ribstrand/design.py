# ==============================================================================
# ribstrand/design.py  Sizes of cgm_bias, from the primitives' records
# ==============================================================================

from dataclasses import dataclass

from ribstrand.params import ArrayParams, BankParams, CascodeParams, Level, PairParams

# Each output split in two halves about the reference, each half two mirrored pairs of fingers (R12).
# The source reference has four fingers to each output's eight, so the source leg runs at half of
# I_BIAS, which charges the source bank's gates twice as fast and gives its reference twice the area.
SINK_ROLES   = tuple("D" + "1111" + "2222" + "3333" + "4444" + "RR" + "4444" + "3333" + "2222" + "1111" + "D")
SOURCE_ROLES = tuple("D" + "1111" + "2222" + "3333" + "4444" + "RRRR" + "4444" + "3333" + "2222" + "1111" + "D")


@dataclass(frozen=True)
class BiasDesign:
    core:             PairParams       # MN1:MN2, 1:4
    core_cascodes:    PairParams       # MNC1:MNC2 on VBNC, 1:1 as 2:2 units
    mirror:           PairParams       # MP3:MP4, 1:1 as 4:4 units
    mirror_cascodes:  PairParams       # MPC3:MPC4 on VBPC
    rs:               ArrayParams
    r_star:           ArrayParams
    r_sink_leg:       ArrayParams      # exercise N1 leg between VBNC and VBNO
    r_source_leg:     ArrayParams      # between VBPO and VBPC
    startup_pull:     CascodeParams    # S1, a copy of MN1, under S2 on VBNC; middle S1X
    startup_lift:     CascodeParams    # S4 from VBNC under S3 from VDD; middle VBN
    startup_cascodes: CascodeParams    # S6 on VBN under S5 on SU, pulling VBPC; middle S5X
    p_copy:           CascodeParams    # pMOS copy of I_BIAS feeding the sink leg
    n_copy:           CascodeParams    # nMOS copy of half I_BIAS feeding the source leg
    sinks:            BankParams       # four sinks and their reference on VBNO and VBNC
    sources:          BankParams

    # power-down stacks, each two devices in series with both gates on one control net
    inverter_n:          CascodeParams    # PDB, the complement of PD
    inverter_p:          CascodeParams
    core_switch:         CascodeParams    # ND1 and ND2 to the core cascodes' sources, one each
    mirror_switch:       CascodeParams    # PD3 and PD4 to the mirror cascodes' sources, one each
    rs_switch:           CascodeParams    # Rs to VSS
    r_star_switch:       CascodeParams    # VDD to R*
    startup_clamp:       CascodeParams    # SU to VSS while PD is asserted, which holds S3 off
    leg_gate_n:          CascodeParams    # nMOS halves of the legs' transmission gates
    leg_gate_p:          CascodeParams
    sink_switch:         CascodeParams    # the sources of the sink bank and n_copy to VSS
    reference_switch:    CascodeParams    # the source bank's reference drain to VBPO
    source_gate_n:       CascodeParams    # halves of each source output's transmission gate
    source_gate_p:       CascodeParams

    @property
    def outputs(self) -> int:
        return len(self.sinks.outputs) - 1


def _switch(kind: str, width: float, fingers: int, length: float = 0.13) -> CascodeParams:
    """Two equal devices in series in one diffusion, the power-down switch form."""
    level = Level(width, length, fingers)
    return CascodeParams(kind, level, level, tied=True)


# ------------------------------------------------------------------------------
# Sizes in use
# ------------------------------------------------------------------------------

DESIGN = BiasDesign(
    core             = PairParams("nmos", width=47.0,  length=14.0, fingers=4,  ratio=(1, 4)),
    core_cascodes    = PairParams("nmos", width=96.0,  length=2.0,  fingers=8,  ratio=(2, 2)),
    mirror           = PairParams("pmos", width=36.0,  length=5.0,  fingers=2,  ratio=(4, 4)),
    mirror_cascodes  = PairParams("pmos", width=144.0, length=0.5,  fingers=12, ratio=(2, 2)),
    rs               = ArrayParams(segments=8,  width=2.5, length=8.65),
    r_star           = ArrayParams(segments=10, width=1.0, length=69.3),
    r_sink_leg       = ArrayParams(segments=4,  width=1.0, length=77.0),
    r_source_leg     = ArrayParams(segments=4,  width=1.0, length=31.5),
    startup_pull     = CascodeParams("nmos", Level(47.0, 14.0, 4), Level(10.0, 2.0, 1), middle=True),
    startup_lift     = CascodeParams("nmos", Level(4.0,  1.0,  1), Level(4.0,  1.0, 1), middle=True),
    startup_cascodes = CascodeParams("nmos", Level(20.0, 1.0,  2), Level(2.0,  8.0, 1), middle=True),
    p_copy           = CascodeParams("pmos", Level(36.0, 5.0,  2), Level(18.0, 1.0, 1)),
    n_copy           = CascodeParams("nmos", Level(36.52, 23.4, 8), Level(36.52, 2.0, 8)),
    sinks            = BankParams("nmos", finger=6.455,  bottom_length=16.97, cascode_length=2.0, roles=SINK_ROLES),
    sources          = BankParams("pmos", finger=11.375, bottom_length=3.5,  cascode_length=1.0, roles=SOURCE_ROLES),

    inverter_n       = _switch("nmos", 1.4,   1),
    inverter_p       = _switch("pmos", 1.4,   1),
    core_switch      = _switch("nmos", 64.0,  4),
    mirror_switch    = _switch("pmos", 128.0, 8),
    rs_switch        = _switch("nmos", 160.0, 10),
    r_star_switch    = _switch("pmos", 1.4,   1, length=0.5),
    startup_clamp    = _switch("nmos", 1.4,   1),
    leg_gate_n       = _switch("nmos", 16.0,  2),
    leg_gate_p       = _switch("pmos", 32.0,  2),
    sink_switch      = _switch("nmos", 96.0,  6),
    reference_switch = _switch("pmos", 8.0,   2),
    source_gate_n    = _switch("nmos", 8.0,   2),
    source_gate_p    = _switch("pmos", 16.0,  2),
)
