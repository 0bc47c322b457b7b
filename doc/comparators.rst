Comparators
===========

1. Design
---------

1.1 Mantissa comparator
~~~~~~~~~~~~~~~~~~~~~~~

``mant_comp`` ends the discharge phase. It compares the integration node VINT
with VLOW while DIS is high and pulls DIS low once VINT has fallen through
VLOW. The discharge time is the mantissa. Its offset is stored on the
capacitor, because the slice has no reset between frames (section 4.2.2 of
Per-Pixel Floating-Point A/D Conversion for High-Dynamic Range, High-Frame
Rate Infrared Focal Plane Imaging), so what must hold from frame to frame is
its delay and not its offset.

The first stage is a PMOS pair, XMA on VINT and XMB on VLOW, each two 8/1
units drawn as an ABBA pair, with 2/8 NMOS mirror loads XML1 and XML2. Its
inputs sit near 0.5 V, where a PMOS pair has headroom. The tail source XMT
gives 1 uA, four times the IB_CMP current of 250 nA. The second stage XMN2
with its source XMP2 (250 nA) and the inverter XMI1 and XMI2 drive TRIP, which
rises when VINT passes below VLOW. A discharge starts between V_mid and
V_high, far above VLOW, and the comparator must then trip at the same level
as from a start near VLOW, so no stage may stay overloaded from the start
(section 7.2).

A set-reset latch of two NOR gates holds DIS. BEGIN_MANT sets it and starts
the discharge, and TRIP or RESET clears it. DISB, the latch's other output,
drives the enable inverter. While DISB is high the comparator is disabled.
XMEN opens the bias diode's source, XMCL, XMPU and XMPX pull IB, BP and X2 to
VDD, and XMOD holds O1 low, so no branch conducts and the supply current is
leakage. The power-up reset switch XMRS connects VINT to VLOW while RESET is
asserted, so the first frame starts at V_low and not where leakage left the
node (Design review, finding 13).

1.2 Exponent comparator
~~~~~~~~~~~~~~~~~~~~~~~

``exp_comp`` ends the integration. It is strobed by CLK_EXP at the
exponentially spaced times of the frame and pulls INT low at the first strobe
at which VINT lies above VMID. Each strobe is gated by INT, so once INT is low
the latch is strobed no more in that frame.

The decision is made by a regenerative latch of the StrongARM kind. The NMOS
input pair XM1 (VINT) and XM2 (VMID), each four 8/1 units drawn as an
ABBAABBA pair, sits on a clocked tail XMT. The cross-coupled devices XM3 to
XM6 regenerate, and XM7 to XM10 precharge P, Q, ON and OP high while the gated
strobe CLKG is low. VMID drives only the gate of XM2, so the reference carries
no current. The pair's area sets most of the offset. With the kit's
7 mV um of V_T mismatch, four 8/1 units a side give 1.75 mV of sigma, against
a budget of 3 mV (Design review, finding 12).

The time from the strobe edge to the fall of INT must not depend on the
overdrive, because at the top of exponent k = 0 the ramp moves 8.3 mV in each
nanosecond. The latch's own delay grows as the overdrive shrinks, so INT is
not stopped by the decision directly. A chain of four 1/1.7 inverters and one
short inverter delays the strobe to CLKDB, and the stop gate passes that
delayed edge only where the decision DEC has risen. The stop time
is then the chain's delay whatever the overdrive, provided the latch decides
before the delayed strobe arrives. The bench prints that margin.

When the gated strobe turns the tail on, the input devices go from cut-off
to strong inversion and draw their channel charge, about 50 fC a side, from
their gates. VINT carries the integration node's 6.4 pF, and VMID in the
pixel comes from a shared reference line through the resistance of its
feed. With VMID on its own wiring alone, the charge pulled VMID 78 mV down at
the evaluate edge while VINT moved 7 mV, and the latch called VINT high
although it lay 36 mV below VMID (Design review, finding 25). ``exp_comp``
therefore holds its own decoupling of VMID, XCV, sixteen MIM units of the
size of those of ``cint``, with the bottom plate on VSS like that of
``cint``. Both inputs then carry the same capacitance to VSS at every MIM
corner, so the same charge moves them alike and their difference is kept.
Only the 0.3 pF of devices and wiring on the integration node and what the
feed restores during the evaluate phase remain, and both are small. The
bank lies over the comparator's own rows, which end on Metal4.

The decoupling holds in an array as well. When every pixel of a tile
strobes at once, each draws its charge from its own XCV, and the shared
line only restores the average charge afterwards. One pixel's share of a
4x4 tile on a 2 kOhm feed is 32 kOhm, which the kickback bench runs
(section 4.5). A preamplifier would have cost static current and a lag on
the 8 mV/ns ramps of k = 0, and input switches would have needed their own
sampling capacitors against the floating gates, so neither was chosen.

A set-reset latch of NOR gates holds INT. BEGIN_EXP sets it and starts the
integration, and STOP or RESET clears it. ON and OP each drive one inverter
(XMO1 and XMO2 on ON, XMO3 and XMO4 on OP) so that both latch nodes see the
same load. The latch draws current only while it is strobed.

The levels and currents below are read from the parameter file that
``make sizing`` writes.

==========  =========  ======================================================
Parameter   Value      Function
==========  =========  ======================================================
``vlow``    0.5 V      mantissa comparator reference on VLOW
``vmid``    1.0 V      exponent comparator reference on VMID
``vhigh``   1.5 V      top of the swing
``ibcmp``   250 nA     mantissa comparator bias on IB, drawn from VDD
``idis``    95.3 nA    discharge current, which sets the offset bench's ramp
``cint``    6.1 pF     integration capacitor
==========  =========  ======================================================

2. Pins
-------

The pins of ``mant_comp`` are listed below in the order of the symbol and the
``.subckt`` line.

