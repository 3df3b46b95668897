* ring_slow_bias.spice  Stand-in cgm_bias whose ISNK1 sinks 50 nA
* ==============================================================================
* A test input for tests/test_ring_bench.py, not a cell. At 50 nA the ring's
* period is near 1.5 us, so 13 rising edges cannot fit in the 400 ns bound and
* the run must fail as a ring that does not oscillate.
* ==============================================================================

.subckt cgm_bias VDD VSS PD ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4
Isink   ISNK1  VSS    50n
.ends
