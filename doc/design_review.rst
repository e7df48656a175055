=======================
ptat_ref design review
=======================

ptat_ref is a 5 uA PTAT current reference for a charge-pump PLL on the 5 V
devices of sky130A. Two vertical PNP devices in an 8:1 ratio set the current
through R1, a two-stage error amplifier regulates viref, and a filtered output
mirror sources the current. The plan of the block and its specification were
examined for cases in which the block fails in ordinary operation, at its
limits and at changes of mode, or overruns a budget. Findings DR-1 to DR-9 came
from reading the plan and the specification with short ngspice runs of the
kit devices and of a schematic sketch of the core (sizes chosen for the sketch,
ideal R1, RF and CF). Their figures are schematic estimates and not
measurements of the block. The two later cases in section 4 came from reading
alone and were not simulated.


1. Findings
===========

The findings, their fixes in the plan and the test or run that must cover each
are listed in the table below. Sections are those of the architecture. A test
that does not exist yet is marked as not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A single 5 V stage that drives viref directly has a gain of only 130 to
       350. Because viref follows VDD volt for volt, the offset moves by 3 to
       5 mV/V. The supply sensitivity is 0.24 to 0.46 at tt, 27 C with no
       start-up current, and 2.1 to 3.2 at 125 C and 3.6 V, where T4 leaves
       saturation. tc_ratio reaches 2.12 to 2.30 at ff, 3.6 V, and I_out is
       about 6.4 uA at res low and 3.6 V.
     - high
     - Two-stage amplifier (section 2). The first stage drives NMOS T17 into
       the diode-connected PMOS T18 on viref, the gain against VDD is above
       70 dB, and the PMOS sources work in strong inversion.
     - benches/ptat/supply_ic.sp holds pwr_on low and starts the core from
       an initial condition. Its runs at tt 27 C, ss -40 C and ff 125 C are
       recorded with their command lines in the schematic datasheet of
       ptat_ref, section 4 (offset within 0.04 mV, gain against VDD 90 dB or
       more). ``make figures`` holds that gain above 70 dB at every corner
       and temperature. The temp bench runs at ff, 3.6 V in
       ``signoff run signoff/ptat.toml`` (tc_ratio 1.671 to 1.714 over the
       corners).
   * - DR-2
     - T16 at the reference note's 1 uA is 20% of the 5 uA core, and the
       amplifier needs an offset of I16/Gm = 15 to 23 mV to supply it. I_out
       is then 6.9 to 7.4 uA at tt 27 C, with a sensitivity of 0.76 to 0.99
       and tc_ratio of 1.24 to 1.45. A T16 small enough for the DC rows (about
       50 nA) discharges CF too slowly and takes 27 to 45 us at ss, -40 C,
       3.0 V.
     - high
     - T18 carries the current of T16, which reduces the error to
       I16 / (gm17 A1). The start-up study also weighs a series disable device
       that is turned off once the core runs, and it includes the discharge of
       CF (section 2.4).
     - The start-up study (doc/startup_study.md, made by
       ``python -m slicebias.analysis.startup_sweep``) gives for each T16
       size the error of dc.i_out against the same core held up without
       T16, the supply sensitivity and t_settle, at every corner of the
       rows.
   * - DR-3
     - The loop has no compensation. An input pair large enough for the offset
       budget (about 600 um2 per side) puts a pole near 10 MHz on the top of
       R1, and a 2 fC kick on viref rings at 19.9 MHz with a Q near 22, which
       is about 3 degrees of phase margin. A small pair settles but misses
       mc_spread at 5.3%.
     - high
     - CC on the first-stage output (section 2), with a phase margin of at
       least 60 degrees at every corner and temperature.
     - ``make figures`` holds the phase margin of the loop-gain run
       (benches/ptat/loop.sp, Middlebrook injection at viref) to 60 degrees
       at every corner and at -40 C, 27 C and 125 C; the least was 65.6
       degrees. tests/test_loop_gain.py checks the measure on two-pole loops
       of 60 and 45 degrees against the hand value, and a reversed loop that
       must be reported unstable. The step bench after extraction is not
       built yet.
   * - DR-4
     - The start-up budget allowed 2.3 tau at the nominal tau. From zero
       initial conditions CF holds the gate of T0 at VDD, and I_out is within
       10% only once the gate is within 18 to 38 mV of its final value. This
       takes 3.9 to 4.4 tau, and tau is 1.26 times nominal at -40 C with high
       passives. With a nominal tau of 5 us, t_settle is 23.6 us at tt and
       33.7 us at ff_rhigh, -40 C, against a limit of 20 us.
     - high
     - Nominal tau of 2 us, or an RF bypass that is released once the core
       runs (section 2.3). The noise row still holds at 2 us (1.24 pA/rtHz in
       the sketch).
     - The startup row at all 54 points, ss, sf and ff_rhigh at -40 C,
       3.0 V among them. The budget formula
       t_core + tau ln(VSG / (0.1 / (gm/ID))) is compared with the bench at
       ss, 125 C, 3.0 V in doc/startup_study.md. The noise row runs at ff
       and fs, 125 C, 3.6 V with the rest.
   * - DR-5
     - The planted fault that deletes T16 from both views was caught only by
       chance. Without T16 the sketch still starts by leakage at ff 125 C and
       settles in 15.5 us, which passes. At ss -40 C 3.0 V it stays at 7 nA,
       which can pass when the final value is taken from the same waveform.
     - medium
     - The startup bench prints the window length as t_settle when the final
       current is below half of the nominal PTAT current at the bench
       temperature (section 2.4).
     - The fault startup_deleted, caught by spec:startup on the schematic,
       and the unit cases of the settling measure in tests/test_settle.py
       (test_stuck_block_reads_the_window, test_late_start).
   * - DR-6
     - A single pending row ``ptat:*`` excuses every ptat item while any one
       of them fails. A met row that regresses (iout_27c moved to 6.5 uA at
       fs) then leaves CI green.
     - medium
     - One pending row for each item once the first bench runs
       (section 6.6). The pending list names the ptat rows one by one.
     - The pending rows of the met ptat items name only the layout item
       (``ptat:spec:iout_27c``), so the schematic item still gates CI. A
       clone of commit 451643f with tests/faults/r1_halved.patch applied
       ended ``signoff run signoff/ptat.toml`` in SIGNOFF FAIL, on
       iout_27c/schematic, while the startup row was pending.
   * - DR-7
     - R1 drawn as eight 0.35 um strips of 1.55 kOhm is 46% head (717 Ohm
       each), with a head mismatch of 9.1% per strip. R1 then spreads by
       1.7%, and mc_spread reaches 2.5 to 2.7% against a limit of 2.67%. The
       head has no temperature coefficient.
     - medium
     - R1 strips at least 1.41 um wide (mc_spread about 1.7 to 2.0%). The
       hand analysis carries the head, the poly width shift at the corners,
       the PNP slope of 0.83 mV/uA and high injection (section 2.2).
     - Hand-analysis cases for the resistor head and the PNP slope in
       tests/test_hand.py. The dc bench runs at ss_rlow and ff_rhigh in
       ``signoff run signoff/ptat.toml`` on the schematic. The mc row with
       the drawn R1 against a run with an ideal R1 is not built yet.
   * - DR-8
     - ``mirror(ratios=(1, 1, 1, 1))`` places its four outputs on one poly
       gate, so it cannot hold T0, whose gate is vbias behind RF. The layout
       joins viref and vbias, and LVS fails.
     - medium
     - ``mirror`` takes gate groups. The four-output mirror holds T18, T9, T10
       and T5, and T0 has a gate group of its own (section 3).
     - tests/test_block.py: test_mirror_with_two_gate_nets_keeps_two_nets
       and test_viref_and_vbias_stay_apart_in_the_mirror hold the netlists,
       and tests/test_mirror.py extracts the block's PMOS mirror cell with
       ``signoff extract`` and finds T0 on vbias apart from the four units on
       viref. LVS on ptat_ref waits for the block's layout.
   * - DR-9
     - CI holds about 350 ngspice starts at 3 to 5 s of model loading each,
       plus 108 start-up transients on RC-extracted netlists and the fault
       copies. The estimate is 45 to more than 60 minutes on two cores,
       against a limit of 60 minutes.
     - medium
     - The time of ``.ci/run`` under ``taskset -c 0,1`` is measured whenever
       runs are added and kept in the README, against a budget of 45 minutes
       (section 8).
     - CI time measured under ``taskset -c 0,1`` on a clean clone and written
       in the README, section 5.


