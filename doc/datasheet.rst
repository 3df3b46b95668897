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
library, and its figures below are those of its extracted netlist.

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
table. All runs were made on 2026-12-25 on the sizes in use. The simulations use the extracted
netlist, which holds wiring capacitance and no wiring resistance, except the ring study's own
ring, which is at schematic level and fed from the extracted cell. The area run reads the built
GDS.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Recorded in
   * - extracted set
     - ``signoff sim signoff/ribstrand.toml op supply compliance startup restart mc -j 4``
     - cgm_bias characterisation, section 9
   * - extracted 300
     - ``signoff sim signoff/ribstrand.toml mc --samples 300 -j 7``
     - cgm_bias characterisation, section 9
   * - ring study
     - ``signoff sim signoff/ribstrand.toml ring -j 7``
     - cgm_bias characterisation, section 10
   * - area run
     - ``make views``, which runs ``python -m ribstrand.views.area``
     - cgm_bias characterisation, section 8.2
   * - crossings
     - ``benches/crossings.sh``, at 13 crossings of corner, temperature and supply
     - cgm_bias crossing runs, section 2
   * - model fit
     - ``python -m ribstrand.views.vafit`` and tests/test_va_model.py
     - cgm_bias Verilog-A model, sections 4 and 6
   * - datasheet tt
     - ``signoff sim signoff/ribstrand.toml op supply compliance startup --corner tt -j 2 --out build/ds_tt``
     - this datasheet, section 5
   * - datasheet corners
     - ``signoff sim signoff/ribstrand.toml op -j 2 --out build/ds_op``
     - this datasheet, sections 6 and 11
   * - datasheet start-up
     - ``signoff sim signoff/ribstrand.toml startup --corner ff_wcs --at ramp_us=1 --at temp=125 -j 1 --out build/ds_start``
     - this datasheet, section 7
   * - datasheet 300
     - ``signoff sim signoff/ribstrand.toml mc --samples 300 -j 2 --out build/ds_mc``
     - this datasheet, section 8
   * - release check
     - ``signoff run signoff/ribstrand.toml --release``
     - this datasheet, sections 7, 8 and 12

The plots in doc/plots are written from the four datasheet runs by ``make plots``
(``python -m ribstrand.views.plots``), which fails when a run folder is missing or garbled and
when a plotted settle time or sigma differs from the one that signoff recorded.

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
     - 0.9561
     - ss_bcs, 125 C
     - 0.106
   * - nominal_low
     - at least 9.5 uA
     - 9.884 uA
     - tt, 27 C
     - 0.384 uA
   * - nominal_high
     - at most 10.5 uA
     - 9.998 uA
     - tt, 27 C
     - 0.502 uA
   * - supply
     - at most 3 %
     - 2.323 %
     - ss_bcs, 125 C
     - 0.677 %
   * - startup_ramp
     - at most 10 us
     - 4.33 us
     - ff_wcs, 125 C, 1 us ramp
     - 5.67 us
   * - startup_zero
     - at most 10 us
     - 5.50 us
     - ff_wcs, 125 C
     - 4.50 us
   * - startup_leg
     - at most 1 %
     - 0.0063 %
     - ff_wcs, 125 C
     - 0.994 %
   * - compliance
     - at most 2 %
     - 1.753 %
     - ff_bcs, 125 C
     - 0.247 %
   * - mismatch_snk1 to mismatch_snk4
     - sigma/mean at most 1.333 %
     - 0.952 % at ISNK2
     - tt, 27 C, 40 samples
     - 0.381 %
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
     - 52.38 uA
     - ss_bcs, 125 C
     - 7.62 uA
     - extracted set
   * - ring_spread, stretch
     - at least 1.0
     - 0.355
     - one gain over 7 corners and -40, 27 and 125 C
     - missed by 0.645
     - ring study
   * - source_compliance, project
     - at most 2 %
     - 0.204 %
     - ss_bcs, 125 C
     - 1.796 %
     - extracted set
   * - core_margin, project
     - at least 50 mV
     - 17.7 mV
     - ff_wcs, 125 C, 1.08 V
     - missed by 32.3 mV
     - extracted set

