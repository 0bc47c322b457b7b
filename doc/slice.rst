===========
Pixel slice
===========

1. Operation
============

The pixel slice is the analog part of one pixel of the floating-point
dual-slope converter of Per-Pixel Floating-Point A/D Conversion for
High-Dynamic Range, High-Frame Rate Infrared Focal Plane Imaging, sections 4.1
and 5.2. The detector current enters through a buffered direct-injection (BDI)
input, whose op-amp holds the input node at V_det through a common-gate PMOS,
and is integrated on the integration capacitor.

The exponent comparator is strobed at exponentially spaced times. It ends the
integration at the first strobe after the capacitor voltage has passed V_mid,
and the detector current is then steered to the dump node. In the discharge
phase a cascoded current source discharges the capacitor at a constant slope
until the mantissa comparator sees it return to V_low. The exponent is the
number of strobes and the mantissa is the discharge time.

The capacitor is not reset between frames. Each frame therefore starts and
ends at the trip point of the mantissa comparator, and the comparator offset
drops out of the mantissa (section 4.2.2 of the dissertation). A reset switch
sets the capacitor to V_low at power-up only. A rail-to-rail class-AB follower
copies the capacitor voltage to a pad for monitoring, as in the test pixel of
section 7.1. The exponent and mantissa counters are behavioural in the
benches.

2. Sub-blocks
=============

The slice contains the cells below. Each cell has an xschem schematic of its
own and must pass DRC and LVS alone before the slice does.

===============  =============================================  ====================  =============
Cell             Function                                       Built from            Status
===============  =============================================  ====================  =============
``bdi_amp``      BDI op-amp holding the input node at V_det,    pair, mirror, ring    drawn
                 compensated at its output
``bdi``          common-gate PMOS of four to ten 8/1 units in   the above             drawn
                 an n-well tied to its source, shutter
                 switches that steer the current to the
                 capacitor or to VDUMP, and ``bdi_amp``, with
                 the op-amp output (AMP_OUT) and the
                 common-gate gate (CG_GATE) on two pins that
                 the parent joins
``cint``         integration capacitor                          capbank               drawn
``dis_source``   cascoded NMOS discharge current source with    mirror, ring          drawn
                 complementary switches and bias decoupling
``exp_comp``     clocked regenerative latch against VMID, SR    pair, unit rows,      drawn
                 latch and the gating that stops the            ring
                 integration once per frame
``mant_comp``    continuous-time comparator against VLOW with   pair, mirror, unit    drawn
                 a PMOS input pair, enabled in the discharge    rows, ring
                 phase, and the latch that ends the discharge
``follower``     rail-to-rail class-AB op-amp with              pair, mirror, unit    drawn
                 complementary input pairs and Miller           rows, capbank, ring
                 compensation, its inverting input on a pin
``pixel``        every sub-block above but the follower,        the above             drawn
                 placed and wired, with ``cint`` over
                 ``mant_comp``; the cell that an array tiles
``pixel_slice``  ``pixel`` with the follower placed above it,   the above             drawn
                 its unity-gain wire and its supply
===============  =============================================  ====================  =============

The follower loop is closed in ``pixel_slice`` so that a bench can break it
with a probe on the extracted ``follower``. The input offset of the follower
is budgeted at 1.1 mV sigma at each rail, where one input pair works alone
with its loads referred to it (Follower, section 1). The
BDI loop must keep at least 45 degrees of phase margin at 25 nA for C_det from
0.5 pF to 2 pF (the project plan, section 4.7).

3. Pins
=======

The pins of ``pixel_slice`` as built are listed below. Every pin is a
Metal3 line at the right edge of the cell it belongs to, labelled at
x = 125.11 um for the pins of ``pixel`` and x = 123.75 um for those of the
follower, with the slice's lower left corner at (0, 0), as built at commit
d2930db (section 7). A test holds the names, directions and heights of this
table to the slice's netlist and manifest.

===========  =========  ========  ===============================================
Pin          Direction  y, um     Function
===========  =========  ========  ===============================================
IIN          inout      114.97    detector current, sourced into the slice
VDET         in         107.54    detector bias reference of the BDI op-amp
VLOW         in         221.33    mantissa comparator reference
VMID         in         248.67    exponent comparator reference, gate-only (no
                                  DC current is drawn)
VDUMP        inout      155.40    dump node near V_mid, sinking the detector
                                  current (at least 50 uA) whenever it is not
                                  integrated
IB_BDI       in         109.34    bias current of the BDI op-amp
IB_CMP       in         193.59    bias current of the mantissa comparator (the
                                  exponent comparator draws none)