2. Smaller points
=================

The smaller points that were taken into the plan are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 40 34 26

   * - Failing case
     - Fix
     - Test or run
   * - The VBE of Q1 at 125 C is 0.63 V, not 0.55 V.
     - The input range of the PMOS pair is planned for 0.63 V to 0.89 V
       (section 2).
     - ``signoff run signoff/ptat.toml`` on the schematic at 125 C.
   * - About half of the excess of delta-VBE over VT ln 8 comes from high
       injection against IKF.
     - The hand analysis carries IKF = 33 uA in the 1x unit (section 2.2).
     - tests/test_hand.py, delta-VBE against the kit.
   * - The layout marks check could take the guard ring of the PNP array for
       the array's own collector taps.
     - The marks of the PNP array name the guard ring apart from the
       collector taps (section 3).
     - tests/test_marks.py.
   * - Magic finds one device for each connected marked n-well region. Nine
       emitters under one PNP marker extract as one device and fail LVS.
     - pnp_array draws one marker region for each unit over the shared
       n-well, which extracts as nine devices (section 3).
     - ``signoff run signoff/prim.toml``, LVS item of the PNP array cells.
   * - The kit gives a fully-on 5 V NMOS a negative thermal noise, so the
       inner devices of a long T16 stack read the noise slightly low.
     - None, because the error lies in the kit model and is slight.
     - Not built yet.


