.. ------------------------------------------------------------------------------
.. trapezoidal_stop_at_slow.rst : long decks stopped at the slow corner
.. ------------------------------------------------------------------------------

Long decks stopped at the slow corner
=====================================

After the level shifters got their DVDD-loss detector and the clock generator its longer lead resistors, the long whole-filter decks stopped at the slow corner with "timestep too small" and no node named. The passband deck stopped at 10.8 ns, while AVDD was ramping through 0.8 V, and the stopband deck at 9.19 us, 2.8 ns after a CLK edge. Both decks ran trapezoidal integration at reltol 1e-3 with KLU. The same decks at fast, and the wakeup decks at every corner with gear integration, ran through. The sign-off run of that version failed on these two decks.

The stops came back exactly when a run was repeated, yet a copy of the passband deck that only simulated to 0.4 us ran through, with either method. The stop therefore depends on the step sequence that trapezoidal integration takes, not on a fault of the circuit at that instant.

The long decks now use gear integration at reltol 1e-3 (benches/harness.sp). At slow on the schematic, with ``signoff sim`` on copies of the decks that set gear, the passband deck gave 0.0255 dB and 9.85 mW and the stopband deck 56.52 dB, and both ran through. The figures with reltol halved are in the note on the tolerance of the whole-filter figures.

With gear, the passband deck at typical then stopped at 25.6 ns with trouble at en_a's complement (enb_a), where the EN shifter's latch settles into its power-down state as DVDD rises. enb_a and en_a run past all five integrators, yet carried no wire load in the top cell, so the shifter's 20 um output stage drove only gate capacitance. The top cell now carries an estimated 200 fF on each of them and 20 fF on the retimed RST and PRE lines (spice/araleap.sp). With these loads the passband deck at typical ran through with gear (0.0188 dB, 14.50 mW). Trapezoidal integration still stopped the slow passband deck, now at 71 ns, so gear stays. A later trial with the input common mode ramped as in the present harness stopped the same way at slow (71.3 ns), and with the clock through 200 Ohm it stopped at 1.13 us with trouble at CLK.

Gear costs about twice the CPU time of trapezoidal integration on these decks: the typical passband deck took 40 minutes of wall time with the machine's eight cores shared by about ten runs.

In the clean-clone sign-off run of this design, the wakeup and wakeup_toggle decks, which simulate the sequencer's standard cells with gear at reltol 1e-4, stopped at slow with "timestep too small" at the start of a CLK edge (5.19 us, trouble at CLK, and 3.94 us, trouble at EN). A copy of the wakeup deck at reltol 1e-3 stopped at the same kind of edge (6.06 us) and one at 5e-4 at 69 ns. CLK came through the harness's 50 Ohm, a lab source rather than the on-chip buffer that drives the pin in a receiver. The same deck with the clock through 200 Ohm ran through (release 2.503 us, common mode 5.10 mV, bias 7e-6 %), so the wakeup decks now set clock_ohm to 200. The long decks keep 50 Ohm, with which they ran through at every corner.
