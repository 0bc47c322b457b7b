=============
Design review
=============

The plan of ophlay and the pixel slice was reviewed before any design work.
The reviewers had no part in the plan and were given only the requirements and
the plan. They worked concrete cases through it step by step (headroom, range,
stability and start-up at the worst corner, with real loads and parasitics),
recomputed its budgets and reported only faults that they could show, each with
its failing case. The plan was then fixed. No limit of the specification was
eased.

The layout primitives ``ophlay::mirror``, ``ophlay::pair``,
``ophlay::capbank`` and ``ophlay::ring``, the layout check, the sizing study
and the netlisting step are built. The sub-blocks ``dis_source``, ``cint``,
``bdi_amp``, ``bdi``, ``mant_comp``, ``exp_comp`` and ``follower`` are drawn
and signed off alone, with their benches, and the slice places and wires
them as ``pixel`` and ``pixel_slice``, and the transfer bench runs on the
extracted slice. The noise and frame benches are not built yet. A finding whose part is not built yet names the test or
run that will cover it.

1. Findings of the first review
===============================

The eight findings are listed below with the fix now in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - An 8/1 common-gate PMOS needs a source-gate voltage of 1.36 V for
       50 uA at ss and 85 C, so its gate must reach 0.44 V, and its V_SD,sat
       of about 0.45 V exceeds the 0.3 V between V_det and V_high. The BDI
       op-amp is slow enough to be frozen during the 100 ns and 200 ns
       integrations, so only this device holds the input node there. At ss
       with C = 6.6 pF, 33 uA at k = 1 moves the input node by 20.5 to 33 mV,
       over the specification's 20 mV, and the charge left on C_det bends
       k = 1 by 0.4 to 1.4 LSB.
     - High
     - The common-gate device is built from four to ten 8/1 units (32/1 to
       80/1) in an n-well tied to its source, which puts its gate near 0.8 V
       at 50 uA at ss. The shutter switch drops less than 50 mV. Row 3 and the
       injection loss in row 1 are budgeted on the frozen-gate case at ss
       (the project plan, sections 4.6 to 4.8).
     - The transfer bench, in which input_movement read at most
       5.28 mV and the INL of k = 1 at most 0.173 LSB at tt, ss and ff
       (``signoff run`` of ``.ci/run`` at commit ce81ed7, Pixel slice,
       section 8), and the BDI benches. On the extracted cells, in the
       ``signoff run`` of ``.ci/run`` at commit 46e2ac6, with eight 8/1
       units, ``bdi_loop`` on the whole extracted ``bdi`` read at least
       62.80 deg of phase margin at 25 nA with C_det of 0.5 pF to 2 pF, and
       ``bdi_int`` moved the input node by at most 3.47 mV at the end of
       integration and bent k = 0 and k = 1 by at most 0.033 LSB, at every
       corner (BDI input, section 7).
   * - 2
     - With the discharge cascode at L = 2 um, the source's output resistance
       is 15 to 43 GOhm and the INL 0.003 to 0.007 LSB. With the cascode cut
       to 0.45 um it is still 3.4 to 5.8 GOhm and the INL rises only to 0.02
       to 0.036 LSB against the specification's 1 LSB. The planted cascode
       fault can therefore never fail mantissa_inl.
     - High
     - The sub-block row discharge_rout (at least 10 GOhm from V_low to
       V_high, every corner) was added to the locked table and the fault
       points at it. A clean design sits 1.5 times above the limit and the
       fault 1.7 times below it. The cascode is not shortened.
     - The dis_dc bench on the extracted dis_source and the cascode fault
       entry. ``signoff run`` at commit 2061037 read 19.70 to 34.55 GOhm on
       the clean cell and 4.08 to 5.74 GOhm with the fault planted, 1.97
       times above and 1.74 times below the limit (Discharge source,
       section 6). The discharge source is a self-biased cascode, not the
       plan's cascode with its own bias, and the fault still fails the row.
   * - 3
     - Into 10 kOhm to VDD/2, an output 0.2 V from a rail carries 117.5 uA at
       2.75 V and still 92.5 uA at 2.25 V. At ss and 85 C the drive at a V_DS
       of 0.2 V falls to 0.40 (NMOS) and 0.45 (PMOS) of its ff value, so
       devices sized for 120 uA at ff give about 50 uA. The output stops near
       0.39 V and 1.93 V, a tracking error of about 190 mV against the
       specification's 5 mV.
     - High
     - The drive is sized at ss, 2.25 V and 85 C for 92.5 uA plus the
       class-AB minimum current with 30% margin, using the gate swing that
       the driver reaches there. The quiescent current is then held at ff and
       the phase margin at ss (the project plan, section 4.8). The
       quarter-width fault still fails the tracking row clearly.
     - follower_dc and follower_ac on the extracted follower at tt, ss and
       ff in ``signoff run`` at commit 8797c68. The output devices, twenty
       0.6/0.4 PMOS and twenty 0.6/1.2 NMOS units, track within 0.039 mV at
       0.2 V from each rail at ss, and the quiescent current is 36.96 uA at
       ff. The quarter-width fault fails follower_tracking with 51.14 mV at
       ss and 6.12 mV at tt, and meets it at ff (Follower, sections 7 and
       8).
   * - 4
     - The exponent boundaries lie at 30 uA / 2^k for 6 pF and 1.0 V and move
       10% with the MIM corner. Nine currents from 25 to 50 uA put two points
       in k = 1 and seven in k = 0, and a line through two points always
       fits, so k = 1 reads 0 LSB. The seven points of k = 0 reach only codes
       266 to 426, so a bow reads at 0.4 of its size (a 20%/V discharge error
       reads 0.54 LSB instead of 1.43 LSB). The largest input-node movement
       of finding 1, at the top of k = 1, is never sampled.
     - High
     - The short-form currents are computed from the sized capacitor and
       swing at each corner's capacitance and cover the whole of k = 1 and
       k = 10 from V_mid + 2% to V_high - 2% of the swing. 25 nA and 50 uA
       are kept for row 3. The INL computation fails an exponent with fewer
       than five points or with less than 90% of the 256 to 511 count span
       (the project plan, section 6). Case 1 of the second review extends
       this to k = 0.
     - Unit tests of the INL computation (``benches/inl.py``) in
       ``tests/test_inl.py``: ``test_four_points_fail`` and
       ``test_five_points_pass`` for the point count,
       ``test_count_coverage_edge`` at 89% and 91% of the span, and
       ``test_bow_against_hand`` for a hand-calculated bow, which pass
       under pytest. The transfer bench feeds it nine frames in each of
       k = 0, 1 and 10 at tt, ss and ff, and at ss k = 0 falls short of the
       rule (run at commit ce81ed7, Pixel slice, section 8.5).
   * - 5
     - With one VDD, the frame bench counts the follower's 60 uA against the
       8 uA of the slice_quiescent stretch row. With the unity-gain wire
       inside the follower cell, the extracted cell has no point at which to
       break the loop, so follower_ac cannot print a phase margin and row 6
       fails as a check that cannot run. A bias current returned to ground
       escapes the supply current of row 6.
     - Medium
     - The follower has its own supply pins (VDD_FOL, VSS_FOL) and its
       inverting input is a pin. The unity-gain wire is drawn in pixel_slice.
       Every bench draws its bias currents from VDD or VSS (the project plan,
       sections 4.2 and 4.3).
     - follower_ac on the extracted follower, whose VINN is a pin, printed
       a phase margin of at least 61.65 deg at every corner in ``signoff
       run`` at commit 8797c68, with IB_FOL drawn from VDD_FOL, and at
       least 61.51 deg at commit e43d495 with the follower extracted with
       wire resistance. LVS of ``pixel_slice``, whose unity-gain wire from
       VMON to VINN and whose VSS_FOL tied to VSS are drawn in the slice,
       passed in ``signoff run`` at commit e43d495, as did the kit's
       KLayout LVS deck (Pixel slice, section 7). The frame bench is not
       built yet (unbuilt:frame).
   * - 6
     - trnoise gives a different sample at every run. With 0.24 to 0.6 mV of
       noise on 6 pF (0.12 to 0.3 LSB), the INL of single-frame points
       spreads from 0.20 to 0.69 LSB between identical runs, so a design near
       its limit can pass one landing and fail the next.
     - Medium
     - No gating bench uses trnoise, and noise is held by row 2. trnoise
       sources sized from the .noise run serve only the full-form runs. A
       gating run that needs noise uses trrandom with the run's seed (the
       project plan, section 6).
     - Two identical signoff runs giving the same figures. Not run yet,
       because no gating bench is built.
   * - 7
     - The 8/1 PMOS ABBA pair with two units a side gives 1.6 mV of offset
       sigma, but 2/2 NMOS loads at 0.5 uA a side refer 3.4 mV to the input,
       for 3.7 to 4.05 mV in total. A sigma taken from 40 samples spreads by
       about 11%, so the fixed seed set reads above the specification's 4 mV
       with a probability of 0.25 to 0.5.
     - Medium
     - Long NMOS loads such as 2/8 refer about 1.0 mV, for about 2 mV in
       total (the project plan, section 4.8).
     - The offset bench on the extracted ``mant_comp`` with 2/8 loads, in
       ``signoff run`` at commit dd6c654: 1.447 mV of sigma over 40 samples
       against 4 mV. ``make mc`` with N = 200 at commit dd6c654:
       1.769 mV (Comparators, sections 7 and 8).
   * - 8
     - xschem in batch mode exits 0 when a symbol is missing and writes the
       instance as a comment. In a batch run with an empty HOME and no rc
       file every symbol was missing and the deck held no elements, yet the
       exit code was 0. A bench that loses its 20 pF load still prints a
       phase margin and passes.
     - Medium
     - Netlisting uses the project's rc file and fails on any ``IS MISSING``
       line, on an empty netlist and on a bench netlist without its device
       under test (the project plan, section 8).
     - The netlisting step (``make netlists``) and its unit tests, among them
       a schematic with the made-up symbol nokit_nmos that must fail.

