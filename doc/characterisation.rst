.. =============================================================================
.. doc/characterisation.rst  Recorded runs of cgm_bias outside CI
.. =============================================================================

===================================
cgm_bias characterisation
===================================

1 Scope
=======

This page records runs of ``cgm_bias``, each with the command and the date of the run
that made it. Sections 2 to 7 are runs on the schematic netlist cells/cgm_bias.spice.
Section 8 is the layout of the cell and the rows judged on its extracted netlist. The
figures are those of the sizes in ribstrand/design.py on the commit that last changes
this page, unless a section names earlier sizes. Sections 3 to 8 were run before the
nMOS copy that feeds the source leg grew from 2 fingers of 4.565u x 12u to 4 fingers of
4.565u x 28u, and section 9 gives every row again on the sizes in use. Rs was later
shortened from segments of 8.9u to 8.65u for the wiring resistance of the extraction
(section 9.4). Every run of sections 3 to 8, and the schematic and C-only runs of section
9, had Rs at 8.9u, and the runs on the netlist extracted with wiring resistance and
capacitance have it at 8.65u. Section 11 is a run on the schematic netlist of the cell with
PD, with Rs at 8.65u. Section 12 is the power-down on the netlist extracted with wiring
resistance and capacitance. Sections 8 to 10 were run before the power-down switches were
added, and the datasheet gives the cell's figures with them. Section 13 is the cost of the
sign-off before and after the budget repair, with the step changes of the startup, wake and
pd benches. Section 14 is the mismatch at every corner and temperature and the resize of
the mismatch repair. Section 2 gives the sizes of that repair, and every run of sections 3
to 13 and 14.1 to 14.4 was made on the sizes before it.

2 Sizes in use
==============

The sizes in use depart from the first sizes of the hand sizing in five ways. Every
ratioed mirror is made of fingers of one width, because the kit's lv models gave 2.5
times the current for twice the width at the low overdrive of the outputs (a 9.125u
against an 18.25u finger at a gate voltage of 0.29 V, tt 27 C). MN1, MN2 and the pMOS
mirror are twice as wide, to free the headroom that the copies of I_BIAS need at
ss_bcs, 125 C and 1.08 V. The nMOS copy that feeds the source leg is a copy of the sink
reference on VBNO and VBNC, not of MN1, for the same reason, and it is long, for the
sources' mismatch (section 9.3). The start-up leg has four
devices that the first sizes lack, S2, S4, S5 and S6 (section 5), drawn as three
cascode stacks. The core and mirror cascodes are much wider than the outputs'
cascodes, for the headroom of the core devices (section 6).

Each output bank holds its four outputs and their reference in one row of fingers,
ordered D 1 2 3 4 R 4 3 2 1 D, where each half of an output is two mirrored pairs of
fingers and the reference one pair (section 7). The fingers are therefore half as wide
as before, 4.565u in the sinks and 11.375u in the sources, and the source leg resistor
is longer, for the pMOS cascodes' headroom that the narrower source fingers took.

The mismatch repair (section 14.6) resized five parts for the cold: the core mirror to 4 + 4
units, the pMOS copy to twice its width, the sink bank's fingers to twice their gate area at
the same W/L, and the source leg to half of I_BIAS, with a reference of four fingers, an
nMOS copy of twice the width at 23.4u and a leg resistor of half the length. The sizes are
the following, those of the mismatch repair in the table.

.. list-table::
   :header-rows: 1

   * - Part
     - Primitive
     - Size
   * - MN1:MN2
     - ccpair, nMOS 1:4
     - units of 47u x 14u in 4 fingers
   * - MNC1:MNC2
     - ccpair, nMOS 2:2
     - units of 96u x 2u in 8 fingers
   * - MP3:MP4
     - ccpair, pMOS 4:4
     - units of 36u x 5u in 2 fingers
   * - MPC3:MPC4
     - ccpair, pMOS 2:2
     - units of 144u x 0.5u in 12 fingers
   * - Rs
     - rarray
     - 8 segments of 2.5u x 8.65u
   * - R*
     - rarray
     - 10 segments of 1u x 69.3u
   * - S1 under S2, middle S1X
     - cascode, two devices side by side
     - 47u x 14u in 4 fingers under 10u x 2u
   * - S4 under S3, middle VBN
     - cascode, one diffusion
     - 4u x 1u under 4u x 1u
   * - S6 under S5, middle S5X
     - cascode, two devices side by side
     - 20u x 1u in 2 fingers under 2u x 8u
   * - pMOS copy
     - cascode, one diffusion
     - bottom 36u x 5u in 2 fingers, cascode 18u x 1u
   * - nMOS copy
     - cascode, one diffusion
     - 8 fingers of 4.565u, bottom 23.4u, cascode 2u
   * - Sinks and their reference
     - bank, nMOS
     - 6.455u fingers, bottom 16.97u, cascode 2u, 8 fingers a sink and 2 for the reference
   * - Sources and their reference
     - bank, pMOS
     - 11.375u fingers, bottom 3.5u, cascode 1u, 8 fingers a source and 4 for the reference
   * - Leg resistors, sink and source
     - rarray
     - 4 segments of 1u x 77u, and 4 segments of 1u x 31.5u

3 Supply shift of the core and the cell
=======================================

The supply bench prints, beside the worst output, the shift of the current in Rs read
through the replica of MN2, which is the core's own shift (finding R1). The figures
below come from ``signoff sim signoff/ribstrand.toml supply --schematic``, run on
2026-12-25.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Core, current in Rs
     - Cell, worst output
   * - tt
     - 27 C
     - 0.22 %
     - 0.55 %
   * - ss_wcs
     - -40 C
     - 0.22 %
     - 0.55 %
   * - ss_bcs
     - 125 C
     - 0.55 %
     - 2.63 %

The worst figure over every corner and temperature was 2.63 % at ss_bcs and 125 C, in
ISRC1. The sources' chain is the longest, and the nMOS copy that feeds the source leg
has the least headroom at 1.08 V when hot.

4 Mismatch
==========

The 40-sample figures are the locked rows' own, with signoff's fixed seeds. The
300-sample run tells how far they may lie from the true sigma (finding R4). Both come
from ``signoff sim signoff/ribstrand.toml mc --schematic`` with and without
``--samples 300``, run on 2026-12-25 at the typical corner.

.. list-table::
   :header-rows: 1

   * - Output
     - sigma/mean, 40 samples
     - sigma/mean, 300 samples
   * - ISNK1
     - 0.744 %
     - 0.844 %
   * - ISNK2
     - 0.798 %
     - 0.862 %
   * - ISNK3
     - 0.781 %
     - 0.831 %
   * - ISNK4
     - 0.816 %
     - 0.866 %
   * - ISRC1
     - 1.087 %
     - 1.069 %
   * - ISRC2
     - 1.177 %
     - 1.082 %
   * - ISRC3
     - 1.130 %
     - 1.074 %
   * - ISRC4
     - 1.052 %
     - 1.064 %

Every output meets the row's 1.333 % in both runs. Every source reads 1.06 to 1.08 %
in the 300-sample run, past the budget total of 1.0 % in Ribstrand architecture,
section 2.1 (finding R8). With the earlier cascodes and banks the same run gave 0.98
to 1.01 %. Trial runs that widened one kind of cascode of section 6 at a time put the
rise on the pMOS cascodes, probably because MP3 and MP4 now sit well inside saturation. The sources carry one more
mirror stage than the sinks. By a hand estimate from the kit's sigma(VT), the copy's
110 um2 and a gm/Id near 20 per volt, the nMOS copy that feeds the source leg adds
about 0.7 %, the largest term of that stage, so a wider copy would restore the margin.
Section 9.3 records that attempt, which brought every source under 1.0 % and is kept.

5 Start-up
==========

S3 lifts VBN from the zero-current state, as in exercise N3. The cascode gates VBNC and
VBPC come from copies of a current that does not flow yet, so the cell frees them too,
but only while S3 acts. S4 passes VBN on to VBNC while SU is high, and S5 and S6 in
series pull VBPC down while SU is high and VBN has risen. S2 cascodes S1 on VBNC, so that
SU stays high until VBNC has risen as well. Without S3 none of them acts, and the cell
stays at zero (second review, case 1, in Ribstrand design review table, section 4.1).
The six devices are three stacks of the cascode primitive. S1 under S2 and S6 under S5
have unequal levels and stand as two devices side by side, and S4 under S3 shares one
diffusion, with VBN as its middle node.

S5 is long because it leaks into the source leg at rest, with only SU, about 70 mV, on
its gate. It is 2u x 8u, where it was 1u x 4u, because a stack's finger needs 1.4 um
for its two tracks. At ff_wcs, 125 C and 1.32 V it carries 66 nA against 3.4 uA in the
source leg, from a schematic op with a device probe run on 2026-12-25. S6 is wide
because its gate sits near threshold during start-up when cold.

Both start-up benches integrate with Gear's method. With the trapezoidal rule the output
currents rang from one step to the next without decay after the release. The startup
bench also runs at a relative tolerance of 1e-4, because its 10 us ramp at fs and -40 C
stopped on a time step too small at the default with the sizes in use. The tighter
tolerance cost nothing on a 1000 us ramp (10.0 s against 10.3 s).

The worst settle times are the following, from ``signoff sim signoff/ribstrand.toml
startup --schematic`` and ``signoff sim signoff/ribstrand.toml restart --schematic``, run
on 2026-12-25 over 7 corners and 3 temperatures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Ramp
     - Worst settle time
     - Where
   * - startup
     - 1 us
     - 3.56 us
     - ss_wcs, 125 C
   * - startup
     - 10, 100 and 1000 us
     - 0 us
     - every point
   * - restart
     - none
     - 4.60 us
     - ff_wcs, 125 C

The rows ask for 1.2 V only. The same benches with ``--at vdd=1.08,1.32``, the startup
bench at the 1 us ramp, run on the same day, gave the following worst figures.

.. list-table::
   :header-rows: 1

   * - VDD
     - startup, 1 us ramp
     - restart
   * - 1.08 V
     - 3.74 us at ss_wcs, 125 C
     - 4.82 us at ff_wcs, 125 C
   * - 1.32 V
     - 3.40 us at ss_wcs, 125 C
     - 4.40 us at ff_wcs, 125 C

Both settle times rose from 1.96 us and 2.26 us with the earlier cascodes, because the
wider pMOS cascodes of section 6 load VBPC. With the 1 us ramp, VBPC and VBPO start near
0.35 V, where the outputs held at 0.6 V pull them while VDD is still 0 V, and are
carried above VDD by the ramp. S5 and S6 bring VBPC back down. An earlier startup run
with S6 at 1u x 1u read 6.6 us at ss_wcs and -40 C, because S6 then held the pull on
VBPC to well under a microampere.

6 Core headroom
===============

The cascodes of MN1, MN2, MP3 and MP4 share their gates VBNC and VBPC with the output
banks, so they are sized wider than an output's cascode, for a gate voltage lower by the
core devices' extra need (finding R10). The sizes are the following.

.. list-table::
   :header-rows: 1

   * - Part
     - Size in use
     - Earlier size
   * - MNC1:MNC2, nMOS 2:2
     - units of 96u x 2u in 8 fingers
     - units of 10u x 2u
   * - MPC3:MPC4, pMOS 2:2
     - units of 144u x 0.5u in 12 fingers
     - units of 18u x 1u in 2 fingers
   * - Source leg resistor
     - 4 segments of 1u x 68u
     - 4 segments of 1u x 61.5u

At this low current density the kit's lv models give a gate voltage that depends on
the finger width. A wider nMOS finger lowers it, and a wider pMOS finger raises it,
sharply beyond about 12u. At ff_wcs and -40 C, pMOS cascodes of 216u x 1u in 8 fingers
left MP3 2 mV clear of vdsat, and the same width in 24 fingers 62 mV. The pMOS fingers
are held at 12u for that reason. The pMOS cascode is short because the start-up benches
slow with its width rather than its gate area. The narrower source fingers of the bank
(section 7) raised VBPC and left MP3 at 43.6 mV at ff_wcs, -40 C and 1.08 V, so the
source leg resistor grew from 61.5u to 68u a segment, which lowers VBPC. A 70u segment
gave 57.0 mV but a supply shift of 2.78 % at ss_bcs and 125 C.

The op bench reads each core device's margin from replicas on the labelled nets, one
unit of MP3 and of MP4 among them, and prints the least of the four as
core_margin_mv. The least margin of each device over the 7 corners, -40, 27 and
125 C, and 1.08, 1.2 and 1.32 V is the following, from ``signoff sim
signoff/ribstrand.toml op --schematic``, run on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Device
     - Least VDS - vdsat
     - Where
   * - MN1
     - 17.8 mV
     - ff_wcs, 125 C, 1.08 V
   * - MN2
     - 69.9 mV
     - ss_wcs, -40 C, 1.08 V
   * - MP3
     - 53.9 mV
     - ff_wcs, -40 C, 1.08 V
   * - MP4
     - 54.8 mV
     - ff_wcs, -40 C, 1.08 V

MN2, MP3 and MP4 hold 50 mV at all 63 points. MN1 falls short at 125 C at three
corners and every supply, reading 17.8 mV at ff_wcs, 32.7 mV at ff_bcs, 37.8 mV at fs
and 51.0 mV at tt. MN1 is diode-connected through its cascode, so its VDS stays below its
own VGS whatever the cascode's size, and the margin is bounded by MN1's own VGS -
vdsat. At ff_wcs and 125 C its VGS is 0.247 V and its vdsat 0.226 V. The row
core_margin prints the shortfall, and the test case test_core_margin_at_every_point
stays in as a listed miss.

Three attempts were made to close it, each run with the op bench on the schematic on
2026-12-25, and the last with the supply and compliance benches as well.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - core cascode units widened step by step up to 2000u x 2u
     - MN1 at most 22.3 mV at ff_wcs, 125 C
   * - 2
     - MN1:MN2 units of 47u x 28u, Rs segments of 12.6u
     - MN1 38.8 mV at ff_wcs, 125 C, while MN2 fell to 33.3 mV and MP3 to 31.7 mV at
       ss_wcs, -40 C, 1.08 V, since V(NS) and MN2's vdsat rose with MN1's inversion
   * - 3
     - MN1:MN2 units of 24u x 20u in 2 fingers, Rs segments of 12.9u, the sink leg at
       95u and the source leg at 75u a segment
     - every core margin at least 57.5 mV at all 63 points, but compliance 2.70 % at
       ff_bcs, 125 C and supply 5.90 % at ss_bcs, 125 C failed. With the sink leg at 77u,
       compliance held at 1.88 % but MN2 fell to 30.5 mV at ss_wcs, -40 C and 1.08 V, and
       supply read 4.12 %

A stronger inversion of MN1 raises its VGS - vdsat, but V(NS) = I / gm1 and MN2's vdsat
rise with it, so MN2 then needs a higher VBNC when cold, while the sinks' compliance
needs a lower VBNC when hot. Within the plan's topology no size met both at 1.08 V, and
the sizes in use keep every binding row met.

