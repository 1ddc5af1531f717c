* ------------------------------------------------------------------------------
* wakeup.sp : release time, common mode and bias at release
* ------------------------------------------------------------------------------

.param vdd=3.3
.param tone1_hz=300k tone1_vpp=0
.param tone2_hz=1.2e6 tone2_vpp=0
.param tone3_hz=7.7e6 tone3_vpp=0
.param enable_s=100n
.include harness.sp

.control
set xtrtol=7
save v(clk) v(en) v(xdut.rst) v(xdut.xbias.degen)
+ v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
+ v(xdut.o4p) v(xdut.o4n) v(outp) v(outn) v(xdut.vcm) v(xdut.vg1p) v(xdut.vg1n)
tran 5n 6.5u 0 5n uic

* ------------------------------------------------------------------------------
* Enable and release
* ------------------------------------------------------------------------------
meas tran en_high max v(en)
meas tran avdd_high max v(clk)
let en_half = en_high/2
let avdd_half = avdd_high/2
meas tran t_enable when v(en)=$&en_half rise=1
meas tran t_release when v(xdut.rst)=$&avdd_half fall=1
let release_us = (t_release - t_enable)*1e6

* ------------------------------------------------------------------------------
* Sample instants
* ------------------------------------------------------------------------------
* The outputs move with the phases, so both samples are taken 2 ns before a
* CLK rising edge, at the end of phase 2: the last one before the release and
* the one 24 periods (3 us) later.
let period = 125n
meas tran t_first_edge when v(clk)=$&avdd_half rise=1
let edges_before = floor((t_release - t_first_edge)/period)
let t_at_release = t_first_edge + edges_before*period - 2n
let t_settled = t_at_release + 24*period

* ------------------------------------------------------------------------------
* Common mode of every stage
* ------------------------------------------------------------------------------
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(xdut.o2p) + v(xdut.o2n))/2
let cm3 = (v(xdut.o3p) + v(xdut.o3n))/2
let cm4 = (v(xdut.o4p) + v(xdut.o4n))/2
let cm5 = (v(outp) + v(outn))/2
meas tran cm1_release find cm1 at=$&t_at_release
meas tran cm2_release find cm2 at=$&t_at_release
meas tran cm3_release find cm3 at=$&t_at_release
meas tran cm4_release find cm4 at=$&t_at_release
meas tran cm5_release find cm5 at=$&t_at_release
meas tran cm1_settled find cm1 at=$&t_settled
meas tran cm2_settled find cm2 at=$&t_settled
meas tran cm3_settled find cm3 at=$&t_settled
meas tran cm4_settled find cm4 at=$&t_settled
meas tran cm5_settled find cm5 at=$&t_settled
let cm_errors = vector(5)
let cm_errors[0] = abs(cm1_release - cm1_settled)
let cm_errors[1] = abs(cm2_release - cm2_settled)
let cm_errors[2] = abs(cm3_release - cm3_settled)
let cm_errors[3] = abs(cm4_release - cm4_settled)
let cm_errors[4] = abs(cm5_release - cm5_settled)
let cm_error_mv = 1e3*vecmax(cm_errors)
meas tran vcm_release find v(xdut.vcm) at=$&t_at_release
meas tran vcm_settled find v(xdut.vcm) at=$&t_settled
let vg1cm = (v(xdut.vg1p) + v(xdut.vg1n))/2
meas tran vg1cm_release find vg1cm at=$&t_at_release
meas tran vg1cm_settled find vg1cm at=$&t_settled

* ------------------------------------------------------------------------------
* Bias current, through the core's degeneration resistor
* ------------------------------------------------------------------------------
meas tran bias_release find v(xdut.xbias.degen) at=$&t_at_release
meas tran bias_settled find v(xdut.xbias.degen) at=$&t_settled
let bias_error_pct = 100*abs(bias_release/bias_settled - 1)

print release_us cm_error_mv bias_error_pct
print t_at_release t_settled cm1_settled cm5_settled bias_settled vcm_release vcm_settled vg1cm_release vg1cm_settled
.endc
.end