IB_DIS       in         362.08    bias current of the discharge source
IB_FOL       in         379.58    bias current of the follower
CLK_EXP      in         281.76    exponent strobe
BEGIN_EXP    in         307.44    start of the integration
BEGIN_MANT   in         189.14    start of the discharge
RESET        in         306.24    power-up reset
INT          out        314.89    integration in progress
DIS          out        338.83    discharge in progress
VMON         out        488.07    follower output to the monitor pad, into
                                  20 pF alone or with 10 kOhm returned to
                                  VDD/2; with 10 kOhm returned to VSS the
                                  follower oscillates
VDD          inout      342.28    pixel supply, 2.5 V nominal
VSS          inout      337.11    ground of the pixel and of the follower
VDD_FOL      inout      474.65    the follower's own supply, kept apart as for
                                  the analog output driver of section 6.1 of
                                  the dissertation
===========  =========  ========  ===============================================

The slice has one ground. The follower's NMOS devices and ring tap the same
p-substrate as the pixel's, so a separate VSS_FOL pin would be the same net
as VSS in the extracted layout and LVS of the slice would fail (the project
plan, section 4.3). The follower cell keeps its VSS_FOL port, which the slice
wires to VSS. ``pixel`` has the same pins but the follower's, and one more,
VINT, the integration node, at y = 335.38 um, which the slice wires to the
follower's VINP.

VDUMP is held near V_mid to keep the step at the common-gate drain small when
the current is steered. The benches draw IB_BDI, IB_CMP and IB_DIS from VDD
or VSS and IB_FOL from VDD_FOL, so that the pixel's supply current includes
its own bias branches and none of the follower's.

4. Frame timing
===============

At 3000 frames per second a frame lasts 333.3 us. The integration times are
100 ns x 2^k for k from 0 to 11, so the longest is 204.8 us and the exponent
steps cover the 2000 to 1 range of 25 nA to 50 uA. That leaves 128.5 us for
the discharge phase. The full-scale discharge time is set near 64 us. A
discharge current anywhere from half to twice its nominal value then still
ends within the phase (section 7.2 of the dissertation).

The sampled voltage lies between V_mid and V_high. The counter period is one
256th of the discharge time from V_mid. A sample therefore reads 256 to 511
counts, and one count is V_sw / 512 (1.95 mV at a 1.0 V swing).

5. Levels and capacitor range
=============================

At the low-voltage corner (ss, 2.25 V, 85 C) V_low is 0.5 V, V_high is 1.5 V
and V_det is about 1.8 V, with V_mid at the centre of the swing V_sw (the
project plan, section 4.6).

The largest current must not pass V_high by the first strobe, and the
smallest must reach V_mid by the last. The capacitor C is therefore bounded by
C > 50 uA x 100 ns / V_sw and C <= 25 nA x 204.8 us / (V_sw / 2). For
V_sw = 1.0 V this gives 5 pF < C <= 10.24 pF, about 3300 to 6800 um2 of MIM.
The sizing study picks C and V_sw inside these bounds, with margin for the
delay of the exponent comparator, the MIM tolerance and the corners. The
figures below use the plan's example of 6 pF and 1.0 V, for which the
discharge current is about 90 nA.

6. Benches
==========

Every bench is an xschem schematic netlisted into a plain ngspice deck. The
short form runs in CI on the extracted cells at tt, ss and ff, and the full
form runs from ``make cace`` and ``make mc``. The benches are listed below
with the specification row that each figure is held to.

