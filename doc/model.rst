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
cell's ports in the cell's order, power-down included, and is fitted at tt to the cell
extracted with wiring resistance and capacitance, the netlist that the sign-off simulates.
It models no corner other than tt, no mismatch between outputs and no noise.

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
   * - PD
     - input
     - no current. PD above VDD / 2 powers the model down, and PD at VSS lets it run
   * - ISNK1 to ISNK4
     - sink
     - I(ISNK, VSS), drawn into the pin
   * - ISRC1 to ISRC4
     - source
     - I(VDD, ISRC), pushed out of the pin

3 Equations
===========

Each sink draws I(ISNK, VSS) and each source pushes I(VDD, ISRC) of

   I = i0(T) (1 + kvdd(T) (VDD - 1.2 V)) (1 + kout(T) (v - 0.6 V)) tanh(v / knee(T)) s(t) w(t)

where v is the output's headroom, V(ISNK, VSS) for a sink and V(VDD, ISRC) for a source, and
each of i0, kvdd, kout and knee has values of its own for the sinks and for the sources. Each
value is a second-order polynomial in the temperature less 27 C. The tanh term is the
compliance knee. At the compliance edges, 0.35 V of headroom for either kind, it is at least
0.99 at every fitted temperature, and it falls to 0 at no headroom. The quiescent current
iq(T) s(t) (1 - d) flows from VDD to VSS.

The settle state s(t) is the voltage of an internal node, a first-order lag with time
constant tau(T) behind a target that rises smoothly from 0 at VDD = on(T) to 1 at
VDD = on(T) + width(T). OpenVAF compiles the lag with ``ddt`` on the internal node, and in a
DC analysis s equals its target, which is 1 over the whole supply range of 1.08 to 1.32 V.

The power-down factor is

   w(t) = (1 - d) (1 + m1(t) + m2(t) + m3(t) + m4(t))

where d runs smoothly from 0 at V(PD, VSS) = VDD / 2 - pd_width to 1 at VDD / 2, with
pd_width = 0.05 V, and is held at 0 while PD sits at VSS, however low VDD is. Each output and
the quiescent current are thus exactly zero while PD is above VDD / 2. Each mode m is the
voltage of an internal node, a first-order lag with its own time constant tau behind the
target d a. While PD is asserted each mode charges to its amplitude a, and after the release
it decays from it, so that each kind's relative error after the release is the sum of
a exp(-t / tau) over its four modes. The sinks and the sources have modes of their own. In a
DC analysis with PD at VSS every mode is 0 and w is 1, so the static equations above hold
unchanged.

4 Fitted values
===============

``python -m ribstrand.views.vafit`` fits the values and writes them into
models/cgm_bias_fit.va, which the model includes, and the transistor-level points into
models/cgm_bias_points.json, which the tests read. Both files are generated and committed.
It reads two sets of runs on the netlist extracted with wiring resistance and capacitance.
The static and start-up values come from
``signoff sim signoff/ribstrand.toml op supply compliance startup --corner tt -j 2 --out build/sim_va``,
and the fit runs models/knee.sp on the same netlist to sweep sink 1 and source 1 over the
whole supply, since the compliance bench stops at its edges. The re-settling modes come from
``signoff sim signoff/ribstrand.toml wake --corner tt --at temp=27 --at pd_us=10 -j 1 --out build/va_wake``,
one release after 10 us of power-down. Both sets were run on 2026-12-26 after
``make netlists layouts lef``, on the cell with PD of the commit that fitted these values.
The static and start-up values are found as follows at each of -40, 27 and 125 C.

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
  wave of each kind after the 1 and 10 us ramps of the start-up bench, among the grid
  points whose settle times after both ramps lie within 0.5 us of the cell's. The sources'
  reverse current at a supply near 0 V is clipped to 0 for the fit. Without the bound on
  the settle times, the best fit settled 1.08 to 1.44 us after the end of the 10 us ramp,
  where the cell is settled when the ramp ends.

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
     - 7.108
     - 9.799
     - 15.47
   * - snk_kvdd
     - 1/V
     - 0.009359
     - 0.0106
     - 0.02497
   * - snk_kout
     - 1/V
     - 0.008398
     - 0.007346
     - 0.003881
   * - snk_knee
     - mV
     - 66.7
     - 91.8
     - 142.9
   * - src_i0
     - uA
     - 7.647
     - 9.886
     - 14.71
   * - src_kvdd
     - 1/V
     - 0.01667
     - 0.01932
     - 0.05259
   * - src_kout
     - 1/V
     - 0.0008173
     - 0.000583
     - 0.001089
   * - src_knee
     - mV
     - 56
     - 71.2
     - 97.2
   * - iq
     - uA
     - 24
     - 30.64
     - 43.97
   * - settle_on
     - V
     - 0.725
     - 0.575
     - 0.45
   * - settle_width
     - V
     - 0.175
     - 0.3
     - 0.325
   * - settle_tau
     - us
     - 1.6
     - 1.9
     - 2.3

