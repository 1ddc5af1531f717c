.. ------------------------------------------------------------------------------
.. signoff_time_within_an_hour.rst : CI brought under an hour
.. ------------------------------------------------------------------------------

CI brought under an hour
========================

1 Cause
-------

The clean-clone CI run of 11e69e7 took 5534 s: 4982 s for the spec check of signoff/araleap.toml and 490 s for its planted faults. Its run folders held 758 run-minutes. The three wakeup runs held 146 of them, and wakeup_toggle, whose rows come after the specification's and so start last, began 51 minutes in and ran alone for its last 21 minutes. Every other run had ended 62 minutes in. The design note "Wake-up decks at reltol 1e-3 and a shorter settled window" holds the wake-up part.

The machine's eight cores do not give eight times one core's speed. Eight copies of the model's settling deck, started together, took 87 to 99 s each against 71 s alone, and twelve took 152 to 166 s of wall time and 102 to 109 CPU-seconds each. A run's CPU time is therefore about a quarter to a half higher in CI than alone, and the figures below are CPU times read in CI.

2 Changes
---------

.. list-table::
   :header-rows: 1

   * - Change
     - Run that shows its effect
     - Effect on figures
   * - wakeup and wakeup_toggle at gear reltol 1e-3, settled window 1 us after release over 8 periods, records of 4.8 and 6.5 us
     - ``signoff sim`` of both decks at their corners (design note above)
     - common mode moved by at most 0.090 mV (a tenth of the margin is 0.51 mV); release and bias unchanged in their printed digits
   * - clockgen at reltol 1e-3 instead of 1e-4; the deck no longer prints its current with EN low
     - copies of the fast run and of fast sample 6 of the run of 11e69e7: 57 against 119 CPU-seconds
     - every timing figure moved by at most 16 ps, the narrowest gap by 13 ps (a tenth of its margin is 43 ps); the current with EN low is a capacitive current at the nA level, which moved from 1.7 to 1.5 nA and from 0.2 to 6.8 nA
   * - settling (whole filter) at reltol 1e-3 instead of 1e-4
     - copy of the slow, -40 C run: 210 CPU-seconds beside other simulations
     - 0.001254 % against 0.001245 % (a tenth of the margin is about 0.01 %)
   * - noise: operating-point transient of 8 us in 400 ns steps instead of 20 us in 200 ns
     - copies of the typical run: 4.4 against 5.4 minutes on a shared machine
     - output noise 188.600 against 188.586 uVrms (a tenth of the margin is 7.9 uVrms)
   * - thd reads 16.1 to 26.1 us and stops there, instead of 17.1 to 27.1 us
     - the record of the run of 11e69e7, read again
     - -92.14 against -92.15 dB; from 15.1 us it would read -90.88 dB
   * - noise at ten points a decade instead of twenty
     - copy of the slow run of b2222e2: 348 against 438 CPU-seconds
     - output noise 155.524 against 155.814 uVrms (a tenth of the margin is 14 uVrms)
   * - stability: operating-point transient of 12 us instead of 15 us, still in 100 ns steps
     - copy of the slow, -40 C run of b2222e2
     - no margin moved by more than 0.099 deg (a tenth of the smallest margin is 1.1 deg)
   * - settling of signoff/integrator.toml at reltol 1e-3 instead of 1e-4
     - copy of its slow, 85 C run of b2222e2: 197 CPU-seconds alone
     - 0.000849 % against 0.000841 %

3 Trials not kept
-----------------

- stability with 300 ns steps in its operating-point transient: a copy of the slow, -40 C run took 2.4 instead of 2.7 minutes and moved no margin by more than 0.0005 deg, but in the clean-clone run of ca56e22 the typical, -40 C run stopped with "timestep too small" at stage 2's bias. With 8 us in 400 ns steps six of the twelve cases had no common-mode margin.
- model_settling with a 150 ns stretch and 1 ns steps: 55 against 75 CPU-seconds at slow, sample 1, every error within 0.0004 % and the ripple within 0.00001 dB, but in the clean-clone run of ca56e22 sample 2 stopped with "timestep too small" at 12.7 ns (trouble at en). The ripple row then failed, and with it the planted fault that the ripple row must catch.
- model_settling without its tighter vntol and abstol: 81 CPU-seconds, no faster.
- model_opamp with 400 ns steps: 11.2 against 12.0 s, too little to matter.
- stopband read from 8.6 us: the attenuation moved from 57.0 to 58.0 dB at typical, since the start transient is still in the record. A tenth of the margin is 2 dB, but the record would then read a transient, so it stays at 11.1 us.
- THD read from an earlier start: the start transient decays by about 4 dB a microsecond and is still above the harmonics before 16 us.

4 Result
--------

The clean-clone CI run of ca56e22 took 3133 s, with the spec check in 2589 s, but two runs stopped (section 3) and signoff/araleap.toml failed. With both trials undone, the clean-clone CI run of b2222e2 passed (SIGNOFF PASS for both configurations) in 3864 s: 3190 s for the spec check and 610 s for the planted faults, which shared the machine with copies of decks for section 2. Its runs took about a quarter more CPU time than the same runs of ca56e22. The machine itself had slowed: the model's settling deck of section 1, alone on an otherwise idle machine, took 71 s before these runs and 118 s two hours later. The CI run of the commit after it, with the last three changes of section 2, is recorded in the README (Sec. 4).

5 Second round
--------------

The run of 5e97857 took 3857 s. thd, started first, ended 51 minutes into the spec check, and wakeup_toggle, whose rows follow the specification's and so start last, ended 53 minutes in. The planted faults took 572 s, almost all of it the ripple row's 20 samples at four at a time.

.. list-table::
   :header-rows: 1

   * - Change
     - Effect
   * - THD and stopband tones start after release with a smooth rise, and the gains are read by a Hann-weighted fit (design note "Tone onset and Hann-weighted reads")
     - thd stops at 23.1 us instead of 26.1 us and stopband at 14.1 us instead of 16.1 us
   * - the wakeup bench is a command (benches/wakeup.py) that also runs the toggled wake-up at slow, one deck after the other
     - the toggled wake-up starts with the first runs, and its three rows read the same figures (2.50338 us, 4.926 mV, 1.9e-05 % against 2.503 us, 4.93 mV, 2e-05 %)
   * - the model's op-amp deck runs beside its settling deck (model.run_decks), each ngspice reaped with its own CPU time
     - a ripple sample's wall time loses the op-amp deck's 10 to 20 s
   * - the wakeup command includes the kit's standard-cell SPICE for the sequencer itself, since signoff supplies it only to decks
     - the same cells as before (every sg13g2 subcircuit that signoff wrote for the deck bench is the kit's, compared text for text)

Trials not kept:

- the model's settling deck with a 100 ns stretch (and a stretched phase taken as one at least twice the normal width): 13 % fewer time points, the ripple within 0.000002 dB, but every settling error read up to a quarter lower, since the reference level is not yet settled at the end of the shorter phase. The errors are the model's parameters, so the stretch stays 200 ns.
- KLU for the model's settling deck: 162 against 109 CPU-seconds for Sparse, run beside each other.
- Trapezoidal integration for the THD deck (design note "Tone onset and Hann-weighted reads", Sec. 5).

The clean-clone CI run of 4cc0111 passed (SIGNOFF PASS for both configurations) in 2826 s: 2316 s for the spec check, which ended with thd, and 459 s for the planted faults. Its runs summed 334 CPU-minutes, on a machine faster than during the run of 5e97857 (README, Sec. 4).