3. Cases found sound
====================

The following cases were found sound in the plan: the loop sign, the headroom
of the tail and the pair at ss, -40 C, 3.0 V (0.27 V of margin), the
temperature ratio of 1.62 without offsets at every corner, I_out from R1 alone
at 4.28 uA and 5.71 uA, the planted faults (R1 halved, PNP ratio 1:1, T16
removed from the schematic and viref shorted) each failing its gate, the
output held at 1.0 V, noise near 1.2 to 3 pA/rtHz, supply current near 23 uA,
and area near 12,000 um2 with CF.

After the fixes, the schematic sketch of the two-stage core (the architecture,
section 2.5) showed DR-1 to DR-4 as fixed at schematic level. It gave a supply
sensitivity of 0.003 to 0.010, a t_settle of 6.7 to 14.4 us, noise of 2.0 to
2.6 pA/rtHz and no ringing after a kick. It also showed that T16 must draw
less than T18 at every corner, which the start-up study must hold.


4. Cases found by reading alone
===============================

A second reading of the plan found the two cases in the table below. They were
not simulated, and their figures are hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - An oscillating core can pass every row after extraction, because the
       step bench has no pass limit. Phase margin was judged only on the
       schematic, and the dc, temp, supply, noise and ac benches sit at a DC
       point. The startup bench sees I_out only behind the RF and CF filter.
       Its corner of 80 kHz divides a ring of 100 mV at 3 MHz on viref by
       about 38, which leaves 1.3% of I_out, inside the 10% band.
     - The step bench gets a binding row in the project's own configuration,
       with pass limits on the overshoot and settling of viref matched to a
       phase margin of 60 degrees. It runs on the extracted netlist at every
       corner and at -40 C, 27 C and 125 C.
     - Built as the kick rows step_overshoot and step_settle (DR-10 and
       DR-14 in section 5). They hold on the schematic now and stay on the
       pending list until they hold on the extracted block.
   * - 2
     - Start-up is signed off with vbias unloaded, although the gates of the
       charge pump load the same filter. A pump with a 60 uA UP source and its
       DOWN mirror is about 24 unit devices of 4/8, or about 1.5 pF. This adds
       about 1.5 us to the filter time constant and, at 4.4 tau, about 6.6 us
       to settling, which moves t_settle from 14.4 us to about 21 us against
       a limit of 20 us.
     - The port table states a maximum load capacitance on vbias. The startup
       bench connects that capacitance from vbias to VDD, and RF and CF are
       sized with it present.
     - Built: benches/ptat/startup.sp connects 2 pF from vbias to VDD, and
       the start-up study sizes RF and CF with it (DR-11 in section 5).


5. Later cases
==============

