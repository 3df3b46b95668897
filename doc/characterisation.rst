.. =============================================================================
.. doc/characterisation.rst  Recorded runs of cgm_bias outside CI
.. =============================================================================

===================================
cgm_bias characterisation
===================================

1 Scope
=======

This page records runs of ``cgm_bias`` that CI does not make, each with the command
and the date of the run that made it. All of them are on the schematic netlist
cells/cgm_bias.spice, since the cell has no layout yet. The sizes are those of
ribstrand/design.py on the commit that adds this page.

2 Sizes in use
==============

The sizes in use depart from the first sizes of the hand sizing in four ways. Every
ratioed mirror is made of fingers of one width, because the kit's lv models gave 2.5
times the current for twice the width at the low overdrive of the outputs (a 9.125u
against an 18.25u finger at a gate voltage of 0.29 V, tt 27 C). MN1, MN2 and the pMOS
mirror are twice as wide, to free the headroom that the copies of I_BIAS need at
ss_bcs, 125 C and 1.08 V. The nMOS copy that feeds the source leg is a copy of the sink
reference on VBNO and VBNC, not of MN1, for the same reason. The start-up leg has four
devices that the first sizes lack, S2, S4, S5 and S6 (section 5), and S3 is four times
as wide, since its gate sits well below its source at rest and leaks little. The core
and mirror cascodes are much wider than the outputs' cascodes, for the headroom of the
core devices (section 6).

The sizes are the following.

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
     - ccpair, pMOS 2:2
     - units of 36u x 5u in 2 fingers
   * - MPC3:MPC4
     - ccpair, pMOS 2:2
     - units of 144u x 0.5u in 12 fingers
   * - Rs
     - rarray
     - 8 segments of 2.5u x 8.9u
   * - R*
     - rarray
     - 10 segments of 1u x 69.3u
   * - S1, S2
     - kit devices
     - 47u x 14u in 4 fingers, 10u x 2u
   * - S3, S4
     - kit devices
     - 4u x 1u each
   * - S5, S6
     - kit devices
     - 1u x 4u, 20u x 1u
   * - Sinks and their reference
     - cascode, nMOS
     - 9.125u fingers, bottom 12u, cascode 2u, 4 fingers a sink
   * - Sources and their reference
     - cascode, pMOS
     - 22.75u fingers, bottom 3.5u, cascode 1u, 4 fingers a source
   * - Leg resistors, sink and source
     - rarray
     - 4 segments of 1u x 77u and of 1u x 61.5u

3 Supply shift of the core and the cell
=======================================

The supply bench prints, beside the worst output, the shift of the current in Rs read
through the replica of MN2, which is the core's own shift (finding R1). The figures
below come from ``signoff sim signoff/ribstrand.toml supply --schematic --corner tt``
and the same with ``--corner ss_wcs``, run on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Core, current in Rs
     - Cell, worst output
   * - tt
     - 27 C
     - 0.29 %
     - 0.56 %
   * - ss_wcs
     - -40 C
     - 0.55 %
     - 0.82 %

The worst figure over every corner and temperature was 2.02 % at ss_bcs and 125 C, in
the run of ``signoff sim signoff/ribstrand.toml supply --schematic`` on the same day.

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
     - 0.698 %
     - 0.799 %
   * - ISNK2
     - 0.706 %
     - 0.791 %
   * - ISNK3
     - 0.705 %
     - 0.796 %
   * - ISNK4
     - 0.739 %
     - 0.784 %
   * - ISRC1
     - 0.964 %
     - 0.990 %
   * - ISRC2
     - 0.937 %
     - 0.984 %
   * - ISRC3
     - 0.961 %
     - 0.987 %
   * - ISRC4
     - 1.005 %
     - 1.012 %

Every output meets the row's 1.333 % in both runs. ISRC4 reads 1.012 % in the
300-sample run, just past the budget total of 1.0 % in Ribstrand architecture, section
2.1, and the other sources lie within 2 % of it. The sources carry one more mirror stage
than the sinks, which the figures show. By a hand estimate from the kit's sigma(VT), the
copy's 110 um2 and a gm/Id near 20 per volt, the nMOS copy that feeds the source leg
adds about 0.7 %, the largest term of that stage, so a wider copy would restore the
margin. No run has tried it yet. The runs
were made after the start-up devices of section 5 were added, which reorders the
random draws, and the 300-sample sigma is known only to about 4 %.

5 Start-up
==========

S3 lifts VBN from the zero-current state, as in exercise N3. The cascode gates VBNC and
VBPC come from copies of a current that does not flow yet, so the cell frees them too,
but only while S3 acts. S4 passes VBN on to VBNC while SU is high, and S5 and S6 in
series pull VBPC down while SU is high and VBN has risen. S2 cascodes S1 on VBNC, so that
SU stays high until VBNC has risen as well. Without S3 none of them acts, and the cell
stays at zero (second review, case 1, in Ribstrand design review table, section 4.1).

S5 is long because it leaks into the source reference at rest, with only SU, about
70 mV, on its gate. At ff_wcs and 125 C it carries 59 nA at 1.32 V against about 14 uA
in the source leg. S6 is wide because its gate sits near threshold during start-up when
cold.

