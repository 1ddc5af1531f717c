.. ------------------------------------------------------------------------------
.. operating_point_in_power_down.rst : whole filter had no DC operating point
.. ------------------------------------------------------------------------------

Whole filter without an operating point
=======================================

With EN low, every integrating and branch capacitor plate behind an open switch floats, and the level shifters and retiming flops are bistable. ngspice could not find a DC operating point for the whole filter. It fell back to a transient operating point without an error, which left latches half way between their states.

The whole-filter decks now start from zero with uic and ramp AVDD and DVDD over 40 ns (benches/harness.sp). Every latch then takes its power-down state from the ramp, as it does on the chip, and EN rises only after both supplies are up.