The re-settling modes are fitted to the wake run at 27 C alone and serve at every
temperature. For each kind, the mean error of its four outputs against their working
points is taken from 25 ns to 5 us after the release. The first 25 ns are left out, since
the switches' charge injection drives the outputs up to 2,149 % off there for a few
nanoseconds. The fit tries every set of four time constants from 31 values spaced evenly
on a log scale from 0.05 to 4 us, any two of them at least three steps apart, and solves the
amplitudes of each set by linear least squares. The modes are the following, as the same
command prints them.

.. list-table::
   :header-rows: 1

   * - Mode
     - Sinks, a
     - Sinks, tau
     - Sources, a
     - Sources, tau
   * - 1
     - 2.255 %
     - 0.05 us
     - -47.145 %
     - 0.1201 us
   * - 2
     - -22.299 %
     - 0.2493 us
     - 113.643 %
     - 0.2154 us
   * - 3
     - 14.397 %
     - 0.5989 us
     - -111.174 %
     - 0.3339 us
   * - 4
     - -1.985 %
     - 0.9283 us
     - 45.763 %
     - 0.5175 us

The sum of the source modes starts at 1.1 % at the release, rises to 6.5 % after 0.13 us
and falls slowly from 2.4 % at 0.75 us to 2.1 % at 1.0 us, leaving the 2 % band after
1.12 us, as the cell's sources do. The sinks start at -7.6 %, cross their working point
after 0.26 us and peak at 2.2 % after 0.62 us. Since the sources stay just above 2 % for
about half a microsecond, their settle time hangs on a small part of their error, and the
fit must follow that stretch closely.

5 Use in ngspice
================

OpenVAF compiles the model, and ngspice 45 loads the .osdi file with ``pre_osdi`` in a
control block (or ``osdi`` in .spiceinit) and instantiates it with an N line. The
following lines stand in for the cell in a deck that instantiates ``cgm_bias`` as a
subcircuit, as ``vafit.wrapper`` writes them.

.. code-block:: text

   openvaf models/cgm_bias.va -o build/va/cgm_bias.osdi

   .model cgm_bias_va cgm_bias
   .subckt cgm_bias VDD VSS PD ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4
   N1 VDD VSS PD ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4 cgm_bias_va
   .ends
   .control
   pre_osdi build/va/cgm_bias.osdi
   .endc

Any fitted value can be overridden on the ``.model`` line, as for ``snk_i0=9.9e-6``. PD draws
no current and must be driven, to VSS for a cell that always runs.

6 Accuracy
==========

tests/test_va_model.py compiles the model, runs it in the op and supply decks of
ribstrand/views/vafit.py, which hold the outputs and sweep VDD as benches/op.sp and
benches/supply.sp do, and in benches/compliance.sp and benches/startup.sp themselves. It
compares every output at every point with the extracted cell's points at -40, 27 and
125 C. It also builds the layout in its own folder, extracts ``cgm_bias`` from it with
wiring resistance and capacitance by ``signoff extract`` with the sign-off configuration,
and runs the op bench on that netlist at 85 C with VDD at 1.08, 1.2 and 1.32 V to compare
with as well, so that a model left behind by a change of the cell fails there. The sign-off
runs its benches at -40, 27 and 125 C only, so these runs add a point between the fitted
temperatures instead of repeating one of its own.
Each output's current must lie within 1 % of the cell's at every point, and the settle
time of the start-up bench within 1 us of the cell's.

