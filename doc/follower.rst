Follower
========

1. Design
---------

``follower`` is the rail-to-rail op-amp that copies the integration node to
the monitor pad. Its loop is closed outside the cell, in ``pixel_slice`` and in
the benches, so that a probe can break it on the extracted cell. It runs from
its own supply, VDD_FOL and VSS_FOL, and takes its bias from IB_FOL.

Two input pairs work side by side. The NMOS pair XMN1 and XMN2 conducts from
about 1 V up to the upper rail, and the PMOS pair XMP1 and XMP2 from the lower
rail up to about VDD - 1 V. Both tails carry 3 uA and both pairs work in weak
inversion. Their drain currents are summed in a folded cascode. The NMOS pair
folds into the PMOS mirror XMP3 and XMP4, whose gate is the left branch's
drain B1, and the PMOS pair folds into the NMOS sources XMN3 and XMN4 of
2.5 uA each. XMP5, XMP6, XMN5 and XMN6 are the cascodes.

The left branch carries a floating current source, XMP7 and XMN7, and the
right branch the class-AB control, XMP8 and XMN8, of the same size and with the
same gates ABP and ABN. The right branch drives the gate B2 of the PMOS output
device XMPO and the gate D2 of the NMOS output device XMNO. ABP is set by the
stack of XMPR1, a unit of XMPO, and XMPR2, two units of XMP8, at 1 uA. ABN is
set by the stack of XMNR2 and XMNR1 in the same way. Around each loop the
gate-source voltages of the output device and its control device add up to
those of the stack, so the output devices carry 20 times the stack current
while the control devices share the branch current equally. The branch
carries 1 uA at mid-supply and near the lower rail, and 2.5 uA near the upper
rail, where the PMOS pair is off and its share of XMN3 and XMN4 runs through
the branch. The quiescent current of the output devices is therefore lowest
near the upper rail.

When one output device drives a heavy load, the control device on the other
side takes the whole branch current, and the other output device falls to its
least current. The output devices are sized for the drive at ss, 2.25 V
and 85 C. At 0.2 V from a rail, 10 kOhm to VDD/2 draws 92.5 uA, and the idle
output device still carries 15.95 uA while XMNO sinks that current and
10.14 uA while XMPO sources it. The project plan, section 4.8, asks for 30%
margin over the sum, 140.99 uA of sink and 133.43 uA of source drive.

``make fol-drive`` (``scripts/fol_drive.py``) measures the drive on the
``follower_dc`` deck that ``make netlists`` writes, on the schematic at ss,
2.25 V and 85 C with the MIM at wcs. It replaces the 10 kOhm load by a current
source into VOUT and sweeps it from 0 to 1 mA in 1 uA steps with the input at
0.2 V, then from 0 to 1 mA out of VOUT with the input at VDD - 0.2 V. The drive
of each side is the load current at which the error first reaches 5 mV,
interpolated between sweep points. The idle device's current is read at
92.5 uA, and a side whose drive falls under its budget fails the run. At the
commit that adds the script it printed the line below, 276.23 uA sunk and
264.33 uA sourced. The check runs on the schematic. When it was written the
extraction added only capacitance, so the extracted cell drove the same;
since the slice was drawn the follower is extracted with wire resistance
(section 7.1), and that netlist has not been run through this check.

.. code-block:: text

   follower drive: PASS ss 2.25 V 85 C, load current at 5 mV of error, input 0.200 V and 2.050 V; sink 276.23 uA against 140.99 uA (1.3 x (load 92.50 uA + idle 15.95 uA)), source 264.33 uA against 133.43 uA (1.3 x (load 92.50 uA + idle 10.14 uA))

Its tests hold the crossing, the idle current and the budget to hand values
on either side of each limit, and refuse a missing or garbled sweep or deck.

The Miller capacitors XCC1 and XCC2 run from VOUT to the sources A2 and C2 of
the right-hand cascodes, not to the output gates. The compensation current
then passes through the cascodes, which removes the right-half-plane zero of
plain Miller compensation. Together they hold about 6 pF.

The offset near a rail is that of one pair with its loads referred to it,
because the other pair is off. The mismatch of the long loads, XMN3 and XMN4
at 1/10 and XMP3 and XMP4 at 2/10, refers to the input by the ratio of their
g_m to that of the pair, which is why the pairs run in weak inversion at a tail
current above the folding current. The budget of section 4.8 of the
architecture is 1.1 mV sigma at each rail.

