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
table. Every run was made on 2026-12-26 on the cell at commit f892e70, with Rs at 8 segments
of 2.5u x 8.65u and the power-down switches in place. The simulations use the netlist
extracted with wiring resistance and capacitance. The ring study, which the sign-off run
makes, feeds a ring at schematic level from the extracted cell. The area run reads the built
GDS and simulates nothing.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Recorded in
   * - sign-off run
     - ``.ci/run`` on a clean clone of the project, whose ``make test`` ends in ``make
       signoff``, which runs ``signoff run signoff/ribstrand.toml`` after ``make netlists
       layouts lef``
     - this datasheet, sections 4 to 9, 12 and 13
   * - model fit
     - ``signoff sim signoff/ribstrand.toml op supply compliance startup --corner tt -j 2 --out
       build/sim_va`` and ``signoff sim signoff/ribstrand.toml wake --corner tt --at temp=27
       --at pd_us=10 -j 1 --out build/va_wake``, then ``python -m ribstrand.views.vafit``,
       whose points at tt stand in models/cgm_bias_points.json
     - cgm_bias Verilog-A model, section 4, and this datasheet, sections 5, 7 and 8
   * - model test
     - ``python -m pytest -s -p no:xdist tests/test_va_model.py``
     - cgm_bias Verilog-A model, section 6, and this datasheet, section 11
   * - area run
     - ``make views``, which runs ``python -m ribstrand.views.picture`` and ``python -m
       ribstrand.views.area``
     - this datasheet, section 10

The datasheet runs of ``make plot-runs`` and the plots that ``make plots`` draws from them
have not been made on this cell, so this datasheet holds no plots of simulations. The crossing
runs of cgm_bias crossing runs were made on an earlier netlist, with wiring capacitance only
and no power-down, and have not been run on this cell.

4 Specification
===============

4.1 Binding rows
----------------

The binding rows of the locked specification must hold at the seven corners tt, ss_wcs,
ff_bcs, ss_bcs, ff_wcs, sf and fs, each at -40, 27 and 125 C, at 1.2 V unless the row names
more supplies. The wake rows are judged after a hold of 10 us, and their long forms after a
hold of 1000 us. Their worst figures on the extracted netlist are the following, from the
sign-off run. The margin is the distance from the worst figure to the nearer limit, in the
row's unit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner and temperature
     - Margin
   * - gm_rs
     - 0.85 to 1.15
     - 0.9609
     - ss_bcs, 125 C
     - 0.111
   * - nominal_low
     - at least 9.5 uA
     - 9.742 uA, ISRC1
     - tt, 27 C
     - 0.242 uA
   * - nominal_high
     - at most 10.5 uA
     - 9.816 uA, ISNK1
     - tt, 27 C
     - 0.684 uA
   * - supply
     - at most 3 %
     - 2.341 %
     - ss_bcs, 125 C
     - 0.659 %
   * - startup_ramp
     - at most 10 us
     - 6.84 us
     - ss_wcs, 125 C, 1 us ramp
     - 3.16 us
   * - startup_zero
     - at most 10 us
     - 7.44 us
     - ss_wcs, 125 C
     - 2.56 us
   * - startup_leg
     - at most 1 %
     - 0.0057 %
     - ff_wcs, 125 C
     - 0.994 %
   * - compliance
     - at most 2 %
     - 1.917 %
     - ff_bcs, 125 C
     - 0.083 %
   * - mismatch_snk1 to mismatch_snk4
     - sigma/mean at most 1.333 %
     - 1.035 % at ISNK4
     - ff_wcs, -40 C, 40 samples
     - 0.298 %
   * - mismatch_src1 to mismatch_src4
     - sigma/mean at most 1.333 %
     - 1.100 % at ISRC4
     - ff_wcs, -40 C, 40 samples
     - 0.233 %
   * - pd_supply
     - at most 1 uA
     - 0.571 uA
     - ff_wcs, 125 C, 1.32 V
     - 0.429 uA
   * - pd_leak
     - at most 0.1 uA
     - 0.081 uA
     - ff_bcs, 125 C, 1.08 V
     - 0.019 uA
   * - pd_wake
     - at most 1.0 us
     - 1.43 us
     - ss_bcs, 125 C, 10 us hold
     - missed by 0.43 us
   * - pd_wake_long
     - at most 1.0 us
     - 3.92 us
     - ss_wcs, 125 C, 1000 us hold
     - missed by 2.92 us
   * - pd_resettle
     - at most 3.0 us
     - 3.64 us
     - ss_bcs, 125 C, 10 us hold
     - missed by 0.64 us
   * - pd_resettle_long
     - at most 3.0 us
     - 5 us, the window, never within 2 %
     - tt, ss_wcs, sf and ff_wcs at 125 C, and ff_wcs at 27 C, 1000 us hold
     - missed by at least 2 us