==========  =========  =======================================================
Pin         Direction  Function
==========  =========  =======================================================
VINT        inout      integration node, the comparator input and the reset
                       switch's drain
VLOW        in         reference, 0.5 V, and the reset level
DIS         out        high during the discharge
BEGIN_MANT  in         a high pulse starts the discharge
RESET       in         high clears DIS and connects VINT to VLOW
IB          in         bias current, 250 nA from VDD
VDD         supply     2.5 V nominal
VSS         supply     ground and bulk of the NMOS devices
==========  =========  =======================================================

The pins of ``exp_comp`` are listed below in the same order.

==========  =========  =======================================================
Pin         Direction  Function
==========  =========  =======================================================
VINT        in         integration node
VMID        in         reference, 1.0 V, gate only
INT         out        high during the integration, drives the shutter of
                       ``bdi``
CLK_EXP     in         strobe, active on its rising edge
BEGIN_EXP   in         a high pulse starts the integration
RESET       in         high clears INT
VDD         supply     2.5 V nominal
VSS         supply     ground and bulk of the NMOS devices
==========  =========  =======================================================

3. Devices
----------

The devices of ``mant_comp`` are listed below. All are thick-oxide devices of
the kit with one finger, and m counts unit devices. The bulk of every NMOS
device is VSS and that of every PMOS device VDD. The dummies are listed as the
layout draws them, because LVS compares shorted devices too. The internal nets
are labelled in the schematic.

======  ============  ======  ======  ===  =====  ==========  ======  ============================
Device  Type          W (um)  L (um)  m    Drain  Gate        Source  Function
======  ============  ======  ======  ===  =====  ==========  ======  ============================
XMA     sg13_hv_pmos  8       1       2    O1     VINT        TAIL    input device
XMB     sg13_hv_pmos  8       1       2    OL     VLOW        TAIL    input device
XMDP    sg13_hv_pmos  8       1       2    TAIL   TAIL        TAIL    pair dummies
XML1    sg13_hv_nmos  2       8       2    OL     OL          VSS     load, diode side
XML2    sg13_hv_nmos  2       8       2    O1     OL          VSS     load, output side
XMDL    sg13_hv_nmos  2       8       2    VSS    VSS         VSS     load dummies
XMB1    sg13_hv_nmos  2       10      2    IB     IB          NS      bias diode
XMB2    sg13_hv_nmos  2       10      2    BP     IB          NS      bias of BP
XMDB    sg13_hv_nmos  2       10      2    NS     NS          NS      bias dummies
XMPB    sg13_hv_pmos  1       5       2    BP     BP          VDD     PMOS bias diode
XMT     sg13_hv_pmos  1       5       8    TAIL   BP          VDD     tail source, 1 uA
XMP2    sg13_hv_pmos  1       5       2    X2     BP          VDD     second-stage source
XMDT    sg13_hv_pmos  1       5       2    VDD    VDD         VDD     bias dummies
XMN2    sg13_hv_nmos  1       2       1    X2     O1          VSS     second stage
XMEN    sg13_hv_nmos  1       0.45    1    NS     EN          VSS     bias enable
XMCL    sg13_hv_pmos  1       0.4     1    IB     EN          VDD     IB pull-up while disabled
XMPU    sg13_hv_pmos  1       0.4     1    BP     EN          VDD     BP pull-up while disabled
XMPX    sg13_hv_pmos  1       0.4     1    X2     EN          VDD     X2 pull-up while disabled
XMOD    sg13_hv_nmos  1       0.45    1    O1     DISB        VSS     O1 pull-down while disabled
XMRS    sg13_hv_nmos  1       1       1    VINT   RESET       VLOW    power-up reset switch
XMI1    sg13_hv_pmos  1       0.4     1    TRIP   X2          VDD     output inverter
XMI2    sg13_hv_nmos  1       0.45    1    TRIP   X2          VSS     output inverter
XMR1    sg13_hv_pmos  2       0.4     1    R1     TRIP        VDD     NOR of TRIP, RESET, DISB
XMR2    sg13_hv_pmos  2       0.4     1    R2     RESET       R1      NOR of TRIP, RESET, DISB
XMR3    sg13_hv_pmos  2       0.4     1    DIS    DISB        R2      NOR of TRIP, RESET, DISB
XMR4    sg13_hv_nmos  1       0.45    1    DIS    TRIP        VSS     NOR of TRIP, RESET, DISB
XMR5    sg13_hv_nmos  1       0.45    1    DIS    RESET       VSS     NOR of TRIP, RESET, DISB
XMR6    sg13_hv_nmos  1       0.45    1    DIS    DISB        VSS     NOR of TRIP, RESET, DISB
XMS1    sg13_hv_pmos  2       0.4     1    S1     BEGIN_MANT  VDD     NOR of BEGIN_MANT, DIS
XMS2    sg13_hv_pmos  2       0.4     1    DISB   DIS         S1      NOR of BEGIN_MANT, DIS
XMS3    sg13_hv_nmos  1       0.45    1    DISB   BEGIN_MANT  VSS     NOR of BEGIN_MANT, DIS
XMS4    sg13_hv_nmos  1       0.45    1    DISB   DIS         VSS     NOR of BEGIN_MANT, DIS
XME1    sg13_hv_pmos  1       0.4     1    EN     DISB        VDD     enable inverter
XME2    sg13_hv_nmos  1       0.45    1    EN     DISB        VSS     enable inverter
======  ============  ======  ======  ===  =====  ==========  ======  ============================

The devices of ``exp_comp`` are listed below in the same way.

