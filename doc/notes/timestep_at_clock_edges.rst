.. ------------------------------------------------------------------------------
.. timestep_at_clock_edges.rst : whole-filter decks stopped at clock edges
.. ------------------------------------------------------------------------------

Whole-filter decks stopped at clock edges
=========================================

The first 27 us decks at the typical corner stopped with "timestep too small" exactly on a CLK rising edge, after 20 to 40 clock periods. The node named was CLK itself, the sequencer's clock copy or the AVSS source, and once none. A copy of the deck with the sequencer's bridges replaced by fixed sources stopped the same way, so the co-simulation was not the cause.

CLK had only the gate capacitance of the clock generator's input gates behind the bench's 50 Ohm, a time constant under 1 ps at each pulse corner. The top cell now carries the estimated 50 fF of the CLK route (spice/araleap.sp), and the sequencer's clock and enable inputs carry their estimated pin and wire loads (spice/sequencer.sp). With the CLK load, 27 us stopband decks ran through with gear (25 CPU-minutes, with and without the co-simulated sequencer) and with trapezoidal integration (14.5 CPU-minutes, run before the CLK load was added). The two methods agreed on the 1.2 MHz attenuation within 0.2 dB (56.60 and 56.43 dB), so the whole-filter decks use trapezoidal integration with the default tolerances.

XSPICE bridges lower trtol to 1 for the whole circuit, which doubled the number of time points. Each whole-filter deck sets xtrtol=7 in its control block to keep the default.

The wakeup deck, with the sequencer's standard cells and the 200 Ohm clock, stopped at 71 ns at the crossing of slow devices with bcs passives at 3.0 V and -40 C, for EN at each of the three phases of the crossing sweep (trouble at CLK, and at EN in a repeat). 0.4 us copies of the deck ran through with 200 fF on the CLK pin, or with the 50 Ohm clock, and stopped again with the RTL view's estimated loads (30 fF on the sequencer's clock, 10 fF on EN) added to the cells. The wakeup decks now carry 200 fF on the CLK pin and 50 fF on the EN pin, as the pad and wire of a receiver would give them. The other decks keep the harness as it is, since they ran through at every corner without the pin capacitance.
