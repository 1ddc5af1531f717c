.. ------------------------------------------------------------------------------
.. tolerance_of_whole_filter_figures.rst : whole-filter figures with reltol halved
.. ------------------------------------------------------------------------------

Whole-filter figures with reltol halved
=======================================

Each whole-filter deck was run once more with its reltol halved, on the schematic, and the figure's move is held against a tenth of its margin to the specification's limit. The long decks (passband, stopband, thd) first used trapezoidal integration at reltol 1e-3 with xtrtol=7, and the halved runs set reltol 5e-4. They now use gear integration at reltol 1e-3 (benches/harness.sp), for which passband and stopband were halved again at slow. The wakeup decks use gear integration at reltol 1e-4, and the halved run set 5e-5. The powerdown deck uses the harness settings.

The table below gives each figure at both tolerances.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - As run
     - reltol halved
     - Move
     - Tenth of margin
   * - passband.gain_db
     - typical
     - 0.01916 dB
     - 0.01913 dB
     - 0.00003 dB
     - 0.048 dB
   * - passband.power_mw
     - typical
     - 14.513 mW
     - 14.498 mW
     - 0.015 mW
     - 0.35 mW
   * - stopband.attenuation_db
     - typical
     - 56.914 dB
     - 56.918 dB
     - 0.004 dB
     - 2.1 dB
   * - stopband.alias_db (recorded)
     - typical
     - -21.003 dB
     - -20.971 dB
     - 0.032 dB
     -
   * - passband.gain_db, gear
     - slow
     - 0.02549 dB
     - 0.02540 dB
     - 0.00009 dB
     - 0.047 dB
   * - passband.power_mw, gear
     - slow
     - 9.8481 mW
     - 9.8483 mW
     - 0.0002 mW
     -
   * - stopband.attenuation_db, gear
     - slow
     - 56.515 dB
     - 56.540 dB
     - 0.025 dB
     - 2.1 dB
   * - stopband.alias_db (recorded), gear
     - slow
     - -20.476 dB
     - -20.483 dB
     - 0.007 dB
     -
   * - thd.thd_db
     - typical
     - -96.86 dB
     - -98.36 dB
     - 1.5 dB
     - 4.7 dB
   * - wakeup.cm_error_mv (EN at 100 ns)
     - slow
     - 4.449 mV
     - 4.486 mV
     - 0.037 mV
     - 0.56 mV
   * - thd.thd_db, gear
     - typical
     - -98.45 dB
     - -99.18 dB
     - 0.73 dB
     - 4.8 dB
   * - wakeup.cm_error_mv, 200 Ohm clock
     - slow
     - 5.10 mV
     - 5.16 mV
     - 0.06 mV
     - 0.49 mV
   * - powerdown.supply_ua
     - fast
     - 0.1327 uA
     - 0.1325 uA
     - 0.0002 uA
     - 0.19 uA

Every figure moved by less than a tenth of its margin, so the tolerances stand. The THD figure moves most, because its harmonics lie near -100 dBc, where the simulator's error is of the same size. Each run was one ``signoff sim`` at the named corner, the halved ones from copies of the decks that differ only in their .option line. The gear pairs of passband and stopband at slow ran before the enable lines got their estimated wire loads. The gear pair of thd compares the clean-clone sign-off run (Sec. 1 of the README) with one halved run of the present harness, and the wakeup pair compares single runs with the 200 Ohm clock, both before CLK and EN got their pin capacitance.

Record start
------------

The passband deck reads a record of 80 clock periods from 6.1 to 16.1 us, 3.5 us after release, and stops there. The stopband deck starts its tones after release and reads 40 periods from 9.1 to 14.1 us, with its blocker at 7.6 MHz so that all three tones have whole cycles in the record. Both read their gains with every tone of the source fitted together under a Hann weight. The THD deck starts its tone after release and reads 16.1 to 26.1 us. Why, and what each change moved, is in the design note "Tone onset and Hann-weighted reads"; the paragraphs below record the earlier moves of the records, which read the tones with a rectangular window.

The records first ran from 17.1 to 27.1 us, and then for all three decks from 11.1 to 21.1 us. On the saved outputs of the slow passband run and of the clean-clone stopband runs, that first move changed the gain at slow by 0.0010 dB (0.02452 to 0.02349 dB) and the attenuation by 0.116 dB at slow, 0.127 dB at typical and 0.139 dB at fast (56.510 to 56.626 dB at slow), against a tenth of margin of 0.047 dB and 2.05 dB. The attenuation still drifts by about 0.06 dB between records that start at 13.1 and 17.1 us, so the earlier record reads it about 0.15 dB high.

The second move is recorded in signoff_time_with_extracted_integrator.rst. Re-read from the clean-clone samples with the extracted integrator, the gain record from 6.1 us changed the gain by at most 0.009 dB, and the 5 us stopband record changed the attenuation by at most 0.05 dB. The attenuation was not moved to an earlier start, because records of 10 us from 6.1 to 8.1 us read it between 52.8 and 60.1 dB at slow against 56.4 dB, a spread larger than a tenth of its margin.

The THD record keeps its start at 17.1 us, because a record from 11.1 us read -69.4 dB instead of -98.4 dB at typical: the start transient of the filter still lies above the harmonics there.