======  ============  ======  ======  ===  =====  =========  ======  =============================
Device  Type          W (um)  L (um)  m    Drain  Gate       Source  Function
======  ============  ======  ======  ===  =====  =========  ======  =============================
XM1     sg13_hv_nmos  8       1       4    P      VINT       TS      input device
XM2     sg13_hv_nmos  8       1       4    Q      VMID       TS      input device
XMDP    sg13_hv_nmos  8       1       2    TS     TS         TS      pair dummies
XCV     cap_cmim      15.89   15.89   16   VMID   VSS                VMID decoupling
XMT     sg13_hv_nmos  4       0.45    1    TS     CLKG       VSS     clocked tail
XM3     sg13_hv_nmos  2       1       1    ON     OP         P       latch
XM4     sg13_hv_nmos  2       1       1    OP     ON         Q       latch
XM5     sg13_hv_pmos  2       1       1    ON     OP         VDD     latch
XM6     sg13_hv_pmos  2       1       1    OP     ON         VDD     latch
XM7     sg13_hv_pmos  1       0.4     1    ON     CLKG       VDD     precharge
XM8     sg13_hv_pmos  1       0.4     1    OP     CLKG       VDD     precharge
XM9     sg13_hv_pmos  1       0.4     1    P      CLKG       VDD     precharge
XM10    sg13_hv_pmos  1       0.4     1    Q      CLKG       VDD     precharge
XMC1    sg13_hv_pmos  1       0.4     1    CLKB   CLK_EXP    VDD     strobe inverter
XMC2    sg13_hv_nmos  1       0.45    1    CLKB   CLK_EXP    VSS     strobe inverter
XMG1    sg13_hv_pmos  2       0.4     1    G1     CLKB       VDD     NOR of CLKB, INTB
XMG2    sg13_hv_pmos  2       0.4     1    CLKG   INTB       G1      NOR of CLKB, INTB
XMG3    sg13_hv_nmos  1       0.45    1    CLKG   CLKB       VSS     NOR of CLKB, INTB
XMG4    sg13_hv_nmos  1       0.45    1    CLKG   INTB       VSS     NOR of CLKB, INTB
XMO1    sg13_hv_pmos  1       0.4     1    DEC    ON         VDD     decision inverter
XMO2    sg13_hv_nmos  1       0.45    1    DEC    ON         VSS     decision inverter
XMO3    sg13_hv_pmos  1       0.4     1    DECQ   OP         VDD     load of OP, matching XMO1
XMO4    sg13_hv_nmos  1       0.45    1    DECQ   OP         VSS     load of OP, matching XMO2
XMO5    sg13_hv_pmos  1       0.4     1    DECB   DEC        VDD     inverter
XMO6    sg13_hv_nmos  1       0.45    1    DECB   DEC        VSS     inverter
XMD1    sg13_hv_pmos  1       1.7     1    D1     CLKG       VDD     delay chain
XMD2    sg13_hv_nmos  1       1.7     1    D1     CLKG       VSS     delay chain
XMD3    sg13_hv_pmos  1       1.7     1    D2     D1         VDD     delay chain
XMD4    sg13_hv_nmos  1       1.7     1    D2     D1         VSS     delay chain
XMD5    sg13_hv_pmos  1       1.7     1    D3     D2         VDD     delay chain
XMD6    sg13_hv_nmos  1       1.7     1    D3     D2         VSS     delay chain
XMD7    sg13_hv_pmos  1       1.7     1    D4     D3         VDD     delay chain
XMD8    sg13_hv_nmos  1       1.7     1    D4     D3         VSS     delay chain
XMD9    sg13_hv_pmos  1       0.4     1    CLKDB  D4         VDD     delayed strobe, inverted
XMD10   sg13_hv_nmos  1       0.45    1    CLKDB  D4         VSS     delayed strobe, inverted
XMS1    sg13_hv_pmos  2       0.4     1    S1     DECB       VDD     NOR of DECB, CLKDB
XMS2    sg13_hv_pmos  2       0.4     1    STOP   CLKDB      S1      NOR of DECB, CLKDB
XMS3    sg13_hv_nmos  1       0.45    1    STOP   DECB       VSS     NOR of DECB, CLKDB
XMS4    sg13_hv_nmos  1       0.45    1    STOP   CLKDB      VSS     NOR of DECB, CLKDB
XML1    sg13_hv_pmos  2       0.4     1    L1     STOP       VDD     NOR of STOP, RESET, INTB
XML2    sg13_hv_pmos  2       0.4     1    L2     RESET      L1      NOR of STOP, RESET, INTB
XML3    sg13_hv_pmos  2       0.4     1    INT    INTB       L2      NOR of STOP, RESET, INTB
XML4    sg13_hv_nmos  1       0.45    1    INT    STOP       VSS     NOR of STOP, RESET, INTB
XML5    sg13_hv_nmos  1       0.45    1    INT    RESET      VSS     NOR of STOP, RESET, INTB
XML6    sg13_hv_nmos  1       0.45    1    INT    INTB       VSS     NOR of STOP, RESET, INTB
XML7    sg13_hv_pmos  2       0.4     1    L3     BEGIN_EXP  VDD     NOR of BEGIN_EXP, INT
XML8    sg13_hv_pmos  2       0.4     1    INTB   INT        L3      NOR of BEGIN_EXP, INT
XML9    sg13_hv_nmos  1       0.45    1    INTB   BEGIN_EXP  VSS     NOR of BEGIN_EXP, INT
XML10   sg13_hv_nmos  1       0.45    1    INTB   INT        VSS     NOR of BEGIN_EXP, INT
======  ============  ======  ======  ===  =====  =========  ======  =============================

The netlists as written by ``make netlists`` and the drawing call of every
part are kept in ``doc/comparators_netlists.txt``.

4. Benches
----------

