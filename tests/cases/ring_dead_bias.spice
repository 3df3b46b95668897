* ring_dead_bias.spice  Stand-in cgm_bias whose outputs carry no current
* ==============================================================================
* A test input for tests/test_ring_bench.py, not a cell: a bias cell stuck in its
* zero-current state, under which the ring study must fail.
* ==============================================================================

.subckt cgm_bias VDD VSS PD ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4
.ends