Every binding row of the first release is met, and so are pd_supply and pd_leak. The four wake
rows are missed and stand in signoff/pending, and section 12 says why. nominal_low and
nominal_high are set at tt alone, because a constant-gm current follows mobility and Rs over
the other corners by design. Section 9 gives the mismatch of each output.

4.2 Stretch and project rows
----------------------------

The stretch rows of the specification and the project's own rows are printed and gate
nothing. Their worst figures are the following, from the sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner and temperature
     - Margin
   * - area, stretch
     - at most 20,000 um2
     - 110,409 um2
     - layout
     - missed by 90,409 um2
   * - supply_current, stretch
     - at most 60 uA
     - 55.98 uA
     - ss_bcs, 125 C
     - 4.02 uA
   * - ring_spread, stretch
     - at least 1.0
     - 0.354
     - one gain over 7 corners and -40, 27 and 125 C
     - missed by 0.646
   * - source_compliance, project
     - at most 2 %
     - 0.308 %
     - ss_bcs, 125 C
     - 1.692 %
   * - core_margin, project
     - at least 50 mV
     - 15.1 mV
     - ff_wcs, 125 C, 1.08 V
     - missed by 34.9 mV

Three rows are missed, and section 12 says why.

5 Typical performance
=====================

The typical figures at tt and 1.2 V, outputs at 0.6 V and PD at VSS, are the following. The
currents, the supply current and the settle times are those of the model fit's points, and the
other figures are those of the sign-off run at tt, which reads the same currents. The wiring
resistance gives the outputs of a kind slightly different currents, so the table gives the
range of each kind.

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 27 C
     - 125 C
   * - Sink currents, ISNK1 to ISNK4
     - 7.111 to 7.123 uA
     - 9.799 to 9.816 uA
     - 15.514 to 15.540 uA
   * - Source currents, ISRC1 to ISRC4
     - 7.013 to 7.035 uA
     - 9.742 to 9.774 uA
     - 15.568 to 15.627 uA
   * - Current in Rs (I_BIAS)
     - 7.168 uA
     - 9.843 uA
     - 15.292 uA
   * - gm Rs of MN1
     - 0.9943
     - 0.9827
     - 0.9737
   * - Supply current, less the sources' currents
     - 25.60 uA
     - 33.00 uA
     - 48.12 uA
   * - Worst output's shift over VDD 1.08 to 1.32 V
     - 0.399 %
     - 0.441 %
     - 1.349 %
   * - Worst sink's spread over 0.35 to 0.95 V
     - 0.460 %
     - 0.443 %
     - 1.617 %
   * - Worst source's spread over 0.25 to 0.85 V
     - 0.057 %
     - 0.043 %
     - 0.226 %
   * - Settle time after a 1 us ramp
     - 4.99 us
     - 5.59 us
     - 6.56 us
   * - Settle time after a 10 us ramp, from its end
     - 1.15 us
     - 1.58 us
     - 1.87 us
   * - Start-up leg current at rest, relative to I_BIAS
     - 3.6e-08 %
     - 5.5e-06 %
     - 0.00052 %
   * - Least core margin, VDS - vdsat, over 1.08 to 1.32 V
     - 66.9 mV, MP3
     - 102.4 mV, MP3
     - 47.3 mV, MN1

The sinks of one temperature lie within 0.17 % of each other and the sources within 0.38 %.
The worst output in the supply sweep is ISRC4 at every temperature. The cell is settled at the
end of the 100 and 1000 us ramps at all three temperatures.

6 Corners and temperature
=========================

gm Rs of MN1 over the seven corners and three temperatures at 1.2 V lies between 0.9609 at
ss_bcs and 125 C and 1.0057 at ff_wcs and -40 C, from the sign-off run, and falls with
temperature at every corner. The figures of each corner are the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 0.9943
     - 0.9827
     - 0.9737
   * - ss_wcs
     - 0.9947
     - 0.9791
     - 0.9708
   * - ff_bcs
     - 0.9944
     - 0.9872
     - 0.9752
   * - ss_bcs
     - 0.9838
     - 0.9693
     - 0.9609
   * - ff_wcs
     - 1.0057
     - 0.9982
     - 0.9853
   * - sf
     - 0.9920
     - 0.9785
     - 0.9718
   * - fs
     - 0.9968
     - 0.9874
     - 0.9754

