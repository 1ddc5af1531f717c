.. ------------------------------------------------------------------------------
.. sequencer_unknown_at_start.rst : sequencer registers stayed unknown in d_cosim
.. ------------------------------------------------------------------------------

Sequencer registers unknown at start
====================================

In the co-simulation EN is already low when Icarus starts, so the asynchronous clear (negedge EN) never saw an edge, and the clock copy is gated by EN, so no clock edge cleared the registers either. PRE, RST and READY stayed unknown, the output bridges drove DVDD/2, and READY never rose after EN. A 60-cycle deck of the bridges and the RTL alone showed it: no PRE, RST or READY edge within 4 us.

The RTL now holds its clear off for 1 ps at the start of simulation, outside synthesis, which turns the low level into a falling edge. The same deck then gave PRE falling 1.04 us, RST 2.54 us and READY 2.66 us after EN. The synthesised netlist does not contain the hold-off. The reset test in tests/sequencer_reset_tb.sv now starts with EN low and no edge, which is the case that had been missed.
