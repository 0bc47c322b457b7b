ophlay layout primitives
========================

1. Design
---------

ophlay is loaded in Magic after the kit's ``ihp-sg13g2.magicrc`` with
``package require ophlay``. Each primitive is a proc in namespace ``ophlay``
with named options. A call draws one cell, writes four files and returns the
cell's name. Transistor arrays are built of unit devices from the kit's
generators (``sg13_hv_nmos`` and ``sg13_hv_pmos``, one finger each), and the
capacitor bank of unit ``cap_cmim`` capacitors drawn by ophlay itself. Every option is checked before anything is
drawn, so a refused call writes no file and leaves the files of earlier calls as
they were.

The files of one call are listed below. The ``.mag`` file of every unit device
that the cell places is saved beside the cell's own. The build folder is
``build`` unless the environment variable ``OPHLAY_BUILD`` names another.

=============================  ==================================================
File                           Contents
=============================  ==================================================
``build/mag/CELL.mag``         layout, ports labelled on metal in the top cell
``build/gds/CELL.gds``         the same layout as Magic writes it, for the check
``build/spice/CELL.spice``     ``.subckt CELL ports``, one line a branch or group
``build/manifest/CELL.json``   the call, pins, rings and the position of every
                               dummy
=============================  ==================================================

Port numbers in the ``.mag`` file follow the order of the ``.subckt`` line.
Magic's random seed is fixed and every timestamp is written as 1. Magic's GDS
writer fixes only the creation time, so the modification time of the library
and of every structure is then set to it in the written file. The same call
therefore gives identical ``.mag``, ``.gds``, ``.spice`` and manifest files.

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
two gate tracks. A second source track lies beyond DB, so that DB has a source
track on one side and DA on the other, as DA has. Every source stub runs down
to it with a Via2 on both source tracks, and the two drains then see the same
wiring capacitance (section 8). Dummies have gate, source and drain on the S
track, as in the mirror. The tracks are 0.3 um wide on a 0.6 um pitch. Their heights are given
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
S, second track         -(W/2 + 2.725)         Metal3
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

4. Capacitor bank
-----------------

``ophlay::capbank`` draws an array of unit ``cap_cmim`` capacitors whose top
plates form one or more groups and whose bottom plates share one common plate.
Each unit is a MIM of ``-w`` by ``-l`` on its own Metal5 plate, with a MIM
contact inset by 0.2 um and a TopMetal1 pad over it. The units are placed on a
sheet of Metal5 that joins every bottom plate, and the sheet is the common plate
``C``. Its options are listed below.

=============  ===========================  ====================================
Option         Values                       Default
=============  ===========================  ====================================
``-dev``       cap_cmim                     required
``-w``         1.14 to 1000 um, 5 nm grid   5
``-l``         1.14 to 1000 um, 5 nm grid   5
``-units``     1 to 64                      required
``-ratio``     a[:b...] summing to          one group of all units
               ``-units``, at most 6
               groups
``-centroid``  flag, no value               off
``-dummies``   edge or none                 none
``-name``      cell name                    derived from the options
=============  ===========================  ====================================

A unit must also hold between 1.3 um2 and 5625 um2 of MIM (the kit's MIM.f and
MIM.g rules), so a 1.14 um square is refused and 1.14 um by 1.145 um is the
smallest unit drawn.

The array has exactly ``-units`` places, in the most nearly square shape that
is never taller than wide (8 units give 4 by 2, 16 give 4 by 4). Without
``-centroid`` the groups fill the array in order, row by row from the bottom.
With it, a unit and its image turned by 180 degrees about the array centre
always belong to the same group, so every group has its centroid at the centre.
A group with an odd count then needs the centre place, which only an array of
odd size has, so a ratio with two or more odd groups is refused with
``-centroid`` (1:1:2:4 on 8 units, for example). The groups are interleaved
along the lower half of the array by the same spreading rule as the mirror.

With ``-dummies edge`` one ring of dummy units surrounds the array at the same
pitch. The top plate of each dummy is tied to the common plate by a TopVia1
placed just outside its MIM on the outer side of the array, so a dummy holds
no charge. The manifest records the MIM box of every dummy and the size of the
array, and the layout check looks for each of them.

