.. =============================================================================
.. doc/design_review.rst  Design review findings and their coverage
.. =============================================================================

=============================
Ribstrand design review table
=============================

1 Scope
=======

Design review of the Ribstrand plan raised seven findings, R1 to R7, and its layout round five
more, R8 to R12, and one survivor of a random layout-fault draw. Its next-release round, on the
power-down of cgm_bias and the two oscillators, raised four more, R13 to R16, and a study of
the power-down hold made after that round added R17, and its budget round six more, R18 to R23.
This table gives the failing case, severity and fix of each, and the test or run of this
project meant to cover it. The primitives, their own checks, the sizing code, the schematic and
layout of cgm_bias, all of its benches and the ring study are built, every bench has run in
full on the netlist extracted with wiring resistance and capacitance, and the specification's
rows are judged there by ``signoff run``. The crossing runs are recorded in cgm_bias crossing
runs. The power-down of cgm_bias is built and judged on the extracted netlist, so R13 and R17
are covered, while ring_osc and relax_osc are not built yet, and section 6 says by what R14 to
R16 will be covered. Section 7 gives the budget round, whose findings the budget repair covers
in part. Figures of sections 2 to 5 are those of the sizes before the power-down switches, with
Rs at 8.65u, from the extracted set and the extracted 300 with wiring resistance and
capacitance of cgm_bias characterisation, section 9, made on 2026-12-25, unless a figure is
named as one of the schematic or of the netlist with wiring capacitance only, both of which had
Rs at 8.9u.

2 Findings
==========

The findings and the tests or runs meant to cover them are the following.

