# ==============================================================================
# ribstrand/design.py  Sizes of cgm_bias, from the primitives' records
# ==============================================================================

from dataclasses import dataclass

from ribstrand.params import ArrayParams, CascodeParams, PairParams


@dataclass(frozen=True)
class Device:
    kind:    str
    width:   float
    length:  float
    fingers: int = 1


@dataclass(frozen=True)
class BiasDesign:
    core:            PairParams        # MN1:MN2, 1:4
    core_cascodes:   PairParams        # MNC1:MNC2 on VBNC, 1:1 as 2:2 units
    mirror:          PairParams        # MP3:MP4, 1:1 as 2:2 units
    mirror_cascodes: PairParams        # MPC3:MPC4 on VBPC
    rs:              ArrayParams
    r_star:          ArrayParams
    r_sink_leg:      ArrayParams       # exercise N1 leg between VBNC and VBNO
    r_source_leg:    ArrayParams       # between VBPO and VBPC
    s1:              Device            # pulls SU down, a copy of MN1
    s2:              Device            # cascode of S1 on VBNC
    s3:              Device            # start-up into VBN
    s4:              Device            # passes S3's lift on from VBN to VBNC
    s5:              Device            # with S6, pulls VBPC down while S3 lifts VBN
    s6:              Device
    p_copy:          CascodeParams     # pMOS copy of I_BIAS feeding the sink leg
    n_copy:          CascodeParams     # nMOS copy of I_BIAS feeding the source leg
    sink_reference:  CascodeParams     # bottom reference under its own cascode, VBNO and VBNC
    source_reference: CascodeParams
    sink:            CascodeParams
    source:          CascodeParams
    outputs:         int = 4


# ------------------------------------------------------------------------------
# Sizes in use
# ------------------------------------------------------------------------------

DESIGN = BiasDesign(
    core             = PairParams("nmos", width=47.0, length=14.0, fingers=4, ratio=(1, 4)),
    core_cascodes    = PairParams("nmos", width=96.0, length=2.0,  fingers=8, ratio=(2, 2)),
    mirror           = PairParams("pmos", width=36.0, length=5.0,  fingers=2, ratio=(2, 2)),
    mirror_cascodes  = PairParams("pmos", width=144.0, length=0.5, fingers=12, ratio=(2, 2)),
    rs               = ArrayParams(segments=8,  width=2.5, length=8.9),
    r_star           = ArrayParams(segments=10, width=1.0, length=69.3),
    r_sink_leg       = ArrayParams(segments=4,  width=1.0, length=77.0),
    r_source_leg     = ArrayParams(segments=4,  width=1.0, length=61.5),
    s1               = Device("nmos", width=47.0, length=14.0, fingers=4),
    s2               = Device("nmos", width=10.0, length=2.0),
    s3               = Device("nmos", width=4.0,  length=1.0),
    s4               = Device("nmos", width=4.0,  length=1.0),
    s5               = Device("nmos", width=1.0,  length=4.0),
    s6               = Device("nmos", width=20.0, length=1.0),
    p_copy           = CascodeParams("pmos", width=18.0,   bottom_length=5.0,  cascode_length=1.0, fingers=1),
    n_copy           = CascodeParams("nmos", width=9.125,  bottom_length=12.0, cascode_length=2.0, fingers=1),
    sink_reference   = CascodeParams("nmos", width=9.125,  bottom_length=12.0, cascode_length=2.0, fingers=1),
    source_reference = CascodeParams("pmos", width=22.75,  bottom_length=3.5,  cascode_length=1.0, fingers=1),
    sink             = CascodeParams("nmos", width=36.5,   bottom_length=12.0, cascode_length=2.0, fingers=4),
    source           = CascodeParams("pmos", width=91.0,   bottom_length=3.5,  cascode_length=1.0, fingers=4),
)