The output current itself follows mobility and Rs. Over the 63 points of the sign-off run's
op bench at 1.08, 1.2 and 1.32 V, the outputs run from 5.966 uA at ff_wcs, -40 C and 1.08 V to
18.43 uA at ss_bcs, 125 C and 1.32 V, and gm Rs lies between 0.9594 at ss_bcs, 125 C and
1.08 V and 1.0064 at ff_wcs, -40 C and 1.32 V. These points hold the 13 crossings of a corner,
a temperature end and a supply end.

7 Start-up
==========

At rest the start-up device S3 is off, and its current is at most 0.0057 % of I_BIAS at 1.2 V,
at ff_wcs and 125 C, and at most 0.0070 % over 1.08 to 1.32 V, at ff_wcs, 125 C and 1.32 V,
both in the sign-off run. From the zero-current state, SU stands at VDD, S3 lifts VBN, S4
passes VBN on to the cascode gate VBNC, and S5 and S6 pull the cascode gate VBPC down, until
the core carries its current and S1 pulls SU low again. The start-up benches hold PD at VSS.

The cell settles within 6.84 us of the end of a 1 us ramp of VDD and within 7.44 us of a
release from the forced zero-current state, both at ss_wcs and 125 C in the sign-off run. After
the 10 us ramp it settles within 2.68 us of the ramp's end, at ss_wcs and 125 C, and it is
already settled at the end of the 100 and 1000 us ramps at every corner and temperature. The
settle time is counted from the end of the ramp until every output stays above 90 % of its
working-point current. No start-up run at 1.08 or 1.32 V has been made on this cell.

While VDD is near 0 V and the outputs are held at 0.6 V, the sources conduct back into the
cell. At the start of the ramp each source carries 2.0 uA back into the cell at tt and -40 C,
19.8 uA at 27 C and 80.3 uA at 125 C, the mean of the four in the model fit's points, and 105.4
to 106.1 uA at ff_bcs and 125 C, the most of any corner in the sign-off run. A load that holds
a source pin up while VDD is off must allow for this current.

8 Power-down
============

PD at VDD powers the cell down. Every current path of the core, the start-up leg, the legs and
the copies is opened at its drain or cascode side, S3 is held off, and the six bias nets VBN,
VBP, VBNO, VBPO, VBNC and VBPC are left on their own capacitance, so that the outputs return
from the held state when PD falls. The sinks' bank is cut at its shared source and each
source output at its pin. cgm_bias characterisation, section 12, gives every switch. The rows'
worst figures are the following, from the sign-off run, with the outputs at 0.6 V in the wake
bench and with the sinks at 0.95 V and the sources at 0.25 V in the pd bench.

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
     - 0.571 uA
     - ff_wcs, 125 C, 1.32 V
     - 63 of 63
   * - pd_leak
     - at most 0.1 uA
     -
     - 0.081 uA
     - ff_bcs, 125 C, 1.08 V
     - 63 of 63
   * - pd_wake, 10 % of the working point
     - at most 1.0 us
     - 10 us
     - 1.43 us, and 1.22 us at sf and 125 C
     - ss_bcs, 125 C
     - 19 of 21
   * - pd_wake_long
     - at most 1.0 us
     - 1000 us
     - 3.92 us
     - ss_wcs, 125 C
     - 8 of 21
   * - pd_resettle, 2 % of the working point
     - at most 3.0 us
     - 10 us
     - 3.64 us, and 3.62 and 3.56 us at ff_wcs and sf, 125 C
     - ss_bcs, 125 C
     - 18 of 21
   * - pd_resettle_long
     - at most 3.0 us
     - 1000 us
     - 5 us, the window, never within 2 %
     - tt, ss_wcs, sf and ff_wcs at 125 C, and ff_wcs at 27 C
     - 2 of 21

At tt and 27 C the outputs are within 10 % of their working points 0.174 us after a release
from a 10 us hold and within 2 % after 0.373 us, in the model fit's points, and after a
1000 us hold they take 0.775 us and 3.593 us in the sign-off run. The held nets drift with
leakage, more the longer the hold and the hotter the cell. After the 1000 us hold at ss_wcs
and 125 C, VBN has moved by 420 mV, VBP by 425 mV, VBNC by 388 mV, VBNO by 284 mV, VBPO by
340 mV and VBPC by 93 mV in the sign-off run, so the cell restarts from a state far from its
working point.

