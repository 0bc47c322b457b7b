============
Sizing study
============

1. Design
=========

The integration capacitor C and the swing V_sw set the exponent boundaries of
the converter, its discharge current and its noise. The sizing study picks
both for this process, measures the discharge source's transconductance and
noise factor in ngspice, and writes the values that the schematics and benches
include. Before that, it recomputes Table 5.2 of Per-Pixel Floating-Point A/D
Conversion for High-Dynamic Range, High-Frame Rate Infrared Focal Plane
Imaging from equations 5.1 and 5.3 of section 5.1, so that the noise formulas
used for this process are first held against a published table.

The study is ``scripts/sizing.tcl``, run by ``make sizing`` and by
``make test``. Every figure in this datasheet comes from one run of
``make sizing`` at commit bc83182.

2. Table 5.2 recomputed
=======================

2.1 Conditions
--------------

The table is retyped in ``scripts/table_5_2.tsv``. Section 5.2.2 of the
dissertation states the conditions below, which the study uses as given.

=====================  ===========
Quantity               Value
=====================  ===========
t_dis                  60 us
g_m                    1 mS
gamma                  1/2
V_max                  0.8 V
C                      0.75, 1.5, 3 and 6 pF
T                      70 K and 300 K
=====================  ===========

The shot noise is sqrt(q V_max / C) (equation 5.1) and the thermal noise is
sqrt(2 k T gamma g_m t_dis) / C (equation 5.3), with the exact SI values of q
and k. The difference is (published - recomputed) / recomputed.

2.2 Results
-----------

Each published entry is listed below beside its recomputed value. Noise is in
mV rms. An entry agrees when the recomputed value, printed to the same digits,
reads the same.

================  =====  =========  ==========  ==========  ==========
Row               C, pF  Published  Recomputed  Difference  Printed
================  =====  =========  ==========  ==========  ==========
shot noise        0.75   0.413      0.4134      -0.10 %     agrees
shot noise        1.5    0.292      0.2923      -0.11 %     agrees
shot noise        3      0.207      0.2067      +0.15 %     agrees
shot noise        6      0.146      0.1462      -0.11 %     agrees
thermal, 70 K     0.75   10.5       10.1532     +3.42 %     differs
thermal, 70 K     1.5    5.25       5.0766      +3.42 %     differs
thermal, 70 K     3      2.62       2.5383      +3.22 %     differs
thermal, 70 K     6      1.31       1.2692      +3.22 %     differs
ratio, 70 K       0.75   78         78.73       -0.92 %     agrees
ratio, 70 K       1.5    157        157.32      -0.21 %     agrees
ratio, 70 K       3      314        314.13      -0.04 %     agrees
ratio, 70 K       6      626        626.20      -0.03 %     agrees
thermal, 300 K    0.75   21.0       21.0192     -0.09 %     agrees
thermal, 300 K    1.5    10.5       10.5096     -0.09 %     agrees
thermal, 300 K    3      5.25       5.2548      -0.09 %     agrees
thermal, 300 K    6      2.63       2.6274      +0.10 %     agrees
ratio, 300 K      0.75   38         38.05       -0.14 %     agrees
ratio, 300 K      1.5    76         76.09       -0.12 %     agrees
ratio, 300 K      3      152        152.12      -0.08 %     agrees
ratio, 300 K      6      304        304.01      -0.00 %     agrees
================  =====  =========  ==========  ==========  ==========

The 6 pF ratios carry the notes ~9 bits and ~8 bits. These are compared only,
because they are approximate, and stand beside log2 of the recomputed ratios,
9.29 and 8.25.

2.3 Findings
------------

The shot-noise row and the 300 K thermal row recompute within 0.15 %. The
70 K thermal row does not. Its entries lie 3.2 % to 3.4 % above equation 5.3
at 70 K and are within their rounding exactly half the 300 K entries (0.500,
0.500, 0.499 and 0.498 of them), whereas equation 5.3 gives sqrt(70 / 300) =
0.4830. A factor of 2 in place of 2.07 between the two temperatures would give
that row.

The ratio rows follow the root sum of squares of the recomputed shot and
thermal noise, truncated to an integer. The study tried the sum and the root
sum of squares, each rounded and truncated, on the recomputed and on the
published noise entries. The number of ratio entries that each combination
reproduces is given below, out of four at each temperature.

============  ========  ==========  ======  =======
Noise         Combined  Printed     70 K    300 K
============  ========  ==========  ======  =======
recomputed    sum       rounded     0       0
recomputed    sum       truncated   0       0
recomputed    rss       rounded     3       4
recomputed    rss       truncated   4       4
published     sum       rounded     0       0
published     sum       truncated   0       0
published     rss       rounded     0       4
published     rss       truncated   0       3
============  ========  ==========  ======  =======

The published 70 K thermal entries reproduce none of the 70 K ratios. The
70 K ratio row is therefore consistent with thermal noise that follows
equation 5.3 at 70 K, and not with the thermal row printed above it. Truncation and rounding differ at one entry
only, 0.75 pF at 70 K, where 78.73 is printed as 78.

3. Capacitor and swing
======================

3.1 Levels
----------

The levels are taken from the headroom stack at ss, 2.25 V and 85 C, and the
full-scale discharge time from the frame timing (ophlay architecture, sections
4.4 and 4.6). They are listed below.

=========  ========
Level      Value
=========  ========
V_low      0.5 V
V_mid      1.0 V
V_high     1.5 V
V_sw       1.0 V
t_fs       64 us
=========  ========

3.2 Bounds on C
---------------

