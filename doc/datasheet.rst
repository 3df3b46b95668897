.. =============================================================================
.. doc/datasheet.rst  Datasheet of the constant-gm bias cell cgm_bias
.. =============================================================================

==================
cgm_bias datasheet
==================

1 Description
=============

``cgm_bias`` is a constant-gm bias cell for the IHP SG13G2 1.2 V devices. It delivers four
sink and four source currents, 10 uA nominal at the typical corner, each from a wide-swing
cascode mirror. Its core is a cascoded nMOS beta-multiplier with a mirror ratio of 4, whose
loop sets gm of the unit device MN1 to 1/Rs, so that gm Rs stays near 1 over process, supply
and temperature while the current follows mobility and Rs. A start-up leg lifts the core and both
cascode gates out of the zero-current state and is off at rest. The cell is built only from
sg13_lv_nmos, sg13_lv_pmos and rppd, laid out whole from the primitives of the Ribstrand
library, and its figures below are those of its netlist extracted with wiring resistance and
capacitance.

2 Ports
=======

The cell has the following ports, in the order of its netlist's ``.SUBCKT`` line. Every port
is labelled on Metal3 in the top cell.

.. list-table::
   :header-rows: 1

   * - Order
     - Port
     - Direction
     - Function
   * - 1
     - VDD
     - supply
     - 1.2 V supply, 1.08 to 1.32 V
   * - 2
     - VSS
     - supply
     - ground and substrate
   * - 3 to 6
     - ISNK1 to ISNK4
     - output
     - 10 uA sinks, from 0.35 V to 0.95 V at the pin
   * - 7 to 10
     - ISRC1 to ISRC4
     - output
     - 10 uA sources, from 0.25 V to VDD - 0.35 V at the pin

The inner nets VBN, NS, ND1, ND2, SU, VBP, VBNO, VBNC, VBPO, VBPC, PD3, PD4, S1X and S5X are
labelled in the top cell as well, so that benches can probe them on the extracted netlist.

3 Runs
======

Every figure of this datasheet names the run that made it, by the short name of the following
table. All runs were made on 2026-12-25 on the sizes in use, with Rs at 8 segments of 2.5u x
8.65u. The simulations use the netlist extracted with wiring resistance and capacitance, which
ngspice solves with its KLU solver, except two. The ring study, which the release check runs,
feeds a ring at schematic level from the extracted cell. The crossings were run on the earlier
netlist, which held wiring capacitance only, with Rs at 8.9u, and have not been run again with
wiring resistance. The area run reads the built GDS.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Recorded in
   * - extracted set
     - ``signoff sim signoff/ribstrand.toml op supply compliance startup restart mc -j 7 --out build/char_rc``
     - cgm_bias characterisation, section 9
   * - extracted 300
     - ``signoff sim signoff/ribstrand.toml mc --samples 300 -j 7 --out build/char_rc300``
     - cgm_bias characterisation, section 9
   * - area run
     - ``make views``, which runs ``python -m ribstrand.views.area``
     - cgm_bias characterisation, section 8.2
   * - crossings
     - ``benches/crossings.sh``, at 13 crossings of corner, temperature and supply, on the
       netlist with wiring capacitance only and Rs at 8.9u
     - cgm_bias crossing runs, section 2
   * - model fit
     - ``python -m ribstrand.views.vafit`` and tests/test_va_model.py
     - cgm_bias Verilog-A model, sections 4 and 6
   * - datasheet tt
     - ``signoff sim signoff/ribstrand.toml op supply compliance startup --corner tt -j 7 --out build/ds_tt``
     - this datasheet, section 5
   * - datasheet corners
     - ``signoff sim signoff/ribstrand.toml op -j 7 --out build/ds_op``
     - this datasheet, sections 6, 7 and 11
   * - datasheet start-up
     - ``signoff sim signoff/ribstrand.toml startup --corner ff_wcs --at ramp_us=1 --at temp=125 -j 1 --out build/ds_start``
     - this datasheet, section 7
   * - datasheet 300
     - a copy of the extracted 300 run in build/ds_mc
     - this datasheet, section 8
   * - release check
     - ``signoff run signoff/ribstrand.toml --release``
     - this datasheet, sections 4.2, 8, 11 and 12

