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

* Onset
* The tones start after the integrators' release and rise over 4 us. The
* 1.2 MHz output lies near -57 dB, where the ringing after a start at full
* amplitude still moved the attenuation by 0.5 dB at 11.1 us (design note
* "Tone onset and Hann-weighted reads").
.param tone_on_s=2.75u tone_rise_s=4u

* Early phases
* Stage 1 samples its two input plates half a period apart, so the alias
* moves with the interval from the p1e fall to the p2e fall. Both phases are
* written beside the output so that the interval is printed with the alias.

.control
set xtrtol=7
save v(clk) v(outp) v(outn) v(inp) v(inn) v(xdut.p1e) v(xdut.p2e)
tran 5n 14.1u 0 5n uic
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
set wr_singlescale
set wr_vecnames
wrdata samples.txt clk outp outn inp inn p1e p2e
.endc
.end