The plan took five more cases, DR-10 to DR-14, after its schematic sketch
was run with the kit's mismatch models, a load on vbias and a kick into the
loop. Their figures are the plan's, from that sketch. The tests and runs that
now cover them are listed in the table below, with the later case DR-29.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-10
     - An oscillating core can pass every row after extraction, because the
       DC benches cannot see a ring and the startup bench sees I_out only
       behind RF and CF.
     - high
     - Kick rows held at every corner and at -40 C, 27 C and 125 C, with
       limits that pass a 60 degree loop and fail a 45 degree one.
     - step_overshoot and step_settle in ``signoff run signoff/ptat.toml``,
       met on the schematic (3.1% and 0.87 us at worst). In
       tests/test_settle.py, test_step_rows_split_the_dominant_node_loops
       holds the row limits against two-pole loops of 60 and 45 degrees
       kicked at their dominant node, and the fault cc_quarter shows the
       loop-gain check failing a loop with a quarter of CC. The rows on the
       extracted block wait for its layout.
   * - DR-11
     - Start-up signed off with vbias unloaded; the charge-pump gates slow
       the same filter by about 6.6 us.
     - medium
     - 2 pF from vbias to VDD in the startup and kick benches; the noise
       bench stays unloaded.
     - benches/ptat/startup.sp and benches/ptat/step.sp carry the load;
       benches/ptat/noise.sp does not. The start-up study weighs RF and CF
       with it.
   * - DR-12
     - The mismatch budget used half of the kit's threshold mismatch; at the
       first sketch's sizes the spread was 9.5% at 3 sigma.
     - high
     - Pair 100/8 and loads 6/16.
     - mc_spread on the schematic, sigma/mean 0.0208 over 40 samples.
       tests/test_mos_mismatch.py holds the drawn pair's offset sigma after
       extraction (0.56 mV) against 12 mV um sqrt(2) / sqrt(WL) (0.60 mV).
   * - DR-13
     - The matched sizes with CC of 2 to 3 pF slow the start-up past 20 us.
     - high
     - Mirror and T0 at 4/8, CC of 2 pF, T16 as four 0.42/20 in series; the
       start-up study settles the choice.
     - startup row on the schematic at all 54 points (14.6 us at worst, ss,
       125 C, 3.0 V, with CF of 1 pF from the study); the table of
       doc/startup_study.md.
   * - DR-14
     - A small VDD step moves vdd - viref by only about 0.1 mV, so an
       overshoot measured against it means nothing.
     - high
     - A 20 fC current kick into a loop node, with the opposite swing over
       the first and the settling time as figures.
     - benches/ptat/step.sp kicks the first-stage output by name. In
       tests/test_settle.py the kick measure is held against closed-loop
       poles on two-pole loops, and tests/test_step_vs_loop.py compares the
       settling time at tt, 27 C with the one predicted from the loop-gain
       run.
   * - DR-29
     - Driven from a 1.8 V level, pwr_on started the block too slowly for
       the startup row (runs outside the project).
     - medium
     - Both port tables: pwr_on driven to VDD.
     - None; every bench ties pwr_on to VDD.



6. Review of the Miller compensation
====================================

The start-up study found that CC placed from the first-stage output through a
nulling resistor to viref, in place of CC to vss, starts the block in 6.4 to
8.9 us instead of 18.2 us and meets every row. Because that changes the plan,
it was given with the specification and the plan only to a separate review
that had no part in it. The review built its own schematic sketch from the
plan (0.5 pF and 100 kOhm) and tried to break it. Every figure in the table
below is from that sketch, not from the block. The findings, and the test or run
that covers each, are listed in the table below. The block keeps CC to vss.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 22 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - MR-1
     - A supply step from 3.6 V to 3.0 V dips I_out by up to 18% (ss,
       -40 C), against 3% with CC to vss, and it settles to 1% in 8.4 us.
       CC carries the step of viref onto the first-stage output and turns
       T17 off. psrr_1meg grows four to six times (549 against 109 nA/V at
       tt, 27 C). The same coupling gives the faster start-up.
     - high
     - CC stays to vss. The study holds every variant to a supply step of
       5% at most.
     - benches/ptat/supply_step.sp, the supply step column of
       doc/startup_study.md (2.0% at worst for the block, 4.5% to 22% for
       the Miller variants), and its choice rule, which also sets the Miller
       variants aside (MR-3).
   * - MR-2
     - With the Miller path the core starts on a 10 us ramp without T16
       (7.1 us at ss, -40 C, 3.0 V), so the startup row cannot catch the
       fault that deletes T16. From a held supply it does not start.
     - high
     - CC stays to vss. A Miller design would need a start-up check from a
       held supply for that fault.
     - The fault startup_deleted in ``signoff run signoff/ptat.toml``,
       which reads the 100 us window at all 54 points of the startup row.
   * - MR-3
     - With the Miller bridge the loop has three loops that no single break
       cuts. The Middlebrook run at the drain of T17 reads about 30 degrees
       more margin than a break at the mirror gates, and each break, and
       the kick into the first-stage output, misses a ringing case (0.2 pF:
       57 degrees read while a kick swings back by 28%).
     - high
     - CC stays to vss, where the review found the three breaks to agree
       in its sketch (71 degrees at tt, 27 C). The loop-gain run is valid
       only for a loop that one break cuts, which the schematic datasheet
       of ptat_ref says.
     - ``make figures`` and the kick rows on the block with CC to vss. The
       phase margins of the Miller variants in doc/startup_study.md are
       marked as not comparable.
   * - MR-4
     - The recovery of I_out to 1% after a supply step grows from 0 to
       4.6 us to 2.5 to 8.4 us.
     - low
     - As MR-1.
     - As MR-1.

