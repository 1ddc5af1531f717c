.. ------------------------------------------------------------------------------
.. extraction_stall_over_gates.rst : Magic stalled on Metal4 over transistors
.. ------------------------------------------------------------------------------

Magic stalled on Metal4 over transistors
========================================

The first drawing of the integrator ran every Metal4 column at the right of all rows. The tracks then ran across the whole cell, and the extracted netlist (`signoff run signoff/integrator.toml --only drc,lvs,pex`) gave 122 fF on vgp, 253 fF on outp and 223 fF on the Miller node o1p, against the 20 fF and 40 fF that the schematic's estimated wire loads had assumed.

The columns were then moved next to the stubs of their own nets, where some crossed gates and diffusions. The extraction that followed did not end within 12 minutes. Magic's extract file held one coupling capacitance of inf and one of -751 aF, both between a Metal4 column and a transistor's gate or diffusion, and ext2spice stalls while writing the infinite value. With coupling capacitance left out, the same layout extracted in under a second.

layout/integrator.py now keeps every Metal4 column off the row outlines, so a column sits beside the rows that it joins, left or right. The extraction takes seconds again, with no negative or infinite value, and at that stage of the drawing gave 37 fF on vgp, 138 fF on outp and 163 fF on o1p.
