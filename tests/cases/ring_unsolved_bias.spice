* ring_unsolved_bias.spice  Stand-in cgm_bias whose ISNK1 has no operating point
* ==============================================================================
* A test input for tests/test_ring_bench.py, not a cell. ISNK1 sinks 20 uA above
* 0.6 V and 1 uA below it. On the ring's pMOS diode 20 uA pulls the node below
* 0.6 V and 1 uA lets it rise above, so no voltage solves the node and ngspice
* aborts the operating point.
* ==============================================================================

.subckt cgm_bias VDD VSS PD ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4
Bsink   ISNK1  VSS    I = v(ISNK1) > 0.6 ? 20u : 1u
.ends
