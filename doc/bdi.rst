BDI input
=========

1. Design
---------

The buffered direct-injection input holds the detector node IIN at V_det and
passes the detector current to the integration capacitor. ``bdi_amp`` compares
IIN with VDET and drives the gate of the common-gate PMOS XMCG, whose source
is IIN and whose drain D carries the detector current on to the shutter
switches. The loop keeps IIN at VDET over the whole input range of 25 nA to
50 uA.

The op-amp output AMP_OUT and the gate CG_GATE of XMCG are two pins of
``bdi``, joined in the parent, as the follower's loop is closed outside
``follower``. A bench can therefore break the loop between them on the
extracted cell. Every bench of this datasheet that holds ``bdi`` joins them
on a net G of its own, except ``bdi_loop``, which puts its probe between them.

XMCG is eight 8/1 units (64/1) in an n-well of its own that is tied to its
source. The well tie removes the body effect, and the width keeps the
source-gate voltage and V_SD,sat small enough at 50 uA and ss for the stack of
levels (Pixel slice, section 5). Two transmission gates steer D. While INT is
high XMS1 and XMS2 connect it to VINT, the integration node, and while INT is
low XMS3 and XMS4 connect it to VDUMP, which sits at V_mid so that D sees only
a small step when the current is steered. XMI1 and XMI2 form the inverter for
INTB.

``bdi_amp`` is a folded cascode with its NMOS input pair XM1 and XM2 in weak
inversion. IB takes IB_BDI (20 nA) into the diode XMB1. XMT mirrors it into
the 20 nA tail, and XMB2 mirrors it into the diode XMPB, whose bias line BP
feeds the folding sources XM3 and XM4 at 30 nA each. These ratios draw about
100 nA from VDD in all, against the plan's budget of 1 uA at tt. The bench
``bdi_iq`` (section 4.4) holds the extracted op-amp with both inputs at 1.8 V
and its output at 1.2 V, and ``signoff sim signoff/pixel_slice.toml bdi_iq
--corner tt`` read 101.6 nA from VDD, IB_BDI included, on the tree of commit
88784ee.
The folding sources and their cascodes XM5 and XM6 share BP as a self-cascode.
The wide, short cascodes need a much smaller gate-source voltage than the long
sources below them, which leaves those sources a small drain voltage. The NMOS
output mirror XM7 to XM10 is a self-cascode on X in the same way. XCC, four
20/20 MIM units at the output, sets the dominant pole.

The common-gate device puts a pole of g_m / C_det on the input node, about
120 kHz at 25 nA with 1 pF and far higher at 50 uA (the project plan, section
4.7). The op-amp's unity-gain frequency is therefore held well below it, in
the tens of kHz. During the 100 ns and 200 ns integrations of k = 0 and k = 1
the op-amp cannot follow, and IIN is held by XMCG alone. IIN then rises with D
by the device's g_ds / g_m as the capacitor ramps, and the charge that this
leaves on C_det is missing from the capacitor. The benches measure both
effects.

The op-amp is just as slow to start. After power-up its output slews the
gate from near ground to its settled level at its tail current over XCC,
about 8 mV/us, and most of the loop's start-up time is spent there. The
bench ``bdi_startup`` (section 4.5) holds this time within one frame.

The levels below are read from the parameter file that ``make sizing``
writes.

==========  =======  ========================================================
Parameter   Value    Function
==========  =======  ========================================================
``vdet``    1.8 V    detector bias on VDET
``vdump``   1.0 V    dump node VDUMP, equal to ``vmid``
``ibdi``    20 nA    op-amp bias current on IB, drawn from VDD
==========  =======  ========================================================

2. Pins
-------

The pins of ``bdi_amp`` are listed below in the order of the symbol and the
``.subckt`` line.

=====  =========  ===========================================================
Pin    Direction  Function
=====  =========  ===========================================================
INP    in         non-inverting input, VDET in ``bdi``
INN    in         inverting input, the input node IIN in ``bdi``
OUT    out        output, AMP_OUT in ``bdi``
IB     in         bias current into the diode XMB1, 20 nA
VDD    supply     2.5 V nominal
VSS    supply     ground and bulk of the NMOS devices
=====  =========  ===========================================================

The pins of ``bdi`` are listed below in the same order.

=======  =========  =========================================================
Pin      Direction  Function
=======  =========  =========================================================
IIN      inout      detector input node, held at VDET
VDET     in         detector bias reference, 1.8 V
AMP_OUT  out        op-amp output, joined to CG_GATE in the parent
CG_GATE  in         gate of the common-gate device XMCG
VINT     inout      integration node, fed while INT is high
VDUMP    inout      dump node near V_mid, fed while INT is low, sinking up
                    to 50 uA