The review also ran cases outside the rows on the plan's version with CC to
vss, which the block shares apart from CF. With a 1 us supply ramp it settled in up to
23.3 us at ss, 125 C, 3.0 V, with pwr_on rising 30 us after the ramp it took
up to 24.3 us after pwr_on, and from a held supply it took 26.8 us at ss,
-40 C and 36.9 us at ss, 125 C. The startup row holds a 10 us ramp with
pwr_on rising with it, so none of these fails a row, and no bench of the
block covers them yet.


7. Review of the floorplan, extraction and unit order
=====================================================

A later review of the floorplan and extraction sections of the plan, by one
reviewer who had no part in it, found the cases DR-15 to DR-18. A random draw
of five layout mutations of the MOS and passive primitives, run on the landed
cells with a fresh seed, left the two survivors DR-19 and DR-20, which ended
in SIGNOFF PASS with a clean marks check. The fixes, and the test or run that
now covers each, are listed in the table below. The figures of the runs come
from ``signoff run signoff/ptat.toml`` and ``signoff run signoff/prim.toml``
on the extracted cells, with the layout of ptat_ref of this landing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-15
     - The step rows cannot run after extraction, because viref is no port
       and, unlabelled, is named by position. The configurations were also
       said to add no rows.
     - medium
     - viref, o1, va and vb carry plain labels on their met2 trunks in the
       top cell; the project's configuration adds its own rows.
     - step_overshoot and step_settle on the extracted block at all 27
       points of each row (6.4% and 0.86 us at worst). In
       tests/test_ptat_layout.py,
       test_benched_inner_nets_carry_a_plain_label_on_metal finds each of
       the four labels on metal, and
       test_every_port_is_a_pin_on_metal_in_the_top_cell the five ports.
   * - DR-16
     - A patch that deletes the PNP guard ring's call drops the ring from
       the declared marks as well, and every gate passes.
     - medium
     - A fixed list of the rings and dummies that ptat_ref must hold,
       tests/cases/ptat_ref_required_marks.txt, held against the declared
       marks, which are held against the GDS.
     - ``make marks CONFIG=ptat`` in ``make test``. The faults
       guard_ring_drawing_skipped and guard_ring_call_deleted in
       signoff/ptat.toml, and tests/test_required_marks.py.
   * - DR-17
     - Resistor arrays, capacitors and guard rings have no MOS, yet only the
       PNP cells kept "c".
     - low
     - Every primitive cell without MOS keeps "c".
     - signoff/prim.toml, where only the MOS cells carry ``parasitics =
       "rc"``. The block is extracted with "rc", which passed pex.
   * - DR-18
     - T5 placed both in the amplifier and in the mirror row makes netgen
       merge two tail devices into one of twice the width.
     - low
     - T5 stays in the mirror row; the tail node runs from its drain bus on
       its own trunk to the pair's source column.
     - lvs on ptat_ref in ``signoff run signoff/ptat.toml``.
   * - DR-19
     - The mirror's units drawn in output order, not about the centre, pass
       every gate, since a gradient is not simulated and no check read the
       drawn order.
     - medium
     - The unit-order check reads each unit's output from the GDS by its
       connectivity to the labelled pins and holds each output's centroid
       to the slots that the placement promises.
     - The fault mirror_output_order in signoff/prim.toml, through
       ``make order CONFIG=prim``; tests/test_order.py.
   * - DR-20
     - The pair's quad drawn as all A units over all B units passes every
       gate, and a vertical gradient lands wholly on the offset.
     - medium
     - The same check holds A and B to the array's centre in both axes.
     - The fault pair_rows_split in signoff/prim.toml, through
       ``make order CONFIG=prim``; tests/test_order.py.

The unit-order check holds centroids only. A pair drawn ABBA over ABBA, or a
mirror whose symmetric pairs are exchanged with each other, keeps its
centroids and passes. R1's halves are drawn strip by strip (ABAB), so each
half's centroid lies half a strip pitch (0.945 um) from the array's centre;
the check holds them there, and the stricter case, both halves at the centre,
stays in tests/test_order.py as an expected failure.


8. Review of the supply rejection
=================================