.. list-table::
   :header-rows: 1
   :widths: 12 36 20 20 12

   * - Bench
     - Measurement
     - Figure (row)
     - Short form in CI
     - Status
   * - ``transfer``
     - one frame from power-up reset per input current with behavioural
       counters, VMID driven through 2 kOhm, VDUMP from a separate source
     - ``inl_lsb`` (mantissa_inl), ``vin_move_mv`` (input_movement)
     - nine currents in each of k = 0 (up to 50 uA), k = 1 and k = 10, plus
       25 nA
     - runs on the extracted slice
   * - ``dis_dc``
     - output current of the extracted ``dis_source`` from V_low to V_high
     - ``rout_gohm`` (discharge_rout)
     - one sweep a corner
     - runs on the extracted cell
   * - ``bdi_loop``
     - loop gain of the extracted ``bdi`` by a probe between its pins
       AMP_OUT and CG_GATE, 25 nA with C_det of 0.5, 1 and 2 pF and 50 uA
       with 1 pF
     - ``pm_deg`` (bdi_phase_margin)
     - one run a corner
     - runs on the extracted cell
   * - ``bdi_dc``
     - input node and op-amp gain of ``bdi`` from 25 nA to 50 uA, VINT at
       V_low, V_mid and V_high
     - ``gain_db`` (bdi_gain), ``vin_static_mv`` (bdi_static_move)
     - one sweep a corner
     - runs on the extracted cell
   * - ``bdi_int``
     - integration through the shutter switch, nine currents in each of
       k = 0 and k = 1 and 25 nA over 204.8 us, C_det = 2 pF
     - ``vin_move_mv`` (bdi_frozen_move), ``inj_lsb`` (bdi_injection)
     - one set of runs a corner
     - runs on the extracted cell
   * - ``bdi_startup``
     - settling of the input node after a 10 us ramp of every supply from
       0 V, 25 nA and 50 uA with C_det = 2 pF and the current on VDUMP
     - ``startup_us`` (bdi_startup)
     - two runs of 1 ms a corner
     - runs on the extracted cells
   * - ``noise``
     - ``.noise`` on the held integrator over the discharge window
     - ``swing_over_noise`` (swing_over_noise)
     - one run a corner
     - not built yet
   * - ``offset``
     - mantissa comparator trip point by a search on a slow ramp, one
       mismatch sample a run
     - ``vos_mv`` (mantissa_offset)
     - 40 samples at 2.25 V
     - runs on the extracted cell
   * - ``exp_delay``
     - ``exp_comp`` strobed with VINT ramping at the slopes of the bottom and
       top of k = 0, from 20 mV to V_high - V_mid of overdrive
     - ``spread_ps`` (exp_stop_spread), ``delay_ns`` (exp_stop_delay)
     - fourteen runs a corner
     - runs on the extracted cell
   * - ``exp_kick``
     - ``exp_comp`` trip point with VINT on the node's capacitance and VMID
       through 2 kOhm and 32 kOhm, against both inputs stiff
     - ``shift_mv`` (exp_kick_shift)
     - 41 runs a corner
     - runs on the extracted cell
   * - ``exp_offset``
     - ``exp_comp`` trip point against VMID by a search on the strobed
       decision, one mismatch sample a run
     - ``vos_mv`` (exp_comp_offset)
     - 40 samples at 2.25 V
     - runs on the extracted cell
   * - ``comp_iq``
     - supply current of both comparators, enabled and disabled
     - ``mant_on_ua`` (mant_comp_current)
     - one run at tt
     - runs on the extracted cells
   * - ``follower_dc``
     - follower input swept from 0.2 V to VDD - 0.2 V into 10 kOhm to VDD/2,
       nominal and with mismatch
     - ``track_err_mv`` (follower_tracking)
     - one sweep a corner, and fixed-seed mismatch samples at 0.2 V, VDD/2
       and VDD - 0.2 V
     - runs on the extracted cell
   * - ``follower_ac``
     - loop gain by a probe between VMON and the inverting input with 20 pF
       of load, and the follower supply current
     - ``pm_deg`` (follower_phase_margin), ``iq_ua`` (follower_quiescent)
     - one run a corner
     - runs on the extracted cell
   * - ``coupling``
     - wiring capacitance onto the integration node from each net that
       switches during a frame, read from the extracted ``pixel_slice``
     - ``largest_ff`` (int_coupling, a stretch row)
     - one reading of the extracted netlist
     - runs on the extracted slice
   * - ``frame``
     - full frames at 3000 frames per second at 25 nA and 50 uA, pixel supply
       current over a frame
     - ``iq_ua``, ``range_bits``, ``rate_fps`` (stretch rows)
     - one run a corner
     - not built yet

The rows of the BDI and comparator benches are the project's own, added
after the locked table (BDI input, section 5, and Comparators, section 5).

6.1 Transfer
------------

The short-form currents are computed from the capacitor and swing written by
the sizing study, at the capacitance of each corner. An exponent boundary
falls at C (V_sw / 2) / (100 ns x 2^k), which is 30 uA / 2^k for 6 pF and
1.0 V. A sweep in octaves of input current would straddle these boundaries,
and the currents are therefore placed within each exponent. Exponents k = 1 and
k = 10 are swept from V_mid + 2% to V_high - 2% of the swing. The input range
ends inside k = 0, so that exponent is swept from its V_mid + 2% boundary
(31.2 uA at 6 pF) to 50 uA.

The INL is the largest deviation, in mantissa LSB, of the measured mantissa
from its best-fit line against input current within one exponent, taken as
the worst over the exponents swept. The measured mantissa is the continuous
discharge time over the counter period, which shows errors below one LSB. The
computation fails an exponent with fewer than five points, or with less than
90% of the count span that the range of 25 nA to 50 uA can reach inside that
exponent. For k = 0 at 6 pF that span is 256 to 427 counts. The k = 0 sweep
meets the 90% rule only while 50 uA raises the capacitor by at least 0.7 V_sw
in 100 ns, which at V_sw = 1.0 V holds up to 7.1 pF at the capacitance of the
corner.

The delay spread of the exponent latch is part of the row 1 budget. The ramp
is steepest at the top of k = 0, where a 1 ns change in latch delay at 50 uA
moves the sample by 8.3 mV (4.3 LSB).

