.. ------------------------------------------------------------------------------
.. design_review.rst : plan review findings and their cover
.. ------------------------------------------------------------------------------

=====================
Araleap design review
=====================

1 Findings of the plan review
=============================

The plan was reviewed before design work against concrete cases, worked through by reading and arithmetic. Each finding below is held in the plan with its fix. The table gives the failing case, its severity, the fix and the test or run that covers it. A row whose bench is not built yet names its entry in signoff/pending. The figures come from one run of ``signoff run signoff/araleap.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One common capacitor scale rounds the branch capacitors by up to 11 %, which moves the 300 kHz gain by +0.36 to -1.30 dB, because the two inputs of a lossless integrator form one ladder element.
     - Misses a limit
     - Each integrator has its own scale, so its virtual-ground capacitors are whole units within about 2 %, and its integrating capacitor takes the rounding.
     - ``test_quantised_gain_and_ripple`` and ``test_common_scale_rounding_is_worse`` in the synthesis tests, and the passband bench (gain_db).
   * - R2
     - Settling was budgeted for one pole. Stage 1 in phase 2 has a feedback factor of 0.45 and about 3 pF of load, and a two-pole loop with 60 degrees needs 61 ns to reach 0.05 % in a 56 ns phase.
     - Misses a limit
     - 70 degrees of margin in the lowest-feedback phase-2 loop, 3 pF per side, 400 mV of slew in 12 ns. The settling bench runs stage 1 and reads both phases.
     - Settling bench (error_pct), at slow, 3.0 V, -40 and 85 C: 0.014 % and 0.008 %.
   * - R3
     - Stability read only at a feedback factor of 0.5. In phase 1 (0.9) and in reset (1.0, with stage 1's virtual-ground capacitors on its output), 60 degrees falls to 50 and 38 degrees.
     - Weakens verification
     - The stability bench reads both loops in phase 1, phase 2 and reset, with the capacitor sets of stages 1 and 2, and prints the minimum.
     - Stability bench (phase_margin_deg, cm_phase_margin_deg). The differential minimum is 66.2 degrees (fast, 85 C). The common-mode margins are not read yet (``araleap:spec:cm_stability``).
   * - R4
     - With the switches frozen, the virtual grounds and the CMFB sense node see only capacitors and gates, so the operating point is set by leakage and the linearised loop gain is meaningless.
     - Makes verification wrong
     - Bench-only DC paths from each output to its virtual ground and from the sense node to its precharge level. The deck checks the output common mode and differential within 10 mV before reading a margin. The paths are 1 MOhm, not 1 GOhm, because with 1 GOhm no operating point of a frozen phase 2 was found. Their corners lie two decades below either crossover, and they are part of the feedback network that the double injection measures.
     - Stability bench (every case within 1.4 mV of its targets at the typical corner).
   * - R5
     - Holding the CMFB capacitors at their precharge for the whole reset leaves the common-mode loop open, and 1 mV of imbalance moves the output common mode by about 3 V at release.
     - Misses a limit
     - PRE precharges the CMFB for the first cycles only. The loop then closes and settles during the rest of RST.
     - Wakeup bench (cm_error_mv).
   * - R6
     - At slow and -40 C with AVDD at 3.6 V and DVDD at 1.08 V, the level shifters are slowest, and this crossing is in no corner. A late shifter moves the release out of phase 1.
     - Weakens verification
     - RST and PRE are retimed by flops in the AVDD domain on the phase-1 edge. A level-shifter bench with its own row runs that crossing.
     - Own row levelshift_delay at slow with AVDD at 3.0 and 3.6 V, 20 mismatch samples, at most 4.84 ns against a 62.5 ns limit. The crossings show the delay is longest at low AVDD.
   * - R7
     - With AVDD up and DVDD absent, each shifter latch takes a random state, and an enable that comes up high draws milliamperes. With AVDD ramping slowly, READY rises before the op-amps have headroom.
     - Misses a limit
     - The shifters rest in power-down (enable low, reset high) without DVDD. The datasheet requires EN low until both supplies are in range. A bench ramps each supply with the other present.
     - Own rows supply_ramps_rest, supply_ramps_level and supply_ramps_settle, at slow and fast with 20 mismatch samples each, on benches/blocks/supply_ramps.sp (AVDD alone, both ramp orders with EN low, DVDD falling with EN high).
   * - R8
     - Stage 1 samples its two input plates half a period apart, so its weight is (1 + z^-1/2). This adds 0.045 dB at 300 kHz and 0.19 dB at 612 kHz and takes 0.76 dB from the 1.2 MHz attenuation.
     - Weakens verification
     - The synthesis computes the response with the real input sampling beside the ideal one, and the model carries it.
     - ``test_real_input_sampling`` in the synthesis tests. The model is pending (``araleap:spec:ripple``, ``araleap:spec:model_agreement``).
   * - R9
     - A 7.7 MHz blocker folds to 300 kHz at 0 dB, as does everything within 612 kHz of a multiple of 8 MHz.
     - Filter fails its job silently
     - The datasheet states the anti-alias attenuation that the preceding stage must give there (at least 36 dB). The stopband bench records a blocker near the clock beside its figure, now at 7.6 MHz so that its 400 kHz alias has whole cycles in the bench's 5 us record.
     - Stopband bench (alias_db). The blocker reads -21 dB at its alias at 7.7 MHz and -19 dB at 7.6 MHz, because stage 1 samples the input half a period apart and so nearly cancels a tone close to the clock.

2 Cases of the second review
============================

A second reading of the plan and the specification raised the cases below. Each was held against the design as built and held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No output load was stated, and no bench ran the stage that drives the pins. An ADC of 3 pF per side would halve the output pole of stage 5 and take its margins below 45 degrees unseen.
     - Weakens verification
     - The port table and the datasheet state at most 1 pF per side. Every whole-filter bench loads each output with 1 pF, and the settling and stability benches run stage 5 with that load.
     - Whole-filter benches, and the stage 5 cases of the settling bench and of the stability bench. The settling figure is the worst of stages 1 and 5 (stage 5 gave 0.0035 % in a separate run at the typical corner), and every differential margin, stage 5 included, is at least 66 degrees. The common-mode margins are not read yet (``araleap:spec:cm_stability``).
   * - S2
     - During PRE the common-mode loop is open while the op-amp outputs are tied to VCM, so a few millivolts at the control node saturate the output stages, and ten outputs pull about 1 mA from the VCM divider. PRE also fell before the bias had settled.
     - Misses a limit
     - The op-amp output stage is held off while PRE is high (its gate line is opened and pulled off). PRE lasts 6 cycles and RST 18, which leaves 12 cycles for the common-mode loop after the bias has settled and releases before 3 us.
     - Wakeup bench (release_us, cm_error_mv, bias_error_pct). Release is 2.40 us after EN at every corner. The common mode at release first missed at the slow corner (19.6 mV), because VCM moved when the integrators left reset. With a stiffer VCM divider it is 9.5 mV there, close to the 10 mV row.

3 Findings of the review of the first landing
=============================================

The whole filter as first landed was read against the plan and rerun in part at the typical and slow corners. The findings below name the failing case, its severity, the fix and the run or test that covers it. Figures come from ``signoff sim`` runs on the schematic unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The stability bench broke the common-mode loop at the CMFB sense node, where the input pair's own common-mode path stays inside the loop, so every case read 180 degrees at 1 Hz and the locked cm_stability row printed nothing.
     - Misses a limit
     - The integrator brings out the CMFB output (cmfb) and the op-amp's control input (cmctl) as two ports that the top joins. A Tian break there alone still read 51 dB at 180 degrees, because a second, positive common-mode loop runs from the outputs through the integrating capacitors and reset switches to the input pair's tail. The bench reads that inner loop with the control input held and takes the margin of (1 + T_break)(1 + L).
     - Stability bench (cm_phase_margin_deg), checked against a two-loop case with a closed-form answer (``test_stability_reading.py``). 69.8 degrees at tt on the schematic, 63.0 to 72.8 degrees over the corners that were run before the sign-off run. Halving reltol moved the tt figure by under 0.0001 degrees.
   * - R11
     - At slow with trapezoidal integration at reltol 1e-3 the output common mode wandered by about 16 mV from period to period after release, so the 9.5 mV figure was a draw from it. The deck sampled the end of phase 1 while the integrators were still in reset, and read the bias across the core's resistor.
     - Makes verification wrong
     - The wakeup decks run gear integration at reltol 1e-4. The common mode of every stage and the drain current of every op-amp mirror are sampled at the end of phase 2, at the first sample after release and at the first after READY, against a mean of 16 samples from 1.5 us after release that must not drift. EN rises just after a CLK fall, the phase that waits longest for its first counted edge. The earlier stop of such runs with "timestep too small" did not occur again at slow, with reltol 1e-4 or 5e-5.
     - Wakeup bench (cm_error_mv, bias_error_pct) and ``test_wakeup.py``. At slow 5.37 mV with reltol 1e-4 (make wakeup-sweep, every EN phase within 5.36 to 5.38 mV). Halving reltol moved the figure by 0.04 mV. The plan's design target of 5 mV is missed by 0.4 mV at slow.
   * - R12
     - The powerdown bench never raised EN, started every node from 0 V and read nodes still charging, and took the magnitude of the signed sum of both supplies, so a current from AVDD into DVDD cancelled.
     - Weakens verification
     - The deck enables the filter, drops EN mid-count and again while filtering, and adds each supply's own average magnitude over whole clock periods once the two halves of its window agree. A survey of every node in power-down found no gate near mid-rail in a branch that can conduct.
     - Powerdown bench (supply_ua) at fast, 85 C. The sequencer's standard cells are not in the figure, since it still runs as co-simulated RTL.
   * - R13
     - Without DVDD the loss detector pulled its sense node up through three stacked thresholds, so at slow the shifters rested 17 to 22 us after DVDD fell, and the RST and PRE shifters rested released.
     - Weakens verification
     - One detector for the three shifters with an always-on pull-up of four long PMOS in series, and a rest device on either latch node of each channel, so EN rests low and RST and PRE rest high.
     - Own rows supply_ramps_rest, supply_ramps_level, supply_ramps_settle and the standing currents, at slow and fast with 20 mismatch samples: rest within 2.13 us, wrong level at most 0.18 mV. Own row levelshift_delay at slow, 3.0 and 3.6 V, 20 samples: at most 4.84 ns.
   * - R14
     - EN falling mid-count was tried only in the logic bench.
     - Weakens verification
     - A whole-filter deck drops EN after ten counted cycles and raises it again just after a CLK fall, and judges release, common mode and bias from the last rise.
     - Own rows wakeup_toggle, wakeup_toggle_cm and wakeup_toggle_bias at slow.
   * - R15
     - The block benches named the kit by an absolute path and kept one copy of the clockgen deck for each corner, so they could not run at a crossing or under mismatch.
     - Weakens verification
     - Every block bench runs through ``signoff sim`` with the models, corners and seeds of the configuration, and has its own row. The clockgen bench is one deck for every corner.
     - Own rows clockgen, clockgen_gap_mismatch, startup_mismatch and the level-shifter rows. The startup and noise decks carry no model lines.
   * - R16
     - The noise deck's 1 MOhm bench-only DC paths added their own noise to the estimate.
     - Weakens verification
     - Every bench-only resistor of the noise deck is noiseless (noisy=0), and each device's integrated noise is checked for sign and finiteness.
     - Noise bench (output_uvrms): 186.2 uVrms at tt, which with the bench resistors noisy would read 225.4 uVrms.
   * - R17
     - Every whole-filter log warned that opamp, cmfb, tgate and nswitch were defined twice, once through integrator.sp and once in the sign-off cell netlist, so an edit to one copy would be silently ignored.
     - Weakens verification
     - The top cell no longer includes the listed cells, which come from the sign-off netlist as schematic or extracted layout. The noise deck includes neither integrator.sp nor bias.sp.
     - Every whole-filter log of the sign-off run, which holds no redefinition warning.

4 Findings of the review of the second round
============================================

The drawn integrator, the model and the signal-path benches were read as built with the integrator extracted, and the settling deck was rerun at the slow corner. The table holds the findings that concern the signal path and the sign-off time. Figures come from ``signoff sim`` runs on the extracted integrator unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The settling deck read the settled outputs and the output before the step at the half-supply crossing of the falling early phase, inside the edge's kick. It printed 0.191 % at slow and -40 C, while outputs read before the edge settle to about 0.001 %. Six drawings of the integrator were judged by that figure.
     - Makes verification wrong
     - Every output is read 1 ns before the early phase leaves its rail, the normal phase end at the same offset from the phase's opening, and the kick is printed beside each error. The filter's, the integrator's and the model's settling decks share one reader.
     - ``tests/test_settling.py`` (known errors with a kick on every edge, an on-edge read misses them). Settling bench at slow: 0.00125 % (-40 C) and 0.00107 % (85 C); the integrator's own deck 0.00066 % and 0.00084 %. A copy with the op-amp tail at one unit fails at 0.402 % (doc/notes/settling_read_before_the_edge.rst).
   * - R23
     - The model read one stage's settling error at the end of phase 2, on the clock edge, and copied it and one op-amp gain into all five stages. Agreement at 300 kHz alone could not catch a wrong parameter.
     - Weakens verification
     - Every stage has its own gain and its own settling error at both phase ends, read by the shared settling reader. The passband bench compares model and transistors at 300 kHz and at 500 kHz.
     - Known-answer tests of the parameter reader in ``tests/test_model.py`` (a factor of 2, a swapped phase and a swapped stage each fail, a missing figure raises an error). Passband bench (agreement_db, agreement_500k_db). doc/notes/model_per_stage_parameters.rst.
   * - R26
     - Four tones in one 10 us record on 100 kHz bins put products of one tone onto the figure of another.
     - Weakens verification
     - The passband transient carries only 300 kHz and 500 kHz, whose products up to the fifth order miss both. The stopband transient keeps 1.2 MHz at 400 mVpp, the 200 kHz reference and the blocker.
     - Passband bench (gain_db, power_mw, agreement_db, agreement_500k_db) and ``tests/test_passband.py``.
   * - R27
     - Stage 1's half-period input weight makes the 7.6 MHz alias move by about 2.5 dB per ns of the interval between the p1e and p2e falls.
     - Makes a comparison wrong
     - The stopband bench prints the measured p1e-to-p2e interval beside the alias, which stays a record and is never compared with the model.
     - Stopband bench (alias_db, p1e_to_p2e_ns) and the interval tests in ``tests/test_measure.py``. At typical the interval reads 62.485 ns beside an alias of -19.36 dB, so that alias does not come from a short interval (doc/notes/one_transient_for_gain_and_agreement.rst).
   * - R28
     - The plan allowed 6 minutes for a whole-filter transient. The 16.1 us passband deck took 26 minutes at slow with the extracted integrator.
     - Weakens the CI plan
     - The budget states the measured cost, the model's agreement shares the passband transient, the locked rows start the longest benches first, and the THD and stopband tones start after release so that their records end sooner.
     - README Sec. 4, with the CPU time of every bench in the clean-clone run of 4cc0111 (2826 s in all).

The findings of the same review that are not built yet are listed below. Each stands in signoff/pending under its own key until its fix lands.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 38

   * - Finding
     - Failing case
     - Severity
     - Cover, not yet built
   * - R19
     - Clock lines run beside the Miller nodes and the two halves of the drawn integrator differ (15 of 17 pairs heavier on the n side), which cost about 10 degrees of differential margin.
     - Weakens margin
     - A mirror-half drawing with the clocks in an edge channel (``r19_mirror_drawing``).
   * - R20
     - A 1 us AVDD ramp without DVDD left a shifter output at a wrong level until AVDD reached 2.98 to 3.00 V in 16 of 20 samples at slow.
     - Misses a limit
     - Supply-ramp rows at 40 ns, 1 us and 10 us with the DVDD pins loaded (``r20_r25_supply_ramp_rest``).
   * - R21
     - The wake-up bias figure reads the bias cell's sinks, which move 0.004 %/mV where the op-amp's tail moves 0.43 %/mV, so it cannot fail.
     - Makes verification wrong
     - The current that each op-amp draws, read at release and across PRE's fall (``r21_wakeup_bias_read``).
   * - R22
     - The common mode at release is one sample at one EN phase against CLK.
     - Weakens verification
     - The worst of every phase end from release to the settled window, EN at both clock phases (``r22_wakeup_cm_read``).
   * - R24
     - The datasheet lacks the interface an integrator needs (input sampling capacitance, clock input, offset, CMRR, PSRR, group delay).
     - Misleads a user
     - A min, typical and max table and an interface section (``r24_datasheet_interface``).
   * - R25
     - A capacitor on the detector's sense node lengthens the rest after DVDD loss to 5.12 us at 75 fF.
     - Misses a limit
     - The capacitor from senseb to avss, under ``r20_r25_supply_ramp_rest``.
