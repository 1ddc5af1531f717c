.. ------------------------------------------------------------------------------
.. integrator_coupling_settling.rst : settling of the drawn integrator
.. ------------------------------------------------------------------------------

Settling of the drawn integrator
================================

The schematic without its estimated wire loads settles to 0.0158 % (`signoff sim signoff/integrator.toml settling --corner slow --at temp=-40 --schematic`). The first drawing with Metal4 columns beside the rows gave 0.644 % on its extracted netlist at the same corner. The error is a slow drift of the differential output through both long phases, of about the same size at -40 and 85 C, so it is not leakage.

The cause was coupling between neighbouring tracks. With the tracks of each channel sorted by name, cmfb lay beside outn and xcm.rtp, and the Miller node o1n beside cmfb, with no such neighbour on the other half of each pair. Common-mode movement then reached one side of the differential path only. The extracted netlist of the next drawing (tracks of each pair mirrored about the single nets) gave 0.261 %, and the same netlist with every coupling capacitance moved to avss gave 0.043 %. Both runs were at slow and -40 C.

The tracks of each channel are now ordered p nets, single nets, then n nets in reverse, with an avss track between every two tracks, and the CMFB switches sit in their own rows beside the capacitor arrays. The extracted cell then settles to 0.112 % at -40 C and 0.117 % at 85 C (slow, `signoff sim signoff/integrator.toml settling`), against 0.306 % and 0.298 % before the avss tracks. That is still above the specification's 0.1 %. The remaining couplings sit on the Metal4 columns, which run up to 2.4 um apart beside each other over the height of the cell, and on the stubs.
