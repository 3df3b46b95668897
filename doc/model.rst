.. =============================================================================
.. doc/model.rst  Verilog-A model of the cgm_bias outputs
.. =============================================================================

===================================
cgm_bias Verilog-A model
===================================

1 Scope
=======

models/cgm_bias.va is a behavioural model of the eight outputs of ``cgm_bias`` and of its
quiescent current, for system simulations that do not need the transistors. It has the
cell's ports in the cell's order and is fitted to the extracted cell at tt. It models no
corner other than tt, no mismatch between outputs and no noise.

2 Ports
=======

The model's ports are those of the cell's ``.SUBCKT`` line, in the same order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Modelled current
   * - VDD
     - supply
     - quiescent current to VSS, and the four source currents
   * - VSS
     - ground
     - return of the sinks and of the quiescent current
   * - ISNK1 to ISNK4
     - sink
     - I(ISNK, VSS), drawn into the pin
   * - ISRC1 to ISRC4
     - source
     - I(VDD, ISRC), pushed out of the pin

3 Equations
===========

Each sink draws I(ISNK, VSS) and each source pushes I(VDD, ISRC) of

   I = i0(T) (1 + kvdd(T) (VDD - 1.2 V)) (1 + kout(T) (v - 0.6 V)) tanh(v / knee(T)) s(t)

where v is the output's headroom, V(ISNK, VSS) for a sink and V(VDD, ISRC) for a source, and
each of i0, kvdd, kout and knee has values of its own for the sinks and for the sources. Each
value is a second-order polynomial in the temperature less 27 C. The tanh term is the
compliance knee. At the compliance edges, 0.35 V of headroom for either kind, it is at least
0.99 at every fitted temperature, and it falls to 0 at no headroom. The quiescent current
iq(T) s(t) flows from VDD to VSS.

The settle state s(t) is the voltage of an internal node, a first-order lag with time
constant tau(T) behind a target that rises smoothly from 0 at VDD = on(T) to 1 at
VDD = on(T) + width(T). OpenVAF compiles the lag with ``ddt`` on the internal node, and in a
DC analysis s equals its target, which is 1 over the whole supply range of 1.08 to 1.32 V.

4 Fitted values
===============

``python -m ribstrand.views.vafit`` fits the values and writes them into
models/cgm_bias_fit.va, which the model includes, and the transistor-level points into
models/cgm_bias_points.json, which the tests read. Both files are generated and committed.
It reads the runs of
``signoff sim signoff/ribstrand.toml op supply compliance startup --corner tt -j 2 --out build/sim_va``
on the extracted netlist, and it runs models/knee.sp on the same netlist to sweep sink 1
and source 1 over the whole supply, since the compliance bench stops at its edges. The
runs were made on 2026-12-25 on the cell of the commit that adds this page. The values are
found as follows at each of -40, 27 and 125 C.

* i0 is the mean of the four outputs of each kind in the op bench, divided by the knee
  term at 0.6 V.
* knee is the least-squares fit of tanh(v / knee) to the swept output's current,
  relative to its value at 0.6 V, at headrooms from 0 to 0.35 V.
* kout is the least-squares slope of the compliance sweeps, the four outputs averaged,
  through the value at 0.6 V.
* kvdd is the least-squares slope of the supply sweep through the value at 1.2 V. The
  sources' headroom moves with VDD in that sweep, so their own kout and knee terms are
  taken out first.
* on, width and tau are the grid point that best fits, in least squares, the mean start-up
  wave of each kind after the 1 and 10 us ramps of the start-up bench. The sources'
  reverse current at a supply near 0 V is clipped to 0 for the fit.

The three values of each quantity fix its second-order polynomial, so the model meets
the fitted values exactly at -40, 27 and 125 C. The values at the three temperatures are
the following, as ``python -m ribstrand.views.vafit --table`` prints them.