The input-node movement is the greatest minus the least input-node voltage at
the end of integration over all currents of the sweep. The dump node is fed
from VDUMP and not from VMID, because a dump current returned through the
comparator reference would move the exponent threshold with the input current.

6.2 Follower tracking
---------------------

The tracking error is the largest difference between the follower output and
input over the sweep. Besides the nominal sweep at each corner, follower_dc
runs fixed-seed mismatch samples near both rails and at mid-supply, because
only one input pair conducts near each rail. The worst sample is held to the
5 mV of the specification's follower_tracking row.

6.3 Noise and repeatability
---------------------------

The integrated noise is the root sum of squares of the photon shot noise at
full swing and the current noise of the discharge and input paths from the
``.noise`` run, each weighted by the window of the integration time it sees
(section 5.1 of the dissertation). No gating bench uses ``trnoise``, which
does not repeat from run to run. The ``.noise`` run sizes the ``trnoise``
sources of the full-form transients, and a gating run that needs noise uses
``trrandom`` with the run's seed. Each ngspice run is single-threaded with
fixed seeds, and every bench bounds its work by counts of points, samples and
search steps.

7. Layout
=========

The slice is drawn as two cells by ``cells/pixel.tcl`` and
``cells/pixel_slice.tcl``, against the schematics ``xschem/pixel.sch`` and
``xschem/pixel_slice.sch``. ``pixel`` places the sub-blocks as they are built
by their own scripts, never redrawn, and wires them with the ``ophlay``
routing helpers; it is the cell that a 4x4 array tiles. ``pixel_slice``
places ``pixel`` and the follower, and draws the follower's unity-gain wire
from VOUT to VINN, the integration node from the pixel to VINP, and VSS from
the follower's ring to the pixel. The picture below is written from the GDS
by ``make slice-picture`` (``scripts/slice_picture.py``, KLayout), on the
layout of commit d2930db.

.. image:: pixel_slice.png
   :width: 45%

7.1 Floorplan
-------------

The sub-blocks stand in one column with their left edges aligned and 3 um
apart, every pin on their right edges, and the buses of the pixel run on
Metal4 in a channel to the right of the column, one a net, fed on Metal3
from each pin, and ``exp_comp`` stands 3 um above the top of ``cint``
rather than of ``mant_comp`` (section 7.2). The boxes below are Magic's boxes
of the placed cells, in um, with the slice's lower left corner at (0, 0),
read from the manifests that ``make slice`` wrote at commit d2930db.

================  ==============  ==================  ==================  ==========
Instance          Cell            x                   y                   Area, um2
================  ==============  ==================  ==================  ==========
XBDI              ``bdi``         0 to 96.04          0 to 159.84         15,351
XMANT             ``mant_comp``   0 to 108.06         162.84 to 224.17    6,627
XEXP              ``exp_comp``    0 to 76.02          234.32 to 319.53    6,478
XDIS              ``dis_source``  0 to 54.66          322.53 to 360.58    2,080
XCINT             ``cint``        40.08 to 108.56     162.84 to 231.32    4,690
buses and ports   (``pixel``)     109.56 to 125.31    0 to 362.27
``pixel``                         0 to 125.31         0 to 362.27         45,396
XFOL              ``follower``    -105.76 to 125.31   365.27 to 532.83    38,717
================  ==============  ==================  ==================  ==========

``bdi`` lies at the bottom and ``mant_comp``, ``exp_comp`` and
``dis_source`` above it, so that the pins of the integration node (at the
top of ``bdi`` and ``mant_comp`` and the bottom of ``exp_comp`` and
``dis_source``) lie within 174 um of each other. The follower stands above
the pixel, outside the outline that an array repeats, with its right edge
on the pixel's, so that the pins of both face one channel.

``signoff`` reads the pixel's area as 45,528 um2 (``pixel.area_um2``, the
box of its GDS, in the run at commit 4ac3c57), 9.7 times the box of ``cint``
(4,689.5 um2) against the stretch row ``pixel_area`` of at most twice. It was
44,630 um2 before ``exp_comp`` took its own VMID decoupling at d2930db. The
sub-blocks alone add up to 30,536 um2, and 4,263 um2 of ``cint`` lie over
circuits. The figure is far
above the target because each sub-block places its parts along one edge
and routes every net on a full-height Metal4 bus; the sub-blocks must be
redrawn for density inside footprints that the floorplan assigns, a later
step (the project plan, section 4.9). The row gates nothing and stands in
the pending list with its figure.

7.2 The integration capacitor over the circuits
-----------------------------------------------

