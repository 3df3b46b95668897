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
compliance knee. At the compliance edges, 0.35 V of headroom for either kind, it is 0.986 for
the sinks at 125 C and at least 0.998 at the other fitted points, and it falls to 0 at no
headroom. The quiescent current iq(T) s(t) (1 - d) flows from VDD to VSS.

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
``make netlists layouts lef``, on the cell resized for mismatch, at commit f892e70, which
fitted these values.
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
  reverse current at a supply near 0 V is clipped to 0 for the fit.

The three values of each quantity fix its second-order polynomial, so the model meets
the fitted values exactly at -40, 27 and 125 C. The values at the three temperatures are
the following, as the table writer of ``python -m ribstrand.views.vafit --table`` gives them
from the fit of models/cgm_bias_points.json, which reproduces models/cgm_bias_fit.va to its
last digit.

.. list-table::
   :header-rows: 1

   * - Value
     - Unit
     - -40 C
     - 27 C
     - 125 C
   * - snk_i0
     - uA
     - 7.116
     - 9.806
     - 15.53
   * - snk_kvdd
     - 1/V
     - 0.007493
     - 0.009203
     - 0.02264
   * - snk_kout
     - 1/V
     - 0.007383
     - 0.006536
     - 0.004071
   * - snk_knee
     - mV
     - 65.8
     - 90.8
     - 141.8
   * - src_i0
     - uA
     - 7.022
     - 9.755
     - 15.59
   * - src_kvdd
     - 1/V
     - 0.01557
     - 0.01781
     - 0.05061
   * - src_kout
     - 1/V
     - 0.0008533
     - 0.0005665
     - 0.001037
   * - src_knee
     - mV
     - 54.8
     - 71.3
     - 100
   * - iq
     - uA
     - 25.6
     - 33
     - 48.12
   * - settle_on
     - V
     - 0.7
     - 0.5
     - 0.5
   * - settle_width
     - V
     - 0.225
     - 0.525
     - 0.35
   * - settle_tau
     - us
     - 2.1
     - 2.4
     - 2.9

The re-settling modes are fitted to the wake run at 27 C alone and serve at every temperature.
For each kind, the mean error of its four outputs against their working points is taken from 25
ns to 5 us after the release, on the points file's grid of 10 ns. The first 25 ns are left out,
since the switches' charge injection drives the outputs far from their working points there. On
that grid the sources' mean error reads 2,459 % at the release and the sinks' -96.7 % 20 ns
after it. The fit tries every set of four time constants from 31 values spaced evenly on a log
scale from 0.05 to 4 us, any two of them at least three steps apart, and solves the amplitudes
of each set by linear least squares. The modes are the following, from the same fit.

.. list-table::
   :header-rows: 1

   * - Mode
     - Sinks, a
     - Sinks, tau
     - Sources, a
     - Sources, tau
   * - 1
     - 4.107 %
     - 0.05 us
     - -83.451 %
     - 0.05786 us
   * - 2
     - -10.638 %
     - 0.2493 us
     - 74.704 %
     - 0.1038 us
   * - 3
     - 5.164 %
     - 0.8022 us
     - 0.745 %
     - 2.581 us
   * - 4
     - -2.531 %
     - 1.243 us
     - -0.625 %
     - 4 us

The sum of the source modes starts at -8.6 % at the release, rises to 13.9 % after 0.09 us,
falls below 10 % after 0.17 us and leaves the 2 % band after 0.37 us, as the cell does, whose
wake_us and settle_us read 0.174 and 0.373 us in the fitted run. The sinks start at -3.9 %,
reach -4.8 % after 0.05 us and stay within 2 % from 0.26 us on. The two slow source modes, of
2.6 and 4 us, fit a tail that stays under 0.1 % of the working point.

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
spread of the cell's outputs, which differ by up to 0.38 % between ISRC1 and ISRC4. The
worst errors are the following, as ``python -m pytest -s -p no:xdist tests/test_va_model.py``
printed them on 2026-12-26 with the fitted values of section 4, 81 cases passed.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Worst error
     - Where
   * - op, extracted, 3 temperatures
     - 0.227 %
     - ISRC4 at 125 C
   * - supply, extracted, 3 temperatures
     - 0.433 %
     - ISRC1 at 125 C and 1.08 V
   * - compliance, extracted, 3 temperatures
     - 0.251 %
     - ISRC4 at 125 C and 0.85 V
   * - op, extracted in the test, 85 C, 1.08 V
     - 0.312 %
     - ISRC4
   * - op, extracted in the test, 85 C, 1.2 V
     - 0.182 %
     - ISRC4
   * - op, extracted in the test, 85 C, 1.32 V
     - 0.328 %
     - ISRC1
   * - settle time, 1 us ramp
     - 0.48 us
     - 4.51 against 4.99 us at -40 C
   * - settle time, 10 us ramp
     - 0.50 us
     - 1.65 against 1.15 us at -40 C, and 0.50 us at 27 and 125 C as well
   * - output in power-down, PD at VDD and at 0.601 V
     - 0 uA
     - every output
   * - wake_us, 10 us of power-down, 27 C
     - 0.0004 us
     - 0.1732 against 0.1736 us
   * - settle_us, 10 us of power-down, 27 C
     - 0.001 us
     - 0.3745 against 0.3735 us

The tolerance of 1 % catches a model whose sinks and sources are swapped, which drives each pin
the other way and which the test holds to more than 190 % off at the op bench, and one with a
current doubled or halved, which is 100 % or 50 % off. The sources' mean current lies 1.3 %
below the sinks' at -40 C, 0.5 % below at 27 C and 0.4 % above at 125 C, so a model with the
two kinds' currents exchanged is judged at -40 C, where the test finds every output at least
1.14 % off. A model whose outputs stay on in power-down, the fault
tests/faults/va_pd_ignored.patch, fails the power-down check, and so does a model with every
mode's time constant doubled, whose re-settling is twice as slow.

7 Limits
========

The model departs from the cell in the following ways.

* At a negative headroom the tanh term reverses each output's current at the same knee,
  where the cell's devices behave otherwise. At the start of the tt start-up runs, with VDD
  near 0 V and the pins held at 0.6 V, the cell's sources carry 2.0 uA at -40 C, 19.8 uA at
  27 C and 80.3 uA at 125 C each back into VDD, the mean of the four, which the model does
  not.
* The settle state lags a function of VDD only. The cell's own start-up depends on the
  charge of its internal nodes. At tt the model settles 0.32 to 0.48 us before the cell after
  the 1 us ramp and 0.50 us after it after the 10 us ramp.
* Every output of a kind carries the same current, the mean of the four. The wiring
  resistance of the cell sets its sources apart by up to 0.38 %, ISRC1 lowest and ISRC4
  highest, and its sinks by 0.17 %, ISNK4 lowest and ISNK1 highest, which the model does
  not.
* Between the fitted temperatures the second-order forms were checked at 85 C only, on
  the op bench of the cell that the test extracts.
* Power-down is instant in the model. The model draws no supply current in power-down, where
  the cell draws the current that the pd bench reads.
* The re-settling is fitted at tt and 27 C after 10 us of power-down and serves at every
  temperature and after any hold. Each mode charges toward its amplitude with its own time
  constant, of up to 4 us, so a hold shorter than a few of them releases the model with a
  smaller error. The cell's droop over
  a long hold, and the spikes of its first 25 ns after the release, are not modelled.
