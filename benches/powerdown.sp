* ------------------------------------------------------------------------------
* powerdown.sp : supply current with EN low and the clock running
* ------------------------------------------------------------------------------

.param vdd=3.3
.param tone1_hz=300k tone1_vpp=0.1
.param tone2_hz=1.2e6 tone2_vpp=0
.param tone3_hz=7.7e6 tone3_vpp=0
.param enable_s=1
.include harness.sp

.control
set xtrtol=7
save v(avdd) v(dvdd) i(vavdd) i(vdvdd)
tran 5n 4u 0 5n uic

* Nodes start at zero, so the first microseconds hold charging currents.
* The average over the last 8 clock periods is the standing current.
let supply_a = -(i(vavdd) + i(vdvdd))
meas tran average_a avg supply_a from=3u to=4u
meas tran avdd_a avg i(vavdd) from=3u to=4u
meas tran dvdd_a avg i(vdvdd) from=3u to=4u
let supply_ua = 1e6*abs(average_a)
let avdd_ua = -1e6*avdd_a
let dvdd_ua = -1e6*dvdd_a
print supply_ua avdd_ua dvdd_ua
.endc
.end