``cint`` lies over ``mant_comp`` (68.0 um by 61.3 um of it) and stands
7.15 um above it, with its right edge 1 um short of the bus channel.
``exp_comp`` holds a MIM bank of its own, the decoupling of VMID, so it is
placed 3 um above the top of ``cint``: no part of ``cint`` then lies inside
the ring of a cell that has a capacitor of its own, which the layout check
holds. Its bottom plate, one Metal5 sheet holding all of the top plate,
is VSS: it joins the VSS bus on a Metal5 strip through two Via4 cuts. The
top plate, the integration node on TopMetal1, reaches the VINT bus on a
TopMetal1 strip 2 um wide and one TopVia1 stack, at a height where no pin
of ``mant_comp`` has a line. The sheet shields the top plate from the
wiring of ``mant_comp`` below it, whose top metal is Metal4.

The kit's DRC deck forbids no structure under the MIM: its rules on the
capacitor (MIM.a to MIM.h, the Metal5 enclosure MIM.c and the slit rules)
constrain only the capacitor's own layers, and ``signoff``'s DRC of
``pixel`` with ``mant_comp`` under the capacitor is clean. ``bdi`` and the
follower cannot lie under it for another reason: each holds a MIM
compensation capacitor of its own (``bdi_amp`` 1,600 um2, the follower
4,000 um2) on the same Metal5, MIM and TopMetal1 layers, and so does
``exp_comp`` now (4,040 um2 for VMID). ``dis_source`` could; with
``mant_comp`` under it the capacitor is already 91% covered.

7.3 Nets that switch, and the integration node
----------------------------------------------

The nets that switch during a frame are CLK_EXP, BEGIN_EXP, BEGIN_MANT,
RESET, INT, DIS and the shutter gates of ``bdi`` (INT and its complement
INTB). In the channel the VINT bus lies between the VSS and VDD buses, so
every bus of a switching net is at least two tracks from it, and each
switching net meets the integration node only where a Metal3 line crosses a
Metal4 bus. The pins of ``dis_source``, OUT (the integration node) and DIS,
lie 3.45 um apart, and their lines run side by side for about 70 um to the
buses and on to the right edge. A VSS line between them, tied to the VSS
bus, takes that coupling. In a trial on the working tree just before
commit e43d495, before the VSS line was drawn, the
part of the pixel above ``mant_comp`` alone, cut from the pixel's GDS and
extracted with the commands of ``signoff``'s extraction, put 0.97 fF
between DIS and the integration node; with the line, all of the pixel
outside ``mant_comp`` puts 0.20 fF there. Inside the
sub-blocks, each keeps at least one track between its switching lines and
the integration node, as drawn.

The bench ``coupling`` (``benches/coupling.py``, run by ``signoff`` on the
extracted slice) sums the capacitors between the integration node and each
net in both orders and prints them in fF. ``signoff run`` at commit e43d495
read the figures below; Magic's extraction is the same netlist at every
corner.

==============================  ==========  ==================================
Net                             fF          Where
==============================  ==========  ==================================
DIS                             2.868       2.666 inside ``mant_comp``, the
                                            rest the channel's crossings
INTB (``xpix_xbdi_intb``)       0.414       inside ``bdi``
INT                             0.316       0.279 inside ``bdi``
RESET                           0.157
BEGIN_MANT                      0.072
CLK_EXP                         0.040
BEGIN_EXP                       0.035
largest (``int_coupling``)      2.868       target 2 fF, a stretch row
the node's wiring, in all       337.4       printed, never used as C
==============================  ==========  ==================================

The largest, from DIS, is 0.87 fF over the 2 fF target, and 2.666 fF of it
lies inside ``mant_comp``: the VINT and DIS lines of its unit rows run 57.3 um
side by side on Metal3, 0.9 um apart, and its VINT and DIS buses 17.9 um on
Metal4, 1.3 um apart. Reordering those lines so that VINT lies between VLOW
and VSS belongs to the redraw of ``mant_comp``; the row stands in the
pending list with its figure until then. The internal nodes of the
exponent latch, which switch at every strobe, put 1.66 fF (``ts``) and
1.40 fF (``p``) on the node; they are part of the latch's kickback path,
which the kickback bench of the exponent comparator measures (Comparators,
section 7.4). The overlap
capacitance of the switches' own gates (the shutter and the reset switch)
lies in the device models and not in this figure.

Within one pixel every listed net makes both of its edges between two
mantissa trips, so its coupling leaves no net charge and moves every code
by a constant. In an array a neighbour's DIS edge may fall before or after
this pixel's trip, 0.42 LSB per 2 fF (the project plan, section 4.9), which
the array step holds to about 1 fF for the neighbours together.

The wiring capacitance of the integration node, 337.4 fF, is printed for
the record and used by no bench as C: the node also carries 0.4 to 0.6 pF
of device capacitance that wiring extraction does not report (the project
plan, section 4.4), so the transfer bench measures C in every run. Of the
337.4 fF, 123.9 fF is to VSS, of which 82.6 fF is the whole wiring
capacitance of ``cint`` alone (``cint.wiring_fF``), 35.0 fF to VMON, which follows the node at unity gain, and the
rest to the quiet nets VDUMP, VLOW, VDD, VMID and VDD_FOL and to inner nets
of the blocks.

