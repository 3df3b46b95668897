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
cascode gates out of the zero-current state and is off at rest. The input PD powers the cell
down, holding its bias nets on their own capacitance so that the outputs return quickly when
PD is released. The cell is built only from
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
   * - 3
     - PD
     - input
     - power-down, asserted at VDD; at VSS the cell runs
   * - 4 to 7
     - ISNK1 to ISNK4
     - output
     - 10 uA sinks, from 0.35 V to 0.95 V at the pin
   * - 8 to 11
     - ISRC1 to ISRC4
     - output
     - 10 uA sources, from 0.25 V to VDD - 0.35 V at the pin

The inner nets VBN, NS, ND1, ND2, SU, VBP, VBNO, VBNC, VBPO, VBPC, PD3, PD4, S1X and S5X are
labelled in the top cell as well, so that benches can probe them on the extracted netlist, and
so are PDB, the complement of PD, and the nets between the power-down switches and the devices
that they cut, C1S, C2S, M3S, M4S, RSB, RST, SKS, RLA, RLB, PCD, SQR and SQ1 to SQ4. PD draws
no current but leakage and must be driven, to VSS for a cell that always runs.

3 Runs
======

Every figure of this datasheet names the run that made it, by the short name of the following
table. All runs were made on 2026-12-26 on the sizes in use, with Rs at 8 segments of 2.5u x
8.65u and the power-down switches in place, unless the table says otherwise. The simulations
use the netlist extracted with wiring resistance and capacitance, which ngspice solves with
its KLU solver. The ring study, which the sign-off run makes, feeds a ring at schematic level
from the extracted cell. The crossings were run on an earlier netlist, which held wiring
capacitance only and no power-down, with Rs at 8.9u, and have not been run again. The area
run reads the built GDS.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Recorded in
   * - sign-off run
     - ``make signoff``, which runs ``signoff run signoff/ribstrand.toml`` after ``make
       netlists layouts lef``
     - cgm_bias characterisation, section 12, and this datasheet, sections 4, 7, 8, 9, 12
       and 13
   * - area run
     - ``make views``, which runs ``python -m ribstrand.views.area``
     - this datasheet, section 10
   * - crossings
     - ``benches/crossings.sh``, at 13 crossings of corner, temperature and supply, on the
       netlist with wiring capacitance only, before the power-down, with Rs at 8.9u
     - cgm_bias crossing runs, section 2
   * - model fit
     - ``python -m ribstrand.views.vafit`` and tests/test_va_model.py
     - cgm_bias Verilog-A model, sections 4 and 6
   * - datasheet tt
     - ``signoff sim signoff/ribstrand.toml op supply compliance startup --corner tt -j 2 --out build/ds_tt``
     - this datasheet, section 5
   * - datasheet corners
     - ``signoff sim signoff/ribstrand.toml op -j 2 --out build/ds_op``
     - this datasheet, sections 6, 7 and 12
   * - datasheet start-up
     - ``signoff sim signoff/ribstrand.toml startup --corner ff_wcs --at ramp_us=1 --at temp=125 -j 1 --out build/ds_start``
     - this datasheet, section 7
   * - datasheet wake
     - ``signoff sim signoff/ribstrand.toml wake --corner ss_wcs --at pd_us=1000 --at temp=125 -j 1 --out build/ds_wake``
     - this datasheet, section 8
   * - datasheet 300
     - ``signoff sim signoff/ribstrand.toml mc --samples 300 -j 2 --out build/ds_mc``
     - this datasheet, section 9

The five datasheet runs are the commands of ``make plot-runs`` as they stand. The wake run
exits 1, since pd_wake and pd_resettle miss at its point. The plots in doc/plots were written
from the five datasheet runs by ``python -m ribstrand.views.plots``, the command of ``make
plots``, which fails when a run folder is missing or garbled and when a plotted settle time,
wake time or sigma differs from the one that signoff recorded.

4 Specification
===============

4.1 Binding rows
----------------

