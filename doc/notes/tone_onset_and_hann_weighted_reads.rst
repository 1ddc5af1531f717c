.. ------------------------------------------------------------------------------
.. tone_onset_and_hann_weighted_reads.rst : start transient in the tone records
.. ------------------------------------------------------------------------------

Tone onset and Hann-weighted reads
==================================

1 Cause
-------

The whole-filter decks ran their tones from t = 0, while the sequencer holds the integrators in reset until about 2.6 us. At release the filter therefore starts from zero state with its input already at full amplitude: 100 kHz, 300 kHz and 500 kHz each stand near a peak of their sine at 2.6 us, which is close to the worst phase for a start. The ringing of the poles near the band edge that follows decays by about 5 dB a microsecond and was still in the records:

- THD. The residual of the clean-clone THD record of 5e97857 (typical corner), after the fundamental and its harmonics fitted over 16.1 to 26.1 us are taken out, lies at -18 dBc 1.1 us after release and falls to -85 dBc at 16.7 us. The filter's sampled-data model (model/araleap.sv with ideal ratios and infinite gain, fed a tone at the peak of its sine at release) gives the same residual within about 2 dB at every microsecond from release to 16 us, so the residual is the filter's linear start transient and not distortion. That is why the THD record had to start at 16.1 us, 13.5 us after release.
- Passband. The same model, fed 300 kHz and 500 kHz from t = 0 and released at 2.5 us, reads 0.021 dB and 0.111 dB from the 6.1 to 16.1 us record against 0.011 dB and 0.088 dB in steady state: the record read the gain 0.010 dB high at 300 kHz and 0.023 dB high at 500 kHz. The model's own gains are read in steady state, so this start error counted into both agreement figures.
- Stopband. With the tones from t = 0, the model read the attenuation 0.45 dB high from the 11.1 to 16.1 us record, and between 1.9 dB low and 1.4 dB high from records that start 1 to 2 us earlier.

The model's figures for the chosen onsets and reads are printed by ``make onset-study`` (python/araleap/onset.py). The THD residual above and the trials of Sec. 5 were computed with the same functions for other onsets, and that target does not repeat them.

2 Changes
---------

