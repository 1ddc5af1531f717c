.. ------------------------------------------------------------------------------
.. one_transient_for_gain_and_agreement.rst : passband bench with two tones
.. ------------------------------------------------------------------------------

One transient for gain, power and the model's agreement
=======================================================

1 Passband bench
----------------

The passband bench is a command bench (benches/passband.py). It runs one whole-filter transient from EN with two tones of 100 mVpp differential each, at 300 kHz and 500 kHz, through 1 kOhm per side. The record holds the 80 end-of-phase-2 samples from 6.1 to 16.1 us, so both tones have whole cycles (3 and 5), and no product of the two up to the fifth order lands on either. The active power is averaged over the same record. The bench then runs the block benches and the real-number model at the same corner and compares the model's gain with the transistors' at both tones. The separate model_agreement bench and its deck are removed, so every corner now simulates two whole-filter transients (passband and stopband) in place of three.

The bench prints the figures below. Any failed simulation or reading stops it with a message and a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_db
     - transistors, 300 kHz
   * - power_mw
     - both supplies, averaged over the record
   * - agreement_db
     - model less transistors at 300 kHz, magnitude
   * - agreement_500k_db
     - the same at 500 kHz
   * - transistor_gain_500k_db
     - transistors, 500 kHz (record)
   * - model_gain_db, model_gain_500k_db, model_gain_580k_db
     - model at 300, 500 and 580 kHz (records)

The block figures of the model's parameters follow them, as printed by the model's own reader.

2 Phase interval beside the alias
---------------------------------

Stage 1 samples its input plates half a period apart, so the 7.6 MHz blocker's alias depends on the interval from each p1e fall to the next p2e fall (about 2.5 dB per ns). The stopband deck therefore saves v(xdut.p1e) and v(xdut.p2e) beside the output, and its post script prints the mean interval over the record as p1e_to_p2e_ns. Each phase is read at half its own high level, which is taken as the median over time of the part of the wave above mid-swing.

3 Runs
------

Each bench was run once at the typical corner with ``signoff sim``, with the extracted integrator. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Limit
   * - gain at 300 kHz
     - 0.0305 dB
     - 0 +/- 0.5 dB
   * - gain at 500 kHz
     - 0.1307 dB
     - record
   * - model at 300, 500 and 580 kHz
     - 0.0038, 0.0605, 0.1304 dB
     - record
   * - agreement at 300 kHz
     - 0.0268 dB
     - at most 0.3 dB
   * - agreement at 500 kHz
     - 0.0702 dB
     - at most 0.1 dB
   * - active power
     - 14.402 mW
     - at most 18 mW
   * - attenuation at 1.2 MHz below 200 kHz
     - 57.009 dB
     - at least 36 dB
   * - 7.6 MHz blocker at its 400 kHz alias
     - -19.36 dB
     - record
   * - p1e fall to p2e fall
     - 62.485 ns
     - record

The transient of the passband run finished, but its block benches stopped, because the op-amp deck in the tree already printed one gain per stage while the model's reader still expected one gain for all five. The block benches and the model were therefore run again on the same transient (its log and samples), twice. The first run used a copy of the tree that held the model's reader, model and block decks as committed, which read an op-amp gain of 97.22 dB and one settling error of 0.452 % for all five stages. Its model figures are those of the table above. The second ran later in the tree itself, once the per-stage reader was in place, and read every stage's gain (97.21 to 97.22 dB) and settling errors (0.0013 to 0.0025 %). The table below compares the two.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model as committed
     - Per-stage model
   * - model at 300, 500 and 580 kHz
     - 0.0038, 0.0605, 0.1304 dB
     - 0.0103, 0.0873, 0.1758 dB
   * - agreement at 300 kHz
     - 0.0268 dB
     - 0.0202 dB
   * - agreement at 500 kHz
     - 0.0702 dB
     - 0.0434 dB

The single-tone deck gave 0.010 dB at 300 kHz at typical in the clean-clone sign-off run of commit 81bba82. Part of the change comes from the start transient, which the record still holds 3.6 us after release. The committed model, with ideal parameters, released at 2.5 us and read over the same record, gives the errors below against its own steady-state gains.

