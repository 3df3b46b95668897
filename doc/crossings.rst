.. =============================================================================
.. doc/crossings.rst  Crossing runs of cgm_bias outside CI
.. =============================================================================

======================
cgm_bias crossing runs
======================

1 Scope
=======

The corners of the specification hold the supply at 1.2 V, and the rows sweep the
temperature and, for op, the supply ends. A crossing sets a corner, a temperature end and
a supply end together. This page records one run of the benches op, restart, compliance
and startup (with the 1 us ramp) on the extracted netlist of cgm_bias at each of the 13
crossings below, on the sizes in use. ``benches/crossings.sh`` made the runs on
2026-12-25, calling ``signoff sim signoff/ribstrand.toml op restart compliance --corner C
--at temp=T --at vdd=V`` and ``signoff sim signoff/ribstrand.toml startup --at ramp_us=1
--corner C --at temp=T --at vdd=V`` for each crossing. CI does not run them.

These runs were C-only. The extracted netlist of that time held wiring capacitance and no
wiring resistance, and Rs was 8 segments of 2.5u x 8.9u. The project now extracts the cell
with wiring resistance and capacitance, and Rs is 8.65u a segment (cgm_bias
characterisation, section 9.4). The crossings have not been run again with wiring
resistance or with the power-down switches of the cell in use, so every figure of this page
is of the C-only netlist with Rs at 8.9u and no power-down. The op
bench's figures at every crossing are among the 63 points of the datasheet corners run
with wiring resistance (cgm_bias datasheet, sections 6 and 12), and no restart, compliance
or startup run at a supply end has been made with wiring resistance.

2 Results
=========

The figure of each row at each crossing is given in the following table, filled from the
rows that the runs printed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gm_rs
     - startup_zero
     - startup_ramp
     - startup_leg
     - compliance
     - source_compliance
     - supply_current
     - core_margin
   * - ss_bcs, -40 C, 1.08 V
     - 0.9778
     - 2.98 us
     - 3.07 us
     - 3.2e-10 %
     - 0.523 %
     - 0.106 %
     - 27.8 uA
     - 80.6 mV
   * - ss_wcs, -40 C, 1.32 V
     - 0.9911
     - 2.87 us
     - 2.97 us
     - 1.6e-08 %
     - 0.558 %
     - 0.032 %
     - 22.4 uA
     - 75.7 mV
   * - ff_wcs, -40 C, 1.32 V
     - 1.0021
     - 3.67 us
     - 3.30 us
     - 1.8e-05 %
     - 0.510 %
     - 0.037 %
     - 21.6 uA
     - 58.3 mV
   * - ff_bcs, 125 C, 1.08 V
     - 0.9664
     - 5.19 us
     - 4.11 us
     - 0.0014 %
     - 1.746 %
     - 1.173 %
     - 50.6 uA
     - 32.6 mV, missed
   * - ss_wcs, 125 C, 1.32 V
     - 0.9681
     - 5.01 us
     - 4.03 us
     - 0.00017 %
     - 1.249 %
     - 0.056 %
     - 39.9 uA
     - 70.7 mV
   * - sf, -40 C, 1.08 V
     - 0.9866
     - 3.15 us
     - 3.41 us
     - 3.5e-09 %
     - 0.529 %
     - 0.087 %
     - 24.0 uA
     - 75.8 mV
   * - sf, -40 C, 1.32 V
     - 0.9879
     - 2.85 us
     - 2.92 us
     - 3.1e-08 %
     - 0.529 %
     - 0.034 %
     - 25.1 uA
     - 76.3 mV
   * - sf, 125 C, 1.08 V
     - 0.9649
     - 5.21 us
     - 4.23 us
     - 0.00016 %
     - 1.462 %
     - 1.085 %
     - 44.2 uA
     - 64.4 mV
   * - sf, 125 C, 1.32 V
     - 0.9670
     - 4.82 us
     - 3.88 us
     - 0.00025 %
     - 1.474 %
     - 0.059 %
     - 45.5 uA
     - 64.6 mV
   * - fs, -40 C, 1.08 V
     - 0.9914
     - 3.50 us
     - 3.62 us
     - 9.4e-08 %
     - 0.509 %
     - 0.084 %
     - 23.6 uA
     - 63.7 mV
   * - fs, -40 C, 1.32 V
     - 0.9928
     - 3.37 us
     - 3.05 us
     - 9.6e-07 %
     - 0.508 %
     - 0.036 %
     - 24.7 uA
     - 64.4 mV
   * - fs, 125 C, 1.08 V
     - 0.9693
     - 5.52 us
     - 4.39 us
     - 0.0011 %
     - 1.490 %
     - 1.056 %
     - 43.7 uA
     - 37.7 mV, missed
   * - fs, 125 C, 1.32 V
     - 0.9715
     - 5.05 us
     - 4.04 us
     - 0.0018 %
     - 1.504 %
     - 0.056 %
     - 45.1 uA
     - 37.9 mV, missed

3 Findings
==========

On the C-only netlist, every binding row that the specification sets at every corner holds
at every crossing.
The least gm_rs is 0.9649 at sf, 125 C and 1.08 V, and the greatest 1.0021 at ff_wcs,
-40 C and 1.32 V. The slowest start is 5.52 us from zero and 4.39 us with the 1 us ramp,
both at fs, 125 C and 1.08 V. The worst compliance is 1.746 % at ff_bcs, 125 C and 1.08 V,
where the sources' own range reads 1.173 %, its worst of any run.

The rows nominal_low and nominal_high are set at tt alone, since a constant-gm current
follows mobility and Rs over the corners. The runs print them at every crossing, from
6.20 uA at ff_wcs, -40 C and 1.32 V to 18.05 uA at ff_bcs, 125 C and 1.08 V, and they
are not judged there.

The project's core_margin row misses at three crossings, 32.6 mV at ff_bcs, 125 C and
1.08 V, and 37.7 mV and 37.9 mV at fs, 125 C and either supply. These are MN1's shortfall
when hot, which the row prints at the corners too, and which the listed miss
miss:test_core_margin_at_every_point and the three recorded attempts of cgm_bias
characterisation, section 6, already hold. No crossing adds a miss.

Finding R2 of the design review asked for startup_leg at 1.32 V when cold. It reads
1.6e-08 % at ss_wcs and 1.8e-05 % at ff_wcs, -40 C and 1.32 V, against 1 %, and its
largest value at any crossing is 0.0018 % at fs, 125 C and 1.32 V.