2. Cases of the second review
=============================

A second review of the amended plan worked four further cases. The arithmetic
of each case was recomputed by hand for this table. Three cases hold and their
rules have been placed in the pixel slice description. The fourth is already
handled for the parts being built now. Every part that a rule needs is listed
in the project's pending list under the key shown.

.. list-table::
   :header-rows: 1
   :widths: 36 14 34 16

   * - Failing case and hand check
     - Outcome
     - Rule and where it is placed
     - Pending row
   * - 1. The top exponent is never measured for INL. At C = 6 pF and
       V_sw = 1.0 V, k = 0 covers 30 to 50 uA of the input range. In 100 ns,
       50 uA raises the capacitor by 50 uA x 100 ns / 6 pF = 0.833 V. The
       0.5 V from V_low to V_mid gives 256 counts, so one count is
       1.95 mV and 50 uA reads 0.833 V / 1.95 mV = 427 counts. k = 0 therefore
       spans only 256 to 427 counts, 171 of the 256 (67%). The 90% rule
       rejects it and the short form sweeps only k = 1 and k = 10, so row 1
       never sees k = 0. There the ramp is steepest, and 1 ns of exponent latch delay
       at 50 uA moves the sample by 50 uA x 1 ns / 6 pF = 8.3 mV, or 4.3 LSB.
     - Holds for the plan. Not built yet.
     - The short form also sweeps k = 0 with nine currents from the
       V_mid + 2% boundary (31.2 uA at 6 pF) to 50 uA. The 90% rule is
       applied to the part of each exponent that lies inside 25 nA to 50 uA.
       The delay spread of the exponent latch is part of the row 1 budget.
       Placed in the pixel slice description, section 6.1.
     - pixel_slice:spec:mantissa_inl, for k = 0 at ss (Pixel slice,
       section 8.5)
   * - 2. The dump node has no supply. After integration up to 50 uA is
       steered to a dump node held near V_mid, but the pin table gives that
       node no pin. Tied to VMID, the exponent comparator reference, the
       dump current lifts the reference. With a 2 kOhm reference, 32 uA x
       2 kOhm = 64 mV moves VMID from 1.0 V to 1.064 V (33 counts), so the
       exponent threshold depends on the input current. A bench that feeds
       VMID from an ideal source hides the fault.
     - Holds for the plan. Not built yet.
     - A separate VDUMP pin near V_mid sinks at least 50 uA. VMID is a
       gate-only input. The transfer bench drives VMID through 2 kOhm.
       Placed in the pixel slice description, sections 3 and 6.1.
     - None. The transfer bench feeds VDUMP from its own source and VMID
       through 2 kOhm (run at commit ce81ed7).
   * - 3. Follower tracking is checked without mismatch. The tracking error
       includes the follower's input offset, but follower_dc runs only
       nominal sweeps. An NMOS input pair of 8/1 devices has an offset sigma
       of 7.0 mV um / sqrt(8 um2) x sqrt(2) = 3.5 mV. Near the upper rail
       only that pair conducts, and P(\|x\| > 5 mV) = 2 (1 - Phi(1.43)) =
       0.153, so about 15% of slices exceed the specification's 5 mV.
     - Holds for the plan. Built.
     - The follower's input offset is budgeted at 1.2 mV sigma for both
       input pairs and their loads together (5 mV is then 4.2 sigma), and
       since finding 11 at 1.1 mV at each rail with one pair.
       follower_dc also runs fixed-seed mismatch samples near both rails and
       at mid-supply, held to the specification's 5 mV. Placed in the pixel
       slice description, sections 2 and 6.2.
     - None. Met by follower_tracking_mismatch, worst sample 2.527 mV in
       ``signoff run`` at commit 8797c68.
   * - 4. The layout check cannot see capacitor dummies or a ring around a
       capacitor bank. A check that asks a ring to enclose every gate of its
       cell passes any ring around a capacitor bank, which has no gates,
       even one drawn beside the bank. A check that counts dummy gates at
       each row end cannot see the edge dummies of a capacitor bank.
     - Fixed. The mirror and the ring were checked from the first version
       of the layout check, and the edge dummies of the capacitor bank since
       the capbank primitive was added.
     - The manifest records the expected position of every dummy, and the
       layout check tests each position. A ring must enclose every device
       shape of its cell (MOS gates and MIM), and the check fails a cell
       in which it finds none. The layout check's tests include a ring that
       encloses nothing and a ring drawn beside the devices. For a capacitor
       bank the check counts the recorded edge units against its array,
       finds a MIM at each recorded box, traces each dummy's top plate to
       the common plate and fails any other MIM outside the ring. Its tests
       remove the first and the last edge unit, cut one dummy's TopVia1, drop
       one recorded unit and place a MIM outside the ring.
     - none