INT      in         high to integrate, low to dump
IB       in         bias current of ``bdi_amp``, 20 nA
VDD      supply     2.5 V nominal
VSS      supply     ground and bulk of the NMOS devices
=======  =========  =========================================================

3. Devices
----------

The devices of ``bdi_amp`` are listed below, as its schematic netlist holds
them. All are thick-oxide devices of the kit with one finger, and the bulk of
every NMOS device is VSS and that of every PMOS device VDD. The dummies are
shorted as the layout draws them. The internal nets TAIL, BP, FL, FR, X, NL
and NR are labelled in the schematic.

========  ============  ======  ======  ===  =====  =====  ======  =====  ===========================
Device    Type          W (um)  L (um)  m    Drain  Gate   Source  Bulk   Function
========  ============  ======  ======  ===  =====  =====  ======  =====  ===========================
XMB1      sg13_hv_nmos  1       5       2    IB     IB     VSS     VSS    bias diode
XMT       sg13_hv_nmos  1       5       2    TAIL   IB     VSS     VSS    tail source, 20 nA
XMB2      sg13_hv_nmos  1       5       2    BP     IB     VSS     VSS    bias of BP, 20 nA
XMPB      sg13_hv_pmos  1       5       4    BP     BP     VDD     VDD    PMOS bias diode
XM3       sg13_hv_pmos  1       5       6    FL     BP     VDD     VDD    folding source, 30 nA
XM4       sg13_hv_pmos  1       5       6    FR     BP     VDD     VDD    folding source, 30 nA
XM1       sg13_hv_nmos  4       2       2    FL     INP    TAIL    VSS    input device
XM2       sg13_hv_nmos  4       2       2    FR     INN    TAIL    VSS    input device
XM5       sg13_hv_pmos  10      2       4    X      BP     FL      VDD    folding cascode
XM6       sg13_hv_pmos  10      2       4    OUT    BP     FR      VDD    folding cascode
XM7       sg13_hv_nmos  1       5       2    NL     X      VSS     VSS    mirror, diode side
XM8       sg13_hv_nmos  10      2       4    X      X      NL      VSS    mirror cascode, diode side
XM9       sg13_hv_nmos  1       5       2    NR     X      VSS     VSS    mirror, output side
XM10      sg13_hv_nmos  10      2       4    OUT    X      NR      VSS    mirror cascode, output side
XMDUMMY1  sg13_hv_nmos  1       5       4    VSS    VSS    VSS     VSS    dummies of XMB1, XMT, XMB2
XMDUMMY2  sg13_hv_nmos  4       2       2    TAIL   TAIL   TAIL    VSS    dummies of the pair
XMDUMMY3  sg13_hv_nmos  1       5       4    VSS    VSS    VSS     VSS    dummies of XM7 and XM9
XMDUMMY4  sg13_hv_nmos  10      2       2    NL     NL     NL      VSS    dummies of XM8
XMDUMMY5  sg13_hv_nmos  10      2       2    NR     NR     NR      VSS    dummies of XM10
XMDUMMY6  sg13_hv_pmos  1       5       4    VDD    VDD    VDD     VDD    dummies of XMPB, XM3, XM4
XMDUMMY7  sg13_hv_pmos  10      2       2    FL     FL     FL      VDD    dummies of XM5
XMDUMMY8  sg13_hv_pmos  10      2       2    FR     FR     FR      VDD    dummies of XM6
========  ============  ======  ======  ===  =====  =====  ======  =====  ===========================

XCC is a ``cap_cmim`` of four 20 um by 20 um units from OUT to VSS.

The devices of ``bdi`` are listed below. XAMP is an instance of ``bdi_amp``
with INP on VDET, INN on IIN and OUT on AMP_OUT. The internal nets D and INTB
are labelled in the schematic.

=======  ============  ======  ======  ===  =====  =======  ======  =====  =============================
Device   Type          W (um)  L (um)  m    Drain  Gate     Source  Bulk   Function
=======  ============  ======  ======  ===  =====  =======  ======  =====  =============================
XMCG     sg13_hv_pmos  8       1       8    D      CG_GATE  IIN     IIN    common-gate device
XMDUMMY  sg13_hv_pmos  8       1       2    IIN    IIN      IIN     IIN    dummies of XMCG
XMI1     sg13_hv_pmos  10      0.4     1    INTB   INT      VDD     VDD    inverter
XMI2     sg13_hv_nmos  10      0.45    1    INTB   INT      VSS     VSS    inverter
XMS1     sg13_hv_nmos  10      0.45    1    D      INT      VINT    VSS    switch to VINT
XMS2     sg13_hv_pmos  10      0.4     1    D      INTB     VINT    VDD    switch to VINT
XMS3     sg13_hv_nmos  10      0.45    1    D      INTB     VDUMP   VSS    switch to VDUMP
XMS4     sg13_hv_pmos  10      0.4     1    D      INT      VDUMP   VDD    switch to VDUMP
=======  ============  ======  ======  ===  =====  =======  ======  =====  =============================