Each bench is an xschem schematic in ``benches/`` netlisted into a plain
ngspice deck. Every source is returned to VDD or VSS, and IB_CMP is drawn from
VDD. The decks of ``offset``, ``exp_delay``, ``exp_offset`` and ``exp_kick`` write their data
to the run folder, and ``benches/comparator_figures.py`` reads it after the run
(signoff's ``post``) and prints the figures. ``comp_iq`` has no post script and
prints its figures from its own measures.

4.1 Offset
~~~~~~~~~~

``offset`` holds ``mant_comp`` with VLOW at 0.5 V. RESET is released at
200 ns and BEGIN_MANT starts the discharge at 400 ns. VINT starts 200 mV above
VLOW and falls from 2 us at the discharge slope, ``idis`` over ``cint``
(15.6 mV/us), until it has passed the search window of VLOW plus and minus
30 mV by 200 ns. One transient covers the whole ramp with a largest step of
5 ns. DIS has fallen at a time point exactly when the trip point lies at or
above the ramp there, so the last time point before the fall of DIS and the
first after it bracket the trip point. This is the bracket that a bisection
of trial levels would narrow, one run for each level, and the single ramp
gives it in one run. The run fails when DIS is already low as the ramp
starts, never falls, rises again after its fall, or falls outside the search
window, and when the bracket is wider than 50 uV. At the edge of DIS ngspice
takes steps well under a nanosecond, so the bracket is a few microvolts wide.

A DC sweep of the static trip point follows only where the deck's
``dc_sweep`` switch is set, which ``make offset-check`` and ``make mc`` do
and the signoff runs do not. The deck then lowers Rforce from 1 POhm to 1 Ohm,
which holds DIS high, and sweeps VINT in DC over the search window in 20 uV
steps. The crossing of TRIP through half the supply gives the static trip
point. The figures are listed below.

=============  ===============================================================  ====
Figure         Value                                                            Unit
=============  ===============================================================  ====
``vos_mv``     ramp trip point minus VLOW, the middle of the bracket            mV
``lag_mv``     ramp trip point minus the static trip point, with the DC sweep   mV
``dc_vos_mv``  static trip point minus VLOW, with the DC sweep                  mV
=============  ===============================================================  ====

The ramp trip point includes the comparator's lag, which is the same at every
discharge, so it is stored on the capacitor with the offset. Gear
integration, a 1 TOhm shunt on every node and a current tolerance of 0.1 pA
are set in the deck, because without them about one mismatch sample in a
hundred stopped ngspice with a time step too small. The deck also sets trtol
to 1, because the kit's PSP model can return a NaN on a long step into the
flip of the discharge latch (section 7.3).

4.2 Exponent stop delay
~~~~~~~~~~~~~~~~~~~~~~~

``exp_delay`` holds ``exp_comp`` with 60 fF on INT, the gates of the shutter
switches and inverter in ``bdi``. The integration is begun at 10 ns and the
latch is strobed at 40 ns with VINT ramping through VMID. Fourteen runs cover
the overdrives 20, 50, 100, 200, 300 and 400 mV and V_high minus V_mid at the
strobe edge, each at the two slopes of exponent k = 0, V_mid reached in
100 ns at its bottom (5 mV/ns) and 50 uA on the capacitor at its top
(8.2 mV/ns at the corner's MIM). The figures are listed below.

=============  ===============================================================  ====
Figure         Value                                                            Unit
=============  ===============================================================  ====
``spread_ps``  greatest minus least time from the strobe edge to the fall of    ps
               INT over the 14 runs
``delay_ns``   greatest of those times                                          ns
``margin_ns``  least time from the rise of DEC to the fall of CLKDB             ns
=============  ===============================================================  ====

A run in which INT does not fall, or DEC does not rise, fails the bench.

4.3 Exponent offset
~~~~~~~~~~~~~~~~~~~

``exp_offset`` holds VINT at a trial level, begins the integration and strobes
the latch once at 8 ns. INT has fallen 10 ns later exactly when the latch
decided that VINT lies above VMID. The first two trials are the ends of the
bracket, VMID minus and plus 25 mV, and eleven bisection steps follow, 13
trials in all, which leave a bracket of 24 uV. The search fails when the trip
point lies outside the bracket, when the trials do not split at one level or
when the final bracket is wider than 50 uV. It prints ``vos_mv``, the trip
point minus VMID.

4.4 Supply current
~~~~~~~~~~~~~~~~~~

``comp_iq`` holds both comparators on supplies of their own, measured through
zero-volt sources. Both are reset and left alone from 10 us to 15 us, where
the disabled currents are averaged. BEGIN_EXP then starts an integration and
BEGIN_MANT enables the mantissa comparator with VINT above VLOW, and the
currents are averaged again from 25 us to 30 us. CLK_EXP stays low. The
figures are ``mant_on_ua`` (IB_CMP included), ``mant_off_na`` and
``exp_off_na``, the greater of the exponent comparator's currents while reset
and while waiting for a strobe.

4.5 Kickback
~~~~~~~~~~~~

``exp_kick`` finds the trip point of ``exp_comp`` by the search of
``exp_offset`` (section 4.3) in three conditions. In the first, both inputs
are stiff, as in ``exp_offset``. In the other two, VINT holds its level on
the integration node's capacitance alone from the operating point on, and
VMID is fed from its source through 2 kOhm or through 32 kOhm, one pixel's
share of a 4x4 tile that strobes at once on a 2 kOhm feed. The node's
capacitance is ``cint`` at the corner's MIM plus 0.3 pF of devices and
wiring, 6.40, 7.01 and 5.79 pF at tt, ss and ff, which matches the 6.37,
6.98 and 5.76 pF that the assembled blocks showed (Design review,
finding 26). The decoupling of VMID is the one that ``exp_comp`` holds.

One more strobe at each fed condition's trip point reads the inputs from
just before the strobe to the end of the latch's evaluate phase, where the
mean of ON and OP falls through half the supply and regeneration takes
over. The figures are listed below. The row reads ``shift_mv``.

======================  ======================================================  ====
Figure                  Value                                                   Unit
======================  ======================================================  ====
``trip_stiff_mv``       trip point minus VMID with both inputs stiff            mV
``shift_2k_mv``         trip point at 2 kOhm minus the stiff one                mV
``shift_32k_mv``        trip point at 32 kOhm minus the stiff one               mV
``shift_mv``            the larger of the two shifts, in magnitude              mV
``difference_2k_mv``    VINT - VMID at the end of the evaluate phase            mV
``kick_2k_mv``          the change of VINT - VMID from before the strobe to     mV
                        the end of the evaluate phase
``dip_vint_2k_mv``      VINT before the strobe minus its least value up to      mV
                        the end of the evaluate phase
``dip_vmid_2k_mv``      the same for VMID                                       mV
``charge_2k_fc``        greatest charge drawn from the node by VINT's pin up    fC
                        to the end of the evaluate phase
``c_node_pf``           the node's capacitance in the run                       pF
======================  ======================================================  ====

The same figures are printed for 32 kOhm, and the deck also prints TS and P
at the end of the evaluate phase (``tail_end``, ``drain_end``) for the hand
value of section 8.4. A search fails as in
``exp_offset``, and the run fails when a search or an edge run is missing,
when an input's least value lies above its value before the strobe, or
when the evaluate phase does not end.

5. Own rows
-----------

The rows below are the project's own, after the locked table of the sign-off
configuration. Each names its cell. The mantissa comparator's offset is the
specification's row mantissa_offset, row 4 (at most 4 mV of sigma over 40
samples at tt and 2.25 V).

===================  ========================  ================  ============
Row                  Figure                    Limit             Corners
===================  ========================  ================  ============
exp_stop_spread      ``exp_delay.spread_ps``   at most 250 ps    tt, ss, ff
exp_stop_delay       ``exp_delay.delay_ns``    at most 10.5 ns   tt, ss, ff
exp_kick_shift       ``exp_kick.shift_mv``     at most 2 mV      tt, ss, ff
exp_comp_offset      ``exp_offset.vos_mv``     sigma at most     tt, 2.25 V,
                                               3 mV              40 samples
mant_comp_current    ``comp_iq.mant_on_ua``    at most 2 uA      tt
===================  ========================  ================  ============

6. Layout
---------

Both cells are drawn by cell scripts as blocks of ophlay cells inside one
psub ring on VSS. The matched devices come from the primitives and every other
device is a single unit of the kit's generator, placed by ``ophlay::unit_rows``
in rows with their local nets on Metal3 lines (ophlay layout primitives,
section 6). Every net runs on Metal3 to one Metal4 bus beside the parts, and the ports
leave on Metal3.

The parts of ``mant_comp`` are listed below, stacked from the bottom.

=========  =================================================================
Part       Call
=========  =================================================================
``nbias``  ``ophlay::mirror -dev sg13_hv_nmos -w 2 -l 10 -ratio 2:2``
           ``-dummies 1`` (XMB1, XMB2)
``loads``  ``ophlay::mirror -dev sg13_hv_nmos -w 2 -l 8 -ratio 2:2``
           ``-dummies 1`` (XML1, XML2)
``pbias``  ``ophlay::mirror -dev sg13_hv_pmos -w 1 -l 5 -ratio 2:8:2``
           ``-dummies 1`` (XMPB, XMT, XMP2)
``pair``   ``ophlay::pair -dev sg13_hv_pmos -w 8 -l 1 -pattern ABBA``
           ``-dummies 1`` (XMA, XMB)
rows       21 single units in one NMOS and one PMOS row, the PMOS row in the
           n-well of the PMOS parts
=========  =================================================================

``exp_comp`` places its input pair (``ophlay::pair -dev sg13_hv_nmos -w 8 -l 1
-pattern ABBAABBA -dummies 1``) at the bottom with a shield track beside it,
tapped as the tail TS. Above it lie three sets of unit rows: the latch, the
strobe gate with the delay chain, and the stop gate with the INT latch. The
latch rows are drawn as mirror images about their middle, so that P and Q, ON
and OP see the same wiring. Their lines run in the order VSS, DEC, P, ON, TS,
OP, Q and DECQ, and each line runs on to the bus past its last via, so both
sides of the latch carry the same length of Metal3.

The first drawing of ``exp_comp`` ran the latch's lines only as far as their
vias and left ON and OP with 22 fF of coupling between them and to their
neighbours that the other side did not see, about 950 fF of wiring in all.
Extracted, it decided wrongly at 20 mV of overdrive and INT never fell, so
``exp_delay`` failed. The symmetric rows brought the wiring to 395 fF, with
61.4 fF on P and 61.6 fF on Q, and the nominal offset from -4.55 mV to
-0.80 mV (Design review, section 4).

The VMID decoupling of ``exp_comp`` is a ``capbank`` of the units of
``cint`` laid over the rows, its top edge on the top of the rows and its
left edge on the pair's. Its Metal5 sheet reaches the VSS bus through a
Via4 cut, and its top plates leave on TopMetal1 past the bank's right edge
and come down to the VMID port line there. In the pixel, ``exp_comp`` is
placed above the top of ``cint``, which stands 6.6 um taller than
``mant_comp``, so that no part of ``cint`` lies inside the ring of a cell
with a capacitor of its own.

The cells' areas and gate areas, signoff's ``area_um2`` and the sum of W x
L x m over the netlists, are listed below for the design of 7789ea8 and for
the one with the VMID decoupling. No compaction was tried.

=============  ==============  ==============  ============  ============
Cell           Area, 7789ea8   Area, now       Gate, before  Gate, now
=============  ==============  ==============  ============  ============
``mant_comp``  6719 um2        6719 um2        unchanged     unchanged
``exp_comp``   5410 um2        6565 um2        122.9 um2     120.5 um2
=============  ==============  ==============  ============  ============

``exp_comp`` now also holds 4040 um2 of MIM, and the strap of the top plates
past the bank widens it by 13.5 um. The shorter delay chain took 2.4 um2 of
gate.

7. Figures after extraction
---------------------------

The mantissa comparator's figures below come from the ``signoff run
signoff/pixel_slice.toml`` of ``.ci/run`` at commit 46e2ac6 on the extracted
cells, with the single-ramp offset bench. The exponent comparator's come from
``signoff run signoff/pixel_slice.toml -j 5`` at commit 4ac3c57, with the
VMID decoupling and the shorter delay chain, and the same run read the
mantissa comparator's figures again unchanged. LVS held both cells to their
xschem schematics, and the kit's KLayout LVS deck passed both in the
runs of ``.ci/run``. Every row is met.

The exponent comparator's figures at each corner are listed below. The
least delay fell at 20 mV of overdrive on the bottom slope at every corner,
and the greatest at 500 mV on the top slope.

======  ===========  ==========  ==========  =========
Corner  spread_ps    least       delay_ns    margin_ns
======  ===========  ==========  ==========  =========
tt      32.48 ps     6.367 ns    6.399 ns    1.923 ns
ss      41.62 ps     9.607 ns    9.648 ns    3.059 ns
ff      14.72 ps     4.137 ns    4.152 ns    1.045 ns
======  ===========  ==========  ==========  =========

The greatest spread is 41.62 ps against 250 ps, and the greatest delay
9.648 ns against the 10.5 ns of exp_stop_delay. The decision comes at least
1.05 ns before the delayed strobe. With the chain of 1/2 inverters under the
bank's sheet, the delay at ss was 11.674 ns (``signoff sim
signoff/pixel_slice.toml exp_delay --corner ss`` on the layout of d2930db
before the chain was shortened), because the sheet added 2.6 to 2.9 fF to
each node of the chain. The design of 7789ea8, without the bank, read
10.462 ns at ss and a margin of 1.569 ns at ff.