.. list-table::
   :header-rows: 1
   :widths: 10 8 32 25 25

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1, supply row with the plain core
     - high
     - The drains of MN2 and MP4 follow VDD one for one. I_BIAS moved 10.6 % over 1.08 to
       1.32 V at tt 27 C and up to 13 % over corners, against 3 %. A longer pMOS did not help.
     - Cascode MN1:MN2, MP3:MP4 and every copy feeding VBNO and VBPO, leaving a stack of about
       0.83 V at 1.08 V, ss_wcs and -40 C.
     - The supply row, met on the extracted netlist at 7 corners and 3 temperatures, worst
       2.63 % at ss_bcs 125 C, against 2.32 % on the schematic. The core-only figures are
       recorded in cgm_bias characterisation, section 3.
   * - R2, R* bounded at the wrong corner
     - high
     - R* I_S1 follows Rs I_BIAS, which is lowest cold. R* sized at ff_bcs, 125 C and 1.32 V let
       S3 carry 2.8 to 3.9 % of I_BIAS at tt 27 C and 13 to 18 % at ff_wcs -40 C, against 1 %.
     - R* takes its largest value over all corners, temperatures and supplies, about 115 to
       130 kOhm at ff_wcs, -40 C and 1.32 V. Leakage and S1 in triode are checked at ff, 125 C.
     - The startup_leg row, met on the extracted netlist at 7 corners and 3 temperatures at
       1.2 V, worst 0.0059 % at ff_wcs 125 C, against 0.0063 % on the schematic. R* keeps its
       largest value over the corners, and S3 is 4u x 1u. The test case
       test_restart_without_s3_never_settles and the startup_open fault show that the restart
       bench fails a cell whose S3 does nothing, and the mirror_2x fault that the gm_rs row fails
       a core at K = 2. At 1.32 V and -40 C the extracted cell reads 1.2e-08 % at ss_wcs and
       1.3e-05 % at ff_wcs, in the datasheet corners run of cgm_bias datasheet, section 3. The
       crossing runs, with wiring capacitance only, read 1.6e-08 % and 1.8e-05 % there
       (cgm_bias crossing runs, section 3).
   * - R3, gm Rs replica reads low
     - high
     - At ff_wcs -40 C, with S3 leaking into VBN, the short form (gm/Id) x V(NS) of an MN1
       replica read 1.138 and passed, while the device probe read 1.353 against 1.15.
     - gm_rs is gm of the MN1 replica at VBN times V(NS), over the current of an MN2 replica at
       VBN, NS and ND2, with ND2 labelled.
     - tests/test_op_bench.py compares the replica figures of the op bench with the schematic's
       device probes at tt 27 C, ff_wcs -40 C and ss_bcs 125 C within 0.5 %. The row is met on
       the extracted netlist, worst 0.966 at ss_bcs 125 C. At tt 27 C the replicas read the
       extracted MN1 and MN2 fingers to 6 ppm on the netlist with wiring capacitance only
       (cgm_bias characterisation, section 8.5), and that comparison has not been made with
       wiring resistance.
   * - R4, mismatch budget does not close
     - high
     - 300 samples of the core alone gave a sigma/mean of 1.37 % against 1.333 %, with 1.38 % from
       the 20u/2u pMOS mirror and 0.39 % from Rs, which the budget left out.
     - The budget of Ribstrand architecture, section 2.1, at most 1.0 % in total. The 40-sample
       gate stays, and a 300-sample run is made outside CI.
     - The eight mismatch rows, met with 40 samples on the schematic, worst 1.033 % at ISRC2,
       and on the extracted netlist, worst 1.029 % at ISRC4. The 300-sample runs, worst 0.921 %
       on the schematic and 0.944 % on the extracted netlist, both at ISRC2, hold the budget
       total (cgm_bias characterisation, section 9).
   * - R5, start-up rows cannot fail a cell that never starts
     - high
     - With S3 removed, at ss_bcs -40 C, the outputs stayed at 53 to 59 pA for 100 us. Judged
       against their own final value they stayed above 90 %, so settle_us read 0 and passed.
     - The reference is each output's working point from an .op with .nodeset in the same deck.
       The window runs at least 50 us past the release or the ramp, and an output that never
       arrives prints the window length.
     - The test case test_restart_without_s3_never_settles in tests/test_startup_benches.py
       takes S3 out with tests/faults/s3_removed.patch, which joins its drain to its source, and reads 60 us, the whole window, at
       ss_bcs -40 C. The faults startup_open and mirror_2x patch the schematic and the layout
       alike, and fail the startup_zero and gm_rs rows on the extracted netlist in the faults
       check of signoff.
   * - R6, wide-swing bias leaves the sink bottom device in triode
     - medium
     - With a quarter-width VBNC diode at tt 27 C the bottom device had a VDS of 95 to 123 mV
       against a vdsat of 130 mV. Outputs read 8.74 to 8.91 uA and spread 2.3 to 2.7 % over
       0.35 to 0.95 V.
     - The exercise N1 leg with R sized from the simulated vdsat near R I = 0.2 V, and the bottom
       reference device under its own cascode, which gave 0.4 to 1.4 % over five corners.
     - tests/test_op_bench.py prints the VDS - vdsat margin of every output's bottom device at
       tt 27 C, ff_wcs -40 C and ss_bcs 125 C and fails on a negative one. The nominal and
       compliance rows are met on the extracted netlist, compliance worst 1.89 % at ff_bcs
       125 C.
   * - R7, supply-current stretch does not close hot
     - medium, stretch
     - At ff_bcs 125 C, with I_BIAS at 15.85 uA, the core, start-up leg and one full-current bias
       leg per output kind drew 72 to 78 uA, against 60 uA.
     - Feed the bias legs at a quarter of I_BIAS through ratioed mirrors, with their mismatch in
       the R4 budget, or print the row unmet with its best figure.
     - The supply_current stretch row, met on the extracted netlist at every corner and
       temperature, worst 52.6 uA at ss_bcs 125 C. It gates nothing.

3 Checked and sound
===================

Design review of the Ribstrand plan, section Checked and sound, reports that gm Rs spans 0.957 to
1.101 at the mismatch-sized units, that mirror_2x drives it to 0.6 to 0.7, that sink compliance
with ideal copies and full cascodes is 1.2 to 1.6 %, and that a 1 ms ramp took 6.5 s, which closes
the CI budget. It finds that the ROW/schematic pending rows pass the lock and that the
ribstrand:faults:* row matches the faults check of signoff. These are the review's own statements,
and none of them was rerun by this project.

4 Cases of the second review
============================

A second review of the plan raised two cases from reading the plan and the specification. Both
held for the plan, and each was then run on the schematic of cgm_bias.

4.1 Start-up lifts only VBN
---------------------------

From zero current at -40 C and 1.2 V, S3 lifts VBN alone. The cascode of MN2 still has 0 V on its
gate, so MP3 carries nothing, VBNC and VBPC wait for copies of a current that does not flow, and S1
pulls SU down once VBN is high. So the self-biased cascodes can hold every output at zero.

