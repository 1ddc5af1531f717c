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

* The tone starts with zero phase at 2.75 us, just after the integrators'
* release (near 2.6 us), and reaches its full 400 mVpp at 8.75 us. A tone
* already running at its peak when the integrators let go rang the poles near
* the band edge, and that ringing still leaked into the harmonic bins at
* -95 dBc from 16.1 us (design note "Tone onset and Hann-weighted reads").
* The release itself kicks the outputs by about 7 mV with no tone. With reltol
* halved, a record from 11.1 us read -90.4 dB against -93.5 dB from 16.1 us,
* and records from 12.1 to 15.1 us read -93.1 to -94.5 dB, so the record starts
* at 13.1 us, 10.5 us after release.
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
