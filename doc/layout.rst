Drawn core
==========

cutloss_ih_core is drawn by one Magic Tcl script, layout/cutloss_ih_core.tcl,
from the kit's device generators (``make layout``, written to build/layout/ and
never committed). The signal and DAC Gm devices alternate ABBA in each row, Cs
and Cdac form a cross-coupled quad inside a ring of dummies, and Ci is four
16 um by 16 um units a side in a common-centroid array. signoff/cutloss_core.toml
(kind analog) holds the core to zero DRC errors, an LVS match and the row
core_cm_stability on its C-only extraction, with the planted layout fault
tests/faults/ci_unit_on_other_side.patch (one Ci unit wired to the other side),
which lvs catches. signoff/cutloss.toml gives the core its layout, so every row
there simulates the extracted core. The core is 94.3 um by 71.2 um (6710 um2,
signoff's cutloss_ih_core.area_um2) against a budget of 3000 um2, which stays
on the pending list. doc/core_layout.png was made by
``make layout`` and then ``$PYTHON_EXE layout/core_png.py build/layout/cutloss_ih_core.gds doc/core_layout.png 900``.