The rows on the sizes in use are the following, from ``signoff sim
signoff/ribstrand.toml BENCH --schematic`` for each bench, run on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Where
     - Limit
   * - gm_rs
     - 0.956, range to 1.002
     - ss_bcs, 125 C
     - 0.85 to 1.15
   * - nominal_low, nominal_high
     - 9.880 uA, 9.888 uA
     - tt, 27 C
     - 9.5 to 10.5 uA
   * - supply
     - 2.63 %
     - ss_bcs, 125 C
     - at most 3 %
   * - startup_ramp
     - 3.56 us
     - ss_wcs, 125 C, 1 us ramp
     - at most 10 us
   * - startup_zero
     - 4.60 us
     - ff_wcs, 125 C
     - at most 10 us
   * - startup_leg
     - 0.0062 %
     - ff_wcs, 125 C
     - at most 1 %
   * - compliance
     - 1.76 %
     - ff_bcs, 125 C
     - at most 2 %
   * - mismatch, worst of eight
     - 1.177 % at ISRC2
     - tt, 40 samples
     - at most 1.333 %
   * - supply_current, stretch
     - 52.5 uA
     - ss_bcs, 125 C
     - at most 60 uA
   * - source_compliance, project
     - 0.22 %
     - ss_bcs, 125 C
     - at most 2 %
   * - core_margin, project
     - 17.8 mV
     - ff_wcs, 125 C, 1.08 V
     - at least 50 mV

Three trial sizes near those in use, with nMOS cascode units of 80u x 2u or 72u x 2u in
4 fingers, each lost one startup run at -40 C to a time step too small at ND2. The
startup bench's tighter tolerance of section 5 came after the same failure at fs, -40 C
and the 10 us ramp on the sizes in use.

7 Output banks and start-up stacks
==================================

