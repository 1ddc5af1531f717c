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
     - Pending (``levelshift_delay``).
   * - R7
     - With AVDD up and DVDD absent, each shifter latch takes a random state, and an enable that comes up high draws milliamperes. With AVDD ramping slowly, READY rises before the op-amps have headroom.
     - Misses a limit
     - The shifters rest in power-down (enable low, reset high) without DVDD. The datasheet requires EN low until both supplies are in range. A bench ramps each supply with the other present.
     - Pending (``supply_ramps``).
   * - R8
     - Stage 1 samples its two input plates half a period apart, so its weight is (1 + z^-1/2). This adds 0.045 dB at 300 kHz and 0.19 dB at 612 kHz and takes 0.76 dB from the 1.2 MHz attenuation.
     - Weakens verification
     - The synthesis computes the response with the real input sampling beside the ideal one, and the model carries it.
     - ``test_real_input_sampling`` in the synthesis tests. The model is pending (``araleap:spec:ripple``, ``araleap:spec:model_agreement``).
   * - R9
     - A 7.7 MHz blocker folds to 300 kHz at 0 dB, as does everything within 612 kHz of a multiple of 8 MHz.
     - Filter fails its job silently
     - The datasheet states the anti-alias attenuation that the preceding stage must give there (at least 36 dB). The stopband bench records a 7.7 MHz tone beside its figure.
     - Stopband bench (alias_db). The blocker reads -21 dB at its alias, because stage 1 samples the input half a period apart and so nearly cancels a tone close to the clock.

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
