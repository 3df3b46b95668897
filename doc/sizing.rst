.. =============================================================================
.. doc/sizing.rst  Hand sizing of the bias cell
.. =============================================================================

=========================
Ribstrand hand sizing
=========================

1 Scope
=======

ribstrand/sizing.py holds the hand sizing of ``cgm_bias``. It follows Series N3:
Current Sources, exercises N1 to N3, and Analog IC Design, Lecture 8, and it is proven
on the series' own 0.18 um worked examples before it gives the first SG13G2 sizes. Sizes
are in um, currents in A and resistances in Ohm.

2 Technology records
====================

Two records feed the formulas. The series' record is the parameter set that the series
states, and the SG13G2 record is fitted to the kit's models by ``python -m ribstrand.fit``
from the sweep deck benches/fit/mos_sweep.sp. The fit runs the deck at tt 27 C and at
ff -40 C, reads the slope factor n from the steepest subthreshold decade, kp and VT from
a straight line through the square root of the drain current between 2 and 20 uA per
square, and the Early voltage per length from a 50 mV drain step at 5 uA per square. It
writes ribstrand/sg13g2_fit.py, which the tests hold to a fresh fit.

The records are the following, as ribstrand/sg13g2_fit.py holds them for SG13G2.

.. list-table::
   :header-rows: 1

   * - Record
     - Device
     - L (um)
     - kp (uA/V2)
     - VT (V)
     - Ua (V/um)
     - n
   * - Series N3
     - nMOS
     - 0.18
     - 184
     - 0.30
     - 4.6
     - 1.2
   * - Series N3
     - pMOS
     - 0.18
     - 43
     - 0.45
     - 12.5
     - 1.3
   * - SG13G2 tt 27 C
     - sg13_lv_nmos
     - 7.5
     - 302
     - 0.157
     - 0.77
     - 1.21
   * - SG13G2 tt 27 C
     - sg13_lv_pmos
     - 5.5
     - 70.3
     - 0.319
     - 8.8
     - 1.21

The record predicts 0.333 V for the gate of one 16u x 7.5u MN1 unit at 10 uA, and the
deck benches/fit/mn1_op.sp simulates 0.339 V at tt 27 C. The test that compares them
allows 20 mV, where an error of two in kp would move the prediction by more than 50 mV.

3 Where ours differs from the series
====================================

The worked-example tests print the series' value beside ours and gate on ours. The
differences are the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Series prints
     - Ours
     - Formula of ours
   * - Exercise N2, output current moved by a 1 V drain step
     - 1.53 uA
     - 1.65 uA
     - the series' own (gm4 ro4 ro3)^-1 dV with ro4 = ro3 = 15.33 kOhm, evaluated in full
   * - Exercise N3, R* bound at Vov1 = 0.2 V
     - 25 kOhm
     - 100 kOhm
     - the series' own R* > (VDD - Vov1 - 2 VTn) / I_ref with I_S1 = I_ref = 10 uA
   * - Exercise N3, R* bound at Vov1 = 0.4 V
     - 20 kOhm
     - 80 kOhm
     - the same inequality

The series also prints the beta-multiplier current with a factor (sqrt(K) - 1)^2. The
module uses (1 - 1/sqrt(K))^2 from Lecture 8, which gives the series' own Rs of 10 kOhm.
The series' W/L of 11 and 46 are 2 K I / (kp Vov^2), the W/L of a K-fold device.

4 First sizes of cgm_bias
=========================

``first_sizes()`` returns the starting sizes at I_BIAS = 10 uA and K = 4, and
``python -m ribstrand.sizing`` prints them. They follow the plan as listed below.

- The core is cascoded, with nMOS and pMOS cascodes at 0.15 V of overdrive (finding R1).
- R* is the largest bound over three points, tt 27 C at 1.2 V and 1.32 V and ff_wcs -40 C
  at 1.32 V, each with a subthreshold margin that holds S3 to 0.1 % of I_BIAS. The cold
  fast point binds (finding R2).
- MN1, the pMOS mirror, Rs and each output chain are sized to their shares of the
  mismatch budget, 0.5 %, 0.5 %, 0.2 % and 0.5 % (finding R4).
- The exercise N1 leg drops 0.2 V, near the simulated vdsat, rather than VG - VT
  (finding R6), and the bias legs run at a quarter of I_BIAS (finding R7).

The sizes printed by ``python -m ribstrand.sizing`` are the following.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - MN1 unit, MN2 as 4 units, S1
     - nMOS 23.5u x 14u, 2 fingers
   * - MP3, MP4
     - pMOS 36u x 5u, 4 fingers
   * - nMOS and pMOS cascodes
     - 3.5u x 1u and 13.5u x 1u
   * - S3
     - nMOS 1u x 1u
   * - Sink and source bottom devices
     - nMOS 36.5u x 12u and pMOS 45.5u x 3.5u
   * - Rs
     - rppd 2.5u x 96u in 8 segments, 9.9 kOhm
   * - R*
     - rppd 1u x 693u in 10 segments, 180 kOhm
   * - Exercise N1 leg
     - rppd 1u x 308u in 4 segments, 80 kOhm

5 Notes
=======

The kit's mismatch models give each lv nMOS a sigma(VT) of 3.9 mV um / sqrt(W L). At
Rs I_BIAS = 0.1 V a 1:4 pair of 120 um2 units then moves the core current by 0.80 %
(sigma/mean), against the 0.5 % share of Ribstrand architecture, section 2.1. The hand
sizing therefore asks for units of about 330 um2. The common-centroid test cell of the
library keeps the plan's 120 um2 unit. The 40-sample and 300-sample Monte Carlo runs of
the bias cell are not made yet.

The R* bound at ff_wcs -40 C comes out at 180 kOhm, above the 115 to 130 kOhm that the
review found by simulation. The hand sizing takes S3's threshold without body effect,
which can only raise the bound. The op bench at every corner replaces this estimate once
the bias cell exists.
