* ------------------------------------------------------------------------------
* thd.sp : distortion of a 400 mVpp tone at 100 kHz
* ------------------------------------------------------------------------------

.param vdd=3.3
.param tone1_hz=100k tone1_vpp=0.4
.param tone2_hz=1.2e6 tone2_vpp=0
.param tone3_hz=7.7e6 tone3_vpp=0
.param enable_s=100n
.include ../spice/sequencer.sp
.include harness.sp

* The tone starts after the integrators' release (near 2.6 us) and rises over
* 6 us, so the poles near the band edge barely ring. The release itself kicks
* the outputs by about 7 mV, so the record starts 10.5 us after it (design note
* "Tone onset and Hann-weighted reads").
.param tone_on_s=2.75u tone_rise_s=6u

.control
set xtrtol=7
save v(clk) v(outp) v(outn) v(inp) v(inn)
tran 5n 23.1u 0 5n uic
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
