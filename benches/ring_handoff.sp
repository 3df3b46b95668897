* ring_handoff.sp  Ring feed of ISNK1's handed current, drawn out of node feed
* ==============================================================================
* benches/ring.py sets feed_ua from the operating point of ring_input.sp at the
* same corner and temperature. Ifeed is a bench stimulus that stands in for
* ISNK1 while the ring runs alone; it is no part of a signed-off block.
* ==============================================================================

Ifeed   feed   0      {feed_ua * 1e-6}
