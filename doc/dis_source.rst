Discharge source
================

1. Design
---------

``dis_source`` sinks the constant discharge current from the integration node
in the discharge phase of the slice. XM1 is the diode-connected reference and
carries the bias current on IB. XM2, of the same size, mirrors it. XM3 is a
cascode above XM2 whose gate shares the bias line with XM2, a self-biased
cascode. It is wide and short (eight 10/2 units) against the long, narrow XM2
(two 1/10 units), so it needs a much smaller gate-source voltage at the same
current. This leaves XM2 with a drain voltage of about 0.2 V, which keeps it
saturated in weak inversion at about 94 nA.

Two complementary switches steer the cascode drain D. While DIS is high, XM4
connects it to OUT and the current discharges the capacitor. While DIS is low,
XM5 connects it to VDD, so the source keeps conducting and its bias stays
settled between discharges, as in the discharge source of Per-Pixel
Floating-Point A/D Conversion for High-Dynamic Range, High-Frame Rate Infrared
Focal Plane Imaging, section 5.2.4. XM6 is a gate capacitor on the bias line.

The cascode length is held at 2 um. The planted fault of the specification
cuts it to 0.45 um, and that fault must fail discharge_rout (Design review,
finding 2).

2. Ports
--------

The ports are listed below in the order of the symbol and the ``.subckt`` line.

=====  =========  ==========================================================
Port   Direction  Function
=====  =========  ==========================================================
IB     in         bias current into the diode XM1, about 94 nA
OUT    inout      discharge current output, to the integration node
DIS    in         high steers the current to OUT, low steers it to VDD
VDD    supply     2.5 V nominal
VSS    supply     ground and bulk of the NMOS devices
=====  =========  ==========================================================

3. Devices
----------

The schematic contains the devices below, all thick-oxide devices of the kit
with one finger each. The dummies are shown as the layout draws them, because
the kit's KLayout LVS deck compares shorted devices too. The bulk of every NMOS device is VSS and that of XM5 is
VDD. Internal nets C and D are labelled in the schematic.

======  ============  ======  ======  ===  =====  ====  ======  ==============================
Device  Type          W (um)  L (um)  m    Drain  Gate  Source  Function
======  ============  ======  ======  ===  =====  ====  ======  ==============================
XM1     sg13_hv_nmos  1       10      2    IB     IB    VSS     reference, diode-connected
XM2     sg13_hv_nmos  1       10      2    C      IB    VSS     source device
XM3     sg13_hv_nmos  10      2       8    D      IB    C       cascode, gate on the bias line
XM4     sg13_hv_nmos  1       0.45    1    OUT    DIS   D       switch to the integration node
XM5     sg13_hv_pmos  1       0.4     1    D      DIS   VDD     switch to VDD while DIS is low
XM6     sg13_hv_nmos  10      5       4    VSS    IB    VSS     bias decoupling capacitor
DUMMY1  sg13_hv_nmos  1       10      4    VSS    VSS   VSS     dummies of XM1 and XM2
DUMMY2  sg13_hv_nmos  10      2       2    C      C     C       dummies of XM3
======  ============  ======  ======  ===  =====  ====  ======  ==============================

4. Output resistance bench
--------------------------

The ``dis_dc`` bench feeds VDD from a source of ``{vdd}`` and holds VSS at 0 V.
A current source of ``{idis}`` is drawn from VDD into IB, and DIS is tied to
VDD, so the switch to OUT is on. A voltage source on OUT is swept by ``.dc``
from ``{vlow}`` to ``{vhigh}`` in 10 mV steps. The levels and ``idis`` are
read from ``benches/params.spice``, which every simulation of the sign-off
configuration includes. The bench prints the figures below, where I is the
current into the positive node of the OUT source, negative for a sink.

================  ===========================================  ======
Figure            Value                                        Unit
================  ===========================================  ======
``rout_gohm``     (vhigh - vlow) / (I(vlow) - I(vhigh)) / 1e9  GOhm
``idis_na``       -I(vlow) x 1e9                               nA
================  ===========================================  ======

