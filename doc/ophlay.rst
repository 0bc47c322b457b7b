ophlay layout primitives
========================

1. Design
---------

ophlay is loaded in Magic after the kit's ``ihp-sg13g2.magicrc`` with
``package require ophlay``. Each primitive is a proc in namespace ``ophlay``
with named options. A call draws one cell with unit devices from the kit's
generators (``sg13_hv_nmos`` and ``sg13_hv_pmos``, one finger each), writes three
files and returns the cell's name. Every option is checked before anything is
drawn, so a refused call writes no file and leaves the files of earlier calls as
they were.

The files of one call are listed below. The build folder is ``build`` unless
the environment variable ``OPHLAY_BUILD`` names another.

=============================  ==================================================
File                           Contents
=============================  ==================================================
``build/mag/CELL.mag``         layout, ports labelled on metal in the top cell
``build/gds/CELL.gds``         the same layout as Magic writes it, for the check
``build/spice/CELL.spice``     ``.subckt CELL ports``, one line a branch
``build/manifest/CELL.json``   the call, pins, rings and the position of every
                               dummy
=============================  ==================================================

Port numbers in the ``.mag`` file follow the order of the ``.subckt`` line.
Magic's random seed is fixed and every timestamp is written as 1, so the same
call gives identical ``.mag`` and ``.spice`` files.

2. Current mirror
-----------------

``ophlay::mirror`` draws a ratioed mirror of unit devices with a common gate and
a common source. Its options are listed below.

=============  ==========================  =====================================
Option         Values                      Default
=============  ==========================  =====================================
``-dev``       sg13_hv_nmos, sg13_hv_pmos  required
``-w``         0.30 to 10 um, 5 nm grid    required
``-l``         0.45 (NMOS) or 0.40 (PMOS)  required
               to 10 um, 5 nm grid
``-ratio``     A:B[:C...], 2 to 8          1:1
               branches, 64 units at most
``-dummies``   0 to 4 at each row end      0
``-ring``      psub (NMOS), ntap (PMOS),   none
               none
``-diode``     1 ties the first branch's   1
               drain to the gates
``-name``      cell name                   derived from the options
=============  ==========================  =====================================

The units are placed so that every branch has its centroid at the array
centre. One row is used when at most one branch has an odd unit count, and that
branch takes the centre (1:4 gives ``BBABB``). Otherwise every count is doubled
and a second row holds the first turned by 180 degrees, so 1:1 becomes a
cross-coupled quad of two units a branch. The manifest records the rows and the
units of each branch.

Sources and drains are strapped on Metal2 to Metal3 tracks beside each row, one
for the sources and one for each branch's drain. The gates are joined on a
Metal3 strip through Via2. Dummies sit at both ends of every row with their
gate, source and drain on the source track. With ``-ring`` the array is drawn as
``NAME_core`` and wrapped by ``ophlay::ring``.

The mirror's ports are listed below.

======  =====================================================================
Port    Function
======  =====================================================================
D1      drain of the first branch, tied to the gates with ``-diode 1``
D2...   drains of the other branches, in ratio order
G       common gate, only with ``-diode 0``
S       common source, dummies included
B       ring net and bulk, only on a ringed cell
======  =====================================================================

3. Tap ring
-----------

``ophlay::ring -type psub|ntap -around CELL [-name NAME]`` draws a new cell that
holds CELL inside one closed loop of tap diffusion, 0.36 um wide, with a line of
contacts and Metal1 over its whole length. The loop lies 0.6 um outside CELL.
An ntap ring sits in an n-well that also covers the whole of CELL, so the wells
of its PMOS devices join it. CELL's ports are labelled again in the new cell and
the ring net ``B`` is added last. The default name is ``CELL_psub`` or
``CELL_ntap``.

A ring is refused around a cell that ophlay did not build, an ntap ring around
NMOS devices, and a psub ring around PMOS devices, whose wells it would leave
untied.

4. Layout check
---------------

Extraction cannot see a ring or a dummy, so ``make layout-check`` reads every
manifest and the GDS beside it with KLayout's ``klayout.db``. A cell fails where
a ring is not one closed loop of tap diffusion with contacts and Metal1 that
encloses every device, where a ring is of the wrong type, where a row end holds
fewer dummies than asked for at their recorded positions, or where a dummy gate
is not on its tie net. A missing GDS, a manifest that does not parse or a
missing layer is a failure.

5. Limits
---------

A mirror without a ring has no substrate or well tie and breaks the kit's
latch-up rules (LU.a and LU.b) on its own. Only ringed cells are listed for
sign-off, and a bare mirror is meant to sit inside a larger cell's ties.