3. Findings of the second round
===============================

The second round of the review of the plan reported the five findings below,
numbered as there. The fixes are in the plan, and each names the run that
covers it or stands in the project's pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 9
     - The offset bench's second opinion compared a search on a slow ramp
       with a DC sweep, which differ by the comparator's lag (6.6 mV at tt,
       2.25 V), against a 0.2 mV tolerance.
     - Medium
     - Both methods are compared on one mismatch sample minus the nominal
       run, and the lag is printed as its own figure.
     - ``make offset-check`` on the extracted ``mant_comp`` in ``.ci/run``
       at commit 46e2ac6: the single-ramp search and a DC sweep, each taken
       as seed 1 minus the nominal run, differ by +0.126 mV against 0.2 mV.
       The lag is printed as ``lag_mv`` where the bench's DC sweep runs, in
       ``make offset-check`` and ``make mc``, whose 200 samples at commit
       9fd327d read a sigma of 0.187 mV (Comparators, sections 7.1 and
       8).
   * - 10
     - With only the top and bottom current of an exponent, the injection
       bend read against a line through two points is always 0 LSB. Read as
       the total charge instead, four 8/1 units at ss moved the input node
       by 2.78 mV at the top of k = 1, 0.43 LSB, although the bend after a
       best-fit line over nine currents is 0.10 LSB.
     - Medium
     - ``bdi_int`` sweeps nine currents in each of k = 0 and k = 1 from
       V_mid + 2% to V_high - 2%, with the op-amp settled and the drain on
       VDUMP, and holds the bend after the best-fit line with the transfer
       INL's rules in the row bdi_injection. The total charge is printed
       without a limit.
     - ``bdi_int`` on the extracted ``bdi`` in the ``signoff run`` of
       ``.ci/run`` at commit 46e2ac6: inj_lsb at most 0.033 LSB against 0.3,
       and inj_total_lsb 0.50 to 0.54 LSB, at every corner (BDI input,
       section 7).
   * - 11
     - A follower offset of 1.2 mV sigma with both pairs on is at least
       1.7 mV near a rail, where one pair works alone, and 80 draws near the
       two rails then fail 5 mV together with a probability of 23% or more.
     - Medium
     - Offset sigma at most 1.1 mV at each rail with one pair and its loads,
       and at most 1 mV of nominal error at 0.2 V from each rail.
     - The row follower_tracking_mismatch, ``follower_dc`` with 40 samples
       on the extracted follower in ``signoff run`` at commit 8797c68: the
       worst sample tracked within 2.527 mV against 5 mV. The errors at
       0.2 V and at VDD - 0.2 V had sigmas of 0.887 mV and 0.977 mV, under
       the 1.1 mV budget. The row is also held at 2.25 V, where ``signoff
       sim`` at commit d971c12 read 2.535 mV for the
       worst sample and sigmas of 0.891 mV and 0.981 mV (Follower,
       section 7).
   * - 12
     - A latch high by e does not stop a sample at V_mid + d when d is below
       e, so the sample reads V_high + 2d at the next strobe. A 2/0.45
       NMOS latch has 10.4 mV of offset sigma, so one sigma reads up to
       about 523 counts, which a 9-bit counter wraps.
     - Medium
     - An exponent comparator offset budget of 3 mV sigma with a 40-sample
       row of its own, and a counter range of about 250 to 524 counts.
     - ``exp_offset`` on the extracted ``exp_comp`` in ``signoff run`` at
       commit dd6c654: 2.359 mV of sigma over 40 samples against 3 mV. The
       transfer bench's frames read 282.4 to 541.9 counts (Pixel slice,
       section 8.1, on the tree of commit ce81ed7).
   * - 13
     - No cell held the power-up reset switch from the integration node to
       VLOW, so a frame started where leakage left the node, and a start
       20 mV low cut the coverage of k = 1 and k = 10 to 81%.
     - Low
     - The reset switch is part of ``mant_comp``, and the transfer bench
       starts from it.
     - The reset switch XMRS is drawn in ``mant_comp``, which passes DRC
       and LVS in ``signoff run`` at commit dd6c654. Every frame of the
       transfer bench starts from it (run at commit ce81ed7).