The binding rows of the locked specification must hold at the seven corners tt, ss_wcs,
ff_bcs, ss_bcs, ff_wcs, sf and fs, each at -40, 27 and 125 C, at 1.2 V unless the row names
more supplies, and after holds of 10 and 1000 us for the wake rows. Their worst figures on
the extracted netlist are the following, from the sign-off run. The margin is the distance
from the worst figure to the nearer limit, in the row's unit. The mismatch rows of this table
were judged at tt and 27 C, and section 9 gives them at every corner and temperature.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner and temperature
     - Margin
   * - gm_rs
     - 0.85 to 1.15
     - 0.9614
     - ss_bcs, 125 C
     - 0.111
   * - nominal_low
     - at least 9.5 uA
     - 9.794 uA, ISNK4
     - tt, 27 C
     - 0.294 uA
   * - nominal_high
     - at most 10.5 uA
     - 9.906 uA, ISRC4
     - tt, 27 C
     - 0.594 uA
   * - supply
     - at most 3 %
     - 2.482 %
     - ss_bcs, 125 C
     - 0.518 %
   * - startup_ramp
     - at most 10 us
     - 4.71 us
     - ff_wcs, 125 C, 1 us ramp
     - 5.29 us
   * - startup_zero
     - at most 10 us
     - 5.92 us
     - ff_wcs, 125 C
     - 4.08 us
   * - startup_leg
     - at most 1 %
     - 0.0057 %
     - ff_wcs, 125 C
     - 0.994 %
   * - compliance
     - at most 2 %
     - 1.928 %
     - ff_bcs, 125 C
     - 0.072 %
   * - mismatch_snk1 to mismatch_snk4
     - sigma/mean at most 1.333 %
     - 1.083 % at ISNK2
     - tt, 27 C, 40 samples
     - 0.250 %
   * - mismatch_src1 to mismatch_src4
     - sigma/mean at most 1.333 %
     - 1.137 % at ISRC3
     - tt, 27 C, 40 samples
     - 0.196 %
   * - pd_supply
     - at most 1 uA
     - 0.577 uA
     - ff_wcs, 125 C, 1.32 V
     - 0.423 uA
   * - pd_leak
     - at most 0.1 uA
     - 0.077 uA
     - ff_bcs, 125 C, 1.2 V
     - 0.023 uA
   * - pd_wake
     - at most 1.0 us
     - 3.79 us
     - ss_wcs, 125 C, 1000 us hold
     - missed by 2.79 us
   * - pd_resettle
     - at most 3.0 us
     - 5 us, the window, never within 2 %
     - ss_wcs and ff_wcs, 125 C, 1000 us hold
     - missed by at least 2 us

Every binding row of the first release is met, and so are pd_supply and pd_leak. pd_wake and
pd_resettle are missed, and section 12 says why. nominal_low and nominal_high are set at tt
alone, because a constant-gm current follows mobility and Rs over the other corners by
design. The 40-sample figure of each output is given in section 9.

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
     - 86,787 um2
     - layout
     - missed by 66,787 um2
     - sign-off run
   * - supply_current, stretch
     - at most 60 uA
     - 51.24 uA
     - ss_bcs, 125 C
     - 8.76 uA
     - sign-off run
   * - ring_spread, stretch
     - at least 1.0
     - 0.357
     - one gain over 7 corners and -40, 27 and 125 C
     - missed by 0.643
     - sign-off run
   * - source_compliance, project
     - at most 2 %
     - 0.254 %
     - ss_bcs, 125 C
     - 1.746 %
     - sign-off run
   * - core_margin, project
     - at least 50 mV
     - 15.1 mV
     - ff_wcs, 125 C, 1.08 V
     - missed by 34.9 mV
     - sign-off run

Three rows are missed, and section 12 says why.

5 Typical performance
=====================