The bias levels below are read from the parameter file that ``make sizing``
writes.

==========  =======  ========================================================
Parameter   Value    Function
==========  =======  ========================================================
``ibfol``   1 uA     bias current on IB, drawn from VDD_FOL
==========  =======  ========================================================

2. Pins
-------

The pins of ``follower`` are listed below in the order of the symbol and the
``.subckt`` line.

=======  =========  =========================================================
Pin      Direction  Function
=======  =========  =========================================================
VINP     in         non-inverting input, the integration node in the slice
VINN     in         inverting input, tied to VOUT outside the cell
VOUT     out        output to the monitor pad, VMON in the slice, into 20 pF
                    alone or with 10 kOhm returned to VDD/2; with 10 kOhm
                    returned to VSS the follower oscillates
IB       in         bias current IB_FOL into the diode XMB1, 1 uA
VDD_FOL  supply     follower supply, 2.5 V nominal, and bulk of every PMOS
VSS_FOL  supply     follower ground and bulk of every NMOS
=======  =========  =========================================================

3. Devices
----------

The devices of ``follower`` are listed below. All are thick-oxide devices of
the kit with one finger, and m counts unit devices. The bulk of every NMOS
device is VSS_FOL and that of every PMOS device VDD_FOL. The internal nets are
labelled in the schematic.

======  ============  ======  ======  ===  =====  =====  =======  =============================
Device  Type          W (um)  L (um)  m    Drain  Gate   Source   Function
======  ============  ======  ======  ===  =====  =====  =======  =============================
XMB1    sg13_hv_nmos  1       10      2    IB     IB     VSS_FOL  bias diode, 1 uA
XMNT    sg13_hv_nmos  1       10      6    TN     IB     VSS_FOL  NMOS tail, 3 uA
XMN3    sg13_hv_nmos  1       10      5    C1     IB     VSS_FOL  folding source, 2.5 uA
XMN4    sg13_hv_nmos  1       10      5    C2     IB     VSS_FOL  folding source, 2.5 uA
XMB2    sg13_hv_nmos  1       10      2    PB     IB     VSS_FOL  feed of PB, 1 uA
XMB3    sg13_hv_nmos  1       10      2    ABP    IB     VSS_FOL  feed of the ABP stack, 1 uA
XMB4    sg13_hv_nmos  1       10      2    CP     IB     VSS_FOL  feed of CP, 1 uA
XMNC    sg13_hv_nmos  1       10      1    CN     CN     VSS_FOL  cascode bias diode
XMPB    sg13_hv_pmos  4       2       2    PB     PB     VDD_FOL  PMOS bias diode
XMPT    sg13_hv_pmos  4       2       6    TP     PB     VDD_FOL  PMOS tail, 3 uA
XMPB2   sg13_hv_pmos  4       2       2    ABN    PB     VDD_FOL  feed of the ABN stack, 1 uA
XMPB3   sg13_hv_pmos  4       2       2    CN     PB     VDD_FOL  feed of CN, 1 uA
XMPC    sg13_hv_pmos  2       10      1    CP     CP     VDD_FOL  cascode bias diode
XMN1    sg13_hv_nmos  10      3       8    A2     VINP   TN       NMOS input
XMN2    sg13_hv_nmos  10      3       8    A1     VINN   TN       NMOS input
XMP1    sg13_hv_pmos  10      1.5     8    C2     VINP   TP       PMOS input
XMP2    sg13_hv_pmos  10      1.5     8    C1     VINN   TP       PMOS input
XMP3    sg13_hv_pmos  2       10      8    A1     B1     VDD_FOL  mirror, left
XMP4    sg13_hv_pmos  2       10      8    A2     B1     VDD_FOL  mirror, right
XMP5    sg13_hv_pmos  8       1       1    B1     CP     A1       cascode, left
XMP6    sg13_hv_pmos  8       1       1    B2     CP     A2       cascode, right
XMN5    sg13_hv_nmos  4       1       1    D1     CN     C1       cascode, left
XMN6    sg13_hv_nmos  4       1       1    D2     CN     C2       cascode, right
XMP7    sg13_hv_pmos  4       1       1    D1     ABP    B1       floating source
XMN7    sg13_hv_nmos  4       1       1    B1     ABN    D1       floating source
XMP8    sg13_hv_pmos  4       1       1    D2     ABP    B2       class-AB control
XMN8    sg13_hv_nmos  4       1       1    B2     ABN    D2       class-AB control
XMPR1   sg13_hv_pmos  0.6     0.4     1    PR     PR     VDD_FOL  stack, unit of XMPO
XMPR2   sg13_hv_pmos  4       1       2    ABP    ABP    PR       stack, double XMP8
XMNR2   sg13_hv_nmos  4       1       2    ABN    ABN    NR       stack, double XMN8
XMNR1   sg13_hv_nmos  0.6     1.2     1    NR     NR     VSS_FOL  stack, unit of XMNO
XMPO    sg13_hv_pmos  0.6     0.4     20   VOUT   B2     VDD_FOL  PMOS output
XMNO    sg13_hv_nmos  0.6     1.2     20   VOUT   D2     VSS_FOL  NMOS output
======  ============  ======  ======  ===  =====  =====  =======  =============================