A random draw of six netlist mutations of ptat_ref from ten candidates (seed
20261227), run on the schematic of commit 9accfa6 with ``signoff run
signoff/ptat.toml`` and ``make figures``, left the three survivors DR-21 to
DR-23. Each ended with only the locked rows of ptat open, and ``make figures``
passed. The specification's rejection row at 1 MHz is a stretch row without a
limit, so nothing held what the returns of CF and CC are for. The project now
holds the rejection of I_out in two rows of its own, psrr_300k and psrr_3meg,
on the extracted block at every corner, at -40 C, 27 C and 125 C and at 3.0 V
and 3.6 V. Their limits and hand figures are given in the datasheet of
ptat_ref (section 6). The figures of the block in the table below are the
worst over those 54 points after extraction, from ``signoff run
signoff/ptat.toml`` on the layout of this landing, and those of each survivor
come from the fault runs of the same command. The other figures of the
survivors come from ``signoff sim`` of the psrr bench on copies built with
each fault's patch.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-21
     - CF returned to vss instead of vdd. vbias is held to ground above the
       filter's corner and T0 takes most of the supply ripple (11,182 nA/V
       at 1 MHz on the schematic at review).
     - high
     - psrr_300k, at most 2,000 nA/V at 300 kHz. The hand figure of the
       fault is gm0 |1 - H(f)|, 7,649 nA/V at tt.
     - The fault cf_return_vss in signoff/ptat.toml fails psrr_300k (6,594
       nA/V at least, 9,289 at most). tests/test_rejection.py holds the hand
       figure against the bench on a copy of the schematic with CF returned
       to vss (7,698 nA/V at tt, 0.6% from the hand figure).
   * - DR-22
     - CC returned to vdd instead of vss. o1 follows the supply and T17
       carries it onto viref (8,593 nA/V at 1 MHz on the schematic at
       review).
     - high
     - psrr_300k. The hand figure is gm0 |H(f)| gm17 / (gm18 |1 + fc/jf|),
       7,519 nA/V at tt with the loop's crossover of 563 kHz.
     - The fault cc_return_vdd fails psrr_300k (5,757 nA/V at least).
   * - DR-23
     - T0's gate on viref, the filter bypassed. The supply ripple on viref
       reaches T0 unfiltered (1,047 against 392 nA/V at 1 MHz on the
       schematic at review), and the noise row at 100 kHz barely sees the
       filter, whose corner is near 318 kHz.
     - medium
     - psrr_3meg, at most 1,000 nA/V at 3 MHz, where the filter divides
       viref's share of the ripple by 9.5. The hand figure with T0 on viref
       is 1,585 nA/V at least, and 756 nA/V at most with the filter.
     - The fault filter_bypassed fails psrr_3meg (1,588 nA/V at least,
       2,366 at most). The block reads 602 nA/V at worst (fs, -40 C, 3.0 V).

The rejection at 300 kHz does not tell the bypassed filter from the block (730
against 633 nA/V at worst), and the rejection at 3 MHz fails CC returned to
vdd at only 30 of its 54 points (573 to 2,335 nA/V), so each survivor is held
by the row where it stands clear. The output noise at 1 MHz was also weighed
as the filter's row (``signoff sim signoff/ptat.toml noise``, which prints
i_1meg beside the row's figure). It separates the bypassed filter from the
block by 2.7 to 4.0 times at each point, but spreads by more than three times
over the corners, from 0.36 to 1.33 pA/rtHz for the block and from 1.11 to
3.78 pA/rtHz for the bypassed filter. The block's worst lies above the fault's
least, so no limit holds the block at every point and fails the fault at every
point, while the rejection at 3 MHz leaves a band from 602 to 1,588 nA/V.

Moving RF from the top left corner to the top of the right column, beside the
trunks of viref and vbias, was tried on a copy of the layout. It cut the
capacitance of vbias to viref from 14.9 fF to 7.5 fF and to vss from 12.7 fF
to 9.6 fF, and the worst rejection at 3.16 MHz over the 54 points from 582 to
479 nA/V (``signoff sim`` of a sweep bench on the extracted copy), at a cost
of 1,031 um2 of area. Of the 9.6 fF that remain to vss, about 2.5 fF lie on
the trunk, and by subtraction 5 to 6 fF in the mirror's gate bus, which no
floorplan change reaches (an estimate, not extracted alone). The move was not
taken.

9. Probe of the proof and the model checks
==========================================