The netlist of ``bdi`` that ``make netlists`` writes holds XAMP as an
instance, followed by the ``.subckt`` of ``bdi_amp``, so that LVS can expand
it against the flat extraction of the layout. ``tests/test_netlist.py``
reads the two tables above and the sentences on XCC and XAMP, holds them to
both netlists and expands the instance.

4. Benches
----------

Each bench is an xschem schematic in ``benches/`` netlisted into a plain
ngspice deck. Every source is returned to VDD or VSS, IB_BDI is drawn from VDD,
and the detector is a current source into IIN with C_det beside it. Each deck
that starts from an operating point sets IIN to V_det (``.nodeset``), because
ngspice's gmin stepping can fail at ff and -40 C without it, and the
transient decks set G as well (section 4.6). The decks write their data to
the run folder, and ``benches/bdi_figures.py`` reads it after the run
(signoff's ``post``) and prints the figures.

4.1 Loop gain
~~~~~~~~~~~~~

``bdi_loop`` holds the whole ``bdi``, with AMP_OUT on the bench net A and
CG_GATE on G. INT is held high and VINT at V_mid, so that the detector current
flows through XMCG and XMS1 and XMS2 into VINT, as in the integration phase.
The loop is broken between A and G by a Tian probe, a voltage source Vprobe
from A to G and a current source Iprobe into A. One AC run drives Vprobe and
gives T_v = -v(A) / v(G). A second run drives Iprobe with 1 A and
gives T_i = (1 - i) / i, where i is the current through Vprobe from A to G.
The loop gain is T = (T_v T_i - 1) / (T_v + T_i + 2), from 1 Hz to 100 MHz at
40 points a decade. The phase margin is 180 degrees plus the phase of T where
the magnitude of T crosses 1, the least over the crossings, with the phase
unwrapped from 1 Hz. A phase outside plus or minus 90 degrees at 1 Hz fails
the run, because the loop would then feed back positively.

The bench runs four cases, 25 nA with C_det of 0.5, 1 and 2 pF and 50 uA with
1 pF, and prints ``pm_deg`` and ``ugf_hz`` once for each, in that order. Every
value printed is held to the row.

4.2 Static input node and gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bdi_dc`` holds ``bdi`` with INT high and the loop closed on G. It steps
the input current through 25 values in equal ratios from 25 nA to 50 uA with
VINT at each of V_low, V_mid and V_high, 75 operating points in all. At each
point a 1 mHz AC run with the detector current as its source gives the
magnitude of dV_G / dV_IIN, which is the op-amp's gain at that output
voltage. The small-signal ratio is used
because the differences of neighbouring DC points scatter at ngspice's
tolerances. The figures are listed below.

=================  ======================================================  ====
Figure             Value                                                   Unit
=================  ======================================================  ====
``vin_static_mv``  greatest minus least IIN over the 75 points             mV
``gain_db``        least op-amp gain over the 75 points                    dB
``gate_low_v``     least gate voltage G                                    V
``gate_high_v``    greatest gate voltage G                                 V
=================  ======================================================  ====

4.3 Integration
~~~~~~~~~~~~~~~

``bdi_int`` holds ``bdi`` with the loop closed on G, C_det = 2 pF and the
capacitor on VINT, an ideal capacitor of ``cint`` scaled by the kit's MIM
corner (``cap_carea`` over its typical 1.5 fF/um2). Each run starts from an
operating point with INT low, so D is on VDUMP and the op-amp is settled, and
with VINT held at V_low. INT then rises for 100 ns x 2^k, measured between the
50% points of its edges, and the run ends where its fall begins. The input node
is read there, before the shutter opens, because the fall of INT kicks the
input node through the switches (``bdi_kick``, section 4.4), and the loop
restores it long before the next frame. A run that ended at the 50% point of
the fall read part of that kick, by an amount that the time step decided. Nine
currents are spread evenly over each of k = 0 and k = 1, from the current that
lifts the capacitor to V_mid + 2% of the swing to the one that lifts it to
V_high - 2%, or to 50 uA in k = 0. One more run integrates 25 nA for 204.8 us.

The charge left on C_det by a run is C_det times the rise of IIN from the start
to the end of integration. It is expressed in mantissa LSB, C (V_sw / 2) / 256
on the capacitor at the corner's capacitance. Within each of k = 0 and k = 1
the line fit of ``benches/inl.py`` takes the largest deviation of these
charges from their best-fit line against input current. It follows the rules
of the transfer INL and fails an exponent with fewer than five points or whose
points cover less than 90% of the count span that 25 nA to 50 uA can reach in
it. The figures are listed below.

=================  ======================================================  ====
Figure             Value                                                   Unit
=================  ======================================================  ====
``vin_move_mv``    greatest minus least IIN at the end of integration,     mV
                   over all 19 runs
``inj_lsb``        the greater of the bends of k = 0 and k = 1             LSB
``inj_total_lsb``  largest charge left on C_det in any run                 LSB
=================  ======================================================  ====

4.4 Supply current and kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two more benches print figures that no row holds. ``bdi_iq`` holds
``bdi_amp`` alone in an operating point, with both inputs on VDET at 1.8 V
and the output held at 1.2 V by a voltage source, inside the gate range of
``bdi_dc``. It prints ``iq_na``, the current drawn from VDD with IB_BDI
included, and ``out_na``, the current that the output source takes.

``bdi_kick`` repeats the longest run of ``bdi_int``, 25 nA for 204.8 us with
C_det = 2 pF, and carries it on for 100 us past the fall of INT, which begins
at 204.81 us and ends 1 ns later, with a time step of at most 50 ns. It reads
IIN where the fall begins, at its 50% point, where it ends and 100 us later.
``kick_mv`` is the first reading less the third, ``dip_mv`` the first less
the lowest IIN within 1 us of the start of the fall, and ``left_mv`` the first
less the fourth. The readings are written at fixed times in the deck, because
ngspice rounds a time held in a variable to six digits.

Both are listed as benches of the sign-off configuration, so that ``signoff
sim`` runs them on the extracted cells at any corner. No row uses them, so
``signoff run`` leaves them out and notes them as not run. The figure script
of ``bdi_kick`` prints no figure and only applies the run guard of section
4.6.

4.5 Start-up
~~~~~~~~~~~~

``bdi_startup`` holds the extracted ``bdi`` with the loop closed on G,
C_det = 2 pF on IIN and the extracted ``cint`` on VINT. INT is held low, so
the detector current flows through XMS3 and XMS4 into VDUMP, which is
driven. With the current on VINT, 50 uA would carry that node past V_high
within a microsecond, and the input node could not settle. VDD, VDET, VDUMP
and IB_BDI rise linearly from zero to their corner values in 10 us. The
detector current rises with them, because an ideal current forced into the
input node before the supplies are up would lift it above them, which no
detector does. The bench runs 25 nA and 50 uA for 1 ms each, with a time
step of at most 100 ns, and writes IIN and G to the run folder.

The settled value of IIN is its value at the end of the run. It is accepted
only if IIN moves by at most 0.1 mV over the last 100 us, and a run that
moves more, or that ends less than 100 us after the ramp, fails. The
start-up time is the time from the end of the ramp to the last moment at
which IIN lies 1 mV from its settled value, interpolated linearly between
samples. The figures are listed below.

===================  ==================================================  ====
Figure               Value                                               Unit
===================  ==================================================  ====
``startup_25na_us``  start-up time at 25 nA                              us
``startup_50ua_us``  start-up time at 50 uA                              us
``startup_us``       the greater of the two                              us
===================  ==================================================  ====

The figure script also prints, for each current, the settled IIN, its
movement over the last 100 us, and the gate at the end of the ramp and at
the end of the run. The run guard of section 4.6 does not apply here,
because every source of this bench starts at zero.

4.6 Operating points, fallback and run guard
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When ngspice's gmin and source stepping both fail, it takes the operating
point from a transient started at zero (``optran``), 10 us long by default.
That transient leaves the op-amp railed, with G near ground and IIN near
VDUMP, and a run that starts there reads wrong figures without failing.
``bdi_int`` and ``bdi_kick``, the transient benches that start ``bdi`` from
an operating point, take three measures against it.

Each run first computes an operating point (``op``) at its own current and
corner and reads v(g). It passes that value with ``alterparam`` to the
parameter ``gate`` of ``.nodeset v(g)={gate}``, resets the circuit and then
runs its transient, so that the transient's operating point starts with IIN
at V_det and G at the gate of ``bdi``'s own operating point. The first
operating point of a deck starts G at 1.15 V, inside the gate range of
``bdi_dc``.

The fallback is set by ``optran 1 1 1 100n 350u 0`` after every reset,
because a reset forgets it. The 350 us are 1.5 times the slowest start-up
of section 7, 227.3 us at ss and 25 nA, rounded up, so that an operating
point that the fallback has to find comes from a settled loop. The fallback
was tried alone on the circuit of ``bdi_int`` at 25 nA, with the control
section replaced by ``optran 0 0 0 100n T 0`` and a 110 ns transient, which
skips direct iteration and gmin and source stepping. The starts that it
gave with T at its default of 10 us and at 350 us are listed below.

======  =====================  =====================
Corner  G and IIN, 10 us       G and IIN, 350 us
======  =====================  =====================
tt      0.160 V, 1.00006 V     1.3684 V, 1.79990 V
ss      0.148 V, 1.00008 V     1.4410 V, 1.79987 V
ff      0.175 V, 1.00005 V     1.2968 V, 1.79992 V
======  =====================  =====================

These runs used copies of the decks that ``signoff sim`` wrote for
``bdi_int`` at commit f5d58ff and belong to no bench. With 350 us the
fallback lands on the operating point that the ordinary methods find.

The run guard, ``check`` in ``benches/run_guard.py``, refuses a run whose
input node at t = 0 lies more than 10 mV from VDET, and its message names
the run and both voltages. VDET is read from the run, not from a constant.
``bdi_int`` writes it from its parameter to ``int_setup.dat`` as ``v_det``,
beside the IIN of each run at t = 0 in ``int.dat``, and ``bdi_kick`` writes
``kick_setup.dat`` and ``kick.dat`` in the same way. ``bdi_figures.py`` applies the guard before
any figure and prints the run that started farthest from VDET. The guard
can also be run alone as ``python3 benches/run_guard.py SETUP RUNS``.

5. Schematic figures
--------------------

The rows below are the project's own, after the locked table of the sign-off
configuration. Each names its cell and binds at every corner like the rows of
the specification.

====================  ============================  ===============  ====================
Row                   Figure                        Limit            Cell
====================  ============================  ===============  ====================
bdi_phase_margin      ``bdi_loop.pm_deg``           at least 45 deg  ``bdi``
bdi_gain              ``bdi_dc.gain_db``            at least 50 dB   ``bdi``
bdi_static_move       ``bdi_dc.vin_static_mv``      at most 5 mV     ``bdi``
bdi_frozen_move       ``bdi_int.vin_move_mv``       at most 15 mV    ``bdi``
bdi_injection         ``bdi_int.inj_lsb``           at most 0.3 LSB  ``bdi``
bdi_startup           ``bdi_startup.startup_us``    at most 333 us   ``bdi``
====================  ============================  ===============  ====================

The figures of this section were printed at commit fd08ab0 by
``signoff sim signoff/pixel_slice.toml BENCH --schematic --corner C`` for each
of the three benches and the corners of the specification table (tt at 2.5 V
and 27 C, ss at 2.25 V and 85 C with the MIM at wcs, ff at 2.75 V and -40 C with
the MIM at bcs). The loop was then closed inside ``bdi``, and ``bdi_loop``
held a schematic copy of its devices. On the tree of commit 88784ee the same
command for ``bdi_loop``, which now holds the schematic of
``bdi``, printed the same margins and unity-gain frequencies to the digits
given below, and ``bdi_dc`` and ``bdi_int`` were not run again on the
schematics. ``bdi_startup`` has not been run on the schematics. Every other
row is met on the schematics at every corner. The figures after extraction
are in section 7.

The phase margins and unity-gain frequencies of ``bdi_loop`` over its four
cases (25 nA with C_det of 0.5, 1 and 2 pF, and 50 uA with 1 pF) are listed
below. The least margin is the 25 nA case with 2 pF at every corner.

======  =====================  ===================
Corner  Phase margin           Unity gain
======  =====================  ===================
tt      66.31 to 86.78 deg     17.9 to 19.3 kHz
ss      67.72 to 87.05 deg     13.6 to 14.5 kHz
ff      64.53 to 86.36 deg     25.7 to 27.9 kHz
======  =====================  ===================

The figures of ``bdi_dc`` are listed below.

======  =============  ========  ===================
Corner  vin_static     gain      gate range
======  =============  ========  ===================
tt      0.0512 mV      78.38 dB  0.941 V to 1.369 V
ss      0.0716 mV      76.74 dB  0.929 V to 1.442 V
ff      0.0387 mV      78.85 dB  0.955 V to 1.297 V
======  =============  ========  ===================

The gate is highest at 25 nA and lowest at 50 uA, and over that whole range
the op-amp's gain stays above 76 dB. The figures of ``bdi_int`` are listed
below.

======  ============  ===========  =============
Corner  vin_move      inj_lsb      inj_total
======  ============  ===========  =============
tt      3.42 mV       0.0302 LSB   0.598 LSB
ss      3.87 mV       0.0382 LSB   0.613 LSB
ff      3.31 mV       0.0158 LSB   0.641 LSB
======  ============  ===========  =============

The total charge left on C_det grows almost linearly with the current, so its
bend after the best-fit line stays under 0.04 LSB.

6. Second opinions
------------------

``make pm-check`` (``scripts/pm_check.py``) checks the probe against a loop
broken the classical way, at 25 nA with C_det = 2 pF at the typical corner. It
runs ``bdi_loop`` itself with the kit's tt models, 2.5 V and 27 C, and takes
the probe's margin for that case. It then replaces the probe by a 1 TH inductor
from A (AMP_OUT) to G (CG_GATE) and a 1 kF capacitor from G to a 1 V AC source.
The inductor keeps the operating point, and from the 1 Hz start of the sweep
upward its impedance stays far above the op-amp's output resistance. A plain AC
run gives T = -v(A) / v(G) and the margin of the broken loop. The check passes
when the two margins lie within 3 deg. The broken loop leaves the gate's load
off the op-amp output, which the probe keeps, so the two differ a little. The
run of ``make pm-check`` at commit fd08ab0 printed the line below, and the run
of ``.ci/run`` at commit 46e2ac6 printed it again unchanged.

.. code-block:: text

   pm check: PASS tt 25 nA with C_det 2 pF, probe 66.31 deg at 17.94 kHz, broken loop 66.92 deg at 18.09 kHz, difference -0.60 deg, band 3 deg

``make static-check`` (``scripts/static_check.py``) checks ``vin_static_mv``
and ``gain_db`` against a hand calculation from the operating point at the
typical corner. It runs ``bdi_dc`` and then an operating point at the points
of the least and greatest gate voltage and of the least gain, where it reads
g_m, g_ds and g_mb of XM2, XM4, XM6, XM9 and XM10. The gain by hand is the
input g_m times the output resistances of the two cascoded branches in
parallel. The PMOS branch is r_o6 + R_f + (g_m6 + g_mb6) r_o6 R_f, where R_f is
r_o4 in parallel with r_o2, and the NMOS branch is
r_o10 + r_o9 + (g_m10 + g_mb10) r_o10 r_o9. The static movement by hand is the
gate swing times the mean of the reciprocal gains at its two ends. The check
passes when both bench figures lie within 0.70 to 1.30 of the hand values. The
run of ``make static-check`` at commit fd08ab0 printed the line below, and the
run of ``.ci/run`` at commit 46e2ac6, which reads the gate on the bench net
G, printed it again unchanged.

.. code-block:: text

   static check: PASS tt vin_static 51.20 uV, hand 48.74 uV from a gate swing of 427.8 mV over gains of 8809 and 8744, ratio 1.051; gain 78.38 dB, hand 78.83 dB, ratio 0.949; band 0.70 to 1.30

The start-up time of ``bdi_startup`` is held against a hand estimate at the
typical corner. The op-amp's output slews at its tail current over XCC,
20 nA over 2.413 pF (four 20 um by 20 um units at 1.5 fF/um2 and 40 aF/um of
edge), which gives a slew rate SR of 8.29 mV/us. The loop's unity-gain
frequency at 25 nA with C_det = 2 pF is 17.61 kHz, as ``signoff sim
signoff/pixel_slice.toml bdi_loop --corner tt`` printed on the extracted
cells at commit f5d58ff, so its time constant tau is 9.04 us. Over the
other cases of ``bdi_loop`` the unity-gain frequency changes by less than
8%, and the same tau serves at 50 uA. The slew ends where the rate that the
linear loop asks for falls to SR, with IIN SR tau = 74.9 mV from its settled
value. From there IIN settles to 1 mV in tau ln(74.9), or 39.0 us. The hand
time is therefore (dV_G - SR tau) / SR + tau ln(SR tau / 1 mV), where dV_G
is the gate's swing from the end of the ramp to its settled value as the
run of section 7 printed it. The two estimates are listed below against the
bench at commit f5d58ff.

=======  ==========  =========  ==========  ==========  ==========  =====
Current  dV_G        Slew term  Settling    Hand        Bench       Ratio
=======  ==========  =========  ==========  ==========  ==========  =====
25 nA    1.2763 V    144.9 us   39.0 us     183.9 us    190.19 us   1.034
50 uA    0.8472 V    93.2 us    39.0 us     132.2 us    128.62 us   0.973
=======  ==========  =========  ==========  ==========  ==========  =====

The bench's time is split where IIN last lies 74.9 mV from its settled
value, read from the waveform that the run wrote (``startup_0.dat`` and
``startup_1.dat``) with the interpolation of the figure script. At 25 nA
that moment is 166.3 us, so 156.3 us of the start-up is slew, 1.08 times
the hand term, and 33.9 us is settling, 0.87 times the hand term. At 50 uA
the two parts are 94.1 us (1.01) and 34.5 us (0.88). The comparison uses a
band of 0.75 to 1.33 on the total and on each part, so that a factor of 2
in either the slew rate or the loop's bandwidth would fall outside it.
Every ratio lies inside it. Between a quarter and three quarters of its swing the gate rose
at 7.84 mV/us at 25 nA, 0.95 times SR. At a tail current of 20 nA that
puts about 0.14 pF of the gate of XMCG and the wiring beside XCC. The
start-up is limited by the slew, which takes 82% of it at 25 nA. At 25 nA
IIN overshoots its settled value by 9.1 mV before the loop brings it back,
which the single-pole settling term leaves out.

The line fit of ``bdi_int`` and the figures of all four benches are held to
hand values in ``tests/test_inl.py`` and ``tests/test_bdi_figures.py``, and
the run guard in ``tests/test_run_guard.py``.

7. Layout and figures after extraction
--------------------------------------

Both cells are drawn by cell scripts as blocks of ophlay cells, each inside
one psub ring that is the VSS net. The parts of ``bdi_amp``, stacked in one
column from the bottom, are listed below.

================  =============================================================
Part              Call
================  =============================================================
``nbias``         ``ophlay::mirror -dev sg13_hv_nmos -w 1 -l 5 -ratio 1:1:1``
                  ``-dummies 1`` (XMB1, XMT, XMB2)
``pair``          ``ophlay::pair -dev sg13_hv_nmos -w 4 -l 2 -pattern ABBA``
                  ``-dummies 1`` (XM1, XM2), its body strip on VSS
``nlow``          ``ophlay::mirror -dev sg13_hv_nmos -w 1 -l 5 -ratio 1:1``
                  ``-diode 0 -dummies 1`` (XM7, XM9)
``ncas_l/r``      ``ophlay::mirror -dev sg13_hv_nmos -w 10 -l 2 -ratio 2:2``
                  ``-diode 0 -dummies 1``, placed twice (XM8, XM10)
``pbias``         ``ophlay::mirror -dev sg13_hv_pmos -w 1 -l 5 -ratio 2:3:3``
                  ``-dummies 1`` (XMPB, XM3, XM4)
``pcas_l/r``      ``ophlay::mirror -dev sg13_hv_pmos -w 10 -l 2 -ratio 2:2``
                  ``-diode 0 -dummies 1``, placed twice (XM5, XM6)
``cap``           ``ophlay::capbank -dev cap_cmim -w 20 -l 20 -units 4`` (XCC)
================  =============================================================

The PMOS parts share one n-well, tied to VDD by a strip below and one above
them. A VSS strip right of the two cascode mirrors ties the substrate there,
because the ring alone leaves their right-hand units more than 20 um from a
tie, past the kit's latch-up rule LU.b. The compensation capacitor lies over the PMOS parts, its common plate
leaving on a Metal5 tab to the VSS bus and its top plates on TopMetal1 to the
OUT bus. Every net runs on Metal3 from its pins to one Metal4 bus right of the
parts. ``bdi`` places ``bdi_amp``, the eight 8/1 units of XMCG as
``ophlay::mirror -dev sg13_hv_pmos -w 8 -l 1 -ratio 4:4 -diode 0 -dummies 1``
in an ntap ring on IIN, and the six switch and inverter units above it, the
PMOS ones in an n-well of their own tied to VDD. The op-amp output and the
gate of XMCG run on buses of their own, the two rightmost, and leave the cell
on Metal3 as the ports AMP_OUT and CG_GATE. The cells are 8504 um2
(``bdi_amp``) and 15490 um2 (``bdi``), signoff's ``area_um2``. No compaction
was tried.

On the tree of commit 88784ee, ``signoff run
signoff/pixel_slice.toml --only drc,lvs,pex`` passed both cells, with LVS
matching 31 devices and 10 ports of ``bdi`` to its xschem schematic, and
``make klayout-lvs`` passed both with the kit's KLayout LVS deck. The figures
below were printed by ``signoff run signoff/pixel_slice.toml`` on the tree of
commit 6c2e6bc, which added the substrate tie beside the cascode mirrors, on
the extracted cells; that run passed both cells in DRC and LVS. Before the
tie, ``signoff sim signoff/pixel_slice.toml BENCH --corner C`` at commit
88784ee and the ``signoff run`` of ``.ci/run`` at commit 46e2ac6 printed the
same figures to the digits given, except the largest margins at tt and ss,
which read 85.20 and 85.58 deg. ``bdi_loop`` now holds the whole extracted
``bdi``, so the well and source capacitance of XMCG loads the input node, and
that run no longer notes kit devices that are in no layout. Every own row is
met at every corner.

======  =====================  ==========  ============  ===========  ============
Corner  Phase margin           gain        vin_static    vin_move     inj_lsb
======  =====================  ==========  ============  ===========  ============
tt      64.66 to 85.19 deg     78.38 dB    0.0513 mV     2.97 mV      0.0282 LSB
ss      66.08 to 85.57 deg     76.73 dB    0.0715 mV     3.47 mV      0.0327 LSB
ff      62.80 to 84.64 deg     78.84 dB    0.0387 mV     2.63 mV      0.0147 LSB
======  =====================  ==========  ============  ===========  ============

The rows and their limits are bdi_phase_margin (at least 45 deg),
bdi_gain (at least 50 dB), bdi_static_move (at most 5 mV), bdi_frozen_move (at
most 15 mV), bdi_injection (at most 0.3 LSB) and bdi_startup (at most 333
us). The least margin, 25 nA with C_det = 2 pF at ff, is 17.8 deg above its row, and the greatest movement 11.5
mV below its row. The unity-gain frequencies of ``bdi_loop`` span 17.6 to 19.0
kHz at tt, 13.4 to 14.3 kHz at ss and 25.2 to 27.4 kHz at ff. Case by case
the margins lie 1.5 to 2.3 deg below those of the schematic in section 5. At
commit fd08ab0, when the bench held the extracted ``bdi_amp`` with a schematic
XMCG, the least margin read 63.18 deg, 0.38 deg above the 62.80 deg that the
whole extracted ``bdi`` gives.

The benches of section 4.4 were run in the same way at the same commit. Their
figures are listed below. ``signoff sim signoff/pixel_slice.toml bdi_iq
bdi_kick --corner tt,ss,ff`` on the tree of commit 6c2e6bc printed the same
figures to the digits given.

======  ========  =========  ==========  =========  ===================
Corner  iq_na     kick_mv    dip_mv      left_mv    IIN before the edge
======  ========  =========  ==========  =========  ===================
tt      101.6 nA  1.40 mV    6.95 mV     0.12 mV    1.80002 V
ss      100.7 nA  0.15 mV    5.57 mV     0.14 mV    1.80001 V
ff      103.3 nA  8.32 mV    8.57 mV     0.10 mV    1.80002 V
======  ========  =========  ==========  =========  ===================

The op-amp draws about 100 nA at every corner, with IB_BDI included. At ff
``bdi_kick`` read 1.80002 V where the fall of INT begins, 1.79958 V at its 50%
point and 1.79170 V where it ends. The node reaches its lowest point within
1.4 ns after the end of the fall at every corner, so ``dip_mv`` is the larger
figure and ``kick_mv`` depends on where in the edge the node is read. 100 us
later the loop has brought the node back to within 0.14 mV of where it
started. ``bdi_int`` reads the node where the fall begins, as section 4.3
says, so none of the kick reaches its figures.

``bdi_startup`` was run on the tree of commit f5d58ff by ``signoff sim
signoff/pixel_slice.toml bdi_startup --corner tt,ss,ff -j 3`` on the
extracted ``bdi`` and ``cint``. Its figures are listed below, with the gate
at the end of the ramp and settled at 25 nA.

======  ===========  ===========  ============  ===================
Corner  25 nA        50 uA        startup_us    Gate at 25 nA
======  ===========  ===========  ============  ===================
tt      190.19 us    128.62 us    190.19 us     0.0921 to 1.3684 V
ss      227.29 us    150.53 us    227.29 us     0.0826 to 1.4410 V
ff      155.23 us    108.20 us    155.23 us     0.1034 to 1.2968 V
======  ===========  ===========  ============  ===================

The row is met at every corner, with 105.7 us to spare at its worst case,
25 nA at ss. In every run IIN moved by less than 0.0001 mV over the last
100 us and settled within 0.13 mV of VDET.

The same command for ``bdi_int`` and ``bdi_kick`` at that commit, with the
node values, fallback and run guard of section 4.6, printed the same
``vin_move_mv`` and ``inj_lsb`` as the first table above and the same
``kick_mv``, ``dip_mv`` and ``left_mv`` as the second, to the digits given.
Against the run of commit 7789ea8, before the node value on G,
``vin_move_mv`` moved by at most 0.00005 mV and ``inj_lsb`` by at most
0.0000003 LSB at tt, ss and ff. The guard passed every run of both benches,
with IIN at most 0.129 mV from VDET at t = 0, at ss.