XCC1 and XCC2 are each a ``cap_cmim`` of five 20 um by 20 um units, with
the top plate on A2 and on C2 and the bottom plate on VOUT. The output devices
and their stack units are 0.6 um wide, the least width at which the kit's
generator draws a 0.4 um PMOS unit free of Metal1 and Metal2 spacing errors
and a 1.2 um NMOS unit above the least Metal1 area. The shorted dummies of
the layout are listed in section 4.

4. Layout
---------

``cells/follower.tcl`` draws the follower as a block of ophlay cells inside
one psub ring that is the VSS_FOL net. Every part ends at one right edge. The
NMOS parts lie at the bottom, the single units in two rows above them, and the
PMOS parts at the top in one n-well tied to VDD_FOL by a strip below and one
above them. The capacitors lie above the n-well, away from the active devices,
so that their bottom plate on VOUT couples into no other net. The parts are
listed below from the bottom up.

=============  ==============================================  ============================
Part           Call                                            Devices
=============  ==============================================  ============================
``nbias``      ``ophlay::mirror -dev sg13_hv_nmos -w 1``       XMB1, XMNT, XMB2, XMB3, XMB4,
               ``-l 10 -ratio 2:6:2:2:2 -dummies 1``           XMDB (2 on VSS_FOL)
``nfold``      ``ophlay::pair -dev sg13_hv_nmos -w 1 -l 10``   XMN3 (A), XMN4 (B), both
               ``-pattern ABBABAABBA -dummies 1``              gates on IB, XMDF (2 on
                                                               VSS_FOL)
``npair``      ``ophlay::pair -dev sg13_hv_nmos -w 10 -l 3``   XMN1 (A), XMN2 (B), XMDN
               ``-pattern ABBAABBAABBAABBA -dummies 1``        (2 on TN)
``nout``       ``ophlay::mirror -dev sg13_hv_nmos -w 0.6``     XMNO, XMDNO (2 on VSS_FOL)
               ``-l 1.2 -ratio 10:10 -diode 0 -dummies 1``
unit rows      ``ophlay::unit_rows``, NMOS row below, PMOS     XMN5 to XMN8, XMP5 to XMP8,
               row above                                       XMNC, XMPC, XMPR1, XMPR2,
                                                               XMNR1, XMNR2
``pout``       ``ophlay::mirror -dev sg13_hv_pmos -w 0.6``     XMPO, XMDPO (2 on VDD_FOL)
               ``-l 0.4 -ratio 10:10 -diode 0 -dummies 1``
``ppair``      ``ophlay::pair -dev sg13_hv_pmos -w 10``        XMP1 (A), XMP2 (B), XMDP
               ``-l 1.5 -pattern ABBAABBAABBAABBA``            (2 on TP)
               ``-dummies 1``
``pbias``      ``ophlay::mirror -dev sg13_hv_pmos -w 4 -l 2``  XMPB, XMPT, XMPB2, XMPB3,
               ``-ratio 2:6:2:2 -dummies 1``                   XMDPB (2 on VDD_FOL)
``pload``      ``ophlay::mirror -dev sg13_hv_pmos -w 2``       XMP3, XMP4, gate B1, XMDL (2
               ``-l 10 -ratio 8:8 -diode 0 -dummies 1``        on VDD_FOL)