.. list-table::
   :header-rows: 1

   * - Tones in the source
     - 300 kHz
     - 500 kHz
   * - 300 kHz alone
     - -0.011 dB
     -
   * - 300 and 500 kHz
     - +0.010 dB
     - +0.023 dB
   * - 500 kHz alone
     -
     - +0.049 dB

The model's own gains are read in steady state, after 400 clocks, so this start error is counted into both agreement figures. At 500 kHz it is about a quarter of the limit.

The interval at half level, 62.485 ns, is the same within 0.01 ns when read at 0.5 V or at 2.8 V, and every interval of the record lies within 62.48 to 62.49 ns. The alias of -19.36 dB therefore does not come from an interval 1.2 ns short of half a period.

The samples were checked on plots of CLK, p1e, p2e and the output around the first, middle and last sample of each record. Each sample lies 2 ns before the CLK fall that ends phase 2, after the output has settled and before the kick of the next phase.

4 CPU time
----------

The table below gives the CPU time of each part of the passband bench, as the bench measures it from its child processes. The transient's time is that of the first degraded copy of Sec. 5, which ran the bench through in one piece (the second took 1341 s); the block decks and the model are from the runs of Sec. 3.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU time
   * - transistor transient, 16.1 us
     - 1546 s
   * - block decks (capacitors, op-amp, settling), model as committed
     - 52.0 s
   * - block decks, per-stage model
     - 254.4 s
   * - model in Icarus
     - 0.9 s

The stopband run took 1436 CPU-seconds and 24.0 minutes of wall time, and the first passband run 25.4 minutes, with five to seven simulations sharing eight cores.

5 Degraded copies
-----------------

Two deliberate capacitor errors were each applied by a patch under tests/degraded/ to a copy of the tree, rebuilt with ``make all``, and run with the passband and stopband benches at the typical corner. Both patches change the generated arrays only (python/araleap/capacitors.py), so the model reads the same error through its capacitor deck. Both copies hold the model and its block decks as committed. The first halves the array from stage 2 into stage 3 (cap3_from2, 14 to 7 units), which is one ratio to stage 3's integrating capacitor. The ideal sampled response of that copy gives -4.05 dB at 300 kHz and 37.3 dB of attenuation, and no other single halved ratio takes the attenuation lower in the ideal response. The second therefore halves stage 2's integrating capacitor (cap2_int, 35 to 17 units), which about doubles both of its ratios and gives -0.21 dB and 32.3 dB in the ideal response.

The table below gives the figures of both copies.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - cap3_from2 halved
     - cap2_int halved
   * - gain at 300 kHz
     - 0 +/- 0.5 dB
     - -4.041 dB (fails by 3.54 dB)
     - -0.207 dB (passes by 0.29 dB)
   * - attenuation at 1.2 MHz
     - at least 36 dB
     - 37.21 dB (passes by 1.21 dB)
     - 32.35 dB (fails by 3.65 dB)
   * - agreement at 300 kHz
     - at most 0.3 dB
     - 0.020 dB
     - 0.013 dB
   * - agreement at 500 kHz
     - at most 0.1 dB
     - 0.071 dB
     - 0.045 dB
   * - gain at 500 kHz, transistors and model
     - record
     - -4.935 dB, -5.006 dB
     - -0.431 dB, -0.476 dB
   * - active power
     - at most 18 mW
     - 14.402 mW
     - 14.402 mW
   * - alias, p1e fall to p2e fall
     - record
     - -23.81 dB, 62.484 ns
     - -19.33 dB, 62.485 ns

Neither copy fails both rows. The copy with cap3_from2 halved fails the gain and leaves the attenuation 1.21 dB above its limit. The copy with cap2_int halved fails the attenuation and leaves the gain 0.29 dB inside its band. In both copies the model follows the transistors within 0.02 dB at 300 kHz and 0.071 dB at 500 kHz, so the agreement rows pass, as they should for an error that the model is given.

6 Not run
---------

The slow and fast corners were not run, nor a sign-off run. The passband bench was not run in one piece with the per-stage model, whose figures come from its block benches and model run on the transient of Sec. 3.
