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

The sizes in use depart from the first sizes of the hand sizing in three ways. Every
ratioed mirror is made of fingers of one width, because the kit's lv models gave 2.5
times the current for twice the width at the low overdrive of the outputs (a 9.125u
against an 18.25u finger at a gate voltage of 0.29 V, tt 27 C). MN1, MN2 and the pMOS
mirror are twice as wide, to free the headroom that the copies of I_BIAS need at
ss_bcs, 125 C and 1.08 V. The nMOS copy that feeds the source leg is a copy of the sink
reference on VBNO and VBNC, not of MN1, for the same reason.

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
     - units of 10u x 2u
   * - MP3:MP4
     - ccpair, pMOS 2:2
     - units of 36u x 5u in 2 fingers
   * - MPC3:MPC4
     - ccpair, pMOS 2:2
     - units of 18u x 1u in 2 fingers
   * - Rs
     - rarray
     - 8 segments of 2.5u x 8.9u
   * - R*
     - rarray
     - 10 segments of 1u x 69.3u
   * - S1, S3, S4
     - kit devices
     - 47u x 14u in 4 fingers, 1u x 1u, 1u x 1u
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
     - 0.51 %
   * - ss_wcs
     - -40 C
     - 0.55 %
     - 0.82 %

The worst figure over every corner and temperature was 1.94 % at ss_bcs and 125 C, in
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
     - 0.735 %
     - 0.794 %
   * - ISNK2
     - 0.730 %
     - 0.775 %
   * - ISNK3
     - 0.685 %
     - 0.772 %
   * - ISNK4
     - 0.795 %
     - 0.786 %
   * - ISRC1
     - 0.917 %
     - 0.942 %
   * - ISRC2
     - 0.975 %
     - 0.950 %
   * - ISRC3
     - 0.880 %
     - 0.933 %
   * - ISRC4
     - 0.907 %
     - 0.951 %

Every output holds the budget total of 1.0 % in the 300-sample run, against the row's
1.333 %. The sources carry one more mirror stage than the sinks, which the figures show.
