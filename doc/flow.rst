Flow
====

1. Design
---------

Every layout, netlist and manifest is built from the scripts in ``cells/`` by
one Magic run (``make slice``), into ``build/``. ``make test`` then runs the
package tests in Magic, the layout-check tests in pytest, the layout check on
every manifest and ``signoff run signoff/pixel_slice.toml`` whole, prints
``signoff/pending`` and ends with the count of unit tests. ``.ci/run`` installs
the packages it needs and calls ``make test``.

The targets are listed below.

=========================  =====================================================
Target                     Does
=========================  =====================================================
``make slice``             builds every cell script into ``build/``
``make layout-check``      checks every ring and dummy against its manifest
``make test``              all of the above, the unit tests and the sign-off
``make flow-timing``       one mirror call against one bare unit device
``make netlists``          not built yet, exits non-zero
``make cace``              not built yet, exits non-zero
``make mc``                not built yet, exits non-zero
=========================  =====================================================

2. Run times
------------

The times below were taken on this project's eight-core machine on 2026-12-19,
at commit 252f942, with the 15 cell scripts of that commit. Build and sign-off
times are medians of three whole-process runs.

=====================================================  ============
Run                                                    Wall time
=====================================================  ============
``make slice`` (15 cell scripts, 30 cells)             2.1 s
``signoff run signoff/pixel_slice.toml``               18.8 s
=====================================================  ============

The sign-off spends most of its time in the kit's KLayout DRC deck.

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

4. Continuous integration
-------------------------

CI must end within 60 minutes on a two-core machine. The whole ``.ci/run`` on a
clean clone of commit 252f942, with an empty HOME and installs included, took
the time below in one run. A two-core machine has not been timed.

=====================================================  ============
Run                                                    Wall time
=====================================================  ============
``.ci/run``, eight cores                               38 s
=====================================================  ============