``cap``        ``ophlay::capbank -dev cap_cmim -w 20 -l 20``   XCC1 (T1), XCC2 (T2), common
               ``-units 10 -ratio 5:5``                        plate C on VOUT
=============  ==============================================  ============================

XMN3 and XMN4 are drawn as a pair with both gates on IB rather than as a
mirror. A mirror of 5:5 holds two odd branches, so it doubles every unit into
two rows, and ten units on the gate of XMB1 would carry 5 uA each. Five units
a side cannot share one centroid in a row of ten, and the pattern ABBABAABBA
leaves the centroids 0.2 of a unit pitch apart. The pair gives C1 and C2 the
same drain metal in return.

The single units stand in one column each, the left branch's cascodes and
floating source in mirror image of the right branch's cascodes and class-AB
control about the bias stacks. Every net leaves its part on Metal3 and is
joined on a Metal4 bus right of the parts. VSS_FOL, VDD_FOL and VOUT run on
buses 1.2 um wide, and the tracks of the output devices end within 7 um of
them. The Metal3 lines of A1 and C1 run on past their buses to those of
A2 and C2, so that the folding nodes of each pair carry lines of one length.
The top plates leave the capacitor on TopMetal1 to the buses of A2 and C2,
and the bottom plate on a Metal5 tab to the VOUT bus. VSS_FOL is carried down
to the bottom edge on Metal1, where the ring joins it.

The cell measures 231.6 um by 168.1 um, 38932 um2 (signoff's
``follower.area_um2``). It passes drc, lvs and pex in ``signoff run
signoff/pixel_slice.toml --only drc,lvs,pex`` after ``make slice``, the kit's
KLayout LVS deck in ``make klayout-lvs``, and ``make layout-check``.

5. Benches
----------

Both benches hold ``follower`` with its supply VDD_FOL at ``{vdd}``, VSS_FOL
at 0 V and IB_FOL drawn from VDD_FOL. The input source is returned to
VSS_FOL. Each deck writes its data to the run folder, and
``benches/follower_figures.py`` reads it after the run and prints the
figures. A missing, garbled or short data file fails the run.

5.1 Tracking
~~~~~~~~~~~~

``follower_dc`` ties VINN to VOUT in the bench and loads VOUT with 10 kOhm to
VDD/2, a controlled source at half of VDD_FOL. It sweeps the input from 0.2 V
to VDD - 0.2 V in 5 mV steps, so that points lie at both ends and at VDD/2 in
every run and in every mismatch sample. The figures script fails a sweep whose
ends lie more than 1 mV from 0.2 V and VDD - 0.2 V, or whose step exceeds
10 mV. The figures are listed below.

================  ==========================================================  ====
Figure            Value                                                       Unit
================  ==========================================================  ====
``track_err_mv``  greatest magnitude of VOUT - VIN over the sweep             mV
``swing_v``       output range of the longest run of points within 5 mV       V
================  ==========================================================  ====

5.2 Loop gain and supply current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``follower_ac`` breaks the loop between VOUT and VINN by a Tian probe, a
voltage source Vprobe from VOUT to VINN and a current source Iprobe into
VOUT, with C_load from VOUT to VSS_FOL. The loop gain and the phase margin
follow ``bdi_loop`` (BDI input, section 4.1), from 1 Hz to 1 GHz at 40 points
a decade, with the input at 0.2 V, VDD/2 and VDD - 0.2 V. An operating point
with the input at VDD/2 gives the supply current, since no current then flows
into the load. The figures are listed below.

==========  ============================================================  ====
Figure      Value                                                         Unit
==========  ============================================================  ====
``pm_deg``  least phase margin over the three inputs                      deg
``ugf_hz``  unity-gain frequency of the input with the least margin       Hz
``iq_ua``   current from VDD_FOL at VDD/2, IB_FOL included                uA
==========  ============================================================  ====

The quiescent row runs the deck without a load parameter, so the deck sets
C_load to 20 pF itself after the run's parameters. The figures script fails a
run whose ``SIGNOFF_CLOAD`` names another value.

6. Schematic figures
--------------------

The rows below hold the follower, three of the specification and one of the
project's own, after the locked table of the sign-off configuration. The own
row holds the tracking error of every mismatch sample, because near each rail
only one input pair conducts and its offset adds to the error.

