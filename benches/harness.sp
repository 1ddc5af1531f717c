* ------------------------------------------------------------------------------
* harness.sp : supplies, clock, enable, source and load of the filter
* ------------------------------------------------------------------------------
* Included by the whole-filter decks, which set the tone and enable parameters.

.include ../spice/araleap.sp

.param dvdd=1.2
.param clock_hz=8e6
.param clock_ohm=50
.param supply_ramp_s=40n

* Gear integration at the default reltol. Trapezoidal integration takes about
* half the CPU time, but at slow it stopped with "timestep too small" during
* the supply ramp (passband, 10.8 ns) and at a phase edge (stopband, 9.19 us).
* Each deck that co-simulates the sequencer RTL also sets xtrtol=7 in its
* control block, because XSPICE bridges otherwise cut trtol to 1 for the whole
* circuit and double the run time.
.option method=gear reltol=1e-3 klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The decks start from zero with uic and ramp both supplies, because the
* power-down state has floating plates that defeat the operating point.
vavdd avdd 0 pwl(0 0 {supply_ramp_s} {vdd})
vdvdd dvdd 0 pwl(0 0 {supply_ramp_s} {dvdd})
vavss avss 0 0

* ------------------------------------------------------------------------------
* Clock through clock_ohm, enable through 1 kOhm
* ------------------------------------------------------------------------------
* Phase 2 runs while CLK is high. The first CLK fall is at 125 ns, so samples
* at the end of phase 2 fall on whole clock periods.
vclock clock_source 0 pulse(0 {vdd} {0.5/clock_hz - 0.5n} 1n 1n {0.5/clock_hz - 1n} {1/clock_hz})
rclock clock_source clk {clock_ohm}
* EN rises at enable_s. A deck that sets drop_s, again_s and off_s after
* including this file also drops EN, raises it again and drops it once more.
.param drop_s=1 again_s=2 off_s=3
venable enable_source 0 pwl(0 0 {enable_s} 0 {enable_s + 1n} {dvdd}
+ {drop_s} {dvdd} {drop_s + 1n} 0 {again_s} 0 {again_s + 1n} {dvdd}
+ {off_s} {dvdd} {off_s + 1n} 0)
renable enable_source en 1k

* ------------------------------------------------------------------------------
* Differential source, three tones, 1 kOhm per side
* ------------------------------------------------------------------------------
* The input common mode ramps with AVDD to VCM, as the preceding stage's would.
* The tones start at tone_on_s with zero phase and rise over tone_rise_s along
* the integral of a Blackman window, whose first two derivatives are
* continuous, so that they barely ring the poles near the band edge. A deck
* that sets no onset runs them from t = 0 at full amplitude, as sine sources.
.param tone_on_s=0 tone_rise_s=1p
.func blackman_rise(x) {x <= 0 ? 0 : x >= 1 ? 1 : x - sin(2*pi*x)/(1.68*pi) + sin(4*pi*x)/(21*pi)}
.func tone(vpp, hz) {vpp/4 * blackman_rise((time - tone_on_s)/tone_rise_s) * sin(2*pi*hz*(time - tone_on_s))}
binp1 inp   inp_a v = tone(tone1_vpp, tone1_hz)
binp2 inp_a inp_b v = tone(tone2_vpp, tone2_hz)
binp3 inp_b incm  v = tone(tone3_vpp, tone3_hz)
binn1 inn   inn_a v = -tone(tone1_vpp, tone1_hz)
binn2 inn_a inn_b v = -tone(tone2_vpp, tone2_hz)
binn3 inn_b incm  v = -tone(tone3_vpp, tone3_hz)
vincm incm   0     pwl(0 0 {supply_ramp_s} {vdd/2})
rinp inp pin_inp 1k
rinn inn pin_inn 1k

* ------------------------------------------------------------------------------
* Filter and its load
* ------------------------------------------------------------------------------
xdut avdd dvdd avss pin_inp pin_inn outp outn clk en ready araleap
cloadp outp 0 1p
cloadn outn 0 1p
cready ready 0 20f