At the release the switches inject charge into the outputs. In the model fit's points, at tt
and 27 C after a 10 us hold, the mean of the four sources reads 25.6 times its working current
at the release, on a grid of 10 ns. A load that integrates the output current sees this
charge.

9 Mismatch
==========

Each output's sigma over mean is given in the following table, from 40 samples with signoff's
fixed seeds in the sign-off run, at tt and 27 C and at its worst point of the 21.

.. list-table::
   :header-rows: 1

   * - Output
     - tt, 27 C
     - Worst point
     - Corner and temperature
   * - ISNK1
     - 0.712 %
     - 0.983 %
     - ff_wcs, -40 C
   * - ISNK2
     - 0.744 %
     - 1.027 %
     - ff_wcs, -40 C
   * - ISNK3
     - 0.695 %
     - 0.955 %
     - ff_wcs, -40 C
   * - ISNK4
     - 0.743 %
     - 1.035 %
     - ff_wcs, -40 C
   * - ISRC1
     - 0.786 %
     - 1.096 %
     - ff_wcs, -40 C
   * - ISRC2
     - 0.768 %
     - 1.083 %
     - ff_wcs, -40 C
   * - ISRC3
     - 0.779 %
     - 1.096 %
     - ff_wcs, -40 C
   * - ISRC4
     - 0.782 %
     - 1.100 %
     - ff_wcs, -40 C

Every output meets the rows' 1.333 % at all 21 points. The worst point of each output is
ff_wcs at -40 C, and the worst point at 27 C reads 0.834 % and at 125 C 0.565 %, both at ISRC1
and ff_wcs. The sources carry the longest chain of mirrors and read highest. A sigma from 40
samples carries a relative standard error of about 11 %.

10 Layout
=========

The cell is 810.94 um by 136.15 um, 110,409 um2, from the area run. Three rows of nMOS parts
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
     - 2,027 um2
     - 1.8 %
   * - nMOS row 1
     - sink switch, sink bank
     - 14,394 um2
     - 13.0 %
   * - nMOS row 2
     - core cascodes, start-up stacks, nMOS copy
     - 8,746 um2
     - 7.9 %
   * - nMOS row 3
     - core pair, Rs, switch of Rs, nMOS switches
     - 11,023 um2
     - 10.0 %
   * - Resistor column
     - source leg, sink leg, R*
     - 4,783 um2
     - 4.3 %
   * - Metal3 channel
     - 39 tracks
     - 28,379 um2
     - 25.7 %
   * - pMOS row
     - source bank, mirror, mirror cascodes, pMOS copy, pMOS switches
     - 13,689 um2
     - 12.4 %
   * - VDD rail
     -
     - 2,027 um2
     - 1.8 %
   * - Rest
     - edges, gaps, Metal4 drops, room right of the pMOS row and of nMOS rows 2 and 3
     - 25,341 um2
     - 23.0 %

The picture below is doc/cgm_bias.png, drawn by KLayout from the built GDS with ``make
views``.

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
     - LEF macro of class BLOCK, 810.940 by 136.150 um, eleven pins on Metal3 and the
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
within 0.433 % of the cell's in the supply sweep and within 0.251 % in the compliance sweep,
its settle time after the 1 us ramp within 0.48 us and after the 10 us ramp within 0.50 us, and
its wake and settle times after 10 us of power-down at 27 C within 0.001 us, from the model
test. Its outputs are off while PD is asserted. cgm_bias Verilog-A model, section 5, gives its
use in ngspice.

12 Known limits
===============