The mismatch rows ran 40 samples each at tt and 2.25 V with the kit's
``mos_tt_mismatch`` models, seeds 1 to 40. Their statistics, read from the
figures that each sample's run printed, are listed below.

=======================  ==========  ==========  ==========  ==========
Figure                   Mean (mV)   Sigma (mV)  Least (mV)  Most (mV)
=======================  ==========  ==========  ==========  ==========
``offset.vos_mv``        -17.761     1.447       -22.087     -15.670
``exp_offset.vos_mv``    -1.136      2.018       -4.797      2.625
=======================  ==========  ==========  ==========  ==========

mantissa_offset reads 1.447 mV against 4 mV and exp_comp_offset 2.018 mV
against 3 mV (2.360 mV on the design of 7789ea8, whose chain devices drew
other mismatch from the same seeds). The mantissa comparator's ramp trip point lies 17.8 mV below
VLOW, almost all of it lag, which is the same in every sample to within
0.19 mV of sigma (section 7.1) and is stored on the capacitor with the offset.
The signoff runs leave the offset bench's DC sweep off, so the lag and the
static trip point come from ``make mc`` and ``make offset-check``. At commit
dd6c654, when the bench still ran its DC sweep in every sample, the 40
samples read a lag of -17.653 mV with a sigma of 0.153 mV. The bracket of the
ramp's time points around the fall of DIS was at most 1.8 uV wide over the
40 samples. The exponent comparator's four sigma are 9.4 mV. The behavioural
counter of the transfer bench must read about 250 to 565 counts, from four
sigma at the budget of 3 mV, the stop delay at ss, the lag of a frame from
reset and the charge shared from the common-gate drain (Design review,
section 5, finding 14).

