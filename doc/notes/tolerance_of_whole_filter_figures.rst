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
   * - powerdown.supply_ua
     - fast
     - 0.1327 uA
     - 0.1325 uA
     - 0.0002 uA
     - 0.19 uA

Every figure moved by less than a tenth of its margin, so the tolerances stand. The THD figure moves most, because its harmonics lie near -100 dBc, where the simulator's error is of the same size. Each run was one ``signoff sim`` at the named corner, the halved ones from copies of the decks that differ only in their .option line. The gear pairs at slow ran before the enable lines got their estimated wire loads. The thd deck was not halved again with gear.
