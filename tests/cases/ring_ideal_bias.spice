* ring_ideal_bias.spice  Stand-in cgm_bias whose ISNK1 sinks an ideal 10 uA
* ==============================================================================
* A test input for tests/test_ring_bench.py, not a cell. Its ISNK1 holds the same
* current whatever its voltage, so the ring on it runs the same jointly and in the
* hand-off form, and the two runs show the handed current's value and sense.
* ==============================================================================

.subckt cgm_bias VDD VSS PD ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4
Isink   ISNK1  VSS    10u
.ends