Second opinion. The DIS figure was held against a hand estimate from the
drawn spacing and overlap, with the kit's coupling per length from its Magic
extraction table (C = L x c / (s + s0), Metal3 c = 37.679 aF and
s0 = -0.045 um, Metal4 c = 49.526 aF and s0 = 0.004 um; Metal3 to Metal4 and
Metal2 to Metal3 67.225 aF/um2). The runs and overlaps between the two nets
were read from the pixel's GDS at commit e43d495 with KLayout's separation
check (within 3 um) and the Boolean AND of each pair of metals, a one-off
reading whose script is not committed:

======================================  ==============  ==========
Geometry                                Hand, fF        Source
======================================  ==============  ==========
Metal3, 57.30 um at 0.90 um             2.525           rows of
                                                        ``mant_comp``
Metal4, 17.94 um at 1.30 um             0.681           buses of
                                                        ``mant_comp``
crossings, 0.51 um2                     0.034           channel
total                                   3.240
extracted                               2.868           ratio 0.89
======================================  ==============  ==========

The hand value counts every run as if nothing lay between or around the two
lines, which is why it reads 13% high; a factor of 2 in the figure, or a
capacitor counted in one order only, would show.

7.4 Sign-off and the kit's LVS
------------------------------

``pixel`` and ``pixel_slice`` are listed in the ``signoff`` library with
their ports and xschem schematics. ``signoff run`` at commit e43d495 passed
drc, lvs and pex for both, with wiring capacitance only; the follower alone
is extracted with wire resistance (``parasitics = "rc"``), since it drives
20 pF and 10 kOhm to VDD/2 through its own wide output wiring, and its rows
hold on that extraction (Follower, section 7.1). The kit's KLayout LVS deck
(``make klayout-lvs``) matched both cells at the same commit.

7.5 The integration-short fault
-------------------------------

The specification's fault "integration node shorted to input, caught by
LVS" is the patch ``tests/faults/int_short.patch``, a deliberate test bug
applied to a copy: it carries the VINT bus of the pixel on down to the
Metal3 line of IIN and joins them with a Via3. It is a ``[[fault]]`` with
``fails = "lvs"``. ``signoff run`` at commit e43d495 reported it caught:
"caught by lvs:pixel: the ports IIN and VINT are shorted".

8. Transfer after extraction
============================

8.1 Bench
---------

``transfer`` is a command bench (``benches/transfer.py``) that runs the deck
netlisted from ``benches/transfer.sch`` once a frame, each frame its own
single-threaded ngspice run in its own folder, JOBS of them at once. The
deck holds the extracted ``pixel_slice`` with the detector as a current
source beside C_det = 1 pF, VMID fed from its source through 2 kOhm, VDUMP,
VLOW and VDET from their own sources, IB_BDI, IB_CMP and IB_DIS drawn from
VDD and IB_FOL from VDD_FOL, and 20 pF on VMON. RESET holds the node at
VLOW through the power-up reset switch until 2 us, BEGIN_EXP starts the
integration at 3 us, CLK_EXP strobes at 100 ns x 2^k after it, and
BEGIN_MANT starts the discharge 1 us after the strobe of the exponent in
which the current was placed. Each frame is strobed only in the exponent
below its own, its own and the one above. A strobe costs about 230 time
points of the latch and its logic, the earlier strobes find VINT at least
one exponent below VMID and leave no charge on it, and the later ones find
INT low. A frame of k = 10 at tt strobed at every k read its discharge
0.1 ns longer and its level at the end of integration 2 uV lower than with
k = 9 to 11 alone, in 54 s against 18 s of one core (two ngspice runs of
the deck that ``signoff run`` wrote at commit fcb25a5, the second with its
early strobes removed). A frame stops 2 us past a window of 0.8 us
around its expected trip, where a pulse source puts a time point every
2 ns, and the step is at most 1 us elsewhere.

A calibration frame comes first at each corner. It integrates 1.5 uA,
which stops at k = 5, and reads the node at two times of the integration
and two of the discharge. They give the node's capacitance, the discharge
current, the node's level where INT rises and the time from BEGIN_EXP to
that rise. The same frame gives the trip level, the stop delay from the
strobe to the fall of INT and the time that the discharge source takes to
reach its current, which lengthens every discharge alike. Before its frame,
the calibration run sweeps the detector current in DC with RESET held, and
every node of those operating points is kept. Each later frame sets node
values on every node from that table at its own current, the input node
and the common-gate gate among them, and gives ngspice's transient fallback
350 us. Every node also carries 10 TOhm to ground, and the deck integrates
with Gear's method (section 8.6).

