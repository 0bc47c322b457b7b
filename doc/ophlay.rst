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

3. Matched pair
---------------

``ophlay::pair`` draws two matched transistors, A and B, with a common source,
as one row of unit devices of the same kit generators, pitch and dummies as the
mirror. Its options are listed below.

=============  ==========================  =====================================
Option         Values                      Default
=============  ==========================  =====================================
``-dev``       sg13_hv_nmos, sg13_hv_pmos  required
``-w``         0.30 to 10 um, 5 nm grid    required
``-l``         0.45 (NMOS) or 0.40 (PMOS)  required
               to 10 um, 5 nm grid
``-pattern``   2 to 32 letters A and B,    ABBA
               as many A as B
``-dummies``   0 to 4 at each row end      0
``-ring``      psub (NMOS), ntap (PMOS),   none
               none
``-name``      cell name                   derived from the options
=============  ==========================  =====================================

Each letter of ``-pattern`` is one unit, and the units are placed from left to
right exactly as written (ABBA, ABAB, BAAB, ABBAABBA). Lower case and any other
letter are refused. The default name is ``pair_p_w8_l1_ABBA_d1`` for a PMOS
pair of 8/1 units with one dummy at each end, with ``_psub`` or ``_ntap``
appended when a ring is asked for.

The wiring gives A and B the same length of Metal2 and of Metal3 on their
drains and on their gates. Every unit's source stub runs down on Metal2 to the
S track. Every drain stub, of A or of B, runs down to the level of the DB track
and has a Via2 only on the drain track of its side. Every gate pad carries a
Metal2 stub up to the level of the GB track, again with a Via2 only on the gate
track of its side. The two drain tracks have the same length, and so have the
two gate tracks. Dummies have gate, source and drain on the S track, as in the
mirror. The tracks are 0.3 um wide on a 0.6 um pitch. Their heights are given
below from the origin of the units, which the generator places 0.095 um above
the centre of the channel, with W the unit width.

======================  =====================  ===============
Track                   Centre (um)            Layer
======================  =====================  ===============
GB                      W/2 + 1.525            Metal3
GA                      W/2 + 0.925            Metal3
S                       -(W/2 + 0.925)         Metal3
DA                      -(W/2 + 1.525)         Metal3
DB                      -(W/2 + 2.125)         Metal3
body-tie strip          W/2 + 2.025 to         tap, Metal1
                        W/2 + 2.385
======================  =====================  ===============

A pair without a ring carries its own body tie, because the kit's latch-up
rules (LU.a and LU.b) need a well or substrate tie within 20 um of every
device. One straight strip of tap diffusion, 0.36 um wide with contacts and
Metal1, runs along the whole row beyond the GB track. It is a psub tap for NMOS,
and an ntap for PMOS, where one n-well covers the units and the strip. Its
Metal1 carries port B, and the manifest names its type under ``bulk``. The far
edge of a channel is then W + 2.12 um from the strip, inside the 20 um for
every width the models take. With ``-ring`` no strip is drawn. The row is drawn
as ``NAME_core`` and wrapped by ``ophlay::ring``, whose net B is the bulk.

The pair's ports are listed below in the order of the ``.subckt`` line and of
the port numbers in the ``.mag`` file. Each is labelled on metal in the top cell
at the right end of its track.

======  =====================================================================
Port    Function
======  =====================================================================
DA      drain of side A
DB      drain of side B
GA      gate of side A
GB      gate of side B
S       common source, dummies included
B       bulk, on the strip's Metal1 or on the ring
======  =====================================================================

The netlist holds one line for each side with ``m`` equal to its unit count and
one line for the dummies, all on bulk net B. The manifest records the pattern
as its one row, and the dummies' channel boxes in the mirror's form, so the
layout check treats both primitives alike.

4. Tap ring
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

5. Layout check
---------------

Extraction cannot see a ring or a dummy, so ``make layout-check`` reads every
manifest and the GDS beside it with KLayout's ``klayout.db``. A cell fails where
a ring is not one closed loop of tap diffusion with contacts and Metal1 that
encloses every device, where a ring is of the wrong type, where a row end holds
fewer dummies than asked for at their recorded positions, or where a dummy gate
is not on its tie net. A missing GDS, a manifest that does not parse or a
missing layer is a failure.

6. Limits
---------

A mirror without a ring has no substrate or well tie and breaks the kit's
latch-up rules (LU.a and LU.b) on its own. Only ringed mirrors are listed for
sign-off, and a bare mirror is meant to sit inside a larger cell's ties. A pair
is listed with or without its ring, since a bare pair has its own strip.

The equal metal of a pair does not give equal capacitance. DA lies between the
S and DB tracks while DB has no track beyond it, so DA couples more to S. The
figures below come from one run of ``signoff extract`` on three built cells
and are the total wiring capacitance of each net in fF.

=============================  ======  ======  ======  ======
Cell                           DA      DB      GA      GB
=============================  ======  ======  ======  ======
pair_p_w8_l1_ABBA_d1           8.70    7.06    6.23    6.20
pair_p_w4_l1_ABBA_d1_ntap      6.73    5.11    4.82    4.85
pair_n_w2_l2_ABBA_d1           7.38    5.06    6.23    6.33
=============================  ======  ======  ======  ======

In the first cell DA exceeds DB by 1.64 fF, and their coupling to S alone
differs by 2.01 fF (5.18 fF against 3.17 fF). The gates differ by less than
2%.
