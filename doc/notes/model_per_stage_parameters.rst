.. ------------------------------------------------------------------------------
.. model_per_stage_parameters.rst : per-stage gain and settling in the model
.. ------------------------------------------------------------------------------

Per-stage gain and settling in the real-number model
====================================================

1 What changed
--------------

The model's block benches read one op-amp gain and one settling error (stage 1, end of phase 2, read on the clock edge) and copied them into all five stages. The phase-1 error was not modelled (design review, R23). Now every stage has its own gain and its own error at both phase ends.

* benches/model_opamp.sp freezes all five integrators in phase 2, each with its own capacitors, its own bias line of one bias cell and the arrays that its output drives in the top cell as loads (stage 5 also with 1 pF per side at the pins). It prints opamp1_gain_db to opamp5_gain_db. The five stages are driven at once. At slow, driving one stage at a time gave the same five gains to eleven digits.
* benches/model_settling.sp runs all five stages from one clock generator and one bias cell. Every branch that takes a neighbour's output in the filter takes a 400 mVpp differential step through 1 kOhm per side instead, and all of a stage's branches face the same way so that their charges add. The couplings rest at VCM. Each output is loaded by the arrays that it drives. One long phase 2 (about 259 ns) is followed by one long phase 1, and the deck only writes its waveforms. python/araleap/model.py reads them with araleap.settling.errors, every output 1 ns before the early phase leaves its rail (R18). A stage must step by at least a quarter of its neighbour branches' ratios times 400 mV.
* model/araleap.sv has SETTLING1_PHASE2 to SETTLING5_PHASE1 in place of SETTLING1 to SETTLING5. With x* the settled output of a phase 2 and x the output at the end of the previous phase 2, a stage ends phase 2 at x* - e2 (x* - x), as before, and the following phase 1 at x1 = x* - e1 (x* - x). The switched branches take x1 as their y[n-1] term in the next phase-2 balance, including a stage's own damping branch. The integrating capacitor's hold term and the couplings keep x. A missing or out-of-range parameter still stops the run.
* python/araleap/model.py reads all three decks' outputs in read_blocks(network, capacitors_log, opamp_log, waves), which tests can call without ngspice. block_parameters keeps its signature. print_blocks prints each stage's gain, both errors, its step and both edge kicks. Each deck's log now ends with the CPU time of its ngspice run.

The deck settles phase 2 fully before its long phase 1, so it cannot tell how much of a phase-2 shortfall phase 1 makes up. The model assumes that phase 1 makes up all of it and then falls short by e1. Under the other extreme, x1 = x - e1 (x* - x), the slow nominal ripple moves from 0.2161 to 0.2168 dB. With e1 = e2 the model is the earlier one, and the earlier run's 0.32 % in both gives its 0.18634 dB again. These three ripples come from the model's equations in the frequency domain (the reference of tests/test_model.py) with the built ratios and 92.9 dB.

2 Runs
------

Each run is ``signoff sim signoff/araleap.toml model_ripple`` on the extracted integrator, with fixed seeds and its own folder under build/dev/. Samples 0 means no mismatch. CPU times are the ngspice processes of the run's three decks.

.. list-table::
   :header-rows: 1

   * - Run
     - Figures
     - ripple_db
     - CPU (capacitors, op-amp, settling)
   * - slow, samples 0 (model_ripple_slow)
     - gains 92.893 to 92.918 dB; phase 2 0.0059 to 0.0080 %; phase 1 0.0030 to 0.0043 %; steps 121 to 189 mV; kicks 0.25 to 0.30 mV (end of phase 2), 0.010 to 0.216 mV (end of phase 1)
     - 0.21609 dB
     - 0.3, 62.2, 206.6 s
   * - typical, samples 0 (model_ripple_tt)
     - gains 97.212 to 97.218 dB; phase 2 0.0019 to 0.0025 %; phase 1 0.0013 to 0.0019 %; steps 121 to 189 mV; kicks 0.31 to 0.53 mV, 0.094 to 0.255 mV
     - 0.21695 dB
     - 0.4, 59.9, 238.2 s
   * - slow, samples 2 (model_ripple_slow_samples2)
     - gains 91.81 to 94.33 dB; phase 2 0.0059 to 0.0099 %; phase 1 0.0030 to 0.0045 %
     - 0.21704, 0.21779 dB
     - 0.4, 64.1, 206.4 s and 0.4, 45.3, 211.2 s
   * - slow, samples 0, the earlier decks (one gain, one edge-read error)
     - gain 92.904 dB, settling 0.32339 %
     - 0.18634 dB
     - not recorded