The datasheet tt and corners runs are the commands of ``make plot-runs`` with 7 workers in
place of 2, and the datasheet start-up run is its command as it stands. The datasheet 300 run
is the extracted 300 run, whose command and seeds are those of ``make plot-runs`` with 7
workers in place of 2. The plots in doc/plots were written from the four datasheet runs by
``python -m ribstrand.views.plots``, the command of ``make plots``, which fails when a run
folder is missing or garbled and when a plotted settle time or sigma differs from the one that
signoff recorded.

4 Specification
===============

4.1 Binding rows
----------------

The binding rows of the locked specification must hold at the seven corners tt, ss_wcs,
ff_bcs, ss_bcs, ff_wcs, sf and fs, each at 1.2 V and at -40, 27 and 125 C. Their worst figures
on the extracted netlist are the following, from the extracted set. The margin is the distance
from the worst figure to the nearer limit, in the row's unit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner and temperature
     - Margin
   * - gm_rs
     - 0.85 to 1.15
     - 0.9664
     - ss_bcs, 125 C
     - 0.116
   * - nominal_low
     - at least 9.5 uA
     - 9.867 uA, ISNK1
     - tt, 27 C
     - 0.367 uA
   * - nominal_high
     - at most 10.5 uA
     - 10.223 uA, ISRC4
     - tt, 27 C
     - 0.277 uA
   * - supply
     - at most 3 %
     - 2.634 %
     - ss_bcs, 125 C
     - 0.366 %
   * - startup_ramp
     - at most 10 us
     - 4.31 us
     - ff_wcs, 125 C, 1 us ramp
     - 5.69 us
   * - startup_zero
     - at most 10 us
     - 5.49 us
     - ff_wcs, 125 C
     - 4.51 us
   * - startup_leg
     - at most 1 %
     - 0.0059 %
     - ff_wcs, 125 C
     - 0.994 %
   * - compliance
     - at most 2 %
     - 1.891 %
     - ff_bcs, 125 C
     - 0.109 %
   * - mismatch_snk1 to mismatch_snk4
     - sigma/mean at most 1.333 %
     - 0.946 % at ISNK4
     - tt, 27 C, 40 samples
     - 0.387 %
   * - mismatch_src1 to mismatch_src4
     - sigma/mean at most 1.333 %
     - 1.029 % at ISRC4
     - tt, 27 C, 40 samples
     - 0.304 %

Every binding row is met. nominal_low and nominal_high are set at tt alone, because a
constant-gm current follows mobility and Rs over the other corners by design. The 40-sample
figure of each output is given in section 8.

4.2 Stretch and project rows
----------------------------

The stretch rows of the specification and the project's own rows are printed and gate
nothing. Their worst figures are the following.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner and temperature
     - Margin
     - Run
   * - area, stretch
     - at most 20,000 um2
     - 69,939 um2
     - layout
     - missed by 49,939 um2
     - area run
   * - supply_current, stretch
     - at most 60 uA
     - 52.55 uA
     - ss_bcs, 125 C
     - 7.45 uA
     - extracted set
   * - ring_spread, stretch
     - at least 1.0
     - 0.357
     - one gain over 7 corners and -40, 27 and 125 C
     - missed by 0.643
     - release check
   * - source_compliance, project
     - at most 2 %
     - 0.248 %
     - ss_bcs, 125 C
     - 1.752 %
     - extracted set
   * - core_margin, project
     - at least 50 mV
     - 17.5 mV
     - ff_wcs, 125 C, 1.08 V
     - missed by 32.5 mV
     - extracted set

Three rows are missed, and section 11 says why.

5 Typical performance
=====================

The typical figures at tt and 1.2 V, outputs at 0.6 V, are the following, from the datasheet
tt run. The wiring resistance gives the outputs of a kind slightly different currents, rising
from output 1 to output 4, which stands nearest the reference in its bank, so the table gives
the range of each kind.

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 27 C
     - 125 C
   * - Sink currents, ISNK1 to ISNK4
     - 7.155 to 7.207 uA
     - 9.867 to 9.938 uA
     - 15.523 to 15.634 uA
   * - Source currents, ISRC1 to ISRC4
     - 7.873 to 7.900 uA
     - 10.187 to 10.223 uA
     - 15.156 to 15.214 uA
   * - Current in Rs (I_BIAS)
     - 7.271 uA
     - 10.011 uA
     - 15.524 uA
   * - gm Rs of MN1
     - 0.9998
     - 0.9892
     - 0.9782
   * - Supply current, less the sources' currents
     - 24.54 uA
     - 31.35 uA
     - 44.93 uA
   * - Worst output's shift over VDD 1.08 to 1.32 V
     - 0.423 %
     - 0.466 %
     - 1.345 %
   * - Worst sink's spread over 0.35 to 0.95 V
     - 0.519 %
     - 0.489 %
     - 1.614 %
   * - Worst source's spread over 0.25 to 0.85 V
     - 0.046 %
     - 0.037 %
     - 0.175 %
   * - Settle time after a 1 us ramp
     - 3.24 us
     - 3.31 us
     - 4.12 us
   * - Start-up leg current at rest, relative to I_BIAS
     - 4.3e-08 %
     - 5.8e-06 %
     - 0.00053 %
   * - Least core margin, VDS - vdsat, over 1.08 to 1.32 V
     - 73.7 mV
     - 97.5 mV
     - 50.4 mV