4. Findings of the primitive work
=================================

The cases below were found in extraction runs of the built primitives. Each
figure is the total of the extracted wiring capacitors on a net, from
``signoff extract``.

.. list-table::
   :header-rows: 1
   :widths: 36 10 34 20

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The pair's drains carried equal metal but unequal capacitance. DA lay
       between the S and DB tracks and DB beside DA alone, so in
       ``pair_p_w8_l1_ABBA_d1`` DA read 8.70 fF and DB 7.06 fF, 23% apart. In
       a latch or a comparator's input stage that difference is an offset.
     - Medium
     - A second source track was placed beyond DB, so both drains have a
       source track on one side and the other drain on the other. Both now
       read 8.93 fF (the library datasheet, section 8, at commit 4b7e69a).
     - ``test_pair_drains_see_equal_wiring_capacitance``, which holds DA and
       DB within 2%.
   * - In a capacitor bank of several groups the channel wiring adds 7.4% to
       16% of a group's MIM capacitance to C, independent of its unit count,
       and up to 27 fF between groups, so a binary ratio of 4 um or 5 um
       units is off by several percent.
     - Low
     - None in the primitive. The figures are given in the library datasheet,
       section 8, so that a block that needs an exact ratio can choose larger
       units. The integration capacitor is one group and has no channels.
     - Not covered by a test.
   * - The first drawing of ``exp_comp`` ran the latch's Metal3 lines only
       as far as their vias, so ON and OP saw up to 22 fF of coupling that
       the other side did not, in about 950 fF of wiring. Extracted, the
       latch decided wrongly at 20 mV of overdrive and INT never fell, so
       ``exp_delay`` failed. The drawn offset was -4.55 mV.
     - High
     - ``ophlay::unit_rows`` orders each zone's lines as the cell asks, runs
       the lines of the latch nets from edge to edge and joins local nets
       by Metal4 straps, and the latch rows are mirrored about the tail.
       The wiring fell to 395 fF, with 61.4 fF on P and 61.6 fF on Q, and
       the drawn offset to -0.80 mV (Comparators, section 6).
     - ``exp_delay`` and ``exp_offset`` on the extracted ``exp_comp`` in
       ``signoff run`` at commit dd6c654.
   * - A PMOS unit of the least length, 0.4 um, left every source and drain
       stub of a mirror or pair unconnected, and its dummies untied. The
       kit's generator draws the Metal2 over its contacts 0.105 um shorter
       there, and the stubs reached only 0.1 um into it. No cell signed off
       at the time used that length, so no check had seen it. It was found
       when the discharge source's PMOS switch failed LVS.
     - High
     - The stubs run 0.2 um into the contact column and each dummy's tie
       runs down its source column to the stub.
     - Two cells at 0.4 um in sign-off, ``mirror_p_w1_l0p4_r1_1_d1_ntap``
       and ``pair_p_w1_l0p4_ABBA_d1``, which pass DRC and LVS.