The per-stage figures at slow, samples 0, are below. Kicks are read at the half-supply fall that closes each long phase.

.. list-table::
   :header-rows: 1

   * - Stage
     - Gain
     - Phase 2
     - Phase 1
     - Step
     - Kicks
   * - 1
     - 92.904 dB
     - 0.005924 %
     - 0.002974 %
     - 188.98 mV
     - 0.283, 0.017 mV
   * - 2
     - 92.893 dB
     - 0.007996 %
     - 0.003743 %
     - 124.78 mV
     - 0.295, 0.216 mV
   * - 3
     - 92.916 dB
     - 0.007789 %
     - 0.004155 %
     - 130.93 mV
     - 0.252, 0.176 mV
   * - 4
     - 92.899 dB
     - 0.007494 %
     - 0.003650 %
     - 126.96 mV
     - 0.249, 0.174 mV
   * - 5
     - 92.918 dB
     - 0.007531 %
     - 0.004251 %
     - 121.10 mV
     - 0.287, 0.010 mV

Plots of every output around each read instant, at slow and typical, showed every read on the flat top of its phase, 1 ns before the early phase leaves its rail and before the kick.

With reltol halved to 5e-5 in benches/model_settling.sp (slow, samples 0, same header and cells, run outside signoff), every error moved by at most 0.000003 % and every step by at most 0.002 mV. The settling deck then took 238.1 s against 206.6 s.

The op-amp deck takes its operating point from a 12 us transient. With 100 ns steps in place of 10 ns there (slow, samples 0, model_ripple_slow_optran) every gain stayed the same to the printed 0.001 dB, and the deck took 20.3 s of CPU against 62.2 s, so the deck keeps 100 ns steps.

The settling deck runs at reltol 1e-3. Against 1e-4, on the same netlists at slow (samples 0, run by hand), every error moved by at most 0.00002 % and the deck took 106 s of CPU against 231 s. The ripple row runs these decks for each of its 20 samples, and its planted fault runs them again.

3 Warm-up
---------

The deck releases reset at 300 ns and steps three cycles after the start, so that it stays cheap. Copies of it with a longer warm-up, at slow and samples 0 and outside signoff, gave the errors below. A 1 us stretch was not tried.

.. list-table::
   :header-rows: 1

   * - Normal cycles, release
     - Phase 2, stages 1 to 5
     - Phase 1, stages 1 to 5
     - CPU
   * - 3, 300 ns (the deck)
     - 0.0059 to 0.0080 %
     - 0.0030 to 0.0043 %
     - 207 s
   * - 6, 600 ns
     - 0.0016 to 0.0029 %
     - 0.00035 to 0.00067 %
     - 295 s
   * - 9, 975 ns
     - 0.0010 to 0.0018 %
     - 0.00002 to 0.00005 %
     - 382 s
   * - 12, 1.2 us
     - 0.0007 to 0.0014 %
     - 0.00015 to 0.00033 %
     - 585 s

The phase-2 errors still fall at 12 cycles, and the phase-1 errors, a few parts in a million of the step, do not converge. The deck's figures are therefore high for a warmed filter. With the 12-cycle figures in place of the deck's, the model's slow nominal ripple moves from 0.2161 to 0.2169 dB, computed from the model's equations in the frequency domain. That is why the cheap deck was kept.

4 Not run
---------

The fast corner, the 20 samples of the ripple row, a reltol halving at another corner, and the settling deck with a 1 us stretch were not run. The ripple row of the README's results (Sec. 1) still holds the earlier decks' figures.