The currents are placed from the calibration: nine in each of k = 0, k = 1
and k = 10 that reach V_mid + 2% to V_high - 2% of the swing at their
exponent's strobe, k = 0 ending at 50 uA, and 25 nA. A frame's exponent is
the last strobe before INT falls, and a frame that stops in another
exponent than its own fails the bench. Its mantissa is the time from the
rise of DIS to its fall over the counter period, which is one 256th of the
discharge from V_mid to V_low at the measured discharge current. The input
node is read where INT has fallen to 90% of the supply, before the edge
reaches it through the switches. The run guard refuses a bench in which
any frame's input node starts more than 10 mV from VDET.

The INL of an exponent is the largest deviation of its mantissas from
their best-fit line against current, by ``benches/inl.py``. It fails an
exponent with fewer than five points, with a mantissa outside the
counter's 250 to 570 counts, or whose currents cover less than 90% of the
currents inside 25 nA to 50 uA that can stop in it, from the one that
reaches V_mid at the strobe to the lesser of 50 uA and the one that reaches
V_high. ``inl_lsb`` is the worst over k = 0, 1 and 10, and is printed only
where all three pass. ``vin_move_mv`` is the greatest minus the least input
node over every frame.

The figures of ``signoff sim signoff/pixel_slice.toml transfer --corner CORNER``
on the tree of commit ce81ed7 are listed below, first the calibration of
each corner and the count range and input-node movement of its frames.

======  ========  ========  =========  ========  ========  ========  ==============  ========
Corner  C_node    I_dis     Period     Stop      INT lag   Turn-on   Counts          vin_move
======  ========  ========  =========  ========  ========  ========  ==============  ========
tt      6.924 pF  92.86 nA  145.64 ns  6.56 ns   3.08 ns   1.211 us  284.0 to 534.9  3.95 mV
ss      7.540 pF  93.27 nA  157.89 ns  9.84 ns   4.03 ns   1.046 us  282.4 to 541.9  5.28 mV
ff      6.309 pF  92.13 nA  133.73 ns  4.30 ns   2.36 ns   1.385 us  285.7 to 530.3  3.43 mV
======  ========  ========  =========  ========  ========  ========  ==============  ========

The INL of each swept exponent and the worst are listed below.

======  ==========  ==========  ==========  ==========
Corner  k = 0       k = 1       k = 10      inl_lsb
======  ==========  ==========  ==========  ==========
tt      0.079 LSB   0.149 LSB   0.201 LSB   0.201 LSB 
ss      refused     0.173 LSB   0.161 LSB   none      
ff      0.175 LSB   0.158 LSB   0.040 LSB   0.175 LSB 
======  ==========  ==========  ==========  ==========

mantissa_inl reads 0.201 LSB at tt and 0.175 LSB at ff against 1 LSB, and at ss no
worst is printed (section 8.5). input_movement reads at most 5.28 mV against
20 mV. The 25 nA frame stopped at k = 11 at every corner.

8.2 Transfer plot
-----------------

The mantissa against input current in each swept exponent is plotted below,
written by ``make transfer-plot`` (``scripts/transfer_plot.py``,
matplotlib) from those ``signoff sim`` runs on the tree of commit ce81ed7.

.. image:: transfer.png
   :width: 100%

8.3 Second opinions
-------------------

The mantissa of one frame of k = 1 at tt, 26.201 uA, is held against a
hand value. INT was high for 203.49 ns, so the node rose from its level of
0.5048 V where INT rose by 26.201 uA x 203.49 ns / 6.9238 pF to 1.2749 V (the
bench read 1.2770 V where DIS rose). It falls to the trip level of
0.4835 V at 13.411 mV/us, the measured 92.86 nA on 6.9238 pF, in
59.011 us, and the discharge source's turn-on adds 1.211 us. Over the counter
period of 145.636 ns that is 413.50 counts against the bench's 413.59, and
405.19 counts without the turn-on. A factor of 2 in the capacitance or the
discharge current, or the discharge timed from BEGIN_MANT or from the fall
of INT, would miss by far more than 2 counts.

The input node at 50 uA moved by 1.88 mV from the start of the frame to the
end of integration at tt. The BDI datasheet's ``bdi_int`` moved it by
2.38 mV at 50 uA at tt (``signoff run`` at commit 4ac3c57), on 2 pF of C_det
with the node ramping from V_low to 1.307 V: the static term of 0.05 mV
(``bdi_static_move``) and the frozen-gate term. The frozen-gate term grows
with the drain's swing, so for this frame's ramp to 1.255 V the two give
2.23 mV, and the bench's figure is 0.84 times that.

8.4 Discharge cascode cut to minimum length
-------------------------------------------

