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

When one output device drives the load, the control device on the other side
takes the whole branch current, and the other output device falls to its least
current, a few microamperes. The output devices are sized for the drive at ss,
2.25 V and 85 C. At 0.2 V from a rail, 10 kOhm to VDD/2 draws 92.5 uA, and the
least current of the other device adds a few microamperes more. The gate
swing that the class-AB control leaves them at ss then drives about 1.5 times
that sum before the tracking error reaches 5 mV.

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
VOUT     out        output to the monitor pad, VMON in the slice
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
XMPR1   sg13_hv_pmos  0.3     0.4     1    PR     PR     VDD_FOL  stack, unit of XMPO
XMPR2   sg13_hv_pmos  4       1       2    ABP    ABP    PR       stack, double XMP8
XMNR2   sg13_hv_nmos  4       1       2    ABN    ABN    NR       stack, double XMN8
XMNR1   sg13_hv_nmos  0.3     1.2     1    NR     NR     VSS_FOL  stack, unit of XMNO
XMPO    sg13_hv_pmos  0.3     0.4     20   VOUT   B2     VDD_FOL  PMOS output
XMNO    sg13_hv_nmos  0.3     1.2     20   VOUT   D2     VSS_FOL  NMOS output
======  ============  ======  ======  ===  =====  =====  =======  =============================

XCC1 (VOUT to A2) and XCC2 (VOUT to C2) are each a ``cap_cmim`` of five
20 um by 20 um units. The parts below are meant for drawing with the layout
primitives.

=============================  ===============================================
Devices                        Primitive
=============================  ===============================================
XMB1, XMNT, XMN3, XMN4, XMB2,  ``ophlay::mirror``, NMOS 1/10, ratio
XMB3, XMB4                     2:6:5:5:2:2:2
XMPB, XMPT, XMPB2, XMPB3       ``ophlay::mirror``, PMOS 4/2, ratio 2:6:2:2
XMP3, XMP4                     ``ophlay::mirror -diode 0``, PMOS 2/10, ratio
                               8:8, gate B1
XMN1, XMN2                     ``ophlay::pair``, NMOS 10/3, ABBA pattern of
                               eight units a side
XMP1, XMP2                     ``ophlay::pair``, PMOS 10/1.5, ABBA pattern of
                               eight units a side
XCC1, XCC2                     ``ophlay::capbank``, 20 by 20, ratio 5:5, the
                               common plate on VOUT
other devices                  single units and short rows
=============================  ===============================================

The output devices and their stack units have different gates, and the
control devices different sources, so neither group is a mirror.

4. Benches
----------

Both benches hold ``follower`` with its supply VDD_FOL at ``{vdd}``, VSS_FOL
at 0 V and IB_FOL drawn from VDD_FOL. The input source is returned to
VSS_FOL. Each deck writes its data to the run folder, and
``benches/follower_figures.py`` reads it after the run and prints the
figures. A missing, garbled or short data file fails the run.

4.1 Tracking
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

4.2 Loop gain and supply current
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

5. Schematic figures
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
follower_tracking_mismatch  ``follower_dc.track_err_mv``  at most 5 mV     tt, 40
                                                                            samples
==========================  ============================  ===============  =========

The figures of this section were printed at commit 0e13491 by the commands
below, with PDK=ihp-sg13g2, for C in tt, ss and ff (tt at 2.5 V and 27 C, ss
at 2.25 V and 85 C with the MIM at wcs, ff at 2.75 V and -40 C with the MIM
at bcs). The tt run of ``follower_dc`` also ran the 40 mismatch samples, and
the ss and ff runs left them out with ``--samples 0``.

.. code-block:: text

   signoff sim signoff/pixel_slice.toml follower_dc --schematic --corner C -j 1 --out build/sim_fdc_C
   signoff sim signoff/pixel_slice.toml follower_ac --schematic --corner C -j 1 --out build/sim_fac_C

Every row is met on the schematic at every corner. The nominal figures are
listed below.

======  ============  =======  ========  ===========  ========
Corner  track_err     swing    pm_deg    ugf          iq
======  ============  =======  ========  ===========  ========
tt      0.0436 mV     2.10 V   68.04     1.610 MHz    35.33 uA
ss      0.0495 mV     1.85 V   70.37     1.260 MHz    34.18 uA
ff      0.0253 mV     2.35 V   65.14     2.149 MHz    36.67 uA
======  ============  =======  ========  ===========  ========

The swing is the whole sweep, VDD - 0.4 V, at every corner. The least margin
lies at mid-supply, where both pairs conduct and the unity-gain frequency is
highest. The margins at each input are listed below.

======  ============  ============  ================
Corner  0.2 V         VDD/2         VDD - 0.2 V
======  ============  ============  ================
tt      72.92 deg     68.04 deg     76.62 deg
ss      74.54 deg     70.37 deg     78.28 deg
ff      70.68 deg     65.14 deg     74.60 deg
======  ============  ============  ================

Over the 40 mismatch samples at tt, the tracking error ran from 0.119 mV to
1.841 mV, against the 5 mV of follower_tracking_mismatch. The errors of the
same samples at single inputs, read from their sweep data, are listed below.

================  ==========  ===========  ====================
Input             Mean        Sigma        Greatest magnitude
================  ==========  ===========  ====================
0.2 V             -0.178 mV   0.824 mV     1.571 mV
1.25 V            -0.189 mV   0.586 mV     1.198 mV
2.3 V             -0.231 mV   0.961 mV     1.838 mV
================  ==========  ===========  ====================

Both rails lie under the budget of 1.1 mV sigma, and mid-supply, with both
pairs on, lies lower.

6. Fault
--------

``tests/faults/follower_drive.patch`` cuts XMPO and XMNO to a quarter of their
width, five units of 20, in the schematic. It was applied to a copy of commit
0e13491, and ``follower_dc`` was run there with the commands of section 5 and
``--samples 0``. It misses follower_tracking at every corner, as listed below.

======  ============  =======
Corner  track_err     swing
======  ============  =======
tt      127.3 mV      1.80 V
ss      212.1 mV      1.33 V
ff      38.42 mV      2.26 V
======  ============  =======

The fault is not entered in the sign-off configuration yet, because its layout
part comes with the layout of the cell.