- benches/harness.sp: the three tones are behavioural sources that start at tone_on_s with zero phase and rise over tone_rise_s along the integral of a Blackman window, x - sin(2 pi x)/(1.68 pi) + sin(4 pi x)/(21 pi), whose first two derivatives are continuous. A deck that sets no onset keeps its tones from t = 0 at full amplitude, as before.
- thd: the tone starts at 2.75 us and rises over 6 us. In the model its start transient then lies below -108 dBc in the harmonic bins from 11.1 us. The record is 13.1 to 23.1 us, and the deck stops at 23.1 us instead of 26.1 us. Sec. 4 gives the reason why it does not start at 11.1 us.
- stopband: all three tones start at 2.75 us and rise over 4 us. The record is 9.1 to 14.1 us, and the deck stops at 14.1 us instead of 16.1 us.
- passband keeps its tones from t = 0 and its record of 6.1 to 16.1 us. The model showed no onset that shortens the error at 500 kHz, which lies just below the poles at the band edge and rings for the length of the record.
- python/araleap/measure.py: gains and attenuation are read by fitting every tone of the source together with a constant under a Hann weight (fitted_tones). The weight falls to zero at both ends of the record, so the ringing near the band edge leaks less into the tones. The joint fit keeps apart tones one bin apart (200 kHz and the 400 kHz alias of the stopband's blocker). The THD reading keeps the rectangular window, since its harmonics lie on whole bins and its record now starts after the transient. The model's own gains, read in steady state over 3200 periods, keep the rectangular window too. The response sweep (python/araleap/response.py) keeps the rectangular reading of the run that made the datasheet's sweep.

With the Hann-weighted fit the model reads the passband record's error as -0.0008 dB at 300 kHz and -0.0047 dB at 500 kHz, and the stopband record's, with the onset, within 0.1 dB from 9.1 us.

3 Readings of the clean-clone records of 5e97857
-------------------------------------------------

The saved passband and stopband samples of that run were read again with the fitted tones, the passband over its unchanged record:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain 300 kHz, rectangular / fitted
     - Gain 500 kHz, rectangular / fitted
     - Agreement 300 kHz, rectangular / fitted
     - Agreement 500 kHz, rectangular / fitted
   * - typical
     - 0.0305 / 0.0160 dB
     - 0.1307 / 0.0953 dB
     - 0.0202 / 0.0057 dB
     - 0.0434 / 0.0080 dB
   * - slow
     - 0.0372 / 0.0236 dB
     - 0.1377 / 0.1042 dB
     - 0.0273 / 0.0137 dB
     - 0.0511 / 0.0177 dB
   * - fast
     - 0.0297 / 0.0145 dB
     - 0.1312 / 0.0937 dB
     - 0.0196 / 0.0045 dB
     - 0.0441 / 0.0066 dB

Most of the earlier disagreement between the model and the transistors was therefore the record's start transient.

4 Runs with the new onset
-------------------------

Each run below is one ``signoff sim`` at its corner, with the extracted integrator, on copies of the tree whose decks differ only as stated. The halved runs set reltol 5e-4 in benches/harness.sp.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - As run
     - reltol halved
   * - stopband, typical
     - attenuation, alias, p1e-to-p2e interval
     - 56.886 dB, -19.361 dB, 62.484 ns
     -
   * - stopband, slow
     - attenuation, alias, interval
     - 56.179 dB, -18.990 dB, 62.507 ns
     - 56.234 dB, -19.002 dB, 62.510 ns
   * - stopband, fast
     - attenuation, alias, interval
     - 57.271 dB, -19.745 dB, 62.470 ns
     -
   * - passband, typical (tones from t = 0 as before)
     - gain, power, agreement at 300 and 500 kHz
     - 0.01597 dB, 14.402 mW, 0.00571 dB, 0.00800 dB
     -
   * - thd, typical, 26.1 us, gear
     - THD from 11.1 / 12.1 / 13.1 / 14.1 / 15.1 / 16.1 us
     - -96.5 / -94.0 / -96.7 / -94.3 / -95.2 / -94.7 dB
     - -90.4 / -93.1 / -94.5 / -93.9 / -94.0 / -93.5 dB

The attenuation moved by 0.055 dB with reltol halved (a tenth of its margin is 2.0 dB), and over records from 7.1 to 9.1 us it stays within 0.4 dB at each corner. The passband figures agree with the re-read of section 3 within 0.0001 dB, so the behavioural sources changed nothing there. Each read instant was plotted for the typical stopband and THD runs: every sample lies on the flat end of phase 2, 2 ns before the CLK fall.

The THD record does not start at 11.1 us. The integrators' release kicks the differential output by about 7 mV with no tone at all (-3.6 mV in the first sample after release, -7.1 mV at the peak of the ringing), and that ringing, at 513 kHz and 687 kHz and decaying by 5 to 7 dB a microsecond, is still about -80 dBc at 11 us. The run at reltol 1e-3 damps it numerically and reads -96.5 dB from 11.1 us, but the run with reltol halved reads -90.4 dB there, a move of 6 dB against a tenth of the margin of 4.6 dB. From 13.1 us the two read -96.7 and -94.5 dB (2.2 dB apart), and with reltol halved every start from 12.1 to 16.1 us reads -93.1 to -94.5 dB. The harmonics lie near -95 dBc, where the simulator's error is of the same size: the second to fifth harmonics read -96.5, -99.5, -123.0 and -112.0 dBc at 1e-3 and -101.5, -101.6, -107.5 and -95.4 dBc with reltol halved. The THD figure is therefore known to about 2 dB, 44 dB inside its limit.

With the tone running from t = 0, the earlier THD figure of -92.1 dB (run of 5e97857) held the tone's own start transient, which the model puts at -95.5 dBc in the harmonic bins from 16.1 us.

5 Trials not kept
-----------------

- A zero-phase start without a slow rise: in the model the THD record then had to start 12 us after the onset, about as late as before.
- Trapezoidal integration for the THD deck, which runs at the typical corner only: it took 20 minutes of wall time against 30 for gear on the shared machine, but read -84.7 dB at reltol 1e-3 and -101.9 dB at 5e-4 (16.1 us record), a move of 17 dB.
- The record from 11.1 us (section 4).
- Rises of 2 and 3 us for the stopband: over records from 9.1 and 9.6 us the model's attenuation error reached 1.5 dB with the rectangular read and 0.24 dB with the fitted one, against 0.09 dB with the 4 us rise.
- Records of 5 us for the passband, read by the fitted tones: over the onsets and starts tried, the model's error at 500 kHz ranged from 0.01 to 0.31 dB, against 0.005 dB for the 10 us record from 6.1 us.
