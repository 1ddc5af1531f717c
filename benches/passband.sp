* ------------------------------------------------------------------------------
* passband.sp : two-tone gains and active power, whole filter from EN
* ------------------------------------------------------------------------------

.param vdd=3.3
.param tone1_hz=300k tone1_vpp=0.1
.param tone2_hz=500k tone2_vpp=0.1
.param tone3_hz=7.7e6 tone3_vpp=0
.param enable_s=100n
.include ../spice/sequencer.sp
.include harness.sp

* Two tones from EN
* Both have whole cycles in the 10 us record (3 and 5), and no product of the
* two up to the fifth order lands on either, so each gain is read alone.

.control
set xtrtol=7
save v(clk) v(outp) v(outn) v(inp) v(inn) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
tran 5n 16.1u 0 5n uic
let supply_w = -(v(avdd) * i(vavdd) + v(dvdd) * i(vdvdd))
meas tran average_w avg supply_w from=6.1u to=16.1u
let power_mw = 1e3 * average_w
print power_mw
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