The fault ``cascode_l`` (``tests/faults/cascode_l.patch``) cuts the
discharge cascode to 0.45 um, which drops discharge_rout to about 4 GOhm.
Its patch was applied to a copy of commit aac7ab9 with the deck of
fcb25a5, which strobed every frame from k = 0, and run through the
transfer bench at tt and ss (``signoff sim signoff/pixel_slice.toml
transfer`` with JOBS=2). The INL with it is listed below beside that of
the ``signoff run`` of ``.ci/run`` at fcb25a5 without it.

======  ================  ==========  ==========  ==========
Corner  Design            k = 0       k = 1       k = 10
======  ================  ==========  ==========  ==========
tt      as drawn          0.137 LSB   0.161 LSB   0.139 LSB 
tt      cascode 0.45 um   0.147 LSB   0.192 LSB   0.203 LSB 
ss      as drawn          refused     0.177 LSB   0.120 LSB 
ss      cascode 0.45 um   refused     0.287 LSB   0.137 LSB 
======  ================  ==========  ==========  ==========

With 4 GOhm the discharge current changes by 1 V / 4 GOhm, 0.25 nA or 0.27%
of 93 nA, across the swing, and the bow that a linear change of current
puts on the discharge time is about an eighth of that over the span, 0.09
LSB. The fault's move lies within the numerical spread of section 8.6, so
the transfer bench cannot show it, and the fault stays gated by
discharge_rout as before.

8.5 k = 0 at ss
---------------

At ss the node holds 7.54 pF, with the follower's input on it, and 50 uA
lifts it only to about 1.15 V by the strobe of k = 0. The currents that can
stop in k = 0 then span 38.99 uA to 50 uA, and the plan's V_mid + 2% edge
takes 1.5 uA of them, so the nine points cover 85.7% against the 90% that
the INL computation asks. Section 6.1 foresaw this: k = 0 can meet the rule
only up to about 7.1 pF. No ``inl_lsb`` is printed at ss, row 1 is not met
there, and it stands in the pending list with the figures of k = 1 and
k = 10. Neither the edge nor the rule was changed.

8.6 Numerical spread
--------------------

The mantissa of one frame moves by up to about 0.2 counts between runs
that differ only in their integration method or in the node values that
their operating point starts from, with the same level at the end of
integration. The frames of ss integrated with the trapezoidal rule read the
INL of k = 10 as 0.259 LSB against 0.119 LSB with Gear's method, in two
``signoff sim`` runs at ss on the tree just before commit f4c9c79, the
second of which also had the shorter calibration frame of fcb25a5. This
spread is part of every INL figure above. Without the 10 TOhm shunt,
ngspice needed gmin and source stepping in every frame at ff, about 40 s of
each frame's 50 to 90 s, and one frame at ff started with the input node at
1.95 V, which the run guard refuses. Without Gear's method one frame at ff
(k = 10), and without the shunt one frame at tt (k = 10), stopped with a time
step too small where DIS falls, the failure of the kit's PSP model that the
offset bench of the comparators met. With both, one frame at ff (k = 1)
still stopped so where RESET fell, so a frame that stops with a time step
too small is run once more with a transient tolerance of 1, the offset
bench's remedy, and the bench names it. A second stop fails the bench.

9. Status
=========

The layout primitives ``ophlay::mirror``, ``ophlay::pair``,
``ophlay::capbank`` and ``ophlay::ring``, the layout check, the netlisting
step and the sizing study are built. The sizing study chose C = 6.1 pF and
V_sw = 1.0 V (Sizing study, section 3.3). Of the sub-blocks, ``dis_source``,
``cint``, ``bdi_amp``, ``bdi``, ``mant_comp``, ``exp_comp`` and ``follower``
are drawn and signed off alone, and ``pixel`` and ``pixel_slice`` place and
wire them and pass drc, lvs and pex (section 7). The benches ``dis_dc`` (the Discharge source
datasheet), ``bdi_loop``, ``bdi_dc``, ``bdi_int`` and ``bdi_startup`` (the
BDI input datasheet), ``offset``, ``exp_delay``, ``exp_offset``, ``exp_kick`` and ``comp_iq`` (the
Comparators datasheet), ``follower_dc`` and ``follower_ac`` (the Follower
datasheet) are written and run on the extracted cells, and ``coupling``
reads the extracted slice. ``transfer`` runs on the extracted slice
(section 8). The noise and frame benches are not built yet. The capacitor, swing and derived currents of sections 4 to 6
(31.2 uA, about 90 nA) still follow the plan's example of 6 pF and 1.0 V,
and no figure there was measured.

Each primitive, sub-block and bench still to be built stands in the
project's pending list (``signoff/pending``) under the key ``unbuilt:``
followed by its name, for example ``unbuilt:noise``, and each stretch
row of the layout not met stands there under ``stretch:`` with its figure.
``signoff`` does not read these keys. The list is empty only when all parts
are built and all binding rows are met, and no release is cut while it holds
a row.