The cascode primitive draws a stack with a width, length and finger count for each
level. Levels of one finger width and count share one diffusion finger by finger, and
other levels stand as two devices side by side, joined by a Metal2 jog. The middle node
can be a port. A bank is one row of stack fingers, each given its output, with a dummy
finger at each end whose gates and strips are tied to the source net. Each output has a
Metal2 track of its own over the fingers, so a finger must be wide enough for one track
more than it has outputs (3.8 um for the sinks' six tracks).

The sink and source banks are ordered D 1 2 3 4 R 4 3 2 1 D, each half two mirrored
pairs of fingers that share their drain strip, so that every output has the
reference's centroid (finding R12). The placement check judges each output's centroid
against the reference's and the dummies at both ends.

The banks and stacks at the sizes in use, each drawn alone in its ring, passed the
kit's DRC and LVS through ``signoff run`` with ``--only drc,lvs`` on a configuration
outside the repository, run on 2026-12-25. Two rule failures came up first and are
fixed in the drawing. Tracks over one strip were short of Metal2's least area, and
contacts and vias snapped one at a time to the 5 nm grid came 5 nm too close. Measured
to the outer edge of its ring in the built cgm_bias, the sink bank is 534.9 um by 8.4 um
(4,496 um2), and the source bank 192.9 um by 15.2 um (2,935 um2), from ``make views``
(section 8.2). The signed-off test cells cascode_apart (unequal levels, middle out) and
bank (a pMOS bank D 1 1 2 2 R R 2 2 1 1 D) hold both drawings in CI.

8 Layout and extracted rows
===========================

8.1 Floorplan
-------------

ribstrand/layout/cgm_bias.py places every part of the cell as an instance of a cell drawn
by the primitives' generators, named ``part_`` and the part's name, each inside its own guard
ring. The cell generator places no PCell itself. Three rows of nMOS parts stand above the
VSS rail, the sink bank at the bottom, the core cascodes, the three start-up stacks and the
nMOS copy above it, and the core pair MN1:MN2 with Rs on top. The three leg
resistors stand in a column at the right, turned so that their bodies lie along x. A
channel of Metal3 tracks, one for each inner net and output, runs across the cell above
the nMOS rows, and the pMOS row of the source bank, the mirror MP3:MP4, its cascodes and
the pMOS copy stands above the channel, under the VDD rail. VDD and VSS run on Metal3
2.5 um wide along the top and bottom edges. Each part's pins reach the channel through
Metal4 drops, and every output leaves on its own track at the right edge. Every port and
every labelled inner net is labelled on metal in the top cell. The picture below is
doc/cgm_bias.png, drawn by KLayout from the built GDS with ``make views``. It shows the cell
resized for mismatch (section 14.8), whose floorplan is the one described here.

.. image:: cgm_bias.png
   :width: 100%

8.2 Area
--------

The cell is 620.36 um by 112.74 um, 69,939 um2, against the area stretch row's 20,000 um2.
The regions of the floorplan tile the cell's bounding box exactly, as the following table
gives them, from ``make views`` (python -m ribstrand.views.area) run on 2026-12-25 on the
sizes in use. Before the nMOS copy was widened (section 9.3) it stood in the first row,
and the cell was 655.42 um by 112.74 um, 73,892 um2. A
row's area is the bounding box of its parts' rings, and the channel's that of its Metal3
tracks. The rest is the edges, the gaps between regions, the Metal4 drops outside the
rings, and the room right of the pMOS row.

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
     - sinks
     - 4,496 um2
     - 6.4 %
   * - nMOS row 2
     - core_cascodes, startup_pull, startup_lift, startup_cascodes, n_copy
     - 7,002 um2
     - 10.0 %
   * - nMOS row 3
     - core, rs
     - 9,051 um2
     - 12.9 %
   * - Resistor column
     - r_source_leg, r_sink_leg, r_star
     - 4,783 um2
     - 6.8 %
   * - Metal3 channel
     - 22 tracks
     - 9,561 um2
     - 13.7 %
   * - pMOS row
     - sources, mirror, mirror_cascodes, p_copy
     - 9,366 um2
     - 13.4 %
   * - VDD rail
     - 
     - 1,551 um2
     - 2.2 %
   * - Rest
     - 
     - 22,579 um2
     - 32.3 %

The parts' rings hold 28,776 um2, 41.1 % of the cell. Shortening Rs from 8.9u to 8.65u
a segment took about 10 um2 from its ring and left the area of every region as it was, by
the same command run again on 2026-12-25 with Rs at 8.65u. The largest are the core pair at
8,267 um2, the sink bank at 4,496 um2 and the source bank at 2,935 um2. The sink bank's
36 fingers of 4.565u in one row make it 535 um long, and that length sets the width of
the cell, so the pMOS row above it leaves about 6,800 um2 empty at its right. Folding the
banks into two rows each would shorten the cell, and is the first step toward the area
stretch row, which is missed.

8.3 Own checks on the cell
--------------------------

``make checks`` was run on the built cell on 2026-12-25. The placement check found the
four pairs and both banks by their instances and passed each. The pairs are told apart by
their drain nets, since the two devices of each share one gate net, and every centroid of
a pair or bank output lay on its reference's to 0.0000 um. The ring check found 166 nMOS
gates inside 11 closed p+ rings and 158 pMOS gates inside 4 closed n+ rings, with every
drawn ring closed and carrying its implant all round. The LU.b script read 20 N+ areas and
11 substrate ties, the worst point 9.49 um from a tie.

8.4 Rows on the extracted netlist
---------------------------------

``signoff run signoff/ribstrand.toml`` checks the cell in the kit's DRC and in LVS by
Magic and netgen, extracts it with Magic, and judges every row on the extracted netlist.
This section holds the runs made before the nMOS copy was widened, and section 9 gives
every row on the sizes in use. The runs of this section were C-only. signoff then
extracted the cell with wiring capacitance only, 3,389 fF in all, and no wiring
resistance, and every extracted figure of sections 8.4 to 8.6 comes from such a netlist.
The project now extracts every test cell with wiring resistance as well (section 9.1). In the run of ``make test`` on 2026-12-25 the cell had no DRC error, its 215 devices and 10 ports matched in
LVS, the spec check took 360 s, and the run ended in SIGNOFF PASS. The worst figure of
each row is given in the following table beside the schematic's, from ``signoff run
signoff/ribstrand.toml --only spec -v`` and ``signoff sim signoff/ribstrand.toml BENCH
--schematic``, both run on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
     - Limit
   * - gm_rs
     - 0.956 at ss_bcs, 125 C
     - 0.956 at ss_bcs, 125 C
     - 0.85 to 1.15
   * - nominal_low, nominal_high
     - 9.880 uA, 9.888 uA at tt, 27 C
     - 9.880 uA, 9.889 uA at tt, 27 C
     - 9.5 to 10.5 uA
   * - supply
     - 2.63 % at ss_bcs, 125 C
     - 2.63 % at ss_bcs, 125 C
     - at most 3 %
   * - startup_ramp
     - 3.56 us at ss_wcs, 125 C, 1 us ramp
     - 3.71 us at ss_wcs, 125 C, 1 us ramp
     - at most 10 us
   * - startup_zero
     - 4.60 us at ff_wcs, 125 C
     - 4.76 us at ss_wcs, 125 C
     - at most 10 us
   * - startup_leg
     - 0.0062 % at ff_wcs, 125 C
     - 0.0062 % at ff_wcs, 125 C
     - at most 1 %
   * - compliance
     - 1.76 % at ff_bcs, 125 C
     - 1.76 % at ff_bcs, 125 C
     - at most 2 %
   * - mismatch, worst sink
     - 0.816 % at ISNK4
     - 0.900 % at ISNK1
     - at most 1.333 %
   * - mismatch, worst source
     - 1.177 % at ISRC2
     - 1.090 % at ISRC4
     - at most 1.333 %
   * - supply_current, stretch
     - 52.5 uA at ss_bcs, 125 C
     - 52.5 uA at ss_bcs, 125 C
     - at most 60 uA
   * - source_compliance, project
     - 0.22 % at ss_bcs, 125 C
     - 0.22 % at ss_bcs, 125 C
     - at most 2 %
   * - core_margin, project
     - 17.8 mV at ff_wcs, 125 C, 1.08 V
     - 17.8 mV at ff_wcs, 125 C, 1.08 V
     - at least 50 mV

Every binding row is met on the extracted netlist. The start-up rows move most, by about
0.15 us, as the wiring capacitance of the channel and drops is charged. The mismatch
figures are 40 samples with fixed seeds, and the extracted netlist holds each finger as a
device of its own with its own draw, so the two columns are different samples of one
spread rather than a shift. The 300-sample extracted run was not made at these sizes, and
section 9 gives it on the sizes in use.

The first full run lost one startup run of 84 on the extracted netlist, at ss_wcs, -40 C
and the 10 us ramp, to a time step too small at ND2 about 6.8 us into the ramp. On a copy
of that run, a largest step of 50 ns, gmin of 1e-15 and trtol of 1 each let it finish, and
maxord of 2 did not. The startup bench now holds its step to 50 ns, which moved the
schematic's worst startup_ramp from 3.56 us to 3.555 us and doubled the bench's time.

8.5 Replicas on the extracted netlist
-------------------------------------

The op bench reads gm_rs and the core margins from replicas on the labelled nets, since
signoff renumbers the extracted devices. To show that the replicas read the extracted
cell, a deck in a scratch folder outside the repository took the op run of tt, 27 C and
1.2 V from ``signoff run signoff/ribstrand.toml --only spec`` of 2026-12-25 and probed the
extracted devices directly, the 4 fingers of MN1 found by their nets ND1, VBN and VSS,
and the 16 fingers of MN2 by ND2, VBN and NS. That run was C-only, and the comparison has
not been made again on the netlist with wiring resistance, where the wiring inside NS
lies between the fingers of MN2 and Rs (section 9.4). The following table compares the
two.

.. list-table::
   :header-rows: 1

   * - Figure
     - Replica
     - Extracted devices
   * - gm of MN1
     - 128.937 uS
     - 128.937 uS
   * - Current of MN2
     - 9.94717 uA
     - 9.94723 uA
   * - gm_rs
     - 0.979087
     - 0.979081

The replicas agree with the extracted devices to 6 ppm. The op bench takes their sizes
and MN2's unit count from DESIGN through benches/replicas.sp, which ``make cells`` writes,
so under mirror_2x its MN2 replica has two units, as the cell's MN2 has. On the patched
copy's schematic at tt, 27 C and 1.2 V, the bench reads gm_rs of 0.61594 and the device
probe reads 0.61594, and tests/test_replicas.py holds the two within 0.5 %. With the
four hand-typed units of before, the bench read 0.308 at that point. Section 8.6 gives
the faults check's figure with the written replicas.

8.6 Faults on the layout
------------------------

The faults mirror_2x and startup_open patch both views, so that a copy under either fault
still passes LVS and fails its row on the extracted netlist. Each patch was applied to a
copy of the project outside the repository on 2026-12-25, built with ``make cells
layouts``, and checked with ``signoff run signoff/ribstrand.toml --only lvs,pex -v``. The
results are the following.

.. list-table::
   :header-rows: 1

   * - Fault
     - LVS of cgm_bias on the copy
     - Row failed in the faults check
   * - mirror_2x
     - 213 devices and 10 ports match
     - gm_rs, 0.546 at ss_bcs, 125 C
   * - startup_open
     - 215 devices and 10 ports match
     - startup_zero, 60 us at tt, -40 C

The failed rows are from the faults check of ``signoff run signoff/ribstrand.toml -v``
on 2026-12-25, a C-only run. The gm_rs figure is from ``signoff run signoff/ribstrand.toml --only faults
-v``, stopped once mirror_2x had run, with the written replicas, which read 0.546 to 0.783
over every corner and temperature. The four hand-typed units of before read 0.273. ring_deleted draws cgm_bias's core pair without its p+ ring, and the ring
check finds the pair's gates outside every closed ring. dummy_removed leaves one dummy out
of every common-centroid pair, the core pair of cgm_bias among them, and the placement
check finds it.

On the netlist with wiring resistance and capacitance, with Rs at 8.65u, the faults check
of ``signoff run signoff/ribstrand.toml -v`` on 2026-12-25 passed 5 of 5. mirror_2x failed
gm_rs at 0.550 at ss_bcs and 125 C, and startup_open failed startup_zero at 60 us at tt and
-40 C. The same check with Rs at 8.9u passed 4 of 5, as section 9.4 gives.

9 Extracted characterisation
============================

9.1 Runs
--------

Every bench of cgm_bias was run on the sizes in use on 2026-12-25, on the schematic and on
two extracted netlists, both written by Magic through signoff. The first was C-only, with
wiring capacitance (3,435 fF in all, 858 capacitors) and no wiring resistance. It is the
netlist that ``signoff extract signoff/ribstrand.toml cgm_bias`` then wrote, which held the
same 358 devices and 858 capacitors with the same total. The second holds wiring
resistance and capacitance, which the sign-off configuration now asks for with
parasitics = "rc", and every simulation solves it with ngspice's KLU solver. The netlist
of the extracted set with R and C holds the same 358 devices, 2,176 capacitors of 3,434 fF
in all and 1,804 wiring resistors, counted in the netlist that the run wrote.

The schematic and C-only runs had Rs at 8 segments of 2.5u x 8.9u and the earlier restart
bench, which set the zero-current state by .ic. The runs with R and C have Rs at 8.65u a
segment (section 9.4) and the restart bench in use, which forces that state through bench
switches until the release and runs at a relative tolerance of 1e-4. The runs are the
following. The wall times of the schematic and C-only runs are not on record. Each ngspice
run is one thread, on a machine shared with other work.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Date
     - Wall time
   * - Schematic
     - ``signoff sim signoff/ribstrand.toml op supply compliance startup restart mc --schematic -j 4``
     - 2026-12-25
     - not recorded
   * - Schematic, 300 samples
     - ``signoff sim signoff/ribstrand.toml mc --schematic --samples 300 -j 4``
     - 2026-12-25
     - not recorded
   * - Extracted, C only
     - ``signoff sim signoff/ribstrand.toml op supply compliance startup restart mc -j 4``
     - 2026-12-25
     - not recorded
   * - Extracted 300, C only
     - ``signoff sim signoff/ribstrand.toml mc --samples 300 -j 7``
     - 2026-12-25
     - not recorded
   * - Extracted, R and C
     - ``signoff sim signoff/ribstrand.toml op supply compliance startup restart mc -j 7 --out build/char_rc``
     - 2026-12-25
     - 8 min 49 s
   * - Extracted 300, R and C
     - ``signoff sim signoff/ribstrand.toml mc --samples 300 -j 7 --out build/char_rc300``
     - 2026-12-25
     - 1 min 33 s

Each bench ran at the 7 corners and at -40, 27 and 125 C, startup with the 1, 10, 100 and
1000 us ramps, and op also at 1.08 and 1.32 V. mc ran at tt with signoff's fixed seeds.

The spec check of ``signoff run signoff/ribstrand.toml`` runs the same benches and the ring
study. With R and C and Rs at 8.65u it took 1,072 s in ``signoff run
signoff/ribstrand.toml -v`` on 2026-12-25, whose whole run took 19 min 47 s, against 687 s
for the spec check of the last C-only run of ``signoff run signoff/ribstrand.toml``, with Rs
at 8.9u. With R and C and Rs at 8.9u it took 819 s (section 9.4). Each time is that of one
run on the shared machine, so the three compare only roughly.

9.2 Rows
--------

The worst figure of each row and where it lies are given in the following table, for the
schematic and the C-only netlist with Rs at 8.9u, and for the netlist with R and C with Rs
at 8.65u. The last column is the extracted set and the extracted 300 with R and C. The
spec check of the run with R and C above printed the same worst figure for every row, to
the digits given here.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic, Rs 8.9u
     - Extracted, C only, Rs 8.9u
     - Extracted, R and C, Rs 8.65u
     - Limit
   * - gm_rs
     - 0.9561 at ss_bcs, 125 C
     - 0.9561 at ss_bcs, 125 C
     - 0.9664 at ss_bcs, 125 C
     - 0.85 to 1.15
   * - nominal_low
     - 9.884 uA at tt, 27 C
     - 9.884 uA at tt, 27 C
     - 9.867 uA at tt, 27 C
     - at least 9.5 uA
   * - nominal_high
     - 9.998 uA at tt, 27 C
     - 9.998 uA at tt, 27 C
     - 10.223 uA at tt, 27 C
     - at most 10.5 uA
   * - supply
     - 2.324 % at ss_bcs, 125 C
     - 2.323 % at ss_bcs, 125 C
     - 2.634 % at ss_bcs, 125 C
     - at most 3 %
   * - startup_ramp
     - 4.17 us at ff_wcs, 125 C, 1 us ramp
     - 4.33 us at ff_wcs, 125 C, 1 us ramp
     - 4.31 us at ff_wcs, 125 C, 1 us ramp
     - at most 10 us
   * - startup_zero
     - 5.32 us at ff_wcs, 125 C
     - 5.50 us at ff_wcs, 125 C
     - 5.49 us at ff_wcs, 125 C
     - at most 10 us
   * - startup_leg
     - 0.0063 % at ff_wcs, 125 C
     - 0.0063 % at ff_wcs, 125 C
     - 0.0059 % at ff_wcs, 125 C
     - at most 1 %
   * - compliance
     - 1.753 % at ff_bcs, 125 C
     - 1.753 % at ff_bcs, 125 C
     - 1.891 % at ff_bcs, 125 C
     - at most 2 %
   * - mismatch, worst sink, 40 samples
     - 1.004 % at ISNK1
     - 0.952 % at ISNK2
     - 0.946 % at ISNK4
     - at most 1.333 %
   * - mismatch, worst source, 40 samples
     - 1.033 % at ISRC2
     - 1.029 % at ISRC4
     - 1.029 % at ISRC4
     - at most 1.333 %
   * - mismatch, sinks, 300 samples
     - 0.856 to 0.891 %
     - 0.838 to 0.891 %
     - 0.829 to 0.882 %
     - budget 1.0 %
   * - mismatch, sources, 300 samples
     - 0.875 to 0.921 %
     - 0.928 to 0.945 %
     - 0.929 to 0.944 %
     - budget 1.0 %
   * - supply_current, stretch
     - 52.38 uA at ss_bcs, 125 C
     - 52.38 uA at ss_bcs, 125 C
     - 52.55 uA at ss_bcs, 125 C
     - at most 60 uA
   * - source_compliance, project
     - 0.217 % at fs, 125 C
     - 0.204 % at ss_bcs, 125 C
     - 0.248 % at ss_bcs, 125 C
     - at most 2 %
   * - core_margin, project
     - 17.7 mV at ff_wcs, 125 C, 1.08 V
     - 17.7 mV at ff_wcs, 125 C, 1.08 V
     - 17.5 mV at ff_wcs, 125 C, 1.08 V
     - at least 50 mV

Every binding row holds on both extracted netlists, and every output holds the 1.0 % budget
of Ribstrand architecture, section 2.1, in both 300-sample extracted runs. On the C-only
netlist the DC rows move from the schematic's by at most 0.013 points, in
source_compliance, well under a tenth of any margin, since that extraction adds no wiring
resistance and only the devices' source and drain areas differ from the schematic's. Its
start-up rows slow by 0.16 us and 0.18 us, under a tenth of their margin of about 5 us, as
the wiring capacitance is charged with the bias nets.

Only the 40-sample mismatch figures move by more than a tenth of their margin on the C-only
netlist, the worst sink by 0.05 % and ISNK1 alone by 0.12 %. No parasitic moves them. The
extracted netlist holds each finger as a device of its own, 358 in all, where the
schematic holds one device for each instance, so the fixed seeds draw other samples. The
300-sample figures of the two netlists agree to 0.05 %, within the spread that 300 samples
leave. The netlist with R and C holds the same 358 devices, and each output's sigma over
mean lies within about 0.01 % of the C-only figure in both the 40-sample and the 300-sample
run.

With R and C, the outputs of a kind no longer carry one current. At tt and 27 C in the
extracted set, ISNK1 to ISNK4 read 9.867, 9.878, 9.902 and 9.938 uA, and ISRC1 to ISRC4
10.187, 10.192, 10.204 and 10.223 uA, against 9.884 uA for every sink and 9.998 uA for
every source on the C-only netlist. Within each bank the current rises toward the
reference, which points to the wiring of the bank's shared source rail, though no run has
separated that term. nominal_high is 0.277 uA from its limit, where it was 0.502 uA.
compliance rose by 0.138 points to 1.891 %, 0.109 % from its limit. supply rose by 0.311
points and gm_rs by 0.010, and the start-up rows and core_margin moved by about 0.02 us and
0.2 mV.

9.3 Mismatch margin
-------------------

The 300-sample schematic run of section 4 left every source at 1.06 to 1.08 %, past the
1.0 % budget, with the nMOS copy that feeds the source leg as the largest term of the
sources' extra stage. The copy was widened from 2 fingers of 4.565u x 12u to 4 fingers of
4.565u x 28u, four times its gate area at about the same current. Its length was found by
the op bench at tt and 27 C, where 24u gave sources of 11.37 uA, 28u gave 10.00 uA and 30u
9.43 uA, against sinks of 9.86 to 9.92 uA. The longer copy no longer fitted beside the
sink bank without widening the cell by 93 um, so it moved to the second nMOS row, and the
cell shrank from 73,892 um2 to 69,939 um2. The 300-sample runs before and after, all on
2026-12-25, are the following. Every extracted run but the last is C-only, and every run but
the last has Rs at 8.9u.

.. list-table::
   :header-rows: 1

   * - Run
     - Sinks
     - Sources
   * - Schematic, 2 fingers of 12u
     - 0.83 to 0.87 %
     - 1.06 to 1.08 %
   * - Extracted, 2 fingers of 12u
     - 0.835 to 0.850 %
     - 1.007 to 1.029 %
   * - Schematic, 4 fingers of 28u
     - 0.856 to 0.891 %
     - 0.875 to 0.921 %
   * - Extracted, 4 fingers of 28u
     - 0.838 to 0.891 %
     - 0.928 to 0.945 %
   * - Extracted with R and C, 4 fingers of 28u, Rs 8.65u
     - 0.829 to 0.882 %
     - 0.929 to 0.944 %

The wider copy is kept, since every output is under 1.0 % in both extracted runs of its
size and every other row is still met. The start-up rows were its cost. The larger gate of
the copy loads VBNO and VBNC, and the slowest start moved from ss_wcs to ff_wcs, 125 C,
from 3.71 to 4.33 us with the 1 us ramp and from 4.76 to 5.50 us from zero, on the C-only
netlist.

9.4 Rs for the wiring resistance
--------------------------------

With wiring resistance in the extraction and Rs at 8 segments of 2.5u x 8.9u, the cell
failed nominal_low. ``signoff run signoff/ribstrand.toml -v`` on 2026-12-25 read 9.464 uA
in ISNK1 at tt and 27 C, against at least 9.5 uA, and its spec check took 819 s. A nodal
reduction of the extracted resistors of NS in that run puts about 170 ohm of wiring in
series with Rs, about 109 ohm of it from the NS track of the channel to the head of Rs and
about 43 ohm within the sources of the core pair. The current in Rs at tt and 27 C was
9.606 uA in that run, against 9.947 uA in the datasheet tt run on the C-only netlist. The
wiring in series acts as a longer Rs, and a constant-gm current goes as 1 / Rs^2.

Rs was shortened to 8 segments of 2.5u x 8.65u. ``signoff run signoff/ribstrand.toml -v``
on 2026-12-25 then ended in SIGNOFF OPEN with every binding row of the first release met,
its spec check taking 1,072 s and the whole run 19 min 47 s. Its faults check passed 5 of
5. The rows before and after are the following, from those two runs, at tt and 27 C for
the nominal rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Rs 8.9u
     - Rs 8.65u
     - Limit
   * - nominal_low
     - 9.464 uA, failed
     - 9.867 uA
     - at least 9.5 uA
   * - nominal_high
     - 9.829 uA
     - 10.223 uA
     - at most 10.5 uA
   * - gm_rs
     - 0.9666 at ss_bcs, 125 C
     - 0.9664 at ss_bcs, 125 C
     - 0.85 to 1.15
   * - supply
     - 2.595 % at ff_wcs, -40 C
     - 2.634 % at ss_bcs, 125 C
     - at most 3 %
   * - compliance
     - 1.728 % at ff_bcs, 125 C
     - 1.891 % at ff_bcs, 125 C
     - at most 2 %
   * - core_margin, project
     - 15.3 mV at ff_wcs, 125 C, 1.08 V
     - 17.5 mV at ff_wcs, 125 C, 1.08 V
     - at least 50 mV

The current in Rs at tt and 27 C is 10.011 uA with Rs at 8.65u, in the extracted set with
R and C. The shorter Rs raised the outputs by about 4 %, and nominal_low and nominal_high
now stand 0.367 uA and 0.277 uA inside their limits.

In the run with Rs at 8.9u the faults check also passed only 4 of 5. Under startup_open,
the restart bench at tt and 27 C stopped on a time step too small 50 us into its transient,
so startup_zero had no value there and the fault was not shown to fail it. The restart
bench now runs at a relative tolerance of 1e-4, and in the run with Rs at 8.65u
startup_open failed startup_zero at 60 us at tt and -40 C.

10 Ring study
=============

10.1 Runs
---------

The ring bench runs a five-stage current-starved inverter ring at schematic level, each
stage loaded by a kit MIM capacitor of 2.53 um x 2.53 um (10.0 fF) besides the next
stage's gates. Its current enters a pMOS diode, whose copy feeds an nMOS diode, and both
starve every stage. The ring is fed once from ISNK1 of the extracted cgm_bias, and once
from one rppd of 1u x 328u into an nMOS diode, copied 1:1, which gives 10.0 uA at tt and
27 C. The figures below come from ``signoff sim signoff/ribstrand.toml ring -j 7``, run on
2026-12-25, which made the 42 runs at the 7 corners and -40, 27 and 125 C at 1.2 V for each
corner's command. That run fed the ring from the C-only netlist with Rs at 8.9u, and section
10.2 gives the figures of the netlist with R and C beside its own. These runs were joint
transients of the ring and the cell. Since the budget repair the study runs in the hand-off
form of section 10.5, once, at tt.

10.2 Results
------------

The frequencies in MHz are given in the following table, each feed at the three
temperatures.

.. list-table::
   :header-rows: 1

   * - Corner
     - cgm_bias, -40 C
     - cgm_bias, 27 C
     - cgm_bias, 125 C
     - Resistor, -40 C
     - Resistor, 27 C
     - Resistor, 125 C
   * - tt
     - 92.75
     - 128.47
     - 198.10
     - 124.83
     - 129.90
     - 133.94
   * - ss_wcs
     - 77.48
     - 106.95
     - 164.52
     - 98.78
     - 105.13
     - 113.24
   * - ff_bcs
     - 107.48
     - 150.49
     - 234.00
     - 153.11
     - 155.00
     - 153.53
   * - ss_bcs
     - 99.42
     - 137.24
     - 205.97
     - 114.30
     - 121.16
     - 130.17
   * - ff_wcs
     - 81.12
     - 112.56
     - 175.75
     - 130.55
     - 131.84
     - 130.14
   * - sf
     - 92.82
     - 128.13
     - 197.21
     - 121.18
     - 125.93
     - 129.38
   * - fs
     - 92.54
     - 128.50
     - 198.12
     - 128.25
     - 133.39
     - 138.00

On cgm_bias the ring spreads by 1.218 of its frequency at tt and 27 C, from 77.48 MHz at
ss_wcs and -40 C to 234.00 MHz at ff_bcs and 125 C. On the resistor it spreads by 0.433,
from 98.78 MHz at ss_wcs and -40 C to 155.00 MHz at ff_bcs and 27 C. ring.spread_gain is
0.433 / 1.218 = 0.355, under the stretch row's 1.0. The ring spreads about three times
more on cgm_bias than on a plain resistor, so for this ring cgm_bias makes the drift
worse, and the row is missed.

The spec check of ``signoff run signoff/ribstrand.toml -v`` on 2026-12-25, with R and C and
Rs at 8.65u, made the same 42 runs. On cgm_bias the ring spread by 1.211, from 77.52 MHz at
ss_wcs and -40 C to 232.89 MHz at ff_bcs and 125 C, and on the resistor by 0.433 as before,
so ring.spread_gain read 0.357. Its frequencies at the other points are not tabled here.

10.3 Why it spreads
-------------------

A current-starved stage slews its load over the swing at the starving current, so its
delay goes as C V / I and the frequency follows the feed. Across all 42 runs the frequency
over the feed current stays between 11.3 and 13.3 MHz/uA, and the spread of each ring is
very nearly that of its current. The cgm_bias feed runs from 6.20 uA at ff_wcs and -40 C
to 18.24 uA at ss_bcs and 125 C. A constant-gm current goes as 1 / (mu Rs^2), and the
mobility falls with temperature, so the current doubles from -40 to 125 C at every corner,
and Rs at its bcs and wcs ends moves it further. The resistor's current is (VDD - VGS) / R,
from 8.38 to 11.82 uA, which moves only with R and a little with the diode's VGS. The
ring's own devices add less, the ratio of frequency to current falling by about a tenth
at the ss corners.

At tt and 27 C on the resistor feed, 9.996 uA gives 129.9 MHz. The form f = I / (N C V),
with N = 5 stages, V = 1.2 V and the MIM's 10.0 fF alone, gives 166.6 MHz, 28 % high. Each
node also carries 3.46 fF of the next stage's gates, its own drain junctions and its
overlaps, read from the kit model's operating point, and with 13.46 fF the form gives
123.7 MHz, 5 % below the run. tests/test_ring_bench.py holds the run to this form within
15 %, which a factor of 2 in the current, the load or the stage count would fail.

10.4 A delay that follows cgm_bias
----------------------------------

The gain is under 1, so one further run shows which delay cell would follow cgm_bias. The
cell holds gm of a device at MN1's current density constant, gm1 x Rs = gm_rs from 0.956
to 1.002, so a stage whose delay is C / gm of such a device follows only Rs and C. The deck
benches/ring_gm.sp is a differential ring of four stages with one crossing. Each stage is
a pMOS pair of 8u x 0.5u on a tail copied 1:1 from the feed, and each side is loaded by an
nMOS diode of 2.8u x 2u, an nMOS of 0.56u x 2u cross-coupled from the other side, and a kit
MIM of 8.1u x 8.1u (99.7 fF). At balance the diode and its cross device carry half the
tail, 5 uA on 3.36u x 2u, which is MN1's width over length for each microampere. Each
output node carries about 156 fF in all.

The ring was run once outside CI on 2026-12-25, with the same feeds, corners and
temperatures as the ring bench, by ``python3 benches/ring.py --ring benches/ring_gm.sp``
with SIGNOFF_NETLIST set to the netlist of ``signoff extract signoff/ribstrand.toml
cgm_bias``, then C-only with Rs at 8.9u, and a header file made for this run in the form that signoff gives the bench. The
row ring_spread and the ring bench are unchanged. The frequencies in MHz are the
following.

.. list-table::
   :header-rows: 1

   * - Corner
     - cgm_bias, -40 C
     - cgm_bias, 27 C
     - cgm_bias, 125 C
     - Resistor, -40 C
     - Resistor, 27 C
     - Resistor, 125 C
   * - tt
     - 34.75
     - 34.09
     - 35.89
     - 41.63
     - 34.31
     - 28.04
   * - ss_wcs
     - 34.21
     - 32.80
     - 32.69
     - 39.60
     - 32.43
     - 25.51
   * - ff_bcs
     - 35.28
     - 35.98
     - 40.04
     - 43.65
     - 36.62
     - 31.35
   * - ss_bcs
     - 39.78
     - 38.33
     - 38.13
     - 43.25
     - 35.44
     - 27.93
   * - ff_wcs
     - 29.81
     - 30.23
     - 33.84
     - 39.63
     - 33.21
     - 28.60
   * - sf
     - 35.89
     - 34.86
     - 35.82
     - 41.99
     - 34.48
     - 27.58
   * - fs
     - 33.52
     - 33.33
     - 36.05
     - 41.19
     - 34.12
     - 28.60

On cgm_bias this ring spreads by 0.300, from 29.81 MHz at ff_wcs and -40 C to 40.04 MHz at
ff_bcs and 125 C, and on the resistor by 0.529, so its gain would be 1.763. Its frequency
on cgm_bias follows the resistor corner, fast at bcs and slow at wcs, as gm = gm_rs / Rs
predicts, and moves by at most 14 % with temperature at any corner. On the resistor feed the load's gm follows a
current that hardly changes while the mobility falls, so the ring slows by a third from
-40 to 125 C.

At tt and 27 C on the cgm_bias feed, the operating point gives a load conductance of
45.11 uS (the diode's 52.00 uS and the output conductances, less the cross device's
9.66 uS) on 155.9 fF. Four poles turning 45 degrees each give f = g / (2 pi C) = 46.05 MHz,
against 34.09 MHz in the run, 26 % below, which the large swing of the pairs probably
explains and no run has measured. tests/test_ring_bench.py holds the run to this estimate
within 35 %, which a factor of 2 in g or C would fail. Two other loads were tried at three
points each. A cross device of half the diode's width switched the whole tail, and the
delay then followed the current, and a diode alone left too little gain to oscillate.

So the platform group's ring VCOs and timers would follow cgm_bias only if their delay is
set by C / gm of devices at MN1's current density. A current-starved inverter, whose delay
goes as C V / I, spreads about three times more on cgm_bias than on a plain resistor.

10.5 Hand-off form
------------------

A joint transient of the ring and the rc-extracted cgm_bias costs 23 to 56 CPU s a run, so
the ring study now takes the hand-off form of Ribstrand architecture, section 16. At each
corner and temperature, benches/ring_input.sp runs one operating point of the extracted
cgm_bias with ISNK1 on the ring's pMOS diode through Vfeed, and prints ISNK1's current and
voltage. The ring alone, benches/ring.sp, then runs on an ideal current of that value, which
benches/ring_handoff.sp draws out of node feed as a bench stimulus. The resistor feed is
unchanged. benches/ring.py still holds V(ISNK1) within 0.35 to 0.95 V. It fails a point
whose operating point did not converge, printed no current or gave a current that is not
positive, and a point where the ring's diode on the handed current sits more than 1 mV from
ISNK1's voltage.

Both forms were run on 2026-12-26 on the rc-extracted netlist of the cell with power-down.
The joint runs come from ``signoff sim signoff/ribstrand.toml ring --corner tt -j 1 --out
build/ring_joint`` with benches/ring.py of commit c4a1ba4, and the hand-off runs from the
same command with ``--out build/ring_handoff`` in the hand-off form. Each made the 7 corners
at -40, 27 and 125 C at 1.2 V. The ring's frequencies on cgm_bias are given in the
following table, with the hand-off's difference from the joint run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Joint (MHz)
     - Hand-off (MHz)
     - Difference (%)
   * - tt
     - -40
     - 91.977
     - 92.046
     - +0.076
   * - tt
     - 27
     - 127.534
     - 127.613
     - +0.062
   * - tt
     - 125
     - 197.436
     - 197.492
     - +0.028
   * - ss_wcs
     - -40
     - 77.210
     - 77.283
     - +0.095
   * - ss_wcs
     - 27
     - 106.630
     - 106.715
     - +0.080
   * - ss_wcs
     - 125
     - 164.663
     - 164.754
     - +0.055
   * - ff_bcs
     - -40
     - 105.901
     - 105.994
     - +0.088
   * - ff_bcs
     - 27
     - 148.457
     - 148.527
     - +0.047
   * - ff_bcs
     - 125
     - 231.921
     - 231.913
     - -0.003
   * - ss_bcs
     - -40
     - 98.217
     - 98.312
     - +0.097
   * - ss_bcs
     - 27
     - 135.703
     - 135.823
     - +0.088
   * - ss_bcs
     - 125
     - 204.361
     - 204.484
     - +0.060
   * - ff_wcs
     - -40
     - 80.717
     - 80.804
     - +0.108
   * - ff_wcs
     - 27
     - 112.169
     - 112.243
     - +0.066
   * - ff_wcs
     - 125
     - 176.288
     - 176.291
     - +0.002
   * - sf
     - -40
     - 92.079
     - 92.145
     - +0.072
   * - sf
     - 27
     - 127.214
     - 127.294
     - +0.063
   * - sf
     - 125
     - 196.518
     - 196.589
     - +0.036
   * - fs
     - -40
     - 91.744
     - 91.817
     - +0.079
   * - fs
     - 27
     - 127.538
     - 127.615
     - +0.060
   * - fs
     - 125
     - 197.484
     - 197.521
     - +0.019

Every frequency agrees within 0.11 %, the worst being +0.108 % at ff_wcs and -40 C, inside
the 0.5 % of Ribstrand architecture, section 16, so the ring study keeps the hand-off form.
ISNK1's current is the same to six digits in both forms at all 21 points. The hand-off reads
faster at 20 of the 21 points, by 0.07 to 0.11 % at -40 C and by at most 0.06 % at 125 C.
The ideal source lacks ISNK1's output conductance and the capacitance of its output net on
VBP, which is the likely cause. No run has traced it further.

The spreads and the gain of both forms are the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Joint
     - Hand-off
   * - spread_cgm
     - 1.2131
     - 1.2117
   * - spread_fixed
     - 0.4328
     - 0.4328
   * - spread_gain
     - 0.3567
     - 0.3571

In both forms the ring on cgm_bias is slowest at ss_wcs and -40 C and fastest at ff_bcs and
125 C. Its spread falls by 0.11 %, as the slowest point reads 0.095 % faster and the point
at tt and 27 C 0.062 % faster, while the fastest point moves by 0.003 %. The resistor feed's
21 runs are the same decks in both forms and gave the same figures to six digits.

The CPU seconds are the user and system time of each ngspice process, which /usr/bin/time
recorded around ngspice in both commands, and they are given in the following table.

.. list-table::
   :header-rows: 1

   * - Runs
     - Joint form
     - Hand-off form
   * - cgm_bias feed
     - 820.2 s in 21 joint runs of 23.3 to 56.3 s
     - 85.1 s in 21 operating points of 3.0 to 7.3 s, and 18.5 s in 21 ring runs of 0.55 to
       1.29 s
   * - Resistor feed
     - 21.1 s in 21 runs
     - 21.9 s in the same 21 runs
   * - Whole command
     - 872.0 s, 14.6 min of wall time
     - 151.9 s, 2.6 min of wall time

The cgm_bias feed costs 103.6 CPU s in the hand-off form against 820.2 s in the joint form,
an eighth, and its longest run falls from 56.3 s to 7.3 s. The whole command also holds
signoff's own extraction of cgm_bias and its set-up, 31 and 26 s. Other sign-off runs shared
the machine during both commands, which may have raised every run's CPU seconds a little.
tests/test_ring_bench.py holds the hand-off form to a joint run of the same ring on a
stand-in ISNK1 of an ideal 10 uA within 0.01 %, and the two printed the same figures to six
digits when the test was written.

11 Hand checks of the power-down
================================

11.1 Run
--------

The drift of a held net over the long hold and the re-settling after the short one are
each compared with a hand figure. ``.venv/bin/python benches/pd_hand.py`` ran them on
2026-12-26 at tt and 27 C on the schematic netlist cells/cgm_bias.spice, with two ngspice
runs at a time of one thread each. It made five runs in 23 s: the wake bench with pd_us at
10 and at 1000, benches/pd_hand.sp at the levels that end each hold, and
benches/pd_hand_loop.sp at the working point. tests/test_pd_hand.py makes the same run and
fails when a hand figure and its measured figure differ by more than a factor of 1.4
either way, so that a factor of 2 in a leakage, a capacitance or a conductance fails. All
figures of this section are on the schematic, none on an extracted netlist.

11.2 Drift over the long hold
-----------------------------

The droop of every held net grows from the 10 us hold to the 1000 us hold. The growth is
-46.13 mV on VBN, 83.33 mV on VBP, -43.01 mV on VBNC, -9.06 mV on VBNO, 36.60 mV on VBPC
and 55.66 mV on VBPO. VBP grows most, so it is the net of the check. Its droop is the
step at the entry and the leakage over the hold together, so the difference of the two
droops keeps the leakage alone, over 990 us.

benches/pd_hand.sp holds the cell in power-down, with PD at VDD and the outputs at 0.6 V as
in the wake bench, and forces all six held nets with their own sources at the levels that
the wake bench's waves give at the end of a hold. VBP then carries the leakage of its
surroundings into its source, and an AC analysis of that source alone at 1 kHz gives its
capacitance, while the other five sources hold their nets. The other nets are forced too,
since VBP leaks partly to and from devices whose other terminals sit on them. The
figures at the two ends of the drift are the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - End of the 10 us hold
     - End of the 1000 us hold
   * - VBP
     - 0.781907 V
     - 0.865234 V
   * - Leakage into VBP
     - 0.858107 nA
     - 0.266288 nA
   * - Capacitance of VBP
     - 7.94011 pF
     - 5.37844 pF

The leakage falls to a third and the capacitance by 32 % over the drift, so the hand
figure takes the mean of each at the two ends. The mean current of 0.5622 nA over 990 us on
the mean capacitance of 6.6593 pF gives 83.58 mV, against the measured drift of 83.33 mV
(131.549 mV after 1000 us less 48.222 mV after 10 us), a ratio of 1.003. The figures of the
start alone would give 107.0 mV, and the mean current on the start's capacitance 70.1 mV,
so the choice of mean moves the hand figure by up to 28 %, within the check's factor of
1.4.

11.3 Re-settling after the short hold
-------------------------------------

After the 10 us hold, settle_us is 0.844 us, and ISNK1 is the slowest output. All four
sinks move alike on the schematic, and ISNK1 is the first of them. Its error stays above
the 2 % band from 0.5 us until 0.844 us after the release, with its largest value of
2.25 % at 0.621 us, so the error is still turning over from that peak and is not an
exponential there. The fit therefore runs over the decade of the tail that follows the
entry into the 2 % band, from 0.844 us to 2.446 us, where the error stays within 0.2 %.
A least-squares fit of the error's logarithm gives a time constant of 0.6791 us.

A sink's current is set by VBNO and VBNC alone, so the net that dominates the tail is the
one of the two whose deviation from its working point, times a best constant, explains
the sink's error over the fitted tail. VBNO leaves 0.45 % of the error unexplained and
VBNC 13.0 %, so the tail is VBNO's. benches/pd_hand_loop.sp drives an AC current into VBNO
at the working point, with PD at VSS and every other node free, and reads its admittance
at 1 kHz, whose real part is the conductance that restores the net. The figures are the
following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Capacitance of VBNO
     - 20.5646 pF
   * - Conductance of VBNO, from the admittance
     - 29.7476 uS
   * - gm of the sink reference's two bottom devices, by device probe
     - 31.388 uS
   * - C / g, from the admittance
     - 0.6913 us
   * - C / gm, from the probe
     - 0.6552 us
   * - Time constant fitted to the tail of ISNK1
     - 0.6791 us

The hand time constant C / g is 1.018 times the fitted one, and C / gm 0.965 times. The
tail is the slowest mode of the legs' loop, in which VBNO is coupled to the other bias
nets, so its time constant need not equal VBNO's own C / g, and the 1.8 % between them is
not split further by any run here. The admittance's conductance lies 5 % below the gm of
the diode devices, as the rest of the cell also answers a change of VBNO. No run here
splits those 5 % either.

After the 1000 us hold the same run read wake_us 1.341 us and settle_us 2.948 us, with
ISRC1 the slowest output. On the schematic at tt and 27 C, wake_us lies past pd_wake's
1.0 us and settle_us within pd_resettle's 3.0 us. This section checks the drift and the
time constant and does not judge those rows.

12 Power-down
=============

12.1 Circuit
------------

PD at VDD powers the cell down, and PD at VSS lets it run. A stacked inverter of two
1.4u x 0.13u devices in series on each side draws PDB, its complement, inside the cell. In
power-down every current path of the core, the start-up leg, the three legs and the copies
is opened, while the pMOS sources stay on VDD and the gates of the six bias nets VBN, VBP,
VBNO, VBPO, VBNC and VBPC are left floating on their own capacitance. Opening a path at
the drain or cascode side, rather than at the pMOS sources, keeps the step coupled into
the held gates small at the entry and at the release, as the study of the design review's
finding R17 asked.

Each switch is a stack of two equal devices in series with their gates tied, drawn by the
cascode primitive in one diffusion and placed inside a ring with the other switches of its
kind. The switches are the following, with the width and length of each of the two devices
of a stack and its number of fingers.

.. list-table::
   :header-rows: 1

   * - Switch
     - Kind
     - Each device
     - Opens
   * - core_switch, two
     - nMOS, on at PDB
     - 64u x 0.13u, 4 fingers
     - the drains ND1 and ND2 of MN1 and MN2 from the sources C1S and C2S of their cascodes
   * - mirror_switch, two
     - pMOS, on at PD low
     - 128u x 0.13u, 8 fingers
     - the drains PD3 and PD4 of MP3 and MP4 from the sources M3S and M4S of their cascodes
   * - rs_switch
     - nMOS
     - 160u x 0.13u, 10 fingers
     - the foot RSB of Rs from VSS
   * - r_star_switch
     - pMOS
     - 1.4u x 0.5u, 1 finger
     - R* from VDD
   * - startup_clamp
     - nMOS, on at PD
     - 1.4u x 0.13u, 1 finger
     - none; it pulls SU to VSS, which holds S3 off
   * - leg_gate_n and leg_gate_p, three pairs
     - transmission gates
     - 16u x 0.13u nMOS and 32u x 0.13u pMOS, 2 fingers
     - the pMOS copy's drain PCD from VBNC, the sink leg from VBNC, and the source leg from
       VBPC
   * - sink_switch
     - nMOS
     - 96u x 0.13u, 6 fingers
     - the shared source SKS of the sink bank and of the nMOS copy from VSS
   * - reference_switch
     - pMOS
     - 8u x 0.13u, 2 fingers
     - the source bank's reference drain SQR from VBPO
   * - source_gate_n and source_gate_p, four pairs
     - transmission gates
     - 8u x 0.13u nMOS and 16u x 0.13u pMOS, 2 fingers
     - each source output's drain SQ1 to SQ4 from its pin ISRC1 to ISRC4

The sinks have no switch at their pins. Their bank's sources stand on SKS, so that the
sink switch stacks with every off sink and its leakage in power-down falls with the stack
effect, while a sink's own stack holds no extra device in normal operation. The core
switches sit between each core device and its cascode, so that opening them leaves MN1's
diode connection through its cascode open, and the mirror switches do the same for MP3.
Rs is let go of VSS, so that NS floats rather than collapsing the source of MN2. With Rs
freed and both core branches open, no current reaches VBN or VBP, and both bank references
and the two self-biased wide-swing legs are cut by the reference switch and the leg gates.
The source leg resistor is 63u long, against 68u before the switches, which keeps MP3 and MP4
50 mV above vdsat at ff and -40 C with the leg gates in the legs while the supply row stays
met.

12.2 Benches
------------

The pd bench holds the sinks at 0.95 V and the sources at 0.25 V, enters power-down from
the working point by a PD edge at 1 us and reads iq_ua and iout_max_ua 50 us later. The
specification's pd bench is an operating point with PD at VDD, but a plain operating point
did not converge at the cold ss corners, where the held nets float and only femtoamps reach
them, with rshunt or a small gmin. ngspice's fallbacks ended at states that drew
microamps into the gates fed by PD. The transient reaches the power-down state from the
working point, as a user's cell does, and its figures at 50 us include the leakage that
has settled by then.

The wake bench finds the working point from its own .op with PD at VSS, raises PD over
1 ns at 1 us, holds it for pd_us, and releases it over 1 ns. It prints wake_us and
settle_us, the times after the release after which every output stays within 10 % and
within 2 % of its working point, and the droop of each of the six bias nets over the hold.
Its window runs 5 us past the release. The step is held to 10 ns around each edge by grid
breakpoints and grew to 500 ns in the hold in the runs of this section, so the 1 ms hold
costs little. It now grows to 1 us there (section 13.4).

12.3 Rows on the extracted netlist
----------------------------------

The rows of the power-down were judged by ``make signoff``, which ran ``signoff run
signoff/ribstrand.toml`` on 2026-12-26 after ``make netlists layouts lef`` on the netlist
extracted with wiring resistance and capacitance, the sign-off run of this section. The pd
bench made 63 runs, seven corners at -40, 27 and 125 C and 1.08, 1.2 and 1.32 V, in 589 s
of CPU time and 593 s of wall time, with at most 30 s a run. The wake bench made 42 runs,
seven corners at -40, 27 and 125 C with holds of 10 and 1000 us, in 2,017 s of CPU time and
516 s of wall time, with at most 73 s a run. The times are those of the runs' files, and the
spec check took 2,327 s in all, while other runs shared the machine. The worst figures are
the following.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Hold
     - Worst figure
     - Where
     - Points met
   * - pd_supply
     - at most 1 uA
     -
     - 0.5774 uA
     - ff_wcs, 125 C, 1.32 V
     - 63 of 63
   * - pd_leak
     - at most 0.1 uA
     -
     - 0.0770 uA
     - ff_bcs, 125 C, 1.2 V
     - 63 of 63
   * - pd_wake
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
   * - pd_resettle
     - at most 3.0 us
     - 10 us
     - 3.639 us
     - ff_wcs, 125 C
     - 20 of 21
   * - pd_resettle
     - at most 3.0 us
     - 1000 us
     - 5 us, the window, not within 2 %
     - ss_wcs and ff_wcs, 125 C
     - 6 of 21

pd_supply and pd_leak are met at every point. pd_wake and pd_resettle are missed. After the
10 us hold each misses at one point, both at 125 C, and at tt and 27 C the cell is within
10 % 0.019 us after the release and within 2 % after 1.110 us. After the 1000 us hold
pd_wake is met only at ss_wcs and ss_bcs at -40 and 27 C, and pd_resettle only there, at tt
and 27 C and at sf and -40 C. The same run met every row of the first release with PD held
at VSS. The following table gives the droop of each held net over the hold, the change from
the entry to the release, at four points of the same run.

.. list-table::
   :header-rows: 1

   * - Net
     - tt, 27 C, 10 us
     - tt, 27 C, 1000 us
     - tt, 125 C, 1000 us
     - ss_wcs, 125 C, 1000 us
   * - VBN
     - -13.7 mV
     - -64.4 mV
     - 184.1 mV
     - 416.9 mV
   * - VBP
     - 42.4 mV
     - 128.6 mV
     - 351.2 mV
     - 489.0 mV
   * - VBNC
     - 36.6 mV
     - -8.2 mV
     - 305.9 mV
     - 382.1 mV
   * - VBNO
     - 380.3 mV
     - 368.2 mV
     - 242.5 mV
     - 275.8 mV
   * - VBPC
     - 105.0 mV
     - 141.7 mV
     - 14.3 mV
     - 80.2 mV
   * - VBPO
     - 34.2 mV
     - 84.9 mV
     - 331.7 mV
     - 351.6 mV

VBNO rises early in every hold, at tt and 27 C by 0.26 V within 0.1 us and 0.34 V within
1 us of the entry. The likely cause, found by reasoning and not by a run that prints SKS, is
that SKS floats up once the sink switch opens and the sinks' gates follow their shared
source. VBNO returns at the release, and the sinks wake within 0.02 us at tt and 27 C. The droops of
the other nets grow with the hold and with temperature. At ss_wcs and 125 C VBP passes 1.15 V
94 us after the entry and 1.19 V after 151 us, in the datasheet wake run, so that after 1 ms the
cell restarts from a state that no longer holds its working point.


12.4 Attempts on pd_wake and pd_resettle
----------------------------------------

The power-down was built in three recorded attempts, each run at the seven corners, at -40,
27 and 125 C, and after both holds. The first two were studies on the schematic, with decks
kept outside the repository, and the third is the design of section 12.1.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Form
     - Result
   * - 1
     - The form of finding R17: the diode connections of MN1 and MP3 opened, the leg
       resistors and bank references cut, the outputs cut at their pins and the currents cut
       at the drain side, with ideal switches of 100 ohm on and 1 pS off
     - At tt and 27 C after 10 us the sinks settled in 2.43 us and the sources in 2.89 us. At
       ff_bcs and 125 C after 1 ms they took 3.91 and 4.37 us. The cut collapsed NS and the
       cascodes' channels, which stepped VBN by -72 mV and VBNC by -261 mV, and the copy-leg
       loop took about 2 us to recover. A two-phase release, the cuts closing 100 ns before
       the other switches, gave 2.49 and 2.93 us at tt and 27 C, no better.
   * - 2
     - Stacked switches between each bottom device and its cascode in every stack, per
       finger in the banks, and Rs let go of VSS, so that no channel under a held gate
       collapses
     - After 10 us pd_wake and pd_resettle were met at all 21 points, with 0.24 us and 2.62 us
       at worst. After 1 ms the wake took up to 5.0 us, and the outputs were not within 2 %
       in the 8 us window at ss_wcs and sf and 125 C. The per-finger switches leaked 139 to
       192 nA a sink at ff and 125 C and 1.32 V, against pd_leak's 0.1 uA, and a third gate in
       every bank finger has no room for its poly bar, so the form was set aside.
   * - 3
     - The design of section 12.1, with the banks' switches outside the stacks, on the
       netlist extracted with wiring resistance and capacitance
     - pd_supply and pd_leak met, pd_wake and pd_resettle met after 10 us at 20 of 21 points
       and missed after 1 ms, as in section 12.3

A further run on 2026-12-26 asked how much of the drift the switches' own leakage makes. It
replaced every power-down switch of the schematic netlist, the inverter aside, with an ngspice
voltage-controlled switch of 100 ohm on and 1e15 ohm off, so that the switches leak nothing
and only the cell's own devices leak into the held nets, and ran the wake bench at six
points with the deck kept outside the repository. Its figures beside the schematic with the
drawn switches are the following.

.. list-table::
   :header-rows: 1

   * - Point
     - Drawn switches, wake and settle
     - Ideal switches, wake and settle
     - Ideal switches, droop of VBN and VBP
   * - tt, 27 C, 1000 us
     - 1.34 and 2.95 us
     - 2.04 and 3.47 us
     - -34.8 and 101.3 mV
   * - tt, 125 C, 1000 us
     - 3.21 and 4.63 us
     - 2.52 and 3.89 us
     - 338.9 and 440.5 mV
   * - ss_wcs, 125 C, 1000 us
     - 3.55 us and never within 2 %
     - 1.79 and 2.83 us
     - 475.8 and 487.6 mV
   * - ff_wcs, 125 C, 1000 us
     - 3.31 and 4.81 us
     - 3.10 and 4.69 us
     - 231.4 and 343.1 mV
   * - ff_wcs, 125 C, 10 us
     - 0.71 and 3.33 us
     - 0.50 and 2.28 us
     - 3.3 and 77.6 mV
   * - ss_bcs, 125 C, 10 us
     - 1.21 and 2.65 us
     - 1.28 and 2.79 us
     - -2.3 and 93.2 mV

Without any leakage of the switches, VBN and VBP still move by 231 to 488 mV over 1 ms at
125 C, and after 1 ms the cell misses pd_wake at all four points run and pd_resettle at three
of them, so the drift of the long hold is the cell's own and not the switches'. At tt and
27 C the ideal switches are slower than the drawn ones, whose leakage there partly offsets
that of the cell. After 10 us at ff_wcs and 125 C the ideal
switches meet pd_resettle where the drawn ones miss it, so there the switches' leakage is
the difference.

Gate tunnelling alone sets a floor under the droop. A separate run on a 10u x 10u device
with source, drain and bulk at the rail, at tt, drew 0.49 pA/um2 through an nMOS gate at
0.3 V and 9.9 pA/um2 at 0.6 V at 27 C, and 1.3 and 19.6 pA/um2 at 125 C, and 2.0 and
3.4 pA/um2 through a pMOS gate at 0.5 V. On the gate's own capacitance of about 12.2 fF/um2
that moves a held gate by 0.04 to 1.6 mV/us, tens to hundreds of millivolts over 1 ms, and
a larger gate leaks in proportion to its larger capacitance, so sizing does not change the
rate. The 2 % band of a sink in weak inversion is about 0.7 mV of gate voltage, n UT ln 1.02.
Holding the nets within that band over 1 ms would take an added hold capacitance some
hundreds of times the gates' own, or a refresh of the core, whose 21 to 51 uA leave a duty
of at most 2 to 5 % within pd_supply's 1 uA and need a timer that runs in power-down. None
of those was built. By this analysis, the three attempts and the run with ideal switches, pd_wake and pd_resettle after
the 1 ms hold are out of reach of a held-net power-down on these devices, and the two rows
stay in signoff/pending, printed unmet with the figures above.

13 Cost of the sign-off
=======================

13.1 Runs
---------

The costs of this section come from the run folders of two runs of ``make signoff`` on
2026-12-26, on the netlist of the cell with power-down extracted with wiring resistance and
capacitance. The run before the budget repair was made on a clone of commit c4a1ba4 and took
56 min 9 s. Its startup and restart benches shared the machine with the step studies of
sections 13.3 and 13.4 and two helpers' runs, at a load of up to 17 on 8 cores, and took
about twice their time of an idle machine. The run after the repair, on the working tree of
the commit that adds this section, took 25 min 2 s on a machine that nothing else loaded.
Each run of a bench is one ngspice thread, and its time is the span of its folder's files,
from the deck written to the last file. Eight runs at a time share the cores, so these
seconds stand for CPU seconds of one core, somewhat raised by the sharing. The plan's table
(Ribstrand architecture, section 16) comes from a clean-clone CI of the same design on the
same day, and gives the startup bench 84 runs in 6,774 s with at most 260 s a run.

13.2 Benches, faults and unit tests
-----------------------------------

The spec check's benches before and after the budget repair are given in the following
table. The mismatch rows ran at tt and 27 C before and run at the 21 points of every corner
and temperature after, and the ring study ran at each of the seven corners before and runs
at tt alone after, in the hand-off form of section 10.5.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs before
     - Seconds before
     - Longest before
     - Runs after
     - Seconds after
     - Longest after
   * - startup
     - 84
     - 13,383
     - 764 s
     - 84
     - 2,691
     - 65 s
   * - wake
     - 42
     - 2,210
     - 80 s
     - 42
     - 2,234
     - 89 s
   * - mc
     - 40
     - 52
     - 2 s
     - 840
     - 1,717
     - 15 s
   * - pd
     - 63
     - 502
     - 14 s
     - 63
     - 423
     - 13 s
   * - compliance
     - 21
     - 291
     - 50 s
     - 21
     - 285
     - 46 s
   * - op
     - 85
     - 224
     - 8 s
     - 85
     - 240
     - 9 s
   * - restart
     - 21
     - 278
     - 26 s
     - 21
     - 217
     - 17 s
   * - supply
     - 21
     - 80
     - 7 s
     - 21
     - 62
     - 6 s
   * - ring study
     - 294
     - 5,738
     - 65 s
     - 63
     - 123
     - 5 s
   * - all
     - 671
     - 22,758
     -
     - 1,240
     - 7,992
     -

The spec check took 2,889 s before and 1,029 s after, and the faults check 474 s before and
467 s after, each as signoff printed it. The wake bench's 10 us runs took 37 to 55 s and its
1 ms runs 50 to 89 s in the run after, against 29 to 33 s and 44 to 46 s alone on the
machine, so its total moved little in that run. The runs before were not timed alone. The
unit tests took 4 min 43 s in the plan's CI and 6 min 1 s serially on the shared machine
before, and 1 min 17 s after, with six workers on an otherwise idle machine.

The faults ran as follows, before and after, from the times of their folders. signoff
builds each fault's copy, extracts it, and runs the row that it must fail at every point of
that row with one job, the faults side by side.

.. list-table::
   :header-rows: 1

   * - Fault
     - Must fail
     - Build
     - Extraction and set-up
     - Simulation before
     - Simulation after
   * - pd_switch_stuck
     - spec:pd_supply, 63 pd runs
     - 8 s
     - 28 to 30 s
     - 436 s
     - 368 s
   * - startup_open
     - spec:startup_zero, 21 restart runs
     - 8 to 10 s
     - 26 to 27 s
     - 157 s
     - 173 s
   * - mirror_2x
     - spec:gm_rs, 21 op runs
     - 7 to 10 s
     - 34 to 37 s
     - 48 s
     - 56 s
   * - rs_short
     - lvs:cgm_bias
     - 1 to 2 s
     - 7 to 9 s, LVS of the eleven cells
     - none
     - none
   * - ring_deleted, dummy_removed
     - the ring and placement checks
     - 1 to 2 s
     - 2 s, the check itself
     - none
     - none

The faults check lasts as long as pd_switch_stuck, whose 63 pd runs follow one another on
one core. Its build makes every netlist and layout, about 8 s, and its extraction is its
own, since the patch changes the cell. The cut is in the pd bench's step (section 13.4),
which each of its 63 runs repeats. startup_open and mirror_2x end within that time.

13.3 Step of the startup bench
------------------------------

The startup bench held its largest step to 50 ns over every ramp, so the 1 ms ramp took
about 21,200 steps, most of them while VDD rose at 1.2 mV/us and the cell followed it
quasi-statically. benches/startup.sp now holds the step to 50 ns wherever the cell moves.
On the 1 and 10 us ramps that is the whole run, as before. In the body of the 100 us and
1 ms ramps the largest step is a thousandth of the ramp, 1.2 mV of VDD, and from 10 grid
periods before the end of the ramp to the end of the 60 us window an idle PWL source with
a corner every 125 ns holds the step under 50 ns. ngspice lands on every corner and cuts
its step to a tenth of the grid after each, so that the step runs 12.5, 25, 50 and
37.5 ns between corners. The window is as long as before. A first try with 1 us in the
body of the 100 us ramp stopped on a time step too small at sf and at ss_bcs, both at
-40 C, as the cell started, 48 us into the ramp. The thousandth of the ramp finished at
every point tried.

The 1 ms ramp reads 0 us at every point, so the change was judged on the waveforms. Each
pair of runs below is the committed deck before and after the change on the netlist of the
cell with power-down, extracted with wiring resistance and capacitance by the baseline
sign-off run of section 13.1, run on 2026-12-26 outside the repository from that run's
header and netlist. Each output's 90 % crossing is the first time at which it reaches 90 %
of its working point, and the currents at the end of the ramp are compared output by
output. The following table gives the greatest difference over the eight outputs, and the
user CPU seconds of each run on a machine that other runs shared.

.. list-table::
   :header-rows: 1

   * - Point
     - Ramp
     - 90 % crossing
     - Currents at the end of the ramp
     - CPU s before
     - CPU s after
   * - tt, 27 C
     - 100 us
     - 0.0032 us, 0.0032 % of the ramp
     - under 0.0001 %
     - 51.5
     - 48.4
   * - tt, 27 C
     - 1000 us
     - 0.0175 us, 0.0018 % of the ramp
     - under 0.0001 %
     - 283.4
     - 44.7
   * - ss_bcs, -40 C
     - 100 us
     - 0.0035 us, 0.0035 % of the ramp
     - 0.0004 %
     - 85.0
     - 83.4
   * - ss_bcs, -40 C
     - 1000 us
     - 0.0189 us, 0.0019 % of the ramp
     - under 0.0001 %
     - 320.3
     - 84.1
   * - sf, -40 C
     - 100 us
     - 0.0031 us, 0.0031 % of the ramp
     - under 0.0001 %
     - 65.4
     - 63.0
   * - sf, -40 C
     - 1000 us
     - 0.0248 us, 0.0025 % of the ramp
     - under 0.0001 %
     - 294.3
     - 63.8

Every difference lies far inside 0.5 % of the ramp and 0.5 % of the currents. The
100 us ramp costs about what it did, since its window's grid takes back what its body
saves. The 1 ms ramp runs four to six times faster.

The cell without S3 was run the same way on its schematic netlist, written with
tests/faults/s3_removed.patch, at ss_bcs and -40 C, with both decks and both slow ramps.
Every output stayed under 1.4 nA through the 60 us window in all four runs, so against the
working points of the same point with S3 the bench prints the window, 60 us, as before.
The bench's own .op lands in the zero-current state there, as the restart bench's does in
the listed miss test_restart_without_s3_never_settles, so neither bench reads that case
from its own references yet.

13.4 Steps of the wake and pd benches
-------------------------------------

The wake bench's largest step in the hold went from 500 ns to 1 us. The held nets drift
over tens of microseconds there, and the edges keep their 10 ns grids. 5 us was tried
first and moved wake_us and settle_us by at most 0.005 us on the cell, but it read the
stand-in of tests/test_wake_bench.py, whose VBN falls with 14.4 us through the 10 us
hold, 0.4 % off the hand calculation, so the step stays at 1 us, which reads it within
0.2 %. The pd bench's largest step over its 50 us in power-down went from 200 ns to
500 ns. 1 us and 2 us were tried as well. At tt and 27 C, 2 us moved iout_max_ua by 1.2 %
and 1 us by 0.46 %, both on a figure of 0.47 nA, so the step stays at 500 ns.

The figures before and after at tt and 27 C and at each row's tightest point are the
following, from runs of both decks on 2026-12-26 on the same netlist and header as in
section 13.3.

.. list-table::
   :header-rows: 1

   * - Row, point
     - Figure
     - Before
     - After
   * - pd_wake, tt, 27 C, 10 us
     - wake.wake_us
     - 0.01918 us
     - 0.01918 us
   * - pd_resettle, tt, 27 C, 10 us
     - wake.settle_us
     - 1.1096 us
     - 1.1098 us
   * - pd_wake_long, tt, 27 C, 1000 us
     - wake.wake_us
     - 1.1548 us
     - 1.1544 us
   * - pd_resettle_long, tt, 27 C, 1000 us
     - wake.settle_us
     - 2.9810 us
     - 2.9805 us
   * - pd_wake, ss_bcs, 125 C, 10 us
     - wake.wake_us
     - 1.0643 us
     - 1.0626 us
   * - pd_resettle, ff_wcs, 125 C, 10 us
     - wake.settle_us
     - 3.6395 us
     - 3.6399 us
   * - pd_wake_long, ss_wcs, 125 C, 1000 us
     - wake.wake_us
     - 3.7884 us
     - 3.7885 us
   * - pd_supply, tt, 27 C, 1.2 V
     - pd.iq_ua
     - 0.0021243 uA
     - 0.0021230 uA
   * - pd_leak, tt, 27 C, 1.2 V
     - pd.iout_max_ua
     - 0.00047187 uA
     - 0.00047115 uA
   * - pd_supply, ff_wcs, 125 C, 1.32 V
     - pd.iq_ua
     - 0.57736 uA
     - 0.57739 uA
   * - pd_leak, ff_wcs, 125 C, 1.32 V
     - pd.iout_max_ua
     - 0.070785 uA
     - 0.070763 uA

Every change lies within 0.005 us or 0.2 %. pd_resettle_long at ss_wcs and 125 C reads the
window, 5 us, in both.

13.5 What sets the rest
-----------------------

The spec check and the faults took 1,029 s and 467 s after the repair, 24 min 56 s against
the 20 minutes of cgm_bias's share (Ribstrand architecture, section 16). The spec check's
1,240 runs take 7,992 s, which eight cores finish in no less than 999 s, so the check is
bound by the cores. The startup bench's windows take most of its 2,691 s: 60 us at a step
of at most 50 ns after every ramp. The wake bench's 10 ns grids around the entry and
through the 5 us window take most of each 10 us run. The 840 mismatch samples take about
2 s each, of which about 1.4 s is ngspice reading and expanding the extracted netlist. No
window was shortened and no point, corner, temperature or sample was dropped. The faults
check is bound by pd_switch_stuck's 63 pd runs in a row, about 5.8 s each. A smaller
extracted netlist, with fingers combined where matching allows (Ribstrand architecture,
section 16), would cut every one of these runs, and is left to the compact floorplan.

14 Mismatch at every corner and temperature
===========================================

Since the budget repair the eight mismatch rows are judged at every corner and at -40, 27 and
125 C. The sign-off run of 2026-12-26 on the netlist extracted with wiring resistance and
capacitance missed them at -40 C alone, worst at ISRC3 with 1.569 % at ff_wcs and -40 C,
against the row's 1.333 %. This section splits the variance of each output over the parts of
the cell at the worst points, gives the inversion level of each part, and names the parts that
a resize would take up. Sections 14.1 to 14.4 are runs on the sizes before the mismatch repair,
and sections 14.5 to 14.9 give the proof of each operating point, the resize, its rows and the
cost of its sign-off. Every run is on the schematic netlist cells/cgm_bias.spice, with Rs at
8.65u and the power-down switches, unless it names the extracted netlist.

14.1 Runs
---------

The study is benches/mismatch_split.py. For each part it writes a copy of the netlist in
which every kit device outside the part carries mm_ok=0, the kit's switch for a device's
mismatch, and it runs the operating point of the mc bench on each copy with the sign-off's
statistical model sections and seeds 1 to 200. A device belongs to a part by its
subcircuit and by the net that its drain reaches through the devices stacked on it, so
that each finger of a bank is known by its output. The 24 dummies, whose terminals all
sit on one net, keep their mismatch in the whole cell and lose it with each part alone.
With some devices switched off, the devices left on draw other values from a seed than in
the whole cell (Notes for Ribstrand developers, section 1), so each part alone is a set
of 200 samples of its own. A part's share is its variance over the whole cell's, from
sigma/mean, and the sample standard deviation takes n - 1, as the sign-off does.

Each sample of the whole cell was solved a second time from the nominal working point of
its corner and temperature, and the two answers agreed within 0.021 % at every point. No
sample of any run lay more than 6 standard deviations off the other samples of its run.
The runs used the mc bench of commit dcf9fa7, which solves one operating point from the
working point of tt and 27 C. The bench that now proves its own operating point gave the
same figures within one count of the sixth digit for seeds 1 to 3, with the whole cell and
with the sink bank reference alone, at ff_wcs and -40 C.

The runs were made on 2026-12-26 with the following commands, from the project's root.

.. code-block:: text

   python3 benches/mismatch_split.py split --corner ff_wcs --temp -40 --samples 200 --jobs 2
   python3 benches/mismatch_split.py split --corner tt --temp -40 --samples 200 --jobs 2
   python3 benches/mismatch_split.py split --corner tt --temp 27 --samples 200 --jobs 4
   python3 benches/mismatch_split.py split --corner ff_wcs --temp -40 --first 201 --samples 200 --parts all --jobs 6
   python3 benches/mismatch_split.py split --corner ff_wcs --temp -40 --samples 200 --parts all \
       --cell build/mismatch_split/extracted/cgm_bias_rc.spice --folder build/mismatch_split/extracted --jobs 4
   python3 benches/mismatch_split.py levels --corner tt --temp -40
   python3 benches/mismatch_split.py levels --corner tt --temp 27
   python3 benches/mismatch_split.py levels --corner ff_wcs --temp -40

The extracted netlist is a copy of the one that the sign-off simulated, and seeds 1 to 40
on it gave the sign-off's own figures to six digits. The printed outputs are kept in
tests/cases/mismatch_split, where the unit tests hold them to the hand calculations of
section 14.4. The runs and their cost are given in the following table. A run's time is
the span from its deck written to its log written, one ngspice thread each, and is raised
by the sharing of the cores.

.. list-table::
   :header-rows: 1

   * - Point and netlist
     - Runs
     - Runs at a time
     - Wall time
     - Summed run time
   * - ff_wcs, -40 C, schematic, 15 sets of seeds 1 to 200
     - 3,201
     - 2
     - 1,443 s
     - 2,873 s
   * - tt, -40 C, schematic, 15 sets of seeds 1 to 200
     - 3,201
     - 2
     - 1,726 s
     - 3,450 s
   * - tt, 27 C, schematic, 15 sets of seeds 1 to 200
     - 3,201
     - 4
     - 983 s
     - 3,909 s
   * - ff_wcs, -40 C, schematic, whole cell, seeds 201 to 400
     - 401
     - 6
     - 64 s
     - 374 s
   * - ff_wcs, -40 C, extracted, whole cell, seeds 1 to 200
     - 401
     - 4
     - 144 s
     - 574 s
   * - Inversion levels at the three points
     - 3
     - 1
     - 4 s
     - 4 s

Each point of 15 sets holds the whole cell, the 14 parts alone, the second solutions of
the whole cell and one nominal run. The study made 10,408 runs in about 11,200 s of run
time. The point ss_bcs and -40 C was not split, for the count of runs. The sign-off
met every row there, at 1.213 to 1.309 %.

The whole cell's figures at ff_wcs and -40 C are compared with the sign-off's in the
following table. Each cell gives the range over the four sinks and over the four sources.

.. list-table::
   :header-rows: 1

   * - Netlist and seeds
     - Sinks
     - Sources
   * - Extracted, seeds 1 to 40, the sign-off's run
     - 1.400 to 1.495 %
     - 1.510 to 1.569 %
   * - Extracted, seeds 41 to 80
     - 1.090 to 1.209 %
     - 1.298 to 1.490 %
   * - Extracted, seeds 81 to 120
     - 0.987 to 1.098 %
     - 1.001 to 1.089 %
   * - Extracted, seeds 121 to 160
     - 1.075 to 1.209 %
     - 1.100 to 1.227 %
   * - Extracted, seeds 161 to 200
     - 1.211 to 1.297 %
     - 1.190 to 1.206 %
   * - Extracted, seeds 1 to 200
     - 1.191 to 1.231 %
     - 1.269 to 1.295 %
   * - Schematic, seeds 1 to 40
     - 1.166 to 1.397 %
     - 1.292 to 1.376 %
   * - Schematic, seeds 1 to 200
     - 1.188 to 1.212 %
     - 1.258 to 1.295 %
   * - Schematic, seeds 201 to 400
     - 1.126 to 1.183 %
     - 1.286 to 1.322 %

The schematic and the extracted netlist read the same over 200 seeds, 1.19 to 1.23 % at
the sinks and 1.26 to 1.30 % at the sources. The sign-off's seeds 1 to 40 are the highest
of the five sets of 40 on the extracted netlist, about 20 % above its 200-seed figure. At
tt and -40 C the schematic gave 1.108 to 1.131 % at the sinks and 1.153 to 1.186 % at the
sources over 200 seeds, against the sign-off's 1.298 to 1.387 % and 1.377 to 1.432 %. At
tt and 27 C it gave 0.868 to 0.883 % and 0.913 to 0.938 %, against 1.023 to 1.083 % and
1.094 to 1.137 %, and near the 300-sample figures of section 9.3. The extracted netlist
was run over 200 seeds at ff_wcs and -40 C alone.

14.2 Shares of the variance
---------------------------

The shares of ff_wcs and -40 C, the worst point of the sign-off, are given in the
following table. The first row is each output's sigma/mean with every part's mismatch,
each further row the share of one part alone in that output's variance, and the last row
the sum of the shares.

.. list-table::
   :header-rows: 1

   * - Part
     - ISNK1
     - ISNK2
     - ISNK3
     - ISNK4
     - ISRC1
     - ISRC2
     - ISRC3
     - ISRC4
   * - All parts, sigma/mean
     - 1.212 %
     - 1.198 %
     - 1.205 %
     - 1.188 %
     - 1.295 %
     - 1.277 %
     - 1.258 %
     - 1.280 %
   * - Core pair MN1:MN2
     - 12.8 %
     - 13.1 %
     - 12.9 %
     - 13.3 %
     - 9.6 %
     - 9.9 %
     - 10.2 %
     - 9.9 %
   * - Core mirror MP3:MP4
     - 21.8 %
     - 22.3 %
     - 22.0 %
     - 22.7 %
     - 16.5 %
     - 17.0 %
     - 17.5 %
     - 16.9 %
   * - Rs
     - 2.6 %
     - 2.7 %
     - 2.6 %
     - 2.7 %
     - 2.0 %
     - 2.0 %
     - 2.1 %
     - 2.0 %
   * - Core and mirror cascodes
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Start-up
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - pMOS copy
     - 11.8 %
     - 12.1 %
     - 11.9 %
     - 12.3 %
     - 9.0 %
     - 9.3 %
     - 9.5 %
     - 9.2 %
   * - Sink leg resistor
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - nMOS copy
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 6.2 %
     - 6.4 %
     - 6.6 %
     - 6.4 %
   * - Source leg resistor
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Sink bank reference
     - 28.6 %
     - 29.3 %
     - 28.9 %
     - 29.8 %
     - 22.3 %
     - 22.9 %
     - 23.6 %
     - 22.8 %
   * - Sink output fingers
     - 8.7 %
     - 9.1 %
     - 7.3 %
     - 8.9 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Source bank reference
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 14.5 %
     - 14.9 %
     - 15.3 %
     - 14.8 %
   * - Source output fingers
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 4.8 %
     - 4.9 %
     - 4.2 %
     - 4.7 %
   * - Power-down switches
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Sum of the shares
     - 86.3 %
     - 88.6 %
     - 85.8 %
     - 89.7 %
     - 84.8 %
     - 87.3 %
     - 89.1 %
     - 86.7 %

The shares of tt and -40 C are given in the following table, in the same form.

.. list-table::
   :header-rows: 1

   * - Part
     - ISNK1
     - ISNK2
     - ISNK3
     - ISNK4
     - ISRC1
     - ISRC2
     - ISRC3
     - ISRC4
   * - All parts, sigma/mean
     - 1.131 %
     - 1.117 %
     - 1.125 %
     - 1.108 %
     - 1.186 %
     - 1.170 %
     - 1.153 %
     - 1.173 %
   * - Core pair MN1:MN2
     - 13.3 %
     - 13.6 %
     - 13.4 %
     - 13.8 %
     - 10.1 %
     - 10.4 %
     - 10.7 %
     - 10.3 %
   * - Core mirror MP3:MP4
     - 22.3 %
     - 22.8 %
     - 22.5 %
     - 23.2 %
     - 16.9 %
     - 17.4 %
     - 17.9 %
     - 17.3 %
   * - Rs
     - 3.0 %
     - 3.1 %
     - 3.0 %
     - 3.1 %
     - 2.3 %
     - 2.3 %
     - 2.4 %
     - 2.3 %
   * - Core and mirror cascodes
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Start-up
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - pMOS copy
     - 11.5 %
     - 11.8 %
     - 11.6 %
     - 11.9 %
     - 8.7 %
     - 9.0 %
     - 9.2 %
     - 8.9 %
   * - Sink leg resistor
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - nMOS copy
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 6.0 %
     - 6.1 %
     - 6.3 %
     - 6.1 %
   * - Source leg resistor
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Sink bank reference
     - 27.4 %
     - 28.0 %
     - 27.7 %
     - 28.5 %
     - 21.2 %
     - 21.8 %
     - 22.4 %
     - 21.7 %
   * - Sink output fingers
     - 8.7 %
     - 9.2 %
     - 7.3 %
     - 9.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Source bank reference
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 14.8 %
     - 15.2 %
     - 15.6 %
     - 15.1 %
   * - Source output fingers
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 4.9 %
     - 5.1 %
     - 4.3 %
     - 4.8 %
   * - Power-down switches
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Sum of the shares
     - 86.2 %
     - 88.5 %
     - 85.5 %
     - 89.6 %
     - 84.8 %
     - 87.3 %
     - 89.0 %
     - 86.6 %

The shares of tt and 27 C are given in the following table, in the same form.

.. list-table::
   :header-rows: 1

   * - Part
     - ISNK1
     - ISNK2
     - ISNK3
     - ISNK4
     - ISRC1
     - ISRC2
     - ISRC3
     - ISRC4
   * - All parts, sigma/mean
     - 0.883 %
     - 0.872 %
     - 0.879 %
     - 0.868 %
     - 0.938 %
     - 0.926 %
     - 0.913 %
     - 0.930 %
   * - Core pair MN1:MN2
     - 12.5 %
     - 12.8 %
     - 12.6 %
     - 12.9 %
     - 9.6 %
     - 9.8 %
     - 10.1 %
     - 9.7 %
   * - Core mirror MP3:MP4
     - 24.3 %
     - 24.9 %
     - 24.5 %
     - 25.1 %
     - 18.6 %
     - 19.0 %
     - 19.6 %
     - 18.9 %
   * - Rs
     - 5.7 %
     - 5.8 %
     - 5.7 %
     - 5.9 %
     - 4.3 %
     - 4.5 %
     - 4.6 %
     - 4.4 %
   * - Core and mirror cascodes
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Start-up
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - pMOS copy
     - 12.7 %
     - 13.0 %
     - 12.8 %
     - 13.1 %
     - 9.7 %
     - 10.0 %
     - 10.3 %
     - 9.9 %
   * - Sink leg resistor
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - nMOS copy
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 5.3 %
     - 5.4 %
     - 5.6 %
     - 5.4 %
   * - Source leg resistor
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Sink bank reference
     - 24.4 %
     - 25.1 %
     - 24.7 %
     - 25.3 %
     - 19.2 %
     - 19.7 %
     - 20.2 %
     - 19.5 %
   * - Sink output fingers
     - 7.5 %
     - 7.9 %
     - 6.2 %
     - 7.6 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Source bank reference
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 14.5 %
     - 14.8 %
     - 15.3 %
     - 14.7 %
   * - Source output fingers
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 4.8 %
     - 5.0 %
     - 4.2 %
     - 4.7 %
   * - Power-down switches
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - Sum of the shares
     - 87.1 %
     - 89.5 %
     - 86.5 %
     - 90.0 %
     - 86.0 %
     - 88.2 %
     - 89.8 %
     - 87.2 %

The shares barely move from point to point, and the totals follow the gm/Id of the
devices, which rises by 1.3 to 1.4 times from 27 to -40 C at tt (section 14.3). At ff_wcs
and -40 C the chain that every output shares, made of the sink bank reference, the core
mirror, the core pair, the pMOS copy and Rs, holds 78 to 81 % of a sink's variance and 59
to 63 % of a source's. The sinks add their own fingers, 7 to 9 %. The sources add their
bank reference, 15 %, the nMOS copy, 6 to 7 %, and their own fingers, 4 to 5 %. The core
and mirror cascodes, the start-up, the two leg resistors and the power-down switches hold
at most 0.013 % each.

The shares add up to 85 to 90 % at every point. A variance from 200 samples is known to
about 10 %, and the same seeds serve every part and every point, so the sums move
together. Over seeds 1 to 400 the whole cell reads 1.16 to 1.20 % at the sinks and 1.28 to
1.30 % at the sources, which puts the sums at 87 to 94 % and 84 to 86 %. Every kit device
but the dummies lies in one part, and the study did not tell whether the rest is sampling
or a cross term that no part alone shows.

14.3 Inversion levels
---------------------

The gm/Id of each part's devices comes from the device probes of the schematic at the
nominal working point, with the kit's corner sections without mismatch. The slope factor
n is taken at each device's own working point as n = 1 + gmb/gm, the body transconductance
over the gate's, which the EKV model gives in saturation. It read 1.10 to 1.13 for the
nMOS and 1.16 to 1.19 for the pMOS devices. A sink finger alone, swept deep into weak
inversion at tt and 27 C, gave n = 1.196 from its peak gm/Id = 1/(n UT), against 1.131 from
gmb/gm at its working point, so n is known to about 6 % and IC to about 15 %. The
inversion coefficient solves the EKV relation gm n UT / Id = (sqrt(1 + 4 IC) - 1) / (2 IC),
which gives IC = (1 - g) / g^2 for g = gm n UT / Id.

The gm/Id and IC of each part's devices are given in the following table. A device with
its VDS under its vdsat is marked triode, and has no inversion level. Of the start-up, S3
and S4 are off, S1 and S2 in triode, and S5 and S6 carry 0.2 to 1.8 nA at every point. The
power-down switches are not listed.

.. list-table::
   :header-rows: 1

   * - Device
     - gm/Id at tt, -40 C
     - IC at tt, -40 C
     - gm/Id at tt, 27 C
     - IC at tt, 27 C
     - gm/Id at ff_wcs, -40 C
     - IC at ff_wcs, -40 C
   * - MN1
     - 17.9 /V
     - 3.70
     - 12.8 /V
     - 4.56
     - 19.1 /V
     - 3.12
   * - MN2, each of 4 units
     - 27.3 /V
     - 1.03
     - 20.1 /V
     - 1.24
     - 28.6 /V
     - 0.88
   * - MP3
     - 16.7 /V
     - 3.86
     - 12.7 /V
     - 4.00
     - 17.8 /V
     - 3.28
   * - MP4
     - 16.7 /V
     - 3.86
     - 12.7 /V
     - 4.00
     - 17.8 /V
     - 3.28
   * - MNC1, over MN1
     - triode
     - triode
     - triode
     - triode
     - triode
     - triode
   * - MNC2, over MN2
     - 38.0 /V
     - 0.22
     - 29.1 /V
     - 0.24
     - 38.6 /V
     - 0.20
   * - MPC3, over MP3
     - 38.1 /V
     - 0.14
     - 29.3 /V
     - 0.15
     - 38.0 /V
     - 0.14
   * - MPC4, over MP4
     - 38.8 /V
     - 0.11
     - 29.8 /V
     - 0.12
     - 38.7 /V
     - 0.11
   * - pMOS copy, bottom
     - 16.6 /V
     - 3.94
     - 12.6 /V
     - 4.09
     - 17.5 /V
     - 3.39
   * - pMOS copy, cascode
     - 28.6 /V
     - 0.73
     - 21.5 /V
     - 0.81
     - 29.9 /V
     - 0.61
   * - nMOS copy, bottom
     - 15.8 /V
     - 5.02
     - 11.5 /V
     - 5.80
     - 17.3 /V
     - 4.00
   * - nMOS copy, cascode
     - 33.1 /V
     - 0.48
     - 25.0 /V
     - 0.54
     - 34.6 /V
     - 0.39
   * - Sink reference, bottom
     - 17.1 /V
     - 4.10
     - 12.2 /V
     - 5.00
     - 18.3 /V
     - 3.44
   * - Sink reference, cascode
     - 28.8 /V
     - 0.85
     - triode
     - triode
     - 29.9 /V
     - 0.74
   * - Sink output, bottom
     - 17.1 /V
     - 4.11
     - 12.2 /V
     - 5.01
     - 18.3 /V
     - 3.44
   * - Sink output, cascode
     - 29.2 /V
     - 0.82
     - 21.5 /V
     - 0.99
     - 30.5 /V
     - 0.69
   * - Source reference, bottom
     - 20.2 /V
     - 2.28
     - 15.7 /V
     - 2.21
     - 21.8 /V
     - 1.83
   * - Source reference, cascode
     - 29.4 /V
     - 0.66
     - 22.5 /V
     - 0.68
     - 30.8 /V
     - 0.54
   * - Source output, bottom
     - 20.2 /V
     - 2.28
     - 15.7 /V
     - 2.21
     - 21.8 /V
     - 1.83
   * - Source output, cascode
     - 29.7 /V
     - 0.63
     - 22.8 /V
     - 0.65
     - 31.3 /V
     - 0.50

The devices on one gate net share their gate voltage, so that their inversion levels
differ only by their thresholds. At ff_wcs and -40 C the sink bottoms and the sink
reference on VBNO sit at IC 3.4 and the longer nMOS copy at 4.0, the source bottoms and
their reference on VBPO at 1.8, and MP3, MP4 and the pMOS copy on VBP at 3.3 and 3.4.

14.4 What the shares say
------------------------

Each part that mirrors its current straight to the outputs reads the hand figure of its
fingers in parallel within 9 % at all three points. A finger's figure is gm/Id times the
kit's sigma(VT) over the root of its gate area, with the kit's mobility, dW and dL terms
added in square. The core mirror reads twice its ratio error, as Ribstrand architecture,
section 2.1 has it, within 5 %. These parts are therefore bound by gate area at their
inversion level, and a part's variance halves for twice its gate area at the same W/L.

The largest share, the sink bank reference of two fingers of 4.565u x 12u, sets VBNO for
the sinks and, through the nMOS copy, for the sources. More reference fingers halve its
share for each doubling, at the price of a ratio of outputs to reference other than 4. The
core mirror of 2 + 2 units of 36u x 5u and the pMOS copy of 18u x 5u share VBP, where
MP3 and MP4 keep 52 mV and the pMOS copy 6 mV above vdsat at ff_wcs and -40 C. They have no
room for a higher level and are area-bound. The core pair holds 10 to 14 % with units of
658 um2 already, and moves with the offset over Rs I_BIAS rather than with gm/Id.

A higher inversion level lowers gm/Id at the same area, and from IC 3.4 to about 8 the
EKV relation cuts gm/Id by about 28 %, near half of the variance, for some 40 mV more
vdsat. That suits the nMOS devices on VBNO better than the pMOS devices on VBPO. The
sink bottoms' vdsat of 120 mV and their cascodes' 92 mV leave room against the sinks'
0.35 V, while the source bottoms' 102 mV and their cascodes' 89 mV take most of the
sources' 0.25 V from VDD. The sources' own reference of two fingers of 11.375u x 3.5u,
15 % of their variance, is area-bound for that reason. These figures are the model's vdsat
at the nominal working point, and the compliance bench judges any such change.

By the shares alone, twice the gate area of the sink bank reference, the core mirror and
the pMOS copy at ff_wcs and -40 C would take 31 to 32 % off a sink's variance and 24 to
25 % off a source's, which gives 0.98 to 1.01 % and 1.09 to 1.13 %. The sources' reference
at twice its area would take 7 to 8 % more, for 1.03 to 1.07 %. These are estimates from
the shares of section 14.2, not runs. The rows judge 40 fixed seeds, and on the extracted
netlist seeds 1 to 40 read about 20 % above its 200-seed figure at ff_wcs and -40 C. A
40-sample sigma is known to about 11 % (Ribstrand architecture, section 2.1), so a cell at
1.2 % over many seeds reads above 1.333 % in about one draw of six.

14.5 Proof of each operating point
----------------------------------

The op, supply, compliance and mc benches find each operating point twice. The first comes
from another guess, with VBNO at 0.40 V and VBPO at 0.72 V and every other net at the
working point of tt and 27 C, and the second, after alterparam and reset, from the working
point itself, which gives the figures. A sweep is held to the first at VDD or at the
outputs' 0.6 V. Where the six bias nets of the two lie more than 0.2 mV apart, the run
prints an error, so that signoff voids it and the row is not measured. The nets are
compared and not the currents. Where an operating point falls back on ngspice's transient
op, its nets lie within a few microvolts of the working point, but the currents of the
loads' sources were up to 1 % off on a candidate of section 14.6, with the charging
currents of its last step. A guess that moved every bias net fell back that way for two
samples of a candidate at tt and at fs, -40 C, so the other guess moves the two nets of
the bank references alone, where the false solution of finding R23 lay. The benches solve
at a reltol of 1e-4 with Sparse 1.3, since with KLU a candidate fell back on the transient
op at ss_wcs and -40 C where Sparse found its operating point by gmin stepping.

The stand-in tests/cases/cgm_bias_two_points.spice has two stable working points, VBNO at
0.32 V and at 0.40 V, and each of the four benches refuses it with the nets 80 mV apart, in
tests/test_operating_point_proof.py. On the resized cell the 840 samples of the sign-off run
of section 14.7 all passed the proof, as did the 840 samples of a run of the mc bench on
the sizes before the repair, ``signoff sim signoff/ribstrand.toml mc -j 4 --out
build/mc_proof``, when the proof still compared currents within 0.05 %.

14.6 Resize
-----------

The candidates were judged first on the schematic at ff_wcs and -40 C, each output's
sigma/mean over seeds 1 to 40, the sign-off's, and over seeds 1 to 200. Each candidate's
netlist was written from DESIGN with its changes by a scratch script outside the
repository, and its runs came from ``python3 benches/mismatch_split.py split --corner
ff_wcs --temp -40 --samples 200 --parts all --cell NETLIST`` on 2026-12-26, then the same
with ``--samples 40 --reuse``. The candidates and their worst figures are the following,
sinks and sources apart.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Change from the sizes before the repair
     - Sinks, 40 and 200 seeds
     - Sources, 40 and 200 seeds
   * - before
     - none
     - 1.397 and 1.212 %
     - 1.376 and 1.295 %
   * - legs
     - both legs at half of I_BIAS, references of four fingers, both copies twice as wide,
       leg resistors half as long
     - 1.126 and 1.130 %
     - 1.048 and 1.100 %
   * - legs and mirror
     - the legs, the core mirror at 4 + 4 units, the pMOS copy 72u x 5u
     - 0.793 and 0.921 %
     - 0.829 and 0.931 %
   * - mirror
     - the core mirror at 4 + 4 units, the pMOS copy 36u x 5u
     - 0.953 and 1.044 %
     - 1.084 and 1.227 %
   * - mirror, sink leg
     - the mirror, the sink leg alone at half of I_BIAS
     - 0.908 and 0.894 %
     - 0.874 and 0.970 %
   * - mirror, sink fingers
     - the mirror, sink fingers of twice the gate area at the same W/L
     - 0.808 and 0.944 %
     - 1.091 and 1.247 %
   * - mirror, both banks
     - the mirror, both banks' fingers and the nMOS copy at twice the gate area
     - 0.785 and 0.902 %
     - 0.861 and 1.000 %
   * - mirror, source leg
     - the mirror, the source leg alone at half of I_BIAS, nMOS copy 8 fingers at 28u
     - 0.985 and 1.077 %
     - 1.040 and 1.051 %
   * - in use
     - the mirror, the source leg at half of I_BIAS, sink fingers of twice the gate area,
       nMOS copy 8 fingers at 23.4u
     - 0.834 and 0.935 %
     - 0.956 and 1.011 %

A core mirror of the same area at 51u x 7.07u, tried first, read 1.42 to 1.47 % with the legs,
since its outputs fell 7.5 % and the core cascode MNC1 sat in triode, and was dropped. Every
candidate with the sink leg at half of I_BIAS lost its operating point at ss_bcs and ss_wcs,
-40 C, on the schematic. Gmin stepping met a singular matrix at the inner node of the sink leg
resistor, source stepping failed, and ngspice fell back on its transient op, with KLU and with
Sparse 1.3, and with rshunt, gminsteps, srcsteps or itl1 raised. The pMOS copy at half of
I_BIAS alone did the same, and the candidate with the sink leg alone, given nodesets at its
exact working point, converged at once. The candidate with both banks at twice the gate area
was met in every row on the schematic but restart, whose worst settle time rose from 5.73 to
8.96 us at ff_wcs and 125 C, as the quarter-current legs charge twice the gates. The sizes in
use keep the sink leg at a quarter of I_BIAS, run the source leg at half, whose doubled current
charges the source bank's gates as fast as before with a reference of twice the area, and give
the sinks fingers of twice the gate area. The nMOS copy's length sets the sources against the
sinks, since it copies the sink reference at another length. At 25.2u, 24.0u and 23.4u the
sources read 0.940, 0.978 and 0.998 of the sinks at tt and 27 C on the schematic.

14.7 Rows after the resize
--------------------------

Every row was judged by ``make signoff`` on 2026-12-26 on the design of commit f892e70, on
the netlist extracted with wiring resistance and capacitance, and again by the sign-off run
of ``.ci/run`` on a clean clone of that commit the same day, which read the same worst
figures (cgm_bias datasheet, section 13). Its spec check met every
binding row of cgm_bias but the four wake rows of the power-down, and the faults check
caught all six faults. The worst figures are the following, beside those before the repair,
which come from the sign-off run of section 12.3 and, for the mismatch rows, from the run
after the budget repair of section 13.

.. list-table::
   :header-rows: 1

   * - Row
     - Before the repair
     - After the repair
   * - gm_rs
     - 0.9614, ss_bcs 125 C
     - 0.9609, ss_bcs 125 C
   * - nominal_low, nominal_high
     - 9.794 to 9.906 uA
     - 9.742 to 9.816 uA
   * - supply
     - 2.482 %
     - 2.341 %, ss_bcs 125 C
   * - startup_ramp
     - 4.71 us
     - 6.84 us, ss_wcs 125 C, 1 us ramp
   * - startup_zero
     - 5.92 us
     - 7.44 us, ss_wcs 125 C
   * - startup_leg
     - 0.0057 %
     - 0.0057 %, ff_wcs 125 C
   * - compliance
     - 1.928 %
     - 1.917 %, ff_bcs 125 C
   * - mismatch, sinks
     - 1.495 % at ISNK2, ff_wcs -40 C
     - 1.035 % at ISNK4, ff_wcs -40 C
   * - mismatch, sources
     - 1.569 % at ISRC3, ff_wcs -40 C
     - 1.100 % at ISRC4, ff_wcs -40 C
   * - pd_supply
     - 0.577 uA
     - 0.571 uA, ff_wcs 125 C 1.32 V
   * - pd_leak
     - 0.077 uA
     - 0.081 uA, ff_bcs 125 C 1.08 V
   * - supply_current, stretch
     - 51.24 uA
     - 55.98 uA, ss_bcs 125 C
   * - source_compliance, project
     - 0.254 %
     - 0.308 %, ss_bcs 125 C
   * - core_margin, project
     - 15.1 mV
     - 15.1 mV, ff_wcs 125 C 1.08 V

Every mismatch row is met at all 21 points, the worst 40-sample figure 1.100 % against
1.333 %. The datasheet gives each output at every point (cgm_bias datasheet, section 9).

14.8 Wake and area
------------------

The larger gates slow the nets that the sinks hang on and the doubled source leg speeds
those of the sources. ``python3 benches/pd_hand.py`` on the schematic at tt and 27 C on
2026-12-26, with the netlist before and after the repair, gave the conductance that drives
each held net and its capacitance as follows.

.. list-table::
   :header-rows: 1

   * - Net
     - Before
     - After
   * - VBN
     - 22.4 pF on 57.3 uS, 0.39 us
     - 24.1 pF on 57.2 uS, 0.42 us
   * - VBP
     - 15.5 pF on 54.8 uS, 0.28 us
     - 23.5 pF on 70.3 uS, 0.33 us
   * - VBNO
     - 20.6 pF on 29.7 uS, 0.69 us
     - 34.7 pF on 30.5 uS, 1.14 us
   * - VBPO
     - 12.5 pF on 40.5 uS, 0.31 us
     - 13.0 pF on 80.9 uS, 0.16 us

After the 10 us hold at tt and 27 C the extracted cell is within 2 % 0.37 us after the release,
where it took 1.11 us before. At 125 C it is slower than before at some points. The wake rows
after the resize, from the run of section 14.7, are the following, with the points that miss.

.. list-table::
   :header-rows: 1

   * - Row
     - Before the repair
     - After the repair
   * - pd_wake, 10 us
     - 1.06 us at ss_bcs 125 C, 1 of 21 missed
     - 1.43 us at ss_bcs 125 C and 1.22 us at sf 125 C, 2 of 21 missed
   * - pd_resettle, 10 us
     - 3.64 us at ff_wcs 125 C, 1 of 21 missed
     - 3.64, 3.62 and 3.56 us at ss_bcs, ff_wcs and sf 125 C, 3 of 21 missed
   * - pd_wake_long, 1 ms
     - 3.79 us at ss_wcs 125 C, 17 of 21 missed
     - 3.92 us at ss_wcs 125 C, 13 of 21 missed
   * - pd_resettle_long, 1 ms
     - the 5 us window at ss_wcs and ff_wcs 125 C, 15 of 21 missed
     - the 5 us window at five points, 19 of 21 missed

The cell is 810.94 um by 136.15 um, 110,409 um2 by the area run and the sign-off's area row,
where it was 637.44 um by 136.15 um and 86,787 um2, since the sink bank's fingers are wider and
the mirror, the source reference and both copies hold more fingers. The area stretch row of
20,000 um2 stays missed.

14.9 Cost of the sign-off after the resize
------------------------------------------

The sign-off run of ``.ci/run`` on a clean clone of commit f892e70 on 2026-12-26 took
3,080 s in all, with its spec check in 2,513 s and its faults check in 428 s, as signoff
printed them. The model test and ``make views`` shared the machine with it for about three
minutes, and nothing else did. Each bench's runs are given in the following table, timed as
in section 13.1 from the run folders, beside the run after the budget repair of section 13.2.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds after the budget repair
     - Seconds after the resize
     - Longest run after the resize
   * - mc
     - 840
     - 1,717
     - 9,825
     - 85 s
   * - startup
     - 84
     - 2,691
     - 3,203
     - 77 s
   * - wake
     - 42
     - 2,234
     - 2,124
     - 73 s
   * - compliance
     - 21
     - 285
     - 1,483
     - 280 s
   * - op
     - 85
     - 240
     - 1,415
     - 78 s
   * - supply
     - 21
     - 62
     - 577
     - 68 s
   * - pd
     - 63
     - 423
     - 397
     - 12 s
   * - restart
     - 21
     - 217
     - 230
     - 17 s
   * - ring study
     - 1 command
     - 123
     - 123
     - 123 s
   * - all
     -
     - 7,992
     - 19,377
     -

The four benches that prove each operating point (section 14.5) take 13,300 s of the 19,377 s.
In the mc bench 175 of the 840 samples found their operating points only by gmin stepping,
every sample at ss_bcs, ss_wcs and sf at -40 C, 49 of the 80 at ff_bcs and ff_wcs at -40 C,
five at fs and -40 C and one at tt and 27 C. They took 18 to 85 s each and 7,114 s together,
and the other 665 samples 3 to 8 s each and 2,705 s together, by the folders' file times to the
second. The spec check of cgm_bias and its faults thus take 49 min, against the 20 min of their
budget (Ribstrand architecture, section 16), and CI as a whole 51 min, against the plan's 50
and the limit of 60.