``comp_iq`` at tt read 1.517 uA for the enabled mantissa comparator, IB_CMP
included, against 2 uA. In the run at 4ac3c57 the disabled mantissa
comparator drew 0.85 pA, and the exponent comparator 7.0 pA while reset or
waiting, both leakage (0.385 nA and 0.334 nA in the run at 46e2ac6).

7.1 Offset over 200 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mc-doc N=200 JOBS=4`` ran the offset bench, with its DC sweep on, on
the extracted ``mant_comp`` with seeds 1 to 200 at tt, 27 C and 2.25 V, one
ngspice run and one folder a sample, four at a time, at commit 9fd327d. All
200 samples ran. Its report is ``doc/mc_pixel_slice.rst`` and the histogram
is below.

=============  ==========  ==========  ==========  ==========
Figure         Mean (mV)   Sigma (mV)  Least (mV)  Most (mV)
=============  ==========  ==========  ==========  ==========
``vos_mv``     -17.530     1.770       -22.232     -13.486
``lag_mv``     -17.654     0.187       -18.252     -17.140
=============  ==========  ==========  ==========  ==========

.. image:: mc_pixel_slice.png

The sigma over 200 samples is 1.770 mV against 4 mV, 2.3 times under the
limit. The same command at commit dd6c654, whose bench searched with 13 trial
ramps, read 1.769 mV, and its least and greatest ``vos_mv`` lie within
0.010 mV of the figures above.

7.2 Recovery
~~~~~~~~~~~~