A source whose current falls as OUT falls reads a positive ``rout_gohm``. The
bench names its device under test as ``dut=dis_source`` in the properties of
its schematic.

5. Layout
---------

The layout is drawn by ``cells/dis_source.tcl`` as a block of ophlay cells
inside one psub ring. The parts are listed below from the bottom up.

==========================  ============================================  =========================
Part                        Call                                          Devices
==========================  ============================================  =========================
``dis_source_mirror``       ``ophlay::mirror -w 1 -l 10 -ratio 1:1``      XM1, XM2, four dummies
                            ``-dummies 1``, a cross-coupled quad
``dis_source_cascode``      ``ophlay::mirror -w 10 -l 2 -ratio 4:4``      XM3, two dummies on C
                            ``-diode 0 -dummies 1``, one row
``dis_source_decap``        ``ophlay::mirror -w 10 -l 5 -ratio 2:2``      XM6
                            ``-diode 0``, one row
switch units                the kit's generator, placed in the block      XM4, XM5
==========================  ============================================  =========================

The PMOS switch sits in its own n-well with an ntap strip on VDD, and the
block records that tie, so that the psub ring may surround it. The ring keeps
1 um from the block for the n-well's 0.62 um spacing to the tap. Every net
leaves its parts on Metal3 and is joined on a Metal4 bus right of them. VSS is
carried down to the bottom edge on Metal1, where the ring joins it, so the
ring is the VSS net (``ophlay::ring -type psub -around dis_source_core -net
VSS``). The cell is 2130 um2 (signoff's ``dis_source.area_um2``).

6. Figures after extraction
---------------------------

``signoff run signoff/pixel_slice.toml`` at commit 2061037 ran the ``dis_dc``
bench on the extracted cell at the corners of the specification table, with
``idis`` at 95.3125 nA from the sizing study. LVS compared the layout with the
netlist of ``xschem/dis_source.sch``.

======  ======  ============  =========  =============  ======================
Corner  VDD     Temperature   I_dis      R_out          discharge_rout limit
======  ======  ============  =========  =============  ======================
tt      2.5 V   27 C          92.98 nA   25.63 GOhm     at least 10 GOhm
ss      2.25 V  85 C          93.46 nA   34.55 GOhm     at least 10 GOhm
ff      2.75 V  -40 C         92.23 nA   19.70 GOhm     at least 10 GOhm
======  ======  ============  =========  =============  ======================

The least figure is 1.97 times the limit. The output current is 2% to 3% below
the bias current, because XM1 works at a drain voltage of about 0.65 V and XM2
at about 0.2 V. ``signoff sim signoff/pixel_slice.toml dis_dc --schematic``
at the same commit printed the same figures to within 0.1%, because the bench
is a DC sweep and extraction adds only capacitance.

The planted cascode fault (``tests/faults/cascode_l.patch``) cuts XM3 to
0.45 um in the layout source and the schematic. In the same run it was caught
by discharge_rout with 4.08 GOhm at ss and at most 5.74 GOhm over the three
corners, 1.74 times below the limit.

7. Second opinion
-----------------

``make rout-check`` (``scripts/rout_check.py``) checks the bench's figure
against a second simulation at the typical corner. It runs the netlisted deck
itself with the kit's tt models, 2.5 V and 27 C, and reads ``rout_gohm``. It
then runs the same deck with the swept source held at ``{vmid}`` and driven by
1 V of AC at 1 Hz, and takes the small-signal output resistance as
-1 / Re(I). The check passes when the DC figure lies within 0.80 to 1.20 of
the AC one. A factor of two and a reversed sign of the bench's formula both
fall outside that band, and a device that sources current fails on its own.

The DC figure is a chord from V_low to V_high and the AC figure a slope at
V_mid, so the band also bounds the bow of the output curve. The run of
``make rout-check`` at commit 2061037 printed the line below. Its DC figure is
the schematic figure of ``signoff sim`` at tt.

.. code-block:: text

   rout check: PASS tt dc 25.63 GOhm from vlow to vhigh, ac 25.75 GOhm at vmid, ratio 0.995, band 0.80 to 1.20