The case held on the schematic of cgm_bias. Started with VBN, VBNC and VBNO at VSS and VBP, VBPC,
VBPO and SU at VDD, at ss_bcs and -40 C, the cell with S3 alone left the first sink at 3 nA after
60 us. A first fix, S4 from VDD to VBNC gated by SU, started the cell, but it also biased the
outputs of a core that had never started, so a cell without S3 still passed the restart bench.

The cell now frees both cascode gates only while S3 lifts VBN. S4, gated by SU, passes VBN on to
VBNC. S5, gated by SU, and S6, gated by VBN, pull VBPC down in series. S2, a cascode of S1 on
VBNC, keeps SU up until VBNC has risen as well, since VBN rises with no current in the core. The
restart bench starts from the forced state above, and the startup_zero row is met on the
schematic at all 7 corners and 3 temperatures, worst 4.60 us at ff_wcs and 125 C. Without S3 the
same bench reads the whole window of 60 us, which test_restart_without_s3_never_settles holds.
The figures come from ``signoff sim signoff/ribstrand.toml restart --schematic``, run on
2026-12-25.

4.2 Source outputs without a voltage range
------------------------------------------

Ribstrand architecture, section 2.4, gives the sinks 0.35 to 0.95 V and the sources no range, and
the compliance bench sweeps only the sinks. A source that needs 0.45 V below VDD thus passes every
row, yet a user who loads it at 0.85 V leaves it 0.35 V, so its cascode enters triode and its
current drops.

The case held for the plan, which gave the sources no range and no bench. The sources
now have the range 0.25 V to VDD - 0.35 V. The compliance bench sweeps each source over
it and prints compliance.source_spread_pct, which the project's own row source_compliance
prints at every corner, and tests/test_sweep_benches.py holds it to 2 % on the schematic at
all 7 corners and 3 temperatures. The worst figure in ``signoff sim signoff/ribstrand.toml
compliance --schematic``, run on 2026-12-25, was 0.22 % at ss_bcs and 125 C.

5 Layout round
==============

The layout round of the design review read the floorplan, the start-up stacks, the faults on the
layout and the ring study. Its findings and the tests or runs meant to cover them are the
following.

