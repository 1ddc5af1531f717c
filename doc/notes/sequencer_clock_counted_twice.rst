.. ------------------------------------------------------------------------------
.. sequencer_clock_counted_twice.rst : d_cosim bridge counted clock edges twice
.. ------------------------------------------------------------------------------

Sequencer clock counted twice
=============================

The sequencer's RTL runs in Icarus inside the whole-filter decks through ngspice's d_cosim. With the input bridge's low and high thresholds set apart, a clock edge that passed through the band between them was delivered as a change to unknown and then to the new level. Icarus took the unknown step as an edge as well, so the count ran at twice the clock rate and PRE and RST fell early.

The input bridge now switches at one threshold, DVDD/2, on both sides (spice/sequencer.sp). The release time of the wakeup bench depends on it.
