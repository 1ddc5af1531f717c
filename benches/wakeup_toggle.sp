* ------------------------------------------------------------------------------
* wakeup_toggle.sp : wake-up after EN drops mid-count
* ------------------------------------------------------------------------------

.param vdd=3.3
.param tone1_hz=300k tone1_vpp=0
.param tone2_hz=1.2e6 tone2_vpp=0
.param tone3_hz=7.7e6 tone3_vpp=0
.param enable_s=100n
.include ../build/sequencer_cells.sp
.include harness.sp

* The common mode at release is read to a millivolt. The deck keeps the
* harness's gear integration at reltol 1e-3: trapezoidal integration at 1e-3
* let it wander between periods, while gear at 1e-3 moved it by 0.10 mV against
* 1e-4 at slow, a fifth of a tenth of its margin, with 2.4 times fewer time
* points (design note "Wake-up decks at reltol 1e-3 and a shorter settled
* window").

* The clock arrives through 200 Ohm, as from an on-chip buffer. Through the
* harness's 50 Ohm, the slow runs with the sequencer's cells stopped with
* "timestep too small" at CLK edges (5.19 us, and 3.94 us after EN toggled).
.param clock_ohm=200

* CLK and EN carry their pin and wire capacitance. Without it, slow devices
* with bcs passives stopped at the first CLK edge (71 ns, trouble at CLK or EN).
cclock_pin  clk 0 200f
cenable_pin en  0 50f

* EN drops after ten counted cycles and rises again just after a CLK fall. The
* figures are judged from the last rise.
.param drop_s=1.6u again_s=1.876u
* The record ends 0.13 us after the last end of phase 2 in the settled window
* (release near 4.38 us, window from 1 us after release for 8 periods).
.csparam stop_s=6.5u

.control
.include wakeup_record.inc
.endc
.end
