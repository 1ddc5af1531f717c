.. ------------------------------------------------------------------------------
.. settling_read_before_the_edge.rst : settling read off the clock edge
.. ------------------------------------------------------------------------------

Settling read before the clock edge
===================================

1 Failure
---------

The settling deck read the settled outputs of its long phases, and the output before the step, at the half-supply crossing of the falling early phase. At that instant the edge has already started to kick every output. Its common-mode kick is tens of millivolts, and the small differences between the two halves of the drawn cell turn part of it differential. The deck took that part for settling error and printed 0.191 % (stage 5, phase 2) at slow and -40 C on the extracted integrator, against a limit of 0.1 %.

Six drawings of the integrator were tried against that figure (integrator_coupling_settling.rst). Each moved the couplings between the halves of a pair, so each moved the differential part of the kick, and none could remove it, because the kick is the charge that the falling clock lines put onto the cell and the read sat inside it. The drawings were judged by the kick and not by the settling.

2 Fix
-----

Every output is now read 1 ns before the early phase leaves its rail, taken as 95 % of its high level. The end of a normal phase inside a long phase, where no edge falls, is read at the same offset from the phase's opening as in the normal phase before it. The half-supply crossings are kept for the phase widths only, and the kick (output at the half-supply fall less the output at the read) is printed beside each error as a record.

The read is python/araleap/settling.py, which the filter's settling deck, the integrator's own settling deck and the model's settling deck share. tests/test_settling.py runs it on a synthetic waveform with known errors in both phases and a kick on every edge. The known errors are found within 5 %, in both orders and for a falling step, and a read at the half-supply crossing misses them by more than half.

Plots of both outputs around each of the five read instants (slow, -40 C) show every read on the flat top of its phase, about 0.8 ns before the first movement of the edge.

3 Runs
------

Each run is ``signoff sim`` on the extracted integrator at slow (3.0 V).

.. list-table::
   :header-rows: 1

   * - Run
     - -40 C
     - 85 C
     - Worst case
   * - signoff/araleap.toml settling, reltol 1e-5
     - 0.001245 %
     - 0.001065 %
     - stage 1, phase 2
   * - the same at -40 C, reltol 1e-4
     - 0.001245 %
     -
     - stage 1, phase 2
   * - the same at -40 C, reltol 5e-6
     - 0.001240 %
     -
     - stage 1, phase 2
   * - signoff/integrator.toml settling (bench phases), reltol 1e-4
     - 0.000659 %
     - 0.000841 %
     - stage 1
   * - signoff/araleap.toml settling with tests/degraded/opamp_tail_one_unit.patch, reltol 1e-5
     - 0.402 % (fails)
     -
     - stage 1, phase 2

Halving reltol from 1e-5 to 5e-6 moved the figure by 0.000005 %, and loosening it to 1e-4 moved no figure in its printed digits, against a tenth of the margin of about 0.01 %. The deck now runs at 1e-4 (10.5 against 17 minutes of wall time on a shared machine). It was later loosened to 1e-3 to shorten CI: a copy of the slow, -40 C run of the clean-clone run of 11e69e7 at 1e-3 read 0.001254 % against 0.001245 % (3.5 minutes of CPU beside other simulations); the 85 C figure of the next clean-clone run is in the README. The edge kicks read 0.03 to 0.39 mV, differential, against steps of 141 and 198 mV.

The integrator's own deck (benches/blocks/integrator_settling.sp) drives the five integrators from bench phases with the clock generator's timing at slow and -40 C, and from bench bias currents of 20 uA each, so the drawn integrator is the only block of the filter in that run.
