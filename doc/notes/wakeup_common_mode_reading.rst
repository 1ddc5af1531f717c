.. ------------------------------------------------------------------------------
.. wakeup_common_mode_reading.rst : wake-up common mode read through numerical noise
.. ------------------------------------------------------------------------------

Wake-up common mode read through numerical noise
================================================

The wakeup deck first ran with the whole-filter settings (trapezoidal integration, reltol 1e-3, xtrtol=7). At the slow corner the output common mode at the end of a phase then wandered by about 16 mV from period to period long after the release, so its 9.5 mV figure was a draw from that wander. The deck also sampled 2 ns before a CLK rise, which is the end of phase 1 and, for the first sample, 70 ns before the release with the integrators still in reset, and it read the bias as the voltage across the core's resistor, which the op-amp mirrors do not load.

The wakeup decks now run with gear integration at reltol 1e-4 (benches/wakeup.sp, benches/wakeup_toggle.sp). The stop with "timestep too small" that two such runs had met near 4.3 us at the slow corner did not occur in ``signoff sim signoff/araleap.toml wakeup --corner slow`` (6.5 us simulated, 9 CPU-minutes), nor with reltol 5e-5, so no change to the supplies was made for it. The figures come from python/araleap/wakeup.py, which reads the deck's record:

- release is the fall of the retimed RST after the last EN rise;
- each stage's common mode and each op-amp mirror's drain current are sampled 2 ns before a CLK fall (the end of phase 2), at the first such instant after the release and at the first one after READY rises;
- the settled values are the means of 16 such samples from 1.5 us after the release, and a run whose window still drifts by more than 1 mV (0.1 % for a current) gives no figure;
- the worst stage, mirror and instant is printed.

EN rises 1 ns after a CLK fall. The sequencer's clock copy is gated by EN, so this phase waits the longest for the first counted edge (make wakeup-sweep records EN over one clock period at slow).

At the slow corner on the schematic, with EN at 100 ns, the common mode at release came out at 4.45 mV (stage 3), against 4.49 mV with reltol halved to 5e-5. The bias current at release was within 1e-5 % of its settled 15.2 uA, because the bias has settled about 1.3 us before PRE falls.