.. list-table::
   :header-rows: 1
   :widths: 10 8 32 25 25

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R8, shared devices counted once in the mismatch budget
     - high for the plan
     - MN1 and MP3 set the core current and every output's copy again, with the same sign, so
       the plan's per-stage budget hid about 0.9 % at the sources.
     - The budget is checked on each output's whole chain by simulation (Ribstrand architecture,
       section 2.1). The nMOS copy that feeds the source leg is four times its first gate area.
     - The eight mismatch rows with 40 samples, and the 300-sample runs of ``signoff sim
       signoff/ribstrand.toml mc --samples 300`` on the extracted netlist, every sink 0.829 to
       0.882 % and every source 0.929 to 0.944 %, and on the schematic (cgm_bias
       characterisation, section 9.3). The sources read 1.007 to 1.029 % with the earlier copy,
       extracted with wiring capacitance only.
   * - R9, quarter-current legs too slow to charge the bank gates
     - medium, did not hold
     - About 14 pF on VBNO lifted 0.5 V by a 1.5 uA leg was claimed to take 4.7 to 10 us at
       ff_wcs, -40 C.
     - No change, since S4 passes VBN to VBNC and S5 and S6 pull VBPC during start-up.
     - The startup_ramp and startup_zero rows, judged by ``signoff run`` and by ``signoff sim
       signoff/ribstrand.toml startup restart`` on the extracted netlist with its 3,434 fF of
       wiring capacitance and 1,804 wiring resistors at every corner, temperature and ramp,
       worst 4.31 us at ff_wcs 125 C with the 1 us ramp and 5.49 us at ff_wcs 125 C from zero
       (cgm_bias characterisation, section 9.2).
   * - R10, core devices at the edge of saturation
     - medium, held in part
     - MN2 sat 6.8 mV inside vdsat at ss_wcs, -40 C and 1.08 V, MN1 9.5 mV at ff_wcs, 125 C, and
       MP3 1.3 mV at ff_wcs, -40 C and 1.08 V.
     - Core and mirror cascodes sized wider than an output's cascode, and the op bench prints each
       core device's VDS - vdsat through replicas on labelled nets.
     - The op bench prints core_margin_mv, the project's core_margin row reads it at every corner,
       temperature and 1.08, 1.2 and 1.32 V, and tests/test_op_bench.py compares each replica
       margin with the device probe and holds MN2, MP3 and MP4 at 50 mV or more at 42 points.
       MN1 reads 17.5 mV at ff_wcs, 125 C and 1.08 V, held in part only, listed as
       miss:test_core_margin_at_every_point with three attempts in cgm_bias characterisation,
       section 6.
   * - R11, layout landing breaks the design faults
     - medium, holds
     - A fault that patches only the schematic fails LVS once the layout exists, so it catches
       nothing and the faults check fails.
     - The faults that patch the design move in the same landing as the layout, each build
       regenerating both views.
     - The faults check of ``signoff run`` in ``make test``. mirror_2x patches
       ribstrand/design.py, which both generators read, and startup_open the schematic and the
       layout's connection table alike. Each builds both views again on the copy and fails its
       row on the copy's extracted netlist, spec:gm_rs at 0.550 (ss_bcs 125 C) and
       spec:startup_zero at 60 us (tt -40 C), in ``signoff run signoff/ribstrand.toml -v`` with
       wiring resistance and capacitance on 2026-12-25. ring_deleted and dummy_removed act on
       cgm_bias's core pair and are caught by the ring and placement checks.
   * - R12, output bank order gives the outputs different centroids
     - low, holds
     - In ISNK1 ISNK2 ref ISNK3 ISNK4 a linear gradient moves ISNK1 and ISNK4 by two pitches
       against the reference and ISNK2 and ISNK3 by one, with opposite signs.
     - Each bank is one row ordered D 1 2 3 4 R 4 3 2 1 D, each half two mirrored pairs of
       fingers, drawn by the cascode primitive from a list of finger roles.
     - The placement check judges each output's centroid against the reference's and the dummies
       at both ends. tests/test_bank_placement.py holds banks with an output's halves on one side,
       each offset just inside and just past 0.1 um, and a bank drawn by the generator with
       output 1 left and output 2 right of the reference, which fail. The bank test cell passes
       in make check-placement.
   * - Random layout-fault draw, the survivor
     - not graded
     - The p+ ring of the rarray test cell, with its pSD removed along one side, passed every
       check, because the ring check judged only rings that a gate needs.
     - The ring check judges every drawn ring, closed in diffusion and Metal1 and carrying its
       implant all round.
     - tests/test_ring.py holds the rarray-like ring without pSD on one side, a copy of the
       built rarray cell with its left pSD side removed, n+ rings under pSD, and two rings with
       the bad one on either side. Gateless rings cut through both their diffusion and their
       Metal1, by one grid step or by up to 1 um, and a ring round a resistor with a whole side
       left out, fail as open. Open taps are grouped by the device or space they surround, the
       nearest tap on each side anywhere across its width, however far apart the taps lie, so a
       ring cut at two opposite corners fails as open. tests/test_ring.py holds such rings round
       a resistor with the ends of their taps 2 um apart along x or along y, one grid step
       farther and 2.54 um apart, and cut by 2.62 by 2 um boxes across the resistor's centre
       lines beside a closed ring, upright and turned, which fail as open. Taps that stop on the
       edges of the resistor's span without facing each other across the middle are no ring,
       and one grid step farther in they fail as open. Round an empty space, the taps of a ring
       cut at two corners fail as open once their ends pass each other by one grid step.

6 Next-release round
====================

The next-release round read the plan's power-down, ring oscillator, relaxation oscillator,
their primitives, extraction and budgets. Its findings, and the rows and runs that cover them
or are to cover them once their parts are built, are the following. R13 and R17 are covered by
the sign-off run of 2026-12-26 (cgm_bias characterisation, section 12), and the others are not
covered yet.