``make offset-check`` also runs the offset bench's nominal ramp from three
starts, 200 mV above VLOW (the bench's own), V_mid and V_high plus 24 mV, and
holds the three trip points within one LSB of each other (1.95 mV). A
comparator that stayed overloaded from the start of a discharge would trip
later from the higher starts. The run of section 8.3 read 482.475 mV from all
three starts, 17.5 mV below VLOW, the lag of section 7.

7.3 Samples that stopped the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A draw of 200 samples with a seed that the project had not used, by the
command below, ran 198 samples on the extracted ``mant_comp`` at commit
8db428a, as it had at 48913dc.

.. code-block:: text

   signoff sim signoff/pixel_slice.toml offset --corner tt --samples 200 --seed 20261220 --at vdd=2.25

Samples 58 and 82 (ngspice seeds 612200058 and 612200082) stopped with
``Timestep too small`` and ``trouble with node "xdut.tail"`` on the step at
which DIS began to fall, at 15.839 us and 16.019 us, so their ``vos_mv`` was
never read. The deck of ``make mc`` stops in the same way at the same two
seeds.

The runs of the three paragraphs below, up to the 1600 seeds, are single
ngspice runs of the decks that this ``signoff sim`` wrote at 8db428a for its
samples, changed only as stated, run outside the repository.

TAIL is not the cause. With ngspice's debug output on (``set ngdebug``),
each retry of that step in sample 58 printed ``node xdut.tail is nan``. For a
solution that is not a number ngspice names no node, and TAIL is the first
node of its list. A trap on invalid floating-point operations was then
loaded into ngspice for one run of each sample. The kit's PSP model
(``psp103.osdi``) takes the logarithm of a negative number in its
flicker-noise expression at every operating point, in samples that run too,
and clips the result. Apart from that, the first invalid operation in both
samples came while the model evaluated XMPU, whose drain is BP, gate EN, and
source and bulk VDD. In sample 58 it was the square root of -2.7e-9, on a
step of 2.47 ns into the flip. The NaN reached every node, and every retry of
the step gave a NaN again, down to a step of 6.25e-21 s. Sample 1, which
runs, raised no other invalid operation in the model. A device of XMPU's size
with the typical model, its drain at 1.375 V, swept in 1 pV steps through
V_GS = 0 gave no NaN, so the exact condition in the model was not found.

Nothing in the comparator is singular at that point. Each of the two samples
ran through with a step limit of 4.9 or 5.1 ns in place of 5 ns, with
trapezoidal integration, with the KLU solver, with a relative pivot threshold
of 0.1, with vntol at 10 uV and without the shunts, and the trip points of
these runs lie within 3.1 uV of each other. A pull-down of TAIL while the
comparator is disabled, where TAIL floats, was tried before the trap was set.
It ran both samples, and all 200 at the 5 ns limit, but sample 612200061
stopped with it at a 4.5 ns limit, which the drawn circuit passes. The
circuit was left as drawn and the bench was mended.

The deck sets trtol to 1 in place of ngspice's 7, so that the step shrinks as
the latch begins to regenerate. In sample 1, while TRIP rose from 0.2 V to
0.6 V, ngspice took steps of 1.2 to 2.1 ns against 4.1 and 2.4 ns before, and
the run held 5% more time points (3716 against 3553).
This makes the model's fault rarer and does not remove it. Seeds 700000001
to 700001600 were each run twice on the extracted cell at tt and 2.25 V, in
the deck that ``signoff`` writes for this bench, once as it stood at 8db428a
and once with trtol at 1, by a script outside the repository. Before the
change 7 of the 1600 samples stopped in the same way (0.44%), and after it
none did. Where both ran, the two decks read the same trip point to within
3.2 uV.

With the bench of commit 135f656 the command above ran all 200 samples.
Their statistics are listed below beside those of the draw at 8db428a and of
the 40 gated samples (``signoff sim`` with ``--samples 40``, bench of
135f656), all on the same extracted netlist at tt, 27 C and 2.25 V.

=============================  ========  =========  ==========  ==========  =========
Draw                           Ran       Mean (mV)  Sigma (mV)  Least (mV)  Most (mV)
=============================  ========  =========  ==========  ==========  =========
gated, seeds 1 to 40           40        -17.763    1.447       -22.090     -15.671
``--seed 20261220``, 8db428a   198       -17.557    1.825       -23.086     -13.670
``--seed 20261220``, 135f656   200       -17.560    1.821       -23.088     -13.672
=============================  ========  =========  ==========  ==========  =========

The 198 samples common to both draws moved by at most 2.5 uV. Samples 58 and
82 read -16.312 mV and -19.126 mV. The fresh sigma of 1.821 mV lies within 3%
of the 1.770 mV of seeds 1 to 200 (section 7.1), and the gated 1.447 mV lies
21% under it, about 1.8 times the 11% scatter of a sigma from 40 samples
(section 8.1). Row 4 allows 4 mV, 2.2 times the fresh sigma.

Both samples are test cases in ``tests/test_mc.py``
(``test_fresh_draw_sample_runs``), which run them through the deck of
``make mc`` on the extracted cell. The project's checks that read ngspice's
output now also refuse a transient that stopped early. Before, such a run
printed no error, and these two failed only because DIS had not fallen in the
data that the deck wrote. Every bench that takes the discharge latch through
its flip with the kit's PSP model is open to the same fault.

7.4 Kickback
~~~~~~~~~~~~

The kickback figures of the run at 4ac3c57 are listed below, the dips and
the change of VINT - VMID at the trip point of each fed condition.

======  ==========  ==========  ==========  =========  =========  =========  =========
Corner  C_node      shift 2k    shift 32k   dip VINT   dip VMID   kick 2k    kick 32k
======  ==========  ==========  ==========  =========  =========  =========  =========
tt      6.40 pF     +0.049 mV   -0.171 mV   8.00 mV    7.53 mV    -0.48 mV   +0.28 mV
ss      7.01 pF     +0.073 mV   -0.122 mV   7.12 mV    6.51 mV    -0.61 mV   +0.21 mV
ff      5.79 pF     +0.024 mV   -0.269 mV   10.16 mV   9.72 mV    -0.45 mV   +0.38 mV
======  ==========  ==========  ==========  =========  =========  =========  =========

The dips are those at 2 kOhm, and at 32 kOhm VMID dipped 8.27, 7.33 and
10.53 mV. exp_kick_shift reads 0.269 mV at ff against 2 mV. The trip point
with both inputs stiff lay at -0.842, -0.867 and -0.720 mV.

The design of 7789ea8, without the decoupling, was run through the same
deck with its bracket widened to VMID plus and minus 300 mV and 16 trials a
search, because its shifts lie outside the bracket of plus and minus 25 mV
(``signoff sim signoff/pixel_slice.toml exp_kick --corner tt``, ss and ff,
on a checkout of 7789ea8 with the deck of d2930db so widened). Its figures
are listed below.

======  ==========  ===========  ===========  ==========
Corner  shift 2k    shift 32k    dip VMID 2k  dip VINT 2k
======  ==========  ===========  ===========  ==========
tt      -36.15 mV   -190.87 mV   77.91 mV     7.44 mV
ss      -26.44 mV   -173.95 mV   57.07 mV     6.76 mV
ff      -53.36 mV   -232.69 mV   124.69 mV    9.17 mV
======  ==========  ===========  ===========  ==========

These agree with the assembled blocks' run of finding 25, in which VMID
dipped to 0.922 V and a sample 41 mV below V_mid stopped the integration.
The fault ``vmid_decoupling`` (``tests/faults/vmid_decoupling.patch``) halves
the bank to eight units, and the run at 4ac3c57 caught it by
exp_kick_shift at 6.885 mV (ff), 3.66 mV at the least corner.

8. Second opinions
------------------

8.1 Sigma over 40 and 200 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 40 samples of the row read 1.447 mV and the 200 samples of ``make mc``
1.770 mV, on the same extracted netlist. The sigma of 40 samples scatters by
1 / sqrt(2 x 39), 11% of one sigma, so 22% at two. The 40-sample figure lies
18% under the 200-sample one, inside that spread. Seeds 1 to 40 are the same
draws in both runs, and the 160 further samples widened the tails.

8.2 Hand estimate from the areas
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's mismatch models draw each unit's threshold shift with a sigma of
4.5 mV um over the root of its gate area for the thick-oxide PMOS and 7 mV um
for the NMOS, and its mobility factor with 0.4% um and 0.5% um, with 3 nm of
sigma on W and L. A side of the pair is two 8/1 units (16 um2), so the
pair's threshold difference has a sigma of sqrt(2) x 4.5 / sqrt(16) =
1.591 mV. A load side is two 2/8 units (32 um2), for sqrt(2) x 7 / sqrt(32)
= 1.750 mV, which reaches the input scaled by the ratio of the loads' g_m to
the pair's. ``python3 scripts/offset_check.py --schematic`` at commit c43018e
read 11.091 uS for the pair side and 5.290 uS for the load at the trip point
at tt and 2.25 V, a ratio of 0.477, so the loads refer 0.835 mV. The current
mismatch of the pair (0.14% from mobility and 0.30% from the 3 nm on L) and
of the loads (0.13%) refers through I_D / g_m of 45 mV, 0.5 uA over
11.09 uS, for 0.15 mV and 0.06 mV. Their root sum of squares is 1.80 mV
against 1.770 mV from ``make mc``, 2% apart. Twice the PMOS coefficient
would give 3.29 mV, twice the NMOS one 2.31 mV and the g_m ratio upside down
4.00 mV, each more than 30% away.

8.3 Search against a DC sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make offset-check`` (``scripts/offset_check.py``) runs the offset bench on
the extracted ``mant_comp`` at the nominal tt models and at mismatch seed 1,
with the bench's own DC sweep on. It then replaces the bench's control by a
plain DC sweep of VINT with DIS held high, in 10 uV steps over VLOW plus and
minus 30 mV, and reads where TRIP crosses half the supply. Each method is taken as the sample minus the nominal run,
which removes the lag. The check passes when the two shifts lie within
0.2 mV, and also fails when the plain sweep does not find the bench's own DC
trip point to within 0.01 mV, which would mean that the two runs held
different devices. The run of ``.ci/run`` at commit 46e2ac6 printed the lines
below.

.. code-block:: text

   offset check: PASS tt 2.25 V seed 1 on the extracted netlist, search -16.989 mV against nominal -17.525 mV (+0.536 mV), DC sweep 0.535 mV against 0.125 mV (+0.410 mV), difference +0.126 mV, band 0.2 mV
   recovery check: PASS tt 2.25 V, ramp trip 482.475 mV from bench, 482.475 mV from V_mid, 482.475 mV from V_high + 24 mV, largest difference 0.000 mV, band one LSB (1.953 mV)

The difference of 0.126 mV lies inside the band but uses most of it. With the
bisection of 13 trial ramps, at commit dd6c654, the same check read +0.147 mV,
a search of -16.978 mV against a nominal -17.534 mV. The single ramp reads
each trip point to within a 2 uV bracket where the bisection left 29 uV, and
for seed 1 and for the nominal run its trip point lies inside the
bisection's final bracket. The difference is the change of the lag from the nominal run to the
sample, and on the extracted cell the lag varies between samples with a
sigma of 0.187 mV over 200 samples (section 7.1). The band therefore holds
about one sigma of that variation, and another seed can fail the check
although both methods are right. The check is kept at seed 1, and the
weakness is listed in ``tests/MISSES.rst``. The schematic, with less wiring to charge, gave
+0.008 mV, a search shift of -1.582 mV against a sweep shift of -1.590 mV, at
commit c43018e (``--schematic``). The nominal DC trip point is 0.125 mV on
both netlists, because extraction adds only capacitance.

8.4 Charge drawn at the strobe
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The charge that ``exp_kick`` reads from VINT is held against the input
device's channel charge by hand. At the strobe XM1 is cut off, because TS
has floated up to 0.78 V below a gate at 1.0 V. At the end of the evaluate
phase at tt, the bench read TS at 47.8 mV and P at 87.5 mV with VINT at
0.991 V (``tail_end``, ``drain_end`` and ``end_int`` of ``signoff sim
signoff/pixel_slice.toml exp_kick --corner tt`` on the tree of commit
342d310). The kit's model gives V_T = 0.634 V at that
bias. Four 8/1 units of 4.65 fF/um2 hold 148.8 fF, and the channel in triode
holds 148.8 fF x (0.943 V - 0.634 V - 0.020 V) = 43.0 fC. The bench read
51.2 fC, 19% more, the rest being the depletion charge under the gate and the
drain's overlap as P falls by 2.4 V. A factor of 2 in either would show. The
same charge is drawn from VMID by XM2, which is why equal capacitance on both
inputs cancels it.