The top plates are wired on TopMetal1. With one group the pads of neighbouring
units are joined across the gaps, and the units sit at the least pitch that
keeps the MIM spacing and the TopMetal1 spacing between unrelated pads. With
several groups a channel is left above each row of units. Every pad carries a
TopMetal1 stub up into the channel to a TopMetal2 track of its own group, and
each group's tracks end on a TopMetal1 bus right of the array, where its port
is labelled. The channel holds one track a group, so it costs about 4 um of
height for each group. The common plate is labelled on Metal5 at the lower left
corner of the sheet.

The ports are listed below.

======  =====================================================================
Port    Function
======  =====================================================================
T1...   top plate of each group, in ratio order, on TopMetal1
C       common bottom plate on Metal5, dummies included
======  =====================================================================

The netlist gives one ``cap_cmim`` line a group with its top plate first and
``m`` set to the group's unit count, and one line for the dummies with both
plates on ``C``.

5. Tap ring
-----------

``ophlay::ring -type psub|ntap -around CELL [-net NET] [-name NAME]`` draws a
new cell that holds CELL inside one closed loop of tap diffusion, 0.36 um wide,
with a line of contacts and Metal1 over its whole length. The loop lies 0.6 um
outside CELL. An ntap ring sits in an n-well that also covers the whole of
CELL, so the wells of its PMOS devices join it. CELL's ports are labelled again
in the new cell and the ring net, ``B`` unless ``-net`` names another, is added
last. The default name is ``CELL_psub`` or ``CELL_ntap``.

Where ``-net`` names a port that CELL already has, the ring joins that net
instead of adding a port. The port must lie on Metal1 within 1 um of CELL's
edge, and a straight Metal1 strap runs from it to the nearest side of the
ring. The discharge source uses this to make its psub ring the VSS net.

A ring is refused around a cell that ophlay did not build, an ntap ring around
NMOS devices, and a psub ring around PMOS devices, whose wells it would leave
untied. A block that ties its PMOS wells with its own ntap (section 6) may have
a psub ring, which then keeps 1 um from the block, because the well may reach
the block's edge and needs 0.62 um to the tap.

6. Blocks
---------

A cell script builds a block from cells that ophlay drew, unit devices of the
kit's generators and its own wiring, and writes the same four files as a
primitive. The procs are listed below, with sizes in um on the 5 nm grid.

=====================================================  ==============================================
Proc                                                   Does
=====================================================  ==============================================
``block_begin CELL``                                   starts a new, empty block
``block_place SUB INSTANCE X Y``                       places a built cell unturned and returns its
                                                       pins at their new places, name to
                                                       {layer x y}
``block_unit DEV W L INSTANCE X Y [ORIENT]``           places one unit device of the kit's generator
``block_tie TYPE NET X0 Y0 X1 Y1``                     draws a tap strip and records the tie
``block_device LINE``                                  adds one line, in the block's net names, to
                                                       the netlist it writes
``block_end PORTS PINS TEXT``                          labels the pins and writes the files
``unit_rows DEVICES X Y [OPTIONS]``                    places single unit devices in an NMOS row and
                                                       a PMOS row, one column each, with their nets
                                                       on Metal3 lines, and returns the lines' taps
``bus_route TAPS BUSES [EXTRA]``                       one Metal4 bus a net, fed by a Metal3 line
                                                       from each tap
``wire LAYER X0 Y0 X1 Y1 [WIDTH]``                     a straight wire between two centre points
``via_stack FROM TO X Y``                              cuts and pads from one metal to another
``cell_box CELL``                                      the bounding box of a built cell
``read_params PATH``                                   the ``.param`` lines of a SPICE file
=====================================================  ==============================================

The manifest of a block lists every placed cell with its offset, its box and
its own manifest, so that the layout check finds the dummies and rings of the
parts. The netlist that a block writes is the script's statement of its
circuit. LVS of a block holds the layout to its xschem schematic instead.

7. Layout check
---------------

