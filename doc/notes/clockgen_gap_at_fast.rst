.. ------------------------------------------------------------------------------
.. clockgen_gap_at_fast.rst : non-overlap gap at the lower end of its budget
.. ------------------------------------------------------------------------------

Clock gap at the fast corner
============================

The non-overlap gap between phase 1 and phase 2 is the delay through the opposite phase's chain, including the lead-delay RC (rppd and one cap_cmim unit) ahead of the main drivers. With fast devices and bcs passives that chain is shortest. The clockgen bench (schematic, fast corner) gave a gap of 2.014 ns against the budget of 2 to 4 ns, and the first mismatch sample at fast gave 1.996 ns.

The lead-delay resistors are now 70 um long instead of 50 um. The clockgen bench (schematic) then gives a gap of 2.42 ns at fast, 2.75 ns at typical and 3.13 ns at slow, and at least 2.40 ns over 10 mismatch samples at fast. The phases stay at least 59.3 ns wide, and the early phases lead the main ones by 2.0 to 2.8 ns. The separation between an early phase rising and the opposite main phase falling is set by the non-overlap gates and buffers alone, so it does not change.