==========================  ============================  ===============  =========
Row                         Figure                        Limit            Corners
==========================  ============================  ===============  =========
follower_tracking           ``follower_dc.track_err_mv``  at most 5 mV     all three
follower_phase_margin       ``follower_ac.pm_deg``        at least 55 deg  all three
follower_quiescent          ``follower_ac.iq_ua``         at most 100 uA   all three
follower_tracking_mismatch  ``follower_dc.track_err_mv``  at most 5 mV     tt, 2.25 V
                                                                            and 2.5 V,
                                                                            40 samples
==========================  ============================  ===============  =========

The figures of this section were printed at commit 40a4f20 by the commands
below, with PDK=ihp-sg13g2, for C in tt, ss and ff (tt at 2.5 V and 27 C, ss
at 2.25 V and 85 C with the MIM at wcs, ff at 2.75 V and -40 C with the MIM
at bcs). The tt run of ``follower_dc`` also ran the 40 mismatch samples, and
the ss and ff runs left them out with ``--samples 0``.

.. code-block:: text

   signoff sim signoff/pixel_slice.toml follower_dc --schematic --corner tt -j 2 --out build/sch_fdc_tt
   signoff sim signoff/pixel_slice.toml follower_dc --schematic --corner C --samples 0 -j 1 --out build/sch_fdc_C
   signoff sim signoff/pixel_slice.toml follower_ac --schematic --corner C -j 1 --out build/sch_fac_C

Every row is met on the schematic at every corner. The nominal figures are
listed below. Before the layout, with output devices of 0.3 um at commit
0e13491, the tracking error at tt was 0.0436 mV and the margins lay within
0.4 degrees of these.

======  ============  =======  ========  ===========  ========
Corner  track_err     swing    pm_deg    ugf          iq
======  ============  =======  ========  ===========  ========
tt      0.0283 mV     2.10 V   67.98     1.616 MHz    35.62 uA
ss      0.0394 mV     1.85 V   70.34     1.264 MHz    34.66 uA
ff      0.0164 mV     2.35 V   65.03     2.157 MHz    36.96 uA
======  ============  =======  ========  ===========  ========

The swing is the whole sweep, VDD - 0.4 V, at every corner. The least margin
lies at mid-supply, where both pairs conduct and the unity-gain frequency is
highest. The margins at each input are listed below.

======  ============  ============  ================
Corner  0.2 V         VDD/2         VDD - 0.2 V
======  ============  ============  ================
tt      73.04 deg     67.98 deg     76.63 deg
ss      74.82 deg     70.34 deg     78.30 deg
ff      70.71 deg     65.03 deg     74.57 deg
======  ============  ============  ================

Over the 40 mismatch samples at tt, the tracking error ran from 0.119 mV to
1.843 mV, against the 5 mV of follower_tracking_mismatch. The errors of the
same samples at single inputs, read from their sweep data, are listed below.

================  ==========  ===========  ====================
Input             Mean        Sigma        Greatest magnitude
================  ==========  ===========  ====================
0.2 V             -0.193 mV   0.825 mV     1.586 mV
1.25 V            -0.189 mV   0.586 mV     1.197 mV
2.3 V             -0.227 mV   0.961 mV     1.842 mV
================  ==========  ===========  ====================

Both rails lie under the budget of 1.1 mV sigma, and mid-supply, with both
pairs on, lies lower.

7. Figures after extraction
---------------------------

The benches of section 5 were run on the extracted cell at commit 40a4f20
by the commands below, with PDK=ihp-sg13g2, after ``make slice``. The corners
are those of section 6.

.. code-block:: text

   signoff sim signoff/pixel_slice.toml follower_dc --corner tt -j 4 --out build/xfdc_tt
   signoff sim signoff/pixel_slice.toml follower_dc --corner C --samples 0 -j 1 --out build/xfdc_C
   signoff sim signoff/pixel_slice.toml follower_ac --corner C -j 1 --out build/xfac_C

Every row is met after extraction at every corner, and the follower rows have
left the pending list. ``signoff run signoff/pixel_slice.toml`` at commit
8797c68 printed the same figures for every row, with 2.527 mV as the worst of
the 40 samples. The nominal figures are listed below.

======  ============  =======  ========  ===========  ========
Corner  track_err     swing    pm_deg    ugf          iq
======  ============  =======  ========  ===========  ========
tt      0.0283 mV     2.10 V   64.92     1.616 MHz    35.62 uA
ss      0.0394 mV     1.85 V   67.57     1.264 MHz    34.66 uA
ff      0.0164 mV     2.35 V   61.65     2.156 MHz    36.96 uA
======  ============  =======  ========  ===========  ========