The cell misses the following rows, each listed with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Reason
   * - pd_wake and pd_resettle, binding rows
     - After the 10 us hold, 1.43 us against 1.0 us and 3.64 us against 3.0 us, both at
       ss_bcs and 125 C, with 19 and 18 of 21 points met, from the sign-off run
     - At 125 C the leakage of the off switches and of the gates moves the held nets within
       the hold, VBPC by 147 mV and VBP by 70 mV at ss_bcs and 125 C in the sign-off run, and
       the slowest outputs come back late. The rows stand in signoff/pending, where the
       repair of the short hold takes them up.
   * - pd_wake_long and pd_resettle_long, binding rows
     - After the 1000 us hold, 3.92 us against 1.0 us at ss_wcs and 125 C, with 8 of 21
       points met, and never within 2 % in the 5 us window at five points, with 2 of 21 met,
       from the sign-off run
     - Over a 1 ms hold, gate tunnelling and the leakage of the off switches move the held
       nets by up to 451 mV, and the 2 % band of a sink in weak inversion is about 0.7 mV of
       gate voltage. Gate leakage grows with the gate's area as its capacitance does, so
       larger devices do not slow the drift. cgm_bias characterisation, section 12, gives
       the analysis and the attempts, made on the sizes before the mismatch resize. The rows
       stand in signoff/pending, where the repair of the long hold takes them up.
   * - area, stretch row
     - 110,409 um2 against 20,000 um2, from the sign-off run
     - Ribstrand architecture, section 2.5, puts the devices' own area at about 9,000 um2
       of gate and 1,500 um2 of resistor body, set by mismatch. The sink bank's 36 fingers in
       one row are 713.8 um long within their ring and set the cell's width, the parts'
       rings hold 33.9 % of the cell, and the channel of 39 tracks 25.7 %, from the area run.
       Folding the banks into two rows each is the first step toward the row.
   * - core_margin, project row
     - MN1 holds 15.1 mV at ff_wcs, 125 C and 1.08 V, against 50 mV, from the sign-off run
     - MN1 is diode-connected through its cascode, so its VDS stays below its own VGS, and its
       margin is bounded by VGS - vdsat when hot. Three recorded attempts, in cgm_bias
       characterisation, section 6, did not close it with every binding row met. The case
       test_core_margin_at_every_point stays in as a listed miss.
   * - ring_spread, stretch row
     - gain 0.354 against at least 1.0, from the sign-off run
     - A current-starved ring's frequency follows its feed current. A constant-gm current goes
       as 1 / (mu Rs^2) and doubles from -40 to 125 C, so the ring spreads by 1.224 on cgm_bias
       and by 0.433 on a plain resistor bias, in the ring study of the sign-off run. For
       such a load the cell makes the drift worse.

MN1 falls short of 50 mV at 12 of the 63 points of the sign-off run's op bench, all at 125 C
and at every supply. It reads 15.1 to 15.6 mV at ff_wcs, 28.6 to 29.0 mV at ff_bcs, 34.2 to
34.6 mV at fs and 47.3 to 47.8 mV at tt. The 63 points hold every crossing of a corner, a
temperature end and a supply end, and gm Rs is within its limits at all of them.

13 Sign-off run
===============

The sign-off run was made by ``.ci/run`` on a clean clone of the project at commit f892e70 on
2026-12-26, with an empty HOME, beside the shared lock. It simulated the netlist extracted
with wiring resistance and capacitance. The whole of ``.ci/run`` took 3,080 s, of which the
unit tests took 94 s, while the model test and the area run shared the machine with it for
about three minutes.
The checks of ``signoff run`` ended as follows.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - lock
     - 3 of 3 items passed
   * - rebuilt
     - 14 of 14 items passed
   * - lef
     - 3 of 3 items passed
   * - lvs
     - 11 of 11 items passed
   * - drc
     - 11 of 11 items passed
   * - pex
     - 11 of 11 items passed
   * - spec
     - 19 of 42 items passed, in 2,513 s
   * - goals
     - not applicable, as no goal has a bound
   * - faults
     - 6 of 6 items passed, in 428 s

Its last line reads ``SIGNOFF OPEN ribstrand (not signed off): 7 passed; open: spec; not
applicable: goals``. The 19 items that passed are every binding row of the first release,
the check of the corners, pd_supply and pd_leak. The 23 that failed are the four wake rows and
the 19 binding rows of ring_osc and relax_osc, which have no bench yet, and all 23 stand in
signoff/pending. The faults check caught pd_switch_stuck with the five faults of the first
release.

No release check was run on this design, and no release is cut. A release check admits no
open item, and signoff/pending holds the four wake rows, the parts of the next release that
are not built yet and four listed misses of the project's own test cases. The stretch rows area
and ring_spread and the project row core_margin were printed as missed, with the figures of
section 4.2, and section 12 gives their reasons.

The run printed the following notes beside its verdict.

* The antenna rules are not run, and the density rules run only on cells that ask for them.
* An operating point of the startup bench converged only by ngspice's transient fallback. The
  run's logs show 16 such runs, at tt, sf, ss_bcs and ss_wcs at -40 C with every ramp, where
  source stepping had failed. Each of these runs settled in at most 5.21 us after the 1 us
  ramp, in at most 1.42 us after the 10 us ramp, and at once after the others.