.. list-table::
   :header-rows: 1
   :widths: 10 8 32 25 25

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13, VBNC and VBPC not held in power-down
     - high
     - With only the diode connections of MN1, MP3 and the bank references opened, the
       self-biased wide-swing legs discharged VBNC from 0.42 to 0.57 V to 0.05 to 0.26 V within
       10 us, and a sink came back within 2 % only 3.1 to 6.4 us after release.
     - Every path that discharges one of the six bias nets is opened, the legs included, and the
       wake bench prints each net's droop.
     - pd_resettle at 10 us and 1 ms of power-down, and the droops that the wake bench prints.
       Every path named in the finding is opened by a switch, and after the 10 us hold VBNC
       has moved by 36.6 mV at tt and 27 C and by at most 135.2 mV, at sf and 125 C, over the
       21 points of the sign-off run (cgm_bias characterisation, section 12.3). pd_resettle is met after 10 us at 20 of 21 points and
       missed after 1 ms at 15, and stays in signoff/pending, printed unmet.
   * - R14, a single-stage comparator breaks relax_temp
     - high
     - A pMOS pair with a mirror load and an inverter, tail and ramp on a constant-gm current,
       moved its delay from 7.46 to 5.41 ns over -40 to 125 C, 4.1 % of the 50 ns half-period,
       against about 1 % that relax_temp leaves.
     - A comparator with far more gain-bandwidth, or a loop that cancels delay and offset, shown
       on the schematic to move its delay by at most 1 % of the half-period over temperature at
       every corner before layout.
     - relax_temp and a printed delay figure of the relax bench. Not yet covered, since relax_osc
       is not built yet.
   * - R15, both capacitor options of the plan fail a row
     - medium
     - VREF = I RREF grows 1.87 times from -40 to 125 C. An nMOS capacitor charged from 0.6 V
       drifted 3.8 to 4.7 % over temperature, against 2 %, and a pMOS capacitor with its well at
       VDD moved the half-period 1.23 to 1.77 % over supply at 125 C, against 1 %.
     - relax_supply, relax_temp and relax_mismatch are checked together on every capacitor
       candidate.
     - Those three rows, with every candidate recorded in the relax_osc characterisation. Not
       yet covered, since relax_osc is not built yet.
   * - R16, the ring benches nearly fill the sign-off budget
     - high
     - A starved ring beside a stand-in for the extracted cgm_bias cost 25 to 32 CPU seconds per
       simulated microsecond at a 100 ps step, and a 1 ns step read the frequency 2.6 % low and
       the duty 45.2 %.
     - ring_start at tt only, the first joint extracted run timed before the benches are
       written, windows just past their limits, fewer extracted devices, the longest benches
       first, and a measured CI total in every closing note.
     - The CI wall time of each landing and the timed first joint run. Not yet covered, since
       ring_osc is not built yet.
   * - R17, a hold of the six nets does not reach 2 % in 2 us
     - high, study after the review
     - With ideal switches holding the six nets, the pMOS sources and the outputs cut, the cell
       settled in 2.2 to 5.2 us at nine of ten points, because the cut coupled 50 to 570 mV into
       the held gates, the copy-leg loop has a time constant near 1 us, and leakage moved the
       held nets by 80 to 150 mV over 1 ms at 125 C.
     - The rows pd_wake, 10 % within 1.0 us, and pd_resettle, 2 % within 3.0 us, after both
       sleeps, with the pMOS sources kept on VDD and the currents cut at the drain or cascode
       side.
     - pd_wake and pd_resettle at 10 us and 1 ms, and the printed droops. The pMOS sources stay
       on VDD and every cut is at the drain or cascode side. After 10 us pd_wake and
       pd_resettle are each met at 20 of 21 points, and after 1 ms pd_wake is met at 4 and
       pd_resettle at 6, since leakage moves the held nets by up to 489 mV at ss_wcs and
       125 C. Three recorded attempts are in cgm_bias characterisation, section 12.4, and
       both rows stay in signoff/pending, printed unmet.

7 Budget round
==============

The budget round read the plan's end of section 12, its section 16, the lock and the
power-down's characterisation, and checked each finding against the runs of a clean-clone CI
of the cell with power-down. Its findings, and the rows, runs and tests that cover them or are
to cover them once their parts are built, are the following. The sign-off cost, the startup,
wake and pd steps and the ring study's hand-off form are recorded in cgm_bias
characterisation, sections 10.5 and 13.