One reviewer, given the proof reader and comparison and the Verilog-A
parameter reader with their tests, tried to break them with small inputs
(scripts outside the project, on the extracted netlist of this layout). The cases
that it found are listed in the table below with the mend and the test that
now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-24
     - The band about the hand current added R1's wiring, the extracted R1
       less its strips by hand, with no bound, so any excess of R1 widened
       the band by as much. R1 read 1.2 times high still passed.
     - high
     - The wiring of va and vb from their mirror drains to the pair's gates
       is read from the same netlist and goes into the hand current,
       I (R1 + Rva - Rvb) = delta-VBE. The band keeps the mirror and offset
       terms only (1.3% at -40 C).
     - tests/test_proof.py: R1 read 3% high and 400 Ohm more on va fail;
       the case netlist's wiring against its hand figures (50.5 Ohm and
       160 Ohm). The block reads +0.34% to +0.49% at worst.
   * - DR-25
     - The slope's band was the largest slope shift that the points' bands
       allow, so the slope could not fail while every point passed.
     - medium
     - The slope's band now takes the largest point band as a constant
       error and adds only what may vary over the sweep (about 6%).
     - Not mended in full: points stepped to the edges of their bands move
       the slope by 6.04% against 6.12%. tests/test_proof.py keeps the case
       as an expected failure.
   * - DR-26
     - Emitters were counted as distinct nodes, so a ninth PNP on a shared
       emitter node read as eight.
     - low
     - PNP cards are counted.
     - tests/test_proof.py, a ninth unit on ve0.
   * - DR-27
     - A device of another kind across R1's inner nodes, a strip with m=2,
       and a strip bypassed by a wire while another is doubled were read
       without an error.
     - low
     - Nothing but strips and wires may touch R1's inner nodes, strips may
       carry only l and w, and the strips must form one series chain.
     - tests/test_proof.py, one case of each.
   * - DR-28
     - The model's parameter reader skipped declarations it could not read
       (scale factors, two names in one declaration, exclude) and read
       declarations inside comments.
     - low
     - Comments are dropped first, and any parameter declaration that is
       not read is an error.
     - tests/test_verilog_a.py, one case of each and a commented default.

The reviewer also found the proof sound against reversed or float temperature
keys, a one-step temperature shift, R1 in kOhm, I_out in uA, a reversed model,
upper-case names, continued and commented cards, and a child subcircuit ahead
of ptat_ref. It showed that grounding the eight emitters together gives the
same 41.34 Ohm from R1's foot as equal emitter currents do, because the
emitter wiring of this layout is a symmetric star.


10. Review of the charge-pump core
==================================

cp_core steers four units of ptat_ref's PMOS mirror (the UP source MU) and
four units of an NMOS mirror (the DN sink MS) between out and a dummy node,
which a unity-gain buffer holds at out. The plan's review of the core found
CP-1 to CP-5 on a schematic sketch with an ideal buffer. How the core now
answers each, and the test or run that covers it, are listed in the table
below. The figures come from ``signoff run signoff/cp.toml`` on commit
2dd064a, on the core's schematic with ptat_ref's schematic as the reference,
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CP-1
     - The UP source has no headroom at the top of the output range when
       hot, so I_up falls and the net charge grows there.
     - high
     - Every row ends at VDD - 1.0 V. The hand figure of the top of the
       range, where MU leaves saturation, is 2.15 V at ss, 125 C, 3.0 V and
       1.97 V at ss_rlow, where the most current flows
       (``python -m slicebias.hand.cp``).
     - The compliance and net_charge rows at every point. Their worst
       figures are 2.25% at ss_rlow, 125 C, 3.0 V and 4.71 fC at ss_rlow,
       125 C, 3.6 V, both at the top of the range.
   * - CP-2
     - With equal pulses the dummy node sees only I_up - I_dn, so a weak
       buffer passes, yet during a phase error the dummy node carries I_cp.
     - high
     - The buffer's tails carry six units each (46 uA at ss_rlow, 125 C by
       hand, against the 33 uA that I_cp with the reference's 3-sigma spread
       needs there), and a 6 pF reservoir on the dummy node carries the first
       nanoseconds of a lead.
     - phase_charge at every point (0.81% at worst, ss_rlow, 125 C, 3.0 V,
       at 0.7 V). The fault buffer_one_unit does not fail phase_charge
       (1.21% at worst), as the review below predicted, and is listed on
       signoff/pending; the own row buffer_hold catches it (fault
       buffer_one_unit_hold, 1.97 V to 2.75 V against 300 mV).
   * - CP-3
     - The DN mirror's diode node carries more gate capacitance than the plan
       first said, which puts a pole in the DN path.
     - low
     - The sink units are now 6/8 (see the review below), which gives 0.77 pF
       on the diode node and a pole near 20 MHz at tt, 27 C by hand.
     - tests/test_cp_hand.py, the pole against an AC run of the diode node
       (23.5 MHz).
   * - CP-4
     - Charge runs with abstol of 1e-14 and chgtol of 1e-17 stop at the first
       DN edge for out below 1.0 V.
     - low
     - benches/cp/charge.sp keeps the default abstol and chgtol. It sets
       reltol to 3e-4 and trtol to 1, because at the defaults the charge of
       a period moved by up to 0.3 fC with the time step, 2% of a 1 ns lead
       when cold; with them the lead error agreed with a run of 5 ps steps
       within 0.15 points and the net charge within 0.03 fC (fs_rhigh,
       -40 C, 3.0 V, out at 0.7 V and 1.0 V).
     - net_charge and phase_charge at 0.7 V at every point of the run.
   * - CP-5
     - At 125 C and 3.0 V neither a PMOS nor an NMOS pair on a tail of the
       6/12 unit is fully on from 1.23 V to 1.46 V, where the loop sits.
     - low
     - Complementary pairs on wide, short tails (10/2 and 20/2 units, biased
       from one vbias unit), whose overdrive is a few hundred mV, so both
       pairs conduct across the middle of the range.
     - The own rows buffer_offset (3.5 mV at worst against 10 mV) and
       buffer_gm (231 uS at worst against 100 uS), over 1.1 V to 1.6 V at
       125 C and both supplies, from benches/cp/buffer.sp.