5. Findings of the third round
==============================

The third round of the review read the amended plan and the work items for
the slice, its floorplan and the transfer and noise benches, against the
figures of the drawn sub-blocks at commit 48913dc. It reported the five
findings below, numbered as there. The fixes are in the plan. None of the
parts they concern is built yet, so each names the test or run that will
cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 14
     - A transfer run starts at VLOW after the reset and ends at the
       mantissa comparator's trip on the ramp, 17.5 mV lower, which adds
       9 counts to every code. The top point of k = 1 reaches V_high - 2% at
       the 200 ns strobe, but INT falls 4.5 ns (ff) to 10.5 ns (ss) later,
       and the ramp runs on by up to 5.2%. That point then reads 537 counts
       at ss, 528 at tt and 522 at ff, and the charge shared from the
       common-gate drain when the shutter opens adds 2 to 4 more. The INL
       computation refuses codes above 512 and the planned counter ended
       at 524, so inl_lsb could never be printed.
     - High
     - The counter range is about 250 to 565 counts, from four sigma of the
       exponent comparator's offset, the stop delay at ss, the lag of the
       one-frame bench and the drain's charge sharing (the project plan,
       section 4.4). The INL computation takes the counter's range, and the
       coverage rule stays relative to the span that each exponent can
       reach. The hand value of a code is built from the time INT is high
       and the measured trip level.
     - The transfer bench, whose frames read 282.4 to 541.9 counts over
       tt, ss and ff (run at commit ce81ed7), and
       ``test_code_above_512_passes`` and
       ``test_point_past_the_counter_fails`` in ``tests/test_inl.py``.
   * - 15
     - A point at V_mid + 2% moves into exponent k + 1 once C is
       underestimated by about 4%. Wiring extraction leaves out the device
       capacitance on the integration node. The follower's input pairs in
       weak inversion add 0.2 to 0.4 pF from gate to bulk and the BDI's
       devices about 0.14 pF, so the node holds 6.5 to 6.7 pF against the
       6.1 pF of the parameter file. At tt the bottom current of k = 1,
       15.9 uA, then lifts the node only 0.481 V above VLOW by the strobe and
       stops at k = 2.
     - High
     - Each transfer run first measures the node's capacitance with a known
       current for a known time through the input path, resets the node and
       places its currents from that figure. The extracted wiring
       capacitance of the node is printed and never used as C.
     - The transfer bench measured 6.92, 7.54, 6.31 pF at tt, ss and ff, and every
       frame stopped in its own exponent (run at commit ce81ed7).
       ``test_current_in_another_exponent_fails`` in
       ``tests/test_transfer.py`` holds the failure.
   * - 16
     - 29 frames of 333 us at each of three corners are 29 ms of simulated
       time on an extracted slice of about 350 PSP devices. Two cores give
       CI 120 core-minutes, and today's tests and sign-off already take most
       of them. At an estimated 13 ms of CPU per time point, each frame would
       get about 2,700 points, fewer than its 125 ns counts and the
       nanosecond steps near the strobes and the trip need. Listing the row
       as pending only defers the cost.
     - High
     - In the short form the discharge starts 1 us after INT falls rather
       than after the longest integration, which cuts a corner from 9.7 ms
       to about 3.5 ms of simulated time. The skipped hold moves the node by
       microvolts through the switches' leakage. Full frames stay in the
       full form. ``pixel`` and ``pixel_slice`` are extracted with wiring
       capacitance only, since no transfer, noise or frame figure needs the
       resistance of the slice's wires, and the follower's own cell keeps
       resistance for its drive. The two-core time is measured before the
       bench lands.
     - The two-core CI time with its commit in the flow datasheet. At
       commit 46e2ac6, before the slice and its benches, ``.ci/run`` took
       1322 s on two cores against 2862 s at commit 48913dc (Flow, section
       4). ``pixel`` and ``pixel_slice`` are listed with wiring
       capacitance only and the follower with resistance since commit
       e43d495. With the transfer bench, ``.ci/run`` took 3520 s at commit
       fcb25a5, which strobed every frame from k = 0 (Flow, section 4).
   * - 17
     - The sizing study's thermal value for the discharge source, 0.119 mV,
       counts XM2 alone. The diode XM1, of the same size, puts its noise on
       the bias line, whose pole (1.23 uS on at most 1.9 pF) lies above
       100 kHz, far above the 15.6 kHz first null of the 64 us window, so
       that noise reaches OUT at unity gain. The bench would read about
       0.168 mV, 1.41 times the hand value in rms and 2 times in power,
       which a second opinion held within a factor of 2 rejects. The flicker bound was argued
       from the frame-to-frame difference, which shapes the mantissa
       comparator's trip noise and not that of the held node.
     - Medium
     - The hand value counts both mirror devices (2 g_m gamma). The
       discharge source's flicker noise is integrated down to a stated
       observation time. The mantissa comparator's input noise at its trip
       point is a share of its own, weighted by the frame difference
       \|2 sin(pi f T_frame)\|^2. In the third round's ``.noise`` run of the
       extracted ``dis_source`` at tt, flicker noise was the largest share
       of the window, so the noise bench must show it.
     - The noise bench's second opinion and its tests, not built yet
       (unbuilt:noise).
   * - 18
     - Area: a pixel within twice the box of ``cint`` needs about 2,300 um2
       of gate (today's 1,780 um2 and a MOS capacitor for the op-amp's
       2.4 pF) at a gate share of about 0.25 with routing, where the
       library's own guarded mirror reaches 0.16. As a binding row it would
       hold every release on a goal that the specification does not set.
       Coupling: every listed net makes both of its edges between two
       mantissa trips, so a pixel's own coupling onto the integration node
       leaves no net charge and the best-fit line removes it. Codes are bent
       by a neighbour's DIS edge landing before or after this pixel's trip in
       an array, 0.42 LSB per 2 fF per neighbour.
     - Low
     - The pixel area and the coupling onto the integration node are stretch
       rows of the slice, measured at every landing and gating nothing. The
       array step budgets the summed coupling of the neighbours' DIS and INT
       onto the integration node at about 1 fF.
     - The two stretch rows in ``signoff run``: at commit e43d495
       ``pixel_area`` read 44,630 um2 against 9,379 um2 and
       ``int_coupling`` 2.868 fF (from DIS, 2.666 fF of it inside
       ``mant_comp``) against 2 fF (Pixel slice, section 7). Both gate
       nothing and stand in the pending list with their figures.