Three rows are missed, and section 11 says why.

5 Typical performance
=====================

The typical figures at tt and 1.2 V, outputs at 0.6 V, are the following, from the datasheet
tt run. Every output of a kind carries the same current on the extracted netlist, which has
no wiring resistance.

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 27 C
     - 125 C
   * - Sink current, each of ISNK1 to ISNK4
     - 7.177 uA
     - 9.884 uA
     - 15.532 uA
   * - Source current, each of ISRC1 to ISRC4
     - 7.738 uA
     - 9.998 uA
     - 14.864 uA
   * - Current in Rs (I_BIAS)
     - 7.233 uA
     - 9.947 uA
     - 15.411 uA
   * - gm Rs of MN1
     - 0.9896
     - 0.9791
     - 0.9685
   * - Supply current, less the sources' currents
     - 24.42 uA
     - 31.16 uA
     - 44.62 uA
   * - Worst output's shift over VDD 1.08 to 1.32 V
     - 0.440 %
     - 0.476 %
     - 1.213 %
   * - Worst sink's spread over 0.35 to 0.95 V
     - 0.519 %
     - 0.485 %
     - 1.487 %
   * - Worst source's spread over 0.25 to 0.85 V
     - 0.047 %
     - 0.037 %
     - 0.146 %
   * - Settle time after a 1 us ramp
     - 3.21 us
     - 3.34 us
     - 4.14 us
   * - Start-up leg current at rest, relative to I_BIAS
     - 4.7e-08 %
     - 6.0e-06 %
     - 0.00055 %
   * - Least core margin, VDS - vdsat, over 1.08 to 1.32 V
     - 69.4 mV
     - 91.8 mV
     - 50.9 mV

The worst output in the supply sweep is ISRC1 at every temperature. The settle time is 0 us
after the 10, 100 and 1000 us ramps at all three temperatures.

The following plots show each output against VDD and against its own voltage at the three
temperatures, from the datasheet tt run. The outputs of a kind lie on one line.

.. image:: plots/supply.png
   :width: 100%

.. image:: plots/compliance.png
   :width: 100%

6 Corners and temperature
=========================

gm Rs of MN1 over the seven corners and three temperatures is plotted below, from the datasheet
corners run. It lies between 0.9561 at ss_bcs and 125 C and 1.0015 at ff_wcs and -40 C, and
falls with temperature at every corner.

.. image:: plots/gm_rs.png
   :width: 100%

The output current itself follows mobility and Rs. At the 13 crossings of a corner, a
temperature end and a supply end, the outputs run from 6.20 uA at ff_wcs, -40 C and 1.32 V to
18.05 uA at ff_bcs, 125 C and 1.08 V, from the crossings. At every crossing every binding row
holds, and gm Rs lies between 0.9649 at sf, 125 C and 1.08 V and 1.0021 at ff_wcs, -40 C and
1.32 V.

7 Start-up
==========

At rest the start-up device S3 is off, and its current is at most 0.0063 % of I_BIAS, at
ff_wcs and 125 C in the extracted set. From the zero-current state, SU stands at VDD, S3 lifts
VBN, S4 passes VBN on to the cascode gate VBNC, and S5 and S6 pull the cascode gate VBPC down,
until the core carries its current and S1 pulls SU low again.

The cell settles within 4.33 us of the end of a 1 us ramp of VDD and within 5.50 us of a
release from the forced zero-current state, both at ff_wcs and 125 C in the extracted set. It
is already settled at the end of the 10, 100 and 1000 us ramps at every corner and
temperature, from the release check. At the crossings the slowest start is 5.52 us from zero
and 4.39 us after the 1 us ramp, both at fs, 125 C and 1.08 V.

The slowest start after the 1 us ramp is plotted below, from the datasheet start-up run, which
reads 4.33 us at ff_wcs and 125 C as the extracted set does. The settle time is counted from
the end of the ramp until every output stays above 90 % of its working-point current.

.. image:: plots/startup.png
   :width: 100%

While VDD is near 0 V and the outputs are held at 0.6 V, the sources conduct back into the
cell. In the datasheet start-up run each source carries 207.8 uA back into the cell at the
start of the ramp, at ff_wcs and 125 C, which the plot leaves off its scale. A load that holds
a source pin up while VDD is off must allow for this current.