.. list-table::
   :header-rows: 1
   :widths: 10 8 32 25 25

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R18, the budget left out two benches and priced joint runs from a stand-in
     - high
     - The first budget listed the startup bench and about 400 CPU s for the rest, without the
       wake bench (2,295 CPU s), the pd bench (554) and the ring study's 294 runs (6,179). The
       joint ring runs beside the rc-extracted cgm_bias took 20 to 57 s for about 13 periods.
     - Every bench in the budget; 6, 20, 12 and 12 minutes for set-up, cgm_bias and each
       oscillator; the hand-off, two-pass and joint forms; the ring study's row and the spread
       rows at tt alone.
     - The cost table of cgm_bias characterisation, section 13, before and after the budget
       repair, and the CI wall time of each landing. The ring row runs at tt alone in the
       hand-off form (section 10.5). The oscillators' shares are not yet covered, since
       ring_osc and relax_osc are not built yet.
   * - R19, a run that never settles could pass a start or wake row
     - high
     - A period drifting 0.8 %/us through ring_start's 17 us window read 14.5 us against the
       window's last period, and the startup bench's 1 ms ramp reads 0 us at every point, so a
       coarser step there could not be judged on its figure.
     - Start and wake rows judged against the settled period, the mean of the last 20 periods
       once they agree within 0.2 %; the startup step coarsened only in the ramp's body and
       judged on waveforms; no window shortened.
     - The startup step is judged on each output's 90 % crossing and the currents at the end
       of the ramp at tt 27 C, ss_bcs -40 C and sf -40 C, within 0.0035 % of the ramp and
       0.0004 % (cgm_bias characterisation, section 13.3). The cell without S3 stays under
       1.4 nA through the window with either step. settle_post.py and wake_post.py refuse a
       run that ngspice stopped short, held by tests/test_startup_benches.py and
       tests/test_wake_bench.py. The settled-period rule is not yet covered, since the
       oscillators' start and wake benches are not built yet.
   * - R20, the hand-off cannot judge power-down
     - high
     - An operating point with PD at VDD did not converge at the cold ss corners, and an ideal
       source forced into a cut IIN would err by as much as the 0.5 uA row.
     - ringpd and relaxpd run joint, in the pd bench's transient form.
     - ring_pd_supply and relax_pd_supply. Not yet covered, since ring_osc and relax_osc are
       not built yet.
   * - R21, the hand-off was accepted at one point, and its mismatch halves were correlated
     - high
     - A hand-off error within 0.5 % at each point can move relax_supply by its whole 1 %
       limit, and one seed for both runs replays the same deviates on the first devices of
       each netlist.
     - The hand-off compared at every point of each difference row at tt and its worst
       corner, within a tenth of the limit, and the second run's seed derived by a fixed
       rule.
     - The ring study's hand-off form is compared with the joint runs at all 21 points,
       within 0.11 % (cgm_bias characterisation, section 10.5). The difference rows and the
       derived seed are not yet covered, since the oscillators' benches are not built yet.
   * - R22, the long hold was called out of reach on the wrong quantity
     - high
     - The analysis bounded the hold, while the rows judge the time to come back, and with ideal
       switches the cell came back within 2 % in 2.83 us at ss_wcs 125 C after 1 ms. No
       attempt used a re-settling lever.
     - pd_wake_long and pd_resettle_long as binding rows of their own with no out_of_reach,
       and a repair that analyses the re-settling against the state at release and tries a
       lever.
     - pd_wake and pd_resettle after 10 us, and pd_wake_long and pd_resettle_long after
       1 ms, all run by the sign-off and listed in signoff/pending as not met yet, none as
       out of reach. The analysis, the lever and the hold curve are not yet covered.
   * - R23, mismatch was judged at tt and 27 C alone, and one op landed on a false solution
     - high, run after the review
     - At tt and -40 C, 40 samples read 1.30 to 1.43 % at six of eight outputs against 1.333 %.
       At ss_bcs and -40 C one sample's op read ISNK3 9.197 uA, against 8.338 uA from other
       nodesets and after a transient.
     - The mismatch rows at every corner and temperature; an mc bench that proves each
       sample's operating point; the cell resized for the cold.
     - The eight mismatch rows, met by the sign-off at 7 corners and 3 temperatures with 40
       samples each on the resized cell, worst 1.100 % at ISRC4, ff_wcs and -40 C (cgm_bias
       characterisation, section 14.7). The op, supply, compliance and mc benches find each
       operating point from two guesses and fail a run whose bias nets lie more than 0.2 mV
       apart, held by tests/test_operating_point_proof.py on a stand-in with two working
       points (section 14.5).
