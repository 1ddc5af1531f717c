* ------------------------------------------------------------------------------
* stopband.sp : 1.2 MHz attenuation and the 7.6 MHz alias
* ------------------------------------------------------------------------------

.param vdd=3.3
.param tone1_hz=200k  tone1_vpp=0.1
.param tone2_hz=1.2e6 tone2_vpp=0.4
.param tone3_hz=7.6e6 tone3_vpp=0.1
.param enable_s=100n
.include ../spice/sequencer.sp
.include harness.sp

* Passband reference, stopband tone and blocker
* The 1.2 MHz tone is four times larger, so that its output stays well above
* the simulator's error. The 7.6 MHz blocker folds onto 400 kHz, so every tone
* has whole cycles in a 5 us record. The reference's second harmonic also lies
* there, but about 80 dB below the blocker's alias.

.control
set xtrtol=7
save v(clk) v(outp) v(outn) v(inp) v(inn)
tran 5n 16.1u 0 5n uic
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
set wr_singlescale
set wr_vecnames
wrdata samples.txt clk outp outn inp inn
.endc
.end
