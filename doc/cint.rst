Integration capacitor
=====================

1. Design
---------

``cint`` is the slice's integration capacitor. It is one group of 16 square
``cap_cmim`` units from ``ophlay::capbank``, whose top plates are joined on
TopMetal1 and whose bottom plates share one Metal5 sheet. The unit count and
side come from the sizing study (Sizing study, section 3.3), which writes them
to ``benches/params.spice``. The cell script ``cells/cint.tcl`` and the
schematic ``xschem/cint.sch`` both carry them, and a unit test holds the
schematic's literal sizes to the parameter file, because LVS reads no
parameters.

The capacitor has no edge dummies. Its value matters only to the exponent
boundaries and the full-scale discharge time, which the sizing study places
with a 10% margin for the MIM corners, and no ratio rests on it.

2. Ports
--------

The ports are listed below in the order of the symbol and the ``.subckt``
line.

=====  =====================================================================
Port   Function
=====  =====================================================================
TOP    top plates on TopMetal1, the integration node in the slice
BOT    common bottom plate on Metal5, tied to VSS in the slice
=====  =====================================================================

3. Figures
----------

The figures below come from ``make sizing`` at commit bc83182 (the value) and
from ``signoff run signoff/pixel_slice.toml`` at commit 2061037 (area and
wiring). The MIM value is from the kit's 1.5 fF/um2 and 0.04 fF/um of edge.

==============================  ==============
Quantity                        Value
==============================  ==============
units                           16
unit side                       15.89 um
MIM capacitance                 6100.5 fF
extracted wiring capacitance    82.6 fF
area                            4690 um2
==============================  ==============

The wiring capacitance is signoff's total for the cell. ``signoff extract``
at the same commit splits it into 30.2 fF from TOP to BOT, 11.5 fF from TOP
to the substrate and 41.0 fF from BOT to the substrate. With BOT on VSS in the
slice, the first two add 41.7 fF (0.7%) to the integration node.
