* ------------------------------------------------------------------------------
* stopband.sp : 1.2 MHz attenuation and the 7.7 MHz alias
* ------------------------------------------------------------------------------

.param vdd=3.3
.param tone1_hz=300k tone1_vpp=0.1
.param tone2_hz=1.2e6 tone2_vpp=0.4
.param enable_s=100n
.include harness.sp
.option method=gear reltol=1e-4

.control
save v(clk) v(outp) v(outn) v(inp) v(inn)
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Passband and stopband tones
* ------------------------------------------------------------------------------
* The 1.2 MHz tone is four times larger, so that its output stays well above
* the simulator's error.
tran 1n 27.1u uic
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
wrdata samples.txt clk outp outn inp inn

* ------------------------------------------------------------------------------
* Blocker at 7.7 MHz
* ------------------------------------------------------------------------------
* It folds onto 300 kHz, so it runs alone in a second transient.
alterparam tone1_vpp=0
alterparam tone2_hz=7.7e6
alterparam tone2_vpp=0.1
reset
tran 1n 27.1u uic
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
wrdata alias.txt clk outp outn inp inn
.endc
.end
