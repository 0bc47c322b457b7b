Flow
====

1. Design
---------

Every layout, netlist and manifest is built from the scripts in ``cells/`` by
one Magic run (``make slice``), into ``build/``, and the xschem schematics are
then netlisted (section 6). ``make test`` then runs the sizing study, the
checks of the cells and the unit tests in two lanes, and then
``signoff run signoff/pixel_slice.toml`` whole. It prints
``signoff/pending`` and ends with the count of unit tests. ``.ci/run``
installs the packages it needs and calls ``make test``.

The two lanes run side by side when ``JOBS`` is 2 or more, and one after the
other when it is 1. Each step prints its wall time as a line
``make test: STEP took N s``. The lanes are listed below.

======  ==============================================================
Lane    Steps, in order
======  ==============================================================
units   ``make test-py``, ``make capacitance``, ``make offset-check``
cells   ``make test-tcl``, ``make layout-check``, ``make klayout-lvs``,
        ``make rout-check``, ``make pm-check``, ``make static-check``,
        ``make fol-pm-check``, ``make track-check``
======  ==============================================================

Every step that calls ``signoff extract`` is in the units lane, because two
extractions of one cell at once refuse each other (``another run is using
build/signoff/pixel_slice.extract.mant_comp``).

The targets are listed below. ``make klayout-lvs``, ``make mc`` and the
lanes of ``make test`` run ``JOBS`` jobs at a time, 2 unless ``JOBS`` is
given.

=========================  =====================================================
Target                     Does
=========================  =====================================================
``make slice``             builds every cell script into ``build/``, then runs
                           ``make netlists``
``make netlists``          netlists every schematic and bench with xschem
``make test-tcl``          the package tests in Magic
``make test-py``           the Python tests in pytest
``make layout-check``      checks every ring and dummy against its manifest
``make klayout-lvs``       the kit's KLayout LVS deck on every signed-off cell
``make capacitance``       one extracted bank against its hand value
``make sizing``            the sizing study, which writes ``benches/params.spice``
``make rout-check``        the ``dis_dc`` figure against a small-signal run
``make pm-check``          the ``bdi_loop`` probe margin against a broken loop
``make static-check``      the ``bdi_dc`` static movement and gain against hand
                           values
``make offset-check``      the ``offset`` search against a DC sweep, and the
                           trip point from three starts of the ramp
``make fol-pm-check``      the ``follower_ac`` probe margin against a broken
                           loop
``make track-check``       the ``follower_dc`` tracking error against a hand
                           value
``make fol-drive``         the follower's drive at 0.2 V from each rail at ss
                           against its budget (not part of ``make test``)
``make signoff``           ``signoff run signoff/pixel_slice.toml``
``make test``              all of the above but ``make fol-drive``, the unit
                           tests and the sign-off
``make flow-timing``       one mirror call against one bare unit device
``make flow-area``         the mirror's area against one guarded device
``make mc``                the mantissa comparator's offset over ``N``
                           fixed-seed mismatch samples, with its report and
                           histogram in ``build/mc/``
``make mc-doc``            runs ``make mc`` and copies its report and histogram
                           to ``doc/`` when every sample passed
``make cace``              not built yet, exits non-zero
=========================  =====================================================

2. Run times
------------

``make slice`` built the 43 cell scripts and netlisted the 19 schematics and
benches of commit 46e2ac6 in 11.4 s, the median of three whole-process runs
of ``farm-bench -n 3 --pin 4,5 -- make slice`` on two cores of this
project's eight-core machine. An earlier run of the same command on the same
sources, while two other cores ran CI, gave 11.2 s. An
earlier figure of 2.6 s at commit ccd92b1 was taken with 38 scripts and 3
schematics, and no longer holds. The times of ``make test`` and its parts on
two cores are given in section 4.

3. Cost of a primitive call
---------------------------

``make flow-timing`` times, in one Magic run, the statement's mirror call
(``ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:4 -dummies 1 -ring psub``)
against a bare ``magic::gencell_makecell`` of the one unit device it uses. Each
is repeated 20 times with the unit removed from memory first, so both draw the
unit afresh. The figures below come from the run at commit 252f942.

=========================================  ============
Call                                       Mean time
=========================================  ============
``ophlay::mirror`` with ring, all files    107.9 ms
bare unit device                           42.6 ms
ratio                                      2.5
=========================================  ============

An earlier run of the same target at commit 31b44ec, with the same drawing
code, gave 110.1 ms against 36.0 ms, a ratio of 3.1, so the ratio moves by
about a fifth from run to run on this shared machine. The mirror call draws the
unit once and places it seven times, wires the array, draws the ring and writes
two cells with their GDS, netlists and manifests.

3.1 Area of a primitive call
----------------------------

