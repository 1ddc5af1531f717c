.. ------------------------------------------------------------------------------
.. integrator_coupling_settling.rst : settling of the drawn integrator
.. ------------------------------------------------------------------------------

Settling of the drawn integrator
================================

The schematic without its estimated wire loads settles to 0.0158 % (`signoff sim signoff/integrator.toml settling --corner slow --at temp=-40 --schematic`). The first drawing with Metal4 columns beside the rows gave 0.644 % on its extracted netlist at the same corner. The error is a slow drift of the differential output through both long phases, of about the same size at -40 and 85 C, so it is not leakage.

The cause was coupling between neighbouring tracks. With the tracks of each channel sorted by name, cmfb lay beside outn and xcm.rtp, and the Miller node o1n beside cmfb, with no such neighbour on the other half of each pair. Common-mode movement then reached one side of the differential path only. The extracted netlist of the next drawing (tracks of each pair mirrored about the single nets) gave 0.261 %, and the same netlist with every coupling capacitance moved to avss gave 0.043 %. Both runs were at slow and -40 C.

The tracks of each channel are now ordered p nets, single nets, then n nets in reverse, with an avss track between every two tracks, and the CMFB switches sit in their own rows beside the capacitor arrays. The extracted cell then settles to 0.112 % at -40 C and 0.117 % at 85 C (slow, `signoff sim signoff/integrator.toml settling`), against 0.306 % and 0.298 % before the avss tracks. That is still above the specification's 0.1 %. The remaining couplings sit on the Metal4 columns, which run up to 2.4 um apart beside each other over the height of the cell, and on the stubs.

Two more drawings were tried, each extracted and run with `signoff sim signoff/integrator.toml settling --corner slow` at both temperature ends, and neither was kept:

- An avss Metal4 shield halfway between every two neighbouring columns, tied to the avss tracks that it crosses, with each channel's avss tracks drawn as long as its longest track: 0.207 % at -40 C and 0.205 % at 85 C. The couplings between the halves of each pair and other signal nets fell below 1 fF, but the Miller nodes now saw 191 fF and 169 fF to avss.
- The same shields with the two halves of each pair (nets named ...p and ...n) in neighbouring columns of one length: 0.286 % and 0.276 %, stage 1 at the end of phase 2. The Miller nodes saw 174 fF and 177 fF to avss; stage 5 improved to 0.058 % and 0.072 %.

The third drawing's placement and routing are kept. Its switches and op-amp were then redrawn with fewer, wider fingers, because Magic writes each finger as a device and the whole sign-off no longer fitted CI's time (signoff_time_with_extracted_integrator.rst). That sixth drawing settles to 0.191 % at -40 C and 0.182 % at 85 C (slow, `signoff sim signoff/araleap.toml settling`), stage 5 at the end of phase 2 and stage 1 at the end of phase 1. The best figure so far, 0.112 % and 0.117 %, belongs to the third drawing with its narrow fingers.

To find which couplings matter, the extracted netlist of the third drawing (from the clean-clone sign-off run, slow, -40 C) was copied and run by hand in ngspice with the couplings of chosen pairs replaced by the mean of each coupling and its mirror image (outp with outn, vgp with vgn and so on). The settling error, signed as the output at the normal phase end less the output at the end of the long phase, in % of the step:

.. list-table::
   :header-rows: 1

   * - couplings made symmetric
     - stage 1, phase 2
     - stage 1, phase 1
     - stage 5, phase 2
     - stage 5, phase 1
   * - none (the drawn cell)
     - -0.016
     - +0.112
     - +0.107
     - +0.048
   * - every pair
     - -0.010
     - -0.002
     - -0.004
     - -0.001
   * - op-amp internal nodes
     - -0.081
     - +0.105
     - +0.090
     - +0.052
   * - summing nodes
     - -0.035
     - +0.120
     - +0.091
     - +0.050
   * - outputs and CMFB capacitor nodes
     - -0.020
     - -0.054
     - +0.104
     - -0.042
   * - switch nodes of the branches
     - +0.050
     - +0.161
     - +0.019
     - +0.082

With every pair symmetric, the extracted cell settles to 0.010 %, below the schematic's 0.014 %, so the capacitance of the wires alone costs nothing; the error is the sum of many small differences between the two halves, each group adding its own share, and the outputs with the CMFB capacitor nodes and the branch switch nodes add the most. Mending the largest couplings one by one moved the other shares, as the last two drawings show. What the symmetric runs point to is a cell drawn as two mirror halves, every wire of one half the mirror image of its twin in the other, with the common nets on the axis. That is a new drawing scheme and has not been tried.