C must meet the three bounds below at its MIM corners. The corner factors,
0.9 and 1.1, are read from the cap_bcs and cap_wcs sections of the kit's
cornerCAP.lib, where they scale cap_carea. They are applied to the whole of C,
although the corners leave the edge term unscaled, which overstates the spread
by the edge share of a unit (0.67 %).

============  ==================================================  ==============
Bound         Condition                                           Typical C
============  ==================================================  ==============
first_strobe  50 uA must not pass V_high by the first strobe,     > 5.6667 pF
              C x 0.9 > 50 uA x (100 ns + t_stop) / V_sw
last_strobe   25 nA must reach V_mid by the last strobe,          <= 9.3091 pF
              C x 1.1 <= 25 nA x 204.8 us / (V_sw / 2)
k0_sweep      50 uA must lift C by 0.7 V_sw in 100 ns,            <= 6.4935 pF
              C x 1.1 <= 50 uA x 100 ns / (0.7 V_sw)
============  ==================================================  ==============

t_stop is a 2 ns budget for the exponent comparator to end the integration
after the first strobe. The k = 0 sweep of the transfer bench sets the upper
bound, not the last strobe.

3.3 Choice
----------

C is placed in the middle of the allowed interval and rounded to 0.1 pF. The
capacitor is built from 16 square units on the 5 nm grid, whose side is chosen
so that 1.5 fF/um2 of area plus 0.04 fF/um of edge comes nearest to C / 16.
The chosen values are given below.

======================  ===============================
Quantity                Value
======================  ===============================
allowed C               5.6667 pF to 6.4935 pF
C                       6.1 pF
I_dis = C V_sw / t_fs   95.3125 nA
unit                    15.89 um by 15.89 um, 381.28 fF
16 units                6100.49 fF
======================  ===============================

4. Discharge source and noise
=============================

4.1 Operating point
-------------------

The discharge source is a self-biased cascode. The study simulates it at tt and
27 C with the kit's models (``mos_tt`` of cornerMOShv.lib), I_dis drawn into
the diode from a 2.5 V supply and the output held at V_mid. The deck is given
below.

::

   XM1 ib ib 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=2
   XM2 c  ib 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=2
   XM3 out ib c 0 sg13_hv_nmos w=10u l=2u ng=1 m=8

XM2 is the noise source. Its transconductance and thermal drain-current noise
density are read with ngspice's ``show`` command on n.xm2.nsg13_hv_nmos, and
gamma is sid / (4 k T g_m) at 300.15 K. The figures below count both devices
of m = 2.

======================  ====================
Quantity                Value
======================  ====================
drain current           93.0036 nA
g_m                     1.2335 uS
sid                     1.6443e-26 A2/Hz
gamma                   0.8042
======================  ====================

XM2 carries 2.4 % less than I_dis, because its drain sits one gate-source
voltage of XM3 below the drain of the diode XM1.

4.2 Noise
---------

The noise of this process is computed with equation 5.1 at full swing (V_max
= V_sw) and equation 5.3 with the measured g_m and gamma and t_dis = t_fs, and
the two are combined as a root sum of squares. The results at 27 C are given
below against the specification's row 2.

=============================  ==========  ===========
Quantity                       Value       Limit
=============================  ==========  ===========
shot noise                     0.1621 mV
thermal noise                  0.1189 mV
swing / noise                  4974.8      at least 256
=============================  ==========  ===========

Shot noise dominates here, unlike Table 5.2, because g_m is 1.23 uS against
the table's 1 mS. Only XM2 is counted. The diode XM1 and the IB_DIS bias reach
the output through the mirror too, and their share is left to the noise bench,
which holds row 2 after extraction. The study fails when the ratio is below
256 and then writes no parameter file.

5. Parameter file
=================

The study writes ``benches/params.spice``, the one parameter file that the
schematics and benches include. Its first line says that it is generated and
must not be edited. The parameters are listed below.

============  ==========  ====
Name          Value       Unit
============  ==========  ====
vlow          0.5         V
vmid          1.0         V
vhigh         1.5         V
vsw           1.0         V
cint          6.1p        F
idis          95.3125n    A
tfs           64u         s
cint_units    16
cint_w        15.89       um
cint_l        15.89       um
============  ==========  ====

6. Use
======

``make sizing`` runs the whole study, keeps its output in
``build/log/sizing.log`` and runs ngspice in ``build/sizing``. The options
below serve the tests and the check of a given capacitor.

==========================  =================================================
Option                      Does
==========================  =================================================
``--check-c C``             tests C (for example 5.5p) against the three
                            bounds only, and exits non-zero naming each bound
                            it breaks
``--table FILE``            reads Table 5.2 from FILE
``--corner-cap FILE``       reads the MIM corners from FILE in place of the
                            kit's cornerCAP.lib
``--op-output FILE``        parses FILE as the ngspice output in place of a run
``--run FOLDER``            runs ngspice in FOLDER
``--params FILE``           writes the parameters to FILE
==========================  =================================================

A run ends with a line that starts ``sizing: PASS`` or ``sizing: FAIL``. It
fails on a missing or garbled table (an unknown or missing row, a row without
four entries, an entry that is not a positive number), on a corner file
without cap_carea in cap_typ, cap_bcs or cap_wcs, on a missing ngspice or
PDK_ROOT, on an error line in the ngspice output, and on an output without
exactly one positive gm, sid and ids of XM2. ``tests/test_sizing.py`` holds
cases of these inputs, a capacitor just past each bound, swing / noise just
either side of 256, the 6 pF thermal entry at 300 K against its hand value,
and a check that the committed parameter file equals a fresh run's.