The typical figures at tt and 1.2 V, outputs at 0.6 V and PD at VSS, are the following, from
the datasheet tt run. The wiring resistance gives the outputs of a kind slightly different
currents, so the table gives the range of each kind.

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 27 C
     - 125 C
   * - Sink currents, ISNK1 to ISNK4
     - 7.105 to 7.113 uA
     - 9.794 to 9.806 uA
     - 15.452 to 15.470 uA
   * - Source currents, ISRC1 to ISRC4
     - 7.636 to 7.662 uA
     - 9.872 to 9.906 uA
     - 14.683 to 14.738 uA
   * - Current in Rs (I_BIAS)
     - 7.166 uA
     - 9.866 uA
     - 15.296 uA
   * - gm Rs of MN1
     - 0.9945
     - 0.9843
     - 0.9734
   * - Supply current, less the sources' currents
     - 24.00 uA
     - 30.64 uA
     - 43.97 uA
   * - Worst output's shift over VDD 1.08 to 1.32 V
     - 0.428 %
     - 0.479 %
     - 1.389 %
   * - Worst sink's spread over 0.35 to 0.95 V
     - 0.525 %
     - 0.494 %
     - 1.652 %
   * - Worst source's spread over 0.25 to 0.85 V
     - 0.054 %
     - 0.044 %
     - 0.185 %
   * - Settle time after a 1 us ramp
     - 3.55 us
     - 4.11 us
     - 4.56 us
   * - Start-up leg current at rest, relative to I_BIAS
     - 3.5e-08 %
     - 5.3e-06 %
     - 0.00052 %
   * - Least core margin, VDS - vdsat, over 1.08 to 1.32 V
     - 61.3 mV, MP3
     - 80.3 mV, MP3
     - 47.5 mV, MN1

The sinks of one temperature lie within 0.12 % of each other and the sources within 0.37 %.
The worst output in the supply sweep is ISRC4 at every temperature. The settle time is 0 us
after the 10, 100 and 1000 us ramps at all three temperatures.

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
corners run. It lies between 0.9614 at ss_bcs and 125 C and 1.0063 at ff_wcs and -40 C, and
falls with temperature at every corner.

.. image:: plots/gm_rs.png
   :width: 100%

The output current itself follows mobility and Rs. Over the 63 points of the datasheet
corners run, each corner at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V, the outputs run from
6.146 uA at ff_wcs, -40 C and 1.08 V to 18.14 uA at ss_bcs, 125 C and 1.32 V, and gm Rs lies
between 0.9584 at ss_bcs, 125 C and 1.08 V and 1.0070 at ff_wcs, -40 C and 1.32 V. These
points hold the 13 crossings of a corner, a temperature end and a supply end. The crossings
themselves ran the op, restart, compliance and startup benches on the netlist with wiring
capacitance only, before the power-down, with Rs at 8.9u, found every binding row met at
every crossing, and have not been run again.

7 Start-up
==========

At rest the start-up device S3 is off, and its current is at most 0.0057 % of I_BIAS at 1.2 V,
at ff_wcs and 125 C in the sign-off run, and at most 0.0071 % over 1.08 to 1.32 V, at ff_wcs,
125 C and 1.32 V in the datasheet corners run. From the zero-current state, SU stands at VDD,
S3 lifts VBN, S4 passes VBN on to the cascode gate VBNC, and S5 and S6 pull the cascode gate
VBPC down, until the core carries its current and S1 pulls SU low again. The start-up benches
hold PD at VSS.

The cell settles within 4.71 us of the end of a 1 us ramp of VDD and within 5.92 us of a
release from the forced zero-current state, both at ff_wcs and 125 C in the sign-off run. It
is already settled at the end of the 10, 100 and 1000 us ramps at every corner and
temperature. The crossings, on the earlier netlist with wiring capacitance only, gave their
slowest start as 5.52 us from zero and 4.39 us after the 1 us ramp, both at fs, 125 C and
1.08 V. No start-up run at 1.08 or 1.32 V has been made on the netlist in use.

The slowest start after the 1 us ramp is plotted below, from the datasheet start-up run, which
reads 4.71 us at ff_wcs and 125 C as the sign-off run does. The settle time is counted from
the end of the ramp until every output stays above 90 % of its working-point current.

.. image:: plots/startup.png
   :width: 100%

While VDD is near 0 V and the outputs are held at 0.6 V, the sources conduct back into the
cell. In the datasheet start-up run the sources carry 111.6 to 112.4 uA each back into the
cell at the start of the ramp, at ff_wcs and 125 C, which the plot leaves off its scale. A load
that holds a source pin up while VDD is off must allow for this current.

8 Power-down
============