Both start-up benches integrate with Gear's method. With the trapezoidal rule the output
currents rang from one step to the next without decay after the release.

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
     - 1.96 us
     - ss_wcs, 125 C
   * - startup
     - 10, 100 and 1000 us
     - 0 us
     - every point
   * - restart
     - none
     - 2.26 us
     - ss_wcs, 125 C

The rows ask for 1.2 V only. The same benches with ``--at vdd=1.08`` and ``--at
vdd=1.32``, the startup bench at the 1 us ramp, run on the same day, gave the following
worst figures, all at ss_wcs and 125 C.

.. list-table::
   :header-rows: 1

   * - VDD
     - startup, 1 us ramp
     - restart
   * - 1.08 V
     - 2.18 us
     - 2.47 us
   * - 1.32 V
     - 1.77 us
     - 2.10 us

With the 1 us ramp, VBPC and VBPO start near 0.35 V, where the outputs held at 0.6 V pull
them while VDD is still 0 V, and are carried above VDD by the ramp. S5 and S6 bring VBPC
back down. The same startup run with S6 at 1u x 1u, made on the same day, read 6.6 us at
ss_wcs and -40 C, because S6 then held the pull on VBPC to well under a microampere.

6 Core headroom
===============

Every core device holds its VDS at least 50 mV above its vdsat at every corner,
temperature and supply end (Ribstrand architecture, section 2.1), except MN1 when hot,
as below. The cascodes of MN1, MN2, MP3 and MP4 share their gates VBNC and VBPC with the
output banks, so they are sized wider than an output's cascode, for a gate voltage lower
by the core devices' extra need. The sizes are the following.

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

At this low current density the kit's lv models give a gate voltage that depends on
the finger width. A wider nMOS finger lowers it, and a wider pMOS finger raises it,
sharply beyond about 12u. At ff_wcs and -40 C, pMOS cascodes of 216u x 1u in 8 fingers
left MP3 2 mV clear of vdsat, and the same width in 24 fingers 62 mV. The pMOS fingers
are held at 12u for that reason. The pMOS cascode is short because the start-up benches
slow with its width rather than its gate area, and a short device reaches the margin
with less width.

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
     - 17.4 mV
     - ff_wcs, 125 C, 1.08 V
   * - MN2
     - 55.7 mV
     - ss_wcs, -40 C, 1.08 V
   * - MP3
     - 58.7 mV
     - ff_wcs, -40 C, 1.08 V
   * - MP4
     - 59.6 mV
     - ff_wcs, -40 C, 1.08 V

MN1 falls short of 50 mV at 125 C at three corners and every supply, reading 17.4 mV at
ff_wcs, 32.3 mV at ff_bcs and 37.3 mV at fs, and 50.4 mV at tt. MN1 is diode-connected
through its cascode, so its VDS stays below its own VGS whatever the cascode's size. At
ff_wcs and 125 C its VGS is 0.247 V and its vdsat 0.226 V, and core cascode units of
2000u x 2u still left it at 22.3 mV. The margin at these points is set by MN1's own
VGS - vdsat, which the cascodes cannot move.

The new sizes move the following rows, from ``signoff sim signoff/ribstrand.toml BENCH
--schematic`` for each bench, run on the same day on the sizes in use and on the earlier
cascodes. The earlier startup_ramp figure is that of section 5. Sections 3 to 5 record
runs with the earlier cascodes.

.. list-table::
   :header-rows: 1

   * - Row
     - Earlier cascodes
     - Sizes in use
     - Where, sizes in use
     - Limit
   * - gm_rs, least
     - 0.939
     - 0.954
     - ss_bcs, 125 C
     - 0.85 to 1.15
   * - nominal_low
     - 9.958 uA
     - 9.855 uA
     - tt, 27 C
     - at least 9.5 uA
   * - supply
     - 2.02 %
     - 2.33 %
     - ss_bcs, 125 C
     - at most 3 %
   * - compliance
     - 1.74 %
     - 1.76 %
     - ff_bcs, 125 C
     - at most 2 %
   * - startup_ramp
     - 1.96 us
     - 3.36 us
     - ss_wcs, 125 C, 1 us ramp
     - at most 10 us
   * - startup_zero
     - 2.26 us
     - 4.31 us
     - ff_wcs, 125 C
     - at most 10 us
   * - mismatch_src4
     - 1.005 %
     - 1.070 %
     - tt, 40 samples
     - at most 1.333 %

The supply shift rises with the nMOS cascodes. At ss_bcs, 125 C and 1.08 V the wider
MNC2 sits about 80 mV inside its vdsat, so the drain of MN2 follows VBP more. Every
mismatch row rises by 6 to 8 %. Runs of an earlier trial of the sizes that widened one
kind of cascode at a time put the whole rise on the pMOS cascodes. Every source now
reads above the 1.0 % budget total of Ribstrand architecture, section 2.1. At 1.08 V
and 1.32 V, startup with the 1 us ramp gave 3.54 us and 3.22 us and restart 4.51 us
and 4.13 us, each its worst, from the same commands with ``--at vdd=1.08,1.32`` and,
for startup, ``--at ramp_us=1``.

Three trial sizes near those in use, with nMOS cascode units of 80u x 2u or 72u x 2u in
4 fingers, each lost one startup run at -40 C to a time step too small at ND2, so that
the row could not be judged. The sizes in use ran all 126 runs, every ramp at 1.2 V and
the 1 us ramp at 1.08 V and 1.32 V.