.. list-table::
   :header-rows: 1

   * - Value
     - Unit
     - -40 C
     - 27 C
     - 125 C
   * - snk_i0
     - uA
     - 7.177
     - 9.884
     - 15.54
   * - snk_kvdd
     - 1/V
     - 0.009582
     - 0.01069
     - 0.01519
   * - snk_kout
     - 1/V
     - 0.008338
     - 0.007505
     - 0.006699
   * - snk_knee
     - mV
     - 61.7
     - 84.8
     - 131.4
   * - src_i0
     - uA
     - 7.738
     - 9.998
     - 14.86
   * - src_kvdd
     - 1/V
     - 0.01715
     - 0.01926
     - 0.04577
   * - src_kout
     - 1/V
     - 0.0006927
     - 0.0004994
     - 0.001015
   * - src_knee
     - mV
     - 51.1
     - 64.6
     - 87.1
   * - iq
     - uA
     - 24.42
     - 31.16
     - 44.62
   * - settle_on
     - V
     - 0.65
     - 0.425
     - 0.375
   * - settle_width
     - V
     - 0.275
     - 0.45
     - 0.325
   * - settle_tau
     - us
     - 1.8
     - 1.7
     - 2.3

5 Use in ngspice
================

OpenVAF compiles the model, and ngspice 45 loads the .osdi file with ``pre_osdi`` in a
control block (or ``osdi`` in .spiceinit) and instantiates it with an N line. The
following lines stand in for the cell in a deck that instantiates ``cgm_bias`` as a
subcircuit, as ``vafit.wrapper`` writes them.

.. code-block:: text

   openvaf models/cgm_bias.va -o build/va/cgm_bias.osdi

   .model cgm_bias_va cgm_bias
   .subckt cgm_bias VDD VSS ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4
   N1 VDD VSS ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4 cgm_bias_va
   .ends
   .control
   pre_osdi build/va/cgm_bias.osdi
   .endc

Any fitted value can be overridden on the ``.model`` line, as for ``snk_i0=9.9e-6``.

6 Accuracy
==========

tests/test_va_model.py compiles the model, runs it in the op and supply decks of
ribstrand/views/vafit.py, which hold the outputs and sweep VDD as benches/op.sp and
benches/supply.sp do, and in benches/compliance.sp and benches/startup.sp themselves. It
compares every output at every point with the extracted cell's points at -40, 27 and
125 C, and it runs the op bench on the schematic at 27 and 85 C and the supply bench on the
schematic at 27 C to compare with as well. Each output's current must lie within 1 % of the
cell's at every point, and the settle time of the start-up bench within 1 us of the cell's.
The worst errors found are the following.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Worst error
     - Where
   * - op, extracted, 3 temperatures
     - 0.000 %
     - every output, since i0 is fitted there
   * - supply, extracted, 3 temperatures
     - 0.234 %
     - ISRC1 at 125 C and 1.08 V
   * - compliance, extracted, 3 temperatures
     - 0.185 %
     - ISNK4 at 125 C and 0.36 V
   * - op, schematic, 27 C
     - 0.004 %
     - ISRC1
   * - op, schematic, 85 C
     - 0.118 %
     - ISNK1, 12.985 against 13.001 uA
   * - supply, schematic, 27 C
     - 0.012 %
     - ISRC1 at 1.08 V
   * - settle time, 1 us ramp
     - 0.61 us
     - 4.75 against 4.14 us at 125 C
   * - settle time, 10 us ramp
     - 0.78 us
     - 0.78 against 0 us at -40 C

The tolerance of 1 % catches a model whose sinks and sources are swapped, which is 201 %
off at the op bench, and one with a current doubled or halved, which is 100 % or 50 % off,
and the test holds both. The sinks' and the sources' currents differ by only 1.2 % at
27 C, against 8 % at -40 C and 4 % at 125 C, so a model with the two kinds' currents
exchanged fails at 27 C with little to spare, as the test holds too.

7 Limits
========

The model departs from the cell in the following ways.

* At a negative headroom the tanh term reverses each output's current at the same knee,
  where the cell's devices behave otherwise. The cell's sources carry up to 43 uA back
  into VDD while it is near 0 V with the pins held at 0.6 V, which the model does not.
* The settle state lags a function of VDD only. The cell's own start-up depends on the
  charge of its internal nodes, and the model's settle time at tt is up to 0.8 us longer
  than the cell's and nowhere shorter.
* Every output of a kind carries the same current, as in the extracted netlist, which has
  no wiring resistance.
* Between the fitted temperatures the second-order forms were checked at 85 C only, on
  the schematic's op bench.