PD at VDD powers the cell down. Every current path of the core, the start-up leg, the legs and
the copies is opened at its drain or cascode side, S3 is held off, and the six bias nets VBN,
VBP, VBNO, VBPO, VBNC and VBPC are left on their own capacitance, so that the outputs return
from the held state when PD falls. The sinks' bank is cut at its shared source and each
source output at its pin. cgm_bias characterisation, section 12, gives every switch and the
rows of this section in full. The rows' worst figures are the following, from the sign-off
run, with the outputs at 0.6 V in the wake bench and with the sinks at 0.95 V and the sources
at 0.25 V in the pd bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Hold
     - Worst figure
     - Corner and temperature
     - Points met
   * - pd_supply
     - at most 1 uA
     -
     - 0.577 uA
     - ff_wcs, 125 C, 1.32 V
     - 63 of 63
   * - pd_leak
     - at most 0.1 uA
     -
     - 0.077 uA
     - ff_bcs, 125 C, 1.2 V
     - 63 of 63
   * - pd_wake, 10 % of the working point
     - at most 1.0 us
     - 10 us
     - 1.064 us
     - ss_bcs, 125 C
     - 20 of 21
   * - pd_wake
     - at most 1.0 us
     - 1000 us
     - 3.788 us
     - ss_wcs, 125 C
     - 4 of 21
   * - pd_resettle, 2 % of the working point
     - at most 3.0 us
     - 10 us
     - 3.639 us
     - ff_wcs, 125 C
     - 20 of 21
   * - pd_resettle
     - at most 3.0 us
     - 1000 us
     - 5 us, the window, never within 2 %
     - ss_wcs and ff_wcs, 125 C
     - 6 of 21

At tt and 27 C the outputs are within 10 % of their working points 0.019 us after a release
from a 10 us hold and within 2 % after 1.110 us, and after a 1000 us hold they take 1.155 us
and 2.981 us. The held nets drift with leakage, more the longer the hold and the hotter the
cell, so after a long hold at 125 C the cell restarts from a state far from its working
point.

The slowest release is plotted below, from the datasheet wake run, which reads the same
times as the sign-off run at ss_wcs, 125 C and 1000 us. On the left are the held nets over the
hold, and on the right each of the eight outputs after the release relative to its working
point, on a scale that ends at 200 %.

.. image:: plots/wake.png
   :width: 100%

At the release the switches inject charge into the outputs. In the wake run of the model
fit (cgm_bias Verilog-A model, section 4), at tt and 27 C after a 10 us hold, ISRC4 carried up
to 22.5 times its working current within 1 ns of PD's falling edge, and every output was
within 10 % of its working point 5.5 to 19.4 ns after the release. A load that integrates the
output current sees this charge.

9 Mismatch
==========

Each output's sigma over mean at tt and 27 C is given in the following table. The 40-sample
figures are the binding rows' own, with signoff's fixed seeds, from the sign-off run. The
300-sample figures are from the datasheet 300 run.

.. list-table::
   :header-rows: 1

   * - Output
     - 40 samples
     - 300 samples
   * - ISNK1
     - 1.034 %
     - 0.860 %
   * - ISNK2
     - 1.083 %
     - 0.890 %
   * - ISNK3
     - 1.077 %
     - 0.863 %
   * - ISNK4
     - 1.023 %
     - 0.870 %
   * - ISRC1
     - 1.094 %
     - 0.896 %
   * - ISRC2
     - 1.120 %
     - 0.902 %
   * - ISRC3
     - 1.137 %
     - 0.910 %
   * - ISRC4
     - 1.134 %
     - 0.915 %

Every output meets the rows' 1.333 % in both runs at tt and 27 C, and every output holds the
budget of 1.0 % of Ribstrand architecture, section 2.1, in 300 samples there. Since the budget
repair the specification judges the eight rows at every corner and at -40, 27 and 125 C. The
sign-off run after that repair (cgm_bias characterisation, section 13) read sigma/mean above
1.333 % at one to six of the 21 points of each output, all at -40 C, worst 1.569 % at ISRC3,
ff_wcs and -40 C, and 1.225 % at the worst point at 27 C. The eight rows stand in
signoff/pending until the cell is resized for the cold. The 40-sample figures lie above 1.0 %
at every output, and a sigma from 40 samples carries a relative standard error of about 11 %.
The sources carry the longest chain of mirrors and read highest. The histograms of the 300
samples are plotted below.

.. image:: plots/mc.png
   :width: 100%

10 Layout
=========