``make flow-area`` builds the statement's mirror
(``ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:4 -dummies 1 -ring psub``)
and a bare ``magic::gencell_makecell`` of ``sg13_hv_nmos`` with
``w 2 l 2 nf 7 guard 1``, the same seven 2 um by 2 um gates in one guarded
device, and measures both GDS files with ``klayout.db``. The gate area is
GatPoly over Activ and is held to the hand value of 28 um2 within 2%. The
figures below come from one run of ``make flow-area`` at commit 1336a24.

=====================================  ===========  ==========  ============
Cell                                   Area (um2)   Gate (um2)  Gate share
=====================================  ===========  ==========  ============
``ophlay::mirror`` with its ring       179.60       28.00       0.156
bare device, nf 7, guard 1             74.45        28.00       0.376
ratio of cell areas                    2.412
=====================================  ===========  ==========  ============

The mirror's area equals signoff's ``area_um2`` figure of the same cell. The
mirror pays for its centroid placement, its separate drain tracks and its ring
at 0.6 um from the array, where the bare device shares its diffusion between
fingers and carries its guard ring tight around them. No target is set, and
the figure is the baseline for later compaction.

4. Continuous integration
-------------------------

CI must end within 60 minutes on a two-core machine, and the slice with its
transfer and noise benches is still to come, so the content of commit
48913dc was given a budget of 35 minutes on two cores. Each run below is
``.ci/run`` on a clean clone with an empty HOME, installs included, under
``taskset -c 6,7`` on this project's eight-core machine while other work
shared the other six cores. The wall times of the steps were read from
time stamps on each line of the output, and at commits 46e2ac6 and e43d495
from the lines that ``make test`` prints. The run at e43d495 was held to
``taskset -c 0,1``, and its installs, which found every package present,
are the part of its 1705 s that no printed step accounts for.

=========================================  ============  ============  ============  ============
Step                                       48913dc       46e2ac6       e43d495       fcb25a5
=========================================  ============  ============  ============  ============
installs, build, netlists                  21 s          16 s          12 s          13 s
capacitance check and sizing study         3 s           3 s           2 s           2 s
Tcl tests                                  6 s           6 s           5 s           6 s
pytest                                     295 s         276 s         196 s         288 s
layout check                               4 s           3 s           3 s           4 s
KLayout LVS, 43 cells (45 at e43d495)      170 s         252 s         158 s         238 s
second opinions but the offset check       30 s          33 s          21 s          23 s
offset check                               144 s         54 s          43 s          51 s
both lanes, side by side                                 333 s         241 s         341 s
``signoff run`` whole                      2186 s        973 s         1452 s        3160 s
of which DRC, then LVS and extraction      157 s         74 s          65 s          935 s
of which the spec benches                  1908 s        789 s         1253 s        2856 s
of which the faults                        120 s         110 s         197 s         302 s
``.ci/run`` in all                         2862 s        1322 s        1705 s        3520 s
=========================================  ============  ============  ============  ============

At 48913dc the steps ran one after the other. At 46e2ac6 the lanes of
section 1 run the unit tests beside the cell checks, so the KLayout LVS
shares its two cores with pytest and takes longer, while the two lanes
together take 333 s against the 651 s of the same steps at 48913dc. The
issue that set the budget quoted 3,274 s for 48913dc on another two-core run.

Most of the time at 48913dc went into the mismatch samples of the spec
benches. The changes below brought it down, and no sample, corner, row,
bench, fault or check was dropped.

* The ``offset`` bench reads its trip point from one ramp instead of
  bisecting 13 trial ramps, and runs its DC sweep only where ``make
  offset-check`` and ``make mc`` read it (Comparators, section 4.1). Sample 1
  took 54.7 s of CPU before and 3.7 s after.
* ``exp_offset`` and ``exp_delay`` take a largest step of 50 ps and 25 ps
  instead of 20 ps and 10 ps. Seven mismatch samples of ``exp_offset`` gave
  the same brackets, and ``exp_delay`` moved each delay by under 0.4 ps and
  its spread by under 0.01 ps at tt and ss. Sample 1 of ``exp_offset`` took
  23.5 s of CPU before and 12.3 s after, and a corner of ``exp_delay`` 130 s
  to 140 s before and 58 s to 63 s after.
* The extracted-cell miss of ``tests/test_offset_check.py`` runs the search
  against the sweep only, without the recovery ramps that ``make
  offset-check`` runs. The two real samples of ``tests/test_mc.py`` run the
  single-ramp bench, about 12 s of one test where there were 31 s, and
  stubbed samples test the report.
* The unit tests and the cell checks run in two lanes (section 1).