The sinks of one temperature lie within 0.73 % of each other and the sources within 0.38 %.
The worst output in the supply sweep is ISRC4 at every temperature, ahead of the other sources
by at most 0.002 points. The settle time is 0 us after the 10, 100 and 1000 us ramps at
all three temperatures.

The following plots show each output against VDD and against its own voltage at the three
temperatures, from the datasheet tt run. The outputs of a kind lie so close together that
they nearly draw one line.

.. image:: plots/supply.png
   :width: 100%

.. image:: plots/compliance.png
   :width: 100%

6 Corners and temperature
=========================

gm Rs of MN1 over the seven corners and three temperatures is plotted below, from the datasheet
corners run. It lies between 0.9664 at ss_bcs and 125 C and 1.0111 at ff_wcs and -40 C, and
falls with temperature at every corner.

.. image:: plots/gm_rs.png
   :width: 100%

The output current itself follows mobility and Rs. Over the 63 points of the datasheet
corners run, each corner at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V, the outputs run from
6.193 uA at ff_wcs, -40 C and 1.08 V to 18.36 uA at ss_bcs, 125 C and 1.32 V, and gm Rs lies
between 0.9635 at ss_bcs, 125 C and 1.08 V and 1.0117 at ff_wcs, -40 C and 1.32 V. These
points hold the 13 crossings of a corner, a temperature end and a supply end. The crossings
themselves ran the op, restart, compliance and startup benches on the netlist with wiring
capacitance only and Rs at 8.9u, found every binding row met at every crossing, and have not
been run again with wiring resistance.

7 Start-up
==========

At rest the start-up device S3 is off, and its current is at most 0.0059 % of I_BIAS at 1.2 V,
at ff_wcs and 125 C in the extracted set, and at most 0.0073 % over 1.08 to 1.32 V, at ff_wcs,
125 C and 1.32 V in the datasheet corners run. From the zero-current state, SU stands at VDD,
S3 lifts VBN, S4 passes VBN on to the cascode gate VBNC, and S5 and S6 pull the cascode gate
VBPC down, until the core carries its current and S1 pulls SU low again.

The cell settles within 4.31 us of the end of a 1 us ramp of VDD and within 5.49 us of a
release from the forced zero-current state, both at ff_wcs and 125 C in the extracted set. It
is already settled at the end of the 10, 100 and 1000 us ramps at every corner and
temperature, in the extracted set. The crossings, on the netlist with wiring capacitance only
and Rs at 8.9u, gave their slowest start as 5.52 us from zero and 4.39 us after the 1 us ramp,
both at fs, 125 C and 1.08 V. No start-up run at 1.08 or 1.32 V has been made with wiring
resistance.

The slowest start after the 1 us ramp is plotted below, from the datasheet start-up run, which
reads 4.31 us at ff_wcs and 125 C as the extracted set does. The settle time is counted from
the end of the ramp until every output stays above 90 % of its working-point current.

.. image:: plots/startup.png
   :width: 100%

While VDD is near 0 V and the outputs are held at 0.6 V, the sources conduct back into the
cell. In the datasheet start-up run the sources carry 160.1 to 161.6 uA each back into the
cell at the start of the ramp, at ff_wcs and 125 C, which the plot leaves off its scale. A load
that holds a source pin up while VDD is off must allow for this current.

8 Mismatch
==========

Each output's sigma over mean at tt and 27 C is given in the following table. The 40-sample
figures are the binding rows' own, with signoff's fixed seeds, from the release check, and the
extracted set read the same. The 300-sample figures are from the datasheet 300 run.

