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
``pixel_slice``  all of the above, with the follower placed     the above             not built yet
                 beside the pixel and its unity-gain wire
===============  =============================================  ====================  =============

The follower loop is closed in ``pixel_slice`` so that a bench can break it
with a probe on the extracted ``follower``. The input offset of the follower
is budgeted at 1.1 mV sigma at each rail, where one input pair works alone
with its loads referred to it (Follower, section 1). The
BDI loop must keep at least 45 degrees of phase margin at 25 nA for C_det from
0.5 pF to 2 pF (the project plan, section 4.7).

3. Pins
=======

The pins of the slice are listed below. Names may change during design, but
every pin keeps its function.

=====================================  =========  ===============================================
Pin                                    Direction  Function
=====================================  =========  ===============================================
IIN                                    in         detector current, sourced into the slice
VDET                                   in         detector bias reference of the BDI op-amp
VLOW                                   in         mantissa comparator reference
VMID                                   in         exponent comparator reference, gate-only (no DC
                                                  current is drawn)
VDUMP                                  supply     dump node near V_mid, sinking the detector
                                                  current (at least 50 uA) whenever it is not
                                                  integrated
IB_BDI, IB_CMP, IB_DIS, IB_FOL         in         bias currents of the op-amp, comparators,
                                                  discharge source and follower
CLK_EXP, BEGIN_EXP, BEGIN_MANT, RESET  in         strobes and phase starts from the behavioural
                                                  counters
INT, DIS                               out        integration and discharge in progress, read by
                                                  the counters
VMON                                   out        follower output to the monitor pad
VDD, VSS                               supply     pixel supply, 2.5 V nominal
VDD_FOL, VSS_FOL                       supply     follower supply, kept apart as for the analog
                                                  output driver of section 6.1 of the
                                                  dissertation
=====================================  =========  ===============================================

VDUMP is held near V_mid to keep the step at the common-gate drain small when
the current is steered. The benches draw the bias currents from VDD or VSS,
and a supply current therefore includes the bias branches.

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
     - not built yet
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
     - ``spread_ps`` (exp_stop_spread)
     - fourteen runs a corner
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

7. Status
=========

The layout primitives ``ophlay::mirror``, ``ophlay::pair``,
``ophlay::capbank`` and ``ophlay::ring``, the layout check, the netlisting
step and the sizing study are built. The sizing study chose C = 6.1 pF and
V_sw = 1.0 V (Sizing study, section 3.3). Of the sub-blocks, ``dis_source``,
``cint``, ``bdi_amp``, ``bdi``, ``mant_comp``, ``exp_comp`` and ``follower``
are drawn and signed off alone. The benches ``dis_dc`` (the Discharge source
datasheet), ``bdi_loop``, ``bdi_dc`` and ``bdi_int`` (the BDI input
datasheet), ``offset``, ``exp_delay``, ``exp_offset`` and ``comp_iq`` (the
Comparators datasheet), ``follower_dc`` and ``follower_ac`` (the Follower
datasheet) are written and run on the extracted cells. The capacitor, swing
and derived currents in this description (31.2 uA, about 90 nA) still follow the plan's example of
6 pF and 1.0 V, and no figure in it was measured.

Each primitive, sub-block and bench still to be built stands in the
project's pending list (``signoff/pending``) under the key ``unbuilt:``
followed by its name, for example ``unbuilt:bdi`` or ``unbuilt:transfer``.
``signoff`` does not read these keys. The list is empty only when all parts
are built and all binding rows are met, and no release is cut while it holds
a row.