The extraction holds wiring capacitance only, so the tracking error and the
supply current equal those of the schematic. The wiring takes about 3 degrees
of margin at every input, as listed below.

======  ============  ============  ================
Corner  0.2 V         VDD/2         VDD - 0.2 V
======  ============  ============  ================
tt      71.15 deg     64.92 deg     75.02 deg
ss      73.01 deg     67.57 deg     76.84 deg
ff      68.70 deg     61.65 deg     72.77 deg
======  ============  ============  ================

Over the 40 mismatch samples at tt and 2.5 V, the tracking error ran from
0.100 mV to 2.527 mV (sample 34), against the 5 mV of
follower_tracking_mismatch. The extracted netlist holds other devices than the
schematic, so its samples are other draws. The errors at single inputs are
listed below.

================  ==========  ===========  ====================
Input             Mean        Sigma        Greatest magnitude
================  ==========  ===========  ====================
0.2 V             -0.005 mV   0.887 mV     1.999 mV
1.25 V            0.020 mV    0.514 mV     1.219 mV
2.3 V             0.073 mV    0.977 mV     2.525 mV
================  ==========  ===========  ====================

Both rails still lie under the budget of 1.1 mV sigma.

follower_tracking_mismatch is also held at 2.25 V, the low supply at which the
specification runs Monte Carlo. There the input range ends 0.25 V lower and
each rail lies nearer the edge of its pair. The samples at both supplies were
run on the extracted cell on the tree of commit d971c12, after ``make slice``,
by the commands below.

.. code-block:: text

   signoff sim signoff/pixel_slice.toml follower_dc --corner tt --samples 40 --at vdd=2.25 -j 1 --out build/xfdc_tt_225
   signoff sim signoff/pixel_slice.toml follower_dc --corner tt --samples 40 --at vdd=2.5 -j 1 --out build/xfdc_tt_250

The run at 2.5 V printed the figures given above. The ``signoff run`` of
``.ci/run`` at commit 46e2ac6 held the row at both supplies and read the same
worst samples, 2.5354 mV at 2.25 V and 2.5268 mV at 2.5 V. At 2.25 V the
nominal error was 0.0263 mV, and over the 40 samples the error ran from 0.0998 mV to
2.535 mV, the worst again sample 34, at an input of 1.950 V. Every sample
meets the 5 mV of the row. The errors at single inputs, read from the sweep
data of the same run, are listed below.

================  ==========  ===========  ====================
Input             Mean        Sigma        Greatest magnitude
================  ==========  ===========  ====================
0.2 V             -0.007 mV   0.891 mV     2.009 mV
1.125 V           0.021 mV    0.516 mV     1.223 mV
2.05 V            0.073 mV    0.981 mV     2.533 mV
================  ==========  ===========  ====================

The lower supply moves no figure by more than 0.011 mV, and both rails stay
under the budget of 1.1 mV sigma.

7.1 With wire resistance
------------------------

Since the slice was drawn the follower alone is extracted with wire
resistance as well as capacitance (``parasitics = "rc"`` in the sign-off
configuration), because it drives 20 pF and 10 kOhm to VDD/2 through its
own wide output wiring; ``pixel`` and ``pixel_slice`` keep capacitance only
(Pixel slice, section 7.4). ``signoff run`` at commit e43d495 held every
follower row on that extraction, as listed below beside the
capacitance-only figures of commit 8797c68 above.

======  ======================  ======================  ======================
Corner  track_err, mV (c, rc)   pm_deg (c, rc)          iq, uA (c, rc)
======  ======================  ======================  ======================
tt      0.0283, 0.0325          64.92, 64.84            35.62, 35.51
ss      0.0394, 0.0440          67.57, 67.51            34.66, 34.57
ff      0.0164, 0.0200          61.65, 61.51            36.96, 36.82
======  ======================  ======================  ======================

The worst of the 40 mismatch samples read 2.543 mV at 2.25 V and 2.534 mV at
2.5 V, sample 34 in both, against 2.535 mV and 2.527 mV without resistance.
The wires' resistance moves the tracking error by 4 to 5 uV and the phase
margin by at most 0.14 degrees.