For power-down, the test runs benches/pd.sp on the model, with PD at VDD and at 0.601 V, just
above VDD / 2, and holds every output to 0.005 uA at most. It runs benches/wake.sp on the
model at 27 C, with the deck's six bias-net columns written as zeros since the model has no
such nets, and reads wake_us and settle_us with benches/wake_post.py as the sign-off does.
The model's wake_us must lie within 0.05 us of the cell's and its settle_us within 0.1 us.
The model's two times are also read off the sum of the fitted modes without ngspice, and the
simulated times must match them within 0.01 us.

The model carries the mean of each kind's four outputs, so most of its error is the
spread of the cell's outputs, which differ by up to 0.37 % between ISRC1 and ISRC4. The
worst errors are the following, as ``python -m pytest -s tests/test_va_model.py`` printed
them on 2026-12-26 with the fitted values of section 4.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Worst error
     - Where
   * - op, extracted, 3 temperatures
     - 0.218 %
     - ISRC4 at 125 C
   * - supply, extracted, 3 temperatures
     - 0.367 %
     - ISRC1 at 125 C and 1.08 V
   * - compliance, extracted, 3 temperatures
     - 0.257 %
     - ISRC4 at 125 C and 0.85 V
   * - op, extracted in the test, 85 C, 1.08 V
     - 0.337 %
     - ISRC4
   * - op, extracted in the test, 85 C, 1.2 V
     - 0.231 %
     - ISRC4
   * - op, extracted in the test, 85 C, 1.32 V
     - 0.237 %
     - ISRC1
   * - settle time, 1 us ramp
     - 0.25 us
     - 4.81 against 4.56 us at 125 C
   * - settle time, 10 us ramp
     - 0.50 us
     - 0.50 against 0 us at 27 C
   * - output in power-down, PD at VDD and at 0.601 V
     - 0 uA
     - every output
   * - wake_us, 10 us of power-down, 27 C
     - 0.019 us
     - 0 against 0.019 us
   * - settle_us, 10 us of power-down, 27 C
     - 0.006 us
     - 1.116 against 1.110 us

The tolerance of 1 % catches a model whose sinks and sources are swapped, which drives each
pin the other way and is more than 190 % off at the op bench, and one with a current doubled or halved, which is 100 % or 50 %
off, and the test holds both. The sources' mean current lies 7.6 % above the sinks' at
-40 C, 0.9 % above at 27 C and 4.9 % below at 125 C, so a model with the two kinds' currents
exchanged is judged at -40 C, where the test finds every output at least 6.92 % off. A model
whose outputs stay on in power-down, the fault tests/faults/va_pd_ignored.patch, fails the
power-down check, and so does a model with every mode's time constant doubled, whose
re-settling is twice as slow.

7 Limits
========

The model departs from the cell in the following ways.

* At a negative headroom the tanh term reverses each output's current at the same knee,
  where the cell's devices behave otherwise. The cell's sources carry up to 15 uA at 27 C
  and 85 uA at 125 C each, the mean of the four, back into VDD while it is near 0 V with the
  pins held at 0.6 V, which the model does not.
* The settle state lags a function of VDD only. The cell's own start-up depends on the
  charge of its internal nodes. At tt the model's settle time lies between 0.29 us shorter
  and 0.49 us longer than the cell's.
* Every output of a kind carries the same current, the mean of the four. The wiring
  resistance of the cell sets its outputs of a kind apart by up to 0.72 %, ISNK1 lowest
  and ISNK4 highest, which the model does not.
* Between the fitted temperatures the second-order forms were checked at 85 C only, on
  the op bench of the cell that the test extracts.
* Power-down is instant in the model. The cell's sinks still carry 16 % of their current
  50 ns after PD rises, and its outputs leak up to 1.7 nA at the end of the 10 us hold of the
  wake run. The model draws no supply current in power-down, where the cell draws the
  current that the pd bench reads.
* The re-settling is fitted at tt and 27 C after 10 us of power-down and serves at every
  temperature and after any hold. Each mode reaches its amplitude within 4 us of power-down,
  so a hold shorter than that releases the model with a smaller error. The cell's droop over
  a long hold, and the spikes of its first 25 ns after the release, are not modelled.