.. list-table::
   :header-rows: 1

   * - Output
     - 40 samples
     - 300 samples
   * - ISNK1
     - 0.871 %
     - 0.829 %
   * - ISNK2
     - 0.943 %
     - 0.882 %
   * - ISNK3
     - 0.871 %
     - 0.841 %
   * - ISNK4
     - 0.946 %
     - 0.861 %
   * - ISRC1
     - 1.001 %
     - 0.936 %
   * - ISRC2
     - 1.015 %
     - 0.944 %
   * - ISRC3
     - 0.998 %
     - 0.937 %
   * - ISRC4
     - 1.029 %
     - 0.929 %

Every output meets the rows' 1.333 % in both runs, and every output holds the budget of 1.0 %
of Ribstrand architecture, section 2.1, in 300 samples. The sources carry the longest chain of
mirrors and read highest. The histograms of the 300 samples are plotted below.

.. image:: plots/mc.png
   :width: 100%

9 Layout
========

The cell is 620.36 um by 112.74 um, 69,939 um2, from the area run. Three rows of nMOS parts
stand above the VSS rail, the sink bank at the bottom, then the core cascodes, the start-up
stacks and the nMOS copy, and the core pair MN1:MN2 with Rs on top. A channel of Metal3
tracks runs across the cell above them, and the pMOS row of the source bank, the mirror, its
cascodes and the pMOS copy stands above the channel under the VDD rail. The three leg
resistors stand in a column at the right. VDD and VSS run on Metal3 2.5 um wide along the top
and bottom edges, and every output leaves on its own Metal3 track at the right edge.

The area of each region of the floorplan is given in the following table, from the area run.

.. list-table::
   :header-rows: 1

   * - Region
     - Parts
     - Area
     - Share
   * - VSS rail
     -
     - 1,551 um2
     - 2.2 %
   * - nMOS row 1
     - sink bank
     - 4,496 um2
     - 6.4 %
   * - nMOS row 2
     - core cascodes, start-up stacks, nMOS copy
     - 7,002 um2
     - 10.0 %
   * - nMOS row 3
     - core pair, Rs
     - 9,051 um2
     - 12.9 %
   * - Resistor column
     - source leg, sink leg, R*
     - 4,783 um2
     - 6.8 %
   * - Metal3 channel
     - 22 tracks
     - 9,561 um2
     - 13.7 %
   * - pMOS row
     - source bank, mirror, mirror cascodes, pMOS copy
     - 9,366 um2
     - 13.4 %
   * - VDD rail
     -
     - 1,551 um2
     - 2.2 %
   * - Rest
     - edges, gaps, Metal4 drops, room right of the pMOS row
     - 22,579 um2
     - 32.3 %

The picture below is doc/cgm_bias.png, drawn by KLayout from the built GDS with ``make
views``. doc/plots/layout.png is the same drawing at a smaller size, written by ``make plots``.

.. image:: cgm_bias.png
   :width: 100%

10 Instantiation
================

The cell is delivered in the following views. Each is generated and held equal to a fresh
build by the sign-off's rebuilt check, except the model, which is fitted.

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Contents
   * - Netlist
     - cells/cgm_bias.spice
     - ``.SUBCKT cgm_bias VDD VSS ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4``, no
       parameters, the kit's sg13_lv_nmos, sg13_lv_pmos and rppd inside
   * - Symbol
     - cells/cgm_bias.sym
     - xschem symbol with its pins in the netlist's order
   * - Abstract
     - lef/cgm_bias.lef
     - LEF macro of class BLOCK, 620.360 by 112.740 um, ten pins on Metal3 and the
       obstructions on Metal1 to Metal4
   * - Model
     - models/cgm_bias.va
     - Verilog-A model of the outputs and the quiescent current at tt, for OpenVAF

In a deck, the cell is instantiated from its netlist with the kit's models loaded, as in the
following lines.

.. code-block:: text

   .include cells/cgm_bias.spice
   Xbias vdd 0 snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias

The symbol sets ``spice_primitive=true`` and has no schematic, so a testbench drawn in xschem
must include cells/cgm_bias.spice itself. Each sink must stay between 0.35 V and 0.95 V and
each source between 0.25 V and VDD - 0.35 V for the compliance figures of section 5 to hold.

In the LEF abstract, VDD is the Metal3 rail along the top edge and VSS the one along the
bottom edge, and each output pin is its whole Metal3 track up to the right edge. A router
connects to the outputs at that edge.

