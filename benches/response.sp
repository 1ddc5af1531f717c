* ------------------------------------------------------------------------------
* response.sp : three tones of the response sweep, whole filter
* ------------------------------------------------------------------------------

.param vdd=3.3
.param enable_s=100n

* ------------------------------------------------------------------------------
* Tone sets
* ------------------------------------------------------------------------------
* Every tone is a whole multiple of 100 kHz, so it fills the 10 us record with
* whole periods. In each set no harmonic up to the fifth and no intermodulation
* product up to the third order lands on another tone, after folding at 8 MHz.
* Tones from 800 kHz up are four times larger, so that their attenuated output
* stays well above the simulator's error. The largest set swings each pin by
* 0.225 V, inside the input range of 0.25 V.
.param tone_set=1
.param tone1_hz={tone_set == 1 ? 100k : tone_set == 2 ? 200k : tone_set == 3 ? 400k : 500k}
.param tone2_hz={tone_set == 1 ? 600k : tone_set == 2 ? 300k : tone_set == 3 ? 700k : 800k}
.param tone3_hz={tone_set == 1 ? 1.0e6 : tone_set == 2 ? 2.0e6 : tone_set == 3 ? 3.0e6 : 1.2e6}
.param tone1_vpp={tone1_hz < 750k ? 0.1 : 0.4}
.param tone2_vpp={tone2_hz < 750k ? 0.1 : 0.4}
.param tone3_vpp={tone3_hz < 750k ? 0.1 : 0.4}

.include ../spice/sequencer.sp
.include harness.sp

* The supplies ramp in 100 ns. With the harness's 40 ns ramp and no wire load
* on the shifted enable lines, gear integration stopped with "timestep too
* small" at enb_a (25.6 ns) on all four tone sets at typical.
.param supply_ramp_s=100n

.csparam tone1=tone1_hz
.csparam tone2=tone2_hz
.csparam tone3=tone3_hz

.control
set xtrtol=7
save v(clk) v(outp) v(outn) v(inp) v(inn)
tran 5n 27.1u 0 5n uic

* The post reads the tones and the analysis time from this log.
echo tone1_hz = $&tone1
echo tone2_hz = $&tone2
echo tone3_hz = $&tone3
rusage time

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