The cell is 637.44 um by 136.15 um, 86,787 um2, from the area run. Three rows of nMOS parts
stand above the VSS rail. The bottom row holds the sink switch and the sink bank, the middle
row the core cascodes, the start-up stacks and the nMOS copy, and the top row the core pair
MN1:MN2, Rs, the switch of Rs and the nMOS power-down switches in one ring. A channel of
Metal3 tracks runs across the cell above them, and the pMOS row of the source bank, the
mirror, its cascodes, the pMOS copy and the pMOS power-down switches stands above the channel
under the VDD rail. The three leg resistors stand in a column at the right. VDD and VSS run on
Metal3 2.5 um wide along the top and bottom edges, and PD and every output leave on their own
Metal3 tracks at the right edge.

The area of each region of the floorplan is given in the following table, from the area run.

.. list-table::
   :header-rows: 1

   * - Region
     - Parts
     - Area
     - Share
   * - VSS rail
     -
     - 1,594 um2
     - 1.8 %
   * - nMOS row 1
     - sink switch, sink bank
     - 10,844 um2
     - 12.5 %
   * - nMOS row 2
     - core cascodes, start-up stacks, nMOS copy
     - 7,002 um2
     - 8.1 %
   * - nMOS row 3
     - core pair, Rs, switch of Rs, nMOS switches
     - 11,023 um2
     - 12.7 %
   * - Resistor column
     - source leg, sink leg, R*
     - 4,783 um2
     - 5.5 %
   * - Metal3 channel
     - 39 tracks
     - 22,272 um2
     - 25.7 %
   * - pMOS row
     - source bank, mirror, mirror cascodes, pMOS copy, pMOS switches
     - 11,968 um2
     - 13.8 %
   * - VDD rail
     -
     - 1,594 um2
     - 1.8 %
   * - Rest
     - edges, gaps, Metal4 drops, room right of the pMOS row
     - 15,708 um2
     - 18.1 %

The picture below is doc/cgm_bias.png, drawn by KLayout from the built GDS with ``make
views``. doc/plots/layout.png is the same drawing at a smaller size, written by ``make plots``.

.. image:: cgm_bias.png
   :width: 100%

11 Instantiation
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
     - ``.SUBCKT cgm_bias VDD VSS PD ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4``, no
       parameters, the kit's sg13_lv_nmos, sg13_lv_pmos and rppd inside
   * - Symbol
     - cells/cgm_bias.sym
     - xschem symbol with its pins in the netlist's order, PD on the left side
   * - Abstract
     - lef/cgm_bias.lef
     - LEF macro of class BLOCK, 637.440 by 136.150 um, eleven pins on Metal3 and the
       obstructions on Metal1 to Metal4
   * - Model
     - models/cgm_bias.va
     - Verilog-A model of the outputs, the quiescent current and the power-down at tt, for
       OpenVAF

In a deck, the cell is instantiated from its netlist with the kit's models loaded, as in the
following lines.

.. code-block:: text

   .include cells/cgm_bias.spice
   Xbias vdd 0 pd snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias

The symbol sets ``spice_primitive=true`` and has no schematic, so a testbench drawn in xschem
must include cells/cgm_bias.spice itself. Each sink must stay between 0.35 V and 0.95 V and
each source between 0.25 V and VDD - 0.35 V for the compliance figures of section 5 to hold.

In the LEF abstract, VDD is the Metal3 rail along the top edge and VSS the one along the
bottom edge, and PD and each output pin are their whole Metal3 tracks up to the right edge. A
router connects to them at that edge.

The Verilog-A model stands in for the cell in system simulations that need no transistors. It
is fitted at tt and -40, 27 and 125 C to the cell extracted with wiring resistance and
capacitance, and models no other corner, no mismatch and no noise. Each output's current lies
within 0.367 % of the cell's in the supply sweep and within 0.257 % in the compliance sweep,
its settle time after the 1 us ramp within 0.25 us, and its settle time after 10 us of
power-down at 27 C within 0.006 us, from the model fit. Its outputs are off while PD is
asserted. cgm_bias Verilog-A model, section 5, gives its use in ngspice.

12 Known limits
===============