The Verilog-A model stands in for the cell in system simulations that need no transistors. It
is fitted at tt and -40, 27 and 125 C to the cell extracted with wiring resistance and
capacitance, and models no other corner, no mismatch and no noise. Each output's current lies
within 0.445 % of the cell's in the supply sweep and within 0.452 % in the compliance sweep,
and its settle time after the 1 us ramp lies within 0.64 us, from the model fit. cgm_bias
Verilog-A model, section 5, gives its use in ngspice.

11 Known limits
===============

The cell misses the following rows and cases, each listed with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Reason
   * - area, stretch row
     - 69,939 um2 against 20,000 um2, from the area run
     - Ribstrand architecture, section 2.5, puts the devices' own area at about 9,000 um2
       of gate and 1,500 um2 of resistor body, set by mismatch. The sink bank's 36 fingers in
       one row are 535 um long and set the cell's width, and the parts' rings hold 41.1 % of
       the cell. Folding the banks into two rows each is the first step toward the row.
   * - core_margin, project row
     - MN1 holds 17.5 mV at ff_wcs, 125 C and 1.08 V, against 50 mV, from the extracted set
     - MN1 is diode-connected through its cascode, so its VDS stays below its own VGS, and its
       margin is bounded by VGS - vdsat when hot. Three recorded attempts, in cgm_bias
       characterisation, section 6, did not close it with every binding row met. The case
       test_core_margin_at_every_point stays in as a listed miss.
   * - ring_spread, stretch row
     - gain 0.357 against at least 1.0, from the release check
     - A current-starved ring's frequency follows its feed current. A constant-gm current goes
       as 1 / (mu Rs^2) and doubles from -40 to 125 C, so the ring spreads by 1.211 on cgm_bias
       and by 0.433 on a plain resistor bias. For such a load the cell makes the drift worse.

MN1 falls short of 50 mV at 9 of the 63 points of the datasheet corners run, all at 125 C
and at every supply. It reads 17.5 to 17.7 mV at ff_wcs, 31.8 to 31.9 mV at ff_bcs and 37.2 to
37.4 mV at fs. The 63 points hold every crossing of a corner, a temperature end and a supply
end, and gm Rs is within its limits at all of them.

12 Release check
================

The release check was run with ``signoff run signoff/ribstrand.toml --release`` after ``make
netlists layouts lef``, in a working copy of the project on 2026-12-25, on the netlist extracted
with wiring resistance and capacitance and with Rs at 8.65u. No shared lock stands beside that
working copy, so the lock check had nothing to compare. The run took 20 min 9 s, and its checks
ended as follows.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - lock
     - not applicable, as no shared lock stands beside the working copy
   * - rebuilt
     - 13 of 13 items passed
   * - lef
     - 3 of 3 items passed
   * - pex
     - 10 of 10 items passed
   * - lvs
     - 10 of 10 items passed
   * - drc
     - 10 of 10 items passed
   * - spec
     - 17 of 40 items passed, in 1,092 s
   * - goals
     - not applicable, as no goal has a bound
   * - faults
     - 5 of 5 items passed

Its last line reads ``SIGNOFF FAIL ribstrand (not signed off): 6 passed; failed: spec; not
applicable: lock, goals``. The 17 items that passed are every binding row of the first release
and the check of the corners. The 23 that failed are the binding rows of the next release, 4 of
the power-down of cgm_bias, 9 of ring_osc and 10 of relax_osc, which have no bench yet and stand
in signoff/pending as open. A release check admits no open item, so these rows fail it. Every
worst figure that it printed for the rows of section 4 equals the one given there, and its
40-sample figures those of section 8.

No release is cut. Besides those 23 rows, signoff/pending holds the parts of the next release
that are not built yet and one listed miss of the project's own test cases, MN1's core margin
at 125 C, and the project cuts no release while that list holds a row. The stretch rows area
and ring_spread and the project row core_margin were printed as missed, with the figures of
section 4.2, and section 11 gives their reasons.

The release check recorded before, on the netlist with wiring capacitance only and Rs at 8.9u
and before the rows of the next release were listed, ended in ``SIGNOFF PASS ribstrand: 8
passed; not applicable: goals``, its spec check taking 594 s.

The run printed the following notes beside its verdict.

* The antenna rules are not run, and the density rules run only on cells that ask for them.
* An operating point of the startup bench converged only by ngspice's transient fallback. The
  run's logs show 8 such runs, at fs and ss_bcs at -40 C with every ramp, where the transient's
  first point, with VDD at 0 V, converged only after gmin and source stepping had failed. Each
  of these runs settled in at most 3.27 us after the 1 us ramp and at once after the others.
