.. ------------------------------------------------------------------------------
.. alias_tolerance.rst : alias reading failed on the measured clock rate
.. ------------------------------------------------------------------------------

Alias reading and the measured clock rate
=========================================

In the first sign-off run the stopband post script failed at every corner on the 7.7 MHz blocker. The record holds 2.99999 cycles of its 300 kHz alias instead of 3. The sample rate is taken from the measured clock edges, and a relative error of 1e-7 in it moves the alias by 0.8 Hz, because the alias sits at rate minus 7.7 MHz. The whole-cycle test allowed 1e-6 of a cycle.

The test now allows a thousandth of a cycle (python/araleap/measure.py). That still rejects a record that is off by a tenth of a cycle. A test reads the alias with the rate off by 2e-7.