The cell misses the following rows and cases, each listed with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Reason
   * - pd_wake and pd_resettle, binding rows
     - 3.79 us against 1.0 us and never within 2 % in the 5 us window against 3.0 us, both
       at ss_wcs, 125 C and 1000 us of power-down, from the sign-off run
     - Over a 1 ms hold, gate tunnelling and the leakage of the off switches move the held
       nets by tens to hundreds of millivolts, and the 2 % band of a weak-inversion sink is
       about 0.7 mV of gate voltage. Gate leakage grows with the gate's area as its
       capacitance does, so larger devices do not slow the drift, and with ideal switches in
       place of the drawn ones VBN and VBP still moved by up to 488 mV. Three recorded
       attempts, in cgm_bias characterisation, section 12, did not meet the rows after 1 ms. After
       10 us each row misses at one point of 21, at 125 C.
   * - area, stretch row
     - 86,787 um2 against 20,000 um2, from the sign-off run
     - Ribstrand architecture, section 2.5, puts the devices' own area at about 9,000 um2
       of gate and 1,500 um2 of resistor body, set by mismatch. The sink bank's 36 fingers in
       one row are 535 um long and set the cell's width, the parts' rings hold 37.7 % of
       the cell, and the channel of 39 tracks 25.7 %. Folding the banks into two rows each is
       the first step toward the row.
   * - core_margin, project row
     - MN1 holds 15.1 mV at ff_wcs, 125 C and 1.08 V, against 50 mV, from the sign-off run
     - MN1 is diode-connected through its cascode, so its VDS stays below its own VGS, and its
       margin is bounded by VGS - vdsat when hot. It held 17.5 mV there before the
       power-down, and holds 15.1 mV with the core switch between MN1 and its cascode. Three
       recorded attempts, in cgm_bias characterisation, section 6, did not close it with
       every binding row met. The case test_core_margin_at_every_point stays in as a listed
       miss.
   * - ring_spread, stretch row
     - gain 0.357 against at least 1.0, from the sign-off run
     - A current-starved ring's frequency follows its feed current. A constant-gm current goes
       as 1 / (mu Rs^2) and doubles from -40 to 125 C, so the ring spreads by 1.213 on cgm_bias
       and by 0.433 on a plain resistor bias. For such a load the cell makes the drift worse.

MN1 falls short of 50 mV at 12 of the 63 points of the datasheet corners run, all at 125 C
and at every supply. It reads 15.1 to 15.5 mV at ff_wcs, 28.5 to 28.9 mV at ff_bcs, 34.4 to
34.8 mV at fs and 47.5 to 48.0 mV at tt. The 63 points hold every crossing of a corner, a
temperature end and a supply end, and gm Rs is within its limits at all of them.

13 Sign-off run
===============

The sign-off run was made with ``make signoff`` in a working copy of the project on
2026-12-26, on the netlist extracted with wiring resistance and capacitance. No shared lock
stood beside that working copy, so the lock check had nothing to compare. The run took
45 min 23 s while other runs shared the machine, and its checks ended as follows.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - lock
     - not applicable, as no shared lock stood beside the working copy
   * - rebuilt
     - 14 of 14 items passed
   * - lef
     - 3 of 3 items passed
   * - pex
     - 11 of 11 items passed
   * - lvs
     - 11 of 11 items passed
   * - drc
     - 11 of 11 items passed
   * - spec
     - 19 of 40 items passed, in 2,327 s
   * - goals
     - not applicable, as no goal has a bound
   * - faults
     - 6 of 6 items passed

Its last line reads ``SIGNOFF OPEN ribstrand (not signed off): 6 passed; open: spec; not
applicable: lock, goals``. The 19 items that passed are every binding row of the first
release, the check of the corners, pd_supply and pd_leak. The 21 that failed are pd_wake and
pd_resettle, and the 19 binding rows of ring_osc and relax_osc, which have no bench yet. All
21 stand in signoff/pending. The faults check caught pd_switch_stuck with the five faults of
the first release.

No release check was run on this design, and no release is cut. A release check admits no
open item, and signoff/pending holds pd_wake, pd_resettle, the parts of the next release that
are not built yet and two listed misses of the project's own test cases. The stretch rows area
and ring_spread and the project row core_margin were printed as missed, with the figures of
section 4.2, and section 12 gives their reasons.

The run printed the following notes beside its verdict.

* The antenna rules are not run, and the density rules run only on cells that ask for them.
* An operating point of the startup bench converged only by ngspice's transient fallback. The
  run's logs show 16 such runs, at fs, sf, ss_bcs and ss_wcs at -40 C with every ramp, where
  source stepping had failed. Each of these runs settled in at most 3.45 us after the 1 us
  ramp and at once after the others.