At e43d495 the slice is drawn: ``pixel`` and ``pixel_slice`` join DRC, LVS,
extraction and the KLayout LVS, the ``coupling`` bench reads the extracted
slice in about a second, and the fault ``int_short`` adds a build and an LVS
run. The rise of the spec benches from 789 s to 1253 s comes from the
follower's extraction with wire resistance, which the slice's issue asks
for (Design review, finding 16): one
nominal run of ``follower_dc`` at tt took 20.1 s with resistance against
5.1 s with capacitance only (two ``signoff sim ... --samples 0 -j 1`` runs
side by side on this machine at e43d495), and the row runs 83 of them. In
the spec folder of that CI run the follower's runs took about 1,280 s
(``follower_dc``) and 390 s (``follower_ac``) of the 2,490 s that all runs
took together, read from the time stamps of each run's files. The 60
minutes of the limit leave 1,895 s for the transfer, noise and frame
benches on two cores.

At fcb25a5 the exponent comparator holds its VMID decoupling and the
kickback, start-up and transfer benches run. The transfer bench is the
largest share: its run folders span 2,158 s of the 2,856 s of the spec
benches, against 1,562 s for ``follower_dc``. Under ``signoff run`` the
DRC, LVS and extraction run beside the spec benches and end with them, so
their 935 s is no longer a share of their own. The run took 3,520 s of the
3,600 s that the limit allows. The frames at fcb25a5 were strobed at every
k up to the one after their own. Commit ce81ed7 strobes each frame only in
the exponents next to its own (Pixel slice, section 8.1), which cut a
corner of the transfer bench from 14.8 to 10.0 core-minutes at tt and from
13.9 to 9.0 at ss, read as the user time of ``signoff sim
signoff/pixel_slice.toml transfer --corner CORNER`` with JOBS=2, three
corners at once on six cores, before and after. The two-core time of
``.ci/run`` at that commit is not in this table.

The follower's mismatch row now runs its 40 samples at 2.25 V as well as
2.5 V, 80 runs of ``follower_dc`` where there were 40, and ``bdi_loop``
holds the whole extracted ``bdi``. Both are in the figures of 46e2ac6.

The times of earlier commits below were taken on eight cores, one run each.

=====================================================  ============
Run                                                    Wall time
=====================================================  ============
``.ci/run`` at commit 252f942, eight cores             38 s
``.ci/run`` at commit 5129866, eight cores             65 s
``.ci/run`` at commit ccd92b1, eight cores             87 s
=====================================================  ============

5. Capacitance of an extracted bank
-----------------------------------

``make capacitance`` extracts the statement's bank
(``ophlay::capbank -dev cap_cmim -units 8 -centroid -dummies edge``) with
``signoff extract`` and simulates the extracted netlist in ngspice at the
typical corner. A 1 V AC source at 1 MHz drives T1 while every other port is
grounded, and the capacitance is the imaginary part of the source current over
2 pi f. The hand value is the unit count times 1.5 fF/um2 of area plus
0.04 fF/um of edge, and the check fails outside 0.90 to 1.10 of it, which a
factor of two or a sign error of the current cannot meet. The figures below
come from one run of ``make capacitance`` at commit 4b7e69a.

====================================  ============
Quantity                              Value
====================================  ============
units of 5 um by 5 um                 8
hand value                            306.40 fF
measured, extracted netlist           317.20 fF
ratio                                 1.0352
====================================  ============

The extracted netlist holds the eight MIM devices, 10.33 fF of wiring from T1
to C (the TopMetal1 pads and the joins between them over the Metal5 sheet) and
0.47 fF from T1 to the substrate, which together give the 10.80 fF between the
two values.

6. Schematic netlists
---------------------

``make netlists`` runs ``scripts/netlist.tcl``, which calls xschem in batch
mode once for each schematic with the project's rc file
(``--rcfile xschem/xschemrc``). The rc file finds the kit's symbols under
``$PDK_ROOT/ihp-sg13g2/libs.tech/xschem``, xschem's own devices under the
install folder that xschem reports at run time, and the project's ``xschem/``
and ``benches/`` folders relative to itself. The outputs are listed below.

=====================  =============================  ========================================
Schematic              Netlist                        Form
=====================  =============================  ========================================
``xschem/CELL.sch``    ``build/xschem/CELL.spice``    ``.subckt CELL`` in xschem's LVS mode,
                                                      top level as a subcircuit, ports in the
                                                      order of ``xschem/CELL.sym``
``benches/BENCH.sch``  ``build/benches/BENCH.spice``  plain ngspice deck, with xschem's
                                                      ``sch_path`` comment as its title line
=====================  =============================  ========================================

A bench names its device under test with the attribute ``dut=CELL`` in the
symbol properties of its schematic (the ``K`` block of the file), which xschem
keeps out of the SPICE netlist. The netlist must then hold an ``x`` instance
of subcircuit CELL outside every ``.subckt``.