Extraction cannot see a ring or a dummy, so ``make layout-check`` reads every
manifest and the GDS beside it with KLayout's ``klayout.db``. A cell fails where
a ring is not one closed, rectangular loop of tap diffusion with contacts and
Metal1 that encloses every device, where the contacts along a side leave a gap
of more than 1.5 times the contact pitch that the ring records (0.34 um, from
the kit's contact size and space), where a ring is of the wrong type, where
the drawn gates or MIM capacitors differ in number from those the manifests
record, where a row end holds fewer dummies than asked for at their recorded
positions, or where a dummy gate is not on its tie net. For a capacitor bank with edge dummies it fails where
the manifest records fewer or more dummy units than a ring around its array
needs, where a MIM is missing at a recorded box, where a dummy's top plate does
not reach the label ``C`` through Vmim, TopMetal1 and TopVia1, or where any
other MIM lies outside the ring. A missing GDS, a manifest that does not parse
or a missing layer is a failure. The check walks into the cells that a block
places, moves their recorded boxes by their offsets, holds a placed cell's
ring to the devices inside that cell alone, and takes a placed cell's tie net
and ring net from its own pin of that name, since the net carries the
block's name there. The devices of a placed cell are the gates inside its
box, and the MIM capacitors there only where the cell's manifests record
capacitors of its own, so that a capacitor of another cell may lie over it,
as the integration capacitor of the pixel lies over ``mant_comp``.

8. Limits
---------

A mirror without a ring has no substrate or well tie and breaks the kit's
latch-up rules (LU.a and LU.b) on its own. Only ringed mirrors are listed for
sign-off, and a bare mirror is meant to sit inside a larger cell's ties. A pair
is listed with or without its ring, since a bare pair has its own strip.

The wiring capacitance of a pair's drains and gates is listed below, as the
total of every extracted wiring capacitor on each net in fF, from one run of
``signoff extract`` on each cell at commit 4b7e69a. Before the second source
track was added, DA read 8.70 fF and DB 7.06 fF in the first cell, because DA
lay between two tracks and DB beside one.

=============================  ======  ======  ======  ======
Cell                           DA      DB      GA      GB
=============================  ======  ======  ======  ======
pair_p_w8_l1_ABBA_d1           8.93    8.93    6.23    6.20
pair_p_w4_l1_ABBA_d1_ntap      6.95    6.95    4.82    4.85
pair_n_w2_l2_ABBA_d1           7.61    7.60    6.24    6.33
=============================  ======  ======  ======  ======

The gates still differ by up to 1.4%, because GB lies next to the body-tie
strip or the ring and GA next to the units.

A bank with several groups pays for its channels in wiring. The figures below
are the extracted wiring capacitors of two built banks in fF, from one run of
``signoff extract`` on each cell at commit 4b7e69a, beside the MIM capacitance
of each group from the unit area and edge. The MIM value of a 4 um unit is
24.64 fF and of a 5 um unit 38.30 fF.

===========================================  =====  =======  =========  ==========
Cell and group                               Units  MIM fF   Wiring to  Wiring to
                                                             C, fF      groups, fF
===========================================  =====  =======  =========  ==========
capbank_w4_l4_n16_r2_2_4_8_centroid_edge T1  2      49.28    6.22       8.06
capbank_w4_l4_n16_r2_2_4_8_centroid_edge T2  2      49.28    5.25       9.33
capbank_w4_l4_n16_r2_2_4_8_centroid_edge T3  4      98.56    12.02      27.10
capbank_w4_l4_n16_r2_2_4_8_centroid_edge T4  8      197.12   31.44      25.29
capbank_w5_l5_n8_r1_1_2_4_edge T1            1      38.30    2.92       2.96
capbank_w5_l5_n8_r1_1_2_4_edge T2            1      38.30    2.84       4.82
capbank_w5_l5_n8_r1_1_2_4_edge T3            2      76.60    6.97       3.19
capbank_w5_l5_n8_r1_1_2_4_edge T4            4      153.20   16.68      0.15
===========================================  =====  =======  =========  ==========

The wiring to C adds 7.4% to 16% to a group's capacitance and does not scale
with its unit count, so the ratio of two groups is off by several percent at
these unit sizes. The coupling between groups comes mostly from neighbouring
TopMetal2 tracks in a channel. A bank whose ratio must hold to better than that
needs larger units, for which the channels cost relatively less. A bank of one
group has no channels and its wiring to C is 3.4% of its MIM capacitance
(Flow, section 5).