8. Fault
--------

``tests/faults/follower_drive.patch`` cuts XMPO and XMNO to a quarter of their
width, five units of 20, in ``cells/follower.tcl`` and in the schematic alike,
so that the patched copy still passes LVS. It is entered in the sign-off
configuration as the fault ``follower_drive``, which follower_tracking must
catch. The patch was applied to a copy of commit 7a2b38f, the cells were built
with ``make slice``, and ``follower_dc`` was run there on the extracted cell
with the commands of section 7 and ``--samples 0``. The figures are listed
below.

======  ============  =======  ========
Corner  track_err     swing    Row
======  ============  =======  ========
tt      6.116 mV      2.09 V   missed
ss      51.14 mV      1.71 V   missed
ff      0.0474 mV     2.35 V   met
======  ============  =======  ========

The row fails at tt and ss, so the fault is caught. ``signoff run`` at
commit 8797c68 applied the patch itself and reported the fault caught by
follower_tracking with 51.14 mV at ss. At ff the quarter of the
output devices still drives 10 kOhm within 5 mV. With the schematic's first
output devices of 0.3 um, the same quarter missed the row at every corner
(127.3 mV at tt, 212.1 mV at ss and 38.42 mV at ff, commit 0e13491).

9. Second opinions
------------------

9.1 Phase margin
~~~~~~~~~~~~~~~~

``make fol-pm-check`` (``scripts/fol_pm_check.py``) checks the probe against
a loop broken the classical way. It runs ``follower_ac`` on the schematic with
the kit's tt models, 2.5 V and 27 C, and takes the input level of the least
margin. It then replaces the probe by a 1 TH inductor from VOUT to VINN and a
1 kF capacitor from VINN to a 1 V AC source, holds the input at that level,
and takes T = -v(VOUT) / v(VINN) from a plain AC run. The inductor keeps the
operating point, and the capacitor ties VINN to the source at every
frequency of the sweep. The check passes when the two margins lie within
3 deg. The broken loop drives VINN from the source, so the input pair's gate
capacitance no longer loads VOUT as it does through the probe. The run at
commit 8797c68 printed the line below.

.. code-block:: text

   follower pm check: PASS tt input 1.250 V, probe 67.98 deg at 1.6155 MHz, broken loop 68.00 deg at 1.6151 MHz, difference -0.02 deg, band 3 deg

Its tests hold a two-stage toy loop to its margin by hand, and load the
toy's inverting input with 3.2 pF and 3.4 pF, which the broken loop leaves
out, for differences of 2.93 deg and 3.10 deg on either side of the band.

9.2 Tracking error
~~~~~~~~~~~~~~~~~~

``make track-check`` (``scripts/track_check.py``) checks the tracking error
at one input against a hand value. It runs ``follower_dc`` on the schematic
with the kit's ``mos_tt_mismatch`` models at mismatch seed 3, 2.5 V and 27 C,
and reads the error at 0.2 V under VDD from its sweep. A second run of the
same sample opens the loop by a Tian probe and reads, at that input, the error
and the current into the load, the g_ds of XMPO and XMNO, the loop gain at
1 mHz, and the error once the load is raised to 1 POhm, the sample's offset
with no load current. The hand value is that offset less the load current
times the closed-loop output resistance, the output devices' resistance in
parallel with the load over one plus the loop gain. The check passes when the
bench's signed error lies within 0.70 to 1.30 of the hand value, and fails
when the two runs read errors more than 0.01 mV apart at the input, which
would mean they held different devices. The run at commit 8797c68 printed the
line below.

.. code-block:: text

   track check: PASS tt 2.5 V seed 3 input 2.300 V, bench -1.7512 mV, hand -1.7453 mV, ratio 1.003, band 0.70 to 1.30; offset -1.7418 mV with the load removed, load current 104.82 uA, loop gain 97.5 dB, closed-loop output 0.03313 Ohm; track_err_mv 1.7534

The offset is most of the error, so the check holds the bench's reading of
the error, its sign and its scale. It does not hold the load's share. At
seed 3 the load moves the output by 9.4 uV while the small-signal hand value
gives 3.5 uV, because the output devices move far from their quiescent
current while the 105 uA is drawn. At seed 6, whose offset is 5 uV, the
check fails for that reason, and that case is kept as a listed miss
(``tests/MISSES.rst``).
