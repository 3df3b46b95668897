# ==============================================================================
# ribstrand/testcells.py  Sizes of the signed-off primitive test cells
# ==============================================================================

from ribstrand.params import ArrayParams, BankParams, CascodeParams, Level, PairParams

# MN1:MN2 of the core, 1:4, a unit of 16u x 7.5u (120 um2) in two fingers
CORE_PAIR = PairParams(kind="nmos", width=16.0, length=7.5, fingers=2, ratio=(1, 4), rows=1, dummies=1)

# device inside the ring test cell: kind, width, length (um)
RING_DEVICE = ("nmos", 1.0, 0.5)

# one sink output, bottom and cascode at the first sizes
SINK_STACK = CascodeParams("nmos", bottom=Level(36.5, 12.0, 2), cascode=Level(36.5, 1.0, 2))

# Rs of the core at the first sizes, 2.5u x 96u in 8 segments
RS_ARRAY = ArrayParams(segments=8, width=2.5, length=12.0, spacing=1.0, dummies=1)

# MP3:MP4 of the core, each 36u x 5u as two units of 18u in two fingers
MIRROR_PAIR = PairParams(kind="pmos", width=18.0, length=5.0, fingers=2, ratio=(2, 2), rows=1, dummies=1)

# variants that hold the generators to the rules away from the core's sizes
TWO_ROW_PAIR = PairParams(kind="nmos", width=4.0, length=1.0, fingers=2, ratio=(2, 2), rows=2, dummies=1)
NARROW_STACK = CascodeParams("nmos", bottom=Level(1.4, 0.13, 1), cascode=Level(1.4, 0.13, 1))

# unequal levels side by side, the middle node out, as the start-up stacks
APART_STACK = CascodeParams("nmos", bottom=Level(6.0, 2.0, 2), cascode=Level(2.0, 0.5, 1), middle=True)

# a power-down switch, two devices in series with their gates tied, at the sizes of the
# source outputs' nMOS gates
SWITCH_STACK = CascodeParams("nmos", bottom=Level(8.0, 0.13, 2), cascode=Level(8.0, 0.13, 2), tied=True)

# a pMOS bank of two outputs split about their reference, as the source bank
SMALL_BANK = BankParams("pmos", finger=3.0, bottom_length=1.0, cascode_length=0.5, roles=tuple("D1122RR2211D"))