8 Mismatch
==========

Each output's sigma over mean at tt and 27 C is given in the following table. The 40-sample
figures are the binding rows' own, with signoff's fixed seeds, from the release check. The
300-sample figures are from the datasheet 300 run, whose ranges equal those of the extracted 300
run.

.. list-table::
   :header-rows: 1

   * - Output
     - 40 samples
     - 300 samples
   * - ISNK1
     - 0.881 %
     - 0.838 %
   * - ISNK2
     - 0.952 %
     - 0.891 %
   * - ISNK3
     - 0.878 %
     - 0.849 %
   * - ISNK4
     - 0.952 %
     - 0.866 %
   * - ISRC1
     - 1.002 %
     - 0.938 %
   * - ISRC2
     - 1.017 %
     - 0.945 %
   * - ISRC3
     - 0.998 %
     - 0.938 %
   * - ISRC4
     - 1.029 %
     - 0.928 %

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
       one row are 535 um long and set the cell's width, and the parts' rings hold 41.2 % of
       the cell. Folding the banks into two rows each is the first step toward the row.
   * - core_margin, project row
     - MN1 holds 17.7 mV at ff_wcs, 125 C and 1.08 V, against 50 mV, from the extracted set
     - MN1 is diode-connected through its cascode, so its VDS stays below its own VGS, and its
       margin is bounded by VGS - vdsat when hot. Three recorded attempts, in cgm_bias
       characterisation, section 6, did not close it with every binding row met. The case
       test_core_margin_at_every_point stays in as a listed miss.
   * - ring_spread, stretch row
     - gain 0.355 against at least 1.0, from the ring study
     - A current-starved ring's frequency follows its feed current. A constant-gm current goes
       as 1 / (mu Rs^2) and doubles from -40 to 125 C, so the ring spreads by 1.218 on cgm_bias
       and by 0.433 on a plain resistor bias. For such a load the cell makes the drift worse.

MN1 falls short of 50 mV at 9 of the 63 points of the datasheet corners run, all at 125 C
and at every supply. It reads 17.7 to 17.9 mV at ff_wcs, 32.6 to 32.8 mV at ff_bcs and 37.7 to
37.9 mV at fs. The crossings add no other point. Every binding row holds at those points.

12 Release check
================

The release check was run with ``signoff run signoff/ribstrand.toml --release`` after
``make netlists layouts lef``, in the project's own folder beside the locked specification,
on 2026-12-25, on the commit that adds this datasheet. It took 10 min 58 s. Its checks ended
as follows.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - lock
     - 3 of 3 items passed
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
     - 17 of 17 items passed, in 594 s
   * - goals
     - not applicable, as no goal has a bound
   * - faults
     - 5 of 5 items passed

Its last line reads ``SIGNOFF PASS ribstrand: 8 passed; not applicable: goals``. No check of
signoff is open, and every worst figure that it printed for the rows of section 4 equals the
one given there from the extracted set.

No release is claimed. The stretch rows area and ring_spread and the project row core_margin
were printed as missed, with the figures of section 4.2, and section 11 gives their reasons.
signoff/pending then held three listed misses of the project's own test cases, the gateless
ring cut through, MN1's core margin at 125 C and the symbol's swap within one bank. The ring
check and the symbol's op bench have since been mended and their rows are gone. MN1's core
margin remains, and the project cuts no release while that list holds a row.

An earlier release run, made in a working copy without the locked specification beside it,
ended in ``SIGNOFF PASS ribstrand: 7 passed; not applicable: lock, goals`` with the same
figures, its spec check taking 1,521 s on a machine shared with other runs.

The run printed the following notes beside its verdict.

* The antenna rules are not run, and the density rules run only on cells that ask for them.
* In 12 runs of the startup bench, at tt, ss_wcs and ss_bcs at -40 C with every ramp, the
  transient's first point, with VDD at 0 V, converged only by ngspice's transient fallback
  after a singular matrix at a floating inner node. Each of these runs settled in at most
  3.21 us after the 1 us ramp and at once after the others.
