# ==============================================================================
# ribstrand/testcells.py  Sizes of the signed-off primitive test cells
# ==============================================================================

from ribstrand.params import PairParams

# MN1:MN2 of the core, 1:4, a unit of 16u x 7.5u (120 um2) in two fingers
CORE_PAIR = PairParams(kind="nmos", width=16.0, length=7.5, fingers=2, ratio=(1, 4), rows=1, dummies=1)

# device inside the ring test cell: kind, width, length (um)
RING_DEVICE = ("nmos", 1.0, 0.5)