11. Review of the core's buffer
===============================

The buffer is a change of the plan, so its topology was given, with the
specification and the plan only, to one reviewer who had no part in it and
who tried to break it with simulated cases. The topology then had the plan's
6/16 sink units and a 2 pF reservoir. The reviewer's sketch stood in for
ptat_ref with a PMOS diode on an ideal PTAT current and drew each multi-unit
device as one wide device. The findings, the fixes and the test or run that
covers each are listed in the table below. Findings 1 to 6 come from the
reviewer's simulations, and finding 7 from reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BR-1
     - At 0.7 V and 125 C the net charge was 8.0 to 9.35 fC against 8 fC.
       Only the PMOS pair is on there, the buffer's systematic offset is 12
       to 17 mV, and the 6/16 sink near its triode edge turns it into charge
       at about 200 fC/V.
     - high
     - MD and MS are 6/8 units, which keeps the sink saturated at 0.7 V when
       hot.
     - net_charge at every point: 2.62 fC at worst at 0.7 V, when hot, and
       4.71 fC at worst over the range, at its top.
   * - BR-2
     - The lead error at 0.7 V and 125 C was -4.4% to -6.0%, even with the
       equal-pulse charge taken out. The dummy node sags on its reservoir
       during the lead, and the 6/16 sink near triode gives the DN drain node
       an effective capacitance of 100 to 200 fF.
     - high
     - The 6/8 sink and a reservoir of three 2 pF plates (6 pF).
     - phase_charge at every point: 0.81% at worst.
   * - BR-3
     - Held against I_up times the lead, the charge of a lead also counts the
       equal-pulse charge, which is 6 to 18% of a 1 ns lead.
     - high
     - The bench subtracts the charge of an equal-pulse period at the same
       level and edge from the charge of the lead period.
     - benches/cp/charge.sp.
   * - BR-4
     - A buffer cut to one-unit tails still meets phase_charge, because the
       reservoir carries a lead of a few nanoseconds.
     - medium
     - The fault stays on phase_charge as the plan asks and is listed as a
       miss; the own row buffer_hold (300 mV) holds the buffer's current.
     - Faults buffer_one_unit (listed on signoff/pending) and
       buffer_one_unit_hold in ``signoff run signoff/cp.toml``.
   * - BR-5
     - A 20 ns lead at ss, 125 C, 3.0 V, 0.7 V lost 4.9% of its charge with
       the 6/16 sink and 2 pF, and 1.0% with the present sizes.
     - medium
     - None beyond BR-1 and BR-2. No row of the specification holds a long
       lead.
     - Not covered by a row; buffer_hold bounds the dummy node's distance
       from out while a lead lasts (190 mV at worst).
   * - BR-6
     - Just outside the range the offset grows fast: -23 mV at 2.1 V and
       +150 mV at 0.3 V. This matters only while the loop acquires.
     - low
     - None.
     - Not covered; the rows end at the range's edges.
   * - BR-7
     - The buffer draws 14 units, 68 uA at tt, 27 C, against the core's 8.
     - low
     - None; no row of the specification bounds the core's supply current.
     - Not covered.

The reviewer found sound: one pair keeps at least 93% of its tail at every
point of the range, so no gap opens between the pairs; the phase margin of
the buffer's loop was at least 82 degrees over 165 points; the dummy node
reached out within 20 mV from a cold start while the reference current
ramped; the core's gate load on vbias was 1.38 pF against 2 pF (1.28 pF by
hand, 1.36 pF in tests/test_cp_hand.py); and the random offset of the buffer
had a sigma of 1.5 to 2.2 mV over 30 seeds.