xschem in batch mode exits 0 when a symbol is missing and writes the instance
as a comment. The step therefore checks every run itself and fails a
schematic, with one line that names the file and the reason, in the cases
below. A netlist that fails is deleted, so no later step can simulate it.

* The schematic is missing or is not an xschem file.
* A cell has no symbol of its own name beside it, since xschem would then
  order the ports as the pins lie in the schematic.
* A bench has no ``dut=CELL`` attribute, or its netlist holds no instance of
  CELL.
* xschem's output names a symbol that it did not find, or the netlist holds an
  ``IS MISSING`` line.
* xschem exits non-zero or writes no netlist.
* The netlist holds no element line.
* A cell's ``.subckt`` line differs from its symbol's name and pins.

Some xschem runs exit 1 with no netlist where HOME holds no ``.xschem``
folder, and some runs started in the same second exit 1 unless undo is kept in
memory. Each run therefore gets a HOME of its own in ``build/xschem_home`` and
``--tcl 'set undo_type memory'``, and the step works with HOME pointing at an
empty folder, as in CI.

7. KLayout LVS
--------------

Every cell must pass the kit's KLayout LVS deck alone. ``signoff`` holds the
cells to Magic and netgen instead, so ``make klayout-lvs`` runs
``scripts/klayout_lvs.py``, which calls the kit's ``run_lvs.py`` where it lies
under ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs``. It runs once for each
``[[cell]]`` of ``signoff/pixel_slice.toml``, on ``build/gds/CELL.gds`` against
the schematic that ``signoff`` uses for that cell, in a folder of its own
(``build/klayout_lvs/CELL``). ``JOBS`` cells run at once, 2 unless ``JOBS``
is given. The options are listed below.

====================================  ============================================
Option                                Reason
====================================  ============================================
``--topcell=CELL``                    the cell's own top, never a guess
``--run_mode=deep``                   each label names nets of its own cell only,
                                      and shorted dummies are kept on both sides
no ``--ignore_top_ports_mismatch``    every port must carry the schematic's name
====================================  ============================================

The deck reads a kit device only from its element line (``M`` for a MOS,
``C`` for a MIM capacitor) and reads an ``X`` line as the call of a
subcircuit. The netlists that ophlay writes call the kit's devices with ``X``
lines for netgen, and the deck takes each such call as an empty subcircuit,
which its own simplification then removes together with the top circuit. The
reference side of the lvsdb is then empty and the run fails. The check
therefore writes ``CELL_reference.spice`` into the run folder, in which every
``X`` call of a kit device is turned into the element line that the deck's own
device table gives. The committed netlists keep their form.

In the deck's default flat mode, every label of a subcell joins the name of the
net it lies on in the top cell. The D, G and S labels that the kit's Magic
generator draws into each unit made the mirror's ports read ``D1|G|S``, and
the strict port check failed. The units are therefore drawn without those
labels (``doports 0``), which renamed every unit cell, and the mirrors and
pairs now pass in either mode. Flat mode also joins the labels of a placed
block (``BOT|C`` in ``cint``), and it drops a layout device whose terminals all
lie on one net while the schematic keeps it, as with the edge dummies of the
capacitor banks. The check runs in deep mode, which has neither effect.

A run passes only where the deck's log reads ``Congratulations! Netlists
match.``, because ``run_lvs.py`` exits 0 on a mismatch. The verdicts are
listed below. The run ends with the line
``klayout lvs: N passed, N failed, N pending`` and fails on any ``FAIL``.

===========  =================================================================
Verdict      Meaning
===========  =================================================================
``PASS``     the deck matched the cell
``FAIL``     a mismatch, which is described from the lvsdb, or a missing or
             unreadable GDS, schematic, configuration, pending list or deck, an
             ``X`` call of an undefined subcircuit, an element that is no kit
             device, an error or time-out of the deck, or a log with no verdict
``PENDING``  the cell failed and has a row ``klayout_lvs:CELL`` in
             ``signoff/pending``, because the reason lies in the deck
===========  =================================================================

A pending row under a cell that passes, or one that names no listed cell, is a
failure. In the first run, at commit ffee0c8 with 38 cells, the discharge
source was pending, because the deck compares shorted dummies and its xschem
schematic left them out (netgen drops them). Its schematic now shows them, and
no cell is pending. The figures below come from one run of ``make
klayout-lvs`` at commit abd1123, with the 40 cells of that commit, on this
project's eight-core machine.

=====================================  ============
Quantity                               Value
=====================================  ============
cells passed                           40
cells pending                          0
cells failed                           0
=====================================  ============

The first run took 43.0 s for 38 cells, eight at once.
