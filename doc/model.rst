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
cell's ports in the cell's order and is fitted at tt to the cell extracted with wiring
resistance and capacitance, the netlist that the sign-off simulates. It models no corner
other than tt, no mismatch between outputs and no noise.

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
on the netlist extracted with wiring resistance and capacitance, and it runs models/knee.sp
on the same netlist to sweep sink 1 and source 1 over the whole supply, since the compliance
bench stops at its edges. The runs were made on 2026-12-25 on the cell with Rs in segments
of 8.65 um, the cell of the commit that fitted these values. The values are found as
follows at each of -40, 27 and 125 C.

* i0 is the mean of the four outputs of each kind in the op bench, divided by the knee
  term at 0.6 V. The model thus carries the mean of the four outputs of each kind.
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
     - 9.896
     - 15.57
   * - snk_kvdd
     - 1/V
     - 0.009117
     - 0.01026
     - 0.01513
   * - snk_kout
     - 1/V
     - 0.008331
     - 0.007382
     - 0.005465
   * - snk_knee
     - mV
     - 64.8
     - 89.1
     - 138.2
   * - src_i0
     - uA
     - 7.884
     - 10.2
     - 15.18
   * - src_kvdd
     - 1/V
     - 0.01656
     - 0.01884
     - 0.05101
   * - src_kout
     - 1/V
     - 0.0006795
     - 0.0004771
     - 0.0008772
   * - src_knee
     - mV
     - 54.3
     - 68.8
     - 93.4
   * - iq
     - uA
     - 24.53
     - 31.34
     - 44.93
   * - settle_on
     - V
     - 0.675
     - 0.425
     - 0.375
   * - settle_width
     - V
     - 0.25
     - 0.45
     - 0.35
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
125 C. It also builds the layout in its own folder, extracts ``cgm_bias`` from it with
wiring resistance and capacitance by ``signoff extract`` with the sign-off configuration,
and runs the op bench on that netlist at 27 and 85 C and the supply bench at 27 C to
compare with as well, so that a model left behind by a change of the cell fails there.
Each output's current must lie within 1 % of the cell's at every point, and the settle
time of the start-up bench within 1 us of the cell's.

The model carries the mean of each kind's four outputs, so most of its error is the
spread of the cell's outputs, which differ by up to 0.73 % between ISNK1 and ISNK4. The
worst errors are the following, as ``python -m pytest -s tests/test_va_model.py`` printed
them on 2026-12-25 with the fitted values of section 4.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Worst error
     - Where
   * - op, extracted, 3 temperatures
     - 0.424 %
     - ISNK4 at -40 C, 7.177 against 7.207 uA
   * - supply, extracted, 3 temperatures
     - 0.445 %
     - ISRC1 at 125 C and 1.08 V
   * - compliance, extracted, 3 temperatures
     - 0.452 %
     - ISNK4 at 125 C and 0.51 V
   * - op, extracted in the test, 27 C
     - 0.421 %
     - ISNK4, 9.896 against 9.938 uA
   * - op, extracted in the test, 85 C
     - 0.533 %
     - ISNK4, 13.012 against 13.082 uA
   * - supply, extracted in the test, 27 C
     - 0.421 %
     - ISNK4 at 1.2 V
   * - settle time, 1 us ramp
     - 0.64 us
     - 4.76 against 4.12 us at 125 C
   * - settle time, 10 us ramp
     - 0.87 us
     - 0.87 against 0 us at -40 C

The tolerance of 1 % catches a model whose sinks and sources are swapped, which is 197 to
203 % off at the op bench, and one with a current doubled or halved, which is 100 % or 50 %
off, and the test holds both. The sinks' and the sources' currents differ by 3.1 % at
27 C, against 9.9 % at -40 C and 2.6 % at 125 C, so a model with the two kinds' currents
exchanged is 2.7 to 3.4 % off at 27 C, as the test holds too.

7 Limits
========

The model departs from the cell in the following ways.

* At a negative headroom the tanh term reverses each output's current at the same knee,
  where the cell's devices behave otherwise. Each of the cell's sources carries up to
  42 uA at 27 C and 136 uA at 125 C back into VDD while it is near 0 V with the pins held
  at 0.6 V, which the model does not.
* The settle state lags a function of VDD only. The cell's own start-up depends on the
  charge of its internal nodes, and the model's settle time at tt is up to 0.87 us longer
  than the cell's and nowhere shorter.
* Every output of a kind carries the same current, the mean of the four. The wiring
  resistance of the cell sets its outputs of a kind apart by up to 0.73 %, ISNK1 lowest
  and ISNK4 highest, which the model does not.
* Between the fitted temperatures the second-order forms were checked at 85 C only, on
  the op bench of the cell that the test extracts.
