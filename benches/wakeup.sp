* ------------------------------------------------------------------------------
* wakeup.sp : release time, common mode and bias at release
* ------------------------------------------------------------------------------

.param vdd=3.3
.param tone1_hz=300k tone1_vpp=0
.param tone2_hz=1.2e6 tone2_vpp=0
.param enable_s=100n
.include harness.sp
.option method=gear reltol=1e-4

.control
save v(en) v(xdut.rst) v(xdut.xbias.degen)
+ v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
+ v(xdut.o4p) v(xdut.o4n) v(outp) v(outn)
tran 1n 6.5u uic

* ------------------------------------------------------------------------------
* Enable and release
* ------------------------------------------------------------------------------
meas tran en_high max v(en)
meas tran avdd_high max v(xdut.rst)
let en_half = en_high/2
let rst_half = avdd_high/2
meas tran t_enable when v(en)=$&en_half rise=1
meas tran t_release when v(xdut.rst)=$&rst_half fall=1
let release_us = (t_release - t_enable)*1e6

* The settled values are read 24 clock periods after release, at the same
* point of the clock cycle as the values at release.
let t_settled = t_release + 3u

* ------------------------------------------------------------------------------
* Common mode of every stage
* ------------------------------------------------------------------------------
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(xdut.o2p) + v(xdut.o2n))/2
let cm3 = (v(xdut.o3p) + v(xdut.o3n))/2
let cm4 = (v(xdut.o4p) + v(xdut.o4n))/2
let cm5 = (v(outp) + v(outn))/2
meas tran cm1_release find cm1 at=$&t_release
meas tran cm2_release find cm2 at=$&t_release
meas tran cm3_release find cm3 at=$&t_release
meas tran cm4_release find cm4 at=$&t_release
meas tran cm5_release find cm5 at=$&t_release
meas tran cm1_settled find cm1 at=$&t_settled
meas tran cm2_settled find cm2 at=$&t_settled
meas tran cm3_settled find cm3 at=$&t_settled
meas tran cm4_settled find cm4 at=$&t_settled
meas tran cm5_settled find cm5 at=$&t_settled
let cm_errors = abs(vector(5))
let cm_errors[0] = abs(cm1_release - cm1_settled)
let cm_errors[1] = abs(cm2_release - cm2_settled)
let cm_errors[2] = abs(cm3_release - cm3_settled)
let cm_errors[3] = abs(cm4_release - cm4_settled)
let cm_errors[4] = abs(cm5_release - cm5_settled)
let cm_error_mv = 1e3*vecmax(cm_errors)

* ------------------------------------------------------------------------------
* Bias current
* ------------------------------------------------------------------------------
* The reference current is read as the voltage across the constant-gm
* resistor, so its ratio needs no resistor value.
meas tran bias_release find v(xdut.xbias.degen) at=$&t_release
meas tran bias_settled find v(xdut.xbias.degen) at=$&t_settled
let bias_error_pct = 100*abs(bias_release/bias_settled - 1)

print release_us cm_error_mv bias_error_pct
print cm1_settled cm5_settled bias_settled
.endc
.end