6. Findings of the assembled blocks and of the kickback and start-up review
===========================================================================

A transistor-level run of the extracted ``bdi``, ``cint``, ``dis_source``,
``mant_comp`` and ``exp_comp``, wired as the slice in a plain ngspice deck
and run through single frames at tt, ss and ff, showed findings 25 to 27.
A reviewer then read the plan with their fixes and the work item that
carries them out, and reported findings 28 to 34. Finding 35 came from runs
of the extracted follower and slice, and finding 36 from a latch-up check
that reads LU.b for each part of a diffusion. The figures named below
come from ``signoff run signoff/pixel_slice.toml -j 5`` at commit 4ac3c57
(the comparator rows and the fault) and from ``signoff sim
signoff/pixel_slice.toml bdi_startup`` at commit f5d58ff.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 25
     - With VMID fed through 2 kOhm, the exponent latch's evaluate edge
       pulled VMID from 1.0 V to 0.922 V, and at tt a sample 41 mV below
       V_mid stopped the integration one strobe early. The exponent benches
       fed VMID stiffly and could not see it.
     - High
     - ``exp_comp`` holds its own decoupling of VMID, sixteen MIM units of
       the size of those of ``cint`` with the bottom plate on VSS, over its
       rows. The input pair then draws the same charge from two equal
       capacitances at every MIM corner. The delay chain was shortened to
       1/1.7 inverters, because the bank's sheet slowed it.
     - exp_kick_shift, at most 0.269 mV (ff) against 2 mV. The design of
       7789ea8 read -36.1 mV at 2 kOhm and -190.9 mV at 32 kOhm at tt
       (Comparators, section 7.4). The fault ``vmid_decoupling`` is caught
       at 6.885 mV. In the transfer bench, with VMID through 2 kOhm, every
       frame stopped in its own exponent (run at commit ce81ed7).
   * - 26
     - The node holds 6.37, 6.98 and 5.76 pF at tt, ss and ff. With a fixed
       counter period of 125 ns the codes spread from 283 to 630 counts,
       past the planned 250 to 565.
     - Medium
     - The counter period is one 256th of the discharge time from V_mid at
       the corner being run, from the capacitance and discharge current that
       the run measures (the project plan, section 4.4).
     - The transfer bench printed periods of 145.6, 157.9, 133.7 ns and counts of
       282.4 to 541.9 at tt, ss and ff (run at commit ce81ed7).
   * - 27
     - Where gmin and source stepping failed, the fallback left the BDI loop
       railed with the common-gate gate at 0.094 V, still at 0.20 V 10 us
       later, and the frame's sample 42 mV low without any failure.
     - Medium
     - A start-up bench ramps every supply from 0 V, and an own row holds
       the input node's settling within one frame. A run whose input node
       starts more than 10 mV from VDET is refused.
     - bdi_startup, 190.2, 227.3 and 155.2 us at tt, ss and ff against
       333 us (BDI input, section 4.5), and ``tests/test_run_guard.py``.
   * - 28
     - Against a reference with VMID alone stiff, the half of the kick on
       VINT cancels nothing, so a balanced fix reads 3.8 mV and fails while
       an unbalanced one reads 0.
     - High
     - The reference holds both inputs stiff as ``exp_offset`` does, and the
       test condition is the pixel's, with VINT on the node's capacitance and
       VMID through its feed and the pixel's own decoupling.
     - exp_kick_shift (``benches/exp_kick.sch``, Comparators, section 4.5).
   * - 29
     - The decision flipped at the evaluate edge, where VMID dipped, and the
       later rise of VMID came after it. A bench that prints the largest
       excursion prints the harmless lobe.
     - Medium
     - The decoupling acts at the edge itself. The bench prints VINT - VMID
       at the end of the evaluate phase and the dip of each input up to
       there.
     - ``exp_kick``: VINT - VMID moved by at most 0.61 mV to the end of the
       evaluate phase, with dips of 7.1 to 10.2 mV on VINT and 6.5 to
       10.5 mV on VMID (Comparators, section 7.4).
   * - 30
     - VINT reaches ``exp_comp`` only through gates, so the net charge of a
       strobe is zero for every design and cannot be held against a hand
       value.
     - Medium
     - The bench prints the peak charge drawn from VINT before the end of
       the evaluate phase, held against the channel charge by hand.
     - 51.2 fC at tt against 43.0 fC by hand (Comparators, section 8.4).
   * - 31
     - ngspice's transient fallback for a failed operating point leaves the
       slow op-amp railed, so a guard alone would refuse the same deck on
       every landing.
     - Medium
     - Every transient bench that holds ``bdi`` sets node values on the
       input node (VDET) and the common-gate gate, from an operating point
       of ``bdi`` at the same current and corner, and gives the fallback
       350 us, past the start-up figure. The guard stays.
     - ``bdi_int`` and ``bdi_kick`` (BDI input, section 4.6), whose figures
       did not change, and the guard's tests. The transfer bench sets node
       values on every node from DC operating points at its currents, gives
       the fallback 350 us and applies the guard (Pixel slice, section 8.1).
   * - 32
     - With the current on the capacitor, 50 uA takes VINT past 1.5 V within
       0.2 us and the common-gate device out of saturation, so the start-up
       row would fail for every design.
     - Medium
     - The start-up bench steers the current to VDUMP (INT low), and VDUMP
       is ramped with the other supplies.
     - bdi_startup at 50 uA: 128.6, 150.5 and 108.2 us at tt, ss and ff.
   * - 33
     - The 16 pixels of a 4x4 tile strobe on one VMID line at once. A fix
       that leaves 2 mV in one pixel on 2 kOhm leaves about 32 mV on the
       tile.
     - Medium
     - The kickback bench also feeds VMID through 32 kOhm, one pixel's share
       of 16 on a 2 kOhm feed, and the row holds the larger shift. Each
       pixel draws its charge from its own decoupling.
     - exp_kick_shift at 32 kOhm, the larger of the two at every corner:
       0.171, 0.122 and 0.269 mV.
   * - 34
     - 565 counts leave no room above them. A 2 mV kick makes the top 567
       counts, and each nanosecond of stop delay past 10.5 ns at ss adds 2.6
       counts, while no row held the absolute delay.
     - Low
     - An own row holds the exponent stop delay to at most 10.5 ns at every
       corner, and the count range takes four sigma of the offset plus the
       kick limit, 570 counts.
     - exp_stop_delay, 9.648 ns at ss against 10.5 ns. The transfer
       bench's counts reached at most 541.9 (run at commit ce81ed7).
   * - 35
     - VMON loaded with 20 pF and 10 kOhm to VSS makes the follower
       oscillate; no bench loads it with both.
     - Medium
     - The pin tables and drive sentences name the load, returned to VDD/2.
     - No bench.
   * - 36
     - In ``bdi_amp`` the right-hand dummies of the two cascode mirrors lay
       up to 22.36 um from a substrate tie, past LU.b's 20 um, in ``bdi``,
       ``bdi_amp``, ``pixel`` and ``pixel_slice``. signoff's DRC passed
       them: the kit's deck flags a diffusion only where no part of it lies
       within 20 um of a tie.
     - Medium
     - A VSS tie strip right of the two mirrors, carried to the VSS bus. No
       cell box moved.
     - No committed check. A scratch KLayout script on the GDS of commit
       6c2e6bc put every part within 11.59 um of a tie in ``bdi_amp`` and
       18.66 um in ``pixel_slice`` (22.36 um at 8a7f2cd). ``signoff run``
       at 6c2e6bc passed DRC and LVS (BDI input, section 7).

7. Status
=========

The runs and tests named for findings 1 to 4, 7 and 8 of the first review,
for the four cases of the second review, for findings 9 to 16 and 25 to 34
and in section 4 exist and have been run, among them the transfer bench.
At ss the transfer bench leaves k = 0 short of the INL computation's
coverage rule, so row 1 stands in the pending list there (Pixel slice,
section 8.5). For finding 5 the follower_ac run and LVS of the slice exist,
and the frame bench does not. For finding 18 both stretch rows are
measured. The noise bench of finding 17 does not exist yet. Finding 35 has
no bench, and finding 36 no committed check. Each part
stays in the project's pending list until it is built and its figure is
met.
