.. ------------------------------------------------------------------------------
.. wakeup_decks_reltol_and_settled_window.rst : cheaper wake-up decks
.. ------------------------------------------------------------------------------

Wake-up decks at reltol 1e-3 and a shorter settled window
=========================================================

1 Cause
-------

In the clean-clone sign-off run of 11e69e7 the three wakeup runs took 146 of the 758 run-minutes of signoff/araleap.toml, and wakeup_toggle, whose rows come after the specification's, started 51 minutes in and ran alone for its last 21 minutes. Both decks simulated the whole filter with the sequencer's standard cells at gear reltol 1e-4, about 5000 time points per microsecond (32985 rows for 6.5 us at slow), and ran on for 3.9 us after release so that the settled levels could be read 1.5 us after release over 16 periods.

2 Changes
---------

- Both decks run gear integration at reltol 1e-3, the whole-filter harness's own setting. Trapezoidal integration at 1e-3 had let the common mode wander by about 16 mV between periods (design note "Wake-up common mode read through numerical noise"); gear at 1e-3 does not, as the runs below show.
- python/araleap/wakeup.py takes the settled level from 8 ends of phase 2 starting 1 us after release, instead of 16 starting 1.5 us after. The decks stop at 4.8 us (wakeup) and 6.5 us (wakeup_toggle), 0.18 and 0.13 us after the last sample of the window.

3 Runs
------

The window was first tried on the records of the clean-clone run of 11e69e7 (reltol 1e-4), read again with the new window. Against the old window, no common-mode figure moved by more than 0.007 mV and no bias figure by more than 1e-6 %; the release is not affected. A window starting 0.5 us after release moved the slow figure by 0.44 mV, since the common mode is still rising there.

Each deck was then run with both changes, ``signoff sim signoff/araleap.toml wakeup --corner X`` and ``wakeup_toggle --corner slow``, on the schematic of the bias cell, clock generator, level shifters and standard cells with the integrator extracted, four runs side by side with other simulations on the machine:

.. list-table::
   :header-rows: 1

   * - Run
     - Release (us)
     - Common mode (mV)
     - Bias (%)
     - Rows written
     - Wall time
   * - wakeup tt, 11e69e7 (reltol 1e-4, 6.5 us)
     - 2.50279
     - 2.9217
     - 7.95e-6
     - 32067
     - 48.8 min (12 runs on 8 cores)
   * - wakeup tt, reltol 1e-3, 4.8 us
     - 2.50278
     - 2.9236
     - 8.60e-6
     - 9850
     - 6.9 min (about 7 runs)
   * - wakeup slow, 11e69e7
     - 2.50339
     - 4.8530
     - 2.02e-5
     - 32985
     - 50.1 min
   * - wakeup slow, reltol 1e-3, 4.8 us
     - 2.50337
     - 4.9428
     - 1.90e-5
     - 10018
     - 7.3 min
   * - wakeup fast, 11e69e7
     - 2.50228
     - 1.4238
     - 1.75e-6
     - 31467
     - 46.9 min
   * - wakeup fast, reltol 1e-3, 4.8 us
     - 2.50229
     - 1.4469
     - 2.15e-6
     - 9849
     - 6.6 min
   * - wakeup_toggle slow, 11e69e7 (8 us)
     - 2.50339
     - 4.8532
     - 2.00e-5
     - 40491
     - 32.8 min
   * - wakeup_toggle slow, reltol 1e-3, 6.5 us
     - 2.50338
     - 4.9259
     - 1.88e-5
     - 13453
     - 9.9 min

The largest move is 0.090 mV of the slow common mode, against a tenth of its margin of 0.51 mV (limit 10 mV). A copy of the slow deck at reltol 1e-3 over the old 6.5 us, run beside three other simulations, took 596 CPU-seconds for 13484 time points and read 4.951 mV with the old window. At the ends of phase 2 from 2 us to the end of the window, through the release, the common mode of each stage lies within 0.24 mV of the 1e-4 track (stage 2; stage 3, which sets the figure, within 0.11 mV).

4 What was not done
-------------------

The wakeup deck with reltol halved to 5e-4 stopped at slow with "timestep too small" at 69 ns, on the sequencer's output rst_d, before EN rises; the same stop was recorded for a 5e-4 copy with the clock through 50 Ohm (design note "Long decks stopped at the slow corner"). The tolerance of these decks therefore rests on the tenfold tightening to 1e-4 above, not on a halved run. Halved runs that finish remain open for the wake-up decks.
