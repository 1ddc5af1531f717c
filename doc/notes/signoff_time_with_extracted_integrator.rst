.. ------------------------------------------------------------------------------
.. signoff_time_with_extracted_integrator.rst : CI over its time limit
.. ------------------------------------------------------------------------------

CI over its time limit with the extracted integrator
====================================================

Once every deck simulated the extracted integrator, a clean-clone CI run took 9460 s here, and the project's CI stopped at its limit of 7200 s. The sign-off runs summed to about 1170 minutes.

Four causes were found:

- Magic writes each finger of a transistor as a device of its own. The drawn integrator held 246 transistors against the schematic's 98, and device evaluation dominates every run that holds the cell.
- The stability and noise decks take their operating point from a pseudo-transient, which ngspice repeats before each AC and noise analysis (5 and 22 times a run), and both stepped it finely.
- The whole-filter decks read every figure from 8.7 us after release, although only the stopband tones need that.
- signoff/integrator.toml ran the same two settling runs as signoff/araleap.toml.

The fixes, each with the run that shows what it moved:

.. list-table::
   :header-rows: 1

   * - Change
     - Time
     - Effect on figures
   * - Switches and op-amp drawn with fewer, wider fingers (tgate 6 um nmos and two 6 um pmos fingers, 8 um right-plate and reset switches, input pair 20 um, output stage and cascodes 12 um and 10 um), 154 transistors per integrator; DRC, LVS and extraction pass
     - 6 us copy of the slow passband deck, extracted: 479 CPU-seconds against 707
     - active power at slow 9.78 mW against 9.92 mW (output-stage current); stability at slow and -40 C: smallest differential margin 63.9 deg against 66.0, common-mode 67.1 against 67.9; THD -92.2 dB against -95.7 dB; settling at slow 0.191 % and 0.182 % against 0.112 % and 0.117 % (integrator_coupling_settling.rst)
   * - stability.sp: KLU, and 100 ns steps in its pseudo-transient instead of 10 ns
     - slow, -40 C, old drawing: 900 CPU-seconds (Sparse), 644 (KLU), 300 (KLU and 100 ns)
     - every margin equal within 0.001 deg
   * - noise.sp: 200 ns steps in its pseudo-transient instead of 50 ns
     - tt, old drawing: 633 CPU-seconds against 1136
     - every phase total equal to six digits
   * - passband and model_agreement read 6.1 to 16.1 us and stop there, not 11.1 to 21.1 us
     - 24 % less simulated time
     - gain moved by -0.009, -0.008 and -0.008 dB at slow, typical and fast (samples of the clean-clone run re-read); a tenth of the margin is 0.048 dB
   * - stopband reads 11.1 to 16.1 us and stops there; its blocker moved from 7.7 to 7.6 MHz, whose 400 kHz alias has whole cycles in 5 us
     - 24 % less simulated time
     - attenuation over 11.1 to 16.1 us against 11.1 to 21.1 us, read by a least-squares fit of the three tones to the samples of the clean-clone run: +0.03, +0.02 and +0.05 dB at slow, typical and fast; a tenth of the margin is 2.0 dB
   * - signoff/integrator.toml runs settling at slow and 85 C only; signoff/araleap.toml keeps both ends
     - one 25-minute run less
     - none

Three trials were not kept. Loosening trtol to 20 took 35 % off a 6 us copy of the slow passband deck, but the stopband deck then stopped at slow with "timestep too small" at 28.7 ns, during the supply ramp, and reltol 3e-3 with trtol 20 stopped the passband copy at 0.94 us. KLU was slower than Sparse on the settling deck (stopped after 40 minutes against 25), and it returns no .noise result. THD keeps its record from 17.1 us: from 11.1 us it read -69.1 dB against -95.7 dB, since the start transient leaks into the harmonic bins.

With these changes the clean-clone CI run of commit 81bba82 took 5200 s, and its sign-off runs summed to about 560 minutes. That is below CI's limit and still nearly three times the specification's aim of 30 minutes. The settling row got worse with the wider fingers, and it was already unmet; by the 6 us copy above, the narrow fingers of the third drawing would have taken the run past CI's limit.
